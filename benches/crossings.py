import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pdmux  # noqa: E402
import ring  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "jarim.toml"
OUTPUT = ROOT / "build" / "crossings"
KIT_CELL = "sky130_fd_sc_hd__buf_2"
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COMBINED = "sky130A/libs.tech/combined"
SPICEINIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")
WORKERS = 2  # ngspice sessions at once

FAILURES = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                      r"doAnalyses|interrupted due to error|no such command|Unable to open input file|"
                      r"^Undefined parameter|could not find a valid modelname", re.MULTILINE)
FAILED_MEASURE = re.compile(r".*\bfailed!\s*$")
MEASURE_ERROR = re.compile(r"\s*Error: measure\s+\w+")
FIGURE_LINE = re.compile(r"^(\w+) = (.*?)\s*$", re.MULTILINE)


# CASES
@dataclass(frozen=True)
class Case:
    name: str
    process: str
    vdd: float
    temp: float
    res: str  # high, low or nom
    cap: str
    band: int  # first band of the detector bench
    about: str


# The detector bench moves its band and DAC code once toward 700 MHz from its first band,
# which it keeps per sign-off corner. Each case starts at the band nearest 700 MHz at mid-scale,
# from one ring sweep session of its own at DAC code 512 over bands 0 to 23 (0 to 11 for
# ff_rc_high) on the bottom-plate bank.
CASES = (
    Case("ss_cold", "ss", 1.71, -40, "high", "high", 0, "ss, 1.71 V, -40 C"),
    Case("ff_hot_low", "ff", 1.71, 125, "low", "low", 13, "ff, 1.71 V, 125 C"),
    Case("ss_rc_low", "ss", 1.71, 125, "low", "low", 9, "ss, 1.71 V, 125 C, res and cap low"),
    Case("ff_rc_high", "ff", 1.89, -40, "high", "high", 3, "ff, 1.89 V, -40 C, res and cap high"),
)

# Plain decks, each with the figures it must print and the measures that may fail. The
# counter's search for its highest clock expects its TC measures to fail above it.
DECKS = {
    "bias": ("benches/bias.sp", ("iref_ua", "iref_p_ua", "nbias_v", "pbias_v", "isupply_ua", "start_us",
                                 "vdd_start_v"), ()),
    "dac": ("benches/dac.sp", ("i_min_ua", "i_fs_ua", "dnl_max_lsb", "step_min_lsb", "dac_power_uw",
                               "ictrl_code0_v", "ictrl_code1023_v", "i_min_at_ictrl_low_ua",
                               "i_fs_at_ictrl_low_ua", "noise_1m_50m_na", "settle_99_us"), ()),
    "counter": ("benches/counter.sp", ("t_set_ps", "t_clear_ps", "t_set_n4_ps", "t_clear_n4_ps", "t_clear_osc_ps",
                                       "arm_lead_ps", "sel_rise_ps", "sel_fall_ps", "hold_sel_v", "power_uw",
                                       "fmax_n4_mhz", "errors"),
                (r"^\s*meas tran tc[1-5] when v\(tc\)=[0-9.]+ rise=[1-5] from=5n failed!$",)),
    "outbuf": ("benches/outbuf.sp", ("tpd_ps", "trise_ps", "tfall_ps", "power_uw", "cin_ff"), ()),
}
PDMUX_FIGURES = ("offset_ps", "offset_signed_ps", "trim_ref_ps", "trim_osc_ps", "trim_ps", "dtc_lsb_ps",
                 "t_dtc_ref_ps", "t_dtc_osc_ps", "f_osc_mhz", "ring_band", "ring_dac_code")
BLOCKS = ("ring", "pdmux", "counter", "dac", "bias", "outbuf")


class CrossingError(Exception):
    pass


# HEADER AND NETLIST
def rescap_name(side):
    return "typical" if side == "nom" else side


