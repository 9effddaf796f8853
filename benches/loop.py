import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop_deck  # noqa: E402
import shared_results  # noqa: E402
from side_by_side import run_sessions  # noqa: E402
from meas import MeasurementError  # noqa: E402
from meas.edges import rising_edges  # noqa: E402
from meas.loopfig import measure  # noqa: E402
from meas.trace import (CODE_LSB, first_otw_move, late_step_corrected, read_trace,  # noqa: E402
                        step_correction, step_one_verdict, window_state)
from meas.wrdata import Waveform, read_wrdata  # noqa: E402

N = 7
FREF = loop_deck.FREF
FULL_SCALE = 1023
FRACTION_BITS = 6
DECISION_DELAY = 0.5 / loop_deck.FREF  # the logic reads Q on the falling reference edge
STEP_PS = 50.0
COMPARED_CYCLES = 10
FREE_RUN_NS = 40.0
FREE_RUN_SKIP_NS = 15.0
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eEinfa]+)\s*$")

# LOCK RUN COUNTS
# The full form, a transistor run from the model's codes until a settle test passes, took
# 81 CPU minutes and 48.5 minutes of wall time at tt, and its integral path moves the code
# by about one LSB in 32 cycles, so it does not settle from a start one LSB off in the
# cycles it can afford. The specification's two runs serve in its place: the model's
# settling run at this corner, fitted to the block benches, and ten reference cycles on
# transistors started from the codes the model settled at, which show the right count and,
# after a late reference step, a correction of the right sign.
# The ring starts from rest, and its replaced cycle is hundreds of ps off for the first four
# reference cycles after reset (up to REF edge 4 at tt), so the measured cycles start later.
START_SKIP = 8  # trace cycles of reset and ring start before the measured cycles
MEASURED_CYCLES = 10
STEP_BEFORE = 5
STEP_CYCLES = 11
TRACE_LAG = 1  # trace cycle k holds the detector's call on REF rise k - 1

# STEP ONE RUNS
# The logic's fixed LFSR seed gates REF edges 9, 17, 26 and 35 of the trace, so the decision on
# the fourth post-gate sample moves OTW from trace cycle 39 to 40; a tie of the samples moves
# nothing until four more, far beyond any run of this bench.
STEP_ONE_CYCLES = 42
STEP_ONE_OFFSET = 32  # OTW codes either side of the model's

# LOCAL FIT
FIT_SPAN = 64
# The replaced-cycle error and the period memory are straight lines of the code over the
# +-100 ps that a span moves the injected edge, so a lock code up to half a span outside
# the two codes is read off them; one further out is measured again around it.
FIT_REACH = FIT_SPAN // 2
INJECTED_SKIP = 4
INJECTED_CYCLES = 4
FREE_CYCLES = 3
MEMORY_PERIODS = 3

NOISE_SEED = 11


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
               "--tuning", str(work / "ring" / "tuning.csv"), "--pdmux", str(work / "pdmux" / "figures.txt"),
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


def check_noise_ngspice(folder, deck, code, text):
    """check_ngspice for the detector's .noise deck, where a failed stepping method may be
    followed by one that completes.

    At ff and -40 C dynamic gmin stepping fails at some points of the trip-point sweeps and true
    gmin stepping then completes. The deck reads only the input stages' trip point and their
    noise there, and the input stages drive the latch's gates alone, so a point counts as sure
    when a later method completed. A failure that no method follows up still fails the deck."""
    check_aborts(folder, code, text)
    pending = False
    for line in text.splitlines():
        if "stepping failed" in line:
            pending = True
        elif "stepping completed" in line:
            pending = False
        elif pending and ("Starting dynamic gmin" in line or "Data Rows" in line):
            raise BenchError(f"no sure operating point in {folder}, see {folder / 'ngspice.log'}")
    if pending:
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


