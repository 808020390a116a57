* LO buffer

.subckt wadrota_lobuf_loop in g fb out en vdd vss

* input coupling
xcouple in g sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, so the LO loses under 1 dB to the stage input

* self-biased stage
* Every MOSFET of the LO path is set to zero drain and source squares (nrd, nrs),
* as it was sized. The kit's own default of 0.14/w squares slows its edges by about 10%.
* Every inverter from here to the injection gate pairs nfet_01v8_lvt with pfet_01v8,
* so the trip points track over the corners and the duty cycle holds.
xstage_n mid g foot vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 $ lvt for headroom, and wide for gain at 1.62 V, -40 C
xstage_p mid g vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0 nrs=0 $ three times xstage_n, trip point near mid-rail
xfoot_n foot en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 $ twice xstage_n, so the footer costs little gain
xpark_p mid en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 $ minimum, only parks mid high
xfb_r mid fb vss sky130_fd_pr__res_high_po_0p35 l=10 $ about 11 kohm, a 5 ns bias time constant with xcouple

* output inverter
xout_n out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 $ drives one gate and the mx node
xout_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 $ same ratio as the stage, so the trip points match
.ends wadrota_lobuf_loop

.subckt wadrota_lobuf in out en vdd vss
xloop in g g out en vdd vss wadrota_lobuf_loop
.ends wadrota_lobuf
