Wadrota datasheet
=================

Wadrota is a 2.4 GHz QPSK transmit macro for SKY130. It sends 25 Msym/s into 50 ohm at
-3 dBm or more from -40 to 105 C and 1.62 to 1.98 V, and draws @POWER_TT@ mW at typical.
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
       clock edges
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
Raise ``en``. The bias starts within 50 ns and the divider locks to half the LO within
100 ns of the edge. The divider can lock in either of two states 180 degrees apart, and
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

The tank must free-run above 2.4 GHz with ``dir`` 0 and below it with ``dir`` 1. The code
is set once for each part at 27 C and 1.8 V, and kept over temperature and supply. Hold
``inj`` on (the LO off and the injection switch driven high) and measure the free-running
output frequency with ``dir`` 0 and with ``dir`` 1 at a few codes. Pick the code that puts
2.4 GHz midway between the two. One code step is about 0.9% of the frequency, and a
higher code lowers it. The benches do this with the search in ``wadrota/trim.py`` on a
core-only deck. It found code @CODE_SS@ at ss, @CODE_TT@ at tt and @CODE_FF@ at ff on the
extracted core, and the trim window of the drawn core reaches from code 4 to code 27 at
every process corner.

Performance
-----------

@PERFORMANCE@

Phase model
-----------

Records too long for a transistor run, such as the PRBS and the spectrum, use the
real-number model ``model/wadrota_adler.sv``, which Icarus runs with a fixed 1 ps step.
The output phase theta, against an ideal 2.4 GHz reference, follows Adler's equation for
the divider,

.. code-block:: text

    d(theta)/dt = 2 pi f0 (d - L sin(2 (theta - theta_lock)))

where d is the selected direction's detuning (positive with ``dir`` 0), L the output lock
range, and theta_lock the injection's lock point, which each flip moves by 90 degrees
after the injection path's delay. The amplitude lags the target 1 - s + s cos(2 (theta -
theta_lock)) with the envelope time constant tau, where s is the share of the output that
the injection sets. A flip therefore dips the envelope but never steps it.

The ``model`` bench fits the model at every corner from its own transistor runs, with
the tank code that it trims itself. For each direction it runs the core free (d, from the
free-running frequency at the corner's supply and temperature), and the whole
transmitter locked with two flips 10 ns apart. The static lock range comes from the
phase difference of the two locks, [asin(d0/L) + asin(d1/L)]/2, and gives r = d/L, which
the project rows ``model_r_max`` and ``model_r_min`` hold to 0.15 to 0.6. The delay, tau,
s and the model's own lock range are then fitted together by least squares to the
envelope from 0.5 ns before to 8 ns after each flip, measured as the EVM code measures
it. The model's lock range must lie within a factor of 1.5 of the static one. It comes
out about 25% higher, because the divider settles faster after a flip than the sine law
with the static lock range predicts.

.. list-table:: Fitted parameters (``model`` bench, CI run of commit @COMMIT@)
   :header-rows: 1

@MODEL_TABLE@

@MODEL_COMPARE@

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

@STRESS@

Plots
-----

Each plot was drawn by a committed script from the run named in its caption.

.. figure:: constellation.png

   Symbol-end points of the 8-symbol pattern at 25 Msym/s, each lock's gain removed
   (``make plots`` from the ``evm`` run at tt of @PLOTRUN@).

.. figure:: phase.png

   Output phase against time across the pattern (same run).

.. figure:: power.png

   Output power and core efficiency at each corner and temperature end, against their
   limits (``make corner-plot`` from the CI run of commit @COMMIT@). The ss_cold and
   ff_hot points are taken at that corner's process, supply and passives.

.. figure:: flip.png

   One flip of each direction on the transistors and on the fitted model, phase and
   envelope (``make spectrum`` from the ``model`` run at tt of the CI run of commit
   @COMMIT@).

.. figure:: spectrum.png

   The model's output spectrum over a 127-symbol PRBS at 25 Msym/s for three flip
   spacings (same run).

.. figure:: core_layout.png

   The drawn core, 42.8 x 121.5 um (``make layout-plot``).

What was simulated
------------------

Every figure comes from ngspice transient runs on the SKY130 kit's models, except the
model's figures, the sequencer's testbenches (Icarus) and the noise estimate. Keep these
limits in mind when you use them:

- The core is extracted with capacitance only. Wire and switch resistance are not
  simulated, and Magic counts metal 4 over a MIM's top plate as extra plate capacitance,
  so extracted frequencies read about 1.5% low. The LO path and the bias are schematics
  with estimated wire loads.
- The transformer is a lumped model (8 nH centre-tapped primary, 1 nH secondary, Q of 12,
  coupling 0.7) and is not drawn. No package, bond wire or ESD structure is modelled.
- The LO is an ideal sine through 50 ohm, and every transient is noise-free.
- Mismatch was run on the phase-step rows only (eight fixed-seed samples at tt).
- At the crossings of the specification's ranges only the shortest bench of each block
  was run (``make crossings``), not ``tx`` or ``evm``. At ss, 1.62 V, -40 C with low
  resistance and capacitance the bias's Vgs loop has no gain and does not regulate.
- The synthesized sequencer joins the ``tx`` run at tt and 27 C only. In ``evm`` it is
  co-simulated from its RTL, with a 300 ps clock-to-output delay.
- Device stress is reported as peak voltages only. Ageing and electromigration were not
  simulated.
- The spectrum comes from the model, not from a transistor run.
