Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the run that gave them.

Core and tank
-------------

**Mid-code tank at 3.95 GHz.** The first bank had only its switched units, so at code 16
the tank held about 0.2 pF against the 0.55 pF that 8 nH needs at 2.4 GHz (scratch
free-running deck at tt). A fixed 12 um MIM across the tank now puts code 15 at 2.40 GHz
between the two directions.

**Tank-code search read noise as frequency.** With a 2 pF decoupling capacitor on
``nbias`` the 40 uA bias output took about 60 ns to bring the tail up, so the oscillation
had not started when the search counted zero crossings, and direction 1 read above
direction 0. The capacitor was removed (the tail's own 1 pF of gate decouples ``nbias``),
and the search now refuses a record whose amplitude has not settled.

**Output power and efficiency missed at ss, 1.62 V, 105 C.** The first build gave -4.87 dBm
and 8.42% with ``dir`` 1 and -3.34 dBm and 11.6% with ``dir`` 0 there (``signoff sim
signoff/wadrota.toml tx --corner ss_cold --at temp=105``), against limits of -3 dBm and 12%
and a budget of -2 dBm and 14% ahead of layout. Two causes were read from the records. The
two locks sat 49.7 degrees apart, which with free-running detunings of 5.1% on each side
fits an output lock range of 6.7%, so r = d/L was 0.76 in both directions and the locked
amplitude fell as the cosine of the injection-referred Adler phase. And while the injection
switch conducted, the tail node reached only 0.25 V, with another 0.25 V across the switch,
so the tail ran in triode and the core drew 0.56 of the tail's DC current. Each attempt
below is a 200 ns transmit run at ss, 1.62 V, 105 C with the power taken over its last
40 ns (the tx deck run outside the sign-off tool, which matched the ``tx`` bench within
0.01 dB where both were run). Figures are ``dir`` 0, then ``dir`` 1.

1. Offset MIM 10 to 8 um: -2.50 and -2.86 dBm, 13.8 and 13.0%. Lock range 6.2%, r 0.46
   and 0.56.
2. Offset MIM 7 um: -2.22 and -2.42 dBm, 14.7 and 14.2%. Lock range 6.0%, r 0.31 and 0.48.
3. Headroom, each on the 7 um offset. Pair 24 to 36 um (the common source rises 0.09 V):
   -1.60 and -1.41 dBm, 15.7 and 16.4%. Injection switch 40 to 60 um: -1.74 and -1.94 dBm,
   15.5 and 15.1%. Both: -1.16 and -1.01 dBm, 16.5 and 17.2%. A 48 um pair gave -1.37 and
   -1.27 dBm but pulled the trimmed code at ss down to 8, too near the trim floor once the
   layout adds its wiring.

The design keeps the 7 um offset, the 36 um pair and the 60 um switch. The ``tx`` bench
then gave -1.16 and -1.01 dBm, 16.5 and 17.2% at that point, on the schematic.

**Extracted core three times slower to simulate.** The first drawing followed the schematic's
fingers: 125 tail fingers of 2 um, 24 pair fingers of 3 um and 3 um switch fingers. Magic
extracts every finger as its own transistor, so the core became 230 transistors and 213
capacitors, and a 40 ns tank-code run took 36.7 s against 11.2 s on the schematic (plain
ngspice runs of the search deck at tt, one thread). The tail alone cost 13 s of that. The
tail is now 22 fingers of 10 um, the pair and injection switch have 6 um and 10 um fingers
and the bank switches 6 um fingers, which brought the same run to 18.1 s. A 10 um finger
carries 13.5% more current than five 2 um fingers because of narrow-width effects
(5.29 mA for 125 fingers of 2 um, 6.01 mA for 25 of 10 um at tt), so 22 fingers stand for
the 125.

**Drift read from the start-up transient.** On the extracted core the first ``tx`` runs
gave 5.21 degrees of drift at ff, 1.98 V, -40 C with ``dir`` 0 on the first layout and 4.86
degrees on the second, against a limit of 5. The phase was steady to 0.01 degree from 28 ns
on; the drift was its last approach to the lock, between 18 and 28 ns, while the amplitude
still grew by 15%. Lock had been called within 5 degrees of a 20 ns dwell's mean, which a
phase still moving 10 degrees can meet. The lock band is now 2 degrees, under half the
drift allowance. This makes the lock row harder, not easier: the same records give lock
times of 10.0 to 14.6 ns instead of 7.9 to 14.6 ns, and drift of 1.4 to 2.6 degrees.

**Off bank plates pulled below mid-supply.** The off plates were first parked at mid
through their 44 kohm park resistors and a 0.42 um pfet_01v8 with its well at ``vdd``.
With its source at mid and 0.9 V of body bias, that PMOS barely conducted, so its drain
swung with the plate and the device rectified. The plates then averaged 0.77 to 0.81 V
against a mid of 1.05 V and reached -0.28 V, forward-biasing the switch junctions. A
1 um pfet_01v8 in a well at mid still left them 0.12 V low, reaching -0.16 V. The
pfet_01v8_lvt now used (1 um, L = 0.35 um, well at mid) leaves them 16 mV low. Each
figure is a free-running core-only run of the schematic at ff, 1.98 V, -40 C, code 19,
``dir`` 0.

**Bank switches widened for a drawn Q of 40.** Every switch widened about 1.6 times
(bit 3 to 38.5 um, bit 4 to 83.6 um) gave a drawn branch Q of 43 to 52 at ff, 1.98 V,
-40 C (``layout/bank_branches.py``), but its off capacitance moved code 4 at ss below
2.4 GHz, a trim margin of -0.09% (``signoff sim signoff/core.toml core --corner ss``).
Bits 3 and 4 are now 30 and 63 um, which keeps a margin of 0.84% there and a drawn Q of
35 and 34 for those two bits at ff, 1.98 V, -40 C.

**On bank plates ringing below vss.** With the on plates held at vss by the 0.42 um
pull-downs, ``stress_bank_v`` and ``stress_pull_v`` were 2.12 V at ff_hot, -40 C against the
2.0 V budget (``signoff sim signoff/wadrota.toml tx --corner ff_hot --at temp=-40``, commit
4e4d458, code 16). The peak was from the gate of bit 4, at ``vdd``, to its plates. The
record shows that the plates of the on bit followed the tank's 4.8 GHz common mode through
their MIMs, from -0.19 to +0.18 V (0.34 V peak to peak), with only 0.04 V across the switch,
and the gate moved from 1.89 to 2.06 V. Each on plate faces about 320 fF of MIM against some
60 fF of its own to ground, so a pull-down would need about 100 ohm to hold it, as wide as
the switch. The pull-downs now return to a low rail at 7.7% of ``vdd`` (0.15 V at 1.98 V),
tapped from the mid-supply divider by a 7 um res_high_po segment at each end, so mid stays
at half the supply. With the switches below, the same run gave 1.946 V for both figures
with ``dir`` 0 and 1.933 V with ``dir`` 1 (same command, commits 34968d7 and 1253332, code
19), now from the gate of bit 1 to its plates. Both runs printed these per direction and
then met the bench's 30 minute time-out, so the bench printed no figure (see Run time).
The on plates of bit 4 then swung from 0.00 to 0.31 V, and the off plates reached 1.82 V,
where they had reached 1.94 V.

**Bank switches at a drawn Q of 40.** ``python3 layout/bank_branches.py`` (tt, 1.8 V, 27 C)
gave a drawn Q of 33.0, 32.8, 29.2, 23.5 and 23.4 for bits 0 to 4 and 36.5 for the
direction branch on commit 4e4d458. The licons dominate the wiring, because an inner strip
serves two fingers and each diffusion contact is 185 ohm. The switches are now
nfet_01v8_lvt, whose lower threshold gives about 5% less channel resistance at 9% less
plate capacitance than nfet_01v8 of the same size, and are 5.8, 12.9, 27, 57.2 and
120.7 um for bits 0 to 4 and 36.05 um for the direction. With their sources at the low
rail they give a drawn Q of 41.5, 40.7, 41.2, 41.5, 40.9 and 41.3 (commit 34968d7). Their
off capacitance at code 4 rose from 28.9 to 42.4 fF, and with the 273 fF fixed MIM the trim
margin at ss fell from 0.13% to -2.02% (``signoff sim signoff/core.toml core --corner ss``,
4e4d458 and the switches of 34968d7 before the MIM was cut). A fixed MIM of 255 fF
(5.225 um halves) gave 0.05% at ss and 4.82% at ff, and 240 fF (5.0 um) gives 1.19% at ss
and 4.04% at ff (commit 34968d7), against 6.06% at ff before. The schematic core has no
wiring, so its code-27 frequency at ff, which had a margin of 0.014%, now lies above
2.4 GHz, a margin of -2.37% (``signoff sim signoff/core.toml core --schematic --corner
ff``, commit 350fbb4), and the schematic would trim above code 27 there. On the extracted
core the codes are 12 at tt, 6 at ss and 19 at ff, and the output is -0.81 dBm at 19.5% efficiency at ss_cold,
105 C (``signoff sim signoff/wadrota.toml tx --corner ss_cold --at temp=105``, commit
34968d7) and 2.18 dBm at 24.4% at tt, 27 C (``--corner tt --at temp=27``, commit 350fbb4).

**Pair over the 2.0 V stress budget at the fast corner.** ``tx`` at ff_hot, -40 C
prints a pair stress of 2.30 V on the first layout and 2.37 V on the present one (CI runs
of commits 7d84a68 and 36aa55c), drain to source, which is also the other device's gate to
source. The tail current there is the largest of any corner, 5.97 mA against 4.35 mA at
ss_cold, 105 C, and the tank swing follows it. Each attempt changed the bias or the tail
and was judged by ``signoff sim signoff/wadrota.toml tx`` at ff_hot (-40 C, then 105 C) and
at ss_cold, 105 C, on branches that were not kept.

1. A bias output with a PTAT slope, so that the tail falls toward cold: 2.13 V at -40 C
   but 2.25 V at 105 C. The hot end then holds the limit instead.
2. A flat tail current over temperature at the present level: 2.24 V and 2.21 V.
3. A flat tail current of 4.3 mA at every corner: 1.90 V and 1.86 V, but -2.50 dBm at
   ss_cold, 105 C against -1.2 dBm, the 1.4 dB that a swing shrunk everywhere costs.
4. A lower tail at every corner, with the Vgs-branch fix of the bias and output weights of
   five core copies and two Vgs copies: 1.92 V at ff_hot, -40 C and -1.80 dBm at ss_cold,
   105 C, but the model no longer followed the transistors at tt (``model`` bench,
   ``evm_gap_pp`` 4.90 points against the ``model_agreement`` limit of 2).
5. On top of 4, a tail of 330 um with a 3 um reference unit: -1.51 dBm at ss_cold, 105 C,
   but 2.08 V at ff_hot, -40 C. A wider tail raises the swing at both corners by about
   0.7 dB, so it does not flatten the spread.

None met the budget at both temperature ends without costing a row or the margin at
ss_cold, so the design keeps the present tail and the row ``stress_pair`` stays open in
``signoff/pending`` with its figure. The spread comes from the tail current following
process and temperature, about 1.37 times from ss_cold, 105 C to ff_hot, -40 C. Closing it
needs a swing that follows the corner (an amplitude loop, whose stability must then be
shown) or a thick-oxide pair, at the cost of the pair's headroom at ss.

**Wrong-way steps at ss, 1.62 V, -40 C with low R and C.** ``signoff sim
crossings/crossings.toml step --corner ss_m40c_1v62_rclow --samples 0`` on commit 64b5363
(the redrawn bank merged) trims to code 19 (2.4419 and 2.3718 GHz at 27 C) and steps 90.0,
89.7, 90.2 and so on with ``dir`` 0, but 89.3, -89.2, 89.2, -89.2 with ``dir`` 1, so
``step_min`` is -89.23 degrees against 80 (8.8 CPU-minutes). Every flip from ``pol`` 1 to 0
turns the output the wrong way. The figures below come from the same deck with the
injection gate, ``cs``, ``tail`` and the driver's nodes saved, run in a scratch folder.

At this crossing code 19 free-runs at 2.44505 and 2.37514 GHz, so d0 is 1.877% and d1
1.036%. The static phases with ``pol`` 0 (9.91 and -5.20 degrees) give a lock range of
5.60%, r0 = 0.335 and r1 = 0.185, and those with ``pol`` 1 give 5.89% and r1 = 0.176. The
two polarities inject alike: the gate's 4.8 GHz component is 0.613 and 0.618 V, 180.2
degrees apart, and its duty is 58.5% in both. The gate rises in 74 ps and falls in 43 ps,
from 0.11 to 1.62 V, against 47.9 and 29.3 ps in ``lopath`` at the same crossing, whose
switch has fixed drain and source voltages.

The cause is the driver. A flip leaves one pulse of a whole LO period at ``mx``, which is
the 180 degree step itself. The chain is too slow at this corner to pass that pulse cleanly,
so it also loses the next two LO periods. After a flip from 0 to 1 the gate stays high from
373 to 998 ps after the flip, so the tail runs as DC. After a flip from 1 to 0 it stays low
from 357 to 786 ps, so the tail is off and ``cs`` floats at 0.91 to 1.11 V. With the pair
off, the tank rings above its free-running frequency. In the first nanosecond after a
flip from 1 to 0 the output moves +1.8, +4.0 and +5.4 degrees at 0.6, 0.8 and 1.0 ns, where
free running with ``dir`` 1 would take it about -9 degrees. It then carries on forward to
+87.5 degrees. After a flip from 0 to 1 it moves -4.9, -10.6 and -12.6 degrees and steps
correctly. In ``dir`` 0 the same forward push helps, so that direction passes. The loss
starts at ``n1``, which swings only -0.01 to 1.29 V when locked, and ``n2``, which stays at
0.99 to 1.72 V through the period after a flip from 0 to 1.

A scratch deck of the LO path alone (both buffers, the selector and the driver into the
60 um switch with 0.8 V on its drain and 0.12 V on its source, the wire loads of
``cells/wireload.spice``, and ``pol`` through 100 ohm with 100 ps edges) shows the same loss.
The longest gate pulse after the two flips is 438 and 232 ps at this crossing, 428 and
222 ps at ss_cold, 223 and 201 ps at tt and 217 and 202 ps at ff_hot, where one LO period is
208 ps. The loss is therefore there at ss_cold too, where ``step`` passes (89.64 to
90.21 degrees at code 6, ``signoff sim signoff/wadrota.toml step --corner ss_cold --samples
0``, commit 64b5363). The same deck there with the nodes saved holds the gate low for about
430 ps after a flip from 1 to 0 too, with one short pulse inside. The output then moves
+1.1, +0.9 and -4.3 degrees at 0.6, 0.8 and 1.0 ns and steps correctly. There d0 is 1.850%
and d1 2.141%, and the lock range is 5.22%, so r1 = 0.410 and its free-running drift is
about -18.5 degrees per ns. ``step`` at tt steps 89.77 to 90.13 degrees at code 12 (same
command, commit 64b5363).

Attempts 1 and 6 were judged on transmit runs and the others on that LO-path deck. None
was kept, and no file of the design was changed.

1. A larger r1. Code 20 at this crossing gives d0 = 1.179%, d1 = 1.679%, a lock range of
   5.60% and r1 = 0.300, and ``dir`` 1 still steps 89.5, -89.4 and so on (scratch transmit
   runs at code 20). The forward push outweighs the margin at r1 = 0.30, while ss_cold
   passes at 0.41, so a trim or direction offset that closes this crossing alone needs r1
   near 0.4 here, which was not tried.
2. The first three stages (a first NMOS of 0.8 to 1.6 um, each PMOS 1.8 to 3.5 times its
   NMOS), both transmission gates and the buffer's output inverter 1 to 2 times wider, in
   55 sizes at this crossing. Most kept the 400 ps loss after one of the two flips or lost the
   other. Several of them stopped the gate altogether, and others left its duty at 20 to
   40% and its swing under 90%.
3. Every stage's PMOS at 3, 3.5 or 4 times its NMOS, in all six stages, with a first NMOS of
   0.8 or 1.2 um. At both ss ends the loss stayed at 400 ps or more, and at 4 times the gate
   stopped. These sizes also change the last stage, which the planted ``weak_driver`` patch
   needs as it is.
4. The best size of 2, with the first three stages at 1.2/2.4, 1.2/2.4 and 1.8/3.6 um, the
   gates 1.2/3.6 um and the output inverter 3/9 um: 211 and 224 ps at this crossing, a 48.5%
   duty and a 97.7% swing. The same size gives 410 ps at ss_cold. A first NMOS of 1.0 um or
   a PMOS ratio of 1.9 gives 405 ps here, so the chain has no margin.
5. Four stages tapered by 2.25 in place of six tapered by 1.5: the gate stops at both ss
   ends.
6. A larger direction offset, tried on a scratch copy of the extracted netlist only. A
   3 by 2.1 um cap_mim_m3_1 across the tank in the ``dir`` 1 runs at code 19 moves d1 to
   2.050%, with a lock range of 5.62% and r1 = 0.365, and ``dir`` 1 then steps 89.5 to
   90.2 degrees. The same offset in the bank would raise r1 at ss_cold from 0.41 to about
   0.58, close to the 0.6 of ``model_r_max``, and that was not run.

The crossing stays open. A driver with real margin at ss, 1.62 V, -40 C is needed, one
that passes the flip's full-period pulse and loses no period after it. Sizing the present
six-stage chain does not give one. A larger direction offset closes this crossing on its
own but leaves the driver's lost periods in place.

Bias
----

These were met while the bias was designed, each in a single-block run of the ``bias``
bench.

**Process spread of the constant-gm current.** With the NMOS pair in moderate inversion the
1/(mu R^2) law gave -20% and +29% across the process corners. The pair now runs in weak
inversion, where the current is close to n Ut ln(8) / R and carries only the resistor's
spread.

**Slow start.** The first start-up charged its sense node through a weak pull-up and took
55 ns at tt. The node is now precharged while ``en`` is low.

**Boost stalled at the slow corner.** An lvt NMOS follower boost stopped near 0.8 V at ss,
1.62 V because of body effect. A switched PMOS boost replaced it.

**Start-up sense mismatched to the pair.** A sense device at L = 0.5 um against a pair at
L = 1 um had a higher threshold and held the start-up on for 70 ns at ss. Every mirror and
sense device now uses one length.

**Vgs branch in triode at ss, 1.62 V, -40 C.** The branch copies had 73 mV across them.
The Vgs device is now an lvt NMOS.

**BSIM parameter error.** An nfet_01v8 at L = 20 um failed the model's parameter check at
ss (negative Pclm). Lengths are kept at 8 um or less.

**Tail overshoot into the real load.** The boost was sized for 3 pF on ``nbias``. With the
tail's 1 pF alone the tail current reached 148% of its final value 5 ns after ``en`` and
decayed with an 8 ns time constant (``bias`` bench at tt with the decoupling capacitor
removed). In the ``tx`` run at tt the locked phase followed it and drifted 6.6 degrees in
the 400 ns after lock (row ``drift``, limit 5 degrees).

**Vgs loop margin.** The Vgs-over-resistor loop crossed unity at 1.3 to 1.65 GHz, close to
the pole on ``vgs``, because ``drive`` had been kept near 7 fF for a fast start. The
``biasloop`` bench gave 41.1 degrees of phase margin at ff, 1.98 V, -40 C and 44.0 at tt.
A 1 x 1 um gate capacitor on ``drive`` lowers the crossover to 0.8 to 1.0 GHz, for 57.8
degrees or more at every corner and temperature end. It stays in depletion below its
threshold, so it delays the start less than a MIM capacitor of the same value (0.5 ns
against 0.9 ns at ss_cold), and the start-up injector was shortened from 0.5 to 0.43 um to
win that back. ``start_ns`` and ``settle1_ns`` are no larger at any corner or temperature
end, and the largest overshoot rose from 1.14% to 1.19% at ff, -40 C.

**Vgs loop without gain at ss, 1.62 V, -40 C with low R.** At this crossing the two PMOS
diodes ``xvgs_da`` and ``xvgs_db`` (1.125/0.75 um) dropped 1.01 V, which left the follower
``xvgs_f`` 26 mV of drain-source voltage against a Vdsat of 190 mV. The Vgs loop had
-8.6 dB of gain and no unity-gain crossing, ``pm_deg`` read 0, and the tail ran at 6.09 mA
(``signoff sim crossings/crossings.toml biasloop --corner ss_m40c_1v62_rclow --samples 0``,
commit 4e4d458). Each attempt below resized both diodes and every copy on ``pvgs``
(``xout_va`` to ``xout_ve``, ``xboost_dv``, ``xboost_bleed``) alike. The figures come from
``biasloop`` at that crossing and from ``bias`` at tt, ss_cold and ff_hot, each at the
corner's own temperature (``signoff sim signoff/wadrota.toml bias biasloop --corner CORNER
--at temp=-40,27,105 --samples 0``), on the working tree of commit 4e4d458 with only the
bias cell changed. The tail columns compare ``itail_ua`` with commit 4e4d458 (5055, 4760 and
5396 uA), and the start is the worst ``start_ns`` over the three corners and temperatures.

