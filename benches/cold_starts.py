"""Seeded cold starts of the RTL around the behavioural loop, at one corner's model parameters.

The model bench's ngspice cold starts run one noise seed at each N, so a tail of slow starts of a
few percent seldom shows. Here tb/cold_starts.sv runs SEEDS starts at each N in Icarus, each with
its own noise seed and ring start phase, with:

- the band lines, DTC LSB and multiplexer delays of the corner's fit;
- the detector offset at which the closed loop on transistors balances at that corner, from the
  local fit's injected runs (the OTW that step one aims for, times the DTC LSB);
- the detector and reference noise drawn once a decision, and the ring's period jitter drawn each
  period, from the noise budget's terms, so that a post-gate sample carries the jitter of 2N free
  periods and an injected one that of N.

The figure is the slowest start: time from the release of reset to the clock edge from which the
loop stays locked and calibrated. Beside it come the largest distance of a calibrated OTW from its
aim and the largest mean replaced-cycle error over the 100 cycles after calibration.
"""
import json
import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = [ROOT / "tb" / "loop_model.sv", ROOT / "tb" / "cold_starts.sv"]
COLD_N = (4, 5, 6, 7)
SEEDS = 250
LIMIT_CYCLES = 2500  # tb/cold_starts.sv, a start not done by then prints done=-1
FREF = 100e6
RELEASE_TO_EDGE = 3e-9  # reset is released 2 ns after a REF rise, the logic clocks on the REF fall
START = re.compile(r"start n=(\d+) seed=(\d+) done=(-?\d+) step_one=(-?\d+) step_two=(-?\d+) otw=(-?\d+) "
                   r"dbt=(-?\d+) cal_fail=([01]) residual=(-?\d+\.\d+|none)")
FIELDS = ("n", "seed", "done", "step_one", "step_two", "otw", "dbt", "cal_fail")
END = "cold_starts end"


class ColdStartError(Exception):
    pass


# INPUTS
def loop_parameters(params):
    """Lines `key value` of tb/loop_model.sv's parameter file from the model's fit."""
    lines = []
    for name in ("band_low_mhz", "band_high_mhz"):
        values = params.get(name)
        if not isinstance(values, list) or len(values) != 32:
            raise ColdStartError(f"{name} must list 32 bands")
        lines += [f"{name}_{band} {float(value)!r}" for band, value in enumerate(values)]
    for name in ("offset_ps", "t_mux_inj_ps", "t_mux_osc_ps", "dtc_lsb_ps"):
        value = params.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ColdStartError(f"{name} missing or not a number")
        lines.append(f"{name} {float(value)!r}")
    return "\n".join(lines) + "\n"


def noise_split(terms):
    """Detector and reference noise of a decision, and the ring's period jitter at the budget's
    ring (N = 7), in ps rms, from the budget's terms.json. Together they give the budget's timing
    noise of an injected cycle, detector + 2 x reference + N x ring period."""
    values = []
    for name in ("detector_var", "reference_var", "ring_period_var"):
        value = terms.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ColdStartError(f"the budget's {name} is missing or not a variance: {value!r}")
        values.append(float(value))
    detector, reference, ring = values
    if detector + reference <= 0 or ring <= 0:
        raise ColdStartError("the budget holds no detector or no ring noise")
    return math.sqrt(detector + 2 * reference) * 1e12, math.sqrt(ring) * 1e12


def offsets(aims, lsb_ps):
    """Detector offset (ps, logic convention) at each N: the OTW that step one aims for times the
    DTC LSB, since the behavioural detector's DTC pair is linear."""
    if not (isinstance(lsb_ps, (int, float)) and math.isfinite(lsb_ps) and lsb_ps > 0):
        raise ColdStartError(f"DTC LSB {lsb_ps!r} is not a positive number")
    missing = [n for n in COLD_N if n not in aims]
    if missing:
        raise ColdStartError(f"no OTW aim at N = {missing}")
    return {n: aims[n] * lsb_ps for n in COLD_N}


