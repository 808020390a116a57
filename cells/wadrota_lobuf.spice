* LO buffer

.subckt wadrota_lobuf_loop in g fb out en vdd vss
* input coupling
XC1 in g sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1 $ 0.4 pF, so the LO loses under 1 dB to the stage input

* self-biased stage
* Every inverter from here to the injection gate pairs nfet_01v8_lvt with pfet_01v8,
* so the trip points track over the corners and the duty cycle holds.
XM1 mid g foot vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt for headroom, and wide for gain at 1.62 V, -40 C
XM2 mid g vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ three times XM1, trip point near mid-rail
XM3 foot en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ twice XM1, so the footer costs little gain
XM4 mid en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ minimum, only parks mid high
XR1 mid fb vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1 $ about 11 kohm, a 5 ns bias time constant with XC1

* output inverter
XM5 out mid vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives one gate and the mx node
XM6 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ same ratio as the stage, so the trip points match
.ends wadrota_lobuf_loop

.subckt wadrota_lobuf in out en vdd vss
X1 in g g out en vdd vss wadrota_lobuf_loop
.ends wadrota_lobuf
