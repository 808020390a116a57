* Balance test netlist: wiring capacitors of a small extracted core
.subckt mini outp outn inj vss
X0 outp outn cs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
C0 outp vss 20f
C1 outn vss 2.05e-14
C2 outp outn 1e-14
C3 inj outp 150a
C4 OUTN inj 0.25f
.ends mini
