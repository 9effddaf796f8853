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
SWEEP_DIVIDE = 4  # counter modulus in the sweep, so one counter period is four cycles
TARGET_MHZ = 735.0
THRESHOLD = 0.5  # of VDD
SETTLE_CYCLES = 3
SETTLING_LONGEST = 3.0  # a run still moving is repeated once, three times as long
STEPS_PER_CYCLE = 52
MIN_STEPS_PER_CYCLE = 50
FIRST_PERIOD = 0.6e-9
BOTTOM_PERIOD = 2.5e-9  # first estimate for band 31 at code 0 alone, a lower bound
EDGE = 80e-12
RESET = 0.3e-9
START = 0.5e-9  # first OUT rise from the operating point, at most
DTC_CODE = 64  # mid-scale; its input replica does not depend on the code

# Select-window runs at N = 7: the reference period is (1 + error) * 7 own periods.
WINDOW_SESSIONS = ((0.0, -0.05, 0.05), (-0.02, 0.02))
OFFSET_REF_CYCLES = 10
LOCK_REF_CYCLES = 4
WINDOWS_MEASURED = 3  # the last armed windows of the run at error 0
HELD_PERIODS = 1.5  # an OUT period longer than this many own periods is a missing edge
OWN_RISES = SETTLE_CYCLES + 2 * NDIV + 1
OWN_LONGEST = 1.1  # the INJ-high run's length allows its period this far above the sweep's
INJ_HIGH_AT = 0.1e-9  # inside the reset, so that the INJ-high run also times the INJ buffer
WINDOW_NODES = "v(inj_src) v(INJ) v(SEL) v(OSC) v(OUT) v(xring.xmux.arm) v(xring.xmux.keep)"
WINDOW_FIGURES = ("missing_edges", "open_margin_ps", "close_margin_ps", "mux_inj_ps", "mux_osc_ps", "ref_out_max_ps")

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


def own_edges(time, sel, osc, out, level):
    """OSC rise of the ring's own edge in every complete select window.

    Each window must pass exactly one OUT rise, the edge that the reference replaces in the
    loop, and the OSC rise before it must come inside the window. A window still open at the
    end of the run is left out.
    """
    sel_rise = crossings(time, sel, level, True)
    sel_fall = crossings(time, sel, level, False)
    osc_rise = crossings(time, osc, level, True)
    out_rise = crossings(time, out, level, True)
    edges = []
    for start in sel_rise:
        stops = sel_fall[sel_fall > start]
        if stops.size == 0:
            break
        inside = out_rise[(out_rise > start) & (out_rise <= stops[0])]
        if inside.size != 1:
            raise ValueError(f"the window at {start * 1e9:.3f} ns passes {inside.size} OUT rises, not one")
        before = osc_rise[(osc_rise > start) & (osc_rise < inside[0])]
        if before.size == 0:
            raise ValueError(f"no OSC rise inside the window at {start * 1e9:.3f} ns before its OUT rise")
        edges.append(before[-1])
    return np.array(edges)


def free_run(time, source, inj, sel, osc, out, arm, level):
    """Own period, own replaced edges (OSC rises) and the INJ buffer's delay, in s.

    The run holds INJ high from one rise of its source on. The period is taken over the last
    counter period, which must match the one before it.
    """
    if crossings(time, arm, level).size:
        raise ValueError("the window armed with INJ held high")
    rises = crossings(time, out, level)
    if rises.size < OWN_RISES:
        raise ValueError(f"only {rises.size} OUT rises with INJ held high, need {OWN_RISES}")
    f, _, _ = frequency(time, out, level, cycles=NDIV, skip=rises.size - NDIV - 1)
    edges = own_edges(time, sel, osc, out, level)
    if edges.size == 0:
        raise ValueError("no complete select window with INJ held high")
    driven = crossings(time, source, level)
    buffered = crossings(time, inj, level)
    if driven.size != 1 or buffered.size != 1 or crossings(time, inj, level, False).size:
        raise ValueError("INJ must rise once and stay high in the INJ-high run")
    delay = buffered[0] - driven[0]
    if not 0 < delay < 0.5 / f:
        raise ValueError(f"INJ buffer delay of {delay * 1e12:.1f} ps is out of range")
    return 1 / f, edges, delay


