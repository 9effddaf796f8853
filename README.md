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

Figures come from `signoff run` in the CI script on a clean clone at commit a831a52 (the
clean-clone run), on the schematic with estimated wire loads unless a row says model. Its
`spec/table.md` holds every figure with its corner.

| Row (limit) | tt | slow | fast | Source |
|---|---|---|---|---|
| Lowest frequency, ≤ 380 MHz | 179.3 | 149.7 | 232.1 | schematic, `ring` |
| Highest frequency, ≥ 735 MHz | 1089.3 | 991.1 | 1233.2 | schematic, `ring` |
| Band overlap, ≥ 10 % | 58.7 | 47.2 | 68.0 | schematic, `ring` |
| Select window open margin (ps), ≥ 0 | 349.6 | 331.0 | 370.4 | schematic, `ring` |
| Select window close margin (ps), ≥ 0 | 459.9 | 382.3 | 526.3 | schematic, `ring` |
| Untrimmed offset (ps), ≤ 45 (stretch) | −3.47 | −3.17 | −2.95 | schematic, `pdmux` |
| Untrimmed offset over 10 mismatch samples at tt (ps) | 14.3 worst | | | schematic, `pdmux` |
| DTC-pair trim, weaker side (ps) | 140.8 | 109.8 | 151.7 | schematic, `pdmux` |
| DTC-pair trim over 10 mismatch samples at tt (ps) | 122.3 least | | | schematic, `pdmux` |
| Trim over worst offset, ≥ 1.3 | 7.7 | | | schematic, `pdmux` |
| Calibrated offset in the model (ps) | 0.33 | 0.17 | 0.26 | model, `loop` (settling run) |
| Closed loop `locked`, ≥ 1 | 1 (full form) | 1 (two runs) | 1 (two runs) | schematic and model, `loop` |
| Calibrated offset (ps), ≤ 10 | 5.90 | 1.42 | 6.30 | schematic, `loop` |
| Calibrated spur (dBc), ≤ −35 | −39.9 | −39.8 | −31.8 (pending) | schematic, `loop` |
| Power at 700 MHz (mW), ≤ 6 | 2.26 | | | schematic, `loop` |
| Model against transistors on a 50 ps step (%), ≤ 20 | 13.6 | 16.8 | 31.5 (pending) | schematic and model, `loop` |
| Fallback offset (ps), ≤ 45 (stretch) | 0.90 | 1.06 | 3.00 | schematic, `fallback` |
| Fallback spur (dBc), ≤ −30 (stretch) | −47.4 | −38.4 | −31.1 | schematic, `fallback` |
| Random jitter, cold start, crossover | not built | not built | not built | model |

The closed loop at tt is the full form (100 lock cycles on transistors, `doc/loop_lock_tt.png`
from the clean-clone run); slow and fast use the
specification's two runs (the model's settling run and 10 cycles on transistors started in lock),
as the `Lock` section says. The offsets above are the mean replaced-cycle error over the measured
cycles; the fallback rows hold OTW at its preset and DBT at zero.
Power of the blocks near 700 MHz from the block benches at tt: ring core 0.71 mW, output buffer
into 150 fF 0.65 mW, counter 0.15 mW, DAC and bias 0.58 mW (schematic, block decks named in the
design notes).

A row marked pending is listed, with its reason, in `signoff/pending`, which CI prints.

## Lock

The `locked` figure comes from one closed-loop run on transistors that starts from the codes of the
model's settling run (band, DAC code, OTW, DBT) with the ring at rest, so the first reference edge
lands at an arbitrary ring phase. No search on the transistor deck chooses the start. The run
carries the detector's own input noise as a seeded random source sized from `.noise` of the
detector at its bias. It is 1 when all of these hold:

- the settle test passes by reference cycle 40: 16 reference cycles in which the detector calls
  both ways, its share of "ring early" calls lies within 3/16 of the share that balances DBT, and
  the trend of the integral accumulator is within 1/4 LSB;
- over the 20 reference cycles after that, every reference cycle holds exactly N output periods,
  the logic's lock flag stays asserted, and the replaced cycle's period error stays within 30 ps;
- after the reference then steps 50 ps late, the detector calls the ring early and the logic
  lowers its integral accumulator.

The replaced cycle is the output period that ends on the first output edge after a reference
edge, and its error is that period less the mean of the other N − 1 periods of the same reference
cycle. The measured window is 20 cycles, not the 100 of the first closed loop, because each
transistor cycle costs about 25 CPU seconds. The offset, the spur and the power are taken over the
same window, and only from a run that has passed the settle test. Their definitions are in
`doc/measurements.rst`, and the sequence of the bench is in `doc/loop.rst`.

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
| `make loop CORNER= MODE=cal\|fallback` | Ring and detector benches, a short injected run of the ring that fits the model near its band, the model's settling run, then the closed loop with every analog block as transistors and the logic through d_cosim and Verilator, from the codes the model reached |
| `make model CORNER=` | Ring and detector benches, an injected ring run, model fit, the settling run, the cold start at N = 4 to 7 through band search and both calibration steps, and the noise budget |
| `make budget CORNER=` | The same bench as `make model`, whose last step is the noise budget (`model/budget.py`) |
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
