import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop_deck  # noqa: E402
from side_by_side import run_sessions  # noqa: E402
from meas import MeasurementError  # noqa: E402
from meas.edges import rising_edges  # noqa: E402
from meas.loopfig import measure  # noqa: E402
from meas.wrdata import Waveform, read_wrdata  # noqa: E402

N = 7
FREF = loop_deck.FREF
FULL_SCALE = 1023
FRACTION_BITS = 6
SETTLE_CYCLES = 8
LOCK_CYCLES = 100
STEP_BEFORE = 5
SHORT_LOCK_CYCLES = 10
FULL_FORM_CORNER = "tt"
DECISION_DELAY = 0.5 / loop_deck.FREF  # the logic reads Q on the falling reference edge
STEP_CYCLES = 11
FALLBACK_CYCLES = 30
STEP_PS = 50.0
COMPARED_CYCLES = 10
FREE_RUN_NS = 40.0
FREE_RUN_SKIP_NS = 15.0
REFINE_SPAN = 16
FIRST_SPAN = 64
INJECTED_SKIP = 5
INJECTED_CYCLES = 4
REFINE_PASSES = 3
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eEinfa]+)\s*$")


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
def run_model(work, mode, corner):
    params = work / "params.json"
    command = [sys.executable, str(ROOT / "model" / "fit.py"), "--corner", corner,
               "--tuning", str(work / "ring" / "tuning.csv"), "--pdmux", str(work / "pdmux" / "figures.txt"),
               "--out", str(params)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise BenchError(f"model fit failed:\n{result.stdout}{result.stderr}")

    folder = work / f"model_{mode}"
    command = [sys.executable, str(ROOT / "model" / "run.py"), "--params", str(params),
               "--run-dir", str(folder), "--build-dir", str(ROOT / "build"), "--no-build",
               "--n", str(N), "--mode", mode]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"model run failed, see {folder / 'run.log'}")
    codes = json.loads((folder / "codes.json").read_text())
    return json.loads(params.read_text()), codes, figures_in(result.stdout), folder


def model_frequency(params, band, code):
    """Free-running ring frequency of the model at a band and a 16-bit code, in Hz."""
    low, high = params["band_low_mhz"][band], params["band_high_mhz"][band]
    return 1e6 * (low + (high - low) * (code / 2 ** FRACTION_BITS) / FULL_SCALE)