def shared_run(work, kind, decks, make):
    """make() once in a sign-off run for these decks on this corner's cells and header.

    The cal and fallback benches of a corner start from the same band and code, so their free
    and injected runs with the logic held, and the detector's .noise run, are the same decks.
    The top level goes into the key beside the decks, so the blocks it reaches count too."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    top = (ROOT / "analog" / "jarim_analog.spice").read_text()
    digest = shared_results.key(kind, header, cells, [*decks, top])
    with shared_results.entry(work, kind, digest) as (stored, save):
        if stored is not None:
            say(f"{kind} read from the run made in {stored['made_in']} on the same cells, header and decks "
                f"(key {digest})")
            return stored["result"]
        result = make()
        save({"result": result})
        return result


def settled_bias(work, setup, code):
    """Mean NBIAS while the ring runs free, the value the DAC's filtered bias settles to."""
    folder = work / "free_bias"
    deck = loop_deck.free_run_deck(setup, code // 2 ** FRACTION_BITS, ROOT, FREE_RUN_NS * 1e-9,
                                   ("v(xjarim.nbias)",))

    def make():
        prepare(folder)
        (folder / "free.cir").write_text(deck)
        ngspice(folder, "free.cir")
        waveform = full_waveform(folder, FREE_RUN_NS * 1e-9)
        keep = waveform.time > FREE_RUN_SKIP_NS * 1e-9
        time_axis, nbias = waveform.time[keep], waveform.column("v(xjarim.nbias)")[keep]
        if time_axis.size < 2:
            raise BenchError(f"{folder}: no NBIAS samples after {FREE_RUN_SKIP_NS} ns")
        return float(np.trapezoid(nbias, time_axis) / (time_axis[-1] - time_axis[0]))

    return shared_run(work, "free_bias", [deck], make)


# DETECTOR NOISE
def detector_noise(work, vdd):
    """rms input noise of the detector (V), its DATA and CLK input stages added in power."""
    folder = work / "detector_noise"
    deck = loop_deck.detector_noise_deck(vdd)

    def make():
        prepare(folder)
        (folder / "noise.cir").write_text(deck)
        log = run_sessions([(folder, "noise.cir", folder / "ngspice.log")], check_noise_ngspice)[0]
        return noise_figures(log, folder)

    total, paths = shared_run(work, "detector_noise", [deck], make)
    return float(total), {name: float(value) for name, value in paths.items()}


def noise_figures(text, source):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*noise_(data|clock)_v\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{source}: '{line.strip()}' holds no number") from None
    missing = [name for name in ("data", "clock") if name not in values]
    if missing:
        raise BenchError(f"{source}: no noise figure for the {' and '.join(missing)} path")
    if not all(np.isfinite(value) and value > 0 for value in values.values()):
        raise BenchError(f"{source}: detector noise {values} is not a positive number")
    return float(np.hypot(values["data"], values["clock"])), values


# LOCAL FIT WITH INJECTION
def injected_runs(work, setup, codes):
    """Injected, then free-running, runs at each DAC code with the logic held, side by side.

    Returns for each code the mean replaced-cycle error (s), the free-running period (s) and
    the first MEMORY_PERIODS periods after the replaced edge less the free-running period (s).
    """
    free_after = (INJECTED_SKIP + INJECTED_CYCLES + 0.5) / FREF
    stop = (INJECTED_SKIP + INJECTED_CYCLES + FREE_CYCLES + 0.5) / FREF
    folders = [work / f"injected_{code}" for code in codes]
    decks = [loop_deck.free_run_deck(setup, code, ROOT, stop, ("v(refb)", "v(clkout)"), injected=True,
                                     free_after=free_after) for code in codes]

    def make():
        for folder, deck in zip(folders, decks):
            prepare(folder)
            (folder / "free.cir").write_text(deck)
        ngspice_all([(folder, "free.cir") for folder in folders])
        figures = [injected_figures(full_waveform(folder, stop), setup["vdd"]) for folder in folders]
        return [(error, period, [float(value) for value in memory], moved)
                for error, period, memory, moved in figures]

    results = shared_run(work, "injected", decks, make)
    return [(float(error), float(period), np.asarray(memory, dtype=float), float(moved))
            for error, period, memory, moved in results]


