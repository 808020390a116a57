* Wadrota transmitter top level

.subckt wadrota_tx vdd vddpa vss lo_p lo_n en dir tune4 tune3 tune2 tune1 tune0 pol rf_p rf_n

* LO path
xbufp lo_p lo_a en vdd vss wadrota_lobuf
xbufn lo_n lo_b en vdd vss wadrota_lobuf
xsel lo_a lo_b pol inj en vdd vss wadrota_sel

* bias and core
xbias en nbias vdd vss wadrota_bias
xcore outp outn inj nbias tune4 tune3 tune2 tune1 tune0 dir vdd vss wadrota_core

* output transformer, outside the drawn core
xxfmr outp outn vddpa rf_p rf_n wadrota_xfmr

* estimated wiring
xwire inj nbias lo_a lo_b vss wadrota_wireload
.ends wadrota_tx
