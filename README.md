# JARIM

JARIM is an integer-N multiplying DLL in SKY130 that clocks the on-chip network of a switch die.
It multiplies a 100 MHz reference by N = 4 to 7 (400 to 700 MHz) from a 1.8 V supply (±5 %) over
−40 to 125 °C. A ring oscillator whose first stage is an edge-replacement multiplexer runs at N times
the reference, and once every reference cycle the reference edge replaces one ring edge, which
resets the ring's accumulated jitter. A StrongARM bang-bang detector compares the reference edge with
the ring edge it replaces and drives a digital integral path that trims the ring through a
current-steering DAC.

The static phase offset between the detector's decision point and the multiplexer's switching point
is removed by two-step hybrid calibration. Step one gates injection now and then and steps a signed
offset tuning word (OTW) on a pair of DTCs at the detector inputs until the offset is inside the
detector's linear region. Step two adds a digital bias (DBT) to the detector output. If OTW reaches
either end, the loop falls back to the same circuit with OTW at its preset, DBT at zero and no gating.

```
 REF ─► refbuf ─┬──────────────────────────────► INJ ┐
               │                                     │  ring_core
               └─► dtc (ref side) ─► pd CLK          ├─ mux ─► stage ─► stage ─► stage ─┬─► OUT ─► outbuf ─► CLKOUT (150 fF)
                                     pd DATA ◄─ dtc (osc side) ◄── OSC (last stage, mux ring input)
                                       │                 ▲ SEL   ▲ band[4:0]  ▲ ICTRL
                                       ▼                 │       │            │
                 jarim_ctrl (SystemVerilog, REF domain)  counter ◄─ OUT, OSC   dac ◄─ bias
                 sequencer · integral path · offset cal · lock detect
```

## Results

The figures come from `signoff sim signoff/jarim.toml BENCH --corner CORNER` runs, one bench and
corner at a time, on copies or clones of the tree at 6032ff0 (ring, detector) and 9e3f55b (model,
loop, fallback), on the schematic with estimated wire loads unless a row says model. The sign-off
run of the CI script gives the same rows in its `spec/table.md`. A blank figure is one that the
bench did not take, because its run did not settle (see below).

| Row (limit) | tt | slow | fast | Source |
|---|---|---|---|---|
| Lowest frequency (MHz), ≤ 380 | 173.4 | 147.4 | 219.1 | schematic, `ring` |
| Highest frequency (MHz), ≥ 735 | 1293.1 | 1115.5 | 1513.6 | schematic, `ring` |
| Band 0 at full code, ss, 1.71 V, −40 °C (MHz), ≥ 735 | | 829.9 | | schematic, `ring_top` |
| Band 31 at code 0, ff, 1.71 V, 125 °C (MHz), ≤ 380 | | | 321.5 | schematic, `ring_bottom` |
| Band overlap (%), ≥ 10 | 46.6 | 42.9 | 54.7 | schematic, `ring` |
| Least fine span (%) | 22.4 | 17.8 | 25.1 | schematic, `ring` |
| Select window open margin from SEL (ps), ≥ 0 | 369.9 | 319.3 | 417.5 | schematic, `ring` |
| Select window close margin (ps), ≥ 0 | 444.9 | 372.2 | 509.7 | schematic, `ring` |
| Untrimmed offset (ps), ≤ 45 (stretch) | 5.14 | 0.12 | 12.91 | schematic, `pdmux` |
| Untrimmed offset over 10 mismatch samples (ps) | 11.86 worst | 10.77 worst | 22.33 worst | schematic, `pdmux` |
| DTC-pair trim, weaker side (ps), ≥ 58.5 (stretch) | 151.1 | 126.5 | 158.4 | schematic, `pdmux` |
| DTC-pair trim over 10 mismatch samples (ps) | 138.7 least | 116.4 least | 144.5 least | schematic, `pdmux` |
| Random jitter, estimate (ps rms), ≤ 8 | 2.69 | 2.40 | 3.00 | model, `model` |
| Cold start, worst N (µs), ≤ 20 | 13.46 | 15.00 | 15.50 | model, `model` |
| Crossover (MHz), ≤ 2 | 0.60 | 0.49 | 0.63 | model, `model` |
| Detector timing noise from the budget (ps rms) | 1.68 | 1.78 | 1.76 | model, `loop` and `model` |
| Closed loop `locked`, ≥ 1 | 0 (pending) | | 1 | model and schematic, `loop` |
| Calibrated offset (ps), ≤ 10 | | | 1.79 | schematic, `loop` |
| Calibrated spur (dBc), ≤ −35 | | | −61.97 | schematic, `loop` |
| Power at 700 MHz (mW), ≤ 6 | | | 3.31 | schematic, `loop` (the row is set at tt) |
| Model against transistors on a 50 ps step (%), ≤ 20 | | | 19.09 | schematic and model, `loop` |
| Step one on transistors moves OTW toward balance, ≥ 1 | 1 | | 1 | schematic, `loop` |
| Logic bench failures, ≤ 0 | 62 (pending) | | | RTL, `logic` |