def injected_figures(waveform, vdd):
    errors = replaced_errors(waveform, vdd, INJECTED_SKIP, INJECTED_CYCLES)
    periods = replaced_periods(waveform, vdd, INJECTED_SKIP, INJECTED_CYCLES)
    refs = rising_edges(waveform.time, waveform.column("v(refb)"), vdd / 2, 0.05 * vdd)
    outs = rising_edges(waveform.time, waveform.column("v(clkout)"), vdd / 2, 0.05 * vdd)
    # The ring runs free from the first REF edge that is not injected.
    first_free = INJECTED_SKIP + INJECTED_CYCLES
    if refs.size <= first_free:
        raise BenchError(f"{waveform.source}: no REF edge after the injected cycles")
    free = outs[outs > refs[first_free]]
    if free.size < N:
        raise BenchError(f"{waveform.source}: {free.size} free-running OUT edges, {N} needed")
    period = float(np.polyfit(np.arange(free.size), free, 1)[0])
    memory = periods[:, 1:1 + MEMORY_PERIODS].mean(axis=0) - period
    moved = float(periods[:, 0].mean()) - period
    return float(errors.mean()), period, memory, moved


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


def memory_at_lock(results):
    """Period memory and the replaced edge's move, both taken to a replaced-cycle error of zero
    along the line through the two codes, and the memory's change with the move (ps a ps).

    The model adds the slope times any further move, so a late reference step lengthens the
    periods after the replaced edge as it does on transistors."""
    (low_error, _, low_memory, low_moved), (high_error, _, high_memory, high_moved) = results
    if high_error == low_error:
        raise BenchError("the replaced-cycle error does not move between the two codes")
    if high_moved == low_moved:
        raise BenchError("the replaced edge's move is the same at the two codes")
    share = (0.0 - low_error) / (high_error - low_error)
    memory = low_memory + share * (high_memory - low_memory)
    moved = low_moved + share * (high_moved - low_moved)
    return memory, moved, (high_memory - low_memory) / (high_moved - low_moved)


