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
       within +4.5% and -4.8% of its 27 C value at every corner (table below).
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
     - A current beside the 50 ohm load, sized to its thermal noise and drawn from a
       fixed seed, which stops at 40 ns in the transmit decks.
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
     - Mended by the wider Vgs diodes of S8: 20.5 dB and 69.1 degrees there.
     - ``bias_loop_margin`` row of ``make crossings``.
   * - D12
     - At both crossings with low R and C (ss, 1.62 V, -40 C and ff, 1.62 V, 105 C) the
       trim lands on code 19 and ``dir`` 1 steps about +89.5 and -89.5 degrees in turn.
       At ss, 1.62 V the injection driver loses about two LO periods after each flip.
       After a flip from ``pol`` 1 to 0 the gate stays low for about 430 ps, the tail is
       off, and the tank's own ringing pushes the output forward against ``dir`` 1's
       turn, which r1 of 0.18 there cannot overcome. ss_cold loses the same periods but
       passes with r1 at 0.41. The injection gate in the transmit deck also rises in
       74 ps there, past the 70 ps budget that ``lopath`` meets with its switch held.
     - Serious
     - Not mended. Sizing the six-stage driver found no margin, and a direction offset
       1.4 steps larger closed the ss crossing in a scratch run but would bring r1 at
       ss_cold near the 0.6 limit. A driver that passes the flip's full-period pulse and
       loses no period after it is needed (``doc/failures.rst``). Both crossings and the
       gate edge are listed in ``signoff/pending``.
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
       constant-gm loop at the gate of ``xref_n2`` (eight units) with Tian probes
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
       theta_lock))) in 1 ps steps, with each direction's own d and L, and the amplitude lags its target 1 - s + s cos(2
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
       quarter of its width. At tt it lowers the static lock range to 4.38% with r of
       0.35 and 0.45, and the model no longer follows the flips, so the bench prints
       the static figures and no model figure. At ss_cold the core does not start, so
       the divider locks over no input range, the bench prints a lock range of zero and
       ``model_lock_range`` fails (runs of commit 4e4d458 with the fault applied).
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

Review of the built specification (S1 to S8)
--------------------------------------------

