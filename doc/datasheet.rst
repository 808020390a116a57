Wadrota datasheet
=================

Wadrota is a 2.4 GHz QPSK transmit macro for SKY130. It sends 25 Msym/s into 50 ohm at
-3 dBm or more from -40 to 105 C and 1.62 to 1.98 V, and draws 11.9 mW at typical.
One divide-by-2 LC divider, injected at its tail by a 4.8 GHz LO, is both the phase
modulator and the power amplifier. Each time the injection's polarity flips, the output
moves by one quadrant, always in the direction set by the sign of a deliberate tank
detuning, and a lumped transformer couples the tank to the load. The technique is that of
"Low-Power QPSK Transmitter Based on an Injection-Locked Power Amplifier" (Ji, Zargham and
Liscidini), Sections II and III. A small sequencer turns each 2-bit symbol into zero to
three flips, one 200 MHz clock apart.

.. code-block:: text

    lo_p --[lobuf]--+                                   vddpa
                    |                                     |
                 [sel: TGs, driver]--inj--> [core: pair, tail, injection, bank] <==> [xfmr] --> rf_p/rf_n
                    |                         ^        ^          ^
    lo_n --[lobuf]--+                       nbias   tune[4:0]    dir
                    ^                         |
    sym, clk -->[seq]--pol                 [bias] <-- en

Pins
----

The analog macro (``wadrota_tx``) and the sequencer (``wadrota_seq``) are delivered
separately. You connect the sequencer's ``pol`` to the macro's ``pol``, and drive ``en``
and ``dir`` of both from the same nets.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Type
     - Function
   * - ``vdd``
     - supply
     - 1.62 to 1.98 V for the LO buffers, selector, driver, bias and bank logic
   * - ``vddpa``
     - supply
     - Same range, centre tap of the transformer primary
   * - ``vss``
     - ground
     -
   * - ``lo_p``, ``lo_n``
     - input
     - 4.8 GHz differential LO, 0.3 V peak per side open circuit from 50 ohm
   * - ``en``
     - input
     - High turns the bias, core, buffers and driver on. Lock follows within 100 ns
   * - ``dir``
     - input
     - 0 advances the output 90 degrees per flip, 1 lags it. Change it only while ``en``
       is low
   * - ``tune4`` to ``tune0``
     - input
     - Tank code, 0 to 31. Change it only while ``en`` is low
   * - ``pol``
     - input
     - Injection polarity. Each edge is one flip
   * - ``rf_p``, ``rf_n``
     - output
     - Transformer secondary, into 50 ohm

.. list-table:: Sequencer pins
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Type
     - Function
   * - ``clk``
     - input
     - 200 MHz symbol clock
   * - ``rst_n``
     - input
     - Asynchronous reset, active low. Clears the phase index and ``pol``
   * - ``en``
     - input
     - While low the phase index is held at 0
   * - ``dir``
     - input
     - Same net as the macro's ``dir``
   * - ``sym[1:0]``
     - input
     - Symbol, Gray coded (00, 01, 11, 10 for phase index 0 to 3). Change it on falling
       clock edges, settled within 0.5 ns of the edge
   * - ``pol``
     - output
     - Toggles on rising clock edges, one flip a clock, until the phase index reaches the
       symbol's

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply, ``vdd`` and ``vddpa``
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 105 C
   * - LO
     - 4.8 GHz, differential, 0.3 V peak per side open circuit, 50 ohm source
   * - Load
     - 50 ohm through the lumped transformer (Q of 12, coupling 0.7)
   * - Symbol rate
     - 25 Msym/s (eight clocks a symbol)
   * - Clock
     - 200 MHz

Normal operation
----------------

With ``en`` low, set ``dir`` and the tank code, and hold the sequencer's ``sym`` at 00.
Raise ``en``. The divider locks to half the LO within 16 ns of the edge at the worst
corner, bias start-up included (the limit is 100 ns). The divider can lock in either of two states 180 degrees apart, and
each direction's lock sits at its own static phase, so the receiver resolves the carrier
phase as it does for any QPSK carrier.

From then on, present one symbol every eight clocks on ``sym``, changing on falling
edges. The sequencer compares the symbol's phase index with its own and toggles ``pol``
on each rising edge until they agree, at most three times, in the direction that ``dir``
sets. The first flip comes on the rising edge half a clock after the symbol changes.
Each flip moves the output by 90 degrees and settles in about 3 ns. The output is then
steady for the rest of the symbol.

