* Stress test netlist: the same core extracted flat, with a dummy
.subckt mini_core outp outn inj nbias tune0 vdd vss
X0 cs outp outn vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.15
X1 outp outn cs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
X2 cs inj tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
X4 xbank_p0 tune0 xbank_n0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X5 vss tune0 xbank_p0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 cs cs cs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
X7 outp xbank_p0 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X8 xbank_n0 outn sky130_fd_pr__cap_mim_m3_1 l=3 w=3
.ends mini_core

.subckt mini_tx vdd vss inj tune0
xcore outp outn inj nbias tune0 vdd vss mini_core
.ends mini_tx

xtx vdd 0 inj tune0 mini_tx
