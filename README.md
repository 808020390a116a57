# Wadrota

Wadrota is a 2.4 GHz QPSK transmit macro for SKY130. One divide-by-2 tail-injected LC
divider is both the phase modulator and the power amplifier. Each polarity flip of its
4.8 GHz tail injection moves the 2.4 GHz output by one quadrant, in the direction set by
a deliberate detuning of the tank, and the transformer that couples the tank to the
50 ohm load makes the divider its own PA. The technique follows "Low-Power QPSK
Transmitter Based on an Injection-Locked Power Amplifier" (Ji, Zargham and Liscidini),
Sections II and III.

```
 lo_p --[lobuf]--+                                   vddpa
                 |                                     |
              [sel: TGs, driver]--inj--> [core: pair, tail, injection, bank] <==> [xfmr] --> rf_p/rf_n (50 ohm)
                 |                         ^        ^          ^
 lo_n --[lobuf]--+                       nbias   tune[4:0]    dir
                 ^                         |
 sym, clk -->[seq]--pol                 [bias] <-- en
```

| Block | File | Contents |
|---|---|---|
| `wadrota_core` | `cells/wadrota_core.spice`, `layout/wadrota_core.py` | NMOS cross-coupled pair, tail source, nfet_01v8_lvt injection switch, bank instance; drawn |
| `wadrota_bank` | `cells/wadrota_bank.spice` | Fixed MIM, 5-bit binary-weighted cap_mim_m3_1 bank, direction offset capacitor; drawn with the core |
| `wadrota_lobuf` | `cells/wadrota_lobuf.spice` | AC-coupled inverter self-biased by res_high_po, one inverter, enable |
| `wadrota_sel` | `cells/wadrota_sel.spice` | Two transmission gates, select logic, six-stage injection driver |
| `wadrota_bias` | `cells/wadrota_bias.spice` | Weak-inversion constant-gm reference, Vgs-over-resistor branch, start-up, boost |
| `wadrota_xfmr` | `cells/wadrota_xfmr.spice` | Lumped transformer, 8 nH centre-tapped primary, 1 nH secondary, k = 0.7, Q = 12 |
| `wadrota_tx` | `cells/wadrota_tx.spice` | Top level, instances only |
| `wadrota_wireload` | `cells/wireload.spice` | Estimated wire loads outside the drawn core |
| `wadrota_seq` | `rtl/wadrota_seq.sv`, `flow/` | Flip sequencer in SystemVerilog, through the stock OpenROAD flow |
| `wadrota_adler` | `model/wadrota_adler.sv` | Real-number phase model on Adler's equation, fitted at each corner |

The user guide, with the pins, operating conditions, trimming, results, phase model,
noise estimate and device stress, is `doc/datasheet.rst`.

## Results