At fast the transistor loop settled in 24 cycles and met every loop row. At tt its lock run did
not settle and at slow, and in fallback at tt, the bias run found no detector balance: with this
bank the budget's detector noise fell to 1.7 to 1.8 ps, and the running ring drifts faster than
the integral path follows while the DAC's filtered bias settles (`doc/loop.rst`, design
failures). The logic bench's failures are lost output edges of the kept arm latch after each band
search (`doc/logic_bench.rst`). Those rows are listed in `signoff/pending`. Power of the blocks
near 700 MHz at tt: ring core 1.65 mW (`ring` bench above) and DAC 0.63 mW (plain ngspice run
of `benches/dac.sp` at tt, schematic, `doc/bias_dac_outbuf.rst`). The CI script prints its own
wall time and CPU minutes: the clean-clone run at 71e4315 ended SIGNOFF OPEN with the figures
above in 2048 s and 221.5 CPU minutes on 8 cores, over the 200 aimed at (`ci_time`).

A row marked pending is listed, with its reason, in `signoff/pending`, which CI prints.

## Lock

The `loop` bench runs the whole loop on transistors from the codes of the model's settling run at
the corner (band, DAC code, OTW, DBT), with the ring at rest. The model is fitted to the corner's
own block runs: a lean set of ring runs for the band law, the detector bench, and two injected
ring runs near the lock code. Every transistor run carries the noise budget's random timing error
at the detector as a seeded source at its DATA input.

The lock run is one interactive ngspice session, started once from the model's codes with no
search on the transistor deck. It goes on until a settle test by count has passed: over 16
reference cycles the detector's duty lies within 3/16 of the duty that DBT asks for (each half
within 3/8) and the code moves by less than 0.25 LSB, and the 10 cycles after that window pass
the same test over their own 10 cycles. Those 10 cycles are measured, and the reference then steps
50 ps late. A run whose window has not closed by trace cycle 105 prints `settled = 0` and no offset,
spur or power. `locked` is 1 when all of these hold:

- the model's settling run ended locked, the lock run settled and its measured cycles passed the
  settle test;
- over the 10 measured cycles every reference cycle holds exactly N output periods, the logic's
  lock flag stays asserted, and the replaced cycle's period error stays within 30 ps;
- after the late reference step the detector calls the ring early and the logic's integral
  accumulator moves two cycles later, the pipelined integral path's lag, by the step of an early
  call rather than that of the other sign (with DBT near its bound an early call moves the printed
  code by half a unit or less).

The replaced cycle is the output period that ends on the first output edge after a reference
edge, and its error is that period less the mean of the other N − 1 periods of the same reference
cycle. The offset, its standard error (`spo_stderr_ps`), the spur and the power are taken over the
10 measured cycles. Their
definitions are in `doc/measurements.rst`, and the sequence of the bench is in `doc/loop.rst`.

## Running it

The project needs `signoff`, the sign-off command installed on the machine, which judges every figure
against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off; a
last line of `SIGNOFF OPEN` means that everything that failed is on the pending list.

```sh
make loop CORNER=tt MODE=cal    # block benches, model and the closed loop on transistors at tt
make test                       # tests of the measurement code, the logic bench, the commands
```

| Command | Runs |
|---|---|
| `make loop CORNER= MODE=cal\|fallback` | Lean ring runs and the detector bench, the noise budget, a short injected run of the ring that fits the model near its band, the model's settling run, then the closed loop with every analog block as transistors and the logic through d_cosim and Verilator, started once from the codes the model reached, until it has settled |
| `make model CORNER=` | Lean ring runs and the detector bench, model fit, the noise budget beside an injected ring run, the settling run and the cold start at N = 4 to 7 through band search and both calibration steps, at the budget's detector noise |
| `make budget CORNER=` | The same bench as `make model`, which runs the noise budget (`model/budget.py`) before its model runs |
| `make crossings` | Each analog block's shortest bench at ss, 1.71 V, −40 °C; ff, 1.71 V, 125 °C; and with the passives crossed against the transistors, outside sign-off (`doc/corners.rst`) |
| `make layout` | Not built yet (ring core layout) |
| `make test` | Tests of the measurement code, the logic testbenches and the commands |
| `make signoff` | `signoff run signoff/jarim.toml`, every bench at every corner |

The `logic` bench of the sign-off run (`benches/logic.py`) is the self-checking logic testbench
with its loops closed around the model, and the Icarus reset test.

CORNER is `tt`, `slow` (ss, 1.71 V, 125 °C) or `fast` (ff, 1.89 V, −40 °C). `make all` builds the
OpenVAF model and the Verilator co-simulation library into `build/`. `.ci/run` installs what it
uses, builds everything, runs `signoff run` on each configuration in `signoff/` and the tests, and
prints the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | One subcircuit a file, and the top level `jarim_analog.spice` |
| `rtl/` | Control logic in SystemVerilog |
| `model/` | Verilog-A ring, detector and reference, model deck, fit, run script and noise budget |
| `benches/` | Block decks and the command benches `ring`, `pdmux`, `model`, `loop` and `logic` |
| `tb/` | Logic testbenches, the behavioural loop around the logic, and the d_cosim wrapper |
| `meas/` | Closed-loop measurements |
| `signoff/` | Locked limits copy, `jarim.toml`, `pending` |
| `doc/` | Design notes, design review table, design failures, plots |
| `tests/` | Tests run by `make test` |

## Tools

ngspice 45 with XSPICE d_cosim, OpenVAF, Verilator and Icarus Verilog, Yosys, the SKY130 PDK under
`$PDK_ROOT`, Python 3 with NumPy, Matplotlib and pytest, and `signoff`.
