Design review
=============

The plan was reviewed before design work by working concrete cases through it, and the
design was checked again as each block came up. The table holds every failing case found,
its severity, the fix or the reason for none, and the test or run that covers it. R1 to R3
and m1 to m8 come from the plan review. D1 onwards were found during the design.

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
       passive corners, and passives against transistors. They are not run yet and are
       listed in ``signoff/pending``.
     - Not yet run.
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
     - The bank steps about 0.9% of frequency per code, and code 15 is trimmed at tt.
       The codes at the slow and fast corners are printed by every run as
       ``tank_code``.
     - ``tx``, ``step`` and ``evm`` benches.
   * - m7
     - The CI budget counted one run per bench.
     - Minor
     - The budget is counted in runs. The measured CPU time of each is in the README.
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
     - Current-mode boost that fades out near 80% of the final current. The tail now
       settles to 1% within 29 ns with at most 1.2% overshoot at every corner.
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
     - Lock is the start of the first 20 ns that hold within 5 degrees and 10% of their
       own mean. Drift and slips are counted over the 400 ns after it.
     - ``tests/test_lock.py``, ``tx`` bench.
   * - D5
     - A trrandom source that holds each value for 10 ps makes ngspice take 2 ps steps,
       which doubles the CPU time of every full-circuit run.
     - Minor
     - The hold is 50 ps (a 10 GHz band) and the sigma is sized to the load's thermal
       noise over that band.
     - ``wadrota/sim.py``.
   * - D6
     - Output power, efficiency and EVM are bound to the extracted core, but only the
       schematic is simulated by ``tx`` and ``evm``. Layout resistance and bank wiring
       could cost a dB at ss_cold without any row showing it.
     - Serious
     - Once the core is drawn, ``tx`` and ``evm`` will run with its extracted netlist in
       ``wadrota_tx``, search included, and judge those rows on it. The layout is not
       drawn yet.
     - Listed in ``signoff/pending``.
   * - D7
     - The co-simulated sequencer would drive only ``tx``, which has no flips. A
       sequencer and reference model that both count the wrong way would pass their own
       bench while every one- and three-flip transition goes wrong.
     - Serious
     - Once the sequencer exists, ``evm`` will take ``pol`` from it, fed with the same
       ``dir`` as the core, and judge symbol errors against the symbols sent. The
       sequencer is not built yet.
     - Listed in ``signoff/pending``.

Tail current over temperature (R1)
----------------------------------

``itail_ua`` from the ``bias`` bench with the tail as its load, made by
``signoff sim signoff/wadrota.toml bias --corner X --at temp=-40,27,105`` on the
schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C (uA)
     - 27 C (uA)
     - 105 C (uA)
     - Spread from 27 C
   * - tt
     - 5124
     - 5091
     - 5007
     - +0.6%, -1.7%
   * - ss_cold
     - 4534
     - 4518
     - 4445
     - +0.3%, -1.6%
   * - ff_hot
     - 5901
     - 5857
     - 5765
     - +0.8%, -1.6%

LO path edges and power (R2)
----------------------------

Both buffers, the selector and the driver into the injection switch, with ``pol``
toggling every 5 ns, made by ``signoff sim signoff/wadrota.toml lopath --corner X`` on the
schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ff_hot
   * - Injection gate rise, 20 to 80% (ps)
     - 70 at ss_cold
     - 26.2
     - 34.8
     - 24.0
   * - Injection gate fall, 20 to 80% (ps)
     - 70 at ss_cold
     - 20.8
     - 21.7
     - 21.1
   * - LO path power (mW)
     - 5 at tt
     - 4.01
     - 2.49
     - 7.42
   * - Delay difference between the two polarities (ps)
     -
     - 0.01
     - 0.01
     - 0.01

The gate duty cycle is 53 to 57% because the driver's rise and fall differ, and both
polarities see the same duty. At ss_cold the buffers still switch with 0.22 V of LO peak
against the 0.3 V supplied, and stop at 0.20 V (plain ngspice runs of the ``lopath`` deck
outside the sign-off tool).