The built specification met every row and was then reviewed for what SIGNOFF PASS does
not judge: voltage across devices, current density, and the resistance that a
capacitance-only extraction leaves out. Each case below gives the failing case on the
design before the review (commit 7d84a68), the fix and what covers it now. The tables
after it hold the figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - An off bank plate was parked at ``vdd`` through a PMOS pull-up and rode the tank
       swing to 2.83 V at ff, 1.98 V, -40 C, code 19, with its switch's gate at 0. Every
       peak forward-biased the pull-up's drain junction, which loaded and clamped the
       tank.
     - Serious
     - Off plates are parked at ``mid``, a res_high_po divider at half the supply,
       through res_high_po park strings and a low-Vt PMOS whose well sits at ``mid``.
       The on plates are held by the pull-downs at a low rail at 7.7% of ``vdd``, tapped
       from the same divider, because through their MIMs they followed the tank's common
       mode to 0.19 V below ``vss`` while the switch's gate sat at ``vdd``. ``tx`` prints
       every terminal pair of every device tied to the tank, by group (table below).
     - Rows ``stress_bank`` and ``stress_pull`` (2.0 V at every corner and temperature
       end), ``tests/test_stress.py``, ``layout/bank_branches.py``.
   * - S2
     - The pair's drain-source voltage, which is also the other device's gate-source
       voltage, reached 2.30 V at ff_hot, -40 C, and its gate-drain 2.16 V. The tail
       current spans 4.35 mA (ss_cold, 105 C) to 5.97 mA (ff_hot, -40 C), and the swing
       follows it.
     - Serious
     - Not mended. Five attempts on the tail and the bias are recorded in
       ``doc/failures.rst``. Each either moved the limit to the hot end, or cost 1.3 dB
       at ss_cold, 105 C, or lost the ``model_agreement`` row. The row stays open in
       ``signoff/pending`` with its figure, and the datasheet states the stress.
     - Row ``stress_pair``, open.
   * - S3
     - The tail reached a 0.8 um metal 3 ``vss`` line through a few vias, about 2.5 mA of
       rating against up to 5.97 mA, and the 5.6 ohm from the ``vss`` pin to the tail's
       source came off the tail's headroom.
     - Serious
     - ``vss`` arrives on a 6 um metal 5 feed and full via arrays down to the tail's
       source band. The bias's reference unit moved into the core and sits on that
       band, so the mirror is referred to the tail's own source. Every DC path is within
       its rating at the design current (table below).
     - ``layout/dc_paths.py``, ``tests/test_layout_figures.py``.
   * - S4
     - Each switch strip had metal 1 over its own plate's band only, so half of every
       finger ran on local interconnect, for a branch Q of 24 to 40 as drawn.
     - Serious
     - Full-height metal 1 with contacts on every strip. The switches are nfet_01v8_lvt sized for a drawn Q of 40 or more with
       their sources at the low rail, and the fixed MIM is 240 fF so that the wider
       switches' off capacitance keeps the trim window.
     - ``layout/bank_branches.py`` (table below).
   * - S5
     - The injection device's gates were contacted at one end through single cuts, about
       20 to 24 ps of Rg Cg, and the pair's gate resistance shunted each tank side by
       about 6.6 kohm against a tank of 720 ohm.
     - Serious
     - Injection device of ten 6 um fingers contacted at both ends, and pair gates fed
       from both ends with two contacts a pad (figures below).
     - ``layout/dc_paths.py``.
   * - S6
     - The injection bar's metal 3 end took a coordinate that the pair's gate loop had
       overwritten, so the 4.8 GHz line ran on 17 um over the pair, 0.55 fF to ``outp``
       and 0.43 fF to ``outn``.
     - Serious
     - The bar's coordinate is its own variable in ``layout/wadrota_core.py``. The extraction gives 0.071 fF from ``inj`` to ``outp`` and
       0.120 fF to ``outn``.
     - ``layout/balance.py`` on the extraction.
   * - S7
     - ``outn`` carried 4.5 fF more wiring than ``outp``.
     - Minor
     - The fixed MIM is two anti-parallel halves, the common-source strap runs between
       the pair's drain straps, and the switch ends are mirrored. The extraction gives 104.29 fF of wiring on ``outp`` and 105.17 fF on
       ``outn``, 0.88 fF apart.
     - ``layout/balance.py``, ``tests/test_balance.py``.
   * - S8
     - At ss, 1.62 V, -40 C with low R and C the Vgs branch's follower sat in deep triode
       under its two PMOS diodes, so the Vgs loop had -8.6 dB of gain and the tail ran at
       6.09 mA.
     - Serious
     - The two diodes, the bleed and every copy on ``pvgs`` are four times
       wider (two-finger 4.5/0.75 um diodes, 4.27 um output copies), which leaves the
       follower 192 mV at that crossing. The loop there has 20.5 dB of gain and 69.1
       degrees of margin, and the tail stays within 1.4% of its earlier value at every
       corner. The sizes tried are in ``doc/failures.rst``.
     - ``make crossings``, ``biasloop`` rows.

Device stress (S1, S2)
~~~~~~~~~~~~~~~~~~~~~~

``tx`` takes the peak of the voltage across each pair of terminals of every device of the
core over the locked part of each run, in both directions, and prints the worst of each
group. Gate to bulk is left out, because an off device holds its gate near its bulk and
an on device's gate faces its channel. The figures below are the worse direction of each
run in the CI run of commit f79c8fe, on the extracted core. The project rows hold every
group but the pair's junctions to 2.0 V at -40 and 105 C of each corner.

.. list-table:: Peak voltage across any two terminals (V)
   :header-rows: 1

   * - Group
     - tt, -40 C
     - tt, 27 C
     - tt, 105 C
     - ss_cold, -40 C
     - ss_cold, 105 C
     - ff_hot, -40 C
     - ff_hot, 105 C
   * - Pair, drain-source, gate-source and gate-drain (row ``stress_pair``, open)
     - 2.008
     - 1.957
     - 1.907
     - 1.698
     - 1.588
     - 2.382
     - 2.233
   * - Pair drains and sources to the substrate (no row)
     - 2.796
     - 2.746
     - 2.692
     - 2.432
     - 2.314
     - 3.178
     - 3.039
   * - Injection device (row ``stress_inj``)
     - 1.333
     - 1.331
     - 1.330
     - 1.154
     - 1.158
     - 1.598
     - 1.559
   * - Tail and its reference unit (row ``stress_tail``)
     - 0.996
     - 0.994
     - 0.995
     - 0.992
     - 0.989
     - 0.996
     - 1.005
   * - Bank and direction switches (row ``stress_bank``)
     - 1.773
     - 1.761
     - 1.754
     - 1.585
     - 1.578
     - 1.948
     - 1.930
   * - Plate pull-downs, park PMOS and divider devices (row ``stress_pull``)
     - 1.773
     - 1.761
     - 1.754
     - 1.585
     - 1.578
     - 1.948
     - 1.930
   * - Dummies (row ``stress_dummy``)
     - 1.333
     - 1.331
     - 1.330
     - 1.107
     - 1.109
     - 1.598
     - 1.559