def missing_edges(time, out, level, start, limit):
    """Number of OUT periods longer than limit from the last OUT rise before start on.

    OUT held at the end of the run counts as one more such period.
    """
    time = np.asarray(time, dtype=float)
    if not limit > 0 or not time[0] < start < time[-1]:
        raise ValueError("the first reference edge or the limit lies outside the run")
    rises = crossings(time, out, level)
    before = rises[rises <= start]
    if before.size == 0:
        raise ValueError("OUT never rose before the first reference edge")
    periods = np.diff(np.append(rises[rises >= before[-1]], time[-1]))
    return int(np.count_nonzero(periods > limit))


def armed_windows(time, inj, osc, out, arm, level):
    """Every window that armed, as (ARM rise, ARM fall, INJ rise, OUT rise, OSC fall).

    A window took the reference when INJ rose while ARM was high and OUT rose after that
    before ARM fell; the OSC fall is the first after that OUT rise. A window that timed out
    has nan in the last three places. A window without its ARM fall or its OSC fall by the end
    of the run is left out, with any that follow.
    """
    arm_rise = crossings(time, arm, level, True)
    arm_fall = crossings(time, arm, level, False)
    inj_rise = crossings(time, inj, level, True)
    out_rise = crossings(time, out, level, True)
    osc_fall = crossings(time, osc, level, False)
    windows = []
    for start in arm_rise:
        stops = arm_fall[arm_fall > start]
        if stops.size == 0:
            break
        stop = stops[0]
        refs = inj_rise[(inj_rise > start) & (inj_rise < stop)]
        edges = out_rise[(out_rise > refs[0]) & (out_rise <= stop)] if refs.size else refs
        if edges.size == 0:
            windows.append((start, stop, np.nan, np.nan, np.nan))
            continue
        after = osc_fall[osc_fall > edges[0]]
        if after.size == 0:
            break
        windows.append((start, stop, refs[0], edges[0], after[0]))
    return windows


def window_margins(time, inj, osc, out, arm, level, count=WINDOWS_MEASURED):
    """Select-window timing of a locked run, in s.

    Over the last `count` windows that armed: open is the reference rise minus the ARM rise,
    close the OSC fall after the replaced edge minus the ARM fall, both the smallest, and
    inj is the mean INJ-to-OUT delay at the replaced edges. osc is the mean delay from OSC to
    OUT at the other OUT rises between those windows. ref_out_max is the largest INJ-to-OUT
    delay at any replaced edge of the run.
    """
    windows = armed_windows(time, inj, osc, out, arm, level)
    if not windows:
        raise ValueError("no window armed")
    last = np.array(windows[-count:])
    late = last[np.isnan(last[:, 2])]
    if late.size:
        raise ValueError(f"the window armed at {late[0, 0] * 1e9:.3f} ns timed out before the reference")
    replaced = np.array([window for window in windows if not np.isnan(window[2])])

    out_rise = crossings(time, out, level, True)
    osc_rise = crossings(time, osc, level, True)
    others = out_rise[(out_rise > last[0, 0]) & (out_rise < last[-1, 1]) & ~np.isin(out_rise, last[:, 3])]
    if others.size == 0:
        raise ValueError("no OUT rise of the ring's own between the measured windows")
    sources = np.array([osc_rise[osc_rise < edge][-1] if np.any(osc_rise < edge) else np.nan for edge in others])
    delays = others - sources
    half = np.median(np.diff(out_rise)) / 2
    if not np.all((delays > 0) & (delays < half)):
        raise ValueError("an OUT rise between the windows has no OSC rise within half a period before it")
    return {"open": np.min(last[:, 2] - last[:, 0]), "close": np.min(last[:, 4] - last[:, 1]),
            "inj": np.mean(last[:, 3] - last[:, 2]), "osc": np.mean(delays),
            "ref_out_max": np.max(replaced[:, 3] - replaced[:, 2])}


