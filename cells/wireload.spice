* Wadrota estimated wire loads

* Estimates for a compact floorplan: the LO path beside the core and the bias 50 um away.
* Capacitance is about 0.15 fF/um for metal 2 to 4 over substrate. These plain elements
* stand for wiring, as an extraction would, and hold no device. The core is drawn, so its
* own wiring comes from its extraction.
.subckt wadrota_wireload inj nbias lo_a lo_b vss

* driver output strap and the two 30 um buffer-to-selector runs
cinjd inj vss 4f
cloa lo_a vss 5f
clob lo_b vss 5f

* bias line: 50 um from the bias block to the tail gate
cnb nbias vss 8f
.ends wadrota_wireload
