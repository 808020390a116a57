* Wadrota estimated wire loads

* Estimates for a compact floorplan: the core beside the transformer pins, the LO path
* beside the core and the bias 50 um away. Capacitance is about 0.15 fF/um for metal 2
* to 4 over substrate, resistance is that of the metal 4 and metal 5 runs. These plain
* elements stand for wiring, as an extraction would, and hold no device.
.subckt wadrota_wireload outp outn tank_p tank_n inj inj_g nbias lo_a lo_b vss

* core share, deleted once the core is drawn
* tank nodes: 60 um of 3 um metal 4 from the pair to the bank and transformer pins
rtp outp tank_p 0.5
rtn outn tank_n 0.5
ctp outp vss 12f
ctn outn vss 12f
ctpn outp outn 3f
* injection gate: 40 um from the driver's last stage to the switch
rinj inj inj_g 3
cinj inj_g vss 6f

* blocks outside the core
* driver output strap and the two 30 um buffer-to-selector runs
cinjd inj vss 4f
cloa lo_a vss 5f
clob lo_b vss 5f
* bias line: 50 um from the bias block to the tail gate
cnb nbias vss 8f
.ends wadrota_wireload