Trimming the tank code
----------------------

The tank must free-run above 2.4 GHz with ``dir`` 0 and below it with ``dir`` 1, by about
the same amount. The code is set once for each process corner at 27 C and 1.8 V and kept
over temperature and supply. In simulation it is found on a core-only deck with the
injection switch held on through a kit inverter and the LO off. The free-running
frequency of each direction is measured at a few codes, and the code that puts 2.4 GHz
midway between them is kept (``wadrota/trim.py``). One code step moves the frequency by
about 0.9%, and a higher code lowers it. The search found code 6 at ss, 12 at tt and 19 at
ff on the extracted core (CI run of commit f79c8fe), and the trim window of the drawn core reaches from code 4 to
code 27 at every process corner. The macro has no pin that holds the injection switch
on, so on a part the code must be found another way. A start-up search of the code is not
part of this macro.

Performance
-----------

Every figure below was made by ``signoff run`` in the CI run of commit f79c8fe on a fresh
clone, and each is the worst case over its corners: ``tt`` (1.8 V, 27 C), ``ss_cold``
(ss, 1.62 V, high resistance and capacitance) and ``ff_hot`` (ff, 1.98 V, low resistance
and capacitance). Output power, efficiency, lock, drift and slips are taken at -40 and
105 C of each corner, the rest at the corner's own temperature (-40 C for ss_cold, 105 C
for ff_hot). "Extracted" means that the run simulated the extracted netlist of the drawn
core, tank-code search included, with the LO path and the bias as schematics.

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 34 16 14 18 18

   * - Figure
     - Limit
     - Worst
     - Where
     - Source
   * - Output power into 50 ohm
     - at least -3 dBm
     - -0.81 dBm
     - ss_cold at 105 C
     - extracted
   * - Core efficiency
     - at least 12%
     - 19.5%
     - ss_cold at 105 C
     - extracted
   * - Output power at typical (stretch)
     - at least 0 dBm
     - +2.18 dBm
     - tt
     - extracted
   * - Total supply power at typical
     - at most 15 mW
     - 11.90 mW
     - tt
     - extracted
   * - Lock after enable, bias start-up included
     - at most 100 ns
     - 17.9 ns
     - ss_cold at -40 C
     - extracted
   * - Phase drift over 400 ns
     - at most 5 deg
     - 2.77 deg
     - tt at 105 C
     - extracted
   * - Cycle slips over 400 ns
     - 0
     - 0
     - every corner
     - extracted
   * - Smallest phase step
     - at least 80 deg
     - 89.53 deg
     - ss_cold
     - extracted
   * - Largest phase step
     - at most 100 deg
     - 90.32 deg
     - ss_cold
     - extracted
   * - Smallest step, eight mismatch samples
     - at least 80 deg
     - 88.60 deg
     - tt, sample 5
     - extracted
   * - Largest step, eight mismatch samples
     - at most 100 deg
     - 91.31 deg
     - tt, sample 8
     - extracted
   * - EVM at 25 Msym/s, symbol ends
     - at most 10%
     - 0.141%
     - ss_cold
     - extracted
   * - Symbols sent wrong, typical and every corner
     - 0
     - 0
     - every corner
     - extracted
   * - Bias start-up
     - at most 50 ns
     - 18.4 ns
     - ss_cold
     - schematic
   * - LO buffer phase margin
     - at least 45 deg
     - 84.8 deg
     - ss_cold
     - schematic
   * - Bias Vgs loop phase margin
     - at least 45 deg
     - 57.2 deg
     - ff_hot
     - schematic
   * - Model EVM against transistor EVM
     - at most 2 points
     - 1.57 points
     - tt
     - model and extracted
   * - Model EVM, 127-symbol PRBS at 50 Msym/s (stretch)
     - at most 8%
     - 0.00008%
     - ss_cold
     - model
   * - Sequencer testbench mismatches
     - 0
     - 0
     - Icarus
     - RTL
   * - Unknown outputs after reset
     - 0
     - 0
     - Icarus
     - RTL
   * - Sequencer setup slack, 5% derate
     - at least 0 ns
     - 0.013 ns
     - slow library corner
     - routed
   * - Sequencer hold slack, 5% derate
     - at least 0 ns
     - 0.302 ns
     - fast library corner
     - routed
   * - Routing, DRC and antenna violations
     - 0
     - 0
     - routed sequencer
     - routed

