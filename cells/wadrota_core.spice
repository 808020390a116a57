* Wadrota injection-locked core

.subckt wadrota_core outp outn inj nbias tune4 tune3 tune2 tune1 tune0 dir vdd vss

* cross-coupled pair
* 24 um at 0.15 um gives gm near 25 mS at 2.5 mA, three times the 3.7 mS that a 542 ohm tank needs
xpair_p outp outn cs vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8
+ ad=3.48 as=4.35 pd=26.32 ps=32.9
xpair_n outn outp cs vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8
+ ad=3.48 as=4.35 pd=26.32 ps=32.9

* injection switch
* Low-Vt and 40 um keep its drop near 0.1 V at 5 mA with the gate at 1.62 V
xinj cs inj tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9

* tail source
* 125 fingers of the bias unit (2 um / 0.5 um) mirror 40 uA up to 5 mA. Its own 1 pF of
* gate holds nbias against the 4.8 GHz kick through Cgd, so nbias needs no decoupling.
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=125
+ ad=36.54 as=36.54 pd=288.54 ps=288.54

* tuning bank
xbank outp outn tune4 tune3 tune2 tune1 tune0 dir vdd vss wadrota_bank
.ends wadrota_core