# TRANSISTOR DECKS
def prepare(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(os.environ["SIGNOFF_HEADER"], folder / "header.spice")
    shutil.copy(os.environ["SIGNOFF_NETLIST"], folder / "cells.spice")


def check_ngspice(folder, deck, code, text):
    if code or "simulation interrupted" in text or "Error" in text.split("Initial Transient")[0]:
        raise BenchError(f"ngspice failed in {folder}, see {folder / 'ngspice.log'}")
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


def settled_bias(work, setup, code):
    """Mean NBIAS while the ring runs free, the value the DAC's filtered bias settles to."""
    folder = work / "free_bias"
    prepare(folder)
    (folder / "free.cir").write_text(loop_deck.free_run_deck(setup, code // 2 ** FRACTION_BITS, ROOT,
                                                              FREE_RUN_NS * 1e-9, ("v(xjarim.nbias)",)))
    ngspice(folder, "free.cir")
    waveform = read_wrdata(folder / "waveform.txt")
    keep = waveform.time > FREE_RUN_SKIP_NS * 1e-9
    time, nbias = waveform.time[keep], waveform.column("v(xjarim.nbias)")[keep]
    if time.size < 2:
        raise BenchError(f"{folder}: no NBIAS samples after {FREE_RUN_SKIP_NS} ns")
    return float(np.trapezoid(nbias, time) / (time[-1] - time[0]))


def injected_errors(work, setup, codes):
    """Mean replaced-cycle error at each code with injection on and the logic held, side by side."""
    folders = []
    for code in codes:
        folder = work / f"injected_{code}"
        prepare(folder)
        (folder / "free.cir").write_text(loop_deck.free_run_deck(
            setup, code // 2 ** FRACTION_BITS, ROOT, (INJECTED_SKIP + INJECTED_CYCLES + 1.5) / FREF,
            ("v(refb)", "v(clkout)"), injected=True))
        folders.append(folder)
    ngspice_all([(folder, "free.cir") for folder in folders])
    return [replaced_errors(read_wrdata(folder / "waveform.txt"), setup["vdd"], INJECTED_SKIP,
                            INJECTED_CYCLES).mean() for folder in folders]


def lock_code(work, setup, codes, target):
    """The transistor code whose replaced-cycle error, with injection and the logic held, is target (s).

    The ring's periods after an injected edge differ from its free-running ones, so the code is
    found with injection on. Each pass runs two codes and interpolates; a result outside them is
    measured again around itself.
    """
    guess = codes["code"] / 2 ** FRACTION_BITS
    span = FIRST_SPAN
    for attempt in range(REFINE_PASSES):
        low = int(max(0, min(FULL_SCALE - span, round(guess) - span // 2)))
        high = low + span
        e_low, e_high = injected_errors(work, setup, [low << FRACTION_BITS, high << FRACTION_BITS])
        slope = (e_high - e_low) / span
        if slope == 0 or not np.isfinite(slope):
            raise BenchError(f"the replaced-cycle error does not move from code {low} to {high}")
        guess = low + (target - e_low) / slope
        say(f"band {codes['band']}: replaced-cycle error {e_low * 1e12:.2f} ps at code {low} and "
            f"{e_high * 1e12:.2f} ps at {high}, target {target * 1e12:.2f} ps, start code {guess:.2f}")
        if not 0 <= guess <= FULL_SCALE:
            raise BenchError(f"start code {guess:.2f} lies outside the DAC")
        if low <= guess <= high:
            break
        span = REFINE_SPAN
    else:
        raise BenchError(f"no code in band {codes['band']} gives a replaced-cycle error of "
                         f"{target * 1e12:.2f} ps after {REFINE_PASSES} passes")
    return int(round(guess * 2 ** FRACTION_BITS)), guess - codes["code"] / 2 ** FRACTION_BITS


def transistor_loops(work, setups):
    """Closed-loop runs on transistors, side by side; returns their waveforms and folders."""
    folders = []
    for setup in setups:
        folder = work / f"transistor_{setup['name']}"
        prepare(folder)
        shutil.copy(ROOT / "build" / "jarim_cosim.so", folder)
        (folder / "jarim_cosim.hex").write_text(loop_deck.cosim_words(setup))
        (folder / "loop.cir").write_text(loop_deck.deck(setup, ROOT, "./jarim_cosim.so"))
        folders.append(folder)
    ngspice_all([(folder, "loop.cir") for folder in folders])
    return [(read_wrdata(folder / "waveform.txt"), folder) for folder in folders]


def replaced_errors(waveform, vdd, first_ref, count):
    """Replaced-cycle period error (s) of reference cycles first_ref .. first_ref + count - 1."""
    time = waveform.time
    refs = rising_edges(time, waveform.column("v(refb)"), vdd / 2, 0.05 * vdd)
    outs = rising_edges(time, waveform.column("v(clkout)"), vdd / 2, 0.05 * vdd)
    errors = []
    for index in range(first_ref, first_ref + count):
        if index >= refs.size:
            raise BenchError(f"the run holds only {refs.size} reference edges")
        replaced = np.searchsorted(outs, refs[index])
        if replaced < 1 or replaced + N > outs.size:
            raise BenchError(f"no complete reference cycle after REF edge {index}")
        periods = np.diff(outs[replaced - 1:replaced + N])
        errors.append(periods[0] - periods[1:].mean())
    return np.array(errors)


def ring_called_early(waveform, vdd, cycle):
    """Whether the detector's Q, as the logic reads it, says the ring came early in this cycle."""
    time = waveform.time
    refs = rising_edges(time, waveform.column("v(refb)"), vdd / 2, 0.05 * vdd)
    if cycle >= refs.size:
        raise BenchError(f"the run holds only {refs.size} reference edges")
    read = refs[cycle] + DECISION_DELAY
    if read > time[-1]:
        raise BenchError(f"the run ends before the detector is read in reference cycle {cycle}")
    return bool(np.interp(read, time, waveform.column("v(pdq)")) > vdd / 2)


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


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/loop.py")
    parser.add_argument("--mode", choices=("cal", "fallback"), default="cal")
    parser.add_argument("--stop-after", choices=("model",))
    parser.add_argument("--form", choices=("full", "short"),
                        help=f"lock run of {LOCK_CYCLES} cycles, or the two-run form "
                             f"(default: full at {FULL_FORM_CORNER}, short elsewhere)")
    args = parser.parse_args(argv)

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set; run this bench through signoff")
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    for built in ("jarim_cosim.so", "ring.osdi"):
        if not (ROOT / "build" / built).is_file():
            raise BenchError(f"build/{built} is missing; run make all first")

    # BLOCK BENCHES AND MODEL
    block_bench("ring.py", work / "ring", "--tuning-only")
    block_bench("pdmux.py", work / "pdmux")
    params, codes, model_figures, model_folder = run_model(work, args.mode, corner)
    for name in ("locked", "spo_ps"):
        if name in model_figures:
            print(f"model_{name} = {model_figures[name]:g}")
    print(f"model_otw = {codes['otw']}")
    print(f"model_dbt = {codes['dbt']}")
    if args.stop_after == "model":
        say("cold_start_us, rj_ps and crossover_mhz are not printed: the band search and the noise "
            "budget are not built")
        return 0

    # TRANSISTOR LOOP
    # The fallback run is shorter: its rows are the offset and the spur, not lock. The full
    # form of the calibrated loop runs the lock run and, beside it, a run for the step
    # response. The short form is the specification's pair of runs for a loop that takes over
    # 30 minutes a corner: the model's settling run above, and ten reference cycles on
    # transistors started in lock, followed by the step.
    calibrated = args.mode == "cal"
    form = args.form or ("full" if corner == FULL_FORM_CORNER else "short")
    measured = (LOCK_CYCLES if form == "full" else SHORT_LOCK_CYCLES) if calibrated else FALLBACK_CYCLES
    setup = {"name": args.mode, "vdd": vdd, "mode": args.mode, "n": N, "otw_preset": 0, "gain": 3,
             "band": codes["band"], "code": codes["code"], "otw": codes["otw"] if calibrated else 0,
             "dbt": codes["dbt"] if calibrated else 0, "cal_state": 2,
             "cycles": SETTLE_CYCLES + measured, "step_cycle": None, "step_ps": STEP_PS}
    setup["nbias_quiet"] = settled_bias(work, setup, codes["code"])
    say(f"NBIAS settles at {setup['nbias_quiet'] * 1e3:.2f} mV with the ring running")
    # The model settles with this replaced-cycle error, which the transistor run starts at.
    if "spo_signed_ps" not in model_figures:
        raise BenchError("the model printed no spo_signed_ps")
    setup["code"], moved = lock_code(work, setup, codes, model_figures["spo_signed_ps"] * 1e-12)
    print(f"start_code_move_lsb = {moved:.2f}")
    if not calibrated:
        setups = [setup]
    elif form == "full":
        step_cycle = SETTLE_CYCLES + STEP_BEFORE
        setups = [setup, dict(setup, name=f"{args.mode}_step", step_cycle=step_cycle,
                              cycles=step_cycle + STEP_CYCLES)]
    else:
        step_cycle = SETTLE_CYCLES + measured
        setups = [dict(setup, name=f"{args.mode}_short", step_cycle=step_cycle, cycles=step_cycle + STEP_CYCLES)]
    runs = transistor_loops(work, setups)
    waveform, folder = runs[0]
    if calibrated and form == "short":
        keep = waveform.time < (step_cycle + 0.5) / FREF
        lock_part = Waveform(waveform.names, waveform.data[keep], f"{folder}/waveform.txt before the step")
    else:
        lock_part = waveform

    figures = measure(lock_part, N, FREF, vdd, measured, ref="v(refb)", out="v(clkout)", lock="v(vlock)",
                      supplies=("i(vdd)",))
    print(f"spo_ps = {figures.spo_ps:.3f}")
    print(f"spo_signed_ps = {figures.spo_signed_ps:.3f}")
    print(f"spur_dbc = {figures.spur_dbc:.2f}")
    if not calibrated:
        return 0

    # LOCK
    step_waveform, step_folder = runs[-1]
    step_cycle = setups[-1]["step_cycle"]
    early = ring_called_early(step_waveform, vdd, step_cycle)
    locked = figures.locked
    if not figures.locked:
        say(f"not locked: {figures.reason}")
    if form == "short":
        say(f"lock by the two-run form: the model's settling run ({model_folder}) and "
            f"{measured} reference cycles on transistors started in lock ({folder})")
        if model_figures.get("locked") != 1:
            say("not locked: the model's settling run did not lock")
            locked = False
        if not early:
            say(f"not locked: after the {STEP_PS:g} ps late reference step the detector did not "
                "call the ring early")
            locked = False
    print(f"locked = {int(locked)}")
    print(f"step_decision_early = {int(early)}")
    print(f"power_mw = {figures.power_mw:.4f}")

    # STEP RESPONSE
    before = replaced_errors(step_waveform, vdd, step_cycle - STEP_BEFORE, STEP_BEFORE)
    after = replaced_errors(step_waveform, vdd, step_cycle, COMPARED_CYCLES)
    model = model_step_errors(model_folder)
    transistor = after - before.mean()
    print(f"step_error_pct = {step_error_pct(transistor, model):.2f}")
    say("step response, ps (transistors / model): " + ", ".join(
        f"{t * 1e12:.1f}/{m * 1e12:.1f}" for t, m in zip(transistor, model)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasurementError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
