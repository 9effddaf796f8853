import argparse
import os
import re
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop_deck import OP_OPTIONS, OP_OPTIONS_NOTE  # noqa: E402
from side_by_side import run_sessions  # noqa: E402

BANDS = range(32)
CODES = (0, 1023)
NDIV = 7
SWEEP_DIVIDE = 4  # counter modulus in the sweep, so one counter period is four cycles
TARGET_MHZ = 735.0
THRESHOLD = 0.5  # of VDD
SETTLE_CYCLES = 3
SETTLING_LONGEST = 3.0  # a run still moving is repeated once, three times as long
STEPS_PER_CYCLE = 52
MIN_STEPS_PER_CYCLE = 50
WINDOW_REF_CYCLES = 4
# Window runs at N = 7, each with the reference period (1 + error) times the aligned one
WINDOW_SESSIONS = ((0.0, -0.05, 0.05), (-0.02, 0.02))
WINDOW_RUN_CYCLES = 3
HELD_PERIODS = 1.5  # an OUT period longer than this many ring periods is a missing edge
ALIGN_TOLERANCE = 0.02  # of a ring period, first reference edge against the ring's own edge
WINDOW_RUN_NODES = "v(INJ) v(SEL) v(OSC) v(OUT) v(xring.xmux.arm)"
FIRST_PERIOD = 0.6e-9
BOTTOM_PERIOD = 3.0e-9  # first guess for band 31 at code 0; a run too short is repeated with its own period
EDGE = 80e-12
RESET = 0.3e-9
START = 0.5e-9  # first OUT rise from the operating point, at most
DTC_CODE = 64  # mid-scale; its input replica does not depend on the code

BLOCKS = ("ring_core", "counter", "dac", "bias", "outbuf", "dtc")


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


def select_windows(time, sel, level):
    """(SEL rise, SEL fall) of every select window that closes inside the run."""
    rises = crossings(time, sel, level, True)
    falls = crossings(time, sel, level, False)
    windows = []
    for start in rises:
        stops = falls[falls > start]
        if stops.size == 0:
            break
        windows.append((start, stops[0]))
    return windows


def aligned_reference(time, inj, sel, osc, out, level, inj_at):
    """First own replaced edge, aligned reference period and INJ buffer delay, in s.

    The run is injected at N = 7, and INJ's source first crosses level at inj_at. A window's own
    edge is its first OSC rise, which the ring makes whatever the reference does, because the OSC
    side is off while SEL is high. Each window must pass one OUT rise, made by a reference edge
    inside it. The aligned period runs from the reference edge of the second-last window to the
    own edge of the last, where the next reference edge would land on the ring's own.
    """
    inj_rise = crossings(time, inj, level, True)
    inj_fall = crossings(time, inj, level, False)
    osc_rise = crossings(time, osc, level, True)
    out_rise = crossings(time, out, level, True)
    windows = select_windows(time, sel, level)
    if len(windows) < 2:
        raise ValueError(f"{len(windows)} complete select windows, need two")
    own, replaced, references = [], [], []
    for start, stop in windows:
        edges = osc_rise[(osc_rise > start) & (osc_rise < stop)]
        passed = out_rise[(out_rise > start) & (out_rise <= stop)]
        if edges.size == 0:
            raise ValueError(f"no OSC rise inside the window at {start * 1e9:.3f} ns")
        if passed.size != 1:
            raise ValueError(f"the window at {start * 1e9:.3f} ns passes {passed.size} OUT rises, not one")
        rose = inj_rise[(inj_rise > start) & (inj_rise < passed[0])]
        fell = inj_fall[inj_fall < passed[0]]
        if rose.size == 0 or (fell.size and fell[-1] > rose[-1]):
            raise ValueError(f"no reference edge before the OUT rise of the window at {start * 1e9:.3f} ns")
        own.append(edges[0])
        replaced.append(passed[0])
        references.append(rose[-1])

    free = np.count_nonzero((out_rise > replaced[-2]) & (out_rise < replaced[-1]))
    if free != NDIV - 1:
        raise ValueError(f"{free} OUT rises between the last two windows, not {NDIV - 1}")
    period = own[-1] - references[-2]
    buffer = inj_rise[0] - inj_at
    if not 0 < buffer < period / NDIV / 2:
        raise ValueError(f"INJ rises {buffer * 1e12:.1f} ps after its source, not within half a ring period")
    return own[0], period, buffer