Every figure below was made by `signoff run signoff/wadrota.toml` (and, for the trim
window, `signoff/core.toml`) in the CI run of commit f79c8fe on a fresh clone with an
empty HOME, held to 2 cores. `signoff/core.toml` gave SIGNOFF PASS. `signoff/wadrota.toml`
missed one row, the project row `stress_pair`, which `signoff/pending` lists, so it gave
SIGNOFF OPEN and is not signed off. The source column says what was simulated.
"Extracted" means that the run simulated the extracted netlist of the drawn core, with
its parallel fingers merged and tank-code search included, with the LO path and the bias
as their schematics. The sign-off tool labels these rows "on the schematic" because those
blocks are not drawn; its cell netlist for each run begins with `wadrota_core, extracted
by the project`. Each row lists the worst case over its corners:
`tt` (1.8 V, 27 C), `ss_cold` (ss, 1.62 V, -40 C, high R and C) and `ff_hot` (ff, 1.98 V,
105 C, low R and C), with the output-power, efficiency, lock and stress rows taken at -40
and 105 C of each corner and the step rows also over eight fixed-seed mismatch samples at
tt.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Output power into 50 ohm | at least -3 dBm | -0.81 dBm | ss_cold at 105 C | extracted | met |
| Core efficiency | at least 12% | 19.5% | ss_cold at 105 C | extracted | met |
| Output power at typical (stretch) | at least 0 dBm | 2.18 dBm | tt | extracted | met |
| Total supply power at typical | at most 15 mW | 11.90 mW | tt | extracted, sequencer from its own kit-cell run | met |
| Lock after enable | at most 100 ns | 17.9 ns | ss_cold at -40 C | extracted | met |
| Phase drift over 400 ns | at most 5 deg | 2.77 deg | tt at 105 C | extracted | met |
| Cycle slips over 400 ns | 0 | 0 | all | extracted | met |
| Smallest phase step | at least 80 deg | 89.53 deg | ss_cold | extracted | met |
| Largest phase step | at most 100 deg | 90.32 deg | ss_cold | extracted | met |
| Smallest step, mismatch | at least 80 deg | 88.60 deg | tt sample 5 | extracted | met |
| Largest step, mismatch | at most 100 deg | 91.31 deg | tt sample 8 | extracted | met |
| EVM at 25 Msym/s | at most 10% | 0.141% | ss_cold | extracted, sequencer co-simulated | met |
| Symbol errors, typical | 0 | 0 | tt | extracted, sequencer co-simulated | met |
| Symbol errors, every corner | 0 | 0 | all | extracted, sequencer co-simulated | met |
| Bias start-up | at most 50 ns | 18.4 ns | ss_cold | schematic | met |
| LO buffer phase margin | at least 45 deg | 84.8 deg | ss_cold | schematic | met |
| Bias Vgs loop phase margin | at least 45 deg | 57.2 deg | ff_hot | schematic | met |
| Model against transistor EVM | at most 2 points | 1.57 points | tt | model and extracted | met |
| Model EVM over a 127-symbol PRBS at 50 Msym/s (stretch) | at most 8% | 0.00008% | ss_cold | model | met |
| Sequencer testbench mismatches | 0 | 0 | Icarus | RTL | met |
| Sequencer unknown outputs after reset | 0 | 0 | Icarus | RTL | met |
| Sequencer setup slack, 5% derate | at least 0 ns | 0.013 ns | slow library corner | routed | met |
| Sequencer hold slack, 5% derate | at least 0 ns | 0.302 ns | fast library corner | routed | met |
| Sequencer routing, DRC and antenna violations | 0 | 0 | | routed | met |
| Bias constant-gm loop gain (project row) | below 1 | 0.330 | ss_cold | schematic | met |
| Larger detuning over the static lock range (project row) | at most 0.6 | 0.410 | ss_cold | extracted | met |
| Smaller detuning over the static lock range (project row) | at least 0.15 | 0.198 | ff_hot | extracted | met |
| Static lock range (project row) | at least 2% | 5.20% | ss_cold | extracted | met |
| Pair stress, any two terminals (project row) | at most 2.0 V | 2.38 V | ff_hot at -40 C | extracted | missed, pending |
| Injection device stress (project row) | at most 2.0 V | 1.60 V | ff_hot at -40 C | extracted | met |
| Tail stress (project row) | at most 2.0 V | 1.01 V | ff_hot at 105 C | extracted | met |
| Bank and direction switch stress (project row) | at most 2.0 V | 1.95 V | ff_hot at -40 C | extracted | met |
| Pull and park device stress (project row) | at most 2.0 V | 1.95 V | ff_hot at -40 C | extracted | met |
| Dummy stress (project row) | at most 2.0 V | 1.60 V | ff_hot at -40 C | extracted | met |
| Trim window of the drawn core (project row, `signoff/core.toml`) | margin at least 0% | 1.21% | ss | extracted | met |

The three planted faults of `signoff/wadrota.toml` (no start-up path in the bias, a
quarter-width last driver stage, a sequencer that stops every burst at two flips) and
the layout fault of `signoff/core.toml` (a missing via in the bank) were each caught in
that run. At tt the output is +2.18 dBm, and the total supply power is 11.90 mW with
the idle sequencer's 10 uW. The tank code found at 27 C is 12 at tt, 6 at ss and 19 at ff
on the extracted core. `signoff/pending`, which CI prints, lists what is still open.

## Using it

You build nothing before simulating but the core layout and its extraction, which the
make targets make first.

