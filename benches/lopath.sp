LO path with polarity flips

* supply and enable, disabled at 41 ns
vdd vdd 0 {vdd}
ven enx 0 pwl(0 {vdd} 41n {vdd} 41.1n 0)
ren enx en 100

* polarity, one flip every 5 ns
vpol polx 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rpol polx pol 100

* LO through 50 ohm
vlop srcp 0 sin(0 0.3 4.8g)
vlon srcn 0 sin(0 0.3 4.8g 0 0 180)
rlop srcp lo_p 50
rlon srcn lo_n 50

* both buffers, selector and driver
xa lo_p a en vdd 0 wadrota_lobuf
xb lo_n b en vdd 0 wadrota_lobuf
xs a b pol y en vdd 0 wadrota_sel

* injection switch of the core
vdrain drain 0 0.4
vsource source 0 0.3
xinj drain y source 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ the core's injection switch, as in wadrota_core

.control
save v(vdd) v(lo_p) v(lo_n) v(a) v(b) v(y) v(xs.mx) v(xs.n1) v(xs.n2) v(xs.n3) v(xs.n4) v(xs.n5) i(vdd)
tran 0.5p 50n 0 1p

let supply = v(vdd)[0]
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply
let lo = v(lo_p) - v(lo_n)

* supply power over two whole polarity periods
meas tran isupply avg i(vdd) from=20n to=40n
let power_mw = -isupply*supply*1e3

* Each y rising edge is traced back through the chain to the LO zero crossing
* that caused it, one node at a time, so that a delay longer than an LO period
* is still counted whole. Eight inversions lie between the LO and y, so y rises
* after lo_p rises through lo_n with pol 0, and after it falls with pol 1.

* pol 0, a selected
meas tran cross0 when lo=0 rise=1 from=32n
meas tran in0 when v(a)=$&half rise=1 from=$&cross0
meas tran mx0 when v(xs.mx)=$&half rise=1 from=$&in0
meas tran n10 when v(xs.n1)=$&half fall=1 from=$&mx0
meas tran n20 when v(xs.n2)=$&half rise=1 from=$&n10
meas tran n30 when v(xs.n3)=$&half fall=1 from=$&n20
meas tran n40 when v(xs.n4)=$&half rise=1 from=$&n30
meas tran n50 when v(xs.n5)=$&half fall=1 from=$&n40
meas tran up0 when v(y)=$&half rise=1 from=$&n50
meas tran down0 when v(y)=$&half fall=1 from=$&up0
meas tran next0 when v(y)=$&half rise=1 from=$&down0
meas tran r20 when v(y)=$&low rise=1 from=$&n40
meas tran r80 when v(y)=$&high rise=1 from=$&r20
meas tran f80 when v(y)=$&high fall=1 from=$&up0
meas tran f20 when v(y)=$&low fall=1 from=$&f80
let delay0_ps = (up0 - cross0)*1e12
let duty0_pct = (down0 - up0)/(next0 - up0)*100
let rise0_ps = (r80 - r20)*1e12
let fall0_ps = (f20 - f80)*1e12

* pol 1, b selected
meas tran cross1 when lo=0 fall=1 from=37n
meas tran in1 when v(b)=$&half rise=1 from=$&cross1
meas tran mx1 when v(xs.mx)=$&half rise=1 from=$&in1
meas tran n11 when v(xs.n1)=$&half fall=1 from=$&mx1
meas tran n21 when v(xs.n2)=$&half rise=1 from=$&n11
meas tran n31 when v(xs.n3)=$&half fall=1 from=$&n21
meas tran n41 when v(xs.n4)=$&half rise=1 from=$&n31
meas tran n51 when v(xs.n5)=$&half fall=1 from=$&n41
meas tran up1 when v(y)=$&half rise=1 from=$&n51
meas tran down1 when v(y)=$&half fall=1 from=$&up1
meas tran next1 when v(y)=$&half rise=1 from=$&down1
meas tran r21 when v(y)=$&low rise=1 from=$&n41
meas tran r81 when v(y)=$&high rise=1 from=$&r21
meas tran f81 when v(y)=$&high fall=1 from=$&up1
meas tran f21 when v(y)=$&low fall=1 from=$&f81
let delay1_ps = (up1 - cross1)*1e12
let duty1_pct = (down1 - up1)/(next1 - up1)*100
let rise1_ps = (r81 - r21)*1e12
let fall1_ps = (f21 - f81)*1e12

* worst edges and the mismatch between the polarities
let rise_ps = rise0_ps
if rise1_ps > rise_ps
  let rise_ps = rise1_ps
end
let fall_ps = fall0_ps
if fall1_ps > fall_ps
  let fall_ps = fall1_ps
end
let delay_skew_ps = delay1_ps - delay0_ps
let duty_skew_pct = duty1_pct - duty0_pct

* swing on the injection gate, and y held low once disabled
meas tran y_high_v max v(y) from=32n to=40n
meas tran y_low_v min v(y) from=32n to=40n
meas tran y_off_v max v(y) from=43n to=50n
let swing_pct = (y_high_v - y_low_v)/supply*100

print power_mw rise_ps fall_ps duty0_pct duty1_pct delay0_ps delay1_ps delay_skew_ps duty_skew_pct
print rise0_ps rise1_ps fall0_ps fall1_ps
print swing_pct
.endc
.end