def missing_edges(time, out, level, start, period):
    """OUT periods longer than HELD_PERIODS ring periods, and the longest in ring periods.

    The periods run from the last OUT rise before start on. OUT held at the end of the run
    counts as one more period, up to the end.
    """
    rises = crossings(time, out, level)
    time = np.asarray(time, dtype=float)
    if not period > 0 or not time[0] < start < time[-1]:
        raise ValueError("the first reference edge or the ring period lies outside the run")
    before = rises[rises <= start]
    if before.size == 0:
        raise ValueError("OUT never rose before the first reference edge")
    periods = np.diff(np.append(rises[rises >= before[-1]], time[-1])) / period
    return int(np.count_nonzero(periods > HELD_PERIODS)), float(np.max(periods))


def arm_margins(time, inj, sel, arm, level):
    """SEL rise, ARM rise and reference edge of every select window that closes inside the run.

    The reference edge is the first INJ rise after SEL rises, or the one whose high phase SEL
    rises in. ARM's rise is its last in the window before that edge if ARM is still high there,
    else its first after it. The open margin from ARM is the reference edge minus ARM's rise, and
    it is negative when the reference comes first.
    """
    inj_rise = crossings(time, inj, level, True)
    inj_fall = crossings(time, inj, level, False)
    arm_rise = crossings(time, arm, level, True)
    arm_fall = crossings(time, arm, level, False)
    windows = select_windows(time, sel, level)
    if not windows:
        raise ValueError("no complete select window")
    rows = []
    for start, stop in windows:
        rose = inj_rise[inj_rise <= start]
        fell = inj_fall[inj_fall <= start]
        if rose.size and (fell.size == 0 or fell[-1] < rose[-1]):
            reference = rose[-1]
        else:
            after = inj_rise[(inj_rise > start) & (inj_rise < stop)]
            if after.size == 0:
                raise ValueError(f"no reference edge in the window at {start * 1e9:.3f} ns")
            reference = after[0]

        before = arm_rise[(arm_rise > start) & (arm_rise <= reference)]
        later = arm_rise[(arm_rise > reference) & (arm_rise < stop)]
        if before.size and not np.any((arm_fall > before[-1]) & (arm_fall < reference)):
            armed = before[-1]
        elif later.size:
            armed = later[0]
        else:
            raise ValueError(f"ARM did not rise in the window at {start * 1e9:.3f} ns")
        rows.append((start, armed, reference))
    return np.array(rows)


# DECKS

def missing_blocks(netlist):
    return [name for name in BLOCKS
            if not re.search(rf"^\s*\.subckt\s+{name}\s", netlist, re.IGNORECASE | re.MULTILINE)]


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def driver(name, node, vdd, level=0):
    return [f"V{name} {name}_src 0 {vdd * level}",
            f"Xdrv_{name} {name}_src 0 0 vddl vddl {node} sky130_fd_sc_hd__buf_2"]


def tied(value, width):
    return " ".join(f"TIE_{'HIGH' if bit else 'LOW'}" for bit in bits(value, width))


def reference_pulse(vdd, delay, period):
    """Vinj's pulse, high for half of each period from its first rise at delay."""
    return f"0 {vdd} {delay} {EDGE} {EDGE} {period / 2 - EDGE} {period}"


