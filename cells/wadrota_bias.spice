* Wadrota bias reference

.subckt wadrota_bias_loop en nbias vgs vgs_gate nref nref_gate vdd vss

* enable inverter
xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic, drives gates only
xinv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* constant-gm core
* The NMOS pair runs in weak inversion, so the core current is close to
* n*Ut*ln(8)/R and carries the resistor spread without the 1/mobility term.
* The loop settles with the pref pole slowed by its own positive feedback, so
* every device on pref and nref is kept short.
xref_p1 nref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.125 l=0.75 nf=1 ad=0.32625 as=0.32625 pd=2.83 ps=2.83 $ lvt for headroom at 1.62 V, -40 C
xref_p2 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.125 l=0.75 nf=1 ad=0.32625 as=0.32625 pd=2.83 ps=2.83 $ mirror unit, L = 0.75 nearly halves the pref load of L = 1, L = 0.5 would raise the supply slope by half
xref_n1 nref nref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ W/L 20 puts 3.8 uA in weak inversion, L = 0.25 keeps nref fast
xref_n2 pref nref_gate deg vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=8 mult=8 $ K = 8, eight units of xref_n1, two fingers halve the drain on pref
xref_r deg vss vss sky130_fd_pr__res_high_po_0p35 l=21.8 $ 22.7 kohm sets 3.6 uA at 27 C
* During a supply ramp pref lags vdd, because its drain and overlap
* capacitance to ground is charged through xref_p2, and the core runs high.
* The same slope fed into deg through this capacitor cancels that error.
xref_ramp vdd deg sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF, cancels most of the lag at every corner

* Vgs over resistor
xvgs_p drive pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.125 l=0.75 nf=1 ad=0.32625 as=0.32625 pd=2.83 ps=2.83 m=2 mult=2 $ two core copies charge drive fast
xvgs_n drive vgs_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ low density for a falling Vgs, small gate keeps the vgs pole above the loop crossover
xvgs_f pvgs drive vgs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower, small gate so drive slews quickly
xvgs_r vgs vss vss sky130_fd_pr__res_high_po_0p35 l=44.7 $ 45 kohm, 12 uA at 27 C
* Without xvgs_comp the loop would cross unity near 1.3 GHz, close to the vgs
* pole, with 41 degrees of margin at ff, -40 C. The gate capacitor lowers the crossover.
* It stays in depletion until drive passes its threshold, so it delays the start
* less than a MIM capacitor of the same value.
xvgs_comp vss drive vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 7.5 fF at tt once inverted
* The diodes set the follower's headroom, since pvgs sits one Vsg under vdd.
* Units of 1.125 um dropped 1.01 V at ss, 1.62 V, -40 C with low R and left
* xvgs_f in triode with no loop gain, so every device on pvgs is four times wider.
xvgs_d pvgs pvgs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.75 nf=2 ad=0.6525 as=1.305 pd=5.08 ps=10.16 m=2 mult=2 $ W/L 6 keeps xvgs_f 90 mV above Vdsat at ss, 1.62 V, -40 C, low R, two units so each copy carries half

* summed output
* Four core copies and five near-half copies of the Vgs branch put a third of the
* output on the constant-gm term, which cancels the temperature slope of both.
xout_r nbias pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.125 l=0.75 nf=1 ad=0.32625 as=0.32625 pd=2.83 ps=2.83 m=4 mult=4 $ core weight 4
xout_v nbias pvgs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.27 l=0.75 nf=2 ad=0.61915 as=1.2383 pd=4.85 ps=9.7 m=5 mult=5 $ Vgs weight 2.37, 5% under the diodes, whose smaller Vds would otherwise add 2.6% to the tail at tt

* output charge boost
* The boost is a current, not a switch. What the detector copies deliver
* beyond the sense device flows through xboost_k and is mirrored 16 times
* into nbias, so the boost fades as nbias nears its trip point at about 80%
* of the final current and cannot overshoot it. The diode settles the rest.
xboost_dr kick pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.125 l=0.75 nf=1 ad=0.32625 as=0.32625 pd=2.83 ps=2.83 $ detector current, core part
xboost_dv kick pvgs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.27 l=0.75 nf=2 ad=0.61915 as=1.2383 pd=4.85 ps=9.7 $ detector current, Vgs part, sized as the output copies to keep their mix
xboost_sense kick nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.28 of the unit within 4% at every corner, narrower devices spread 12%
xboost_k kick kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ takes the excess, small so kick moves fast
xboost_m boostg kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror gain 4
xboost_g boostg boostg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard Vt like xboost_p
xboost_p nbias boostg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror gain 4, up to 150 uA, standard Vt leaks little when hot
* Without a bleed boostg would float just under vdd after the trip and leak
* a slowly falling 1-2% into nbias for tens of ns.
xboost_bleed boostg pvgs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.75 nf=2 ad=0.6525 as=1.305 pd=5.08 ps=10.16 $ 6 uA, diode size, on pvgs so its swing does not disturb the core
xoff_boostg boostg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size

* start-up
* alive is held high while en is low, so xstart_inj ties pref to nref as soon
* as en rises. The core leaves zero, xstart_sense pulls alive down once the core
* carries about half its current, and the injection fades with alive instead of
* after a buffer delay.
xstart_pre alive en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast precharge after a short disable, minimum size
xstart_pu alive vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.6 to 5.4 uA, gate on vss because a gate on enb kicks alive down as en rises
xstart_sense alive nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twice xref_n1, beats the pull-up at every corner
xstart_inj pref alive inject vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.43 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate on alive itself, no buffer delay, L = 0.43 wins back the start time that xvgs_comp costs
xstart_en inject en nref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ blocks the injection path while en is low

* disable
xoff_pref pref en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, no DC load
xoff_pvgs pvgs en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
xoff_nref nref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
xoff_drive drive enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
xoff_kick kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
xoff_nbias nbias enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the 1 pF tail gate at vss

.ends wadrota_bias_loop

.subckt wadrota_bias en nbias vdd vss
xloop en nbias vgs vgs nref nref vdd vss wadrota_bias_loop
.ends wadrota_bias