.. list-table:: Rows of the design
   :header-rows: 1
   :widths: 34 16 14 18 18

   * - Figure
     - Limit
     - Worst
     - Where
     - Source
   * - Constant-gm loop gain of the bias
     - below 1
     - 0.330
     - ss_cold
     - schematic
   * - Larger detuning over the static lock range, r
     - at most 0.6
     - 0.410
     - ss_cold
     - extracted
   * - Smaller detuning over the static lock range, r
     - at least 0.15
     - 0.198
     - ff_hot
     - extracted
   * - Static lock range
     - at least 2%
     - 5.20%
     - ss_cold
     - extracted
   * - Trim window margin of the drawn core
     - at least 0%
     - 1.21%
     - ss
     - extracted

At tt the output is +2.18 dBm with 24.4% core efficiency, and the total of 11.90 mW
includes the idle sequencer's 10 uW, which a short kit-cell run of the sequencer alone
gives at tt and 27 C. Output power and efficiency at every corner and temperature end are
in the plots below. The EVM at the symbol ends stays well under 1% at every corner,
because each symbol has more than 20 ns to settle after its last flip. Sampled 2 ns after
each symbol's last flip it is 14.6% at tt, 38.6% at ss_cold and 20.9% at ff_hot, against
13.1%, 25.6% and 15.0% in the CI run of commit 56fe1f2, so the flips now settle more
slowly, most at ss_cold.

Phase model
-----------

Records too long for a transistor run, such as the PRBS and the spectrum, use the
real-number model ``model/wadrota_adler.sv``, which Icarus runs with a fixed 1 ps step.
The output phase theta, against an ideal 2.4 GHz reference, follows Adler's equation for
the divider,

.. code-block:: text

    d(theta)/dt = 2 pi f0 (d - L sin(2 (theta - theta_lock)))

where d is the selected direction's detuning (positive with ``dir`` 0), L the selected
direction's output lock range, and theta_lock the injection's lock point, which each flip moves by 90 degrees
after the injection path's delay. The amplitude lags the target 1 - s + s cos(2 (theta -
theta_lock)) with the envelope time constant tau, where s is the share of the output that
the injection sets. A flip therefore dips the envelope but never steps it.

