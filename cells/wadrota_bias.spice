* Wadrota bias reference

.subckt wadrota_bias en nbias vdd vss

* enable inverter
xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic, drives gates only
xinv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* constant-gm core
* The NMOS pair runs in weak inversion, so the core current is close to
* n*Ut*ln(8)/R and carries the resistor spread without the 1/mobility term.
xref_p1 nref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt for headroom at 1.62 V, -40 C
xref_p2 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror unit, L = 1 for matching to the copies
xref_n1 nref nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 20 puts 3.2 uA in weak inversion, short L keeps nref fast
xref_n2a pref nref deg vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ K = 8, eight separate units of xref_n1
xref_n2b pref nref deg vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of K
xref_n2c pref nref deg vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of K
xref_n2d pref nref deg vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of K
xref_n2e pref nref deg vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of K
xref_n2f pref nref deg vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of K
xref_n2g pref nref deg vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of K
xref_n2h pref nref deg vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of K
xref_r deg vss vss sky130_fd_pr__res_high_po_0p35 l=21 $ 24.5 kohm sets 3.2 uA at 27 C

* Vgs over resistor
xvgs_pa drive pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ core copy, two of them charge drive fast
xvgs_pb drive pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ core copy
xvgs_n drive vgs vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low density for a falling Vgs, lvt keeps drive low enough for the copies at 1.62 V
xvgs_f pvgs drive vgs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower, small gate so drive slews quickly
xvgs_r vgs vss vss sky130_fd_pr__res_high_po_0p35 l=43 $ 49 kohm, 10.5 uA at 27 C
xvgs_da pvgs pvgs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two units, so each copy carries half
xvgs_db pvgs pvgs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ second unit

* summed output
* Four core copies and five half copies of the Vgs branch put a third of the
* output on the constant-gm term, which cancels the temperature slope of both.
xout_ra nbias pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ core weight 4
xout_rb nbias pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ core weight
xout_rc nbias pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ core weight
xout_rd nbias pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ core weight
xout_va nbias pvgs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ Vgs weight 2.5
xout_vb nbias pvgs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ Vgs weight
xout_vc nbias pvgs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ Vgs weight
xout_vd nbias pvgs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ Vgs weight
xout_ve nbias pvgs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ Vgs weight
xout_unit nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the core tail, 40 uA

* output charge boost
* The 40 uA diode alone needs about 70 ns to charge the tail gates and the
* decoupling capacitor. The boost runs while xboost_sense, 0.42 of the unit,
* carries less than the detector current of one core copy and one half Vgs
* copy, so it stops near half the final current and the diode settles the rest.
xboost_dr kick pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ detector current, core part
xboost_dv kick pvgs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ detector current, Vgs part
xboost_sense kick nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same L as the unit so the trip tracks it
xboost_ip boostb kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter, balanced edges
xboost_in boostb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter, minimum width
xboost_p nbias boostb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges the 3 pF load in about 10 ns, L = 0.5 limits its leakage when hot

* start-up
* alive is precharged while en is low, so the core is kicked as soon as en
* rises. The weak pull-up covers a supply ramp with en already high.
xstart_pre alive en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum size
xstart_pu alive enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.8 to 5.4 uA, lvt rises early in a supply ramp
xstart_sense alive nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twice xref_n1, beats the pull-up at every corner
xstart_bp middle alive vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ buffer, minimum size
xstart_bn middle alive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ buffer, minimum size
xstart_dp start middle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer, balanced edges
xstart_dn start middle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ buffer, minimum size
xstart_inj pref start inject vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the core overshoots little
xstart_en inject en nref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the injection path while en is low

* disable
xoff_pref pref en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, no DC load
xoff_pvgs pvgs en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
xoff_nref nref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
xoff_drive drive enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
xoff_kick kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
xoff_nbias nbias enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the 3 pF load at vss

.ends wadrota_bias
