Wadrota bias start-up and tail current testbench

* enable step at 20 ns, supply held
vdd_step vdd_step 0 {vdd}
ven_step en_step_src 0 pulse(0 {vdd} 20n 100p 100p 1u 2u)
ren_step en_step_src en_step 100
xbias_step en_step nbias_step vdd_step 0 wadrota_bias
vtail_step tail_step 0 0.3
xtail_step tail_step nbias_step 0 0 sky130_fd_pr__nfet_01v8 w=220 l=0.5 nf=22 ad=31.9 as=34.8 pd=226.38 ps=246.96 $ core tail
xunit_step nbias_step nbias_step 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ core's tail reference
cwire_step nbias_step 0 8f $ estimated 50 um bias line

* supply ramp from 0 V over 10 to 110 ns, enable following the supply
vdd_ramp vdd_ramp 0 pwl(0 0 10n 0 110n {vdd})
ven_ramp en_ramp_src 0 pwl(0 0 10n 0 110n {vdd})
ren_ramp en_ramp_src en_ramp 100
xbias_ramp en_ramp nbias_ramp vdd_ramp 0 wadrota_bias
vtail_ramp tail_ramp 0 0.3
xtail_ramp tail_ramp nbias_ramp 0 0 sky130_fd_pr__nfet_01v8 w=220 l=0.5 nf=22 ad=31.9 as=34.8 pd=226.38 ps=246.96 $ core tail
xunit_ramp nbias_ramp nbias_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ core's tail reference
cwire_ramp nbias_ramp 0 8f $ estimated 50 um bias line

.control
save i(vtail_step) i(vtail_ramp) i(vdd_step) v(nbias_step) v(en_step) v(vdd_step)
echo "bias: enable step and supply ramp, 300 ns"
tran 0.1n 300n 0 0.1n

* take the settled values from the last 20 ns
let itail_step = -i(vtail_step)
let itail_ramp = -i(vtail_ramp)
meas tran final_step avg itail_step from=280n to=300n
meas tran final_ramp avg itail_ramp from=280n to=300n
meas tran idd_on avg i(vdd_step) from=280n to=300n
meas tran idd_off avg i(vdd_step) from=10n to=19n
meas tran itail_off avg itail_step from=10n to=19n
meas tran nbias_off max v(nbias_step) from=10n to=19n
meas tran nbias_on avg v(nbias_step) from=280n to=300n
meas tran supply avg v(vdd_step) from=280n to=300n
let en_level = v(en_step) / supply
meas tran t_en when en_level=0.5 rise=1
meas tran peak_step max itail_step from=20n to=300n
meas tran peak_ramp max itail_ramp from=10n to=300n

* find the last sample outside +/-5% of the final current
* The vectors are searched directly, because a meas that finds no crossing
* keeps its old value. This search always gives a time.
let band_step = abs(itail_step / (final_step + 1e-12) - 1) gt 0.05
let band_ramp = abs(itail_ramp / (final_ramp + 1e-12) - 1) gt 0.05
let last_step = vecmax(time * band_step)
let last_ramp = vecmax(time * band_ramp)

* same search for the +/-1% band
let fine_step = abs(itail_step / (final_step + 1e-12) - 1) gt 0.01
let fine_ramp = abs(itail_ramp / (final_ramp + 1e-12) - 1) gt 0.01
let last1_step = vecmax(time * fine_step)
let last1_ramp = vecmax(time * fine_ramp)

* report
* A block that never starts settles on its own leakage, so a final tail
* current under 1 mA counts as no start and scores the whole window.
let start_en_ns = (last_step - t_en) * 1e9
let start_ramp_ns = (last_ramp - 110n) * 1e9
if final_step < 1m
  let start_en_ns = (300n - t_en) * 1e9
end
if final_ramp < 1m
  let start_ramp_ns = 190
end
if start_ramp_ns < 0
  let start_ramp_ns = 0
end
let start_ns = start_en_ns
if start_ramp_ns > start_en_ns
  let start_ns = start_ramp_ns
end
let settle1_en_ns = (last1_step - t_en) * 1e9
let settle1_ramp_ns = (last1_ramp - 110n) * 1e9
if final_step < 1m
  let settle1_en_ns = (300n - t_en) * 1e9
end
if final_ramp < 1m
  let settle1_ramp_ns = 190
end
if settle1_ramp_ns < 0
  let settle1_ramp_ns = 0
end
let settle1_ns = settle1_en_ns
if settle1_ramp_ns > settle1_en_ns
  let settle1_ns = settle1_ramp_ns
end

* overshoot above the final current, worse half
let overshoot_en_pct = (peak_step / (final_step + 1e-12) - 1) * 100
let overshoot_ramp_pct = (peak_ramp / (final_ramp + 1e-12) - 1) * 100
let overshoot_pct = overshoot_en_pct
if overshoot_ramp_pct > overshoot_en_pct
  let overshoot_pct = overshoot_ramp_pct
end
if overshoot_pct < 0
  let overshoot_pct = 0
end
let itail_ua = final_step * 1e6
let itail_ramp_ua = final_ramp * 1e6
let power_uw = -idd_on * supply * 1e6
let off_na = abs(idd_off) * 1e9
let itail_off_na = abs(itail_off) * 1e9
let nbias_off_mv = nbias_off * 1e3
let nbias_v = nbias_on
echo "start_ns = $&start_ns"
echo "start_en_ns = $&start_en_ns"
echo "start_ramp_ns = $&start_ramp_ns"
echo "settle1_ns = $&settle1_ns"
echo "settle1_en_ns = $&settle1_en_ns"
echo "settle1_ramp_ns = $&settle1_ramp_ns"
echo "overshoot_pct = $&overshoot_pct"
echo "overshoot_en_pct = $&overshoot_en_pct"
echo "overshoot_ramp_pct = $&overshoot_ramp_pct"
echo "itail_ua = $&itail_ua"
echo "itail_ramp_ua = $&itail_ramp_ua"
echo "power_uw = $&power_uw"
echo "off_na = $&off_na"
echo "itail_off_na = $&itail_off_na"
echo "nbias_off_mv = $&nbias_off_mv"
echo "nbias_v = $&nbias_v"
.endc
.end
