* Polarity selector and injection driver

.subckt wadrota_sel a b pol y en vdd vss
* enable and polarity inverters
XM1 polb pol vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ static logic, minimum
XM2 polb pol vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ static logic, twice the nfet
XM3 enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ static logic, minimum
XM4 enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ static logic, twice the nfet

* select phases of gate A (pol low and en high)
XM5 ga pol vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ static logic, minimum
XM6 ga enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ static logic, minimum
XM7 pa pol vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ doubled for the series stack
XM8 ga enb pa vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ doubled for the series stack
XM9 gab ga vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ static logic, minimum
XM10 gab ga vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ static logic, twice the nfet

* select phases of gate B (pol high and en high)
XM11 gb polb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ as XM5
XM12 gb enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ as XM6
XM13 pb polb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ as XM7
XM14 gb enb pb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ as XM8
XM15 gbb gb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ as XM9
XM16 gbb gb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ as XM10

* transmission gates
XM17 mx ga a vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ small, its diffusion loads mx
XM18 mx gab a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ three times XM17, so both edges pass alike at ss
XM19 mx gb b vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ matches XM17
XM20 mx gbb b vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ matches XM18

* hold mx low while disabled, so y stays low
XM21 mx enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ minimum, its drain loads mx

* driver chain, six stages tapered by 1.5
* Keep nf at 1 below 7 um. With more fingers the kit picks the model bin by the total
* width, and some widths then get a negative mobility at ff, 105 C (fatal) or half
* their current.
XM22 n1 mx vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt for speed at ss, 1.62 V
XM23 n1 mx vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 2.5 times the nfet
XM24 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ taper 1.5
XM25 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 2.5 times the nfet
XM26 n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ taper 1.5
XM27 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 2.5 times the nfet
XM28 n4 n3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.7 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ taper 1.5
XM29 n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.75 nf=1 ad=1.957 as=1.957 pd=14.08 ps=14.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 2.5 times the nfet
XM30 n5 n4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.05 nf=1 ad=1.174 as=1.174 pd=8.68 ps=8.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ taper 1.5
XM31 n5 n4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10.1 nf=3 ad=1.953 as=1.953 pd=14.63 ps=14.63 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 2.5 times the nfet
XM32 y n5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6.1 nf=1 ad=1.769 as=1.769 pd=12.78 ps=12.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ fall near 25 ps into the injection gate at ss
XM33 y n5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=17 nf=5 ad=2.958 as=2.958 pd=22.14 ps=22.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 2.8 times the nfet, rise near 35 ps at ss
.ends wadrota_sel
