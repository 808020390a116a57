Noise estimate
==============

The devices in ngspice make no noise in a transient run, so every transient of
Wadrota, and the EVM of the ``evm`` bench, is free of random phase error. ngspice has
no periodic noise analysis either. The datasheet's noise figure is therefore an
estimate. It is built from ``.noise`` runs of the LO path and the core at fixed
operating points, combined by the equations below into one rms output phase error at
the EVM samples. These are the phase of the complex envelope of v(rf_p, rf_n),
averaged over two 2.4 GHz periods ending at each symbol end.

The estimate adds three parts. The LO path's own noise jitters the edges that switch
the injection device, and the divider's output follows that timing inside its lock
bandwidth. The core's own noise, by Leeson's form with a noise factor taken from
``.noise``, is pulled back by the lock inside the same bandwidth. The noise of the bias
at the tail gate pushes the free-running frequency, which the lock turns into phase.

Running the estimate
--------------------

You run it with ``make noise``. The target draws the core, then runs two decks at each
of ``tt``, ``ss_cold`` and ``ff_hot`` through ``signoff sim`` and the configuration
``noise/noise.toml``, two simulations at a time, and prints every contribution and the
total. The three corners take about 6 minutes (6.4 CPU-minutes). To read the runs in
``build/noise`` again without simulating, use
``PYTHONPATH=. python3 -m wadrota.noise build/noise --reuse``, and add ``--corner tt``
for one corner.

The configuration sits outside ``signoff/`` because CI runs every configuration there,
and these decks hold no row of the specification. It includes ``signoff/wadrota.toml``,
so the decks see the same corners, cells and extracted core as the sign-off runs.

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Bench
     - Deck
     - What it runs
   * - ``lonoise``
     - ``benches/lonoise.sp``
     - Both LO buffers, the selector and driver into the core's 60 um injection
       switch, with buffer A selected. Each stage is held at its switching point in
       turn and ``.noise`` is taken at its node from 1 MHz to 100 GHz. A 20 ns transient
       with the LO running gives the slews.
   * - ``corenoise``
     - ``benches/corenoise.sp``
     - Core, bias, transformer and 50 ohm load with the injection switch held on.
       ``.noise`` at the tank near 2.4 GHz and at ``nbias`` from 1 MHz to 10 GHz, then
       three 32 ns free-running runs (each direction, and ``dir`` 0 with a pull on
       ``nbias``). The tank code is given as ``--at code=N``.

The script fails, and ``make noise`` ends non-zero, when a simulation fails, a raw file
or printed figure is missing or garbled, a node misses half the supply by more than 1%
of it, the devices' noise does not add up to the total, a poly resistor of the circuit
is missing from the noise or makes none, a run used KLU, or a free-running run has not
settled.

Results
-------

Made by ``make noise`` on commit bf77837. Each row is the worse direction at the
corner's own supply and temperature. The EVM is what the phase error alone would cause.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worse ``dir``
     - LO path (deg)
     - Core, Leeson (deg)
     - Core, pushing (deg)
     - Total (deg rms)
     - EVM (%)
   * - tt, 27 C, 1.8 V
     - 1
     - 0.014
     - 0.007
     - 0.032
     - 0.036
     - 0.063
   * - ss_cold, -40 C, 1.62 V
     - 0
     - 0.012
     - 0.009
     - 0.046
     - 0.049
     - 0.085
   * - ff_hot, 105 C, 1.98 V
     - 1
     - 0.017
     - 0.006
     - 0.022
     - 0.028
     - 0.049

The estimate is about two orders of magnitude under the 10% EVM limit, and of the
same order as the 0.055% that the noise-free transient gives at ss_cold. The largest
part is the bias noise at the tail gate.

The LO path's figures at ``tt`` are below. The input is the stage's input level with its
node held at 0.9 V. The noise is each stage's own, averaged over its edge.