.. list-table::
   :header-rows: 1

   * - Diodes and copies (um)
     - Gain (dB)
     - Margin (deg)
     - Follower Vds (mV)
     - Start (ns)
     - Tail tt, ss_cold, ff_hot (%)
   * - 2.25/0.75
     - 18.7
     - 80.4
     - 110
     - not run
     - not run
   * - 3.375/0.75
     - 20.1
     - 72.1
     - 153
     - 17.9
     - +1.9, +0.8, +2.4
   * - 4.5/0.75
     - 20.4
     - 69.8
     - 180
     - 18.5
     - +2.6, +0.7, +3.4
   * - 4.5/0.75, two fingers
     - 20.5
     - 69.1
     - 192
     - 18.4
     - +2.6, +1.2, +3.5
   * - 6/1
     - 20.2
     - 70.5
     - 165
     - 22.9
     - +1.3, +1.4, +0.8
   * - 6/1, ``xvgs_r`` 46 kohm
     - 20.4
     - 70.0
     - 167
     - 23.1
     - 0.0, 0.0, -0.3

Every set from 3.375 um up regulates, with the follower 50 to 90 mV above its Vdsat of
about 104 mV. The wider diodes drop less, so the output copies see a larger drain-source
voltage than the diodes and carry more, most at ff_hot, where the supply is highest. The
6/1 set with 46 kohm held the tail within 0.3% at every corner, but its 6 um2 gates load
``pvgs``, so ``start_ns`` rose from 9.5 to 18.1 ns at tt. In a ``tx`` run at tt and 27 C
(``signoff sim signoff/wadrota.toml tx --corner tt --at temp=27 --samples 0``, the working
tree of commit 4e4d458 with that cell) lock came at 19.17 ns against 12.08 ns on commit
4e4d458, and the output power was the same within 0.01 dB.