def closed_by_keep(time, sel, arm, keep, level):
    """Number of armed windows in which KEEP fell before both SEL and ARM."""
    sel_fall = crossings(time, sel, level, False)
    arm_fall = crossings(time, arm, level, False)
    keep_fall = crossings(time, keep, level, False)
    count = 0
    for start in crossings(time, arm, level, True):
        stops = arm_fall[arm_fall > start]
        keeps = keep_fall[keep_fall > start]
        closes = sel_fall[sel_fall > start]
        if stops.size and keeps.size and keeps[0] < stops[0] and (closes.size == 0 or keeps[0] < closes[0]):
            count += 1
    return count


def steps_short(time, start, stop, period):
    """True when the run took fewer than MIN_STEPS_PER_CYCLE time points a period in (start, stop]."""
    points = np.count_nonzero((time > start) & (time <= stop))
    return points < MIN_STEPS_PER_CYCLE * (stop - start) / period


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


def reference_pulse(vdd, delay, period, stop):
    """Vinj's pulse: first rise at delay, or INJ held high from delay on when period is None."""
    if period is None:
        return f"0 {vdd} {delay} {EDGE} {EDGE} {2 * stop} {4 * stop}"
    return f"0 {vdd} {delay} {EDGE} {EDGE} {period / 2 - EDGE} {period}"


