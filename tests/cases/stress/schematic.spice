* Stress test netlist: a small core with a nested bank, as a schematic
.subckt mini_bank outp outn tune0 vdd vss
xc0p outp p0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc0n outn n0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xs0 p0 tune0 n0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
xd0p p0 tune0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xu0p p0 tune0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ pull-up
xg0n n0 tune0 mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 $ park to mid
.ends mini_bank

.subckt mini_core outp outn inj nbias tune0 vdd vss
xpair_p outp outn cs vss sky130_fd_pr__nfet_01v8 w=36 l=0.15
xpair_n outn outp cs vss sky130_fd_pr__nfet_01v8 w=36 l=0.15
xinj cs inj tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=220 l=0.5
xbank outp outn tune0 vdd vss mini_bank
.ends mini_core

.subckt mini_tx vdd vss inj tune0
xcore outp outn inj nbias tune0 vdd vss mini_core
rload outp outn 500
.ends mini_tx

xtx vdd 0 inj tune0 mini_tx