The design keeps the two-finger 4.5/0.75 um diodes and bleed, and retrims the output copies
and ``xboost_dv`` to 4.27 um, which keeps their mix with the core copies. Copies of 4.33 and
4.29 um left the tail 0.75% and 0.32% high at tt. With 4.27 um the loop has 20.5 dB and
69.1 degrees at the crossing and 57.2 degrees or more at the three corners and both
temperature ends, the follower has 192 mV, and the tail is 5061, 4694 and 5471 uA at tt,
ss_cold and ff_hot (+0.1%, -1.4% and +1.4%). ``start_ns`` is 18.4 ns at worst, at ss_cold,
against 17.1 ns before (same commands, commit 53a7e78). Over -40 to 105 C the tail stays
within +4.0% and -4.7% of its 27 C value at tt, +3.2% and -4.3% at ss_cold, and +4.5% and
-4.8% at ff_hot, against +4.4% and -5.2%, +4.0% and -5.0%, and +4.7% and -5.3% before. The
same ``tx`` run at tt and 27 C on commit 53a7e78 gave a quiescent tail of 5.523 mA against
5.517 mA, 2.08 dBm, 23.9% efficiency and 11.91 mW of total power as before, and lock at
14.17 ns against 12.08 ns. ``biasloop`` now prints the follower's drain-source voltage as
``follower_vds_v``.

