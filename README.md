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

The figures are on the schematic with estimated wire loads unless a row says model. Ring, ring
top and bottom, detector at tt and slow, and the mismatch samples come from the sign-off run of a
clean-clone CI run at b1b8593, stopped before its end. The ring and detector at fast come from
`signoff sim signoff/jarim.toml ring --corner fast` and the `loop` bench's own detector run at fast,
and the loop figures from `signoff sim signoff/jarim.toml loop` at each corner, on clones of
aefcaf8. The model figures come from `signoff sim signoff/jarim.toml model` at each corner on clones
of 841cdac, which differs from aefcaf8 only in the settle mask of step one (doc/logic.rst, Offset
calibration). The sign-off run
of the CI script gives the same rows in its `spec/table.md`.

| Row (limit) | tt | slow | fast | Source |
|---|---|---|---|---|
| Lowest frequency (MHz), ≤ 380 | 173.5 | 147.0 | 219.0 | schematic, `ring` |
| Highest frequency (MHz), ≥ 735 | 1292.9 | 1115.4 | 1513.7 | schematic, `ring` |
| Band 0 at full code, ss, 1.71 V, −40 °C (MHz), ≥ 735 | | 829.8 | | schematic, `ring_top` |
| Band 31 at code 0, ff, 1.71 V, 125 °C (MHz), ≤ 380 | | | 321.4 | schematic, `ring_bottom` |
| Band overlap (%), ≥ 10 | 46.6 | 42.9 | 54.6 | schematic, `ring` |
| Least fine span (%) | 22.4 | 17.8 | 25.2 | schematic, `ring` |
| Select window open margin from SEL (ps), ≥ 0 | 364.6 | 316.5 | 419.0 | schematic, `ring` |
| Select window close margin (ps), ≥ 0 | 444.3 | 371.8 | 510.8 | schematic, `ring` |
| Reference after ARM (ps), ≥ 50 | 222.9 | 110.9 | 311.2 | schematic, `ring` |
| Lost OUT edges in the window runs, ≤ 0 | 2 (pending) | 3 (pending) | 2 (pending) | schematic, `ring` |
| Untrimmed offset, detector bench alone (ps), ≤ 45 (stretch) | 7.41 | 0.21 | 13.34 | schematic, `pdmux` |
| Replaced-cycle error at which the loop on transistors balances at OTW 0 and DBT 0 (ps) | 11.12 | 6.82 | 13.14 | schematic, `loop` (local fit) |
| Untrimmed offset over 10 mismatch samples (ps) | 17.28 worst | | | schematic, `pdmux` |
| DTC-pair trim, weaker side (ps), ≥ 58.5 (stretch) | 156.4 | 130.9 | 164.0 | schematic, `pdmux` |
| DTC-pair trim over 10 mismatch samples (ps) | 150.0 least | | | schematic, `pdmux` |
| Random jitter, estimate (ps rms), ≤ 8 | 2.69 | 2.40 | 3.02 | model, `model` |
| Cold start from the supply ramp, worst N (µs), ≤ 20 | 16.36 | 16.16 | 15.76 | model, `model` |
| Slowest of 250 seeded cold starts at each N (µs), ≤ 20 | 17.87 | 19.23 | 18.81 | model (RTL around the behavioural loop), `model` |
| Crossover (MHz), ≤ 2 | 0.60 | 0.48 | 0.63 | model, `model` |
| Detector timing noise from the budget (ps rms) | 1.68 | 1.81 | 1.79 | model, `loop` |
| Closed loop `locked`, ≥ 1 | 1 | 1 | 1 | model and schematic, `loop` |
| Calibrated offset (ps), ≤ 10 | 4.37 ± 0.45 | 1.85 ± 0.15 | 0.72 ± 0.43 | schematic, `loop` |
| Calibrated spur (dBc), ≤ −35 | −51.27 | −59.17 | −51.60 | schematic, `loop` |
| Power at 700 MHz (mW), ≤ 6 | 3.01 | 2.79 | 3.36 | schematic, `loop` (the row is set at tt) |
| Model against transistors on a 50 ps step (%), ≤ 20 | 7.61 | 3.29 | 15.29 | schematic and model, `loop` |
| Step one on transistors moves OTW toward balance, ≥ 1 | 1 | 1 | 1 | schematic, `loop` |
| Logic bench failures, ≤ 0 | 79 (pending) | | | RTL, `logic` |
| Logic bench calibration failures, ≤ 0 | 0 | | | RTL, `logic` |

The detector bench's untrimmed offset is the replaced-cycle error at which the detector and multiplexer balance on that bench alone. The loop on transistors balances elsewhere: the next row is `transistor_balance_error_ps` of the `loop` bench's local fit, from `signoff sim signoff/jarim.toml loop` at each corner on clones of aefcaf8 (injected runs with the logic held, which no RTL change moves), 3.13 ps above the model built on the detector bench's figures at tt, 6.54 ps above it at slow and 1.05 ps below it at fast (`detector_balance_gap_ps`). Step one aims for the loop's balance, and the model bench fits its model to it.

The offsets are given with their standard error over the 10 measured cycles. A second start at
fast, 0.25 LSB above the model's code, gave the same verdicts as the first on clones of c035578, with
the earlier step one (2.58 ± 0.24 ps against 2.40 ± 0.13 ps). The lost edges
come from the kept arm latch, which holds OUT until the next reference edge when a window opens
with the reference already high, and the logic bench's failures are mostly those edges after each
band search (`doc/logic_bench.rst`). Power of the blocks near 700 MHz at tt: ring core 1.65 mW
(`ring` bench above) and DAC 0.63 mW (plain ngspice run of `benches/dac.sp` at tt, schematic,
`doc/bias_dac_outbuf.rst`). The CI script prints its own wall time and CPU minutes. The clean-clone runs at ac1dc73 and 0dbe90b took
3082 and 3099 s and 346.0 and 347.2 CPU minutes on 8 cores and ended SIGNOFF OPEN, over the 30 minutes
that the specification's CI check aims at (`ci_time` in `signoff/pending`). The sign-off values of the
run at 0dbe90b repeat every model and loop figure of the table above.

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
10 measured cycles. Their definitions are in `doc/measurements.rst`, and the sequence of the bench is in `doc/loop.rst`.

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
| `make model CORNER=` | Lean ring runs and the detector bench, model fit, the noise budget beside the `loop` bench's local fit (a free-running probe and two injected ring runs near the lock code), the settling run and the cold start at N = 4 to 7 through band search and both calibration steps at the budget's detector noise, then 250 seeded cold starts at each N of the RTL around the behavioural loop in Icarus (`tb/cold_starts.sv`) |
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