def deck_body(vdd, band, code, gate, divide, inj_period=None, inj_delay=None):
    """Ring core with its real neighbours at one DAC code; Vb0 to Vb4 set the band.

    The reference first rises at inj_delay, or half a period in when that is None.
    """
    lines = [f"Vring vddr 0 {vdd}", f"Vana vdda 0 {vdd}", f"Vlogic vddl 0 {vdd}"]

    # DRIVERS
    # Bits that hold still for a whole deck share one buf_2 for each level. At DC a buf_2 for
    # every bit would hold the same rail, and the deck saves 20 cells a time step.
    lines += driver("high", "TIE_HIGH", vdd, 1) + driver("low", "TIE_LOW", vdd, 0)
    for k, level in enumerate(bits(band, 5)):
        lines += driver(f"b{k}", f"B{k}", vdd, level)
    if inj_period is not None:
        delay = inj_period / 2 if inj_delay is None else inj_delay
        lines += [f"Vinj inj_src 0 pulse({reference_pulse(vdd, delay, inj_period)})",
                  "Xdrv_inj inj_src 0 0 vddl vddl INJ sky130_fd_sc_hd__buf_2"]
    lines += [f"Vrstb rstb_src 0 pwl(0 0 {RESET} 0 {RESET + EDGE} {vdd})",
              "Xdrv_rstb rstb_src 0 0 vddl vddl RSTB sky130_fd_sc_hd__buf_2"]

    # RING AND FINE TUNING
    lines += [f"Xring vddr 0 {'TIE_LOW' if inj_period is None else 'INJ'} SEL B0 B1 B2 B3 B4 ICTRL OSC OUT ring_core",
              "Xbias vdda 0 NBIAS PBIAS bias",
              f"Xdac vdda 0 NBIAS {tied(code, 10)} ICTRL dac",
              "Cw_ictrl ICTRL 0 5f"]

    # OSC-SIDE DTC
    # The detector's DATA pin is an inverter of 1.5 and 3 um, copied here as the DTC's load.
    lines += [f"Xdtc vdda 0 NBIAS OSC {tied(DTC_CODE, 7)} PDDATA dtc",
              "XMpd_n PDDATAB PDDATA 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58",
              "XMpd_p PDDATAB PDDATA vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58",
              "Cw_pddata PDDATA 0 2f"]

    # COUNTER
    # Reset at the start clears SEL, which the counter's keeper can otherwise hold high from
    # the operating point while OUT waits for a reference that never comes.
    lines += [f"Xcounter vdda 0 OUT OSC RSTB {tied(divide, 3)} "
              f"{'TIE_HIGH' if gate else 'TIE_LOW'} SEL TC counter",
              "Xtc TC 0 0 vddl vddl TCL sky130_fd_sc_hd__buf_2",
              "Cw_sel SEL 0 3f", "Cw_tc TC 0 3f"]

    # OUTPUT BUFFER
    lines += ["Xoutbuf vdda 0 OUT CLKOUT outbuf", "Cspine CLKOUT 0 150f"]
    return lines


