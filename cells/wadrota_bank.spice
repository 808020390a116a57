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

* One differential bit is a MIM from each tank side to a switch that ties the two plates
* together. When on, the plates sit at vss through the small pull-downs. When off, each
* plate is parked at mid through its park resistor and a small PMOS, so it swings about
* mid-supply instead of about vdd and no junction on it is forward biased. The PMOS opens
* when the bit is on, so an on bit draws no current from mid and mid does not sag with
* the code.
.subckt wadrota_bank outp outn tune4 tune3 tune2 tune1 tune0 dir vdd vss

* mid-supply
xmid_top vdd mid vss wadrota_bank_park $ about 23 uA at 1.98 V, since mid carries only leakage
xmid_bot mid vss vss wadrota_bank_park
xmid_cap vss mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 100 fF holds mid while bits switch

* fixed part
* 273 fF leaves the trimmed code between 4 and 27 at every process corner both on the
* schematic and with the drawn wiring, which adds about 5% of the tank. Two anti-parallel
* halves give each tank line one bottom plate. At 5.655 um their area and edge capacitance
* add up to the 273 fF of one 11.5 um square.
xcfixp outp outn sky130_fd_pr__cap_mim_m3_1 w=11.5 l=5.655
xcfixn outn outp sky130_fd_pr__cap_mim_m3_1 w=11.5 l=5.655

* bit 0
* 3 um square MIM (20 fF a side, 10 fF differential) is about 0.8% of the tank frequency
xc0p outp p0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc0n outn n0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xs0 p0 tune0 n0 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 95 ohm at ff, -40 C and 170 ohm at tt, a drawn branch Q of 52 and 33
xd0p p0 tune0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds only the DC level
xd0n n0 tune0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr0p p0 q0p vss wadrota_bank_park
xr0n n0 q0n vss wadrota_bank_park
xg0p q0p tune0 mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt and well at mid, about 30 kohm at ss, -40 C
xg0n q0n tune0 mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1
xc1p outp p1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
xc1n outn n1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
xs1 p1 tune1 n1 vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xd1p p1 tune1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1n n1 tune1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr1p p1 q1p vss wadrota_bank_park
xr1n n1 q1n vss wadrota_bank_park
xg1p q1p tune1 mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1n q1n tune1 mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2
xc2p outp p2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4
xc2n outn n2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4
xs2 p2 tune2 n2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ odd finger count, so each plate has one end strip
xd2p p2 tune2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2n n2 tune2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2p p2 q2p vss wadrota_bank_park
xr2n n2 q2n vss wadrota_bank_park
xg2p q2p tune2 mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2n q2n tune2 mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3
xc3p outp p3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
xc3n outn n3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
xs3 p3 tune3 n3 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74 $ narrower than the small bits in proportion, because its off capacitance costs trim range at code 4
xd3p p3 tune3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3n n3 tune3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr3p p3 q3p vss wadrota_bank_park
xr3n n3 q3n vss wadrota_bank_park
xg3p q3p tune3 mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3n q3n tune3 mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 4
xc4p outp p4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=16
xc4n outn n4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=16
xs4 p4 tune4 n4 vss sky130_fd_pr__nfet_01v8 w=63 l=0.15 nf=9 ad=10.15 as=10.15 pd=72.9 ps=72.9 $ nine 7 um fingers, sized with bit 3 against the same trim range
xd4p p4 tune4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4n n4 tune4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr4p p4 q4p vss wadrota_bank_park
xr4n n4 q4n vss wadrota_bank_park
xg4p q4p tune4 mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg4n q4n tune4 mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* direction offset
* 7 um square MIM (about 100 fF a side) splits the two directions by 4.2% at tt, so each
* sits about 2.1% from 2.4 GHz, a third of the 6 to 7% output lock range
xcdp outp pd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcdn outn nd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsd pd dir nd vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74 $ 14 ohm on keeps this branch's Q near 50
xddp pd dir vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xddn nd dir vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrdp pd qdp vss wadrota_bank_park
xrdn nd qdn vss wadrota_bank_park
xgdp qdp dir mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdn qdn dir mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends wadrota_bank