The crossing run on commit 53a7e78 (the command of ``make crossings`` with ``-j 1``) met every
``bias``, ``biasloop``, ``lobuf`` and ``lopath`` row at all five crossings, with a Vgs loop
margin of 56.6 degrees or more and a bias start of 17.7 ns or less. It missed ``step_min``
at ss, 1.62 V, -40 C with low R and C, where ``dir`` 1 at code 16 stepped 89.4, -89.3,
89.3 and so on. ``step`` at that crossing on commit 4e4d458 gave the same steps to 0.01
degree, so the miss does not come from the bias and is still open.

LO path
-------

These were met while the buffers and the selector were designed, each in a run of the
``lobuf`` or ``lopath`` bench.

**Buffer swing at ss_cold.** The first buffer with standard-threshold devices swung only
0.76 to 1.16 V at ss, 1.62 V, -40 C, because the pair left no headroom. Every inverter
from the buffer stage to the injection gate now pairs an nfet_01v8_lvt with a pfet_01v8,
and the buffer stage was enlarged to 8/24 um.

**Driver chain died at ss_cold.** A four-stage chain with a fan-out of 2.5 and a NAND for
the enable could not swing fully within a 104 ps half period at ss, 1.62 V. The chain now
has six stages tapered by 1.5, and the enable acts on the select gates, out of the fast
path.