def sweep_deck(vdd, code, runs, prefix, source_stepping=False):
    """One ngspice session with one transient for each run, all at one DAC code.

    runs holds (band, shortest, longest, period): period is the expected period, or None to
    take the previous run's, and shortest and longest bound the real period relative to it,
    so that every run gets enough cycles and steps.
    """
    # Bypass skips the devices that stand still, the DAC's decode and the band switches. It
    # moves a figure by less than the 0.4 % that one counter period repeats to.
    lines = ["* ring tuning sweep", ".include header.spice", ".include cells.spice"]
    if source_stepping:
        lines += [*OP_OPTIONS_NOTE, f".options method=trap klu bypass=1 {OP_OPTIONS}"]
    else:
        lines += [".options method=trap klu bypass=1"]
    lines += deck_body(vdd, runs[0][0], code, gate=1, divide=SWEEP_DIVIDE)
    # The ring starts from its operating point, with every node near mid-rail. Started with one
    # edge in flight instead, the off band capacitors took several cycles more to reach their
    # steady offset, and band 0 crept by 2 % over the first six periods.
    lines += [".ic v(OSC)=0", ".control", "set wr_singlescale", f"let per = {FIRST_PERIOD}", "let growth = 1"]
    cycles = SETTLE_CYCLES + SWEEP_DIVIDE + 1
    for index, (band, shortest, longest, period) in enumerate(runs):
        for k, level in enumerate(bits(band, 5)):
            lines.append(f"alter Vb{k} dc={vdd * level}")
        # Without a period of its own, a run expects the previous run's period grown by the
        # step between the two runs before it, because the band steps change slowly.
        if period is None:
            lines.append("let expect = per * growth")
        else:
            lines.append(f"let expect = {period}")
        # The estimate for the next run is the last whole period, which exists in any run that
        # is worth measuring; a run too short for the measurement is repeated from Python.
        lines += [f"let tstop = {START:.3g} + {cycles} * expect * {longest}",
                  f"let tstep = expect * {shortest} / {STEPS_PER_CYCLE}",
                  "tran $&tstep $&tstop 0 $&tstep",
                  f"wrdata {prefix}{index:02d}.txt v(OUT) i(Vring) v(ICTRL)",
                  f"meas tran tb when v(OUT)={vdd * THRESHOLD} rise=LAST",
                  "let before = tb - 1e-12",
                  f"meas tran ta when v(OUT)={vdd * THRESHOLD} rise=LAST to=$&before",
                  f"let growth = {'(tb - ta) / per' if index else 1}",
                  "let per = tb - ta"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def window_deck(vdd, band, code, f_ring):
    """Injected run at N = 7 with the reference at the ring's own frequency / N."""
    period = NDIV / f_ring
    stop = RESET + WINDOW_REF_CYCLES * period
    step = 1 / f_ring / STEPS_PER_CYCLE
    lines = ["* ring select window", ".include header.spice", ".include cells.spice",
             ".options method=trap klu"]
    lines += deck_body(vdd, band, code, gate=0, divide=NDIV, inj_period=period)
    lines += [".ic v(OSC)=0", ".control", "set wr_singlescale", f"tran {step} {stop} 0 {step}",
              "wrdata window.txt v(INJ) v(SEL) v(OSC) v(OUT)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def window_runs_deck(vdd, band, code, step, runs, prefix):
    """One session of window runs at N = 7 and GATE low, one transient for each run.

    runs holds (delay, period, stop) of the reference. The options, step and reset are those of
    the select-window run, so each run follows it up to its first reference edge.
    """
    lines = ["* ring window runs", ".include header.spice", ".include cells.spice",
             ".options method=trap klu"]
    lines += deck_body(vdd, band, code, gate=0, divide=NDIV, inj_period=runs[0][1], inj_delay=runs[0][0])
    lines += [".ic v(OSC)=0", ".control", "set wr_singlescale"]
    for index, (delay, period, stop) in enumerate(runs):
        lines += [f"alter @Vinj[pulse] = [ {reference_pulse(vdd, delay, period)} ]",
                  f"tran {step} {stop} 0 {step}",
                  f"wrdata {prefix}{index:02d}.txt {WINDOW_RUN_NODES}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mux_deck(vdd):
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
                  f"Cw_out_{path} OUT_{path} 0 3f",
                  f"Xcounter_{path} vdda 0 OUT_{path} low low low low low low "
                  f"SEL_LOAD_{path} TC_{path} counter",
                  f"Xoutbuf_{path} vdda 0 OUT_{path} CLKOUT_{path} outbuf",
                  f"Cspine_{path} CLKOUT_{path} 0 150f"]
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
        if code != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses|Timestep too small",
                                  output, re.MULTILINE):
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


def measure(folder, runs, vdd, prefix="run", divide=SWEEP_DIVIDE):
    """Frequency, ring power and mean ICTRL of each run, and the runs to repeat.

    runs holds (band, shortest, longest, period). A run that ended too early or took too few
    steps a cycle, because its period was far from the estimate, is returned with a better
    estimate instead of a figure; so is a run whose period still moves, once, to run three
    times as long.
    """
    table, power, ictrl, repeat = {}, {}, {}, []
    for index, (band, _, longest, _) in enumerate(runs):
        data = load(folder / f"{prefix}{index:02d}.txt", 3)
        time, out = data[:, 0], data[:, 1]
        edges = crossings(time, out, THRESHOLD * vdd)
        if edges.size < SETTLE_CYCLES + divide + 1:
            estimate = np.median(np.diff(edges[1:])) if edges.size > 2 else time[-1]
            repeat.append((band, 0.9, 1.3, estimate))
            continue
        # A run repeated because it was still moving is measured over its last whole
        # counter period, after the longer settling time.
        repeated = longest >= SETTLING_LONGEST
        try:
            f, start, stop = frequency(time, out, THRESHOLD * vdd, cycles=divide,
                                       skip=edges.size - divide - 1 if repeated else SETTLE_CYCLES)
        except ValueError as error:
            if "still moving" not in str(error) or repeated:
                raise
            repeat.append((band, 0.9, SETTLING_LONGEST, edges[-1] - edges[-2]))
            continue
        if np.count_nonzero((time > start) & (time <= stop)) < MIN_STEPS_PER_CYCLE * divide:
            repeat.append((band, 0.9, 1.3, 1 / f))
            continue
        table[band] = f
        power[band] = -vdd * average(time, data[:, 2], start, stop)
        ictrl[band] = average(time, data[:, 3], start, stop)
    return table, power, ictrl, repeat


def write_tuning(path, table):
    """tuning.csv for the model fit: band, code, MHz, every band at both codes."""
    missing = [key for key in ((band, code) for band in BANDS for code in CODES) if key not in table]
    if missing:
        raise ValueError(f"no frequency for band and code {missing}")
    with open(path, "w") as csv:
        csv.write("band,code,mhz\n")
        for band in BANDS:
            for code in CODES:
                csv.write(f"{band},{code},{table[(band, code)] / 1e6:.3f}\n")


# BENCH

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not set; run this bench through signoff")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise RuntimeError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    if not 1.0 < vdd < 2.5:
        raise RuntimeError(f"SIGNOFF_VDD = {vdd} V is outside the 1.8 V domain")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]), vdd)