```
make sim          # typical transmit at 27 C and its EVM record, progress printed, plots in build/plots
make test         # what CI runs: pytest, the core layout and its extraction, then both sign-off configurations
make layout       # draw the core: build/layout/wadrota_core.gds
make extracted    # extract the core and merge its parallel fingers: build/extracted/wadrota_core_merged.spice
make layout-plot  # redraw doc/core_layout.png from the layout
make flow         # sequencer through the stock OpenROAD flow, figures printed
make spectrum     # one flip against the model, and the model's spectrum, from a make test run
make corner-plot  # output power and efficiency at every corner, from a make test run
make crossings    # shortest bench of each block at the five crossings, outside CI
make noise        # output phase noise estimate at tt, ss_cold and ff_hot, outside CI
```

`make sim` runs the `tx` and `evm` benches at tt and 27 C, two at a time, prints every
run's progress as it goes and then every figure, and writes
`build/plots/constellation.png` and `build/plots/phase.png`. On commit 07c572a, when the
`tx` run at tt and 27 C still carried the sequencer as kit cells, it took 14.7 minutes and
22.6 CPU-minutes on 8 cores and printed its first progress lines within its first minute.
It was not timed again.

The transmit benches (`tx`, `step` and `evm`) and `model` are Python commands. Each first
searches the tank code at 27 C and the nominal 1.8 V on a core-only deck (core,
transformer, bias and load, with `inj` held high through a kit inverter and the LO off),
then runs each direction as its own enable-and-lock run at the corner and prints the
worse figure of the two. Start-up comes from a current beside the 50 ohm load, sized to
its thermal noise and drawn from a fixed seed, which stops 40 ns after the start in the
transmit decks. The core is the extracted netlist with its parallel fingers merged
(`make extracted`, which runs `signoff extract` and `layout/merge_parallel.py`). `tx` also prints each direction's detuning, the lock
range fitted from the two locks' static phases, their ratio r, the peak voltage across
every terminal pair of every core device by group (`stress_pair_v`, `stress_inj_v`,
`stress_tail_v`, `stress_bank_v`, `stress_pull_v`, `stress_dummy_v`, and the pair's
junctions to the substrate as `stress_pair_bulk_v`), and the core's average current over
its quiescent current (`icore_ratio`). The measurement code is the `wadrota` package.

Every run of one process corner searches at the same temperature and supply on the same
netlist, so the first run keeps its result in `build/trim_search/` under a hash of the
search deck, the netlists without their comment lines, the search code and the ngspice
binary. A later run with the same hash reads that result and prints the codes it
measured, and runs that start together wait for the first. A mismatch sample takes the
code of its process corner's nominal circuit, so it reads the same search.

## Phase model

`model/wadrota_adler.sv` is a real-number model of the output phase on Adler's equation
for the divider, d(theta)/dt = 2 pi f0 (d - L sin(2 (theta - theta_lock))), run in Icarus
with a fixed 1 ps step. Each direction has its own detuning d and lock range L, because
the direction offset switches part of the tank and the two directions' flips settle
differently. Each flip moves theta_lock by 90 degrees after the injection
path's delay, and the amplitude lags its target 1 - s + s cos(2 (theta - theta_lock))
with the envelope's time constant, so a flip dips the envelope and never steps it.

