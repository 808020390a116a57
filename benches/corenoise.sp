Wadrota core noise and frequency pushing

* core, bias, transformer and load
xcore outp outn inj nbias tune4 tune3 tune2 tune1 tune0 dir vdd 0 wadrota_core
xbias en nbias vdd 0 wadrota_bias
xxfmr outp outn vddpa rf_p rf_n wadrota_xfmr
rload rf_p rf_n 50
* Seeded start-up noise, the thermal noise of the 50 ohm load held for 100 ps
inoise rf_p rf_n dc 0 trrandom(1 100p 0 1.29u)

* estimated wiring of the top level
cwire_inj inj 0 4f
cwire_nbias nbias 0 8f

* supplies, enable and the injection switch held on through 100 ohm
* en is high for the operating point and rises at 1 ns in the transients, as in the
* tank-code search, so that the bias start-up kicks the tank.
vdd vdd 0 {vdd}
vddpa vddpa 0 dc {vdd} ac 1
ven ensrc 0 dc {vdd} pwl(0 0 1n 0 1.1n {vdd})
ren ensrc en 100
vinj injsrc 0 {vdd}
rinj injsrc inj 100

* tank code and direction through 100 ohm
* code has no default here, so every run must set it (signoff sim ... --at code=13)
.param direction=0
vtune4 tune4src 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
rtune4 tune4src tune4 100
vtune3 tune3src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
rtune3 tune3src tune3 100
vtune2 tune2src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
rtune2 tune2src tune2 100
vtune1 tune1src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
rtune1 tune1src tune1 100
vtune0 tune0src 0 {vdd * (code - 2 * floor(code / 2))}
rtune0 tune0src tune0 100
vdir dirsrc 0 {vdd * direction}
rdir dirsrc dir 100

* pull on nbias for the pushing run
* 200 kohm from the supply adds about 5 uA to the 45 uA bias unit. It is set to
* 1 Tohm everywhere else, so that it adds no noise.
vpush pushsrc 0 {vdd}
rpush pushsrc nbias 1e12

* KLU gives wrong .noise results, so this deck uses Sparse
.options sparse

.control
set numdgt=10

* operating point
op
let nbias_v = v(nbias)
let core_ma = -i(vddpa)*1e3
print nbias_v core_ma

* noise at the tank near 2.4 GHz, then at the tail gate
noise v(outp, outn) vddpa lin 5 2.3g 2.5g 1
setplot previous
write corenoise_tank.raw all
noise v(nbias) vddpa dec 20 1meg 10g 1
setplot previous
write corenoise_nbias.raw all

* free-running runs: each direction, then dir 0 with the pull on nbias
save v(rf_p) v(rf_n) v(nbias)
set labels = ( dir0 dir1 pull )
set directions = ( 0 1 0 )
set pulls = ( 1e12 1e12 200k )
foreach k 1 2 3
  set label = $labels[$k]
  alterparam direction = $directions[$k]
  reset
  alter rpush $pulls[$k]
  echo "corenoise: dir $directions[$k], nbias pull $pulls[$k] ohm, 32 ns"
  tran 2p 32n 0 5p

  * settled when both halves of the last 12 ns swing alike
  let vdiff = v(rf_p) - v(rf_n)
  meas tran swing_early pp vdiff from=20n to=26n
  meas tran swing_late pp vdiff from=26n to=32n
  let settle_{$label} = swing_early/swing_late

  * frequency, load power and tail gate over 24 whole periods
  let pload = vdiff*vdiff/50
  meas tran first when vdiff=0 rise=1 from=20n
  meas tran last when vdiff=0 rise=25 from=20n
  meas tran pload_avg avg pload from=$&first to=$&last
  meas tran nbias_avg avg v(nbias) from=$&first to=$&last
  let f_{$label}_ghz = 24/(last - first)/1e9
  let pload_{$label}_mw = pload_avg*1e3
  let nbias_{$label}_v = nbias_avg
  print settle_{$label} f_{$label}_ghz pload_{$label}_mw nbias_{$label}_v
end
.endc
.end
