#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests" / "cases" / "logic_model_tt.json"
TESTBENCH = [ROOT / "tb" / "loop_model.sv", ROOT / "tb" / "logic_bench.sv"]
SCALARS = ("offset_ps", "t_mux_inj_ps", "t_mux_osc_ps", "dtc_lsb_ps")
BANDS = 32
CALIBRATION_TAG = " (calibration)"


class BenchError(Exception):
    pass


def model_parameters(path):
    """Lines `key value` for tb/loop_model.sv from a parameter file written by model/fit.py."""
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: not JSON ({error})") from None
    lines = []
    for name in ("band_low_mhz", "band_high_mhz"):
        values = params.get(name)
        if not isinstance(values, list) or len(values) != BANDS:
            raise BenchError(f"{path}: {name} must list {BANDS} bands")
        for band, value in enumerate(values):
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise BenchError(f"{path}: {name}[{band}] = {value!r} is not a positive number")
            lines.append(f"{name}_{band} {value!r}")
    for low, high in zip(params["band_low_mhz"], params["band_high_mhz"]):
        if high <= low:
            raise BenchError(f"{path}: a band does not rise with the DAC code")
    for name in SCALARS:
        value = params.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{path}: {name} missing or not a number")
        lines.append(f"{name} {value!r}")
    return "\n".join(lines) + "\n"


def figure(output, name, end):
    """The one integer `name = N` of a simulator log that ran to its end line."""
    lines = output.splitlines()
    if end not in (line.strip() for line in lines):
        raise BenchError(f"no line '{end}': the simulation stopped early")
    values = []
    for line in lines:
        if line.startswith(name):
            match = re.fullmatch(rf"{name} = (\d+)", line.strip())
            if not match:
                raise BenchError(f"garbled line: {line!r}")
            values.append(int(match.group(1)))
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines '{name} = N', expected one")
    return values[0]


def bench_figures(output):
    """failures, calibration_failures and the FAIL lines of the logic testbench, which must agree.

    A failed calibration check of the calibration cases ends its FAIL line in CALIBRATION_TAG."""
    failures = figure(output, "failures", "logic_bench end")
    calibration = figure(output, "calibration_failures", "logic_bench end")
    checks = figure(output, "checks", "logic_bench end")
    failed = [line for line in output.splitlines() if line.startswith("FAIL ")]
    tagged = [line for line in failed if line.endswith(CALIBRATION_TAG)]
    if checks == 0:
        raise BenchError("the testbench ran no check")
    if len(failed) != failures:
        raise BenchError(f"failures = {failures} but {len(failed)} FAIL lines")
    if len(tagged) != calibration:
        raise BenchError(f"calibration_failures = {calibration} but {len(tagged)} calibration FAIL lines")
    return failures, calibration, failed


def reset_figures(output):
    unknowns = figure(output, "reset_unknowns", "logic_reset end")
    if figure(output, "samples", "logic_reset end") == 0:
        raise BenchError("the reset test took no sample")
    return unknowns


def run(command, log, cwd):
    result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    Path(log).write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/logic.py",
                                     description="Logic testbench around the behavioural loop, and the reset test.")
    parser.add_argument("--work", help="folder for the build and logs (default: $SIGNOFF_DIR, else a new one)")
    parser.add_argument("--params", default=str(PARAMETERS), help="parameter file written by model/fit.py")
    args = parser.parse_args(argv)

    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic."))
    work.mkdir(parents=True, exist_ok=True)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    try:
        if not rtl:
            raise BenchError(f"no RTL in {ROOT / 'rtl'}")
        (work / "model_params.txt").write_text(model_parameters(args.params))
        sources = [str(path) for path in TESTBENCH + rtl]

        # Build
        for top in ("logic_bench", "logic_reset"):
            run(["iverilog", "-g2012", "-Wall", "-o", top, "-s", top] + sources, work / f"{top}.build.log", work)

        # Simulate
        output = run(["vvp", "-n", "logic_bench", "+params=model_params.txt"], work / "logic_bench.log", work)
        failures, calibration, failed = bench_figures(output)
        output = run(["vvp", "-n", "logic_reset"], work / "logic_reset.log", work)
        unknowns = reset_figures(output)
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for line in failed:
        print(line)
    print(f"failures = {failures}")
    print(f"calibration_failures = {calibration}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
