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
                pol                     [bias] <-- en
```

| Block | File | Contents |
|---|---|---|
| `wadrota_core` | `cells/wadrota_core.spice` | NMOS cross-coupled pair, tail source, nfet_01v8_lvt injection switch, bank instance |
| `wadrota_bank` | `cells/wadrota_bank.spice` | Fixed MIM, 5-bit binary-weighted cap_mim_m3_1 bank, direction offset capacitor |
| `wadrota_lobuf` | `cells/wadrota_lobuf.spice` | AC-coupled inverter self-biased by res_high_po, one inverter, enable |
| `wadrota_sel` | `cells/wadrota_sel.spice` | Two transmission gates, select logic, six-stage injection driver |
| `wadrota_bias` | `cells/wadrota_bias.spice` | Weak-inversion constant-gm reference, Vgs-over-resistor branch, start-up, boost |
| `wadrota_xfmr` | `cells/wadrota_xfmr.spice` | Lumped transformer, 8 nH centre-tapped primary, 1 nH secondary, k = 0.7, Q = 12 |
| `wadrota_tx` | `cells/wadrota_tx.spice` | Top level, instances only |
| `wadrota_wireload` | `cells/wireload.spice` | Estimated wire loads |

## Results

Every figure below is from the schematic (no layout is drawn yet), made by
`signoff run signoff/wadrota.toml` in CI. Each row lists the worst case over its corners:
`tt` (1.8 V, 27 C), `ss_cold` (ss, 1.62 V, -40 C, high R and C) and `ff_hot` (ff, 1.98 V,
105 C, low R and C), with the output-power, efficiency and lock rows taken at -40 and
105 C of each corner and the step rows also over eight fixed-seed mismatch samples at tt.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Output power into 50 ohm | at least -3 dBm | -4.87 dBm | ss_cold at 105 C | missed, pending |
| Core efficiency | at least 12% | 8.42% | ss_cold at 105 C | missed, pending |
| Output power at typical (stretch) | at least 0 dBm | 0.72 dBm | tt | met |
| Total supply power at typical | at most 15 mW | 11.05 mW | tt | met |
| Lock after enable | at most 100 ns | 31.7 ns | ss_cold at 105 C | met |
| Phase drift over 400 ns | at most 5 deg | 2.91 deg | ss_cold at 105 C | met |
| Cycle slips over 400 ns | 0 | 0 | all | met |
| Smallest phase step | at least 80 deg | 89.86 deg | ss_cold | met |
| Largest phase step | at most 100 deg | 90.14 deg | ss_cold | met |
| Smallest step, mismatch | at least 80 deg | 88.63 deg | tt sample 5 | met |
| Largest step, mismatch | at most 100 deg | 91.36 deg | tt sample 5 | met |
| EVM at 25 Msym/s | at most 10% | 0.040% | ss_cold | met |
| Symbol errors, typical | 0 | 0 | tt | met |
| Symbol errors, every corner | 0 | 0 | all | met |
| Bias start-up | at most 50 ns | 18.5 ns | ss_cold | met |
| LO buffer phase margin | at least 45 deg | 84.8 deg | ss_cold | met |
| Model against transistor EVM | at most 2 pp | | | not built, pending |
| Model EVM over PRBS (stretch) | at most 8% | | | not built |
| Sequencer bench and reset | 0 | | | not built, pending |
| Sequencer flow slack and violations | | | | not built, pending |

Output power at tt is +0.72 dBm with 18% core efficiency, and the total supply power is
11.05 mW, of which the core takes about 6.6 mW (0.1 mW over its 6.5 mW budget), the LO
path about 4 mW and the bias 0.15 mW. The tank code
found at 27 C is 15 at tt, 8 at ss_cold and 23 at ff_hot. The output-power and efficiency
misses at ss, 1.62 V, 105 C and every part not built yet are listed in `signoff/pending`,
which CI prints.

## Using it

You build nothing before simulating: the cells are SPICE and the benches run them.

```
make sim     # typical transmit and EVM runs, figures printed, plots in build/plots
make test    # what CI runs: the pytest suite, then signoff run signoff/wadrota.toml
```

`make sim` writes `build/plots/constellation.png` and `build/plots/phase.png`. The copies
under `doc/` were made by `python3 -m wadrota.plots` from the records of the `evm` run at
tt in a `signoff run signoff/wadrota.toml` whose figures equal the table above.

The transmit benches (`tx`, `step` and `evm`) are Python commands. Each first searches the
tank code at 27 C and the nominal 1.8 V on a core-only deck (core, transformer, bias and
load, with `inj` held high through a kit inverter and the LO off), then runs each
direction as its own enable-and-lock run at the corner and prints the worse figure of
the two. Start-up comes from a seeded trrandom current beside the 50 ohm load, sized to
its thermal noise. The measurement code is the `wadrota` package.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd` | supply | 1.62 to 1.98 V for buffers, selector, driver, bias and bank |
| `vddpa` | supply | Same range, centre tap of the transformer primary |
| `vss` | ground | |
| `lo_p`, `lo_n` | input | 4.8 GHz differential LO, 0.3 V peak per side open circuit, 50 ohm source |
| `en` | input | Enable. Low turns the bias, core, buffers and driver off |
| `dir` | input | 0 advances the output 90 degrees per flip, 1 lags. Change only while `en` is low |
| `tune4`..`tune0` | input | Tank code. Change only while `en` is low |
| `pol` | input | Injection polarity. Each toggle is one flip |
| `rf_p`, `rf_n` | output | Transformer secondary, into 50 ohm |

## Tools and packages

The project needs these tools on PATH: ngspice 45, GNU make, Python 3.11 and `signoff`,
the project's sign-off command. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. The SKY130 kit is read from `$PDK_ROOT` (sky130A).

`.ci/run` installs the Python packages in `requirements.txt` with pip: numpy, scipy,
matplotlib, pytest and spicelib (the raw-file reader, GPL-3.0). No Debian package is
needed beyond the tools above.

## CI run time

CI runs the pytest suite and `signoff run signoff/wadrota.toml`, which simulates 27 bench
runs and the planted bias fault. The minutes of each run, from one CI run on 8 cores:

| Bench | Runs | Minutes each | Minutes in all |
|---|---|---|---|
| `tx` | 7 | 9.7 to 11.9 | 72.8 |
| `step` | 11 | 3.4 to 5.1 | 47.0 |
| `evm` | 3 | 6.5 to 7.1 | 20.3 |
| `bias` | 3 | 0.1 | 0.2 |
| `lobuf` | 3 | 0.2 | 0.6 |

That run took 21.6 minutes from a fresh clone with an empty HOME, 140 CPU-minutes in all.
The minutes of each run are its wall time with eight runs sharing the machine, which is
close to its CPU time because ngspice runs on one thread.

## Documents

- `doc/design_review.rst`: the review table of failing cases, with the tail current over
  temperature and the LO path edges and power.
- `doc/failures.rst`: design failures met, with cause and fix.