def deck_body(vdd, band, code, gate, divide, reference=None):
    """Ring core with its real neighbours at one DAC code; Vb0 to Vb4 set the band.

    reference is the pulse of the INJ source, or None for INJ tied low.
    """
    lines = [f"Vring vddr 0 {vdd}", f"Vana vdda 0 {vdd}", f"Vlogic vddl 0 {vdd}"]

    # DRIVERS
    # Bits that hold still for a whole deck share one buf_2 for each level. At DC a buf_2 for
    # every bit would hold the same rail, and the deck saves 20 cells a time step.
    lines += driver("high", "TIE_HIGH", vdd, 1) + driver("low", "TIE_LOW", vdd, 0)
    for k, level in enumerate(bits(band, 5)):
        lines += driver(f"b{k}", f"B{k}", vdd, level)
    if reference is not None:
        lines += [f"Vinj inj_src 0 pulse({reference})",
                  "Xdrv_inj inj_src 0 0 vddl vddl INJ sky130_fd_sc_hd__buf_2"]
    lines += [f"Vrstb rstb_src 0 pwl(0 0 {RESET} 0 {RESET + EDGE} {vdd})",
              "Xdrv_rstb rstb_src 0 0 vddl vddl RSTB sky130_fd_sc_hd__buf_2"]

    # RING AND FINE TUNING
    lines += [f"Xring vddr 0 {'TIE_LOW' if reference is None else 'INJ'} SEL B0 B1 B2 B3 B4 ICTRL OSC OUT ring_core",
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


def sweep_deck(vdd, code, runs, prefix):
    """One ngspice session with one transient for each run, all at one DAC code.

    runs holds (band, shortest, longest, period): period is the expected period, or None to
    take the previous run's, and shortest and longest bound the real period relative to it,
    so that every run gets enough cycles and steps.
    """
    # Bypass skips the devices that stand still, the DAC's decode and the band switches. It
    # moves a figure by less than the 0.4 % that one counter period repeats to.
    lines = ["* ring tuning sweep", ".include header.spice", ".include cells.spice",
             ".options method=trap klu bypass=1"]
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


def window_deck(vdd, band, code, step, runs, prefix):
    """One session of select-window runs at N = 7 and GATE low, one transient for each run.

    runs holds (delay, period, stop) of the reference source, as reference_pulse takes them.
    Every run starts from the same operating point and reset and takes the same step.
    """
    # Bypass moved the window figures by under 2 ps at ss, 1.71 V, -40 C and saved a fifth of
    # the window runs' CPU time.
    lines = ["* ring select window", ".include header.spice", ".include cells.spice",
             ".options method=trap klu bypass=1"]
    lines += deck_body(vdd, band, code, gate=0, divide=NDIV, reference=reference_pulse(vdd, *runs[0]))
    lines += [".ic v(OSC)=0", ".control", "set wr_singlescale"]
    for index, (delay, period, stop) in enumerate(runs):
        lines += [f"alter @Vinj[pulse] = [ {reference_pulse(vdd, delay, period, stop)} ]",
                  f"tran {step} {stop} 0 {step}",
                  f"wrdata {prefix}{index:02d}.txt {WINDOW_NODES}"]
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


def settings(folder, vdd, log, code, runs, name):
    """A few bands at one DAC code in one session, as the sweep runs them; a run that missed
    its period estimate is repeated once. Frequency, power and ICTRL by band."""
    ngspice_all(folder, [(f"{name}.sp", sweep_deck(vdd, code, runs, f"{name}_"))], log)
    table, power, ictrl, repeat = measure(folder, runs, vdd, f"{name}_")
    if repeat:
        log.write(f"repeating bands {[run[0] for run in repeat]} with their own period\n")
        ngspice_all(folder, [(f"{name}_again.sp", sweep_deck(vdd, code, repeat, f"{name}_again_"))], log)
        found, watts, volts, still = measure(folder, repeat, vdd, f"{name}_again_")
        if still:
            raise ValueError(f"bands {[run[0] for run in still]} at code {code} still too short or too coarse")
        table.update(found)
        power.update(watts)
        ictrl.update(volts)
    for band in sorted(table):
        log.write(f"band {band} code {code}: {table[band] / 1e6:.2f} MHz, "
                  f"ring {power[band] * 1e3:.3f} mW, ICTRL {ictrl[band]:.3f} V\n")
    return table, power, ictrl


def window_runs(folder, vdd, log, band, code, f_sweep):
    """Select-window runs at one band and code at N = 7; figures by name.

    The run with INJ held high gives the ring's own period in this deck and its own replaced
    edges. Every injected run starts from the same reset, so its first reference edge is
    placed on the first own replaced edge (the OSC rise), and the run starts in the lock phase.
    """
    # Every run takes its step from the sweep's period, so that an injected run follows the
    # INJ-high run exactly up to its first reference edge.
    level = THRESHOLD * vdd
    step = 1 / f_sweep / STEPS_PER_CYCLE
    log.write(f"window runs at band {band} code {code}, {f_sweep / 1e6:.1f} MHz in the sweep\n")
    cpu = children_cpu()

    # INJ HELD HIGH
    stop = START + OWN_RISES * OWN_LONGEST / f_sweep
    ngspice(folder, "own.sp", window_deck(vdd, band, code, step, [(INJ_HIGH_AT, None, stop)], "own_"), log)
    data = load(folder / "own_00.txt", 7)
    period, edges, buffer = free_run(*data[:, :7].T, level)
    if steps_short(data[:, 0], data[0, 0], data[-1, 0], period):
        raise ValueError("the INJ-high run took fewer than 50 steps a cycle")
    log.write(f"INJ high: own period {period * 1e12:.1f} ps ({1e-6 / period:.2f} MHz), own replaced edges at "
              f"{', '.join(f'{edge * 1e9:.3f}' for edge in edges)} ns, INJ buffer {buffer * 1e12:.1f} ps\n")

    # REFERENCE EARLY, LATE AND ON TIME
    # Each run ends 1.7 own periods after its last reference edge, so that OUT held at that
    # edge still counts as a missing edge.
    first = edges[0]
    decks = []
    for index, session in enumerate(WINDOW_SESSIONS):
        runs = []
        for error in session:
            reference = (1 + error) * NDIV * period
            cycles = LOCK_REF_CYCLES if error == 0 else OFFSET_REF_CYCLES
            runs.append((first - buffer - EDGE / 2, reference,
                         first + cycles * reference + (HELD_PERIODS + 0.2) * period))
        decks.append((f"window{index}.sp", window_deck(vdd, band, code, step, runs, f"window{index}_")))
    ngspice_all(folder, decks, log)

    missing, lock = 0, None
    for index, session in enumerate(WINDOW_SESSIONS):
        for number, error in enumerate(session):
            data = load(folder / f"window{index}_{number:02d}.txt", 7)
            time, _, inj, sel, osc, out, arm, keep = data.T
            refs = crossings(time, inj, level)
            cycles = LOCK_REF_CYCLES if error == 0 else OFFSET_REF_CYCLES
            if refs.size < cycles + 1:
                raise ValueError(f"the run at {100 * error:+.0f} % has {refs.size} reference edges, "
                                 f"need {cycles + 1}")
            if steps_short(time, refs[0], time[-1], period):
                raise ValueError(f"the run at {100 * error:+.0f} % took fewer than 50 steps a cycle")
            count = missing_edges(time, out, level, refs[0], HELD_PERIODS * period)
            missing += count
            rises = crossings(time, out, level)
            longest = np.max(np.diff(rises[np.searchsorted(rises, refs[0]) - 1:]))
            windows = armed_windows(time, inj, osc, out, arm, level)
            took = sum(not np.isnan(window[2]) for window in windows)
            log.write(f"reference {100 * error:+.0f} %: first edge {(refs[0] - first) * 1e12:+.1f} ps from the "
                      f"own edge, {refs.size} edges, {len(windows)} windows armed, {took} took the reference, "
                      f"{closed_by_keep(time, sel, arm, keep, level)} closed by KEEP before SEL fell, longest OUT "
                      f"period {longest / period:.3f} own periods, {count} missing edges\n")
            if error == 0:
                lock = data
    log.write(f"window runs took {children_cpu() - cpu:.1f} CPU s\n")

    # WINDOW TIMING
    time, _, inj, _, osc, out, arm, _ = lock.T
    timing = window_margins(time, inj, osc, out, arm, level)
    return {"missing_edges": missing, "open_margin_ps": timing["open"] * 1e12,
            "close_margin_ps": timing["close"] * 1e12, "mux_inj_ps": timing["inj"] * 1e12,
            "mux_osc_ps": timing["osc"] * 1e12, "ref_out_max_ps": timing["ref_out_max"] * 1e12}


def print_window(values):
    for name in WINDOW_FIGURES:
        print(f"{name} = {values[name]}" if name == "missing_edges" else f"{name} = {values[name]:.1f}")


def run(top, header, netlist, vdd, tuning_only=False, top_only=False, bottom_only=False):
    folder = top / "ring_runs"
    prepare(folder, header, netlist)
    with open(top / "ring.log", "w") as log:
        if bottom_only:
            # Band 31 has every bank capacitor on and code 0 the least starve current.
            table, _, _ = settings(folder, vdd, log, CODES[0], [(31, 1.0, 2.5, BOTTOM_PERIOD)], "bottom")
            print(f"fmin_mhz = {table[31] / 1e6:.2f}")
            return

        if top_only:
            # Band 0 has every bank capacitor off and full code the most starve current, so it is
            # the fastest setting at any corner; every sweep so far has agreed. Band 1 is the
            # next setting down, for the window runs when band 0 runs far above 735 MHz.
            found, _, _ = settings(folder, vdd, log, CODES[-1], [(0, 1.0, 2.5, None), (1, 1.0, 1.1, None)], "top")
            print(f"fmax_mhz = {found[0] / 1e6:.2f}")
            table = {(band, CODES[-1]): f for band, f in found.items()}
        else:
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

        # SELECT WINDOW
        band, code = min(table, key=lambda key: abs(table[key] - TARGET_MHZ * 1e6))
        print_window(window_runs(folder, vdd, log, band, code, table[(band, code)]))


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
    only = parser.add_mutually_exclusive_group()
    only.add_argument("--tuning-only", action="store_true",
                      help="stop after the sweep, which writes tuning.csv")
    only.add_argument("--top-only", action="store_true",
                      help="bands 0 and 1 at full DAC code for fmax_mhz, and the window runs")
    only.add_argument("--bottom-only", action="store_true",
                      help="band 31 at DAC code 0 alone, for fmin_mhz")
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
        print(f"cpu_s = {children_cpu():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