def fit_codes(centre):
    low = int(max(0, min(FULL_SCALE - FIT_SPAN, round(centre) - FIT_SPAN // 2)))
    return low, low + FIT_SPAN


def needs_refit(codes, centre):
    """Whether the lock code lies too far outside the two measured codes to read it off them."""
    return not codes[0] - FIT_REACH <= centre <= codes[1] + FIT_REACH


def zero_error_code(codes, results):
    """Code at which the injected replaced-cycle error, linear between the two codes, is zero."""
    (low_code, high_code), (low_error, high_error) = codes, [result[0] for result in results]
    if high_error == low_error:
        raise BenchError(f"the replaced-cycle error does not move from code {low_code} to {high_code}")
    return low_code + (0.0 - low_error) * (high_code - low_code) / (high_error - low_error)


def local_fit(work, setup, params_path, band, code):
    """Band line and period memory near the model's lock code, measured on transistors, into the params.

    The period memory depends on how far the injection moves the edge, so a lock code far outside
    the two codes is measured again with two codes around it.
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
    low, high = local_line(codes, [result[1] for result in results])
    params["band_low_mhz"][band] = round(low, 4)
    params["band_high_mhz"][band] = round(high, 4)
    memory, moved, slope = memory_at_lock(results)
    params["injected_period_error_ps"] = [round(value * 1e12, 3) for value in memory]
    params["injected_moved_ps"] = round(moved * 1e12, 3)
    params["injected_period_slope"] = [round(float(value), 5) for value in slope]
    params["sources"]["local_fit"] = str(work / "injected_*")
    params_path.write_text(json.dumps(params, indent=1) + "\n")
    for value, (error, period, after, move) in zip(codes, results):
        say(f"band {band} code {value}: {1e-6 / period:.3f} MHz free-running, replaced-cycle error "
            f"{error * 1e12:+.2f} ps injected, replaced edge moved {move * 1e12:+.2f} ps, periods after it "
            f"{', '.join(f'{step * 1e12:+.2f}' for step in after)} ps off the free-running one")
    say(f"band {band} line from {old[0]:.2f}..{old[1]:.2f} MHz to {low:.2f}..{high:.2f} MHz; "
        f"periods after the replaced edge less the free-running one: "
        f"{', '.join(f'{value * 1e12:+.2f}' for value in memory)} ps at a move of {moved * 1e12:+.2f} ps, "
        f"changing by {', '.join(f'{value:+.4f}' for value in slope)} ps a ps")
    return params


# CLOSED LOOP
def transistor_loops(work, setups):
    """Closed-loop runs on transistors, side by side; returns their waveforms, logic traces and folders."""
    folders = []
    for setup in setups:
        folder = work / f"transistor_{setup['name']}"
        prepare(folder)
        shutil.copy(ROOT / "build" / "jarim_cosim.so", folder)
        (folder / "jarim_cosim.hex").write_text(loop_deck.cosim_words(setup))
        if setup.get("noise_v") is not None:
            pwl, _ = loop_deck.noise_pwl(setup["noise_v"], setup["cycles"], setup["seed"])
            top = (ROOT / "analog" / "jarim_analog.spice").read_text()
            (folder / loop_deck.NOISY_TOP).write_text(loop_deck.noisy_top(top, pwl))
        (folder / "loop.cir").write_text(loop_deck.deck(setup, ROOT, "./jarim_cosim.so"))
        folders.append(folder)
    logs = ngspice_all([(folder, "loop.cir") for folder in folders])
    runs = []
    for setup, folder, log in zip(setups, folders, logs):
        waveform = full_waveform(folder, (setup["cycles"] + 0.5) / FREF)
        runs.append((waveform, read_trace(log, folder / "ngspice.log"), folder))
    return runs


def replaced_periods(waveform, vdd, first_ref, count):
    """The N + 1 OUT periods from the replaced one on, of reference cycles first_ref .. first_ref + count - 1."""
    time_axis = waveform.time
    refs = rising_edges(time_axis, waveform.column("v(refb)"), vdd / 2, 0.05 * vdd)
    outs = rising_edges(time_axis, waveform.column("v(clkout)"), vdd / 2, 0.05 * vdd)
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


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/loop.py")
    parser.add_argument("--mode", choices=("cal", "fallback"), default="cal")
    parser.add_argument("--stop-after", choices=("model",))
    parser.add_argument("--corners", help="comma-separated corners at which the transistor loop runs; "
                                          "elsewhere the bench stops with an error (default: every corner)")
    args = parser.parse_args(argv)
    began = time.monotonic()

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set; run this bench through signoff")
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if args.corners is not None and corner not in args.corners.split(","):
        raise BenchError(f"the transistor loop is not run at corner {corner}: this bench runs it at "
                         f"{args.corners} only (--corners)")
    for built in ("jarim_cosim.so", "ring.osdi"):
        if not (ROOT / "build" / built).is_file():
            raise BenchError(f"build/{built} is missing; run make all first")

    # BLOCK BENCHES
    # Each holds at most two ngspice sessions, so both run at once.
    with ThreadPoolExecutor(2) as pool:
        ring = pool.submit(block_bench, "ring.py", work / "ring", "--tuning-only")
        pdmux = pool.submit(block_bench, "pdmux.py", work / "pdmux")
        ring.result(), pdmux.result()
    params_path = fit_model(work, corner)
    params = json.loads(params_path.read_text())

    if args.stop_after == "model":
        codes, model_figures, _ = run_model(work, args.mode, params_path)
        for name in ("locked", "spo_ps"):
            if name in model_figures:
                print(f"model_{name} = {model_figures[name]:g}")
        print(f"model_otw = {codes['otw']}")
        print(f"model_dbt = {codes['dbt']}")
        say("cold_start_us, rj_ps and crossover_mhz are not printed: the band search and the noise "
            "budget are not built")
        return 0

    # LOCAL FIT
    # The model's band line is corrected near its lock code from the transistor ring, injected
    # with the logic held, before the model settles. The model's codes then start the
    # transistor loop as they are.
    calibrated = args.mode == "cal"
    band, code = preset(params)
    setup = {"name": args.mode, "vdd": vdd, "mode": args.mode, "n": N, "otw_preset": 0, "gain": 3,
             "band": band, "code": int(round(code)) << FRACTION_BITS, "otw": 0, "dbt": 0, "cal_state": 2,
             "step_cycle": None, "step_ps": STEP_PS}
    # The detector's .noise run is needed only by the transistor loop, so it runs beside the
    # free-running and injected runs.
    with ThreadPoolExecutor(1) as pool:
        noise = pool.submit(detector_noise, work, vdd)
        setup["nbias_quiet"] = settled_bias(work, setup, setup["code"])
        say(f"NBIAS settles at {setup['nbias_quiet'] * 1e3:.2f} mV with the ring running")
        params = local_fit(work, setup, params_path, band, code)
        noise_v, paths = noise.result()
    say(f"detector input noise {noise_v * 1e6:.1f} uV rms (DATA stage {paths['data'] * 1e6:.1f}, "
        f"CLK stage {paths['clock'] * 1e6:.1f}), .noise in {work / 'detector_noise'}")
    print(f"detector_noise_uv = {noise_v * 1e6:.2f}")
    dac = int(round((lock_target_mhz(params) - params["band_low_mhz"][band])
                    / (params["band_high_mhz"][band] - params["band_low_mhz"][band]) * FULL_SCALE))
    if not 0 <= dac <= FULL_SCALE:
        raise BenchError(f"the corrected line of band {band} puts the lock code at {dac}, outside the DAC")
    codes, model_figures, model_folder = run_model(work, args.mode, params_path, "--band", str(band),
                                                   "--dac", str(dac))
    for name in ("locked", "spo_ps"):
        if name in model_figures:
            print(f"model_{name} = {model_figures[name]:g}")
    print(f"model_otw = {codes['otw']}")
    print(f"model_dbt = {codes['dbt']}")
    if codes["band"] != band:
        raise BenchError(f"the model settled in band {codes['band']}, the local fit measured band {band}")

    # TRANSISTOR LOOP
    # The lock run starts from the model's codes with calibration done, is measured, then
    # the reference steps late. Beside it, step one starts on either side of the model's OTW.
    measured_end = START_SKIP + MEASURED_CYCLES
    setup.update(band=codes["band"], code=codes["code"], otw=codes["otw"] if calibrated else 0,
                 dbt=codes["dbt"] if calibrated else 0, noise_v=noise_v, seed=NOISE_SEED)
    setups = [dict(setup, step_cycle=measured_end if calibrated else None,
                   cycles=measured_end + (STEP_CYCLES if calibrated else 0))]
    if calibrated:
        # Step one decides once the integral path has absorbed the OTW it starts from, so each
        # run starts from the code at which the model, with that OTW held, settles.
        held = {}
        with ThreadPoolExecutor(2) as pool:
            for name, sign in (("above", 1), ("below", -1)):
                otw = codes["otw"] + sign * STEP_ONE_OFFSET
                held[name] = (otw, pool.submit(run_model, work, "fallback", params_path, "--band", str(band),
                                               "--dac", str(dac), "--otw", str(otw), "--otw-preset", str(otw),
                                               name=f"held_{name}"))
        for name, sign in (("above", 1), ("below", -1)):
            otw, future = held[name]
            start = future.result()[0]
            if start["band"] != codes["band"]:
                raise BenchError(f"the model with OTW held at {otw} settled in band {start['band']}, "
                                 f"not {codes['band']}")
            setups.append(dict(setup, name=f"step_one_{name}", otw=otw, dbt=0, cal_state=0, code=start["code"],
                               cycles=STEP_ONE_CYCLES, seed=NOISE_SEED + sign))
    say(f"transistor runs from band {codes['band']}, code {codes['code'] / CODE_LSB:.2f}, OTW {setup['otw']}, "
        f"DBT {setup['dbt']}: " + ", ".join(f"{run['name']} {run['cycles']} cycles" for run in setups))
    runs = transistor_loops(work, setups)
    judge(runs, codes, model_figures, model_folder, calibrated, vdd)
    say(f"wall time {(time.monotonic() - began) / 60:.1f} min")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


def judge(runs, codes, model_figures, model_folder, calibrated, vdd):
    """Prints the figures of the transistor runs: the lock run first, then the step-one runs."""
    measured_end = START_SKIP + MEASURED_CYCLES
    waveform, trace, folder = runs[0]

    # MEASURED CYCLES
    if trace["cycle"].size < measured_end:
        raise BenchError(f"{folder}: the trace holds {trace['cycle'].size} cycles, {measured_end} needed")
    check_trace(trace, waveform, vdd, START_SKIP, measured_end)
    window = slice(START_SKIP, measured_end)
    start_error = (trace["code"][window].mean() - codes["code"]) / CODE_LSB
    print(f"start_code_error_lsb = {start_error:.2f}")
    duty, balance, trend = window_state(trace, START_SKIP, measured_end)
    say(f"transistor cycles {START_SKIP}..{measured_end - 1}: detector duty {duty:.3f} against "
        f"{balance:.3f} for DBT, code trend {trend:+.3f} LSB")

    keep = waveform.time < (measured_end + 0.5) / FREF
    lock_part = Waveform(waveform.names, waveform.data[keep], f"{folder}/waveform.txt before cycle {measured_end}")
    figures = measure(lock_part, N, FREF, vdd, MEASURED_CYCLES, ref="v(refb)", out="v(clkout)", lock="v(vlock)",
                      supplies=("i(vdd)",))
    say(f"offset {figures.spo_signed_ps:+.3f} ps and spur {figures.spur_dbc:.2f} dBc over transistor cycles "
        f"{START_SKIP}..{measured_end - 1} of {folder}, started from the codes of the model's settling run "
        f"{model_folder}")
    print(f"spo_ps = {figures.spo_ps:.3f}")
    print(f"spo_signed_ps = {figures.spo_signed_ps:.3f}")
    print(f"spur_dbc = {figures.spur_dbc:.2f}")

    if calibrated:
        locked = lock_figures(trace, figures, model_figures.get("locked") == 1, measured_end)
        print(f"power_mw = {figures.power_mw:.4f}")
        step_response(waveform, model_folder, measured_end, vdd)
        step_one(runs[1:])
        say(f"lock from two runs: the model's settling run ({model_folder}) and {MEASURED_CYCLES} cycles on "
            f"transistors ({folder}), then the step")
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
    right = late_step_corrected(trace, step_cycle + TRACE_LAG)
    say(f"after the {STEP_PS:g} ps late reference step the detector gave {sample} and the logic moved the "
        f"code by {change:+d} (1/{CODE_LSB} LSB)")
    print(f"step_code_right = {int(right)}")
    if not right:
        say("not locked: the logic did not lower the code after the late reference step")
    return locked and right


def step_response(waveform, model_folder, step_cycle, vdd):
    before = replaced_errors(waveform, vdd, step_cycle - STEP_BEFORE, STEP_BEFORE)
    after = replaced_errors(waveform, vdd, step_cycle, COMPARED_CYCLES)
    model = model_step_errors(model_folder)
    transistor = after - before.mean()
    print(f"step_error_pct = {step_error_pct(transistor, model):.2f}")
    say("step response, ps (transistors / model): " + ", ".join(
        f"{t * 1e12:.1f}/{m * 1e12:.1f}" for t, m in zip(transistor, model)))


def step_one(runs):
    moves = {}
    for (_, trace, folder), name in zip(runs, ("above", "below")):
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
    except (BenchError, MeasurementError, ValueError, shared_results.SharedError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