**Fatal model bins with several fingers.** nfet_01v8 and nfet_01v8_lvt with more than one
finger and 5 to 7 um of total width stopped ngspice at ff, 105 C ("u0 not positive"), and a
two-finger 5 um pfet drew less than half its current. The kit picks the model bin by total
width and evaluates it at the finger width. Devices under 7 um keep one finger.

**Lost pulses at ss, 1.62 V, 105 C.** A design that passed all three corners failed at this
crossing, because a slow lvt pfet in the buffer and a trip-point mismatch with the chain
swallowed the pulse. The same device pairing throughout the chain fixed it.

**Polarity skew read from an unsettled bias.** A 1 to 2 ps delay difference between the
two polarities came from measuring while the AC-coupled buffer bias was still settling.
The bench now measures after 32 ns, and the bias time constant was cut to 5 ns (11 kohm
and 0.4 pF).

Measurement code
----------------

**Mirrored constellation for direction 1.** The first EVM code put symbol k at
exp(-j k pi/2) when ``dir`` is 1, which would have hidden a core that turns the wrong
way. Symbol k is now k times 90 degrees in both directions, and the flip count is
s (k_next - k) mod 4.

**Slips could never be counted.** Lock was first defined as staying within 5 degrees of
the final phase until the record ends, so no slip could fall after it. Lock is now the
start of the first 20 ns that hold within a phase band and 10% of their own mean, and the
drift window after it can see a slip. The band was 5 degrees and is now 2 (see the drift
entry under Core and tank).

