* Wadrota injection-locked core

.subckt wadrota_core outp outn inj nbias tune4 tune3 tune2 tune1 tune0 dir vdd vss

* cross-coupled pair
* 36 um rather than the 24 um that gm alone needs. The lower Vgs lifts the common source
* about 0.1 V at ss, 1.62 V, 105 C, which the injection switch and tail need as headroom.
xpair_p outp outn cs vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6
+ ad=5.22 as=6.96 pd=37.74 ps=50.32
xpair_n outn outp cs vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6
+ ad=5.22 as=6.96 pd=37.74 ps=50.32

* injection switch
* Low-Vt and 60 um hold its drop near 0.27 V at the current peaks of ss, 1.62 V, 105 C,
* where 40 um dropped 0.34 V and starved the tail. Ten 6 um fingers, contacted at both
* ends, keep the gate's RC under 4 ps against its 70 ps edge.
xinj cs inj tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=10
+ ad=8.7 as=10.44 pd=62.9 ps=75.48

* tail reference
* Unit of the core tail, 45 uA from the bias on nbias. Its source sits on the tail's own
* source metal, so the drop on the vss return does not come off the tail's Vgs.
xunit nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail source
* 22 fingers of 10 um mirror the unit (2 um / 0.5 um) up to 5 mA. Narrow-width
* effects make a 10 um finger carry 5.7 unit currents, not 5, so 22 fingers stand for
* the 125 units of a 2 um layout, which the extracted netlist would carry as 125 devices.
* Its own 0.9 pF of gate holds nbias against the 4.8 GHz kick through Cgd, so nbias needs
* no decoupling.
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=220 l=0.5 nf=22
+ ad=31.9 as=34.8 pd=226.38 ps=246.96

* tuning bank
xbank outp outn tune4 tune3 tune2 tune1 tune0 dir vdd vss wadrota_bank
.ends wadrota_core
