* Wadrota output transformer

* The kit has no inductor model, so the transformer is lumped and sits outside the
* drawn core. The 8 nH primary is two halves, p1-ct and ct-p2, coupled to each other
* with k = 0.7 (a concentric centre-tapped coil), so each half is 8n / (2 * 1.7) = 2.353 nH.
* Differential current sees 2 * 2.353n * 1.7 = 8 nH. Common-mode current from ct sees
* each half at 2.353n * (1 - 0.7) = 0.706 nH, and does not reach the secondary.
* Primary to secondary coupling is 0.7 on the whole coil: M = 0.7 * sqrt(8n * 1n) = 1.980 nH,
* 0.990 nH from each half, which is k = 0.990 / sqrt(2.353 * 1) = 0.6455 per half.
* Q = 12 at 2.4 GHz is series resistance: 10.05 ohm on the primary, 1.257 ohm on the secondary.
.subckt wadrota_xfmr p1 p2 ct s1 s2

* primary halves
lpa p1 pa 2.353n
rpa pa ct 5.027
lpb ct pb 2.353n
rpb pb p2 5.027

* secondary
ls s1 sa 1n
rs sa s2 1.257

* couplings
kab lpa lpb 0.7
kas lpa ls 0.6455
kbs lpb ls 0.6455
.ends wadrota_xfmr