Phase model
-----------

**Model EVM 2.7 points off the transistors.** The first model took its lock range from
the static phase difference of the two directions' locks (6.04% at tt) and fitted only the
injection delay, the envelope time constant and the injection share to the flips of the
block runs. It settled more slowly than the transistors: 2 ns after each symbol's last
flip it gave 18.29% and 14.38% EVM against 15.61% and 13.15%, a gap of 2.68 points
against a limit of 2 (``signoff sim signoff/wadrota.toml model --corner tt``, commit
59637c9 with the model bench uncommitted). Fitting the lock range of the settling
freely gave 7.55% at tt, 25% above the static one, so the divider restores its phase
faster after a flip than the sine law with the static lock range predicts. The model now
takes its lock range from the settling of the flips, fitted together with the other three,
and holds it within a factor of 1.5 of the static one. That gave 15.24% and 12.00%, a gap of
1.15 points (same command, commit f63587b). r stays on the static lock range, because both
ends of its window are about the static lock.

**Amplitude through zero.** With the amplitude target taken as the cosine of the
injection-referred phase alone, a flip drove the target to -1, and the envelope through a
0.55 ns lag fell through zero and flipped its phase, while the transistors' envelope dips
to about 0.7 of its locked value (scratch comparison of one flip at tt). The target is now
1 - s + s cos(2 (theta - theta_lock)), with the injection share s fitted to the dip.

**Planted weak driver not caught.** With the injection driver's last stage at a quarter of
its width, the core gives no output at ss_cold, and the ``model`` bench stopped with an
error there. The sign-off tool counts a fault as caught only when a row goes from met to
missed, so the fault was reported as not caught (CI run of commit f236ace). At tt the same
fault lowers the static lock range from 6.04% to 4.80%, which leaves r at 0.46, inside its
window. A divider that gives no output locks over no input range, so the bench now prints
a lock range of zero in that case, and the project row ``model_lock_range`` holds the
static lock range to at least 2%. That floor is the architecture's budget of 1.2% for drift
and supply pushing, which the smaller detuning must exceed, over the largest r of 0.6.