.. list-table::
   :header-rows: 1

   * - Node
     - Stage
     - Input (V)
     - Noise (uV rms)
     - Rise, fall (mV/ps)
     - Edge jitter (fs rms)
     - Output phase (deg)
   * - ``mid``
     - buffer stage, feedback resistor, LO source
     - 0.813
     - 1316
     - 36, 39
     - 35
     - 0.0068
   * - ``a``
     - buffer output inverter
     - 0.809
     - 1840
     - 57, 58
     - 32
     - 0.0047
   * - ``mx``
     - transmission gates
     - 0.900
     - 456
     - 26, 31
     - 16
     - 0.0022
   * - ``n1``
     - driver stage 1
     - 0.818
     - 2846
     - 40, 46
     - 67
     - 0.0077
   * - ``n2``
     - driver stage 2
     - 0.809
     - 2158
     - 44, 53
     - 45
     - 0.0057
   * - ``n3``
     - driver stage 3
     - 0.796
     - 1777
     - 45, 54
     - 36
     - 0.0045
   * - ``n4``
     - driver stage 4
     - 0.793
     - 1401
     - 46, 55
     - 28
     - 0.0039
   * - ``n5``
     - driver stage 5
     - 0.792
     - 791
     - 45, 54
     - 16
     - 0.0028
   * - ``y``
     - driver stage 6 (injection gate)
     - 0.795
     - 111
     - 31, 37
     - 3
     - 0.0007

The poly resistors make noise in ``.noise``, and the script fails if one does not. Their
share at ``tt`` with ``dir`` 0 follows. The resistor of the unselected buffer reaches the
path only through the open transmission gate, so it is shown at ``mx`` and not counted.

.. list-table::
   :header-rows: 1

   * - Resistor (res_high_po)
     - Seen at
     - Noise
     - Output phase (deg)
   * - ``xa.xfb_r`` (selected buffer)
     - ``mid``
     - 310 uV rms over the edge
     - 0.0009
   * - ``xb.xloop.xfb_r`` (unselected buffer)
     - ``mx``
     - 0.28 uV rms over the edge
     - not counted
   * - ``xbias.xloop.xref_r``
     - ``nbias``
     - 13.6 nV/rtHz at 10 MHz
     - 0.011
   * - ``xbias.xloop.xvgs_r``
     - ``nbias``
     - 5.2 nV/rtHz at 10 MHz
     - 0.006

The core's figures are below. The noise factor comes from ``.noise`` at the DC
operating point, the load share and pushing from ``corenoise``, and the lock range from
the ``tx`` runs on the extracted core recorded in the design review (CI run of commit
35d072b). The detunings are measured by ``corenoise`` with the injection switch held
through 100 ohm. They agree with the ``tx`` figures within 0.07 points at tt and ff_hot
and within 0.2 points at ss_cold. The ``tx`` runs hold the switch through a kit inverter
instead.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Noise factor F at 2.4 GHz
     - 6.67
     - 7.08
     - 6.18
   * - Load share of the tank loss
     - 0.599
     - 0.599
     - 0.599
   * - Free-running core at 1 MHz, worse direction (dBc/Hz)
     - -117.0
     - -116.4
     - -117.2
   * - Pushing on ``nbias`` (MHz/V)
     - -709
     - -1006
     - -465
   * - Detuning d0, d1 (%)
     - 1.63, 2.22
     - 3.13, 1.40
     - 1.65, 1.72
   * - Lock range L (%)
     - 6.04
     - 5.55
     - 6.63
   * - Lock bandwidth, dir 0 and dir 1 (MHz)
     - 279, 270
     - 220, 258
     - 308, 307

Method
------

LO path
~~~~~~~

Each stage is held at its switching point, with its output node at half the supply,
where ``lopath`` times its edges. The input then sits at the stage's own switching
threshold, 0.79 to 0.82 V at tt against 0.9 V for the input's 50% crossing. The level is
reached through a real impedance, a 100 kohm resistor into the self-biased input of
buffer A, whose source is swept until the node sits at half the supply. The bench's
resistor is not counted.

The ``.noise`` run at the node gives the density S(f) of each device, and only the
stage's own devices are taken. At that point every stage before it is also in its
linear region, so the upstream noise, which reaches the node amplified, is counted at
its own stage instead. An edge sees the noise averaged over the time it takes to cross
the supply at its slew SR, tau = vdd / SR, and its time error is that voltage over the
slew:

::

   sigma_t = sqrt( integral of S(f) sinc^2(f tau) df ) / SR

