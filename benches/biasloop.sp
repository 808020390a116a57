Wadrota bias loop gains

* supply and enable
vdd vdd 0 {vdd}
ven enx 0 {vdd}
ren enx en 100

* bias under test, both loops opened
* The probes follow Tian et al., Striving for Small-Signal Stability (2001).
* Each vprobe carries the voltage injection and each iprobe the current injection.
* All are zero at DC, so both loops stay closed for the operating point, and
* the loop not under test stays closed in every run.
xdut en nbias vgs vgs_gate nref nref_gate vdd 0 wadrota_bias_loop
vprobe_vgs vgs_gate vgs dc 0 ac 0
iprobe_vgs 0 vgs_gate dc 0 ac 0
vprobe_cgm nref_gate nref dc 0 ac 0
iprobe_cgm 0 nref_gate dc 0 ac 0

* load on nbias, as in the bias bench
vtail tail 0 0.3
xtail tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=220 l=0.5 nf=22 ad=31.9 as=34.8 pd=226.38 ps=246.96 $ core tail
xunit nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ core's tail reference
cwire nbias 0 8f $ estimated 50 um bias line

* closed reference copy, to show the probes leave the operating point alone
xclosed en nbias_ref vdd 0 wadrota_bias
vtail_ref tail_ref 0 0.3
xtail_ref tail_ref nbias_ref 0 0 sky130_fd_pr__nfet_01v8 w=220 l=0.5 nf=22 ad=31.9 as=34.8 pd=226.38 ps=246.96 $ core tail
xunit_ref nbias_ref nbias_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ core's tail reference
cwire_ref nbias_ref 0 8f $ estimated 50 um bias line

.control
* operating point
op
let itail_ua = -i(vtail)*1e6
let vgs_v = v(vgs)
let nref_v = v(nref)
let follower_vds_v = v(xdut.pvgs) - v(vgs)
let itail_ref_ua = -i(vtail_ref)*1e6
let op_error_pct = (itail_ua/itail_ref_ua - 1)*100
print itail_ua itail_ref_ua op_error_pct vgs_v nref_v follower_vds_v

* Vgs-over-resistor loop, voltage then current injection
alter vprobe_vgs acmag = 1
ac dec 20 1 100g
let vret_vgs = v(vgs)
let vfwd_vgs = v(vgs_gate)
alter vprobe_vgs acmag = 0
alter iprobe_vgs acmag = 1
ac dec 20 1 100g
let iret_vgs = i(vprobe_vgs)
alter iprobe_vgs acmag = 0

* constant-gm loop, voltage then current injection
alter vprobe_cgm acmag = 1
ac dec 20 1 100g
let vret_cgm = v(nref)
let vfwd_cgm = v(nref_gate)
alter vprobe_cgm acmag = 0
alter iprobe_cgm acmag = 1
ac dec 20 1 100g
let iret_cgm = i(vprobe_cgm)

* combine each pair of runs into the loop gain
let tv = -ac1.vret_vgs/ac1.vfwd_vgs
let ti = ac2.iret_vgs/(1 - ac2.iret_vgs)
let loop = (tv*ti - 1)/(tv + ti + 2)
let tv_cgm = -ac3.vret_cgm/ac3.vfwd_cgm
let ti_cgm = iret_cgm/(1 - iret_cgm)
let loop_cgm = (tv_cgm*ti_cgm - 1)/(tv_cgm + ti_cgm + 2)
let loopmag = abs(loop)
let loopphase = cph(loop)*180/pi
let freq = real(frequency)
let points = length(loopmag)
let vgs_gain_db = 20*log10(loopmag[0])

* find the worst margin over every unity-gain crossing
* A loop with no crossing, or with positive feedback at low frequency, keeps pm_deg = 0.
let pm_deg = 0
let ugf_mhz = 0
let crossings = 0
let k = 1
while k < points
  if (loopmag[k-1] - 1)*(loopmag[k] - 1) <= 0
    let share = ln(loopmag[k-1])/(ln(loopmag[k-1]) - ln(loopmag[k]))
    let crossing = exp(ln(freq[k-1]) + share*(ln(freq[k]) - ln(freq[k-1])))
    let margin = 180 + loopphase[k-1] + share*(loopphase[k] - loopphase[k-1])
    if crossings = 0
      let pm_deg = margin
      let ugf_mhz = crossing/1e6
    end
    if margin < pm_deg
      let pm_deg = margin
      let ugf_mhz = crossing/1e6
    end
    let crossings = crossings + 1
  end
  let k = k + 1
end
if real(loop[0]) <= 0
  let pm_deg = 0
end
if crossings = 0
  echo "no unity-gain crossing between 1 Hz and 100 GHz"
end
print vgs_gain_db crossings pm_deg ugf_mhz

* constant-gm loop gain at 1 Hz, positive when the feedback is positive
* The loop gain above is taken with the negative-feedback sign, so it is negated
* here. A negative cgm_gain means the loop is not the positive loop it is drawn as.
let cgm_gain = -real(loop_cgm[0])
let cgm_gain_db = 20*log10(abs(loop_cgm[0]))
let cgm_peak = vecmax(abs(loop_cgm))
print cgm_gain cgm_gain_db cgm_peak
.endc
.end
