Design review
=============

The plan was reviewed before design work by working concrete cases through it, and the
design was checked again as each block came up. The table holds every failing case found,
its severity, the fix or the reason for none, and the test or run that covers it. R1 to R3
and m1 to m8 come from the plan review, B1 to B5 from the review of the first build and
P1 to P5 from the review of the revised plan. D1 onwards were found during the design.

Figures named "CI" come from ``signoff run`` in the CI run of commit 35d072b on a fresh
clone. In it every ``tx``, ``step`` and ``evm`` run, tank-code search included, simulates
the extracted core with the LO path and the bias as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A plain constant-gm tail current goes as 1/(mu R^2). At ss, -40 C with high
       resistance it falls near half its typical value, and the output power and
       efficiency rows fail. At ff, 105 C it nearly doubles the pair's drain voltage.
     - Serious
     - The bias runs its constant-gm pair in weak inversion, where the current is
       close to n Ut ln(8) / R, and adds a Vgs-over-res_high_po branch. The sum stays
       within +1.5% and -2.1% of its 27 C value at every corner (table below).
     - ``bias`` bench (``itail_ua``) at every corner and temperature. ``pout`` and
       ``efficiency`` rows at both temperature ends.
   * - R2
     - Two full LO buffers feeding transmission gates cannot switch the injection
       gate with sharp edges at ss_cold within the power budget.
     - Serious
     - Small buffers, small transmission gates and one tapered driver chain in
       ``wadrota_sel``. Edge and power figures are below.
     - ``lopath`` bench at ss_cold (edges) and tt (power).
   * - R3
     - One complex gain fitted across both directions' locks gives 19 to 30% EVM, and a
       180 degree relock puts a whole half in the wrong quadrant.
     - Serious
     - Each direction is its own enable-and-lock run with its own fitted gain. The
       figure is the worse EVM, and symbol errors are summed.
     - ``tests/test_evm.py`` relock case, ``evm`` bench.
   * - m1
     - ``tx`` measured one direction, while ``dir`` 1 adds the offset switch to the tank.
     - Minor
     - ``tx`` runs both directions and prints the worse figure.
     - ``tx`` bench.
   * - m2
     - The crossing list differed from the specification.
     - Minor
     - The crossings are ss at 1.62 V and 105 C, ff at 1.62 V and 105 C with both
       passive corners, and passives against transistors. Results are below.
     - ``make crossings``.
   * - m3
     - A start-up noise source across the tank would be an ideal element inside the
       top level.
     - Minor
     - A seeded trrandom current sits beside the 50 ohm load, sized to its thermal
       noise.
     - ``tx``, ``step`` and ``evm`` decks.
   * - m4
     - Total power left out the sequencer.
     - Minor
     - The sequencer is not built yet. Its synthesized netlist will join ``tx``.
     - Listed in ``signoff/pending``.
   * - m5
     - With the LO off the injection gate rests at an undefined level, so the tank
       code search has no defined free-running state.
     - Minor
     - The search runs on a core-only deck with ``inj`` held high through a kit inverter.
     - ``wadrota/trim.py``, every ``tx``, ``step`` and ``evm`` run.
   * - m6
     - The tuning range and the step per code contradicted each other.
     - Minor
     - The bank steps 0.7 to 0.9% of frequency per code. On the extracted core the
       trimmed codes are 7 at ss, 13 at tt and 19 at ff (CI), and the step from code 7 to
       8 at ss is 1.3%, over the 1% budget, because the carry into bit 3 moves 1.6 unit
       capacitors' worth. The trim error there is +0.52%, which leaves r at 0.54 (table
       below). The codes are printed by every run as ``tank_code``.
     - ``tx``, ``step`` and ``evm`` benches, ``trim_window`` row of
       ``signoff/core.toml``.
   * - m7
     - The CI budget counted one run per bench.
     - Minor
     - The budget is counted in runs. The transmit benches print their own CPU time
       (``cpu_min``), and the README lists every run's.
     - CI.
   * - m8
     - A loaded Q of 4 to 5 was partly out of reach.
     - Minor
     - Budgets are sized for Q = 4.0.
     - ``tx`` bench.
   * - D1
     - The plan does not say at which supply the tank code is set.
     - Minor
     - The search runs at 27 C and the nominal 1.8 V for every process corner, as a
       production trim would, and the code then holds at the corner's own supply.
     - ``wadrota/trim.py``.
   * - D2
     - The bias boost, sized for a 3 pF load, overshot to 148% into the tail's real
       1 pF and crept back over 30 ns. The locked phase follows the tail current, so
       the phase moved 6.6 degrees in the 400 ns after lock at tt.
     - Serious
     - Current-mode boost that fades out near 80% of the final current. With the drawn
       tail of 22 fingers of 10 um the tail settles to 1% within 28 ns, with at most 1.4%
       overshoot (ff, -40 C). Drift is 1.4 to 2.7 degrees at every corner (CI).
     - ``bias`` bench (``settle1_ns``, ``overshoot_pct``), ``drift`` row.
   * - D3
     - The plan lets the phase index count in the direction that ``dir`` sets. A
       measurement that also mirrors its ideal points with ``dir`` cannot see a core
       that turns the wrong way.
     - Serious
     - Index k is the output phase k times 90 degrees in both directions. A transition
       takes s (k_next - k) mod 4 flips, with s = +1 for ``dir`` 0 and -1 for ``dir`` 1.
     - ``tests/test_evm.py`` swapped I/Q case, ``evm`` bench.
   * - D4
     - A lock time defined as staying near the final phase until the record ends makes a
       slip after lock impossible to count.
     - Minor
     - Lock is the start of the first 20 ns that hold within 2 degrees and 10% of their
       own mean. Drift and slips are counted over the 400 ns after it. The band was
       5 degrees until D8.
     - ``tests/test_lock.py``, ``tx`` bench.
   * - D5
     - A trrandom source that holds each value for 10 ps makes ngspice take 2 ps steps,
       which doubles the CPU time of every full-circuit run.
     - Minor
     - The hold is 100 ps (a 5 GHz band, which covers the output and the LO) and the
       sigma is sized to the load's thermal noise over that band. A 50 ps hold took 23%
       more time points in a ``tx`` run at tt for output power within 0.01 dB.
     - ``wadrota/sim.py``.
   * - D6
     - Output power, efficiency and EVM are bound to the extracted core, but only the
       schematic is simulated by ``tx`` and ``evm``. Layout resistance and bank wiring
       could cost a dB at ss_cold without any row showing it.
     - Serious
     - The core is drawn by ``layout/wadrota_core.py``. ``tx``, ``step`` and ``evm`` run its
       extracted netlist in ``wadrota_tx``, search included, and the core's share of the
       wire loads is deleted. The extraction is capacitance only, so the drawn wiring's
       resistance, including the metal 1 shortened on the bank switches, is not
       simulated.
     - ``signoff/core.toml`` (DRC, LVS, extraction, ``trim_window``), and every ``tx``,
       ``step`` and ``evm`` run in CI.
   * - D7
     - The co-simulated sequencer would drive only ``tx``, which has no flips. A
       sequencer and reference model that both count the wrong way would pass their own
       bench while every one- and three-flip transition goes wrong.
     - Serious
     - Once the sequencer exists, ``evm`` will take ``pol`` from it, fed with the same
       ``dir`` as the core, and judge symbol errors against the symbols sent. The
       sequencer is not built yet.
     - Listed in ``signoff/pending``.
   * - D11
     - At the crossing ss, 1.62 V, -40 C with low resistance and capacitance the bias's
       Vgs-over-resistor loop has only -8.6 dB of gain, so it no longer regulates and
       ``biasloop`` finds no unity-gain crossing. The tail current there is 6.09 mA, 28%
       above ss_cold's 4.76 mA at -40 C. The other blocks still work at that crossing
       (steps of 89.5 to 90.2 degrees, bias start-up 16.1 ns).
     - Minor
     - Not mended. The case stays as the ``bias_loop_margin`` row of ``make crossings``
       and is listed in ``signoff/pending``.
     - ``make crossings``.
   * - D8
     - A lock called within 5 degrees of a 20 ns dwell's mean can still be settling by
       10 degrees. On the extracted core the drift window at ff, 1.98 V, -40 C opened at
       18.8 ns, during the phase's last approach, and read 4.9 to 5.2 degrees against a
       5 degree limit while the phase was steady to 0.01 degree from 28 ns.
     - Serious
     - The lock band is 2 degrees, under half the drift allowance. Lock times rise by up
       to 2 ns (10.0 to 15.8 ns in CI) and drift reads 1.4 to 2.7 degrees.
     - ``tests/test_lock.py``, ``lock_time`` and ``drift`` rows.
   * - D9
     - Magic extracts every finger as its own transistor. Drawn with the schematic's 2 um
       tail fingers and 3 um pair and switch fingers, the core became 230 transistors,
       and a search run took 3.3 times as long as on the schematic.
     - Serious
     - Tail of 22 fingers of 10 um (a 10 um finger carries 13.5% more than five 2 um
       fingers), pair and switches of 6 um fingers, injection switch of 10 um fingers.
       The same run now takes 1.45 times as long.
     - CI run time in the README.
   * - D10
     - Magic's SKY130 extraction counts metal 4 over a MIM's top plate as metal 4 over
       metal 3, which adds about 4.6% of each MIM's value between its plates on top of
       the device. Extracted frequencies therefore read low by about 1.5% at code 4 at
       ss.
     - Minor
     - None in the design. The layout keeps the standard metal 4 over the whole top
       plate, and the fixed capacitor is 11.5 um so that the trimmed code stays between
       4 and 27 on the schematic and on the extraction. The extracted figures are on the
       pessimistic side.
     - ``trim_window`` row of ``signoff/core.toml``.
   * - B1
     - Output power and efficiency missed at ss, 1.62 V, 105 C: -4.87 dBm and 8.42% with
       ``dir`` 1, -3.34 dBm and 11.6% with ``dir`` 0. The directions sat at r = 0.76 in a
       6.7% lock range, and the tail node reached only 0.25 V while the injection switch
       conducted, so the core drew 0.56 of the tail's current.
     - Serious
     - Offset MIM 10 to 7 um (detuning 4 to 5% down to 1.4 to 2.9% a side), pair 24 to
       36 um, injection switch 40 to 60 um. The attempts are in ``doc/failures.rst``.
       Extracted worst point: -1.23 dBm and 17.2% (CI).
     - ``pout`` and ``efficiency`` rows at both temperature ends of every corner.
   * - B2
     - Every extracted wire adds loss and capacitance, so a schematic at its limits has no
       margin for layout.
     - Serious
     - Before drawing, the schematic gave -1.16 dBm and 16.5% at ss, 1.62 V, 105 C
       (``signoff sim signoff/wadrota.toml tx --corner ss_cold --at temp=105``). With the
       final finger counts and no wire load on the core it gives -0.90 dBm and 17.7%
       (the same command with ``--schematic``), and the extracted core -1.23 dBm and
       17.2% (CI). Drawing cost 0.3 dB there.
     - ``tx`` rows on the extracted core in CI.
   * - B3
     - CI took 133 to 140 CPU-minutes with 13 rows built.
     - Serious
     - Maximum step 10 ps after the comparison below, 80 ns lead-in for ``step`` and
       ``evm`` (the phase is steady by 40 ns), 32 ns search runs, 100 ps noise hold, and
       the finger counts of D9. That took CI to 96.5 CPU-minutes and 15.7 minutes on 8
       cores with the drawn core in every transmit run (commit 35d072b). With the model,
       the sequencer and a 50 ns lead-in it takes 127.3 CPU-minutes and 24.5 minutes
       (commit 56fe1f2).
     - CI run time in the README.
   * - B4
     - The bias's Vgs-over-resistor loop and constant-gm loop were shown stable only by
       transient settling.
     - Serious
     - The ``biasloop`` deck breaks the Vgs loop at the gate of ``xvgs_n`` and the
       constant-gm loop at the gates of ``xref_n2a`` to ``xref_n2h`` with Tian probes
       inside ``wadrota_bias_loop``, which ``wadrota_bias`` closes. The Vgs loop first
       showed 41 degrees at ff, -40 C. A gate capacitor on ``drive`` gives 57.8 degrees
       or more, and the constant-gm loop's gain is 0.28 to 0.33 (CI).
     - ``bias_loop_margin`` row and the project row ``bias_cgm_loop_gain``.
   * - B5
     - The selector and LO buffer were written in a netlister's style.
     - Minor
     - Named devices with w, l, nf, ad, as, pd and ps, plus nrd and nrs at zero, because
       the kit's default of 0.14/w slows the injection-gate edge by about 10% and the
       path was sized without it. ``lobuf`` and ``lopath`` print the same figures before
       and after.
     - ``lobuf_phase_margin`` row, ``lopath`` bench.
   * - P1
     - Raising the core current alone to 0.65 of the tail current reaches only -3.5 dBm
       with ``dir`` 1, because most of the loss depends on the direction.
     - Serious
     - The core-current ratio is a diagnostic: ``tx`` prints ``icore_ratio``, the core's
       average current over its quiescent current with the tank at ``vddpa`` and the
       switch held on. It is 0.58 at ss, 1.62 V, 105 C and 0.69 at tt (CI). The
       closure came from the detuning and the headroom of B1.
     - ``tx`` bench.
   * - P2
     - With 4 to 5.3% of detuning against a 7% lock range, r = d/L was 0.52 to 0.79.
     - Serious
     - ``tx`` fits the lock range from the static phases of the two directions' locks and
       the free-running frequencies at the corner, and prints d, L and r for each
       direction. r is 0.20 to 0.54 at every corner and temperature end (table below).
     - ``tx`` bench, ``tests/test_adler.py``.
   * - P3
     - A model amplitude equal to the cosine of the injection-referred phase swings from
       +0.81 to -0.81 at a flip, and a restoring term in sin(theta) has one lock per
       output cycle, so the spectrum would show the model and not the circuit.
     - Serious
     - ``model/wadrota_adler.sv`` integrates d(theta)/dt = 2 pi f0 (d - L sin(2 (theta -
       theta_lock))) in 1 ps steps, and the amplitude lags its target 1 - s + s cos(2
       (theta - theta_lock)) with the envelope time constant, so a flip never steps it.
       The pure cosine target drove the envelope through zero (``doc/failures.rst``), so
       the target carries the injection share s, fitted to the dip of the flips. One
       flip of each direction on the model is compared with the transistors in
       ``doc/flip.png`` before the spectrum is drawn.
     - ``tests/test_model.py`` (a flip turns one quadrant in the selected direction and
       never steps the envelope). ``model_agreement`` row. ``make spectrum``.
   * - P4
     - A weak transmission gate moves no fitted figure, so a model with hard-coded
       constants would pass the same planted fault.
     - Serious
     - The ``model`` bench fits d, L and r at every corner from its own block runs. The
       project rows ``model_r_max`` (at most 0.6), ``model_r_min`` (at least 0.15) and
       ``model_lock_range`` (at least 2%, the 1.2% drift and pushing budget over the
       largest r) hold them. The planted fault gives the injection driver's last stage a
       quarter of its width. At tt it lowers the static lock range from 6.04% to 4.80%
       and raises r from 0.37 to 0.46. At ss_cold the core does not start, so the
       divider locks over no input range, the bench prints a lock range of zero and
       ``model_lock_range`` fails.
     - ``weak_driver`` fault in ``signoff/wadrota.toml``.
   * - P5
     - (a) The model runs bring CI over its budget. (b) A time-step comparison on EVM at
       symbol ends accepts anything. (c) A 70 ps edge can belong to a gate that never
       reaches the rails.
     - Minor
     - (a) The kit-cell sequencer joins only the ``tx`` run at tt and 27 C, the one that
       the power row reads, and the lead-in of the ``step``, ``evm`` and model runs is
       50 ns. With the three ``model`` runs and the weak-driver fault, CI took 127.3
       CPU-minutes and 24.5 minutes on 8 cores (CI run of commit 56fe1f2). (b) The
       comparison is made on the EVM 2 ns after each symbol's last flip, which ``evm``
       prints as ``evm_early_pct``. (c) ``lopath`` prints ``swing_pct``, and the
       crossings hold it to 90% of the supply.
     - (a) CI run time in the README. (b) Comparison below. (c) ``make crossings``.