def prepare(folder, header, netlist):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(header, folder / "header.spice")
    shutil.copyfile(netlist, folder / "cells.spice")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    missing = missing_blocks((folder / "cells.spice").read_text())
    if missing:
        raise RuntimeError(f"the netlist lacks {', '.join(missing)}; the bench needs every block")


def sweep(folder, vdd, log):
    """Every band at both DAC codes on the real DAC and bias; frequency, power and ICTRL."""
    # Two sessions side by side, one for each DAC code, each from the fastest band up. Band 0
    # runs 1 to 2.5 times FIRST_PERIOD at either code, and each later band within 10 % of the
    # period its neighbours predict.
    runs = [(band, 1.0, 2.5 if band == 0 else 1.1, None) for band in BANDS]
    decks = [(f"sweep{code}.sp", sweep_deck(vdd, code, runs, f"sweep{code}_")) for code in CODES]
    return sweep_runs(folder, vdd, log, runs, decks)


def sweep_runs(folder, vdd, log, runs, decks):
    ngspice_all(folder, decks, log)
    table, power, ictrl, repeats = {}, {}, {}, {}
    for code in CODES:
        found, watts, volts, repeats[code] = measure(folder, runs, vdd, f"sweep{code}_")
        for band in found:
            table[(band, code)], power[(band, code)], ictrl[(band, code)] = found[band], watts[band], volts[band]

    again = {code: runs for code, runs in repeats.items() if runs}
    if again:
        log.write(f"repeating {sum(map(len, again.values()))} runs with their own period\n")
        ngspice_all(folder, [(f"repeat{code}.sp", sweep_deck(vdd, code, runs, f"repeat{code}_"))
                             for code, runs in again.items()], log)
        for code, runs in again.items():
            found, watts, volts, still = measure(folder, runs, vdd, f"repeat{code}_")
            if still:
                raise ValueError(f"bands {[run[0] for run in still]} at code {code} still too short or too coarse")
            for band in found:
                table[(band, code)], power[(band, code)], ictrl[(band, code)] = found[band], watts[band], volts[band]
    return table, power, ictrl


def single_setting(folder, vdd, log, band, code, period, name):
    """One band at one DAC code alone, in one session; a run too short is repeated once with
    its own period."""
    runs = [(band, 1.0, 2.5, period)]
    # At ss, 1.71 V, -40 C gmin stepping ended on a false operating point with ICTRL at 0.23 V.
    ngspice_all(folder, [(f"{name}.sp", sweep_deck(vdd, code, runs, f"{name}_", source_stepping=True))], log)
    found, watts, volts, repeat = measure(folder, runs, vdd, f"{name}_")
    if repeat:
        log.write(f"repeating band {band} with its own period\n")
        ngspice_all(folder, [(f"{name}_again.sp", sweep_deck(vdd, code, repeat, f"{name}_again_",
                                                             source_stepping=True))], log)
        found, watts, volts, still = measure(folder, repeat, vdd, f"{name}_again_")
        if still:
            raise ValueError(f"band {band} at code {code} still too short or too coarse")
    return found[band], watts[band], volts[band]


