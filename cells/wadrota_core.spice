* Wadrota injection-locked core

.subckt wadrota_core outp outn inj nbias tune4 tune3 tune2 tune1 tune0 dir vdd vss

* cross-coupled pair
* 36 um rather than the 24 um that gm alone needs. The lower Vgs lifts the common source
* about 0.1 V at ss, 1.62 V, 105 C, which the injection switch and tail need as headroom.
xpair_p outp outn cs vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=12
+ ad=5.22 as=6.09 pd=39.48 ps=46.06
xpair_n outn outp cs vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=12
+ ad=5.22 as=6.09 pd=39.48 ps=46.06

* injection switch
* Low-Vt and 60 um hold its drop near 0.27 V at the current peaks of ss, 1.62 V, 105 C,
* where 40 um dropped 0.34 V and starved the tail
xinj cs inj tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12
+ ad=8.7 as=10.15 pd=63.48 ps=74.06

* tail source
* 125 fingers of the bias unit (2 um / 0.5 um) mirror 40 uA up to 5 mA. Its own 1 pF of
* gate holds nbias against the 4.8 GHz kick through Cgd, so nbias needs no decoupling.
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=125
+ ad=36.54 as=36.54 pd=288.54 ps=288.54

* tuning bank
xbank outp outn tune4 tune3 tune2 tune1 tune0 dir vdd vss wadrota_bank
.ends wadrota_core
