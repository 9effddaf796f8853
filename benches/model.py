import argparse
import importlib.util
import json
import os
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import cold_starts  # noqa: E402
import loop  # noqa: E402
import loop_deck  # noqa: E402
from loop import block_bench, budget_noise, figures_in  # noqa: E402
from meas.edges import rising_edges  # noqa: E402
from meas.wrdata import read_wrdata  # noqa: E402

# This file's own name hides the model package, so the run script is loaded by its path.
_spec = importlib.util.spec_from_file_location("model_run", ROOT / "model" / "run.py")
model_run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_run)
ModelError, build, preset_codes = model_run.ModelError, model_run.build, model_run.preset_codes

N = 7
COLD_N = (4, 5, 6, 7)
COLD_CYCLES = 2500
COLD_START_LIMIT_US = 20.0  # specification, cold start; an unfinished run must outlast it
FREF = loop_deck.FREF
STEP_PS = 50.0

# DAC START-UP
# The DAC at mid-scale into the ring-side diode from a dead supply, as in the start-up block of
# benches/dac.sp but short. The model's cold start follows its current from the supply ramp on.
DAC_START_STOP = 4e-6
DAC_START_STEP = 10e-9
DAC_SETTLE_BAND = 0.01  # share of the settled current
DAC_TABLE_TOLERANCE = 0.002  # largest miss of the table's straight pieces, share of the settled current

# RECORDED STEP
# Injected throughout with the logic held, REF 50 ps late from STEP_CYCLE on.
STEP_CYCLE = 8
STEP_BEFORE = 4
STEP_AFTER = 10


class ModelBenchError(Exception):
    pass


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# TRANSISTOR DECK
def gate_pwl(vdd, first, last):
    """GATE low from half a cycle before REF edge first to half a cycle after REF edge last.

    REF edge k rises at (k + 1)/FREF, and GATE moves on the falling REF edges as in the logic.
    """
    edge = loop_deck.BRIDGE_EDGE
    low, high = (first + 0.5) / FREF, (last + 1.5) / FREF
    return f"0 {vdd} {low:.6e} {vdd} {low + edge:.6e} 0 {high:.6e} 0 {high + edge:.6e} {vdd}"


def injected_deck(setup, dac_code, cycles, injected, step_cycle=None, step_ps=STEP_PS):
    """The analog top level with the logic held at one band and code, injected from REF edge
    injected[0] to injected[1]."""
    vdd = setup["vdd"]
    levels = loop_deck.logic_levels(setup, dac_code)
    reference = loop_deck.reference_pwl(vdd, cycles, step_cycle, step_ps)
    lines = loop_deck.deck_head("JARIM ring injected in spans, logic held", vdd, ROOT, reference)
    lines += ["* HELD LOGIC"]
    for name in loop_deck.ANALOG_INPUTS:
        node = name.lower()
        if name == "RSTB":
            rise = loop_deck.T_RESET + loop_deck.BRIDGE_EDGE
            lines.append(f"Vl_rstb l_rstb 0 pwl(0 0 {loop_deck.T_RESET:.3e} 0 {rise:.3e} {vdd})")
        elif name == "GATE":
            lines.append(f"Vl_gate l_gate 0 pwl({gate_pwl(vdd, *injected)})")
        else:
            lines.append(f"Vl_{node} l_{node} 0 {vdd * levels[name]}")
    lines += [""] + loop_deck.analog_blocks()
    options = [*loop_deck.OP_OPTIONS_NOTE,
               f".options method=trap reltol=1e-3 bypass=1 {loop_deck.OP_OPTIONS}"]
    lines += loop_deck.deck_tail(setup, options, (cycles + 0.5) / FREF, ("v(refb)", "v(clkout)"))
    return "\n".join(lines) + "\n"