Before the review the off bank plates reached 2.83 V and the on plates' gates 2.12 V at
ff_hot, -40 C. The bank now peaks at 1.946 V there, from a switch's gate at ``vdd`` to its
plate at the low rail. The pair exceeds 2.0 V at ff_hot at both ends and at tt, -40 C by
9 mV, because its swing follows the tail current (S2). Its drains sit at ``vddpa`` and swing
above it, so their junctions to the substrate see up to 3.18 V of reverse bias. No row
holds it, and the 2.0 V budget of the terminal pairs of a thin-oxide device does not reach
it without a thick-oxide pair, so it is listed in ``signoff/pending``.

DC paths and resistance (S3, S5)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 layout/dc_paths.py`` measures every DC path of the core from the layout
script's own geometry (commit 504c5d8). It takes each width and cut count as drawn, the
current ratings of the kit's ``sky130_fd_sc_hd__nom.tlef`` (quoted there at Tj 90 C) and the
sheet and contact resistances of the kit's Magic tech file, and it fails on a kit file
that lacks one it needs. The current is the tail's 5.47 mA from the ``bias`` bench at
ff_hot, 105 C. The largest use is 83%, on the metal 1 of the pair's ``outp`` strips, and
92% at 6.1 mA, which covers the 6.01 mA at ff_hot, -40 C.

.. csv-table::
   :header: "Path", "Element", "Size", "Current (mA)", "Rating (mA)", "Use"

   "vss pin to tail source", "feed, metal 5", "6.00 um", "5.470", "61.020", "9%"
   "vss pin to tail source", "via4 to metal 4", "12 cuts", "5.470", "29.880", "18%"
   "vss pin to tail source", "metal 4 plate, each side", "3.10 um", "2.735", "21.080", "13%"
   "vss pin to tail source", "via3 to the metal 3 pads                       1", "26 cuts", "5.470", "60.480", "9%"
   "vss pin to tail source", "metal 3 pad, each side", "3.10 um", "2.735", "21.080", "13%"
   "vss pin to tail source", "via2 to the source band                        1", "26 cuts", "5.470", "60.480", "9%"
   "vss pin to tail source", "source band, metal 2, each side", "3.10 um", "2.735", "8.680", "32%"
   "vss pin to tail source", "vss strip, metal 1", "0.26 um", "0.341", "0.728", "47%"
   "vss pin to tail source", "vss strip, via1 to its band", "9 cuts", "0.497", "2.610", "19%"
   "vss pin to tail source", "vss strip, mcon", "27 cuts", "0.497", "9.720", "5%"
   "tail to injection switch", "tail strip, metal 1", "0.26 um", "0.177", "0.728", "24%"
   "tail to injection switch", "tail strip, via1 to its band", "19 cuts", "0.497", "5.510", "9%"
   "tail to injection switch", "tail strip, mcon", "27 cuts", "0.497", "9.720", "5%"
   "tail to injection switch", "drain band, metal 2, each side", "6.20 um", "2.735", "17.360", "16%"
   "tail to injection switch", "via2 to the risers, each side", "30 cuts", "2.735", "14.400", "19%"
   "tail to injection switch", "riser, metal 3, each side", "0.80 um", "2.735", "5.440", "50%"
   "tail to injection switch", "via2 to the switch's tail bands, each side", "16 cuts", "2.735", "7.680", "36%"
   "tail to injection switch", "switch tail band, metal 2, each side", "1.73 um", "1.367", "4.858", "28%"
   "injection switch", "tail strip, metal 1", "0.26 um", "0.213", "0.728", "29%"
   "injection switch", "tail strip, via1 to its band", "5 cuts", "0.547", "1.450", "38%"
   "injection switch", "tail strip, mcon", "16 cuts", "1.094", "5.760", "19%"
   "injection switch", "cs strip, metal 1", "0.26 um", "0.389", "0.728", "53%"
   "injection switch", "cs strip, via1 to its band", "5 cuts", "1.094", "1.450", "75%"
   "injection switch", "cs strip, mcon", "16 cuts", "1.094", "5.760", "19%"
   "common source", "switch cs band, metal 2, each side", "1.73 um", "2.735", "4.858", "56%"
   "common source", "via2 to the cs risers, each side", "12 cuts", "2.735", "5.760", "47%"
   "common source", "cs riser, metal 3, each side", "1.20 um", "2.735", "8.160", "34%"
   "common source", "via2 to the pair's cs strap, each side", "9 cuts", "2.735", "4.320", "63%"
   "common source", "pair cs strap, metal 2, each side", "1.33 um", "2.735", "3.724", "73%"
   "pair to tank lines", "cs strip, metal 1", "0.26 um", "0.355", "0.728", "49%"
   "pair to tank lines", "cs strip, via1 to its band", "4 cuts", "0.912", "1.160", "79%"
   "pair to tank lines", "cs strip, mcon", "16 cuts", "0.912", "5.760", "16%"
   "pair to tank lines", "outp strip, metal 1", "0.26 um", "0.602", "0.728", "83%"
   "pair to tank lines", "outp strip, via1 to its band", "6 cuts", "0.912", "1.740", "52%"
   "pair to tank lines", "outp strip, mcon", "16 cuts", "0.912", "5.760", "16%"
   "pair to tank lines", "drain strap, metal 2, each side", "1.96 um", "2.735", "5.488", "50%"
   "pair to tank lines", "tank tap via2, each side                       1", "40 cuts", "2.735", "67.200", "4%"
   "pair to tank lines", "tank tap via3, each side                       1", "40 cuts", "2.735", "67.200", "4%"
   "pair to tank lines", "tank tap via4, each side", "7 cuts", "2.735", "17.430", "16%"
   "pair to tank lines", "tank line, metal 5, each side", "3.00 um", "2.735", "30.510", "9%"