def header(case, pdk_root):
    """Models of the case as the sign-off header gives a corner: the kit's combined files, one by one."""
    if case.process not in ("tt", "ss", "ff", "sf", "fs") or case.res not in ("high", "low", "nom") \
            or case.cap not in ("high", "low", "nom"):
        raise CrossingError(f"case {case.name} has no kit models for {case.process}, res {case.res}, cap {case.cap}")
    combined = Path(pdk_root) / COMBINED
    files = [f"continuous/parameters_fet_{case.process}.spice", f"continuous/parameters_res_{case.res}.spice",
             f"continuous/parameters_cap_{case.cap}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    rescap = f"rescap/res_{rescap_name(case.res)}__cap_{rescap_name(case.cap)}"
    files += [f"corners/{case.process}.spice", f"corners/{case.process}/specialized_cells.spice",
              f"{rescap}.spice", f"{rescap}__lin.spice"]
    missing = [name for name in files if not (combined / name).is_file()]
    if missing:
        raise CrossingError(f"the kit lacks {', '.join(missing)} under {combined}")
    lines = [f"* {case.name}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined / name}" for name in files]
    lines += [".option seed=1 ", f".temp {case.temp:g}", f".param vdd={case.vdd:g}"]
    return "\n".join(lines) + "\n"


def cell_text(name, text):
    """One cell as sign-off lists it: its label, then its subcircuits without comments or blank lines."""
    blocks, current = [], None
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw.strip(), maxsplit=1)[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise CrossingError(f"cell {name} continues a line with '+', which this netlist does not join")
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise CrossingError(f"cell {name}: subcircuit opened inside another")
            current = [line]
        elif current is None:
            raise CrossingError(f"cell {name}: '{line}' lies outside a subcircuit")
        else:
            current.append(line)
            if word == ".ends":
                blocks.append("\n".join(current))
                current = None
    if current is not None or not blocks:
        raise CrossingError(f"cell {name} has no closed subcircuit")
    return f"* {name}\n" + "\n\n".join(blocks) + "\n"


def kit_cell(name, library_text):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", library_text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise CrossingError(f"the kit library has no subcircuit {name}")
    lines = match.group(0).splitlines()
    lines[-1] = f".ends {name}"
    return cell_text(name, "\n".join(lines))


def netlist(config_path, pdk_root):
    """Every block of the library and the kit's buf_2, in the library's order."""
    config = tomllib.loads(Path(config_path).read_text())
    library = config["library"]
    parts = ["* The cells of the corner crossings"]
    for name in library["cells"]:
        path = ROOT / library["schematic"].format(cell=name)
        if not path.is_file():
            raise CrossingError(f"no schematic {path} for cell {name}")
        parts.append(cell_text(name, path.read_text()))
    kit = Path(pdk_root) / KIT_LIBRARY
    if not kit.is_file():
        raise CrossingError(f"no kit library {kit}")
    parts.append(kit_cell(KIT_CELL, kit.read_text()))
    return "\n".join(parts)


# FIGURES
def failures(output, may_fail=()):
    """Lines of an ngspice log that void its figures. A failed measure counts unless its
    'failed!' line matches a pattern of may_fail."""
    lines = output.splitlines()

    def allowed(line):
        return FAILED_MEASURE.match(line) and any(re.search(pattern, line) for pattern in may_fail)

    bad = []
    for index, line in enumerate(lines):
        if MEASURE_ERROR.match(line):
            if not any(allowed(following) for following in lines[index + 1:index + 3]):
                bad.append(line.strip())
        elif FAILED_MEASURE.match(line):
            if not allowed(line):
                bad.append(line.strip())
        elif FAILURES.search(line):
            bad.append(line.strip())
    return bad


def read_figures(output, names):
    """The named figures from 'name = number' lines; a missing, repeated or unparsed one fails."""
    found = {}
    for name, text in FIGURE_LINE.findall(output):
        if name not in names:
            continue
        if name in found:
            raise CrossingError(f"figure {name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise CrossingError(f"figure {name} reads '{text}', not a number") from None
        if not math.isfinite(value):
            raise CrossingError(f"figure {name} is {text}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CrossingError(f"no figure {', '.join(missing)}")
    return found


# RING, A FEW BANDS
def band_toward(table, code, target):
    """Band whose period a straight line through bands 0 and 31 at this code puts at 1/target.

    The band bank adds equal capacitor steps, so the period grows about linearly with the band."""
    fast, slow = table[(0, code)], table[(31, code)]
    if not slow < fast:
        raise CrossingError(f"band 31 ({slow / 1e6:.1f} MHz) is not slower than band 0 ({fast / 1e6:.1f} MHz)")
    position = 31 * (1 / target - 1 / fast) / (1 / slow - 1 / fast)
    return int(np.clip(np.floor(position), 0, 31)), int(np.clip(np.ceil(position), 0, 31))


def nearest(table, target):
    return min(table, key=lambda key: (abs(table[key] - target), key))


def ring_round(folder, vdd, log, plan, prefix):
    """One session for each DAC code, the runs of plan[code] in it; a run that missed its
    period estimate is repeated once with the period it found."""
    table, ictrl = {}, {}
    for attempt in (prefix, f"{prefix}again"):
        decks = [(f"{attempt}{code}.sp", ring.sweep_deck(vdd, code, runs, f"{attempt}{code}_"))
                 for code, runs in plan.items()]
        ring.ngspice_all(folder, decks, log)
        again = {}
        for code, runs in plan.items():
            found, _, volts, repeat = ring.measure(folder, runs, vdd, f"{attempt}{code}_")
            table.update({(band, code): value for band, value in found.items()})
            ictrl.update({(band, code): value for band, value in volts.items()})
            if repeat:
                again[code] = repeat
        if not again:
            return table, ictrl
        plan = again
    raise CrossingError(f"ring runs {plan} still too short or too coarse")


def ring_bench(folder, vdd, log):
    """Bands 0, 1 and 31 at both DAC codes, then the bands either side of 735 MHz, then the
    injected select-window run at the one nearest.

    Bands 0 and 1 hold the largest band step, so their overlap is the one most at risk."""
    target = ring.TARGET_MHZ * 1e6
    ends = [(0, 0.5, 2.0, 1.0e-9), (1, 0.5, 2.0, 1.1e-9), (31, 0.5, 2.2, 5.0e-9)]
    table, ictrl = ring_round(folder, vdd, log, {code: ends for code in ring.CODES}, "ends")
    plan = {}
    for code in ring.CODES:
        bands = sorted(band for band in set(band_toward(table, code, target)) if (band, code) not in table)
        if bands:
            plan[code] = [(band, 0.7, 1.5, 1 / target) for band in bands]
    if plan:
        found, volts = ring_round(folder, vdd, log, plan, "near")
        table.update(found)
        ictrl.update(volts)
    for key in sorted(table):
        log.write(f"band {key[0]} code {key[1]}: {table[key] / 1e6:.2f} MHz, ICTRL {ictrl[key]:.3f} V\n")

    band, code = nearest(table, target)
    ring.ngspice(folder, "window.sp", ring.window_deck(vdd, band, code, table[(band, code)]), log)
    opened, closed = ring.window_margins(*ring.load(folder / "window.txt", 4).T, ring.THRESHOLD * vdd)
    spans = {edge: table[(edge, 1023)] / table[(edge, 0)] - 1 for edge in (0, 31)}
    return {"fmax_mhz": table[(0, 1023)] / 1e6, "fmin_mhz": table[(31, 0)] / 1e6,
            "overlap_01_pct": ring.overlap_pct({edge: (table[(edge, 0)], table[(edge, 1023)]) for edge in (0, 1)}),
            "span_0_pct": 100 * spans[0], "span_31_pct": 100 * spans[31],
            "open_margin_ps": opened * 1e12, "close_margin_ps": closed * 1e12,
            "window_mhz": table[(band, code)] / 1e6, "window_band": band, "window_code": code,
            "ictrl_min_v": min(ictrl.values())}


# RUNS
def run_process(command, folder, environment, log):
    """Runs command in folder with its output in log; returns the exit code, the output and
    the CPU seconds of the process and everything it waited for."""
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, Path(log).read_text(), usage.ru_utime + usage.ru_stime


def environment(case, folder):
    top = OUTPUT / case.name
    told = {"DIR": folder, "HEADER": top / "header.spice", "NETLIST": top / "cells.spice",
            "CORNER": case.name, "PROCESS": case.process, "VDD": case.vdd, "TEMP": case.temp,
            "RES": case.res, "CAP": case.cap, "SEED": ""}
    return os.environ | {f"SIGNOFF_{name}": str(value) for name, value in told.items()} | {
        "SPICE_USERINIT_DIR": str(OUTPUT), "OPENBLAS_NUM_THREADS": "1"}


def run_deck(case, folder, block):
    deck, names, may_fail = DECKS[block]
    for name in ("header.spice", "cells.spice"):
        shutil.copyfile(OUTPUT / case.name / name, folder / name)
    shutil.copyfile(ROOT / deck, folder / Path(deck).name)
    code, output, cpu = run_process(["ngspice", "-b", Path(deck).name], folder, environment(case, folder),
                                    folder / f"{block}.log")
    bad = failures(output, may_fail)
    if code != 0 or bad:
        raise CrossingError(f"{block} at {case.name}: ngspice exit {code}"
                            f"{', ' + bad[0] if bad else ''}; see {folder / (block + '.log')}")
    return read_figures(output, names), cpu


def run_pdmux(case, folder):
    top = OUTPUT / case.name
    for name in ("header.spice", "cells.spice"):
        shutil.copyfile(top / name, folder / name)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        values, curve, frequency, band, code = pdmux.measure(folder, case.vdd, case.band)
    except pdmux.BenchError as error:
        raise CrossingError(f"pdmux at {case.name}: {error}; see {folder / 'pdmux.log'}") from None
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    pdmux.write_curve(folder / "dtc_curve.csv", curve)
    values.update(f_osc_mhz=frequency / 1e6, ring_band=band, ring_dac_code=code)
    missing = [name for name in PDMUX_FIGURES if name not in values]
    if missing:
        raise CrossingError(f"pdmux at {case.name} gave no {', '.join(missing)}")
    return values, end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime


def run_ring(case, folder):
    top = OUTPUT / case.name
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "ring.log", "w") as log:
        try:
            ring.prepare(folder / "ring_runs", top / "header.spice", top / "cells.spice")
            values = ring_bench(folder / "ring_runs", case.vdd, log)
        except (RuntimeError, ValueError) as error:
            raise CrossingError(f"ring at {case.name}: {error}; see {folder / 'ring.log'}") from None
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    return values, end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime


def run_block(case, block):
    folder = OUTPUT / case.name / block
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if block == "ring":
        return run_ring(case, folder)
    if block == "pdmux":
        return run_pdmux(case, folder)
    return run_deck(case, folder, block)


def prepare_case(case, cells, pdk_root):
    folder = OUTPUT / case.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(case, pdk_root))
    (folder / "cells.spice").write_text(cells)


# TABLE
def table(cases, blocks, results, errors):
    """Markdown table, a row for each figure and a column for each case, and the errors below it.

    results and errors map (case name, block) to (figures, CPU seconds) and to a message."""
    lines = ["| block | figure | " + " | ".join(case.about for case in cases) + " |",
             "|---|---|" + "---|" * len(cases)]
    for block in blocks:
        done = [results[(case.name, block)][0] for case in cases if (case.name, block) in results]
        names = list(dict.fromkeys(name for values in done for name in values))
        for name in names + ["cpu_s"]:
            row = []
            for case in cases:
                key = (case.name, block)
                if key in errors:
                    row.append("failed")
                    continue
                if key not in results:
                    raise CrossingError(f"{block} at {case.name} has neither figures nor an error")
                values, cpu = results[key]
                if name != "cpu_s" and name not in values:
                    raise CrossingError(f"{block} at {case.name} has no figure {name}")
                row.append(f"{cpu:.0f}" if name == "cpu_s" else f"{values[name]:.4g}")
            lines.append(f"| {block} | {name} | " + " | ".join(row) + " |")
    if errors:
        lines += ["", "Failed:", ""] + [f"- {block} at {case}: {message}" for (case, block), message in errors.items()]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", action="append", choices=[case.name for case in CASES])
    parser.add_argument("--block", action="append", choices=BLOCKS)
    args = parser.parse_args()
    cases = [case for case in CASES if not args.case or case.name in args.case]
    blocks = [block for block in BLOCKS if not args.block or block in args.block]
    pdk_root = os.environ.get("PDK_ROOT")
    results, errors = {}, {}
    (OUTPUT / "table.md").unlink(missing_ok=True)
    try:
        if not pdk_root:
            raise CrossingError("PDK_ROOT is not set")
        cells = netlist(CONFIG, pdk_root)

        # ngspice reads the start-up file of its working folder, else the one named here. The
        # detector bench runs inside the worker processes, so the name goes into this process's
        # environment as well as the decks'.
        OUTPUT.mkdir(parents=True, exist_ok=True)
        (OUTPUT / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        os.environ["SPICE_USERINIT_DIR"] = str(OUTPUT)
        for case in cases:
            prepare_case(case, cells, pdk_root)

        # The ring bench runs its two DAC codes side by side, so it runs alone. A block that
        # fails is recorded and the others go on.
        if "ring" in blocks:
            for case in cases:
                try:
                    results[(case.name, "ring")] = run_block(case, "ring")
                except CrossingError as error:
                    errors[(case.name, "ring")] = str(error)
        jobs = [(case, block) for case in cases for block in blocks if block != "ring"]
        with ProcessPoolExecutor(max_workers=WORKERS) as pool:
            futures = [(job, pool.submit(run_block, *job)) for job in jobs]
            for (case, block), future in futures:
                try:
                    results[(case.name, block)] = future.result()
                except CrossingError as error:
                    errors[(case.name, block)] = str(error)
        text = table(cases, blocks, results, errors)
    except (CrossingError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    (OUTPUT / "table.md").write_text(text)
    print(text, end="")
    if errors:
        print(f"crossings: {len(errors)} of {len(cases) * len(blocks)} benches failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