The divider locks to the fundamental of the injection, whose phase is set by the centre
of each pulse, the mean of its rising and falling edges. Noise that is slow against the
LO moves both edges the same way, which changes the duty cycle and not the centre. With
rise and fall slews SR_r and SR_f and the falling edge a fraction D of the period T after
the rising one, the centre's time responds to node noise at frequency f with

::

   W(f) = | -sinc(f tau_r) / SR_r + sinc(f tau_f) / SR_f * exp(j 2 pi f D T) |^2 / 4

The centre is taken once a period, so noise near every harmonic of the 4.8 GHz LO folds
onto each offset f. Every stage adds its own share:

::

   S_t(f) = sum over stages and over m of W(f + m f_LO) S(|f + m f_LO|)

A time shift of the injection shifts the output by the same time, which is the halving
of the injection's phase by the divider. Inside the lock the output follows:

::

   S_phi,LO(f) = (2 pi f_out)^2 S_t(f) / (1 + (f / f_p)^2)

Lock
~~~~

Linearising the project's Adler equation, d(theta)/dt = 2 pi f_out (d - L sin(2 (theta -
theta_lock))), at the lock gives one pole at

::

   f_p = 2 f_out L cos(asin(d / L))

which is 220 to 308 MHz here, a time constant of 0.52 to 0.72 ns. This is close to the
2Q/w0 = 0.53 ns settling constant of "Low-Power QPSK Transmitter Based on an
Injection-Locked Power Amplifier", Section II.B, eq. (1), at Q = 4. The injection's phase
reaches the output through this low-pass, and the core's own phase noise through the
matching high-pass.

Core
~~~~

The free-running core's phase noise takes Leeson's form, S_phi(f) = S_f / f^2 with

::

   S_f = 4 F k T / P_s * (f_out / (2 Q))^2

The loaded Q is taken as 4.0, the low end of the budget. The noise factor F is the total
differential noise at the tank at 2.4 GHz over the part from the tank's loss resistors
(the 50 ohm load and the transformer's windings), at the DC operating point. That point
has the pair at its full transconductance, which raises its share, and the tail's noise
in common mode, which leaves it out, so F is an assumption and not a bound. The signal power P_s is the free-running load power
over the load's share of the tank loss (0.60, which the transformer's 60% predicts),
scaled by 1 - (d/L)^2 for the smaller locked amplitude.

The bias's noise at ``nbias`` moves the tail current and with it the free-running
frequency, by K in Hz per volt. K is measured from two free-running runs with ``dir``
0, one with 200 kohm from the supply pulling ``nbias`` up by 11 to 19 mV. Both frequency noises
are pulled back by the lock:

::

   S_phi,core(f) = (S_f + K^2 S_nbias(f)) / (f^2 + f_p^2)

Phase error at the samples
~~~~~~~~~~~~~~~~~~~~~~~~~~

The envelope's two-period average is a moving average over T_w = 2 / f_out. The EVM fits
one complex gain to the eight symbol ends of a lock, which removes phase wander slower
than the 320 ns pattern, so the band starts at f_min = 1 / 320 ns = 3.125 MHz and ends at
f_out:

::

   sigma^2 = integral from f_min to f_out of (S_phi,LO + S_phi,core) sinc^2(f T_w) df
   EVM = sqrt(2 (1 - exp(-sigma^2 / 2)))

Each direction has its own detuning, lock bandwidth and signal power, and the worse
total is reported.

What is not modelled
--------------------

- The LO generator's own phase noise. The bench LO is an ideal sine behind 50 ohm, whose
  thermal noise is counted. Inside the lock bandwidth the output follows the LO's phase
  halved, as the reference paper measured (Section V.C), so you add the LO's phase noise
  less 6 dB over the same band.
- Cyclostationary noise. Every density is taken at one fixed operating point, and the
  edge averaging and the F at the DC point stand in for the noise's dependence on time.
- Flicker noise of the core's devices turned into phase by the oscillation, and the
  tail and injection switch's noise near 4.8 GHz, which reaches the tank as
  differential noise only through the switching.
- The change of the lock range itself with the tail current, and the noise of the
  supplies and of the sequencer's ``pol`` edges.
- Noise above 100 GHz at the LO nodes and above 10 GHz at ``nbias``.
- Mismatch and the crossings outside the three corners.