From the ``vss`` pin to the tail's source metal the path has 0.718 ohm (3.9 mV at
5.47 mA) against a budget of 1 ohm, and the source contacts add 0.560 ohm. The bias's
reference unit sits on the tail's source band, so that drop does not come off the tail's
Vgs.

The same script estimates the gate resistances. The injection device has ten 6 um
fingers contacted at both ends: 28.7 ohm against its 105 fF of gate is 3.01 ps, and
3.99 ps with the line from the ``inj`` pin, against a budget of 5 ps. Each pair side has
three couples whose gate pads carry two licons each and are fed from both ends: 47.1 ohm
with 60 fF of gate is a shunt of 26.0 kohm at 2.4 GHz, 36 times the tank's 720 ohm
against a budget of 20.

Bank branches (S1, S4)
~~~~~~~~~~~~~~~~~~~~~~

``python3 layout/bank_branches.py`` counts the contacts and vias of each switch band as
drawn and simulates each branch on and off at 2.4 GHz (tt, 1.8 V, 27 C) with the kit's
devices, the park strings and PMOS to the divider's ``mid`` and the pull-downs to its low
rail (commit 504c5d8). The channel is the kit model with 1 mV across the switch, its gate
at 1.8 V and its source at the low rail. The wiring is one side's licons, mcons, metal 1,
via1s, metal 2 strap, via2 drop and metal 3 stub. The off figures leave out wiring
resistance and extracted wiring capacitance. Every branch is at a Q of 40 or more as
drawn.

.. csv-table::
   :header: "Branch", "Switch", "MIM a side (um2)", "Channel (ohm)", "Wiring a side (ohm)", "On, drawn (ohm)", "C on (fF)", "Q on, drawn", "Q on, model only", "C off (fF)", "Q off"

   "tune0", "5.8 um in 1", "9", "133.83", "13.69", "161.21", "9.92", "41.5", "53.5", "1.94", "4.5"
   "tune1", "12.9 um in 3", "18", "60.70", "10.75", "82.20", "19.84", "40.7", "58.5", "3.29", "7.1"
   "tune2", "27 um in 5", "36", "28.92", "5.82", "40.56", "39.69", "41.2", "61.2", "6.19", "12.9"
   "tune3", "57.2 um in 11", "72", "13.66", "3.24", "20.14", "79.37", "41.5", "64.8", "12.21", "24.3"
   "tune4", "120.7 um in 17", "144", "6.45", "1.89", "10.22", "158.75", "40.9", "68.7", "24.91", "42.5"
   "dir", "36.05 um in 7", "49", "21.67", "4.87", "31.41", "51.12", "41.3", "63.4", "7.97", "16.5"

Tank balance and the injection line (S6, S7)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 layout/balance.py`` reads the C-only extraction of the core (``signoff extract
signoff/core.toml wadrota_core``, commit 504c5d8) and sums each net's wiring capacitance
and its coupling to every other net. ``outp`` carries 104.29 fF and ``outn`` 105.17 fF, so
``outn`` is 0.88 fF heavier against a budget of 1 fF. The coupling to ``inj`` is 0.071 fF
from ``outp`` and 0.120 fF from ``outn``, against a budget of 0.2 fF. The common-source
node couples 10.46 fF to ``outp`` and 10.47 fF to ``outn``.

Margins before and after
~~~~~~~~~~~~~~~~~~~~~~~~

