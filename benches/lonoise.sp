Wadrota LO path noise at the switching points

* supply, enable and polarity (buffer A selected)
vdd vdd 0 {vdd}
ven ensrc 0 {vdd}
ren ensrc en 100
vpol polsrc 0 0
rpol polsrc pol 100

* LO through 50 ohm
vlop srcp 0 dc 0 ac 1 sin(0 0.3 4.8g)
vlon srcn 0 dc 0 sin(0 0.3 4.8g 0 0 180)
rlop srcp lo_p 50
rlon srcn lo_n 50

* buffer A with its stage input brought out, buffer B, selector and driver
xa lo_p g g a en vdd 0 wadrota_lobuf_loop
xb lo_n b en vdd 0 wadrota_lobuf
xs a b pol y en vdd 0 wadrota_sel

* estimated wiring of the top level
cwire_a a 0 5f
cwire_b b 0 5f
cwire_y y 0 4f

* injection switch of the core as the load
vdrain drain 0 0.4
vsource source 0 0.3
xinj drain y source 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* bias that steers the chain
* 100 kohm against the 11 kohm feedback resistor moves mid by up to about 0.1 V, which
* covers the trip points of every stage. vcoarse and vfine are in series so that the
* fine setting keeps its digits (a control variable carries only six).
vcoarse biascoarse 0 0
vfine biasfine biascoarse 0
rbias biasfine g 100k

* KLU gives wrong .noise results, so this deck uses Sparse
.options sparse

.control
set numdgt=10

* natural operating point
op
let half = v(vdd)/2
let selfbias = v(g)
set half = "$&half"
print half selfbias

* each node in turn at half the supply, then its noise
* A coarse sweep of vcoarse finds the crossing, and five sweeps of vfine, each 50
* times narrower, close in on it.
set nodes = ( xa.mid a xs.mx xs.n1 xs.n2 xs.n3 xs.n4 xs.n5 y )
set labels = ( mid a mx n1 n2 n3 n4 n5 y )
set inputs = ( g xa.mid a xs.mx xs.n1 xs.n2 xs.n3 xs.n4 xs.n5 )
foreach k 1 2 3 4 5 6 7 8 9
  set node = $nodes[$k]
  set label = $labels[$k]
  destroy all
  echo "lonoise: $label at half the supply"

  * coarse crossing
  alter vfine dc = 0
  dc vcoarse -2 4 0.02
  meas dc crossing when v($node)=$half
  set coarse = "$&crossing"
  alter vcoarse dc = $coarse

  * fine crossing
  set crossing = 0
  set width = 0.04
  foreach level 1 2 3 4 5
    let start = $crossing - $width
    let stop = $crossing + $width
    let step = $width / 50
    set start = "$&start"
    set stop = "$&stop"
    set step = "$&step"
    set width = "$&step"
    dc vfine $start $stop $step
    meas dc crossing when v($node)=$half
    set crossing = "$&crossing"
  end

  * operating point and noise spectra
  alter vfine dc = $crossing
  op
  let level_$label = v($node)
  let input_$label = v($inputs[$k])
  print level_$label input_$label
  noise v($node) vlop dec 20 1meg 100g 1
  setplot previous
  write lonoise_{$label}.raw all
end

* slews with the LO running and the bias resistor out of the way
alter rbias 1e9
alter vcoarse dc = 0
alter vfine dc = 0
save v(g) v(xa.mid) v(a) v(xs.mx) v(xs.n1) v(xs.n2) v(xs.n3) v(xs.n4) v(xs.n5) v(y)
echo "lonoise: transient, 20 ns"
tran 0.5p 20n 0 1p
write lonoise_tran.raw v(g) v(xa.mid) v(a) v(xs.mx) v(xs.n1) v(xs.n2) v(xs.n3) v(xs.n4) v(xs.n5) v(y)
.endc
.end
