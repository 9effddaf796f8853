import argparse
import importlib.util
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop_deck  # noqa: E402
from session import Session, SessionError  # noqa: E402
from side_by_side import run_sessions  # noqa: E402
from meas import MeasurementError  # noqa: E402
from meas.edges import rising_edges  # noqa: E402
from meas.loopfig import measure  # noqa: E402
from meas.trace import (CODE_LSB, SETTLE_WINDOW, Settle, first_otw_move, late_step_corrected,  # noqa: E402
                        read_trace, settle_point, step_correction, step_one_verdict, window_state)
from meas.wrdata import Waveform, read_wrdata  # noqa: E402

# benches/model.py takes the model folder's name on the path, so the model's run script is loaded by
# its path.
_spec = importlib.util.spec_from_file_location("model_run", ROOT / "model" / "run.py")
model_run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_run)

N = 7
FREF = loop_deck.FREF
FULL_SCALE = 1023
FRACTION_BITS = 6
DECISION_DELAY = 0.5 / loop_deck.FREF  # the logic reads Q on the falling reference edge
STEP_PS = 50.0
COMPARED_CYCLES = 10
# NBIAS, lifted by switching in the ring and the DTCs, takes about 200 ns to settle from the
# operating point (tt), so the probe averages it over the last 100 ns of 300.
FREE_RUN_NS = 300.0
FREE_RUN_SKIP_NS = 200.0
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eEinfa]+)\s*$")

# LOCK RUN COUNTS
# The lock run is one interactive session that starts once from the model's codes, with the
# DAC's filtered bias at the NBIAS of the injected probe. It goes on, a reference cycle at a
# time, until the settle test of meas.trace passes over SETTLE_WINDOW trace cycles, inside
# START_SKIP .. SETTLE_LIMIT - 1, and over the MEASURED_CYCLES after them. The 50 ps step follows
# the measured cycles.
START_SKIP = 8  # trace cycles of reset and ring start before the settle search
SETTLE_LIMIT = 105  # trace cycle by which the settle window must have closed
START_CYCLES = 4  # trace cycles after START_SKIP whose replaced-cycle error states the start
CHUNK = 4  # reference cycles between looks at the trace
MEASURED_CYCLES = 10
STEP_BEFORE = 5
STEP_CYCLES = 11
TRACE_LAG = 1  # trace cycle k holds the detector's call on REF rise k - 1
BIAS_COLUMNS = ("v(xjarim.nbias)", "v(xjarim.xdac.nbias_quiet)", "v(xjarim.ictrl)")
TRACE_DELAY = 0.2 / loop_deck.FREF  # a trace line is printed this long after the REF fall that clocks it

# STEP ONE RUNS
# Step one gates only once the loop has settled after its start, and moves OTW when the sum of
# its post-gate signs reaches three. A run stops at its first OTW move, and at STEP_ONE_LIMIT
# trace cycles at the latest.
STEP_ONE_LIMIT = 110
STEP_ONE_OFFSET = 32  # OTW codes either side of the model's

# LOCAL FIT
FIT_SPAN = 64
# The replaced-cycle error bends over the 150 ps that a span moves the injected edge (2.29 ps a
# code from code 438 to 502 and 2.52 ps a code from 489 to 553 in band 6 at tt), so a lock code
# more than FIT_REACH codes outside the two codes is measured again with two codes around it.
FIT_REACH = FIT_SPAN // 8
INJECTED_SKIP = 4
INJECTED_CYCLES = 4
FREE_CYCLES = 3
MEMORY_PERIODS = 3

NOISE_SEED = 11
TRACKING_GAIN = 3  # the gain register's value in every transistor run


class BenchError(Exception):
    pass