The `model` bench fits it at every corner from its own block runs: the free-running
frequency of each direction at the trimmed code (d), two locked runs with two flips each
(the static lock range from the two locks' phase difference, which gives r = d/L), and a
least-squares fit of the delay, envelope time constant, injection share and the model's
own lock range for each direction to the envelope around the flips (`wadrota/model.py`).
Each of the model's lock ranges must lie within a factor of 1.5 of the static one. The bench then runs the model on
the 8-symbol pattern and on a 127-symbol PRBS at 50 Msym/s, and at tt compares the
model's EVM with its own transistor run of the same flip stream, at the symbol ends and
2 ns after each symbol's last flip (`evm_gap_pp`, the larger gap). The project rows
`model_r_max` and `model_r_min` hold r to 0.15 to 0.6 at every corner, and
`model_lock_range` holds the static lock range to at least 2%, the 1.2% budget for drift
and supply pushing over the largest r. The planted fault `weak_driver` gives the injection
driver's last stage a quarter of its width. It lowers the static lock range at tt from
6.04% to 4.80%, and at ss_cold the core no longer starts, so the divider locks over no
input range, the bench prints a lock range of zero and `model_lock_range` fails.

`make spectrum` draws one flip of each direction on the transistors against the model
(`build/plots/flip.png`) and the model's spectrum over a PRBS at 25 Msym/s for flip
spacings of 2.5, 5 and 10 ns (`build/plots/spectrum.png`), from the `model` run at tt
of a `make test` (or name another with `MODEL_RUN=`). The fitted figures (CI run of commit
f79c8fe) and both plots (CI run of commit bfb5d27, whose model figures are the same) are in
the datasheet.

## Sequencer

The sequencer (`rtl/wadrota_seq.sv`) keeps the output's phase index and, on each rising
clock edge, toggles `pol` and steps the index in the direction that `dir` sets until the
index equals the symbol's. Index k stands for the output phase k times 90 degrees, and
the symbols are Gray coded (00, 01, 11, 10 for indices 0 to 3). A symbol therefore costs
zero to three flips, one clock apart. While `en` is low the index is held at 0.

| Port | Direction | Description |
|---|---|---|
| `clk` | input | 200 MHz symbol clock. Flips are issued on its rising edges |
| `rst_n` | input | Asynchronous reset, active low. Clears the index and `pol` |
| `en` | input | Low holds the index at 0 and stops the flips |
| `dir` | input | 0 counts the index up, 1 counts it down, as the core's own `dir` turns the output |
| `sym[1:0]` | input | Gray-coded symbol, changed on falling clock edges |
| `pol` | output | Injection polarity for `wadrota_tx` |

`signoff sim signoff/wadrota.toml seq` compiles two Icarus testbenches from source in
its run folder and runs them. `rtl/wadrota_seq_tb.sv` drives the sequencer into the phase
model (`model/wadrota_adler.sv`) in both directions with every transition between the
four indices at 25 Msym/s (8 clocks a symbol) and at 50 Msym/s (4 clocks), and with new
symbols one and two clocks into a burst. It checks every clock edge against a reference
of the expected flips, and the model's phase at each symbol end against the symbol sent
(within 45 degrees of index times 90 degrees from the lock's own static phase), and
prints the mismatches as `failures`. `rtl/wadrota_seq_reset_tb.sv` applies reset with
the clock running and `en` low, high and rising on either side of the release, resets
again in the middle of a burst, and prints the count of unknown `pol` samples as
`x_outputs`. Both take about 5 seconds. The planted fault `seq_short_burst` holds every
burst at two flips and fails `sequencer_bench`.

The `evm` bench takes `pol` from this sequencer, co-simulated in ngspice by d_cosim and
Icarus Verilog. Its clock (rising on every symbol start), reset and symbol pins are
sources with 100 ps edges through 100 ohm, read with `en` and `dir` from the
transmitter's own pins by adc bridges, and `pol` leaves through a dac bridge with 100 ps
edges and two kit inverters. The d_cosim delay of 300 ps stands for the clock-to-output
time of a kit flip-flop. `pol` therefore crosses half the supply about 0.49 ns after each
scheduled flip time, where a flip stream would cross it after 0.05 ns, so the bench takes
its EVM 2 ns after each symbol's last flip at `pol`, not at the schedule. The XSPICE
bridges make ngspice take about 40% more time points.

The sequencer's timing and layout come from the kit's stock OpenROAD flow (`$FLOW_HOME`, platform sky130hd), which `flow/run.py` runs from the
RTL to the routed and filled layout. `flow/config.mk` sets the design, and
`flow/constraint.sdc` the timing. The flow repairs at the slow (ss, 100 C, 1.60 V) and the
fast (ff, -40 C, 1.95 V) Liberty with a 5% derate, early and late, on cells and nets. The
port delays count from the mean clock arrival at the registers, so `flow/post_cts.tcl`
reads the SDC again once the clock tree exists and only then repairs timing.

| Port | Timing |
|---|---|
| `clk` | 200 MHz, 0.2 ns setup and 0.05 ns hold uncertainty |
| `rst_n`, `en`, `dir` | 0.2 to 1.0 ns after the rising edge |
| `sym[1:0]` | 0.2 to 0.5 ns after the falling edge |
| `pol` | 0 to 1.0 ns output delay, 10 fF load |

The `flow` bench runs the script in its own run folder and prints the worst setup and
hold slack over both corners and `violations`. That count adds the detailed router's
DRC violations, the markers of the flow's KLayout DRC on the final GDS, antenna
violations on the final layout, and max slew, capacitance and fanout violations at both
corners. A failed stage or a missing or unread report line fails the bench. In the CI
run of commit 56fe1f2 the setup slack was 0.013 ns (slow corner, `sym` to the index
registers), the hold slack 0.302 ns (fast corner) and every count 0, and the run took
1.8 CPU-minutes with two threads. The setup margin is thin because the symbol has only
half a period after the falling edge. With `sym` allowed 1.0 ns after that edge the slack
was -0.446 ns, so the constraint allows 0.5 ns, taken as the clock-to-output time of a
falling-edge register in the symbol source at the slow corner. The symbol source must
meet it.

The `tx` run at `tt` and 27 C, which the power row reads, counts the sequencer's power
from a short run of its own at the same corner. `wadrota/logic.py` synthesizes the RTL
with Yosys onto sky130_fd_sc_hd at the typical Liberty (the low-power and probe cells
excluded) and writes a subcircuit of kit cells in the port order of the kit's SPICE
library, followed by the kit's own subcircuits of the cells used. That deck gives the
sequencer its own supply at the corner's `vdd`, a 200 MHz clock through 100 ohm with
100 ps edges, `rst_n` released at 1 ns, `en` at the transmitter's enable time, `dir` low,
`sym` held at 00 and `pol` into a kit inverter, and runs for 60 ns. The power is taken
over its last eight clock periods, and `tx` fails if `pol` moves. The sequencer idles on
symbol 00 in the transmit run, so its supply current does not depend on the core. It drew
10.08 uW at tt and 27 C (`signoff sim signoff/wadrota.toml tx --corner tt --at temp=27`
on commit 372dbec). The other corners, and tt at -40 and 105 C, leave it out.

## Core layout

`wadrota_core` and its bank are drawn by `layout/wadrota_core.py`, a klayout.db script.
The core is 43.7 x 136.0 um and symmetric about one vertical axis. The pair, the low-Vt
injection switch and the tail source sit in one p-tap ring, with the pair interdigitated
in couples and a dummy at each end of every row. `vss` arrives from the top on a 6 um
metal 5 feed with full via arrays down to the tail's source band, where the bias's
reference unit also sits. The two anti-parallel halves of the fixed MIM (11.5 x 5.0 um
each) sit above the ring. Below it each bank bit is a mirrored pair of MIM blocks, the
largest first, whose low-Vt switch and pull devices sit on the axis and whose park
strings run under the blocks. The direction offset and the mid-supply divider, with its
low-rail taps and MOS capacitor, are at the bottom. The tank leaves at the top on two
3 um metal 5 lines, and every other port is a metal 3 line on the axis, labelled at the
bottom edge.

![Drawn core](doc/core_layout.png)

`signoff run signoff/core.toml` checks DRC in KLayout and Magic, LVS in netgen and the
capacitance-only extraction, and holds the trim window on the extracted core: at 27 C and
1.8 V the mean free-running frequency of the two directions must lie above 2.4 GHz at
code 4 and below it at code 27. The margins are 5.66% at tt, 1.21% at ss and 4.06% at ff (CI
run of commit f79c8fe). On the schematic core, which has
no wiring at all, code 27 at ff lies 2.37% above 2.4 GHz, so there the schematic would trim
above code 27 (`signoff sim signoff/core.toml core --schematic --corner ff`, commit
350fbb4; listed in `signoff/pending`). A planted fault, a missing via in bit 2 of the
bank, is caught by LVS. The extraction carries no wire resistance, and Magic counts
metal 4 over a MIM's top plate as extra plate capacitance, so the extracted frequencies
read about 1.5% low. `layout/dc_paths.py`, `layout/bank_branches.py` and
`layout/balance.py` print the current density, resistance, gate resistance, bank branch
Q and tank balance of the drawing, which `doc/design_review.rst` records.

## Crossings

`make crossings` runs the shortest bench of each block (`step`, `bias`, `lobuf`,
`lopath`, `biasloop`) once at each crossing of the specification's ranges, outside CI,
through `crossings/crossings.toml`. That configuration includes `signoff/wadrota.toml`
and adds the crossings as corners: ss at 1.62 V and 105 C with high R and C, ff at 1.62 V
and 105 C with low and with high R and C, ss at 1.62 V and -40 C with low R and C, and ff
at 1.98 V and 105 C with high R and C. It also holds the injection gate to its budget
(edges of 70 ps or less, a swing of 90% of the supply or more) and ends non-zero when a
row misses. On commit af72280 every `bias`, `biasloop`, `lobuf` and `lopath` row was met
at every crossing, and the Vgs loop regulates at all five. `step_min` misses at the two
crossings with low R and C and 1.62 V, where `dir` 1 turns the wrong way on every other
flip, which `signoff/pending` lists. The results are in `doc/design_review.rst`.

## Noise estimate

The transients are noise-free, so `make noise` estimates the random output phase error
at the EVM samples from `.noise` runs of the LO path and the core, through
`noise/noise.toml` (outside CI, like the crossings). The estimate from `make noise` on
commit bf77837 is 0.028 to 0.049 degrees rms over the three corners, 0.085% of EVM at
most, and the bias's noise at the tail gate is its largest part. The method and figures
are in `doc/noise.rst`.

## Tools and packages

The project needs these tools on PATH: ngspice 45, Icarus Verilog 13 (`iverilog` and
`vvp`, built with the `libvvp` library that ngspice's d_cosim loads), Yosys (with its
built-in `read_slang`), OpenROAD, GNU make, Magic, netgen, KLayout, Python 3.11 and
`signoff`, the project's sign-off command. The stock OpenROAD flow is read from
`$FLOW_HOME`. The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. The SKY130 kit is read from
`$PDK_ROOT` (sky130A).

`.ci/run` installs the Python packages in `requirements.txt` with pip: numpy, scipy,
matplotlib, klayout (the layout script's database), pytest and spicelib (the raw-file
reader, GPL-3.0). No Debian package is needed beyond the tools above.

## CI run time

CI runs the pytest suite, draws and extracts the core and runs `signoff run` on
`signoff/core.toml` and `signoff/wadrota.toml`. It must finish within 120 minutes on a
2-core machine, and the architecture holds it to 150 CPU-minutes. The CI run of commit
f79c8fe on a fresh clone with an empty HOME, held to 2 cores with `taskset`, took 47.7
minutes and 79.6 CPU-minutes in all (4713 s user, 66 s system). On all 8 cores of this machine the same commit took 22.8
minutes and 103.5 CPU-minutes (6117 s user, 90 s system), with the same figures. The transmit
and model benches print their own CPU time (`cpu_min`, the bench and its ngspice runs).
The deck benches are one ngspice run each.

| Bench | Runs | CPU minutes each | CPU minutes in all |
|---|---|---|---|
| `tx` | 7 | 3.2 to 4.5 | 26.8 |
| `step` | 11 | 0.6 to 1.0 | 8.1 |
| `evm` | 3 | 4.4 to 6.5 | 16.7 |
| `model` | 3 | 1.7, 1.7 and 4.9 at tt | 8.4 |
| `model` under the planted weak driver | 3 | 2.0 to 3.4 | 8.5 |
| `flow` | 1 | 2.5 | 2.5 |
| pytest, layout, extraction, `core`, the other faults and the short benches | | | about 9 |

The same `tx` runs took 39.9 CPU-minutes in the CI run of commit bfb5d27 on this machine
(68.1 minutes and 108.4 CPU-minutes in all, also on 2 cores), so its speed varies by
about half from one run to the next. The previous landing attempt,
commit ebe8de6, took 430.8 CPU-minutes and did not finish within CI's 120 minutes. Four
changes brought it down, and `doc/failures.rst` gives each with its measurement: the
benches simulate the extracted core with its parallel fingers merged (53 devices in
place of 186), the bias's units are written with a multiplier, the start-up noise stops
at 40 ns, and mismatch samples take the nominal circuit's tank code, so they share its
search. `tx` also stops at 450 ns in place of 510 ns. In the weak-driver fault the flip
fit wandered for five CPU-minutes at tt and at ff_hot before it failed, so the fit now
stops after 60 evaluations, where the corners' fits take 6 to 19.

## Documents

- `doc/datasheet.rst`: the user guide and datasheet.
- `doc/design_review.rst`: the review table of failing cases, the review of the built
  specification (S1 to S8) with the device stress, DC paths, gate resistance, bank
  branches and tank balance, the tail current over temperature, the LO path edges and power, the detuning against the lock range, the
  time-step comparison and the crossings.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/noise.rst`: the output phase noise estimate for the datasheet, its method, figures
  and what it leaves out.