**Planted weak driver not caught, again.** After the bank's park to mid-supply and the
pair's new drawing, the same fault gave a ``model`` run at tt whose flips the model's
equations did not follow (30.2 degrees rms after the fit), and the bench stopped with an
error there, so the sign-off tool again found no row that went from met to missed (CI run
of commit 36aa55c). The static lock range and r are measured on the transistors before the
fit and do not depend on it. The bench now prints them whatever the fit gives, and leaves
only the rows that need a fitted model without a figure. With the fault, ``signoff sim
signoff/wadrota.toml model`` on a copy of commit 4e4d458 gave a lock range of 4.38% and r of
0.35 and 0.45 at tt, with no model, and a lock range of zero at ss_cold, where the core
does not start, so ``model_lock_range`` goes from met to missed.

**Model agreement lost at tt.** The CI run of commit ebe8de6 gave ``evm_gap_pp`` 2.34
points at tt against the ``model_agreement`` limit of 2. Two nanoseconds after each
symbol's last flip the transistors gave 17.15% with ``dir`` 0 and 15.10% with ``dir`` 1,
and the fitted model 17.60% and 12.75%. The fit itself followed the block runs' flips to
1.42 degrees rms, with a settling lock range of 7.63% against 5.74% from the static phases.
The row was met in the CI run of commit 36aa55c, before the bank's low-Vt switches, low
rail and 240 fF fixed MIM (code 12 at tt in place of 13, less tank loss) and the bias's
Vgs-branch fix. The gap is all in ``dir`` 1, which settles more slowly on the transistors
than one settling lock range fitted to both directions allows. The cause was not traced,
because the one CI run at the end found it. The driver's lost LO periods after a flip
(wrong-way steps, above) push ``dir`` 1 back and would slow exactly that direction, so
they are the first thing to check. The row is open in ``signoff/pending``.

A second attempt gave each direction its own lock range, since the direction offset
switches part of the tank. Fitted to the block runs of ``model`` at tt (commit 3f48451,
``signoff sim signoff/wadrota.toml model --corner tt``), the flips settle as 8.17% with
``dir`` 0 and 6.75% with ``dir`` 1, against one 7.62% for both, with a residual of 1.25 in
place of 1.40 degrees. The model then gives 15.61% and 15.22% two nanoseconds after each
symbol's last flip, against 17.17% and 15.05% on the transistors of the same run, a gap of
1.56 points in place of 2.27 (a scratch fit on that run's records). The model now carries
the two lock ranges, and the CI figure is under Results in the README.

Run time
--------

**Bank switches cost run time.** The low-Vt switches are drawn in 44 fingers where there
were 24, and Magic extracts each finger as its own transistor, so the extracted core has
20 more MOSFETs and 35 more capacitors. The tank-code deck at ff, code 15, took 48.8 s
against 39.9 s for the deck of commit 4e4d458, both run side by side on the shared machine.
The ``tx`` run at ff_hot, -40 C took 20.5 minutes there on 4e4d458, and twice it did not
finish in the bench's 30 minutes on 34968d7 and 1253332 (the search also tried four codes in place of
three, because the code moved from 16 to 19). Fewer extracted nodes would win this back,
for example park strings in two segments and fewer, longer switch fingers.

**Time step cut to 2 ps.** The start-up noise held each value for 10 ps, and ngspice
limits its step to a fifth of that hold, so every full-circuit run took 2 ps steps
(16 CPU-minutes for one ``tx`` run at one temperature, tt). The hold is now 50 ps, which
still covers 10 GHz, and the source's sigma is sized to the load's thermal noise over
that band.

**Bisection search.** A bisection over the 32 codes took ten 100 ns core runs (5.5
CPU-minutes). The search now predicts the code from 1/f^2, which is linear in the code,
and stops once two neighbouring codes bracket 2.4 GHz (four 60 ns runs at tt).

**CI at its budget after the sequencer and the model.** The CI run of commit f236ace took
150.1 CPU-minutes and 29.8 minutes on 8 cores, against a budget of 150 and 30. The ``tx``
run at tt and 27 C with the kit-cell sequencer took 15.3 CPU-minutes against 7.3 to 8.6 for
the others, because the 15 kit cells nearly double the devices that ngspice evaluates at
every step. The co-simulated sequencer raised each ``evm`` run from about 5 to 7.7 to 9.4
CPU-minutes, because the XSPICE bridges add about 40% more time points. The three
``model`` runs took 14.7 and the planted weak driver 11, and the fault's 7.3 minute run at
tt came after every other check. A tank-code search with a 10 ps step, in place of 5 ps,
read every free-running frequency 0.12% to 0.13% low and moved the code at tt from 13 to 12
(scratch runs of the search at codes 12 and 13, 7 and 8, 18 and 19 on the CI headers), so
the search keeps 5 ps. The sequencer already joined only the ``tx`` run at tt and 27 C, the
one that the power row reads. The fixes: the lead-in of ``step``, ``evm`` and the model's runs is cut from
80 ns to 50 ns, since the phase holds within 2 degrees from 26 ns at the latest (lock at
15.8 ns after enable at ss_cold); the model's flip fit runs at looser integration
tolerances, which left every fitted figure the same to five digits and took 14 s in place
of 31; and the ``model`` bench runs its two transistor EVM records at once.