# RUN
def build(work):
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise ColdStartError(f"no RTL in {ROOT / 'rtl'}")
    command = ["iverilog", "-g2012", "-o", "cold_starts", "-s", "cold_starts",
               *(str(path) for path in TESTBENCH + rtl)]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (work / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise ColdStartError(f"iverilog failed, see {work / 'build.log'}")


def run_one(work, n, arguments):
    log = work / f"n{n}.log"
    result = subprocess.run(["vvp", "-n", "cold_starts", *arguments, f"+n={n}"], cwd=work,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise ColdStartError(f"vvp exited with {result.returncode} at N = {n}, see {log}")
    return result.stdout


def run_starts(work, params, aims, terms, seeds=SEEDS):
    """Runs the seeded cold starts, one Icarus process a N side by side; returns their lines."""
    work.mkdir(parents=True, exist_ok=True)
    (work / "loop_params.txt").write_text(loop_parameters(params))
    pd_noise, ring_jitter = noise_split(terms)
    offset = offsets(aims, params.get("dtc_lsb_ps"))
    arguments = ["+params=loop_params.txt", f"+seeds={seeds}", f"+pd_noise_ps={pd_noise:.4f}",
                 f"+ring_jitter_ps={ring_jitter:.4f}", *(f"+offset{n}={offset[n]:.4f}" for n in COLD_N)]
    build(work)
    with ThreadPoolExecutor(len(COLD_N)) as pool:
        outputs = list(pool.map(lambda n: run_one(work, n, arguments), COLD_N))
    return "".join(outputs), pd_noise, ring_jitter, offset


# FIGURES
def read_starts(text, seeds):
    """The starts of the testbench's output, which must hold seeds 1 .. seeds at every N once, end
    with its end line at every N, and hold no other line."""
    starts, ends = [], 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line == END:
            ends += 1
            continue
        match = START.fullmatch(line)
        if not match:
            raise ColdStartError(f"unparsed line: {line!r}")
        start = dict(zip(FIELDS, (int(value) for value in match.groups()[:-1])))
        residual = match.groups()[-1]
        if (residual == "none") != (start["done"] <= 0):
            raise ColdStartError(f"a start done has a residual and one not done has none: {line!r}")
        start["residual"] = None if residual == "none" else float(residual)
        starts.append(start)
    if ends != len(COLD_N):
        raise ColdStartError(f"{ends} end lines, expected {len(COLD_N)}: a run stopped early")
    for n in COLD_N:
        found = sorted(start["seed"] for start in starts if start["n"] == n)
        if found != list(range(1, seeds + 1)):
            raise ColdStartError(f"N = {n}: seeds {found[:5]}{'...' if len(found) > 5 else ''}, "
                                 f"expected 1 to {seeds} once each")
    if len(starts) != seeds * len(COLD_N):
        raise ColdStartError(f"{len(starts)} starts, expected {seeds * len(COLD_N)}")
    return starts


def start_time_us(start):
    """Time (us) from the release of reset to the clock edge from which the start stayed locked
    and calibrated; a start not done counts as the run's length, a lower bound."""
    cycles = start["done"] if start["done"] > 0 else LIMIT_CYCLES
    return (RELEASE_TO_EDGE + (cycles - 1) / FREF) * 1e6


def tail(starts, aims, limit_us):
    """Slowest start, its time, the starts over limit_us, the starts not done, and over the starts
    done the largest distance of OTW from its aim (codes) and the largest residual replaced-cycle
    error (ps, either sign)."""
    if not starts:
        raise ColdStartError("no starts")
    times = [start_time_us(start) for start in starts]
    worst = max(range(len(starts)), key=lambda index: times[index])
    done = [start for start in starts if start["done"] > 0]
    otw_error = max((abs(start["otw"] - aims[start["n"]]) for start in done), default=float("nan"))
    residual = max((start["residual"] for start in done), key=abs, default=float("nan"))
    return {"worst": starts[worst], "worst_us": times[worst],
            "over": sum(time > limit_us for time in times),
            "unfinished": len(starts) - len(done),
            "otw_error": otw_error, "residual": residual}


def main_figures(work, params, aims, terms, limit_us, say, seeds=SEEDS):
    """Runs the starts and prints their figures; returns the slowest time (us)."""
    text, pd_noise, ring_jitter, offset = run_starts(work, params, aims, terms, seeds)
    starts = read_starts(text, seeds)
    figures = tail(starts, aims, limit_us)
    worst = figures["worst"]
    say(f"seeded cold starts: {seeds} at each N, detector and reference noise {pd_noise:.3f} ps and ring "
        f"period jitter {ring_jitter:.4f} ps at N = 7, offsets "
        + ", ".join(f"{offset[n]:+.2f} ps at N = {n}" for n in COLD_N)
        + f"; slowest N = {worst['n']} seed {worst['seed']}, {figures['worst_us']:.3f} us"
        + (" (not done)" if worst["done"] <= 0 else ""))
    (work / "starts.json").write_text(json.dumps(starts) + "\n")
    print(f"cold_start_seeded_us = {figures['worst_us']:.3f}")
    print(f"cold_start_seeded_over = {figures['over']}")
    print(f"cold_start_seeded_unfinished = {figures['unfinished']}")
    print(f"cold_start_seeded_starts = {len(starts)}")
    print(f"cold_start_seeded_otw_error_codes = {figures['otw_error']:.2f}")
    print(f"cold_start_seeded_residual_ps = {figures['residual']:.3f}")
    return figures["worst_us"]