The CI runs of commits 56fe1f2 (the built specification) and ebe8de6 (after these
repairs) compare as follows. Output power at ss_cold, 105 C rose from -1.23 to -0.81 dBm
and efficiency from 17.2% to 19.5%, from the bank's higher Q. Lock at ss_cold, -40 C
slowed from 15.8 to 17.5 ns, because the wider Vgs diodes load ``pvgs`` and the bias
starts in 18.4 ns in place of 17.1. The mismatch steps stayed at 88.55 to 91.31 degrees
against 88.59 to 91.34, and the EVM at the symbol ends rose from 0.33% to 0.47% at
ss_cold. The model's gap to the transistors at tt rose from 1.15 to 2.34 points, past
its limit of 2, and the EVM 2 ns after each symbol's last flip from 25.6% to 38.4% at
ss_cold. Both were open (D12 and ``signoff/pending``). In the CI run of commit f79c8fe
the model carries a lock range for each direction and its gap is 1.57 points, within the
limit. That run's benches simulate the extracted core with its parallel fingers merged and
stop the start-up noise at 40 ns. Against the run of commit ebe8de6, lock at ss_cold,
-40 C moved from 17.5 to 17.9 ns, the steps at ss_cold from 89.64 to 90.21 to 89.53 to
90.32 degrees, the worst drift from 2.84 to 2.77 degrees, and the EVM at the symbol ends
at ss_cold fell from 0.47% to 0.14%, whose cause was not traced. Output power and
efficiency at ss_cold, 105 C stayed at -0.81 dBm and 19.5%.

Tail current over temperature (R1)
----------------------------------

``itail_ua`` from the ``bias`` bench with the drawn tail device (22 fingers of 10 um) as
its load, held at 0.3 V of drain and averaged over 280 to 300 ns after ``en``, made by
``signoff sim signoff/wadrota.toml bias --corner X --at temp=-40,27,105`` on the
schematic at commit 53a7e78, after the Vgs-branch fix of S8. The spread is wider than with
the first build's 2 um tail fingers (+0.8% and -1.7%), because the bias's 2 um output
unit and the 10 um tail fingers differ in their temperature slope, and it stays well
inside the budget of 15%. Before the fix it was +4.4% and -5.2% at tt, +4.0% and -5.0% at
ss_cold and +4.7% and -5.3% at ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C (uA)
     - 27 C (uA)
     - 105 C (uA)
     - Spread from 27 C
   * - tt
     - 5262
     - 5061
     - 4823
     - +4.0%, -4.7%
   * - ss_cold
     - 4694
     - 4546
     - 4349
     - +3.2%, -4.3%
   * - ff_hot
     - 6005
     - 5746
     - 5471
     - +4.5%, -4.8%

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
The core is the extracted one in ``step``. The figures below come from the run on commit
af72280, after the bias's Vgs-branch fix and the bank's low-Vt switches. The tail is
``itail_ua`` of ``biasloop``.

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
     - 6
     - 89.66 to 90.06
     - 4.35
     - 17.7
     - 61.5
     - 0.31
     - 88.2
     - 45.1, 37.5
     - 106
   * - ff, 1.62 V, 105 C, low R and C
     - 19
     - -89.61 to 90.05, missed
     - 5.09
     - 13.8
     - 60.1
     - 0.30
     - 96.2
     - 38.6, 32.2
     - 106
   * - ff, 1.62 V, 105 C, high R and C
     - 6
     - 89.74 to 90.07
     - 3.99
     - 14.4
     - 58.7
     - 0.29
     - 96.9
     - 38.6, 32.2
     - 106
   * - ss, 1.62 V, -40 C, low R and C
     - 19
     - -89.23 to 90.22, missed
     - 6.09
     - 17.1
     - 69.1
     - 0.34
     - 83.8
     - 47.9, 29.3
     - 109
   * - ff, 1.98 V, 105 C, high R and C
     - 6
     - 89.81 to 90.14
     - 4.30
     - 10.4
     - 56.6
     - 0.28
     - 97.8
     - 32.8, 29.2
     - 105

The Vgs loop now regulates at every crossing (S8), and every ``bias``, ``biasloop``,
``lobuf`` and ``lopath`` row is met. The ``step_min`` row misses at both crossings with
low R and C, where the trim lands on code 19. There ``dir`` 1 steps about +89.5 and -89.5
degrees in turn, so every other flip turns the output the wrong way (D12). The
``lopath`` edges are taken with the injection switch's drain and source held, and in the
transmit deck at ss, 1.62 V, -40 C the gate rose in 74 ps and fell in 43 ps, past the 70 ps
budget (D12).