def say(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def figures_in(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"figure line '{line.strip()}' holds no number") from None
    return values


# BLOCK BENCHES
def block_bench(script, folder, *options):
    """Runs one block bench of this corner in its own folder; returns its printed figures."""
    folder.mkdir(parents=True, exist_ok=True)
    env = os.environ | {"SIGNOFF_DIR": str(folder)}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script), *options], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    (folder / "bench.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"{script} failed with code {result.returncode}, see {folder / 'bench.log'}")
    (folder / "figures.txt").write_text(result.stdout)
    return figures_in(result.stdout)


# MODEL
def fit_model(work, corner):
    params = work / "params.json"
    command = [sys.executable, str(ROOT / "model" / "fit.py"), "--corner", corner,
               "--tuning", str(work / "ring" / "lean_tuning.csv"), "--pdmux", str(work / "pdmux" / "figures.txt"),
               "--out", str(params)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise BenchError(f"model fit failed:\n{result.stdout}{result.stderr}")
    return params


def run_model(work, mode, params, *options, name=None):
    folder = work / f"model_{name or mode}"
    command = [sys.executable, str(ROOT / "model" / "run.py"), "--params", str(params),
               "--run-dir", str(folder), "--build-dir", str(ROOT / "build"), "--no-build",
               "--n", str(N), "--mode", mode, *options]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"model run failed, see {folder / 'run.log'}")
    codes = json.loads((folder / "codes.json").read_text())
    return codes, figures_in(result.stdout), folder


def model_frequency(params, band, code):
    """Free-running ring frequency of the model at a band and a 16-bit code, in Hz."""
    low, high = params["band_low_mhz"][band], params["band_high_mhz"][band]
    return 1e6 * (low + (high - low) * (code / 2 ** FRACTION_BITS) / FULL_SCALE)


def lock_target_mhz(params):
    """Ring frequency at which N periods fill a reference period plus the offset at OTW 0."""
    curve = params.get("dtc_curve_ps")
    offset = curve[len(curve) // 2] if curve else params["offset_ps"]
    return N / (1 / params["fref_hz"] + offset * 1e-12) / 1e6


def preset(params):
    """Band whose line reaches the lock frequency nearest mid-scale, and the DAC code there."""
    target = lock_target_mhz(params)
    best = None
    for band, (low, high) in enumerate(zip(params["band_low_mhz"], params["band_high_mhz"])):
        code = (target - low) / (high - low) * FULL_SCALE
        if 0 <= code <= FULL_SCALE and (best is None or abs(code - 512) < abs(best[1] - 512)):
            best = (band, code)
    if best is None:
        raise BenchError(f"no band reaches {target:.1f} MHz")
    return best


def lock_code(params, band):
    """DAC code at which the band's line reaches the lock frequency."""
    dac = int(round((lock_target_mhz(params) - params["band_low_mhz"][band])
                    / (params["band_high_mhz"][band] - params["band_low_mhz"][band]) * FULL_SCALE))
    if not 0 <= dac <= FULL_SCALE:
        raise BenchError(f"the corrected line of band {band} puts the lock code at {dac}, outside the DAC")
    return dac


# TRANSISTOR DECKS
def prepare(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(os.environ["SIGNOFF_HEADER"], folder / "header.spice")
    shutil.copy(os.environ["SIGNOFF_NETLIST"], folder / "cells.spice")


ABORTS = ("Timestep too small", "simulation(s) aborted", "simulation interrupted", "Error")


def check_aborts(folder, code, text):
    found = [word for word in ABORTS if word in text]
    if code or found:
        raise BenchError(f"ngspice failed in {folder} ({', '.join(found) or f'exit code {code}'}), "
                         f"see {folder / 'ngspice.log'}")


def check_ngspice(folder, deck, code, text):
    check_aborts(folder, code, text)
    # A stepping method that fails can leave the next one a false operating point.
    if "stepping failed" in text:
        raise BenchError(f"no sure operating point in {folder}, see {folder / 'ngspice.log'}")


def ngspice_all(runs):
    """Runs each (folder, deck) side by side, logging to folder/ngspice.log; returns the logs.

    If one fails, the others are stopped.
    """
    return run_sessions([(folder, deck, folder / "ngspice.log") for folder, deck in runs], check_ngspice)


def ngspice(folder, deck):
    return ngspice_all([(folder, deck)])[0]


def full_waveform(folder, stop):
    """The run's waveform, which must reach its stop time."""
    waveform = read_wrdata(folder / "waveform.txt")
    if waveform.time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{folder}: the waveform ends at {waveform.time[-1] * 1e9:.3f} ns, "
                         f"before the stop time {stop * 1e9:.3f} ns")
    return waveform


def settled_bias(work, setup, code):
    """Mean NBIAS with the ring injected at a code, the value the DAC's filtered bias settles to."""
    folder = work / "free_bias"
    deck = loop_deck.free_run_deck(setup, code // 2 ** FRACTION_BITS, ROOT, FREE_RUN_NS * 1e-9,
                                   ("v(xjarim.nbias)",), injected=True)
    prepare(folder)
    (folder / "free.cir").write_text(deck)
    ngspice(folder, "free.cir")
    waveform = full_waveform(folder, FREE_RUN_NS * 1e-9)
    keep = waveform.time > FREE_RUN_SKIP_NS * 1e-9
    time_axis, nbias = waveform.time[keep], waveform.column("v(xjarim.nbias)")[keep]
    if time_axis.size < 2:
        raise BenchError(f"{folder}: no NBIAS samples after {FREE_RUN_SKIP_NS} ns")
    return float(np.trapezoid(nbias, time_axis) / (time_axis[-1] - time_axis[0]))


def write_loop_run(folder, setup, columns=loop_deck.WAVEFORM, batch=True):
    """The folder of one closed-loop run on transistors: cells, logic, noisy top level and deck."""
    prepare(folder)
    shutil.copy(ROOT / "build" / "jarim_cosim.so", folder)
    (folder / "jarim_cosim.hex").write_text(loop_deck.cosim_words(setup))
    pwl, _ = loop_deck.noise_pwl(setup["noise_v"], setup["cycles"], setup["seed"])
    top = (ROOT / "analog" / "jarim_analog.spice").read_text()
    (folder / loop_deck.NOISY_TOP).write_text(loop_deck.noisy_top(top, pwl))
    (folder / "loop.cir").write_text(loop_deck.deck(setup, ROOT, "./jarim_cosim.so", batch, columns))


# DETECTOR TIMING NOISE
BUDGET_FIGURES = ("detector_total_sigma_ps", "slew_pddata_mv_per_ps")


def detector_timing(work, params_path):
    """The noise budget's rms timing error at the detector (s) and the DATA edge's slew (V/s).

    The budget adds the detector's own noise, the reference buffer's and the ring's jitter over
    N cycles; the model runs with that error, and the transistor runs carry it as a voltage at
    the detector's DATA input, scaled by the slew."""
    folder = work / "budget"
    result = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"), "--params", str(params_path),
                             "--work", str(folder)], cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "budget_run.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"the noise budget failed, see {folder / 'budget_run.log'}")
    return budget_noise(result.stdout, folder / "budget_run.log")


def budget_noise(text, source):
    values = figures_in(text)
    missing = [name for name in BUDGET_FIGURES if name not in values]
    if missing:
        raise BenchError(f"{source}: the budget printed no {' and '.join(missing)}")
    sigma, slew = values["detector_total_sigma_ps"] * 1e-12, values["slew_pddata_mv_per_ps"] * 1e9
    if not (np.isfinite(sigma) and sigma > 0 and np.isfinite(slew) and slew > 0):
        raise BenchError(f"{source}: timing error {sigma} s or slew {slew} V/s is not a positive number")
    return sigma, slew


# LOCAL FIT WITH INJECTION
OUT, OSC, PDCLK, PDDATA = "v(xjarim.out)", "v(xjarim.osc)", "v(xjarim.pdclk)", "v(xjarim.pddata)"
INJECTED_COLUMNS = ("v(refb)", "v(clkout)", OUT, OSC, PDCLK, PDDATA)


@dataclass
class InjectedRun:
    """Figures of the injected cycles of one run (s). error and out_error are the mean replaced-cycle
    errors at CLKOUT and at OUT. memory holds the first MEMORY_PERIODS periods after the replaced
    edge less the free-running period, and moved the replaced period less it, both at OUT;
    clkout_memory and clkout_moved are the same at CLKOUT. skew is the detector's mean pin skew,
    PDDATA less PDCLK, of the edges it compares, and window the ring's window delay."""

    error: float
    out_error: float
    period: float
    memory: np.ndarray
    moved: float
    clkout_memory: np.ndarray
    clkout_moved: float
    skew: float
    window: float


def injected_runs(work, setup, codes):
    """Injected, then free-running, runs at each DAC code with the logic held, side by side.
    Returns an InjectedRun for each code."""
    free_after = (INJECTED_SKIP + INJECTED_CYCLES + 0.5) / FREF
    stop = (INJECTED_SKIP + INJECTED_CYCLES + FREE_CYCLES + 0.5) / FREF
    folders = [work / f"injected_{code}" for code in codes]
    decks = [loop_deck.free_run_deck(setup, code, ROOT, stop, INJECTED_COLUMNS, injected=True,
                                     free_after=free_after) for code in codes]

    for folder, deck in zip(folders, decks):
        prepare(folder)
        (folder / "free.cir").write_text(deck)
    ngspice_all([(folder, "free.cir") for folder in folders])
    return [injected_figures(full_waveform(folder, stop), setup["vdd"]) for folder in folders]


def injected_figures(waveform, vdd):
    refs = rising_edges(waveform.time, waveform.column("v(refb)"), vdd / 2, 0.05 * vdd)
    # The ring runs free from the first REF edge that is not injected.
    first_free = INJECTED_SKIP + INJECTED_CYCLES
    if refs.size <= first_free:
        raise BenchError(f"{waveform.source}: no REF edge after the injected cycles")
    error, period, clkout_memory, clkout_moved = edge_figures(waveform, vdd, "v(clkout)", refs[first_free])
    out_error, _, memory, moved = edge_figures(waveform, vdd, OUT, refs[first_free])
    skews, blocked = compared_edges(waveform, vdd, INJECTED_SKIP, INJECTED_CYCLES)
    window = float(blocked.mean()) - free_osc_delay(waveform, vdd, refs[first_free])
    return InjectedRun(error, out_error, period, memory, moved, clkout_memory, clkout_moved, float(skews.mean()),
                       window)


def edge_figures(waveform, vdd, column, free_from):
    """Mean replaced-cycle error, free-running period, period memory and the replaced edge's move (s)
    of the injected cycles, from one output's rising edges; the ring runs free after free_from."""
    periods = replaced_periods(waveform, vdd, INJECTED_SKIP, INJECTED_CYCLES, column)
    edges = rising_edges(waveform.time, waveform.column(column), vdd / 2, 0.05 * vdd)
    free = edges[edges > free_from]
    if free.size < N:
        raise BenchError(f"{waveform.source}: {free.size} free-running edges of {column}, {N} needed")
    period = float(np.polyfit(np.arange(free.size), free, 1)[0])
    errors = periods[:, 0] - periods[:, 1:].mean(axis=1)
    memory = periods[:, 1:1 + MEMORY_PERIODS].mean(axis=0) - period
    return float(errors.mean()), period, memory, float(periods[:, 0].mean()) - period


def first_between(edges, start, stop, name, source):
    found = edges[(edges > start) & (edges < stop)]
    if not found.size:
        raise BenchError(f"{source}: no {name} edge from {start * 1e9:.4f} to {stop * 1e9:.4f} ns")
    return float(found[0])


def compared_edges(waveform, vdd, first_ref, count):
    """For each injected reference cycle first_ref .. first_ref + count - 1: the detector's pin skew,
    PDDATA less PDCLK, of the edges it compares, and the time from the OUT edge before the replaced
    one to the OSC edge that the multiplexer blocks (s)."""
    edges = {name: rising_edges(waveform.time, waveform.column(name), vdd / 2, 0.05 * vdd)
             for name in ("v(refb)", OUT, OSC, PDCLK, PDDATA)}
    refs, outs, oscs = edges["v(refb)"], edges[OUT], edges[OSC]
    skews, blocked = [], []
    for index in range(first_ref, first_ref + count):
        if index + 1 >= refs.size:
            raise BenchError(f"{waveform.source}: the run holds only {refs.size} reference edges")
        replaced = np.searchsorted(outs, refs[index])
        if replaced < 1 or replaced + 1 >= outs.size:
            raise BenchError(f"{waveform.source}: no OUT edges around REF edge {index}")
        # The blocked edge comes after the OUT edge before the replaced one, and within half a
        # period after the replaced one, where the next OSC edge can't be.
        before = outs[replaced - 1]
        osc = first_between(oscs, before, (outs[replaced] + outs[replaced + 1]) / 2, "OSC", waveform.source)
        pdclk = first_between(edges[PDCLK], refs[index], refs[index + 1], "PDCLK", waveform.source)
        following = oscs[oscs > osc]
        pddata = first_between(edges[PDDATA], osc, following[0] if following.size else waveform.time[-1],
                               "PDDATA", waveform.source)
        skews.append(pddata - pdclk)
        blocked.append(osc - before)
    return np.array(skews), np.array(blocked)


def free_osc_delay(waveform, vdd, start):
    """Mean time from each free-running OUT edge after start to the next OSC edge (s)."""
    outs = rising_edges(waveform.time, waveform.column(OUT), vdd / 2, 0.05 * vdd)
    oscs = rising_edges(waveform.time, waveform.column(OSC), vdd / 2, 0.05 * vdd)
    outs = outs[outs > start]
    if outs.size < N:
        raise BenchError(f"{waveform.source}: {outs.size} free-running OUT edges, {N} needed")
    return float(np.mean([first_between(oscs, edge, following, "OSC", waveform.source) - edge
                          for edge, following in zip(outs[:-1], outs[1:])]))


def local_line(codes, periods):
    """Band line (MHz at code 0 and at full scale) through the free-running frequencies at two codes."""
    (low_code, high_code), (low_period, high_period) = codes, periods
    if high_code <= low_code:
        raise BenchError(f"codes {low_code} and {high_code} are not in rising order")
    slope = (1 / high_period - 1 / low_period) / (high_code - low_code) / 1e6
    if not slope > 0:
        raise BenchError(f"the ring does not speed up from code {low_code} to {high_code}")
    low = 1 / low_period / 1e6 - slope * low_code
    return low, low + slope * FULL_SCALE


def memory_at_lock(points):
    """Period memory and the replaced edge's move, both taken to a replaced-cycle error of zero
    along the line through the two codes' (error, memory, move), and the memory's change with the
    move (ps a ps).

    The model adds the slope times any further move, so a late reference step lengthens the
    periods after the replaced edge as it does on transistors."""
    (low_error, low_memory, low_moved), (high_error, high_memory, high_moved) = points
    if high_error == low_error:
        raise BenchError("the replaced-cycle error does not move between the two codes")
    if high_moved == low_moved:
        raise BenchError("the replaced edge's move is the same at the two codes")
    share = (0.0 - low_error) / (high_error - low_error)
    memory = low_memory + share * (high_memory - low_memory)
    moved = low_moved + share * (high_moved - low_moved)
    return memory, moved, (high_memory - low_memory) / (high_moved - low_moved)


def memory_keys(memory, moved, slope):
    return {"injected_period_error_ps": [round(value * 1e12, 3) for value in memory],
            "injected_moved_ps": round(moved * 1e12, 3),
            "injected_period_slope": [round(float(value), 5) for value in slope]}


def injected_balance(results, pd_skew):
    """Replaced-cycle error at CLKOUT and at OUT and the window delay (s) where the detector's pin
    skew reaches its balance pd_skew (s), along the line through the two codes' injected runs."""
    low, high = results
    if high.skew == low.skew:
        raise BenchError("the detector's pin skew does not move between the two codes")
    share = (pd_skew - low.skew) / (high.skew - low.skew)
    return {name: getattr(low, name) + share * (getattr(high, name) - getattr(low, name))
            for name in ("error", "out_error", "window")}


def loop_detector(params, balance):
    """Window delay, the output buffer's extra length of the replaced cycle, and the move of the
    detector's offset at every OTW (model sign), in ps, that put the model's balance at OTW 0 and
    DBT 0 where the transistors' lies (injected_balance). The model's balance error is linear in the
    move, which is read off two points of its equations."""
    window = balance["window"] * 1e12
    outbuf = (balance["error"] - balance["out_error"]) * 1e12
    trial = dict(params, window_delay_ps=window, outbuf_extra_ps=outbuf, loop_offset_ps=0.0)
    at_zero = model_run.balance_error_ps(trial, N, 0)
    rate = model_run.balance_error_ps(dict(trial, loop_offset_ps=1.0), N, 0) - at_zero
    if not rate:
        raise BenchError("the model's balance does not move with its detector offset")
    return window, outbuf, (balance["error"] * 1e12 - at_zero) / rate


def fit_codes(centre):
    low = int(max(0, min(FULL_SCALE - FIT_SPAN, round(centre) - FIT_SPAN // 2)))
    return low, low + FIT_SPAN


def needs_refit(codes, centre):
    """Whether the lock code lies too far outside the two measured codes to read it off them."""
    return not codes[0] - FIT_REACH <= centre <= codes[1] + FIT_REACH


def zero_error_code(codes, results):
    """Code at which the injected replaced-cycle error, linear between the two codes, is zero."""
    (low_code, high_code), (low_error, high_error) = codes, [result.error for result in results]
    if high_error == low_error:
        raise BenchError(f"the replaced-cycle error does not move from code {low_code} to {high_code}")
    return low_code + (0.0 - low_error) * (high_code - low_code) / (high_error - low_error)


def local_fit(work, setup, params_path, band, code, pd_skew):
    """Band line, period memory and the detector's balance near the model's lock code, measured on
    transistors, into the params; prints the balance figures.

    The period memory depends on how far the injection moves the edge, so a lock code far outside
    the two codes is measured again with two codes around it. The memory is taken at OUT, because
    the model adds the output buffer's part of the replaced cycle to its own measurement. pd_skew is
    the detector's pin skew at balance from the detector bench (s).
    """
    codes = fit_codes(code)
    results = injected_runs(work, dict(setup, band=band), codes)
    centre = zero_error_code(codes, results)
    if needs_refit(codes, centre):
        say(f"band {band}: zero replaced-cycle error near code {centre:.1f}, more than {FIT_REACH} codes "
            f"outside {codes[0]}..{codes[1]}")
        codes = fit_codes(centre)
        results = injected_runs(work, dict(setup, band=band), codes)
    params = json.loads(params_path.read_text())
    old = (params["band_low_mhz"][band], params["band_high_mhz"][band])
    low, high = local_line(codes, [result.period for result in results])
    params["band_low_mhz"][band] = round(low, 4)
    params["band_high_mhz"][band] = round(high, 4)

    # PERIOD MEMORY
    # The model as it was took the memory at CLKOUT and had none of the loop's detector terms.
    before = {key: value for key, value in params.items() if key not in model_run.LOOP_TERMS}
    before.update(memory_keys(*memory_at_lock([(result.error, result.clkout_memory, result.clkout_moved)
                                                for result in results])))
    memory, moved, slope = memory_at_lock([(result.error, result.memory, result.moved) for result in results])
    params.update(memory_keys(memory, moved, slope))
    params["injected_error_slope_ps"] = round((results[1].error - results[0].error) / (codes[1] - codes[0]) * 1e12, 4)

    # DETECTOR BALANCE
    balance = injected_balance(results, pd_skew)
    window, outbuf, loop_offset = loop_detector(params, balance)
    params.update(window_delay_ps=round(window, 3), outbuf_extra_ps=round(outbuf, 3),
                  loop_offset_ps=round(loop_offset, 3))
    params["sources"]["local_fit"] = str(work / "injected_*")
    params_path.write_text(json.dumps(params, indent=1) + "\n")
    transistor = balance["error"] * 1e12
    model_before = model_run.balance_error_ps(before, N, 0)
    model_after = model_run.balance_error_ps(params, N, 0)

    for value, result in zip(codes, results):
        say(f"band {band} code {value}: {1e-6 / result.period:.3f} MHz free-running, replaced-cycle error "
            f"{result.error * 1e12:+.2f} ps injected ({result.out_error * 1e12:+.2f} ps at OUT), replaced edge moved "
            f"{result.moved * 1e12:+.2f} ps at OUT, periods after it "
            f"{', '.join(f'{step * 1e12:+.2f}' for step in result.memory)} ps off the free-running one; detector pins "
            f"{result.skew * 1e12:+.2f} ps apart, window delay {result.window * 1e12:+.2f} ps")
    say(f"band {band} line from {old[0]:.2f}..{old[1]:.2f} MHz to {low:.2f}..{high:.2f} MHz; "
        f"periods after the replaced edge less the free-running one at OUT: "
        f"{', '.join(f'{value * 1e12:+.2f}' for value in memory)} ps at a move of {moved * 1e12:+.2f} ps, "
        f"changing by {', '.join(f'{value:+.4f}' for value in slope)} ps a ps")
    say(f"the detector balances at pins {pd_skew * 1e12:+.2f} ps apart, where the injected replaced-cycle error is "
        f"{transistor:+.2f} ps ({balance['out_error'] * 1e12:+.2f} ps at OUT) at OTW 0; the model's equations put "
        f"its balance at OTW 0 and DBT 0 at {model_before:+.2f} ps before and {model_after:+.2f} ps after a window "
        f"delay of {window:+.2f} ps in injected cycles, {outbuf:+.2f} ps of the output buffer on the replaced "
        f"cycle and a detector offset moved by {-loop_offset:+.2f} ps at every OTW (replaced edge late positive)")
    print(f"transistor_balance_error_ps = {transistor:.3f}")
    print(f"model_balance_before_ps = {model_before:.3f}")
    print(f"model_balance_after_ps = {model_after:.3f}")
    print(f"detector_balance_gap_ps = {transistor - model_before:.3f}")
    print(f"window_delay_ps = {window:.3f}")
    print(f"outbuf_extra_ps = {outbuf:.3f}")
    print(f"detector_offset_change_ps = {-loop_offset:.3f}")
    return params


# CLOSED LOOP
def step_one_run(work, setup):
    """One step-one run on transistors, driven until its first OTW move or STEP_ONE_LIMIT trace
    cycles; returns its logic trace and folder."""
    folder = work / f"transistor_{setup['name']}"
    write_loop_run(folder, dict(setup, cycles=STEP_ONE_LIMIT), batch=False)
    text = ""
    with open(folder / "ngspice.log", "w") as log:
        session = Session(folder, "loop.cir", log, BenchError)
        try:
            looked = START_SKIP + SETTLE_WINDOW
            text += session.send("set num_threads=1", f"stop when time > {trace_time(looked):.6e}", "run")
            while True:
                trace = read_trace(text, folder / "ngspice.log")
                if trace["cycle"].size <= looked:
                    raise BenchError(f"{folder}: the trace stops at cycle {trace['cycle'].size - 1}, "
                                     f"before cycle {looked}")
                if first_otw_move(trace) is not None or looked >= STEP_ONE_LIMIT - 1:
                    break
                looked = min(looked + CHUNK, STEP_ONE_LIMIT - 1)
                text += session.send("delete all", f"stop when time > {trace_time(looked):.6e}", "resume")
        finally:
            session.close()
    check_aborts(folder, 0, (folder / "ngspice.log").read_text(errors="replace")
                 .replace("simulation interrupted", ""))
    return trace, folder


def step_one_runs(work, setups):
    """The step-one runs side by side."""
    with ThreadPoolExecutor(len(setups)) as pool:
        return list(pool.map(lambda setup: step_one_run(work, setup), setups))


def replaced_periods(waveform, vdd, first_ref, count, column="v(clkout)"):
    """The N + 1 periods of an output (CLKOUT unless told) from the replaced one on, of reference
    cycles first_ref .. first_ref + count - 1."""
    time_axis = waveform.time
    refs = rising_edges(time_axis, waveform.column("v(refb)"), vdd / 2, 0.05 * vdd)
    outs = rising_edges(time_axis, waveform.column(column), vdd / 2, 0.05 * vdd)
    rows = []
    for index in range(first_ref, first_ref + count):
        if index >= refs.size:
            raise BenchError(f"the run holds only {refs.size} reference edges")
        replaced = np.searchsorted(outs, refs[index])
        if replaced < 1 or replaced + N > outs.size:
            raise BenchError(f"no complete reference cycle after REF edge {index}")
        rows.append(np.diff(outs[replaced - 1:replaced + N]))
    return np.array(rows)


def replaced_errors(waveform, vdd, first_ref, count):
    """Replaced-cycle period error (s) of reference cycles first_ref .. first_ref + count - 1."""
    periods = replaced_periods(waveform, vdd, first_ref, count)
    return periods[:, 0] - periods[:, 1:].mean(axis=1)


def ring_called_early(waveform, vdd, cycle):
    """Whether the detector's Q, as the logic reads it, says the ring came early in this cycle."""
    time_axis = waveform.time
    refs = rising_edges(time_axis, waveform.column("v(refb)"), vdd / 2, 0.05 * vdd)
    if cycle >= refs.size:
        raise BenchError(f"the run holds only {refs.size} reference edges")
    read = refs[cycle] + DECISION_DELAY
    if read > time_axis[-1]:
        raise BenchError(f"the run ends before the detector is read in reference cycle {cycle}")
    return bool(np.interp(read, time_axis, waveform.column("v(pdq)")) > vdd / 2)


def check_trace(trace, waveform, vdd, first, last):
    """The logic's detector samples of trace cycles first..last-1 must match Q in the waveform."""
    for cycle in range(first, last):
        if bool(trace["pd_q"][cycle]) != ring_called_early(waveform, vdd, cycle - TRACE_LAG):
            raise BenchError(f"the logic's trace and the waveform disagree on Q in trace cycle {cycle}")


def model_step_errors(folder):
    path = folder / "step.csv"
    if not path.is_file() or not path.read_text().strip():
        raise BenchError(f"{path}: missing or empty")
    rows = np.atleast_1d(np.genfromtxt(path, delimiter=",", names=True))
    if rows.dtype.names is None or not {"cycle", "replaced_error_ps"} <= set(rows.dtype.names):
        raise BenchError(f"{path}: no columns cycle and replaced_error_ps")
    if not (np.isfinite(rows["cycle"]).all() and np.isfinite(rows["replaced_error_ps"]).all()):
        raise BenchError(f"{path}: cycle or replaced_error_ps is not a number in every row")
    after = rows[rows["cycle"] >= 0]
    before = rows[rows["cycle"] < 0]
    if after.size < COMPARED_CYCLES or before.size < 3:
        raise BenchError(f"{folder / 'step.csv'} holds too few cycles around the step")
    return (after["replaced_error_ps"][:COMPARED_CYCLES] - before["replaced_error_ps"].mean()) * 1e-12


def step_error_pct(transistor, model):
    """Largest difference of the two step responses over the compared cycles, as a share of the model's peak."""
    if transistor.shape != model.shape or transistor.size == 0:
        raise BenchError("step responses of unequal length")
    if not (np.isfinite(transistor).all() and np.isfinite(model).all()):
        raise BenchError("step response holds a value that is not a number")
    peak = np.max(np.abs(model))
    if peak <= 0:
        raise BenchError("the model shows no step response")
    return 100.0 * np.max(np.abs(transistor - model)) / peak


def cpu_seconds():
    return sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for field in ("ru_utime", "ru_stime"))


# SETTLED LOCK RUN
class LockRun:
    """The lock run's waveform and trace, its settle window (None if it never settled) and the
    trace cycle after its measured cycles, where the step comes in a calibrated run."""

    def __init__(self, waveform, trace, folder, settle, measured_end, start_code):
        self.waveform, self.trace, self.folder = waveform, trace, folder
        self.settle, self.measured_end, self.start_code = settle, measured_end, start_code


def trace_time(cycle):
    """Time by which the logic has printed trace cycle `cycle`."""
    return (cycle + 0.5) / FREF + TRACE_DELAY


class LockSession:
    """The lock run on transistors, driven in an interactive session from the setup's codes until
    the settle test passes."""

    def __init__(self, work, setup, step):
        self.step = step
        self.limit = SETTLE_LIMIT + MEASURED_CYCLES + (STEP_CYCLES if step else 0)
        self.setup = dict(setup, cycles=self.limit, step_cycle=None, restarts=())
        self.folder = work / f"transistor_{setup['name']}"
        write_loop_run(self.folder, self.setup, batch=False)
        self.log = open(self.folder / "ngspice.log", "w")
        self.session = Session(self.folder, "loop.cir", self.log, BenchError)
        self.text = ""

    def close(self):
        self.session.close()
        self.log.close()

    def trace(self):
        return read_trace(self.text, self.folder / "ngspice.log")

    def waveform(self, name, columns):
        self.session.send("set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                          f"wrdata {name} {' '.join(columns)}")
        return read_wrdata(self.folder / name)

    def settle(self):
        """Runs until the settle test passes over a window that closes by SETTLE_LIMIT and over the
        MEASURED_CYCLES after it, looking every cycle. Those cycles are measured; with step, the reference
        then steps STEP_PS late for STEP_CYCLES, as reference_pwl with its step at the first cycle
        after them."""
        first = START_SKIP
        last = SETTLE_LIMIT + MEASURED_CYCLES - 1
        looked = first + SETTLE_WINDOW + MEASURED_CYCLES - 1
        self.text += self.session.send("set num_threads=1", f"stop when time > {trace_time(looked):.6e}", "run")
        while True:
            trace = self.trace()
            if trace["cycle"].size <= looked:
                raise BenchError(f"{self.folder}: the trace stops at cycle {trace['cycle'].size - 1}, "
                                 f"before cycle {looked}")
            settle = settle_point(trace, first, looked + 1, measured=MEASURED_CYCLES)
            if settle is not None or looked >= last:
                break
            looked += 1
            self.text += self.session.send("delete all", f"stop when time > {trace_time(looked):.6e}", "resume")

        # Looking every cycle, the measured cycles of the first window that passes end at this look.
        measured_end = settle.stop + MEASURED_CYCLES if settle else looked + 1
        if measured_end != looked + 1:
            raise BenchError(f"{self.folder}: the measured cycles end at {measured_end}, not at the look {looked}")
        end = measured_end + (STEP_CYCLES if self.step and settle else 0)
        if self.step and settle:
            # While REF is high in reference cycle measured_end, the PULSE source's delay grows by
            # STEP_PS, so that cycle's fall and every edge after it come STEP_PS late.
            self.text += self.session.send("delete all", f"stop when time > {(measured_end + 0.25) / FREF:.6e}",
                                           "resume")
            self.text += self.session.send(
                "delete all", f"alter @vref[pulse] = [ {loop_deck.reference_pulse(self.setup['vdd'], STEP_PS)} ]",
                f"stop when time > {(end + 0.5) / FREF:.6e}", "resume")
        elif settle:
            self.text += self.session.send("delete all", f"stop when time > {(end + 0.5) / FREF:.6e}", "resume")
        self.waveform("waveform.txt", loop_deck.WAVEFORM + BIAS_COLUMNS)
        stop = (end + 0.5) / FREF if settle else trace_time(looked)
        return LockRun(full_waveform(self.folder, stop), self.trace(), self.folder, settle, measured_end,
                       self.setup["code"])

    def check(self):
        # Each pause at a look prints "simulation interrupted", which is no abort here.
        check_aborts(self.folder, 0, (self.folder / "ngspice.log").read_text(errors="replace")
                     .replace("simulation interrupted", ""))


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/loop.py")
    parser.add_argument("--mode", choices=("cal", "fallback"), default="cal")
    parser.add_argument("--stop-after", choices=("model",))
    parser.add_argument("--transistor-corners", help="comma-separated corners at which the transistor loop "
                                                     "runs; elsewhere the bench prints the model's settled offset "
                                                     "and spur (default: every corner)")
    parser.add_argument("--start-offset-lsb", type=float, default=0.0,
                        help="start the lock run this many DAC LSB above the model's code, to show that "
                             "its balance does not hang on where it starts")
    args = parser.parse_args(argv)
    began = time.monotonic()

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set; run this bench through signoff")
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    transistors = args.transistor_corners is None or corner in args.transistor_corners.split(",")
    for built in ("jarim_cosim.so", "ring.osdi"):
        if not (ROOT / "build" / built).is_file():
            raise BenchError(f"build/{built} is missing; run make all first")

    # BLOCK RUNS
    # The lean band law and the detector run, each at most two ngspice sessions, side by side.
    with ThreadPoolExecutor(2) as pool:
        ring = pool.submit(block_bench, "lean_ring.py", work / "ring")
        pdmux = pool.submit(block_bench, "pdmux.py", work / "pdmux")
        ring.result()
        pdmux_figures = pdmux.result()
    params_path = fit_model(work, corner)
    params = json.loads(params_path.read_text())
    calibrated = args.mode == "cal"
    band, code = preset(params)
    setup = {"name": args.mode, "vdd": vdd, "mode": args.mode, "n": N, "otw_preset": 0, "gain": TRACKING_GAIN,
             "band": band, "code": int(round(code)) << FRACTION_BITS, "otw": 0, "dbt": 0, "cal_state": 2,
             "step_cycle": None, "step_ps": STEP_PS}

    # NOISE BUDGET AND LOCAL FIT
    # The budget reads the band lines near 700 MHz from its own copy of the first fit, and runs
    # beside the free-running probe and the injected runs, which correct the band's line. Where
    # no transistor loop runs, the model settles on the lean fit's line, without the probe and
    # the injected runs.
    budget_params = work / "budget_params.json"
    shutil.copyfile(params_path, budget_params)
    with ThreadPoolExecutor(1) as pool:
        noise = pool.submit(detector_timing, work, budget_params)
        if args.stop_after != "model" and transistors:
            setup["nbias_quiet"] = settled_bias(work, setup, setup["code"])
            say(f"NBIAS settles at {setup['nbias_quiet'] * 1e3:.2f} mV with the ring running")
            if "pd_skew_ps" not in pdmux_figures:
                raise BenchError(f"the detector bench printed no pd_skew_ps, see {work / 'pdmux' / 'bench.log'}")
            params = local_fit(work, setup, params_path, band, code, pdmux_figures["pd_skew_ps"] * 1e-12)
        sigma, slew = noise.result()
    noise_ps = f"{sigma * 1e12:.4f}"
    say(f"detector timing error {sigma * 1e12:.3f} ps rms from the noise budget ({work / 'budget'}), "
        f"{sigma * slew * 1e3:.2f} mV at DATA's slew of {slew * 1e-9:.3f} mV/ps")
    print(f"detector_sigma_ps = {sigma * 1e12:.4f}")
    print(f"detector_noise_mv = {sigma * slew * 1e3:.3f}")

    if args.stop_after == "model":
        codes, model_figures, _ = run_model(work, args.mode, params_path, "--noise-ps", noise_ps)
        for name in ("locked", "spo_ps"):
            if name in model_figures:
                print(f"model_{name} = {model_figures[name]:g}")
        print(f"model_otw = {codes['otw']}")
        print(f"model_dbt = {codes['dbt']}")
        return 0

    dac = lock_code(params, band)
    codes, model_figures, model_folder = run_model(work, args.mode, params_path, "--band", str(band), "--dac",
                                                   str(dac), "--noise-ps", noise_ps)
    if codes["band"] != band:
        raise BenchError(f"the model settled in band {codes['band']}, the local fit measured band {band}")
    for name in ("locked", "spo_ps"):
        if name in model_figures:
            print(f"model_{name} = {model_figures[name]:g}")
    print(f"model_otw = {codes['otw']}")
    print(f"model_dbt = {codes['dbt']}")
    if not transistors:
        model_only(model_figures, corner, args.transistor_corners)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 0

    # TRANSISTOR RUNS
    # The lock run starts once from the model's codes and settles; step one starts on either side
    # of the model's OTW beside it, in runs of its own.
    setup.update(band=codes["band"], code=codes["code"] + int(round(args.start_offset_lsb * CODE_LSB)),
                 otw=codes["otw"] if calibrated else 0, dbt=codes["dbt"] if calibrated else 0,
                 noise_v=sigma * slew, seed=NOISE_SEED)
    step_setups = []
    if calibrated:
        # Step one decides once the integral path has absorbed the OTW it starts from, so each
        # run starts from the code at which the model, with that OTW held, settles.
        held = {}
        with ThreadPoolExecutor(2) as pool:
            for name, sign in (("above", 1), ("below", -1)):
                otw = codes["otw"] + sign * STEP_ONE_OFFSET
                held[name] = (otw, pool.submit(run_model, work, "fallback", params_path, "--band", str(band),
                                               "--dac", str(dac), "--otw", str(otw), "--otw-preset", str(otw),
                                               "--noise-ps", noise_ps, name=f"held_{name}"))
        for name, sign in (("above", 1), ("below", -1)):
            otw, future = held[name]
            start = future.result()[0]
            if start["band"] != codes["band"]:
                raise BenchError(f"the model with OTW held at {otw} settled in band {start['band']}, "
                                 f"not {codes['band']}")
            step_setups.append(dict(setup, name=f"step_one_{name}", otw=otw, dbt=0, cal_state=0,
                                    code=start["code"], cycles=STEP_ONE_LIMIT, seed=NOISE_SEED + sign))
    say(f"lock run from band {setup['band']}, code {setup['code'] / CODE_LSB:.2f} ({args.start_offset_lsb:+g} LSB "
        f"from the model's), OTW {setup['otw']}, DBT {setup['dbt']}, filtered bias {setup['nbias_quiet'] * 1e3:.3f} mV, "
        f"settled by trace cycle {SETTLE_LIMIT} at the latest"
        + "".join(f"; {run['name']} up to {run['cycles']} cycles" for run in step_setups))
    session = LockSession(work, setup, calibrated)
    try:
        with ThreadPoolExecutor(1) as pool:
            steps = pool.submit(step_one_runs, work, step_setups) if step_setups else None
            lock = session.settle()
            step_runs = steps.result() if steps else []
    finally:
        session.close()
    session.check()
    judge(lock, step_runs, model_figures, model_folder, calibrated, vdd)
    say(f"wall time {(time.monotonic() - began) / 60:.1f} min")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


def model_only(figures, corner, corners):
    """The model's settled offset and spur as the bench's own, where no transistor loop runs."""
    missing = [name for name in ("spo_ps", "spur_dbc", "locked") if name not in figures]
    if missing:
        raise BenchError(f"the model's settling run printed no {', '.join(missing)}")
    say(f"no transistor loop at {corner} (it runs at {corners}): spo_ps and spur_dbc below are the model's, "
        f"on the lean fit's band line, over the last 100 cycles of its settling run, locked {int(figures['locked'])}")
    print("model_figures = 1")
    print(f"spo_ps = {figures['spo_ps']:.3f}")
    print(f"spur_dbc = {figures['spur_dbc']:.2f}")


def judge(lock, step_runs, model_figures, model_folder, calibrated, vdd):
    """Prints the figures of the transistor runs: the lock run first, then the step-one runs."""
    trace, folder, settle = lock.trace, lock.folder, lock.settle
    start = replaced_errors(lock.waveform, vdd, START_SKIP, START_CYCLES)
    say(f"the run started from the model's codes with replaced-cycle errors of "
        f"{', '.join(f'{value * 1e12:+.2f}' for value in start)} ps over trace cycles {START_SKIP}.."
        f"{START_SKIP + START_CYCLES - 1}")
    print(f"start_error_ps = {start.mean() * 1e12:.2f}")
    if settle is None:
        last = trace["cycle"].size
        duty, balance, trend = window_state(trace, last - SETTLE_WINDOW, last)
        say(f"not settled by trace cycle {last - 1} of {folder}: over the last {SETTLE_WINDOW} cycles the "
            f"detector duty was {duty:.3f} against {balance:.3f} for DBT and the code moved {trend:+.3f} LSB; "
            f"no offset, spur or power is taken from it")
        print("settled = 0")
        print(f"settle_cycles = {last}")
        print(f"unsettled_duty_error = {duty - balance:.3f}")
        print(f"unsettled_trend_lsb = {trend:.3f}")
        if calibrated:
            step_one(step_runs)
            print("locked = 0")
        return

    measured_end = lock.measured_end
    say(f"settled over trace cycles {settle.start}..{settle.stop - 1}: detector duty {settle.duty:.3f} "
        f"against {settle.balance:.3f} for DBT, code trend {settle.trend_lsb:+.3f} LSB")
    print("settled = 1")
    print(f"settle_cycles = {settle.stop}")
    if trace["cycle"].size < measured_end:
        raise BenchError(f"{folder}: the trace holds {trace['cycle'].size} cycles, {measured_end} needed")
    check_trace(trace, lock.waveform, vdd, settle.stop, measured_end)
    window = slice(settle.stop, measured_end)
    start_error = (trace["code"][window].mean() - lock.start_code) / CODE_LSB
    print(f"start_code_error_lsb = {start_error:.2f}")
    duty, balance, trend = window_state(trace, settle.stop, measured_end)
    measured_settled = settle_point(trace, settle.stop, measured_end, window=MEASURED_CYCLES) is not None
    say(f"measured cycles {settle.stop}..{measured_end - 1}: detector duty {duty:.3f} against {balance:.3f} "
        f"for DBT, code trend {trend:+.3f} LSB, {'' if measured_settled else 'not '}passing the settle test")
    print(f"measured_settled = {int(measured_settled)}")

    keep = lock.waveform.time < (measured_end + 0.5) / FREF
    lock_part = Waveform(lock.waveform.names, lock.waveform.data[keep],
                         f"{folder}/waveform.txt before cycle {measured_end}")
    figures = measure(lock_part, N, FREF, vdd, MEASURED_CYCLES, ref="v(refb)", out="v(clkout)", lock="v(vlock)",
                      supplies=("i(vdd)",))
    say(f"offset {figures.spo_signed_ps:+.3f} ps and spur {figures.spur_dbc:.2f} dBc over settled transistor "
        f"cycles {settle.stop}..{measured_end - 1} of {folder}, started from the codes of the model's settling "
        f"run {model_folder}")
    print(f"spo_ps = {figures.spo_ps:.3f}")
    print(f"spo_signed_ps = {figures.spo_signed_ps:.3f}")
    print(f"spo_stderr_ps = {figures.spo_stderr_ps:.3f}")
    print(f"spur_dbc = {figures.spur_dbc:.2f}")

    if calibrated:
        locked = lock_figures(trace, figures, model_figures.get("locked") == 1, measured_end)
        if not measured_settled:
            say("not locked: the measured cycles do not pass the settle test")
            locked = False
        print(f"power_mw = {figures.power_mw:.4f}")
        step_response(lock.waveform, model_folder, measured_end, vdd)
        step_one(step_runs)
        print(f"locked = {int(locked)}")


def lock_figures(trace, figures, model_locked, step_cycle):
    """Lock from the two runs: the model's settling run locked, the transistor cycles held the
    right count, and the logic lowered the code after the late reference step."""
    locked = figures.locked and model_locked
    if not model_locked:
        say("not locked: the model's settling run did not end locked")
    if not figures.locked:
        say(f"not locked: {figures.reason}")
    sample, change = step_correction(trace, step_cycle + TRACE_LAG)
    right = late_step_corrected(trace, step_cycle + TRACE_LAG, TRACKING_GAIN)
    say(f"after the {STEP_PS:g} ps late reference step the detector gave {sample} and the logic moved the "
        f"code by {change:+d} (1/{CODE_LSB} LSB)")
    print(f"step_code_right = {int(right)}")
    if not right:
        say("not locked: the logic did not lower the code after the late reference step")
    return locked and right


def cycle_means(waveform, column, first, count):
    """Time-weighted means of a column over reference cycles first .. first + count - 1, each cycle
    running from a quarter into its reference cycle, where the step comes, to a quarter into the next."""
    means = []
    for cycle in range(first, first + count):
        start, stop = (cycle + 0.25) / FREF, (cycle + 1.25) / FREF
        keep = (waveform.time >= start) & (waveform.time <= stop)
        if waveform.time[-1] < stop * (1 - 1e-6) or np.count_nonzero(keep) < 2:
            raise BenchError(f"{waveform.source}: no samples of {column} over reference cycle {cycle}")
        time_axis, values = waveform.time[keep], waveform.column(column)[keep]
        means.append(float(np.trapezoid(values, time_axis) / (time_axis[-1] - time_axis[0])))
    return np.array(means)


def bias_step_move(waveform, step_cycle, before, after):
    """The largest move (V, signed) of the DAC's filtered bias, as a cycle mean, over the after
    reference cycles from the step against its mean over the before cycles ahead of it."""
    column = "v(xjarim.xdac.nbias_quiet)"
    reference = cycle_means(waveform, column, step_cycle - before, before).mean()
    moves = cycle_means(waveform, column, step_cycle, after) - reference
    return float(moves[np.argmax(np.abs(moves))])


def step_response(waveform, model_folder, step_cycle, vdd):
    move = bias_step_move(waveform, step_cycle, MEASURED_CYCLES, STEP_CYCLES)
    print(f"bias_step_mv = {move * 1e3:.4f}")
    say(f"the DAC's filtered bias moved by at most {move * 1e3:+.4f} mV over the {STEP_CYCLES} cycles after the "
        f"{STEP_PS:g} ps step, against its mean over the {MEASURED_CYCLES} measured cycles")
    before = replaced_errors(waveform, vdd, step_cycle - STEP_BEFORE, STEP_BEFORE)
    after = replaced_errors(waveform, vdd, step_cycle, COMPARED_CYCLES)
    model = model_step_errors(model_folder)
    transistor = after - before.mean()
    print(f"step_error_pct = {step_error_pct(transistor, model):.2f}")
    say("step response, ps (transistors / model): " + ", ".join(
        f"{t * 1e12:.1f}/{m * 1e12:.1f}" for t, m in zip(transistor, model)))


def step_one(runs):
    moves = {}
    for (trace, folder), name in zip(runs, ("above", "below")):
        move = first_otw_move(trace)
        moves[name] = move
        if move is None:
            say(f"step one started {name}: OTW {trace['otw'][0]} never moved ({folder})")
        else:
            say(f"step one started {name}: post-gate samples {move.samples}, OTW {move.before} to "
                f"{move.after} in trace cycle {move.cycle}")
    right, reason = step_one_verdict(moves["above"], moves["below"])
    if not right:
        say(f"step one on transistors: {reason}")
    print(f"step_one_right = {int(right)}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasurementError, SessionError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