def fastest_setting(folder, vdd, log):
    """Band 0 at full DAC code, as the sweep's first run makes it."""
    return single_setting(folder, vdd, log, 0, CODES[-1], None, "top")


def slowest_setting(folder, vdd, log):
    """Band 31 at DAC code 0, from a period guess of the bottom band."""
    return single_setting(folder, vdd, log, BANDS[-1], CODES[0], BOTTOM_PERIOD, "bottom")


def window_runs(folder, vdd, log, band, code, step, timing):
    """Window runs at N = 7 at one band and code. Returns the missing edges, the longest OUT
    period in ring periods and the open margin from ARM in the aligned run, in ps.

    timing is the first own edge, the aligned reference period and the INJ buffer delay of the
    select-window run, whose deck, reset and step every run shares, so that its first reference
    edge lands on the ring's own edge. Each run ends 1.7 ring periods after its last reference
    edge, so that OUT held at that edge still counts as a missing edge.
    """
    level = THRESHOLD * vdd
    first, aligned, buffer = timing
    ring_period = aligned / NDIV
    cpu = children_cpu()
    decks = []
    for index, session in enumerate(WINDOW_SESSIONS):
        runs = [(first - buffer - EDGE / 2, (1 + error) * aligned,
                 first + WINDOW_RUN_CYCLES * (1 + error) * aligned + (HELD_PERIODS + 0.2) * ring_period)
                for error in session]
        decks.append((f"windows{index}.sp", window_runs_deck(vdd, band, code, step, runs, f"windows{index}_")))
    ngspice_all(folder, decks, log)

    missing, longest, locked = 0, 0.0, None
    for index, session in enumerate(WINDOW_SESSIONS):
        for number, error in enumerate(session):
            time, inj, sel, osc, out, arm = load(folder / f"windows{index}_{number:02d}.txt", 5).T
            references = crossings(time, inj, level)
            if references.size < WINDOW_RUN_CYCLES + 1:
                raise ValueError(f"the run at {100 * error:+.0f} % has {references.size} reference edges, "
                                 f"need {WINDOW_RUN_CYCLES + 1}")
            count, most = missing_edges(time, out, level, references[0], ring_period)
            missing += count
            longest = max(longest, most)
            rows = arm_margins(time, inj, sel, arm, level)
            log.write(f"reference {100 * error:+.0f} %: {references.size} reference edges, {len(rows)} windows, "
                      f"least REF after ARM {np.min(rows[:, 2] - rows[:, 1]) * 1e12:.1f} ps, longest OUT period "
                      f"{most:.3f} ring periods, {count} missing edges\n")
            if error == 0:
                osc_rise = crossings(time, osc, level)
                own = osc_rise[osc_rise > rows[0, 0]]
                if own.size == 0:
                    raise ValueError("no OSC rise in the aligned run's first window")
                offset = references[0] - own[0]
                log.write(f"aligned run: first reference edge {offset * 1e12:+.1f} ps from the own edge\n")
                if abs(offset) > ALIGN_TOLERANCE * ring_period:
                    raise ValueError(f"the aligned run's first reference edge lies {offset * 1e12:+.1f} ps "
                                     "from the ring's own edge")
                for start, rise, reference in rows:
                    log.write(f"  window at {start * 1e9:.3f} ns: ARM {(rise - start) * 1e12:.1f} ps after SEL, "
                              f"REF {(reference - rise) * 1e12:.1f} ps after ARM\n")
                locked = rows
    log.write(f"window runs took {children_cpu() - cpu:.1f} CPU s\n")
    return missing, longest, np.min(locked[:, 2] - locked[:, 1]) * 1e12


