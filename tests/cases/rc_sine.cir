RC low-pass known-answer deck, writes rc_sine.raw, rc_sine_ascii.raw and rc_ac.raw
* 2.4 GHz sine into 100 ohm and 0.5 pF, plus a 1.8 V supply into 1.8 kohm

vin in 0 dc 0 sin(0 1 2.4g) ac 1
r1 in out 100
c1 out 0 0.5p
vdd vdd 0 dc 1.8
r2 vdd 0 1.8k

.control
set num_threads=1

* Transient in both raw formats
tran 1p 20n 0 2p
set filetype=binary
write rc_sine.raw v(in) v(out) i(vin) v(vdd) i(vdd)
set filetype=ascii
write rc_sine_ascii.raw v(in) v(out) i(vin) v(vdd) i(vdd)

* Small-signal response, complex data
ac lin 5 1.2g 4.8g
set filetype=binary
write rc_ac.raw v(out)
.endc
.end
