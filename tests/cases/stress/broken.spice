* Stress test netlist: a MOSFET line that lost its bulk node
.subckt mini_core outp outn cs vss
xpair_p outp outn cs sky130_fd_pr__nfet_01v8 w=36 l=0.15
.ends mini_core

.subckt mini_tx vss
xcore outp outn cs vss mini_core
.ends mini_tx

xtx 0 mini_tx
