LO buffer loop stability and start-up

* supplies, the buffer under test on its own
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
ven enx 0 dc {vdd} pwl(0 0 1n 0 1.1n {vdd})
ren enx en 100

* LO through 50 ohm
vlop srcp 0 dc 0 ac 0 sin(0 0.3 4.8g)
vlon srcn 0 sin(0 0.3 4.8g 0 0 180)
rlop srcp lo_p 50
rlon srcn lo_n 50

* buffer under test, opened at its feedback resistor
* The probe follows Tian et al., Striving for Small-Signal Stability (2001).
* vprobe carries the voltage injection and iprobe the current injection. Both are
* zero at DC, so the loop stays closed for the operating point and the transient.
x1 lo_p g fb a en vbuf 0 wadrota_lobuf_loop
vprobe g fb dc 0 ac 1
iprobe 0 g dc 0 ac 0

* next stage: second buffer, selector and injection switch
xb lo_n b en vdd 0 wadrota_lobuf
xs a b pol y en vdd 0 wadrota_sel
vpol polx 0 0
rpol polx pol 100
vdrain drain 0 0.4
vsource source 0 0.3
xinj drain y source 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ the core's injection switch, as in wadrota_core

.control
* operating point
op
let vbias_v = v(g)
let ibuf_ua = -i(vbuf)*1e6
print vbias_v ibuf_ua

* voltage injection, then current injection
ac dec 20 1k 100g
let vret = v(fb)
let vfwd = v(g)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1k 100g

* combine the two runs into the loop gain
let tv = -ac1.vret/ac1.vfwd
let ti = i(vprobe)/(1 - i(vprobe))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopmag = abs(loop)
let loopphase = cph(loop)*180/pi
let freq = real(frequency)
let points = length(loopmag)
let loop_gain_db = 20*log10(loopmag[0])

* find the worst margin over every unity-gain crossing
* A loop with no crossing, or with positive feedback at low frequency, keeps pm_deg = 0.
let pm_deg = 0
let ugf_ghz = 0
let crossings = 0
let k = 1
while k < points
  if (loopmag[k-1] - 1)*(loopmag[k] - 1) <= 0
    let share = ln(loopmag[k-1])/(ln(loopmag[k-1]) - ln(loopmag[k]))
    let crossing = exp(ln(freq[k-1]) + share*(ln(freq[k]) - ln(freq[k-1])))
    let margin = 180 + loopphase[k-1] + share*(loopphase[k] - loopphase[k-1])
    if crossings = 0
      let pm_deg = margin
      let ugf_ghz = crossing/1e9
    end
    if margin < pm_deg
      let pm_deg = margin
      let ugf_ghz = crossing/1e9
    end
    let crossings = crossings + 1
  end
  let k = k + 1
end
if real(loop[0]) <= 0
  let pm_deg = 0
end
if crossings = 0
  echo "no unity-gain crossing between 1 kHz and 100 GHz"
end
print loop_gain_db crossings pm_deg ugf_ghz

* LO coupling loss and stage gain at 4.8 GHz
alter iprobe acmag = 0
alter vlop acmag = 1
ac lin 1 4.8g 4.8g
let lo_loss_db = -20*log10(abs(v(g)/v(lo_p)))
let stage_gain_db = 20*log10(abs(v(x1.mid)/v(g)))
print lo_loss_db stage_gain_db

* start-up: disabled for 1 ns, then enabled with the LO running
save v(vdd) v(en) v(a) v(b) v(y) v(g) i(vbuf)
tran 0.5p 26n 0 1p
let supply = v(vdd)[0]
let half = supply/2
* four whole LO periods, so the coupled LO current averages out
meas tran ioff avg i(vbuf) from=0.16667n to=1n
meas tran y_off_v max v(y) from=0.16667n to=1n
meas tran ten when v(en)=$&half rise=1
meas tran tstart when v(a)=$&half fall=1 from=$&ten
let ioff_ua = -ioff*1e6
let start_ns = (tstart - ten)*1e9

* steady output, selected (a) and idle (b)
meas tran rise1 when v(a)=$&half rise=1 from=21n
meas tran fall1 when v(a)=$&half fall=1 from=$&rise1
meas tran rise2 when v(a)=$&half rise=2 from=21n
meas tran idle1 when v(b)=$&half rise=1 from=21n
meas tran idlefall when v(b)=$&half fall=1 from=$&idle1
meas tran idle2 when v(b)=$&half rise=2 from=21n
meas tran out_high_v max v(a) from=21n to=26n
meas tran out_low_v min v(a) from=21n to=26n
meas tran g_avg_v avg v(g) from=21n to=26n
meas tran ion avg i(vbuf) from=21n to=26n
let duty_pct = (fall1 - rise1)/(rise2 - rise1)*100
let duty_idle_pct = (idlefall - idle1)/(idle2 - idle1)*100
let buf_power_mw = -ion*supply*1e3
print ioff_ua start_ns duty_pct duty_idle_pct buf_power_mw
.endc
.end
