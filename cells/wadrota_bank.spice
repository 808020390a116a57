* Wadrota tank bank

* One differential bit is a MIM from each tank side to a switch that ties the two plates
* together. When on, the plates sit at vss through the small pull-downs. When off, the
* small pull-ups park them at vdd, which reverse-biases the switch junctions and keeps
* their capacitance, the off-state residue, small.
.subckt wadrota_bank outp outn tune4 tune3 tune2 tune1 tune0 dir vdd vss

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
* 3 um switch is 140 ohm on, a switched-branch Q near 50
xs0 p0 tune0 n0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xd0p p0 tune0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd0n n0 tune0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu0p p0 tune0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu0n n0 tune0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 1
xc1p outp p1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
xc1n outn n1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
xs1 p1 tune1 n1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd1p p1 tune1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1n n1 tune1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu1p p1 tune1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu1n n1 tune1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 2
xc2p outp p2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4
xc2n outn n2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4
xs2 p2 tune2 n2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xd2p p2 tune2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2n n2 tune2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu2p p2 tune2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu2n n2 tune2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 3
xc3p outp p3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
xc3n outn n3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
xs3 p3 tune3 n3 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xd3p p3 tune3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3n n3 tune3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu3p p3 tune3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu3n n3 tune3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 4
xc4p outp p4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=16
xc4n outn n4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=16
xs4 p4 tune4 n4 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xd4p p4 tune4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4n n4 tune4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu4p p4 tune4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu4n n4 tune4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* direction offset
* 7 um square MIM (about 100 fF a side) splits the two directions by 4.2% at tt, so each
* sits about 2.1% from 2.4 GHz, a third of the 6 to 7% output lock range
xcdp outp pd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcdn outn nd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 30 um switch, 14 ohm on, keeps this branch's Q near 50
xsd pd dir nd vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74
xddp pd dir vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xddn nd dir vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xudp pd dir vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xudn nd dir vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends wadrota_bank