def run(top, header, netlist, vdd, tuning_only=False, top_only=False, bottom_only=False):
    folder = top / "ring_runs"
    prepare(folder, header, netlist)
    if bottom_only:
        with open(top / "ring.log", "w") as log:
            f, watts, volts = slowest_setting(folder, vdd, log)
            log.write(f"band 31 code {CODES[0]}: {f / 1e6:.2f} MHz, ring {watts * 1e3:.3f} mW, ICTRL {volts:.3f} V\n")
        print(f"fmin_mhz = {f / 1e6:.2f}")
        return
    if top_only:
        # Band 0 has every bank capacitor off and full code the most starve current, so it is
        # the fastest setting at any corner; every sweep so far has agreed.
        with open(top / "ring.log", "w") as log:
            f, watts, volts = fastest_setting(folder, vdd, log)
            log.write(f"band 0 code {CODES[-1]}: {f / 1e6:.2f} MHz, ring {watts * 1e3:.3f} mW, ICTRL {volts:.3f} V\n")
        print(f"fmax_mhz = {f / 1e6:.2f}")
        return
    with open(top / "ring.log", "w") as log:
        table, power, ictrl = sweep(folder, vdd, log)
        write_tuning(top / "tuning.csv", table)
        for key in sorted(table):
            log.write(f"band {key[0]} code {key[1]}: {table[key] / 1e6:.2f} MHz, "
                      f"ring {power[key] * 1e3:.3f} mW, ICTRL {ictrl[key]:.3f} V\n")

        slowest = min(table, key=table.get)
        fastest = max(table, key=table.get)
        overlap = overlap_pct({band: (table[(band, 0)], table[(band, 1023)]) for band in BANDS})
        span = min(table[(band, 1023)] / table[(band, 0)] - 1 for band in BANDS)
        near700 = min(power, key=lambda key: abs(table[key] - 700e6))
        print(f"fmin_mhz = {table[slowest] / 1e6:.2f}")
        print(f"fmax_mhz = {table[fastest] / 1e6:.2f}")
        print(f"overlap_pct = {overlap:.2f}")
        print(f"fine_span_min_pct = {100 * span:.2f}")
        print(f"ring_power_mw = {power[near700] * 1e3:.3f}")
        print(f"ictrl_min_v = {min(ictrl.values()):.3f}")
        log.write(f"ring power at band {near700[0]} code {near700[1]} "
                  f"({table[near700] / 1e6:.1f} MHz), ring_core supply with its ICTRL current\n")
        if tuning_only:
            return

        # MULTIPLEXER PATHS
        paths = figures(ngspice(folder, "mux.sp", mux_deck(vdd), log))
        for path in ("inj", "osc"):
            print(f"mux_{path}_ps = {paths[f'mux_{path}_rise'] * 1e12:.1f}")
            log.write(f"{path} path falling edge {paths[f'mux_{path}_fall'] * 1e12:.1f} ps\n")

        # SELECT WINDOW
        band, code = min(table, key=lambda key: abs(table[key] - TARGET_MHZ * 1e6))
        log.write(f"window run at band {band} code {code}, {table[(band, code)] / 1e6:.1f} MHz\n")
        ngspice(folder, "window.sp", window_deck(vdd, band, code, table[(band, code)]), log)
        data = load(folder / "window.txt", 4)
        opened, closed = window_margins(*data.T, THRESHOLD * vdd)
        print(f"open_margin_ps = {opened * 1e12:.1f}")
        print(f"close_margin_ps = {closed * 1e12:.1f}")

        # WINDOW RUNS
        f = table[(band, code)]
        timing = aligned_reference(*data.T, THRESHOLD * vdd, NDIV / f / 2 + EDGE / 2)
        log.write(f"select-window run: own edge at {timing[0] * 1e9:.3f} ns, aligned reference period "
                  f"{timing[1] * 1e9:.4f} ns ({timing[1] / NDIV * 1e12:.1f} ps a ring period), "
                  f"INJ buffer {timing[2] * 1e12:.1f} ps\n")
        missing, longest, margin = window_runs(folder, vdd, log, band, code, 1 / f / STEPS_PER_CYCLE, timing)
        print(f"missing_edges = {missing}")
        print(f"longest_out_period = {longest:.3f}")
        print(f"arm_margin_ps = {margin:.1f}")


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
    parser.add_argument("--tuning-only", action="store_true",
                        help="stop after the sweep, which writes tuning.csv")
    parser.add_argument("--bottom-only", action="store_true",
                        help="band 31 at DAC code 0 alone, for fmin_mhz")
    parser.add_argument("--top-only", action="store_true",
                        help="band 0 at full DAC code alone, for fmax_mhz")
    args = parser.parse_args()
    if args.plot:
        plot(args.plot, args.output)
        return 0
    try:
        run(*environment(), args.tuning_only, args.top_only, args.bottom_only)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
