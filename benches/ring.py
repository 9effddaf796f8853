import argparse
import os
import re
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from side_by_side import run_sessions  # noqa: E402

BANDS = range(32)
CODES = (0, 1023)
NDIV = 7
TARGET_MHZ = 735.0
THRESHOLD = 0.5  # of VDD
SETTLE_CYCLES = 3
SETTLING_LONGEST = 3.0  # a run still moving is repeated once, three times as long
STEPS_PER_CYCLE = 52
MIN_STEPS_PER_CYCLE = 50
WINDOW_REF_CYCLES = 4
EQUIVALENT_TOLERANCE = 5e-3  # 2.5 points of overlap at 20 % fine span
AC_FREQUENCY = 1e9
FIRST_PERIOD = 0.6e-9
EDGE = 80e-12
RESET = 0.3e-9

# Input load of the osc-side DTC, which this bench does not instantiate: the charge that
# its IN takes over a full swing at tt, divided by VDD.
DTC_INPUT_LOAD = "5.3f"

BLOCKS = ("counter", "dac", "bias", "outbuf")


# MEASUREMENT

def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("waveform needs two equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise ValueError("waveform holds non-finite samples")
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def frequency(time, value, level, cycles=NDIV, skip=SETTLE_CYCLES, tolerance=1e-2):
    """Frequency over `cycles` periods after `skip` start-up periods.

    `cycles` is one counter period, because the counter loads the ring a little
    differently in each of its states. The run counts as settled when the last period
    and the one a counter period before it agree within `tolerance`.
    """
    if skip < 1 or cycles < 2:
        raise ValueError("need one start-up period and two measured periods or more")
    edges = crossings(time, value, level, rising=True)
    need = skip + cycles + 1
    if edges.size < need:
        raise ValueError(f"only {edges.size} rising edges, need {need}")
    periods = np.diff(edges[:need])
    last, before = periods[-1], periods[-1 - cycles]
    if abs(last - before) > tolerance * last:
        raise ValueError(f"period still moving ({before:.4e} s then {last:.4e} s)")
    start, stop = edges[skip], edges[need - 1]
    return cycles / (stop - start), start, stop


def average(time, value, start, stop):
    """Time average of value between start and stop (trapezoid rule)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise ValueError("averaging interval outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return np.trapezoid(np.interp(grid, time, value), grid) / (stop - start)


def overlap_pct(table):
    """Least overlap of adjacent bands as a share of the narrower band, in %.

    table maps band to (f at code 0, f at code 1023). A gap gives a negative figure.
    """
    bands = sorted(table)
    if len(bands) < 2:
        raise ValueError("overlap needs two or more bands")
    worst = None
    for low, high in zip(bands[:-1], bands[1:]):
        a_lo, a_hi = sorted(table[low])
        b_lo, b_hi = sorted(table[high])
        width = min(a_hi - a_lo, b_hi - b_lo)
        if width <= 0:
            raise ValueError(f"band {low} or {high} has no fine span")
        share = 100.0 * (min(a_hi, b_hi) - max(a_lo, b_lo)) / width
        worst = share if worst is None else min(worst, share)
    return worst


def window_margins(time, inj, sel, osc, out, level):
    """Select-window margins of the last complete window, in seconds.

    open = reference rise minus SEL rise, close = the OSC fall that follows the replaced
    edge minus SEL fall. Either is negative when the window comes late. A window counts
    only if it passes one OUT rise and the reference is high at that edge.
    """
    sel_rise = crossings(time, sel, level, True)
    sel_fall = crossings(time, sel, level, False)
    inj_rise = crossings(time, inj, level, True)
    inj_fall = crossings(time, inj, level, False)
    osc_fall = crossings(time, osc, level, False)
    out_rise = crossings(time, out, level, True)
    for start in sel_rise[::-1]:
        stops = sel_fall[sel_fall > start]
        if stops.size == 0:
            continue
        stop = stops[0]
        replaced = out_rise[(out_rise > start) & (out_rise <= stop)]
        if replaced.size != 1:
            continue
        edge = replaced[0]
        refs = inj_rise[inj_rise <= edge]
        ends = inj_fall[inj_fall <= edge]
        after = osc_fall[osc_fall > edge]
        if refs.size == 0 or (ends.size and ends[-1] > refs[-1]) or after.size == 0:
            continue
        return refs[-1] - start, after[0] - stop
    raise ValueError("no complete injected window found")


# DECKS

def present_blocks(netlist):
    found = set()
    for name in BLOCKS:
        if re.search(rf"^\s*\.subckt\s+{name}\s", netlist, re.IGNORECASE | re.MULTILINE):
            found.add(name)
    return found


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def driver(name, node, vdd, level=0):
    return [f"V{name} {name}_src 0 {vdd * level}",
            f"Xdrv_{name} {name}_src 0 0 vddl vddl {node} sky130_fd_sc_hd__buf_2"]


def deck_body(blocks, vdd, band, code, gate, inj_period=None, dac_current=None):
    """Ring core with its real neighbours, or stand-ins for blocks not yet written.

    With dac_current, (ampere, farad), a sink of that current beside that capacitance
    stands for the DAC and bias.
    """
    lines = [f"Vring vddr 0 {vdd}", f"Vana vdda 0 {vdd}", f"Vlogic vddl 0 {vdd}"]

    # DRIVERS
    for k, level in enumerate(bits(band, 5)):
        lines += driver(f"b{k}", f"B{k}", vdd, level)
    if inj_period is None:
        lines += driver("inj", "INJ", vdd, 0)
    else:
        high = inj_period / 2 - EDGE
        lines += [f"Vinj inj_src 0 pulse(0 {vdd} {inj_period / 2} {EDGE} {EDGE} {high} {inj_period})",
                  "Xdrv_inj inj_src 0 0 vddl vddl INJ sky130_fd_sc_hd__buf_2"]

    # RING
    lines.append("Xring vddr 0 INJ SEL B0 B1 B2 B3 B4 ICTRL OSC OUT ring_core")
    lines.append(f"Cdtc OSC 0 {DTC_INPUT_LOAD}")
    lines.append("Cw_ictrl ICTRL 0 5f")

    # FINE TUNING
    if dac_current is not None:
        current, capacitance = dac_current
        lines += [f"Idac ICTRL 0 {current}", f"Cdac ICTRL 0 {capacitance}"]
    elif "dac" in blocks:
        for k, level in enumerate(bits(code, 10)):
            lines += driver(f"d{k}", f"D{k}", vdd, level)
        lines += ["Vsense ICTRL ICTRL_DAC 0",
                  "Xdac vdda 0 NBIAS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 ICTRL_DAC dac"]
        if "bias" in blocks:
            lines.append("Xbias vdda 0 NBIAS PBIAS bias")
        else:
            lines += ["Ibias vdda NBIAS 20u",
                      "XMbias NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 "
                      "ad=1.16 as=1.16 pd=8.58 ps=8.58"]
    else:
        lines.append(f"Idac ICTRL 0 {nominal_current(code)}")

    # COUNTER
    if "counter" in blocks:
        for k, level in enumerate(bits(NDIV, 3)):
            lines += driver(f"n{k}", f"N{k}", vdd, level)
        lines += driver("gate", "GATE", vdd, gate)
        # Reset at the start clears SEL, which the counter's keeper can otherwise hold
        # high from the operating point while OUT waits for a reference that never comes.
        lines += [f"Vrstb rstb_src 0 pwl(0 0 {RESET} 0 {RESET + EDGE} {vdd})",
                  "Xdrv_rstb rstb_src 0 0 vddl vddl RSTB sky130_fd_sc_hd__buf_2",
                  "Xcounter vdda 0 OUT OSC RSTB N0 N1 N2 GATE SEL TC counter",
                  "Xtc TC 0 0 vddl vddl TCL sky130_fd_sc_hd__buf_2",
                  "Cw_sel SEL 0 3f", "Cw_tc TC 0 3f"]
    else:
        lines += driver("sel", "SEL", vdd, 0)
        lines += ["Cclk OUT 0 5f", "Ccnt_osc OSC 0 1.5f"]

    # OUTPUT BUFFER
    if "outbuf" in blocks:
        lines += ["Xoutbuf vdda 0 OUT CLKOUT outbuf", "Cspine CLKOUT 0 150f"]
    else:
        lines.append("Coutbuf OUT 0 4f")
    return lines


def nominal_current(code):
    return 160e-6 + code / 1023 * 80e-6


def dac_deck(blocks, vdd):
    """The real DAC and bias into the ring core at both codes.

    A second DAC and bias, held at the same ICTRL voltage, give the DAC's output
    capacitance at the ring's frequency, which the current-source equivalent keeps.
    """
    lines = ["* dac into ring", ".include header.spice", ".include cells.spice"]
    lines += deck_body(blocks, vdd, 0, 0, gate=1)
    lines += ["Vhold ICTRL_HOLD 0 1.1 ac 1",
              "Xdac_copy vdda 0 NBIAS_COPY D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 ICTRL_HOLD dac"]
    if "bias" in blocks:
        lines.append("Xbias_copy vdda 0 NBIAS_COPY PBIAS_COPY bias")
    else:
        lines += ["Ibias_copy vdda NBIAS_COPY 20u",
                  "XMbias_copy NBIAS_COPY NBIAS_COPY 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 "
                  "ad=1.16 as=1.16 pd=8.58 ps=8.58"]
    lines += [".control"]
    for code in CODES:
        for k, level in enumerate(bits(code, 10)):
            lines.append(f"alter Vd{k} dc={vdd * level}")
        lines += ["op", f"echo idac_{code} = $&i(Vsense)", f"echo vctrl_{code} = $&v(ICTRL)",
                  "let hold = v(ICTRL)", "alter Vhold dc = $&hold",
                  f"ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}",
                  f"let cdac = -imag(i(Vhold)) / (2 * pi * {AC_FREQUENCY})",
                  f"echo cdac_{code} = $&cdac"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_deck(blocks, vdd, runs, currents=None, prefix="run"):
    """One ngspice session with one transient for each run.

    runs holds (band, code, shortest, longest, period): period is the expected period,
    or None to take the previous run's, and shortest and longest bound the real period
    relative to it, so that every run gets enough cycles and steps. With currents
    (code to ampere and farad) the DAC's equivalent stands for the DAC and bias.
    """
    real_dac = currents is None and "dac" in blocks
    lines = ["* ring tuning sweep", ".include header.spice", ".include cells.spice",
             ".options method=trap"]
    equivalent = currents[runs[0][1]] if currents else None
    lines += deck_body(blocks, vdd, 0, runs[0][1], gate=1, dac_current=equivalent)
    lines += [".ic v(OSC)=0", ".control", "set wr_singlescale", f"let per = {FIRST_PERIOD}"]
    cycles = SETTLE_CYCLES + NDIV + 1
    for index, (band, code, shortest, longest, period) in enumerate(runs):
        for k, level in enumerate(bits(band, 5)):
            lines.append(f"alter Vb{k} dc={vdd * level}")
        if real_dac:
            for k, level in enumerate(bits(code, 10)):
                lines.append(f"alter Vd{k} dc={vdd * level}")
        elif currents:
            lines += [f"alter Idac dc={currents[code][0]}",
                      f"alter Cdac capacitance={currents[code][1]}"]
        else:
            lines.append(f"alter Idac dc={nominal_current(code)}")
        if period is not None:
            lines.append(f"let per = {period}")
        lines += [f"let tstop = 0.5e-9 + {cycles} * per * {longest}",
                  f"let tstep = per * {shortest} / {STEPS_PER_CYCLE}",
                  "tran $&tstep $&tstop 0 $&tstep",
                  f"wrdata {prefix}{index:02d}.txt v(OUT) i(Vring)",
                  f"meas tran ta when v(OUT)={vdd * THRESHOLD} rise=3",
                  f"meas tran tb when v(OUT)={vdd * THRESHOLD} rise=6",
                  "let per = (tb - ta) / 3"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def window_deck(blocks, vdd, band, code, f_ring):
    """Injected run at N = 7 with the reference at the ring's own frequency / N."""
    period = NDIV / f_ring
    stop = RESET + WINDOW_REF_CYCLES * period
    step = 1 / f_ring / STEPS_PER_CYCLE
    lines = ["* ring select window", ".include header.spice", ".include cells.spice",
             ".options method=trap"]
    lines += deck_body(blocks, vdd, band, code, gate=0, inj_period=period)
    lines += [".ic v(OSC)=0", ".control", "set wr_singlescale",
              f"tran {step} {stop} 0 {step}",
              "wrdata window.txt v(INJ) v(SEL) v(OSC) v(OUT)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mux_deck(blocks, vdd):
    """Both multiplexer paths, each driven by a buf_2 and loaded like OUT in the ring.

    The next stage runs with its starve devices fully on, which leaves its input load.
    """
    lines = ["* multiplexer paths", ".include header.spice", ".include cells.spice",
             ".options method=trap", f"Vana vdda 0 {vdd}", f"Vlogic vddl 0 {vdd}",
             f"Vsrc src 0 pulse(0 {vdd} 0.5n {EDGE} {EDGE} 1.5n 3.2n)", "Vlow low 0 0"]
    for path, select in (("inj", 1), ("osc", 0)):
        driven, held = ("INJ", "OSC") if path == "inj" else ("OSC", "INJ")
        lines += [f"Vsel_{path} sel_{path} 0 {select * vdd}",
                  f"Xsel_{path} sel_{path} 0 0 vddl vddl SEL_{path} sky130_fd_sc_hd__buf_2",
                  f"Xin_{path} src 0 0 vddl vddl {driven}_{path} sky130_fd_sc_hd__buf_2",
                  f"Xheld_{path} low 0 0 vddl vddl {held}_{path} sky130_fd_sc_hd__buf_2",
                  f"Xmux_{path} vdda 0 INJ_{path} SEL_{path} OSC_{path} OUT_{path} ring_core_mux",
                  f"Xnext_{path} vdda 0 OUT_{path} 0 vdda 0 0 0 0 0 S1_{path} ring_core_stage",
                  f"Cw_out_{path} OUT_{path} 0 3f"]
        if "counter" in blocks:
            lines.append(f"Xcounter_{path} vdda 0 OUT_{path} low low low low low low "
                         f"SEL_LOAD_{path} TC_{path} counter")
        else:
            lines.append(f"Cclk_{path} OUT_{path} 0 5f")
        if "outbuf" in blocks:
            lines += [f"Xoutbuf_{path} vdda 0 OUT_{path} CLKOUT_{path} outbuf",
                      f"Cspine_{path} CLKOUT_{path} 0 150f"]
        else:
            lines.append(f"Coutbuf_{path} OUT_{path} 0 4f")
    half = THRESHOLD * vdd
    lines += [".control", "tran 2p 3n"]
    for path in ("inj", "osc"):
        node = path.upper()
        lines += [f"meas tran rise_{path} trig v({node}_{path}) val={half} rise=1 "
                  f"targ v(OUT_{path}) val={half} rise=1",
                  f"meas tran fall_{path} trig v({node}_{path}) val={half} fall=1 "
                  f"targ v(OUT_{path}) val={half} fall=1",
                  f"echo mux_{path}_rise = $&rise_{path}",
                  f"echo mux_{path}_fall = $&fall_{path}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice_all(folder, decks, log):
    """Runs each (name, text) deck side by side; returns the outputs in order.

    Each output also goes to ring.log. If one session fails, the others are stopped.
    """
    def check(_, name, code, output):
        log.write(f"--- {name}\n{output}")
        if code != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses", output, re.MULTILINE):
            raise RuntimeError(f"ngspice failed on {name}, see ring.log")

    for name, text in decks:
        (folder / name).write_text(text)
    return run_sessions([(folder, name, folder / f"{name}.log") for name, _ in decks], check)


def ngspice(folder, name, text, log):
    return ngspice_all(folder, [(name, text)], log)[0]


def figures(output):
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", output, re.MULTILINE)}


def load(path, columns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != columns + 1:
        raise ValueError(f"{path} holds {data.shape} instead of time and {columns} columns")
    return data


def measure(folder, runs, vdd, prefix="run"):
    """Frequency and ring power of each run, and the runs to repeat.

    A run that ended too early or took too few steps a cycle, because its period was
    far from the estimate, is returned with a better estimate instead of a figure; so is
    a run whose period still moves, once, to run three times as long.
    """
    table, power, repeat = {}, {}, []
    for index, (band, code, _, longest, _) in enumerate(runs):
        data = load(folder / f"{prefix}{index:02d}.txt", 2)
        time, out = data[:, 0], data[:, 1]
        edges = crossings(time, out, THRESHOLD * vdd)
        if edges.size < SETTLE_CYCLES + NDIV + 1:
            estimate = np.median(np.diff(edges[1:])) if edges.size > 2 else time[-1]
            repeat.append((band, code, 0.9, 1.3, estimate))
            continue
        # A run repeated because it was still moving is measured over its last whole
        # counter period, after the longer settling time.
        repeated = longest >= SETTLING_LONGEST
        try:
            f, start, stop = frequency(time, out, THRESHOLD * vdd,
                                       skip=edges.size - NDIV - 1 if repeated else SETTLE_CYCLES)
        except ValueError as error:
            if "still moving" not in str(error) or repeated:
                raise
            repeat.append((band, code, 0.9, SETTLING_LONGEST, edges[-1] - edges[-2]))
            continue
        if np.count_nonzero((time > start) & (time <= stop)) < MIN_STEPS_PER_CYCLE * NDIV:
            repeat.append((band, code, 0.9, 1.3, 1 / f))
            continue
        table[(band, code)] = f
        power[(band, code)] = -vdd * average(time, data[:, 2], start, stop)
    return table, power, repeat


# BENCH

def prepare(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RuntimeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and cells")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(header, folder / "header.spice")
    shutil.copyfile(netlist, folder / "cells.spice")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    return (folder / "cells.spice").read_text()


def run(top, tuning_only=False):
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    folder = top / "ring_runs"
    blocks = present_blocks(prepare(folder))
    log = open(top / "ring.log", "w")
    for name in BLOCKS:
        log.write(f"{name}: {'real block' if name in blocks else 'stand-in'}\n")

    # DAC CURRENT
    # The sweep sinks the real DAC's current from an ideal source, because the DAC's
    # transistors cost four times the rest of the deck a time step. The two end runs
    # repeat with the real DAC and bias in the transient and must agree with the sweep.
    currents = None
    if "dac" in blocks:
        values = figures(ngspice(folder, "dac.sp", dac_deck(blocks, vdd), log))
        currents = {code: (values[f"idac_{code}"], values[f"cdac_{code}"]) for code in CODES}
        for code in CODES:
            log.write(f"code {code}: {currents[code][0] * 1e6:.2f} uA and "
                      f"{currents[code][1] * 1e15:.1f} fF at ICTRL {values[f'vctrl_{code}']:.3f} V\n")

    # SWEEP
    # Two sessions side by side, one for each DAC end, each from the fastest band up. Band 0
    # runs 1 to 2.5 times FIRST_PERIOD at either end, and bands slow down by at most 20 % a
    # step.
    sweeps = {code: [(band, code, 1.0, 2.5 if band == 0 else 1.2, None) for band in BANDS] for code in CODES}
    ngspice_all(folder, [(f"sweep{code}.sp", sweep_deck(blocks, vdd, runs, currents or {}, f"sweep{code}_"))
                         for code, runs in sweeps.items()], log)
    table, power, repeat = {}, {}, []
    for code, runs in sweeps.items():
        more, more_power, more_repeat = measure(folder, runs, vdd, f"sweep{code}_")
        table.update(more)
        power.update(more_power)
        repeat += more_repeat
    if repeat:
        log.write(f"repeating {len(repeat)} runs with their own period\n")
        ngspice(folder, "repeat.sp", sweep_deck(blocks, vdd, repeat, currents or {}, "repeat"), log)
        more, more_power, again = measure(folder, repeat, vdd, "repeat")
        if again:
            raise ValueError(f"runs {[run[:2] for run in again]} still too short or too coarse")
        table.update(more)
        power.update(more_power)

    with open(top / "tuning.csv", "w") as csv:
        csv.write("band,code,mhz\n")
        for band in BANDS:
            for code in CODES:
                csv.write(f"{band},{code},{table[(band, code)] / 1e6:.3f}\n")
    if tuning_only:
        return

    slowest = min(table, key=table.get)
    fastest = max(table, key=table.get)
    ends = {slowest: table[slowest], fastest: table[fastest]}

    # END RUNS ON THE REAL DAC
    if "dac" in blocks:
        checks = [(band, code, 0.95, 1.05, 1 / table[(band, code)]) for band, code in ends]
        ngspice(folder, "ends.sp", sweep_deck(blocks, vdd, checks, prefix="end"), log)
        real, _, again = measure(folder, checks, vdd, "end")
        if again:
            raise ValueError("end runs on the real DAC too short or too coarse")
        for key in ends:
            error = real[key] / table[key] - 1
            log.write(f"band {key[0]} code {key[1]}: {real[key] / 1e6:.2f} MHz on the DAC, "
                      f"{table[key] / 1e6:.2f} MHz on its current ({100 * error:+.3f} %)\n")
            if abs(error) > EQUIVALENT_TOLERANCE:
                raise ValueError(f"DAC current source misses the DAC by {100 * error:.2f} %")
        ends = real

    overlap = overlap_pct({band: (table[(band, 0)], table[(band, 1023)]) for band in BANDS})
    span = min(table[(band, 1023)] / table[(band, 0)] - 1 for band in BANDS)
    near700 = min(power, key=lambda key: abs(table[key] - 700e6))
    print(f"fmin_mhz = {ends[slowest] / 1e6:.2f}")
    print(f"fmax_mhz = {ends[fastest] / 1e6:.2f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"fine_span_min_pct = {100 * span:.2f}")
    print(f"ring_power_mw = {power[near700] * 1e3:.3f}")
    log.write(f"ring power at band {near700[0]} code {near700[1]} "
              f"({table[near700] / 1e6:.1f} MHz), ring_core supply with its ICTRL current\n")

    # MULTIPLEXER PATHS
    paths = figures(ngspice(folder, "mux.sp", mux_deck(blocks, vdd), log))
    for path in ("inj", "osc"):
        print(f"mux_{path}_ps = {paths[f'mux_{path}_rise'] * 1e12:.1f}")
        log.write(f"{path} path falling edge {paths[f'mux_{path}_fall'] * 1e12:.1f} ps\n")

    # SELECT WINDOW
    if "counter" not in blocks:
        log.write("counter: no netlist yet, so no select-window margins\n")
        return
    band, code = min(table, key=lambda key: abs(table[key] - TARGET_MHZ * 1e6))
    log.write(f"window run at band {band} code {code}, {table[(band, code)] / 1e6:.1f} MHz\n")
    ngspice(folder, "window.sp", window_deck(blocks, vdd, band, code, table[(band, code)]), log)
    data = load(folder / "window.txt", 4)
    opened, closed = window_margins(*data.T, THRESHOLD * vdd)
    print(f"open_margin_ps = {opened * 1e12:.1f}")
    print(f"close_margin_ps = {closed * 1e12:.1f}")


def plot(folder, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = np.genfromtxt(Path(folder) / "tuning.csv", delimiter=",", names=True)
    figure, axes = plt.subplots(figsize=(6, 4))
    for band in np.unique(rows["band"]):
        pick = rows[rows["band"] == band]
        axes.plot(pick["code"], pick["mhz"], color="tab:blue", linewidth=0.8)
    axes.axhspan(380, 735, color="tab:green", alpha=0.1, label="380 to 735 MHz")
    axes.set_xlabel("DAC code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Ring tuning, 32 bands, tt (schematic with wire loads)")
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", metavar="DIR", help="plot DIR/tuning.csv instead of simulating")
    parser.add_argument("--output", default="doc/ring_tuning_tt.png")
    parser.add_argument("--tuning-only", action="store_true", help="stop after writing tuning.csv")
    args = parser.parse_args()
    if args.plot:
        plot(args.plot, args.output)
        return 0
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        run(folder, args.tuning_only)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"bench_cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