**CI over its budget after the drawn core's safety repairs.** The CI run of commit ebe8de6
took 82.0 minutes and 430.8 CPU-minutes on 8 cores against 30 minutes and 150
CPU-minutes, with ``tx`` runs of 23.7 to 28.8 CPU-minutes each. Run side by side here,
100 ns of the ``tx`` deck took 64.7 s on commit 7d84a68 and 74.6 s on commit 4e4d458 (park
strings, divider, Kelvin unit and gates contacted at both ends), and the tank-code deck
48.8 s against 39.9 s once the low-Vt switches added 20 fingers. Replacing the 56 park and
divider segments of the extracted netlist with ideal resistors gave 72.2 s, so the strings
themselves cost about 3%. The tank-code search now runs once for every bench run on the
same inputs. ``step`` took 7.9 CPU-minutes at tt, where it searched, and 3.8 and 3.9 at
ff_hot and ss_cold, where it read the search of another run.
The rest is open in ``signoff/pending``. Fewer, longer switch fingers and unit devices
written with a multiplier in the bias would cut devices from every transient deck.

That commit then did not land: CI, on a 2-core machine, stopped at its 7200 s limit, and
the ``evm`` run at tt had not finished after its 45 minutes. The cost was traced on one
``tx`` deck at tt run for 30 ns beside three others (``.options acct``). Device loading
took 76% of the time at 3.65 Newton iterations a time point. Magic extracts every finger
as its own MOSFET, so the core had 120 where the schematic has 39 groups of identical
devices on the same nets. ``layout/merge_parallel.py`` now merges each group of the
extraction into one device with ``m`` and the kit's ``mult`` set to its count, keeping the
junction area and perimeter of every net, and the benches simulate that netlist (186
devices into 53, MIM units included). The 30 ns deck took 30.5 s in place of 46 s, and over
40 to 60 ns its output amplitude moved by 0.006 dB and its phase by 0.08 degrees. The
bias's units written with a multiplier took it to 28 s. The start-up noise's breakpoints
every 100 ps cost 17% of the Newton iterations, so the noise now stops at 40 ns, after the
slowest lock. Mismatch samples now take the code of the nominal
circuit, as the specification sets the code once for each process corner, so they share
its search. ``tx`` stops 450 ns after the start in place of 510 ns, which still leaves the
whole 400 ns drift window after a lock of up to 40 ns. On commit 3f48451 ``tx`` at tt and
27 C took 8.0 CPU-minutes in place of 27.0, each mismatch sample of ``step`` 1.8 to 2.1
in place of 8.7 to 11.1 (``signoff sim`` of each bench at tt, several at once).

In the EVM deck ngspice cuts trtol from 7 to 1, because of the co-simulation's XSPICE
devices ("Reducing trtol to 1 for xspice 'A' devices"), and that gave 68% more time
points than the same deck without them. ``set xtrtol=7`` halved the ``evm`` run at tt
(7.6 CPU-minutes against 15.9), but at ss_cold it moved the EVM at the symbol ends from
0.141% to 0.033% and the EVM 2 ns after the last flip by up to 1.1 points (39.68% against
38.58% with ``dir`` 0), more than the 0.5 points that the architecture allows a time-step
change. The figures with it come from ``evm`` at tt on commit 3f48451 and at ss_cold in
the CI run of commit bfb5d27, those without it from ``evm`` at tt and ss_cold on a copy of
commit 3f48451 with the setting taken out.
The EVM deck keeps ngspice's trtol of 1.

Two other savings were tried and dropped. ``.options bypass=1`` moved the pair's stress at
tt from 1.957 to 2.001 V and the drift from 2.58 to 3.11 degrees, and saved no CPU time in
a run beside five others. A 15 ps step for ``tx`` took 32% fewer time points but raised the
drift at tt from 2.58 to 3.82 degrees, so ``tx`` keeps 10 ps. On the present circuit 10 ps
gives 2.182 dBm, 2.58 degrees of drift and 1.957 V of pair stress at tt against 2.199 dBm,
2.46 degrees and 1.957 V with 5 ps, and -0.813 dBm and 2.32 degrees at ss, 1.62 V, 105 C
with high R and C against -0.795 dBm and 1.91 degrees (``tx`` runs of copies of commit
3f48451 with the step changed).

With these changes, and the flip fit cut short after 60 evaluations, the CI run of commit
f79c8fe on a fresh clone held to 2 cores took 47.7 minutes and 79.6 CPU-minutes. The CI
run of commit bfb5d27, before the fit limit, took 68.1 minutes and 108.4 CPU-minutes, and
its seven ``tx`` runs alone 39.9 CPU-minutes against 26.8 for the same runs in the later
one, so this machine's speed varies by about half between runs. On 8 cores the CI run of
commit f79c8fe took 22.8 minutes and 103.5 CPU-minutes, within the budget of 30 minutes
and 150 CPU-minutes.
