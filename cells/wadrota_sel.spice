* Polarity selector and injection driver

.subckt wadrota_sel a b pol y en vdd vss

* Every MOSFET of the LO path is set to zero drain and source squares (nrd, nrs),
* as it was sized. The kit's own default of 0.14/w squares slows its edges by about 10%.

* enable and polarity inverters
xpol_n polb pol vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 $ static logic, minimum
xpol_p polb pol vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 $ static logic, twice the nfet
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 $ static logic, minimum
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 $ static logic, twice the nfet

* select phases of gate A (pol low and en high)
xsela_pol_n ga pol vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 $ static logic, minimum
xsela_en_n ga enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 $ static logic, minimum
xsela_pol_p pa pol vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 $ doubled for the series stack
xsela_en_p ga enb pa vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 $ doubled for the series stack
xsela_inv_n gab ga vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 $ static logic, minimum
xsela_inv_p gab ga vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 $ static logic, twice the nfet

* select phases of gate B (pol high and en high)
xselb_pol_n gb polb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 $ as xsela_pol_n
xselb_en_n gb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 $ as xsela_en_n
xselb_pol_p pb polb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 $ as xsela_pol_p
xselb_en_p gb enb pb vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 $ as xsela_en_p
xselb_inv_n gbb gb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 $ as xsela_inv_n
xselb_inv_p gbb gb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 $ as xsela_inv_p

* transmission gates
xtg_a_n mx ga a vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 $ small, its diffusion loads mx
xtg_a_p mx gab a vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 $ three times xtg_a_n, so both edges pass alike at ss
xtg_b_n mx gb b vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 $ matches xtg_a_n
xtg_b_p mx gbb b vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 $ matches xtg_a_p

* hold mx low while disabled, so y stays low
xoff_mx mx enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 $ minimum, its drain loads mx

* driver chain, six stages tapered by 1.5
* Keep nf at 1 below 7 um. With more fingers the kit picks the model bin by the total
* width, and some widths then get a negative mobility at ff, 105 C (fatal) or half
* their current.
xdrv1_n n1 mx vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 $ lvt for speed at ss, 1.62 V
xdrv1_p n1 mx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 $ 2.5 times the nfet
xdrv2_n n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 $ taper 1.5
xdrv2_p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 $ 2.5 times the nfet
xdrv3_n n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 $ taper 1.5
xdrv3_p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0 nrs=0 $ 2.5 times the nfet
xdrv4_n n4 n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.7 l=0.15 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 nrd=0 nrs=0 $ taper 1.5
xdrv4_p n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.75 l=0.15 nf=1 ad=1.957 as=1.957 pd=14.08 ps=14.08 nrd=0 nrs=0 $ 2.5 times the nfet
xdrv5_n n5 n4 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.05 l=0.15 nf=1 ad=1.174 as=1.174 pd=8.68 ps=8.68 nrd=0 nrs=0 $ taper 1.5
xdrv5_p n5 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=10.1 l=0.15 nf=3 ad=1.953 as=1.953 pd=14.63 ps=14.63 nrd=0 nrs=0 $ 2.5 times the nfet
xdrv6_n y n5 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.1 l=0.15 nf=1 ad=1.769 as=1.769 pd=12.78 ps=12.78 nrd=0 nrs=0 $ fall near 25 ps into the injection gate at ss
xdrv6_p y n5 vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 nf=5 ad=2.958 as=2.958 pd=22.14 ps=22.14 nrd=0 nrs=0 $ 2.8 times the nfet, rise near 35 ps at ss
.ends wadrota_sel
