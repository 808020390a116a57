* Wadrota tank bank

* park resistor
* Four res_high_po segments of 10 um, about 44 kohm at 27 C, drawn as a serpentine
* under the bit's own MIM block. A longer string adds capacitance to the plate without
* lowering its loss at 2.4 GHz, because the poly line then acts as a distributed line.
.subckt wadrota_bank_park a b vss
xseg1 a s1 vss sky130_fd_pr__res_high_po_0p35 l=10
xseg2 s1 s2 vss sky130_fd_pr__res_high_po_0p35 l=10
xseg3 s2 s3 vss sky130_fd_pr__res_high_po_0p35 l=10
xseg4 s3 b vss sky130_fd_pr__res_high_po_0p35 l=10
.ends wadrota_bank_park

* One differential bit is a MIM from each tank side to a low-Vt switch that ties the two
* plates together. When on, the plates sit at the low rail through the small pull-downs,
* because the tank's common mode rings them by 0.15 to 0.19 V either side of their DC level
* and the switch gate at vdd would see more than 2.0 V from a plate held at vss. When off, each
* plate is parked at mid through its park resistor and a small PMOS, so it swings about
* mid-supply instead of about vdd and no junction on it is forward biased. The PMOS opens
* when the bit is on, so an on bit draws no current from mid and mid does not sag with
* the code.
.subckt wadrota_bank outp outn tune4 tune3 tune2 tune1 tune0 dir vdd vss

* mid-supply and low rail
* The short segment at each end sets the low rail at 7.7% of vdd (0.15 V at 1.98 V) and
* keeps mid at half the supply. Both rails carry only leakage.
xlow_top vdd midt vss sky130_fd_pr__res_high_po_0p35 l=7 $ about 8 kohm, the same as the bottom one
xmid_top midt mid vss wadrota_bank_park $ about 19 uA at 1.98 V in all
xmid_bot mid low vss wadrota_bank_park
xlow_bot low vss vss sky130_fd_pr__res_high_po_0p35 l=7
xmid_cap vss mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 100 fF holds mid while bits switch

* fixed part
* 240 fF centres the trim window of the extracted core, which the wider switches' off
* capacitance had moved down at code 4 (margins 1.19% at ss and 4.04% at ff). The schematic
* has no wiring, so its code 27 at ff lies above 2.4 GHz and trims high. Two anti-parallel
* halves give each tank line one bottom plate.
xcfixp outp outn sky130_fd_pr__cap_mim_m3_1 w=11.5 l=5.0
xcfixn outn outp sky130_fd_pr__cap_mim_m3_1 w=11.5 l=5.0

* bit 0
* 3 um square MIM (20 fF a side, 10 fF differential) is about 0.8% of the tank frequency
xc0p outp p0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc0n outn n0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xs0 p0 tune0 n0 vss sky130_fd_pr__nfet_01v8_lvt w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18 $ 134 ohm at tt, a drawn branch Q of 41.5
xd0p p0 tune0 low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds only the DC level
xd0n n0 tune0 low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr0p p0 q0p vss wadrota_bank_park
xr0n n0 q0n vss wadrota_bank_park
xg0p q0p tune0 mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt and well at mid, about 30 kohm at ss, -40 C
xg0n q0n tune0 mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1
xc1p outp p1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
xc1n outn n1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
xs1 p1 tune1 n1 vss sky130_fd_pr__nfet_01v8_lvt w=12.9 l=0.15 nf=3 ad=2.494 as=2.494 pd=18.36 ps=18.36 $ three fingers keep the band short, at some contact resistance
xd1p p1 tune1 low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1n n1 tune1 low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr1p p1 q1p vss wadrota_bank_park
xr1n n1 q1n vss wadrota_bank_park
xg1p q1p tune1 mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1n q1n tune1 mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2
xc2p outp p2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4
xc2n outn n2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4
xs2 p2 tune2 n2 vss sky130_fd_pr__nfet_01v8_lvt w=27 l=0.15 nf=5 ad=4.698 as=4.698 pd=34.14 ps=34.14 $ odd finger count, so each plate has one end strip
xd2p p2 tune2 low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2n n2 tune2 low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2p p2 q2p vss wadrota_bank_park
xr2n n2 q2n vss wadrota_bank_park
xg2p q2p tune2 mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2n q2n tune2 mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3
xc3p outp p3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
xc3n outn n3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
xs3 p3 tune3 n3 vss sky130_fd_pr__nfet_01v8_lvt w=57.2 l=0.15 nf=11 ad=9.048 as=9.048 pd=65.88 ps=65.88 $ wider than the small bits in proportion, because more fingers share each inner contact strip
xd3p p3 tune3 low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3n n3 tune3 low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr3p p3 q3p vss wadrota_bank_park
xr3n n3 q3n vss wadrota_bank_park
xg3p q3p tune3 mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3n q3n tune3 mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 4
xc4p outp p4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=16
xc4n outn n4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=16
xs4 p4 tune4 n4 vss sky130_fd_pr__nfet_01v8_lvt w=120.7 l=0.15 nf=17 ad=18.531 as=18.531 pd=133.02 ps=133.02 $ 6.5 ohm at tt, 10.2 ohm with the wiring, a drawn Q of 40.9
xd4p p4 tune4 low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4n n4 tune4 low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr4p p4 q4p vss wadrota_bank_park
xr4n n4 q4n vss wadrota_bank_park
xg4p q4p tune4 mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg4n q4n tune4 mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* direction offset
* 7 um square MIM (about 100 fF a side) splits the two directions by 4.2% at tt, so each
* sits about 2.1% from 2.4 GHz, a third of the 6 to 7% output lock range
xcdp outp pd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcdn outn nd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsd pd dir nd vss sky130_fd_pr__nfet_01v8_lvt w=36.05 l=0.15 nf=7 ad=5.974 as=5.974 pd=43.52 ps=43.52 $ seven fingers on the grid, a drawn Q of 41.3
xddp pd dir low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xddn nd dir low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrdp pd qdp vss wadrota_bank_park
xrdn nd qdn vss wadrota_bank_park
xgdp qdp dir mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdn qdn dir mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends wadrota_bank