def prepare(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(os.environ["SIGNOFF_HEADER"], folder / "header.spice")
    shutil.copy(os.environ["SIGNOFF_NETLIST"], folder / "cells.spice")


def run_deck(folder, text):
    (folder / "deck.cir").write_text(text)
    with open(folder / "ngspice.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT).returncode
    log_text = (folder / "ngspice.log").read_text(errors="replace")
    for message in ("Timestep too small", "simulation(s) aborted", "simulation interrupted"):
        if message in log_text:
            raise ModelBenchError(f"{folder}: ngspice says '{message}'")
    if code or "Error" in log_text.split("Initial Transient")[0]:
        raise ModelBenchError(f"{folder}: ngspice failed, see {folder / 'ngspice.log'}")


def dac_start_deck(vdd):
    ramp = model_run.SUPPLY_RAMP
    return "\n".join([
        "JARIM DAC start-up from a supply ramp at mid-scale",
        ".include header.spice",
        ".include cells.spice",
        "",
        "* SUPPLY",
        "* The operating point takes the DC value and gives the settled current. The transient starts",
        "* from a dead supply.",
        f"Vsupply vdd 0 dc {vdd} pwl(0 0 {ramp:.3e} {vdd})",
        "Xbias vdd 0 nbias pbias bias",
        "",
        "* DAC AT MID-SCALE",
        "* Code 512 is D9 alone, tied to the supply.",
        "Xdac vdd 0 nbias 0 0 0 0 0 0 0 0 0 vdd ictrl dac",
        "",
        "* RING-SIDE LOAD",
        "* The starve mirror's input diode of the ring core, pfet_01v8_lvt 4 x W=10 L=0.5.",
        "Vsense vdd load_source 0",
        "XP_load ictrl ictrl load_source vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=4 ad=2.9 as=2.9 "
        "pd=20.58 ps=20.58",
        "",
        "* Trapezoidal steps ring from sample to sample by up to 1 % on the rising current.",
        ".options method=gear",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let settled = i(vsense)",
        "echo \"settled_a = $&settled\" > settled.txt",
        f"tran {DAC_START_STEP:.3e} {DAC_START_STOP:.3e} 0 {DAC_START_STEP:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "wrdata waveform.txt i(vsense)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def settled_current(path):
    """The DAC's current (A) at the operating point, from the one line the start-up deck writes."""
    if not path.is_file():
        raise ModelBenchError(f"{path}: no settled current written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1 or len(lines[0]) != 3 or lines[0][:2] != ["settled_a", "="]:
        raise ModelBenchError(f"{path}: expected one line 'settled_a = VALUE'")
    try:
        value = float(lines[0][2])
    except ValueError:
        raise ModelBenchError(f"{path}: '{lines[0][2]}' is not a number") from None
    if not np.isfinite(value) or value <= 0:
        raise ModelBenchError(f"{path}: the settled current is {value:g} A")
    return value


def settle_time(time, relative, ramp, band=DAC_SETTLE_BAND):
    """Time (s) from the end of the supply ramp until the relative current enters the band about 1
    for the last time, interpolated between samples."""
    time, relative = np.asarray(time, dtype=float), np.asarray(relative, dtype=float)
    if time.ndim != 1 or time.shape != relative.shape or time.size < 2:
        raise ModelBenchError("the start-up run needs two equal columns of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(relative))) or np.any(np.diff(time) <= 0):
        raise ModelBenchError("the start-up run holds a sample that is not a number or a time that does not rise")
    if time[-1] <= ramp:
        raise ModelBenchError(f"the start-up run ends at {time[-1] * 1e9:.1f} ns, within the supply ramp")
    outside = np.flatnonzero(np.abs(relative - 1) > band)
    if outside.size == 0:
        raise ModelBenchError("the current never lies outside the band, so the run holds no start-up")
    last = outside[-1]
    if last == time.size - 1:
        raise ModelBenchError(f"the current ends at {relative[-1]:.4f} of its settled value, outside the band")
    edge = 1 + band if relative[last] > 1 else 1 - band
    share = (edge - relative[last]) / (relative[last + 1] - relative[last])
    return time[last] + share * (time[last + 1] - time[last]) - ramp


def table_knots(time, relative, tolerance=DAC_TABLE_TOLERANCE):
    """Indices of the samples kept in the table: each straight piece between kept samples passes
    within tolerance of every sample it spans."""
    kept = [0]
    for end in range(2, len(time)):
        start = kept[-1]
        inner = slice(start + 1, end)
        line = np.interp(time[inner], [time[start], time[end]], [relative[start], relative[end]])
        if np.any(np.abs(line - relative[inner]) > tolerance):
            kept.append(end - 1)
    kept.append(len(time) - 1)
    return np.array(kept)


def dac_start(work, vdd, corner):
    """The DAC's settling (s) after the supply ramp, and its table for the model's cold start."""
    folder = work / "dac_start"
    prepare(folder)
    run_deck(folder, dac_start_deck(vdd))
    settled = settled_current(folder / "settled.txt")
    waveform = read_wrdata(folder / "waveform.txt")
    time, relative = waveform.time, waveform.column("i(vsense)") / settled
    if time[-1] < DAC_START_STOP * (1 - 1e-6):
        raise ModelBenchError(f"the start-up run ends at {time[-1] * 1e6:.3f} us")
    if abs(relative[-1] - 1) > model_run.DAC_START_END:
        raise ModelBenchError(f"the DAC's current ends at {relative[-1]:.5f} of its operating point, not settled "
                              f"within {DAC_START_STOP * 1e6:g} us")
    settle = settle_time(time, relative, model_run.SUPPLY_RAMP)
    kept = table_knots(time, relative)
    table = work / "dac_start.csv"
    model_run.write_dac_start(table, time[kept], relative[kept],
                              f"Written by benches/model.py at {corner}: DAC current at mid-scale into the "
                              f"ring-side diode over its operating point ({settled * 1e6:.3f} uA), after a "
                              f"{model_run.SUPPLY_RAMP * 1e9:g} ns supply ramp from time 0")
    say(f"DAC start-up: {settled * 1e6:.3f} uA settled, within {DAC_SETTLE_BAND:.0%} {settle * 1e6:.3f} us after "
        f"the supply ramp, {kept.size} of {time.size} samples kept in {table}")
    return settle, table


# MEASUREMENTS
def edges_of(waveform, vdd, stop):
    if waveform.time[-1] < stop:
        raise ModelBenchError(f"the run ends at {waveform.time[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    refs = rising_edges(waveform.time, waveform.column("v(refb)"), vdd / 2, 0.05 * vdd)
    outs = rising_edges(waveform.time, waveform.column("v(clkout)"), vdd / 2, 0.05 * vdd)
    return refs, outs


def replaced_errors(refs, outs, n, first, count):
    """Replaced-cycle error (s) of reference cycles first .. first + count - 1."""
    errors = []
    for index in range(first, first + count):
        if index >= refs.size:
            raise ModelBenchError(f"the run holds only {refs.size} reference edges")
        replaced = np.searchsorted(outs, refs[index])
        if replaced < 1 or replaced + n > outs.size:
            raise ModelBenchError(f"no complete reference cycle after REF edge {index}")
        periods = np.diff(outs[replaced - 1:replaced + n])
        errors.append(periods[0] - periods[1:].mean())
    return np.array(errors)


def record_step(work, params, vdd, path):
    """Transistor step response with injection and the logic held, written as CSV for the model tests."""
    band, dac = preset_codes(params, N, 0)
    setup = {"vdd": vdd, "band": band, "otw": 0, "n": N}
    folder = work / "injected_step"
    prepare(folder)
    cycles = STEP_CYCLE + STEP_AFTER + 1
    run_deck(folder, injected_deck(setup, dac, cycles, (0, cycles), STEP_CYCLE))
    refs, outs = edges_of(read_wrdata(folder / "waveform.txt"), vdd, cycles / FREF)
    before = replaced_errors(refs, outs, N, STEP_CYCLE - STEP_BEFORE, STEP_BEFORE)
    after = replaced_errors(refs, outs, N, STEP_CYCLE, STEP_AFTER)
    corner = os.environ["SIGNOFF_CORNER"]
    with open(path, "w") as handle:
        handle.write(f"# Written by python3 benches/model.py --record-step at {corner}, schematic: N = {N}, "
                     f"band {band}, DAC {dac}, logic held, injection on from reset, REF {STEP_PS:g} ps late "
                     f"from cycle 0\n")
        handle.write("cycle,replaced_error_ps\n")
        for index, value in enumerate(np.concatenate([before, after])):
            handle.write(f"{index - STEP_BEFORE},{value * 1e12:.3f}\n")
    say(f"step response written to {path}")


# MODEL RUNS
def fit(work, corner):
    params = work / "params.json"
    command = [sys.executable, str(ROOT / "model" / "fit.py"), "--corner", corner,
               "--tuning", str(work / "ring" / "lean_tuning.csv"), "--pdmux", str(work / "pdmux" / "figures.txt"),
               "--out", str(params)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise ModelBenchError(f"model fit failed:\n{result.stdout}{result.stderr}")
    return params


def model_runs(work, params, runs):
    """Runs model/run.py for each (name, options), all at once; returns their printed figures.

    Each run is one single-threaded ngspice, and the cold start with the planted DTC fault runs
    its whole length, so side by side the bench waits for one run instead of three rounds."""
    pending = list(runs)
    active, figures = [], {}
    while pending or active:
        while pending:
            name, options = pending.pop(0)
            folder = work / name
            folder.mkdir(parents=True, exist_ok=True)
            command = [sys.executable, str(ROOT / "model" / "run.py"), "--params", str(params),
                       "--run-dir", str(folder), "--build-dir", str(work / "build"), "--no-build", *options]
            log = open(folder / "run.log", "w")
            active.append((name, folder, subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=log), log))
        name, folder, process, log = active.pop(0)
        code = process.wait()
        log.close()
        text = (folder / "run.log").read_text()
        figures[name] = figures_in(text)
        if code:
            say(f"{name} failed, see {folder / 'run.log'}")
            figures[name]["failed"] = 1
    return figures


def build_logic(work):
    """Builds the logic library once for every model run, from rtl/ as it stands."""
    with open(work / "build.log", "w") as handle:
        try:
            build(work / "build", handle)
        except ModelError as error:
            raise ModelBenchError(str(error)) from None


def plot_cold_starts(work, times, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    settled = []
    for n in COLD_N:
        trace = model_run.read_trace(work / f"cold_{n}" / "cold" / "ngspice.log")
        time = (trace["cycle"] / FREF + 0.5 / FREF + model_run.REF_DELAY_PS * 1e-12 - model_run.COLD_RESET) * 1e6
        for axis, name in zip(axes, ("band", "dac", "otw")):
            line, = axis.step(time, trace[name], where="post", linewidth=0.8, label=f"N = {n}")
            axis.axvline(times[n], linewidth=0.6, linestyle=":", color=line.get_color())
        settled.append(trace["dac"][time > 2.0])

    # The DAC starts from zero in reset, which would flatten its panel.
    low, high = min(values.min() for values in settled), max(values.max() for values in settled)
    axes[1].set_ylim(low - 5, high + 5)
    for axis, label in zip(axes, ("band", "DAC code", "OTW")):
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=7, ncol=4)
    axes[-1].set_xlabel("time after reset (us), dotted: calibration done")
    axes[0].set_title(f"Cold start, model at {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def worst_cold_start(figures):
    """The largest cold-start time over N, and the N whose cold start had not ended.

    A cold start that had not ended calibrated and locked when its run ended counts as the
    run's length, a lower bound longer than the specification's cold-start time, so that N
    fails the row. A run that failed, or that printed neither outcome, fails the bench."""
    times, unfinished = {}, []
    for n in COLD_N:
        values = figures.get(f"cold_{n}", {})
        if values.get("failed"):
            raise ModelBenchError(f"the cold-start run at N = {n} failed, see cold_{n}/run.log")
        done = values.get("cold_start_done")
        if done == 1 and "cold_start_us" in values:
            times[n] = values["cold_start_us"]
        elif done == 0 and "cold_start_longer_than_us" in values:
            if values["cold_start_longer_than_us"] <= COLD_START_LIMIT_US:
                raise ModelBenchError(f"the cold-start run at N = {n} lasted "
                                      f"{values['cold_start_longer_than_us']:.2f} us, too short to fail "
                                      f"the {COLD_START_LIMIT_US:g} us row when it has not ended")
            times[n] = values["cold_start_longer_than_us"]
            unfinished.append(n)
        else:
            raise ModelBenchError(f"the cold-start run at N = {n} printed no outcome, see cold_{n}/run.log")
    worst = max(times, key=times.get)
    return times, worst, unfinished


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/model.py")
    parser.add_argument("--record-step", metavar="CSV",
                        help="also record the transistor step response with injection on and the logic held")
    parser.add_argument("--plot", metavar="PNG", help="draw the cold starts")
    args = parser.parse_args(argv)

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise ModelBenchError(f"{name} is not set; run this bench through signoff")
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # BLOCK RUNS
    # The lean band law and the detector run, each at most two ngspice sessions, side by side.
    with ThreadPoolExecutor(2) as pool:
        ring = pool.submit(block_bench, "lean_ring.py", work / "ring")
        pdmux = pool.submit(block_bench, "pdmux.py", work / "pdmux")
        ring.result()
        pdmux_figures = pdmux.result()
    if "pd_skew_ps" not in pdmux_figures:
        raise ModelBenchError(f"the detector bench printed no pd_skew_ps, see {work / 'pdmux' / 'bench.log'}")
    build_logic(work)

    # DAC START-UP
    dac_settle, dac_table = dac_start(work, vdd, corner)
    print(f"dac_settle_99_us = {dac_settle * 1e6:.3f}")

    # NOISE BUDGET AND LOCAL FIT
    # The budget reads the band lines near 700 MHz from its own copy of the first fit, and runs
    # beside the free-running probe and the injected runs of the loop bench's local fit, which
    # correct the lock band's line and add the period memory and the detector's balance as the
    # loop on transistors sees it. Its rms timing error at the detector is the noise of every
    # model run that follows.
    params_path = fit(work, corner)
    budget_params = work / "budget_params.json"
    shutil.copyfile(params_path, budget_params)
    budget_log = open(work / "budget.log", "w")
    budget = subprocess.Popen([sys.executable, str(ROOT / "model" / "budget.py"), "--params", str(budget_params),
                               "--work", str(work / "budget")], cwd=ROOT, stdout=subprocess.PIPE,
                              stderr=budget_log, text=True)
    try:
        transistor_fit(work, params_path, vdd, pdmux_figures["pd_skew_ps"] * 1e-12)
    except BaseException:
        budget.kill()
        budget.wait()
        raise
    budget_out, _ = budget.communicate()
    budget_log.write(budget_out)
    budget_log.close()
    if budget.returncode:
        raise ModelBenchError(f"the noise budget failed, see {work / 'budget.log'}")
    sigma, _ = budget_noise(budget_out, work / "budget.log")
    for name, value in figures_in(budget_out).items():
        if name != "cpu_s":
            print(f"{name} = {value:g}")

    model_runs_and_starts(args, work, corner, params_path, vdd, sigma, dac_table)
    print(f"cpu_s = {cpu_of_children():.1f}")
    return 0


def transistor_fit(work, params_path, vdd, pd_skew):
    """The loop bench's local fit at the model's lock band and code, with the DAC's filtered bias
    started at its running value, into the params; prints the balance figures."""
    params = json.loads(params_path.read_text())
    band, code = loop.preset(params)
    setup = {"name": "cal", "vdd": vdd, "mode": "cal", "n": N, "otw_preset": 0, "gain": loop.TRACKING_GAIN,
             "band": band, "code": int(round(code)) << loop.FRACTION_BITS, "otw": 0, "dbt": 0, "cal_state": 2,
             "step_cycle": None, "step_ps": STEP_PS}
    setup["nbias_quiet"] = loop.settled_bias(work, setup, setup["code"])
    say(f"NBIAS settles at {setup['nbias_quiet'] * 1e3:.2f} mV with the ring running")
    loop.local_fit(work, setup, params_path, band, code, pd_skew)


def model_runs_and_starts(args, work, corner, params_path, vdd, sigma, dac_table):
    """The settling run and cold starts at the detector's timing error sigma (s), then the seeded
    cold starts, printed. The ngspice cold starts follow the DAC start-up table dac_table."""
    params = json.loads(Path(params_path).read_text())
    for index, value in enumerate(params["injected_period_error_ps"], start=1):
        print(f"injected_period_error_{index}_ps = {value:.3f}")
    print(f"injected_moved_ps = {params['injected_moved_ps']:.3f}")
    for index, value in enumerate(params["injected_period_slope"], start=1):
        print(f"injected_period_slope_{index} = {value:.4f}")
    if args.record_step:
        record_step(work, params, vdd, Path(args.record_step).resolve())

    # SETTLING RUN AND COLD STARTS
    noise = ["--noise-ps", f"{sigma * 1e12:.4f}"]
    runs = [("settle", ["--n", str(N), "--mode", "cal", *noise])]
    runs += [(f"cold_{n}", ["--n", str(n), "--cold-start", "--dac-start", str(dac_table), "--cycles", str(COLD_CYCLES),
                            *noise]) for n in COLD_N]
    figures = model_runs(work, params_path, runs)
    settle = figures["settle"]
    if settle.get("failed"):
        raise ModelBenchError(f"the settling run failed, see {work / 'settle' / 'run.log'}")
    for name in ("locked", "spo_ps"):
        if name not in settle:
            raise ModelBenchError(f"the settling run printed no {name}")
        print(f"model_{name} = {settle[name]:g}")
    codes = json.loads((work / "settle" / "codes.json").read_text())
    print(f"model_otw = {codes['otw']}")
    print(f"model_dbt = {codes['dbt']}")
    target = model_run.balance_otw(params, N)
    say(f"step one aims for OTW {target:+.2f}, where the detector balances at zero replaced-cycle error")
    print(f"model_otw_error_codes = {codes['otw'] - target:.2f}")
    times, worst, unfinished = worst_cold_start(figures)
    for n, value in times.items():
        print(f"cold_start_n{n}_us = {value:.3f}")
    for n in unfinished:
        say(f"the cold start at N = {n} had not ended calibrated and locked when its run ended, "
            f"{times[n]:.2f} us after reset; that length stands as its time (see cold_{n}/run.log)")
    print(f"cold_start_unfinished = {len(unfinished)}")
    say(f"slowest cold start at N = {worst}")
    print(f"cold_start_us = {times[worst]:.3f}")
    if args.plot:
        plot_cold_starts(work, times, Path(args.plot).resolve(), corner)

    # SEEDED COLD STARTS
    aims = {n: model_run.balance_otw(params, n) for n in COLD_N}
    terms = json.loads((work / "budget" / "terms.json").read_text())
    cold_starts.main_figures(work / "seeded", params, aims, terms, COLD_START_LIMIT_US, say)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # every failure must end the bench with a message and a non-zero code
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