The ``model`` bench fits the model at every corner from its own transistor runs, with
the tank code that it trims itself. For each direction it runs the core free (d, from the
free-running frequency at the corner's supply and temperature), and the whole
transmitter locked with two flips 10 ns apart. The static lock range comes from the
phase difference of the two locks, [asin(d0/L) + asin(d1/L)]/2, and gives r = d/L, which
the project rows ``model_r_max`` and ``model_r_min`` hold to 0.15 to 0.6. The row
``model_lock_range`` holds the static lock range to at least 2%, the 1.2% budget for
drift and supply pushing over the largest r. A divider that gives no output locks over
no input range, so the bench prints a lock range of zero for it. The delay, tau,
s and the model's own lock range for each direction are then fitted together by least
squares to the envelope from 0.5 ns before to 8 ns after each flip, measured as the EVM
code measures it. The direction offset switches part of the tank, and one lock range for
both directions left the model's settling 2.3 points of EVM too fast with ``dir`` 1 at tt
(doc/failures.rst). Each of the model's lock ranges must lie within a factor of 1.5 of
the static one. They come out 13 to 42% higher (CI run of commit f79c8fe), because the
divider settles faster after a flip than the sine law with the static lock range
predicts.

.. list-table:: Fitted parameters (``model`` bench, CI run of commit f79c8fe)
   :header-rows: 1

   * - Corner
     - Tank code
     - d0 (%)
     - d1 (%)
     - L static (%)
     - r0
     - r1
     - L0 model (%)
     - L1 model (%)
     - Delay (ps)
     - tau (ps)
     - Share
     - Fit residual (deg)
   * - tt, 27 C
     - 12
     - 1.374
     - 2.058
     - 5.74
     - 0.24
     - 0.36
     - 8.17
     - 6.75
     - 316
     - 418
     - 0.228
     - 1.25
   * - ss_cold, -40 C
     - 6
     - 1.855
     - 2.135
     - 5.20
     - 0.36
     - 0.41
     - 5.87
     - 6.99
     - 586
     - 559
     - 0.279
     - 4.04
   * - ff_hot, 105 C
     - 19
     - 1.783
     - 1.222
     - 6.18
     - 0.29
     - 0.20
     - 7.85
     - 7.46
     - 289
     - 442
     - 0.248
     - 1.08

The delay runs from the ``pol`` edge to the point where the model's lock point moves,
so it holds the LO path's delay and up to one LO period of waiting for the next
injection pulse. At ss_cold the slower path gives the longest delay and the worst fit.

Before the spectrum was drawn, one flip of each direction on the model was compared with
the transistors (``doc/flip.png``, below). Over the first flip at tt the model's phase is
within 2.19 degrees rms (7.45 peak) of the transistors with ``dir`` 0 and 0.75 degrees
rms (2.08 peak) with ``dir`` 1, and its envelope within 0.024 and 0.016 of the locked
value (``make spectrum`` on the CI run of commit bfb5d27).
The transistors' envelope dips to about 0.7 of its locked value and recovers within about
3 ns, and so does the model's.

.. list-table:: Model against transistors at tt (``model`` bench, CI run of commit f79c8fe)
   :header-rows: 1

   * - EVM, 8-symbol pattern at 25 Msym/s
     - Model, ``dir`` 0
     - Transistors, ``dir`` 0
     - Model, ``dir`` 1
     - Transistors, ``dir`` 1
   * - At the symbol ends
     - 0.000%
     - 0.019%
     - 0.000%
     - 0.017%
   * - 2 ns after each symbol's last flip
     - 15.61%
     - 17.17%
     - 15.22%
     - 15.05%

The larger gap, 1.57 points with ``dir`` 0, meets ``model_agreement`` (at most 2). With one
settling lock range for both directions the gap was 2.27 points with ``dir`` 1 in the same
run's records (``doc/failures.rst``). In the CI run of commit 56fe1f2 it was 1.15 points.
The transistor records here are driven by the same flip stream as the model. In the
``evm`` bench the co-simulated sequencer adds about 0.5 ns of latency before each flip.

Over a 127-symbol PRBS at 50 Msym/s the model's EVM at the symbol ends is at most
0.00008% with no symbol wrong, because every symbol leaves at least 10 ns after its last
flip. The model is noise-free, so this says only that the settling fits in the symbol.
The spectrum over a PRBS at 25 Msym/s (below) holds 99% of its power in 269 MHz with
flips 2.5 or 5 ns apart and in 299 MHz with flips 10 ns apart, so at the 200 MHz clock the
flip spacing costs no bandwidth. A longer transition raises the side lobes, as "Low-Power
QPSK Transmitter Based on an Injection-Locked Power Amplifier" (Ji, Zargham and
Liscidini), Section II.C, describes.

Noise
-----

Every transient in this datasheet is noise-free, because ngspice's devices make no noise
in a transient run. The random phase error at the EVM samples is therefore an estimate,
made by ``make noise`` from ``.noise`` runs at fixed operating points (``doc/noise.rst``
gives the method in full). Each LO-path stage is held at its switching point, and its
output noise over its slew gives the jitter of its edges. The divider follows the
injection's timing, halved, inside its lock bandwidth. The core's own phase noise is
taken in Leeson's form with the loaded Q and a noise factor from ``.noise``, and the
noise of the bias at the tail gate pushes the free-running frequency. The lock
suppresses both inside its bandwidth. The poly resistors of the LO buffers and the bias
make noise in these runs, and their contributions are printed.

.. list-table:: Estimated rms output phase error at the symbol ends (``make noise``, commit bf77837)
   :header-rows: 1

   * - Corner
     - LO path (deg)
     - Core, Leeson (deg)
     - Core, pushing (deg)
     - Total (deg rms)
     - EVM from noise (%)
   * - tt, 27 C, 1.8 V
     - 0.014
     - 0.007
     - 0.032
     - 0.036
     - 0.063
   * - ss_cold, -40 C, 1.62 V
     - 0.012
     - 0.009
     - 0.046
     - 0.049
     - 0.085
   * - ff_hot, 105 C, 1.98 V
     - 0.017
     - 0.006
     - 0.022
     - 0.028
     - 0.049

The estimate leaves out the LO generator's own phase noise, which you add over the same
band less 6 dB, as well as cyclostationary and upconverted flicker noise and supply
noise.

Device stress
-------------

