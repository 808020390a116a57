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

@MODEL@

Noise
-----

@NOISE@

Device stress
-------------

@STRESS@

Plots
-----

@PLOTS@

What was simulated
------------------

@LIMITS@
