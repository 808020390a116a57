RC noise known-answer deck, writes rc_noise.raw
* 1 kohm into 1 pF: 4kTR below the 159 MHz pole and kT/C in all

vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
.temp 27

* KLU gives wrong .noise results
.options sparse

.control
set num_threads=1
noise v(out) vin dec 20 1k 1t 1
setplot previous
write rc_noise.raw all
.endc
.end