Tail current over temperature (R1)
----------------------------------

``itail_ua`` from the ``bias`` bench with the drawn tail device (22 fingers of 10 um) as
its load, made by ``signoff sim signoff/wadrota.toml bias --corner X --at
temp=-40,27,105`` on the schematic. The spread is wider than with the first build's 2 um
tail fingers (+0.8% and -1.7%), because the bias's 2 um output unit and the 10 um tail
fingers differ in their temperature slope, and it stays well inside the budget of 15%.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C (uA)
     - 27 C (uA)
     - 105 C (uA)
     - Spread from 27 C
   * - tt
     - 5280
     - 5055
     - 4792
     - +4.4%, -5.2%
   * - ss_cold
     - 4760
     - 4579
     - 4348
     - +4.0%, -5.0%
   * - ff_hot
     - 5966
     - 5696
     - 5396
     - +4.7%, -5.3%

LO path edges and power (R2)
----------------------------

Both buffers, the selector and the driver into the 60 um injection switch, with ``pol``
toggling every 5 ns, made by ``signoff sim signoff/wadrota.toml lopath --corner X`` on the
schematic (ss, 1.62 V, 105 C with ``--corner ss_cold --at temp=105``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ss, 1.62 V, 105 C
     - ff_hot
   * - Injection gate rise, 20 to 80% (ps)
     - 70
     - 36.3
     - 47.9
     - 45.1
     - 32.8
   * - Injection gate fall, 20 to 80% (ps)
     - 70
     - 28.3
     - 29.2
     - 37.5
     - 29.2
   * - Injection gate swing over the supply (%)
     - 90 or more
     - 107
     - 109
     - 106
     - 105
   * - Gate duty cycle (%)
     -
     - 57.2
     - 52.6
     - 55.7
     - 54.4
   * - LO path power (mW)
     - 5 at tt
     - 4.34
     - 2.65
     - 3.14
     - 7.87
   * - Delay difference between the two polarities (ps)
     -
     - 0.01
     - 0.01
     - 0.00
     - 0.01

The swing exceeds the supply because the gate overshoots both rails through the switch's
gate-drain capacitance. Both polarities see the same duty. At ss_cold the first build's
buffers still switched with 0.22 V of LO peak against the 0.3 V supplied, and stopped at
0.20 V (plain ngspice runs of the ``lopath`` deck outside the sign-off tool); that margin
was not measured again with the 60 um switch.

Detuning and lock range (B1, P2)
--------------------------------

Made by the ``tx`` bench in CI on the extracted core, each figure at its corner's own
supply and temperature with the code trimmed at 27 C and 1.8 V. The detuning d of each
direction is the distance of its free-running frequency from 2.4 GHz on the core-only
deck. The lock range L is fitted to the static phase difference of the two directions'
locks, [asin(d0/L) + asin(d1/L)]/2. The budget window for r = d/L is 0.15 to 0.6.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - d0 (%)
     - d1 (%)
     - L (%)
     - r0
     - r1
     - Core current over quiescent
   * - tt, -40 C
     - 13
     - 1.53
     - 2.30
     - 6.21
     - 0.25
     - 0.37
     - 0.70
   * - tt, 27 C
     - 13
     - 1.63
     - 2.22
     - 6.04
     - 0.27
     - 0.37
     - 0.69
   * - tt, 105 C
     - 13
     - 1.68
     - 2.19
     - 5.92
     - 0.28
     - 0.37
     - 0.68
   * - ss_cold, -40 C
     - 7
     - 2.93
     - 1.58
     - 5.55
     - 0.53
     - 0.29
     - 0.64
   * - ss, 1.62 V, 105 C
     - 7
     - 2.90
     - 1.65
     - 5.37
     - 0.54
     - 0.31
     - 0.58
   * - ff_hot, -40 C
     - 19
     - 1.37
     - 1.96
     - 6.93
     - 0.20
     - 0.28
     - 0.75
   * - ff_hot, 105 C
     - 19
     - 1.72
     - 1.66
     - 6.63
     - 0.26
     - 0.25
     - 0.70

The free-running frequency moves at most 0.23% from 27 C and 1.8 V to either end of a
corner's range (ff, -40 C), against a budget of 1.2% and a smallest detuning of 1.37%.
The high r0 at ss comes from the trim error: code 7 leaves the two directions' mean 0.52%
above 2.4 GHz, and code 8 would leave it 0.81% below. The offset capacitor splits the two
directions by 3.3% at ff, 3.9% at tt and 4.5% at ss at the trimmed codes.

Time step (B3, P5)
------------------

The transmit benches were run with a maximum time step of 5 ps and of 10 ps at a fixed
code (15 at tt, 9 at ss, 1.62 V, 105 C), on the schematic core with 12-finger pair and
switch, by the ``tx``, ``step`` and ``evm`` measurement code run outside the sign-off
tool. EVM early is the EVM sampled 2 ns after each symbol's last flip. The acceptance
bounds are 0.1 dB of output power, 0.3 degrees of every step and 0.5 points of the early
EVM.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 5 ps
     - tt, 10 ps
     - ss 105 C, 5 ps
     - ss 105 C, 10 ps
   * - Output power, dir 0 / dir 1 (dBm)
     - 1.623 / 1.785
     - 1.623 / 1.777
     - -1.162 / -1.010
     - -1.179 / -1.059
   * - Largest step difference from 5 ps, dir 0 / dir 1 (deg)
     -
     - 0.026 / 0.012
     -
     - 0.006 / 0.004
   * - EVM early, dir 0 / dir 1 (%)
     - 10.17 / 13.24
     - 10.56 / 12.94
     - 15.45 / 18.74
     - 15.86 / 18.37
   * - EVM at symbol ends, dir 0 / dir 1 (%)
     - 0.012 / 0.031
     - 0.039 / 0.070
     - 0.016 / 0.016
     - 0.011 / 0.016
   * - Time points of one ``tx`` direction
     - 132 607
     - 81 657
     - 132 614
     - 81 648

Every figure is inside its bound, so the benches use 10 ps. The tank-code search keeps
5 ps, because it measures frequency.

Crossings (m2)
--------------

``make crossings`` runs the shortest bench of each block once at each crossing through
``crossings/crossings.toml``, which includes ``signoff/wadrota.toml`` and adds the
crossings as corners and three rows that hold ``lopath`` to the injection-gate budget.
The core is the extracted one in ``step``. The run on commit 35d072b took 4.6 minutes and
13.5 CPU-minutes; ``lobuf`` and ``lopath`` were run again after the benches' copy of the
injection switch was given the drawn finger count, and those figures are shown.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Steps (deg)
     - Tail (mA)
     - Bias start (ns)
     - Vgs loop margin (deg)
     - Constant-gm gain
     - LO buffer margin (deg)
     - Gate rise, fall (ps)
     - Gate swing (%)
   * - ss, 1.62 V, 105 C, high R and C
     - 7
     - 89.71 to 90.07
     - 4.35
     - 15.5
     - 62.8
     - 0.31
     - 88.2
     - 45.1, 37.5
     - 106
   * - ff, 1.62 V, 105 C, low R and C
     - 19
     - 89.82 to 90.05
     - 5.04
     - 12.2
     - 61.0
     - 0.30
     - 96.2
     - 38.6, 32.2
     - 106
   * - ff, 1.62 V, 105 C, high R and C
     - 8
     - 89.89 to 90.05
     - 3.94
     - 12.0
     - 59.5
     - 0.29
     - 96.9
     - 38.6, 32.2
     - 106
   * - ss, 1.62 V, -40 C, low R and C
     - 19
     - 89.50 to 90.25
     - 6.09
     - 16.1
     - none, missed (D11)
     - 0.34
     - 83.8
     - 47.9, 29.3
     - 109
   * - ff, 1.98 V, 105 C, high R and C
     - 8
     - 89.86 to 90.12
     - 4.22
     - 6.9
     - 57.3
     - 0.28
     - 97.8
     - 32.8, 29.2
     - 105

The tank code follows the capacitance corner, not the transistors. Every row but the Vgs
loop margin of D11 is met. At ff, 1.98 V, 105 C with high R and C the bias overshoots by
2.0% after ``en``, against 1.4% at the locked corners; it is not a row, and ``tx`` was not
run at the crossings.