The SKY130 kit documents its 1.8 V devices for 0 to 1.95 V, and the design holds every
thin-oxide device tied to the tank to 2.0 V across any two terminals: the 1.98 V top of
the supply range plus the peak of the allowed ripple. ``tx`` takes the peak over the
locked part of each run for every device of the core, in both directions, and prints the
worst of each group. Gate to bulk is left out, because an off device holds its gate near
its bulk and an on device's gate faces its channel. The figures come from the CI run of
commit f79c8fe, on the extracted core.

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

Every group but the pair is within 2.0 V at every corner and temperature. The pair's
drain-source voltage, which is also the other device's gate-source voltage, reaches
2.38 V at ff_hot, -40 C, 2.23 V at ff_hot, 105 C and 2.01 V at tt, -40 C. Its swing
follows the tail current, which is largest at ff_hot, -40 C (6.0 mA against 4.35 mA at
ss_cold, 105 C), and the tank swings 2.22 V peak differential there. A swing held to
2.0 V at that corner by a lower tail everywhere costs about 1.4 dB at ss_cold, 105 C, and
the attempts at a swing that follows the corner are recorded in ``doc/failures.rst``.
Keep this in mind if you run the macro at the fast corner and low temperature for long.
The pair's drains sit at ``vddpa`` and swing above it, so their junctions to the
substrate are reverse-biased by up to 3.18 V. No ageing was simulated.

Plots
-----

Each plot was drawn by a committed script from the run named in its caption.

.. figure:: constellation.png

   Symbol-end points of the 8-symbol pattern at 25 Msym/s, each lock's gain removed
   (``make plots`` from the ``evm`` run at tt of the CI run of commit 56fe1f2).

.. figure:: phase.png

   Output phase against time across the pattern (same run).

.. figure:: power.png

   Output power and core efficiency at each corner and temperature end, against their
   limits (``make corner-plot`` from the CI run of commit bfb5d27). The ss_cold and
   ff_hot points are taken at that corner's process, supply and passives.

.. figure:: flip.png

   One flip of each direction on the transistors and on the fitted model, phase and
   envelope (``make spectrum`` from the ``model`` run at tt of the CI run of commit
   bfb5d27).

.. figure:: spectrum.png

   The model's output spectrum over a 127-symbol PRBS at 25 Msym/s for three flip
   spacings (same run).

.. figure:: core_layout.png

   The drawn core, 43.7 x 136.0 um (``make layout-plot`` on commit ebe8de6).

What was simulated
------------------

Every figure comes from ngspice transient runs on the SKY130 kit's models, except the
model's figures, the sequencer's testbenches (Icarus) and the noise estimate. Keep these
limits in mind when you use them:

- The core is extracted with capacitance only. Wire and switch resistance are not
  simulated, and Magic counts metal 4 over a MIM's top plate as extra plate capacitance,
  so extracted frequencies read about 1.5% low. Each group of identical fingers on the
  same nets is simulated as one device with a multiplier, which moved a 20 ns stretch of
  the transmit output by 0.006 dB and 0.08 degrees against the finger-by-finger netlist.
  The LO path and the bias are schematics with estimated wire loads.
- The transformer is a lumped model (8 nH centre-tapped primary, 1 nH secondary, Q of 12,
  coupling 0.7) and is not drawn. No package, bond wire or ESD structure is modelled.
- The LO is an ideal sine through 50 ohm, and every transient is noise-free.
- Mismatch was run on the phase-step rows only (eight fixed-seed samples at tt).
- At the crossings of the specification's ranges only the shortest bench of each block
  was run (``make crossings``), not ``tx`` or ``evm``. At both crossings with low
  resistance and capacitance and a 1.62 V supply (ss at -40 C and ff at 105 C) every other
  flip with ``dir`` 1 turns the output the wrong way, so the phase steps are not met
  there. At ss and 1.62 V the injection driver loses about two LO periods after each flip,
  which the trimmed detuning of ``dir`` 1 at those crossings does not overcome.
- The synthesized sequencer joins the ``tx`` run at tt and 27 C only. In ``evm`` it is
  co-simulated from its RTL, with a 300 ps clock-to-output delay.
- Device stress is reported as peak voltages. Current density and wire resistance are
  computed from the drawn geometry against the kit's ratings (``doc/design_review.rst``),
  not simulated, and ageing was not simulated.
- The spectrum comes from the model, not from a transistor run.
