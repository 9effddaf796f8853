#!/usr/bin/env python3
import argparse
import json
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

try:
    from meas import MeasurementError, loopfig
except ImportError:
    loopfig = None
    MeasurementError = ValueError

FULL_SCALE = 1023
OTW_VALUES = np.arange(-127, 128)
MODES = ("cal", "fallback")
# REF starts high so that the logic's clock has no edge at time zero. The
# first clock edge is then the REF falling edge at 2.5 ns.
REF_DELAY_PS = -2500.0
T_RESET = 5e-9
# The cold start begins at the supply ramp of the model bench's DAC start-up run. Reset is
# released T_RESET after the ramp, at the same phase of the reference as in the other runs.
SUPPLY_RAMP = 100e-9
COLD_RESET = SUPPLY_RAMP + T_RESET
DAC_START_COLUMNS = ("time_us", "relative_current")
DAC_START_END = 0.002  # a table must end this close to the settled current
MAX_STEP = 100e-12
STEP_PS = 50.0
LOCK_CYCLES = 100
TRACE_FIELDS = ("cycle", "rst_n", "pd_q", "tc_count", "band", "dac", "dtc_ref", "dtc_osc", "gate", "n",
                "cnt_rstb", "lock", "cal_done", "cal_fail", "fallback", "otw", "dbt", "code")
WAVEFORM = ("v(tau)", "v(error)", "v(vlock)", "v(sel)")
LOOP_TERMS = ("window_delay_ps", "outbuf_extra_ps", "loop_offset_ps")


class ModelError(Exception):
    pass


def log(handle, text):
    print(text, file=handle, flush=True)
    print(f"model: {text}", file=sys.stderr, flush=True)


# BUILD
def build_ring(folder, handle):
    """Compiles model/ring.va into folder, so the ring always matches its source."""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "ring.osdi"
    command = ["openvaf", str(ROOT / "model" / "ring.va"), "-o", str(osdi)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode or not osdi.is_file():
        raise ModelError(f"OpenVAF failed:\n{result.stdout}{result.stderr}")
    log(handle, f"built {osdi}")
    return osdi


def build(build_dir, handle):
    build_dir.mkdir(parents=True, exist_ok=True)

    # vlnggen names the library after a source ending in .v. With .sv sources
    # it writes ".so" into its working directory, which is renamed here.
    work = build_dir / "cosim"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "jarim_ctrl.sv" for path in rtl):
        raise ModelError("rtl/jarim_ctrl.sv is missing")
    command = ["ngspice", "vlnggen", "--", "-Wno-fatal", "--top-module", "jarim_cosim",
               str(ROOT / "tb" / "jarim_cosim.sv")] + [str(path) for path in rtl]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (build_dir / "vlnggen.log").write_text(result.stdout + result.stderr)
    library = work / ".so"
    if not library.is_file():
        raise ModelError(f"vlnggen made no library, see {build_dir / 'vlnggen.log'}")
    library.rename(build_dir / "jarim_cosim.so")
    log(handle, f"built {build_dir / 'jarim_cosim.so'} from {len(rtl)} RTL files")


# PRESETS
def skew_ps(params, otw):
    """Detector-DTC-multiplexer offset at an OTW in the model's sign (a late own edge positive), in ps."""
    return float(np.interp(otw, OTW_VALUES, params["dtc_curve_ps"]))


def preset_codes(params, n, otw):
    """Band and DAC code nearest mid-scale for the ring frequency at lock.

    At lock N ring periods span one reference period plus the effective offset.
    """
    offset = skew_ps(params, otw) * 1e-12
    target = n / (1 / params["fref_hz"] + offset) / 1e6
    best = None
    for band, (low, high) in enumerate(zip(params["band_low_mhz"], params["band_high_mhz"])):
        code = (target - low) / (high - low) * FULL_SCALE
        if 0 <= code <= FULL_SCALE and (best is None or abs(code - 512) < abs(best[1] - 512)):
            best = (band, code)
    if best is None:
        raise ModelError(f"no band reaches {target:.1f} MHz")
    return best[0], int(round(best[1]))


def tuning_table(values):
    return ", ".join(f"{band}, {value / 1e3:.9f}" for band, value in enumerate(values))


def memory_ps(params):
    memory = params.get("injected_period_error_ps")
    if memory is None:
        return None
    if len(memory) != 3 or not all(np.isfinite(value) for value in memory):
        raise ModelError(f"injected_period_error_ps must hold three numbers, not {memory}")
    return [float(value) for value in memory]


def memory_slope(params):
    """Change of the period memory with the edge's move, and the move it was measured at (ps)."""
    slope, moved = params.get("injected_period_slope"), params.get("injected_moved_ps")
    if slope is None and moved is None:
        return None
    if slope is None or moved is None or len(slope) != 3 or not all(np.isfinite(value) for value in slope) \
            or not np.isfinite(moved):
        raise ModelError(f"injected_period_slope must hold three numbers and injected_moved_ps one, "
                         f"not {slope} and {moved}")
    return [float(value) for value in slope], float(moved)


def loop_terms(params):
    """The detector's window delay, the output buffer's extra length of the replaced cycle and the
    move of the detector's offset in the loop (model sign), in ps; 0 where the file holds none."""
    terms = []
    for key in LOOP_TERMS:
        value = params.get(key, 0.0)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ModelError(f"{key} must be a number of ps, not {value!r}")
        terms.append(float(value))
    return terms


def balance_error_ps(params, n, otw):
    """Replaced-cycle error (ps) at CLKOUT at which the detector balances with DBT 0, from the model's
    equations. The detector balances with the injected edge the window delay less the offset after
    the ring's own edge. The first three periods after it carry the period memory, which the mean
    of the other N - 1 periods takes in, and the output buffer lengthens the replaced cycle."""
    window, outbuf, loop_offset = loop_terms(params)
    move = window - (skew_ps(params, otw) + loop_offset)
    memory = memory_ps(params) or [0.0, 0.0, 0.0]
    slope, moved = memory_slope(params) or ([0.0, 0.0, 0.0], 0.0)
    reach = 0.25 / (n * params["fref_hz"]) / 1e-12
    held = min(max(move, -reach), reach)
    return move - sum(error + rate * (held - moved) for error, rate in zip(memory, slope)) / (n - 1) + outbuf


def balance_otw(params, n):
    """OTW, interpolated between codes, at which the detector balances with DBT 0 at a replaced-cycle
    error of zero at CLKOUT, the OTW that step one aims for."""
    errors = np.array([balance_error_ps(params, n, otw) for otw in OTW_VALUES])
    crossing = np.flatnonzero(np.sign(errors[:-1]) * np.sign(errors[1:]) <= 0)
    if crossing.size == 0:
        raise ModelError(f"the balance error keeps one sign over OTW {OTW_VALUES[0]} to {OTW_VALUES[-1]} "
                         f"({errors[0]:+.2f} to {errors[-1]:+.2f} ps)")
    k = crossing[0]
    if errors[k] == errors[k + 1]:
        return float(OTW_VALUES[k])
    return float(OTW_VALUES[k] + errors[k] / (errors[k] - errors[k + 1]))


# DAC START-UP
def write_dac_start(path, time, relative, note):
    """The DAC's current over its settled value against time (s) from the start of the supply ramp."""
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        handle.write(",".join(DAC_START_COLUMNS) + "\n")
        for moment, value in zip(time, relative):
            handle.write(f"{moment * 1e6:.6f},{value:.5f}\n")


def read_dac_start(path):
    """Time (s) and relative DAC current of a table written by write_dac_start."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no DAC start-up table")
    lines = [(number, line.strip()) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip() and not line.startswith("#")]
    header = ",".join(DAC_START_COLUMNS)
    if not lines or lines[0][1].replace(" ", "") != header:
        raise ModelError(f"{path}: the first row must be '{header}'")

    rows = []
    for number, line in lines[1:]:
        try:
            row = [float(field) for field in line.split(",")]
        except ValueError:
            row = []
        if len(row) != 2 or not np.all(np.isfinite(row)):
            raise ModelError(f"{path}, line {number}: '{line}' is not two numbers")
        rows.append(row)
    if len(rows) < 2:
        raise ModelError(f"{path}: fewer than two rows")
    time, relative = np.array(rows).T
    time = time * 1e-6
    if time[0] != 0 or np.any(np.diff(time) <= 0):
        raise ModelError(f"{path}: the times must start at 0 and rise")
    if np.any(relative < -0.05) or np.any(relative > 2):
        raise ModelError(f"{path}: a relative current lies outside -0.05 to 2")
    if abs(relative[-1] - 1) > DAC_START_END:
        raise ModelError(f"{path}: the table ends at {relative[-1]:.5f} of the settled current, "
                         f"not within {DAC_START_END:g} of it")
    return time, relative


def tuning_deck(dac_start=None):
    """The ring's frequency source, and for a cold start the DAC's relative current behind it."""
    frequency = "band_low(v(band)) + (band_high(v(band)) - band_low(v(band))) * v(code) / 1023"
    if dac_start is None:
        return f"Bfreq freq 0 V = {frequency}\n"
    time, relative = dac_start
    points = " ".join(f"{moment:.6e} {value:.5f}" for moment, value in zip(time, relative))
    return "\n".join([
        "* The ring is current-starved, so its frequency is taken as the settled one times the DAC's",
        "* current over its settled value, measured at mid-scale after the supply ramp.",
        f"Vdac_start dac_start 0 pwl({points})",
        f"Bfreq freq 0 V = ({frequency}) * v(dac_start)",
    ]) + "\n"


def write_inputs(folder, params, setup):
    fref = params["fref_hz"]
    t_inj = params["t_mux_inj_ps"]
    tau_target = -(REF_DELAY_PS + t_inj)
    step_time = setup["step_cycle"] / fref if setup["step_cycle"] is not None else 1.0
    memory = memory_ps(params) or [0.0, 0.0, 0.0]
    slope, moved = memory_slope(params) or ([0.0, 0.0, 0.0], 0.0)
    window, _, loop_offset = loop_terms(params)
    lines = [
        f".param fref={fref} vdd={params['vdd']}",
        f".param t_mux_inj={t_inj}e-12 t_mux_osc={params['t_mux_osc_ps']}e-12",
        f".param t_window={window}e-12 loop_offset={loop_offset}",
        f".param strength={setup['strength']} memory1={memory[0]}e-12 memory2={memory[1]}e-12 "
        f"memory3={memory[2]}e-12",
        f".param slope1={slope[0]} slope2={slope[1]} slope3={slope[2]} moved_ref={moved}e-12",
        f".param ref_delay={REF_DELAY_PS} t_step={step_time} step_ps={STEP_PS} "
        f"t_reset={setup.get('reset', T_RESET)}",
        f".param tau_start={tau_target + setup['phase_error_ps']}",
        f".param t_max_step={setup['max_step']} t_stop={(setup['cycles'] + 0.5) / fref}",
        f".func band_low(x) {{pwl(x, {tuning_table(params['band_low_mhz'])})}}",
        f".func band_high(x) {{pwl(x, {tuning_table(params['band_high_mhz'])})}}",
        ".func dtc_skew(x) {pwl(x, " + ", ".join(f"{otw}, {value:.4f}" for otw, value
                                            in zip(OTW_VALUES, params["dtc_curve_ps"])) + ")}",
    ]
    (folder / "params.spice").write_text("\n".join(lines) + "\n")
    (folder / "tuning.spice").write_text(tuning_deck(setup.get("dac_start")))

    words = [1, int(setup["mode"] == "cal"), 0, setup["n"], setup["otw_preset"], setup["gain"],
             int(setup["preset"]), setup["band"], setup["code"], setup["otw"], setup["dbt"], setup["cal_state"]]
    (folder / "jarim_cosim.hex").write_text("".join(f"{word & 0xFFFF:04x}\n" for word in words))

    # Detector timing error, a new value each reference cycle. It changes
    # 4.5 ns after the REF edge, away from the detector aperture.
    rng = np.random.default_rng(setup["seed"])
    values = rng.normal(0.0, setup["noise_ps"], setup["cycles"] + 2)
    points = ["0 0"]
    previous = 0.0
    for cycle, value in enumerate(values):
        start = cycle / fref + (REF_DELAY_PS * 1e-12 + 4.5e-9)
        if start > 0:
            points.append(f"{start:.6e} {previous:.5f} {start + 100e-12:.6e} {value:.5f}")
            previous = value
    lines = ["Vjitter jitter 0 pwl("] + [f"+ {point}" for point in points] + ["+ )"]
    (folder / "jitter.spice").write_text("\n".join(lines) + "\n")


# SIMULATION
def simulate(folder, build_dir, osdi, params, setup, handle):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "model" / "loop.cir", folder)
    shutil.copy(osdi, folder)
    shutil.copy(build_dir / "jarim_cosim.so", folder)
    write_inputs(folder, params, setup)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "ngspice.log", "w") as output:
        result = subprocess.run(["ngspice", "-b", "loop.cir"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if result.returncode:
        raise ModelError(f"ngspice failed with code {result.returncode}, see {folder / 'ngspice.log'}")
    for message in ("Timestep too small", "simulation(s) aborted", "simulation interrupted"):
        if message in text:
            raise ModelError(f"{folder}: ngspice says '{message}', see {folder / 'ngspice.log'}")

    trace = read_trace(folder / "ngspice.log")
    # A cold start asks for N = 4 during the band search, which the model follows.
    if setup["preset"]:
        asked = set(trace["n"][trace["rst_n"] == 1].tolist()) - {setup["n"]}
        if asked:
            raise ModelError(f"{folder}: the logic asked for N = {sorted(asked)}, the model runs at N = {setup['n']}")
    time, columns = read_waveform(folder / "waveform.txt")
    if time[-1] < setup["cycles"] / params["fref_hz"]:
        raise ModelError(f"{folder}: the run stopped at {time[-1] * 1e6:.3f} us")
    log(handle, f"{folder.name}: {setup['cycles']} reference cycles, {time.size} time points, "
                f"{cpu:.1f} s CPU")
    return trace, time, columns, cpu


def read_trace(path):
    rows = []
    for line in path.read_text().splitlines():
        # ngspice's progress output has no line end, so a trace line can follow it on one line.
        fields = line.split()
        if "jarim_cosim" in line and fields[0] != "jarim_cosim":
            fields = line[line.index("jarim_cosim"):].split()
        if fields and fields[0] == "jarim_cosim":
            if len(fields) != len(TRACE_FIELDS) + 1:
                raise ModelError(f"{path}: trace line with {len(fields) - 1} fields: {line}")
            rows.append([int(value) for value in fields[1:]])
    if not rows:
        raise ModelError(f"{path}: no trace lines from the logic")
    table = np.array(rows, dtype=np.int64)
    gaps = np.flatnonzero(np.diff(table[:, 0]) != 1)
    if gaps.size:
        raise ModelError(f"{path}: the trace jumps from cycle {table[gaps[0], 0]} to {table[gaps[0] + 1, 0]}")
    return {name: table[:, index] for index, name in enumerate(TRACE_FIELDS)}


def read_waveform(path):
    if not path.is_file():
        raise ModelError(f"{path}: no waveform written")
    names = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    columns = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in ("time",) + WAVEFORM if name not in columns]
    if missing:
        raise ModelError(f"{path}: no column {', '.join(missing)}")
    return columns["time"], columns


# EDGES
def out_edges(time, tau, n, fref):
    """Rising OUT edges where n*fref*(t + tau) passes an integer, the last pass of each integer."""
    phase = n * fref * (time + tau * 1e-12)
    whole = np.floor(phase)
    rising = np.flatnonzero(whole[1:] > whole[:-1])
    level = whole[rising + 1]
    fraction = (level - phase[rising]) / (phase[rising + 1] - phase[rising])
    edges = time[rising] + fraction * (time[rising + 1] - time[rising])
    last = {}
    for value, edge in zip(level, edges):
        last[value] = edge
    return np.array([last[value] for value in sorted(last)])


def clkout_edges(time, columns, outs, refs, n, fref, vdd, extra_ps):
    """OUT edges as they reach CLKOUT. The output buffer delays the replaced edge of a cycle whose
    select window opened more than the others, so that its replaced cycle reads extra_ps longer.
    The edge moves by (N - 1)/N of that, because the period after it shortens by as much."""
    if extra_ps == 0:
        return outs
    select = columns["v(sel)"]
    edges = np.array(outs, dtype=float)
    for index in np.searchsorted(outs, refs):
        if index >= edges.size:
            continue
        opened = (time >= outs[index] - 1 / (n * fref)) & (time <= outs[index])
        if opened.any() and select[opened].max() > vdd / 2:
            edges[index] += extra_ps * 1e-12 * (n - 1) / n
    return edges


def ref_edges(end_time, fref, step_time):
    count = int(end_time * fref) + 1
    edges = np.arange(1, count + 1) / fref + REF_DELAY_PS * 1e-12
    edges[edges > step_time] += STEP_PS * 1e-12
    return edges[edges < end_time]


# FIGURES
def loop_figures(time, columns, n, params, step_time):
    fref, vdd = params["fref_hz"], params["vdd"]
    refs = ref_edges(time[-1], fref, step_time)
    outs = clkout_edges(time, columns, out_edges(time, columns["v(tau)"], n, fref), refs, n, fref, vdd,
                        loop_terms(params)[1])
    if loopfig is None:
        return None, outs, refs
    cycles = loopfig.reference_cycles(refs, outs, n, 1 / (4 * n * fref), time[-1])
    window = loopfig.last_cycles(cycles, LOCK_CYCLES)
    locked, reason = loopfig.lock_verdict(window, n, time, columns["v(vlock)"], vdd)
    spo = loopfig.static_phase_offset(window)
    spur, f_out = loopfig.reference_spur(outs, window.start[0], window.stop[-1], fref)
    return {"locked": locked, "reason": reason, "spo_ps": spo * 1e12, "spur_dbc": spur,
            "f_out_mhz": f_out / 1e6, "cycles": cycles}, outs, refs


def raw_figures(outs, refs, n):
    """Replaced-cycle error of each reference cycle when the loop measurement is missing."""
    errors = []
    for edge in refs:
        replaced = np.searchsorted(outs, edge, side="right")
        if 1 <= replaced and replaced + n - 1 < outs.size:
            periods = np.diff(outs[replaced - 1:replaced + n])
            errors.append(periods[0] - periods[1:].mean())
    return np.array(errors)


def codes_reached(trace, setup):
    last = {name: int(values[-1]) for name, values in trace.items()}
    return {
        "n": setup["n"],
        "mode": setup["mode"],
        "band": last["band"],
        "code": last["code"],
        "dac": last["dac"],
        "otw": last["otw"],
        "dbt": last["dbt"],
        "cal_state": 2 if last["cal_done"] else None,
        "cal_done": last["cal_done"],
        "cal_fail": last["cal_fail"],
        "fallback": last["fallback"],
        "lock": last["lock"],
        "cycle": last["cycle"],
    }


def step_table(path, time, columns, trace, outs, refs, step_cycle, fref, n):
    """One row a reference cycle around the step: replaced-cycle error, OUT phase, detector sample."""
    error = columns["v(error)"]
    rows = []
    for index, edge in enumerate(refs):
        if index < step_cycle - 10:
            continue
        replaced = np.searchsorted(outs, edge, side="right")
        if replaced < 1 or replaced + n - 1 >= outs.size:
            continue
        periods = np.diff(outs[replaced - 1:replaced + n])
        sample = np.interp(edge + 1e-9, time, error)
        # The logic prints its state at the clock edge 5 ns after each REF edge.
        dac = trace["dac"][min(index + 1, trace["dac"].size - 1)]
        rows.append((index - step_cycle, edge * 1e9, (periods[0] - periods[1:].mean()) * 1e12,
                     (outs[replaced] - edge) * 1e12, sample, dac))
    with open(path, "w") as handle:
        handle.write("cycle,time_ns,replaced_error_ps,out_phase_ps,detector_error_ps,dac\n")
        for row in rows:
            handle.write("{},{:.4f},{:.4f},{:.4f},{:.4f},{}\n".format(*row))
    return rows


def cold_start_cycle(trace):
    """First trace cycle from which the loop stays calibrated and locked to the end, or None."""
    done = ((trace["cal_done"] == 1) & (trace["lock"] == 1) & (trace["cal_fail"] == 0)
            & (trace["fallback"] == 0) & (trace["rst_n"] == 1))
    if done.size == 0 or not done[-1]:
        return None
    failing = np.flatnonzero(~done)
    return int(trace["cycle"][failing[-1] + 1]) if failing.size else int(trace["cycle"][0])


def cold_start_time(trace, fref, reset=T_RESET):
    """Time from the release of reset to calibration done, in s, or None if the run never gets there.

    Trace cycle c holds the state before the clock edge at c/fref plus half a reference
    cycle after the first REF rise, so a state first seen at cycle c was set one edge earlier.
    """
    cycle = cold_start_cycle(trace)
    if cycle is None:
        return None
    first_clock = 0.5 / fref + REF_DELAY_PS * 1e-12
    return first_clock + (cycle - 1) / fref - reset


def cold_start(args, params, build_dir, osdi, handle):
    setup = {"n": args.n, "mode": "cal", "preset": False, "band": 0, "code": 0, "otw": 0,
             "otw_preset": args.otw_preset, "dbt": 0, "cal_state": 0, "gain": args.gain,
             "phase_error_ps": args.phase_error_ps, "cycles": args.cycles, "step_cycle": None,
             "noise_ps": args.noise_ps, "seed": args.seed, "strength": args.strength,
             "max_step": args.max_step_ps * 1e-12, "reset": COLD_RESET,
             "dac_start": read_dac_start(args.dac_start)}
    log(handle, f"corner {params['corner']}, N = {args.n}, cold start from a {SUPPLY_RAMP * 1e9:g} ns supply ramp "
                f"with a band search, {args.cycles} reference cycles, detector noise {args.noise_ps} ps rms, "
                f"seed {args.seed}")
    start_time, start_current = setup["dac_start"]
    log(handle, f"DAC current from {args.dac_start}: {np.interp(COLD_RESET, start_time, start_current):.4f} of its "
                f"settled value at the release of reset, {start_current[-1]:.4f} from {start_time[-1] * 1e6:.2f} us on")
    trace, time, columns, cpu = simulate(args.run_dir / "cold", build_dir, osdi, params, setup, handle)
    codes = codes_reached(trace, setup)
    codes["corner"] = params["corner"]
    (args.run_dir / "codes.json").write_text(json.dumps(codes, indent=1) + "\n")
    log(handle, f"codes reached: {json.dumps(codes)}")
    searched = trace["cycle"][(trace["n"] == 4) & (trace["rst_n"] == 1)]
    if args.n != 4 and searched.size:
        log(handle, f"counter at modulus 4 from cycle {searched[0]} to {searched[-1]}")
    changes = np.flatnonzero(np.diff(trace["band"]))
    log(handle, "band moves: " + (", ".join(f"{trace['band'][i]} to {trace['band'][i + 1]} at cycle "
                                             f"{trace['cycle'][i + 1]}" for i in changes) or "none"))
    elapsed = cold_start_time(trace, params["fref_hz"], COLD_RESET)
    figures, _, _ = loop_figures(time, columns, args.n, params, 1.0)
    if figures is not None:
        log(handle, f"lock over the last {LOCK_CYCLES} cycles: {int(figures['locked'])} "
                    f"{figures['reason']}; offset {figures['spo_ps']:+.3f} ps")
        print(f"locked = {int(figures['locked'])}")
        print(f"spo_ps = {abs(figures['spo_ps']):.3f}")
        print(f"spo_signed_ps = {figures['spo_ps']:.3f}")
        print(f"spur_dbc = {figures['spur_dbc']:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    if elapsed is None:
        # The run itself ended well, so this is the design's result rather than a failed run:
        # the cold start takes longer than the run, whose length is printed as its lower bound.
        run_us = (time[-1] - COLD_RESET) * 1e6
        log(handle, f"cold start at N = {args.n}: not calibrated and locked within {args.cycles} reference "
                    f"cycles, {run_us:.2f} us after reset (last state: lock {codes['lock']}, cal_done "
                    f"{codes['cal_done']}, cal_fail {codes['cal_fail']}, fallback {codes['fallback']})")
        print("cold_start_done = 0")
        print(f"cold_start_longer_than_us = {run_us:.3f}")
        return
    log(handle, f"cold start at N = {args.n}: calibrated and locked {elapsed * 1e6:.2f} us after reset")
    print("cold_start_done = 1")
    print(f"cold_start_us = {elapsed * 1e6:.3f}")


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 model/run.py",
                                     description="Behavioural closed loop from preset codes, then a reference step.")
    parser.add_argument("--params", required=True, help="parameter file written by model/fit.py")
    parser.add_argument("--run-dir", required=True)
    parser.add_argument("--build-dir", help="where jarim_cosim.so is built (default RUN_DIR/build); "
                                            "ring.osdi is always compiled into RUN_DIR")
    parser.add_argument("--no-build", action="store_true", help="use the logic library already in the build folder")
    parser.add_argument("--n", type=int, default=7, choices=range(4, 8))
    parser.add_argument("--mode", choices=MODES, default="cal")
    parser.add_argument("--cold-start", action="store_true",
                        help="start from reset with a band search and report the time to calibration done")
    parser.add_argument("--dac-start", metavar="CSV",
                        help="DAC current after a supply ramp, written by benches/model.py; needed by --cold-start")
    parser.add_argument("--band", type=int, help="preset band (default: from the tuning lines)")
    parser.add_argument("--dac", type=int, help="preset DAC code (default: from the tuning lines)")
    parser.add_argument("--dac-offset", type=int, default=0, help="added to the preset DAC code")
    parser.add_argument("--otw", type=int, default=0)
    parser.add_argument("--otw-preset", type=int, default=0)
    parser.add_argument("--dbt", type=int, default=0)
    parser.add_argument("--cal-state", type=int, default=0, choices=(0, 1, 2))
    parser.add_argument("--gain", type=int, default=3)
    parser.add_argument("--phase-error-ps", type=float, default=100.0, help="ring ahead of its lock phase")
    parser.add_argument("--cycles", type=int, default=2000, help="reference cycles of the settling run")
    parser.add_argument("--step-cycles", type=int, default=150, help="reference cycles of the step run")
    parser.add_argument("--noise-ps", type=float, required=True,
                        help="rms random timing error at the detector, one value a reference cycle")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--strength", type=float, default=1.0,
                        help="share of the phase error that one injection removes")
    parser.add_argument("--max-step-ps", type=float, default=MAX_STEP * 1e12, help="largest time step")
    args = parser.parse_args(argv)
    if not 0 <= args.strength <= 1:
        parser.error("--strength must lie from 0 to 1")
    if args.cold_start and not args.dac_start:
        parser.error("--cold-start needs --dac-start")

    run_dir = Path(args.run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    args.run_dir = run_dir
    build_dir = Path(args.build_dir).resolve() if args.build_dir else run_dir / "build"
    handle = open(run_dir / "model.log", "w")
    try:
        params = json.loads(Path(args.params).read_text())
        for key in ("dtc_curve_ps", "band_low_mhz", "band_high_mhz", "t_mux_inj_ps", "t_mux_osc_ps"):
            if key not in params:
                raise ModelError(f"{args.params} holds no {key}; write it with model/fit.py")
        if len(params["dtc_curve_ps"]) != OTW_VALUES.size:
            raise ModelError(f"{args.params}: dtc_curve_ps holds {len(params['dtc_curve_ps'])} values, "
                             f"not one for every OTW from -127 to 127")
        osdi = build_ring(run_dir, handle)
        if not args.no_build:
            build(build_dir, handle)
        memory = memory_ps(params)
        if memory is None:
            log(handle, "the parameter file holds no injected_period_error_ps, so the ring has no period "
                        "memory after an injected edge")
        else:
            log(handle, "period memory after an injected edge: "
                        + ", ".join(f"{value:+.3f}" for value in memory) + " ps")
            slope = memory_slope(params)
            if slope is None:
                log(handle, "the parameter file holds no injected_period_slope, so the memory does not "
                            "change with the edge's move")
            else:
                log(handle, f"measured at a move of {slope[1]:+.2f} ps, changing by "
                            + ", ".join(f"{value:+.4f}" for value in slope[0]) + " ps a ps")
        window, outbuf, loop_offset = loop_terms(params)
        log(handle, f"detector: window delay {window:+.3f} ps in injected cycles, offset moved by "
                    f"{loop_offset:+.3f} ps at every OTW; output buffer {outbuf:+.3f} ps on the replaced cycle; "
                    f"balance at OTW 0 and DBT 0 at {balance_error_ps(params, args.n, 0):+.3f} ps")

        if args.cold_start:
            cold_start(args, params, build_dir, osdi, handle)
            return 0

        # SETTLING RUN
        band, dac = preset_codes(params, args.n, args.otw if args.mode == "cal" else args.otw_preset)
        band = band if args.band is None else args.band
        dac = (dac if args.dac is None else args.dac) + args.dac_offset
        setup = {"n": args.n, "mode": args.mode, "preset": True, "band": band,
                 "code": max(0, min(FULL_SCALE, dac)) << 6,
                 "otw": args.otw, "otw_preset": args.otw_preset, "dbt": args.dbt,
                 "cal_state": args.cal_state, "gain": args.gain, "phase_error_ps": args.phase_error_ps,
                 "cycles": args.cycles, "step_cycle": None, "noise_ps": args.noise_ps, "seed": args.seed,
                 "strength": args.strength, "max_step": args.max_step_ps * 1e-12}
        log(handle, f"corner {params['corner']}, N = {args.n}, mode {args.mode}, start band {band}, "
                    f"DAC {dac}, OTW {args.otw}, DBT {args.dbt}, cal state {args.cal_state}, "
                    f"phase error {args.phase_error_ps:+.0f} ps, detector noise {args.noise_ps} ps rms, "
                    f"seed {args.seed}")
        trace, time, columns, cpu_settle = simulate(run_dir / "settle", build_dir, osdi, params, setup, handle)
        figures, outs, refs = loop_figures(time, columns, args.n, params, 1.0)
        codes = codes_reached(trace, setup)
        codes["corner"] = params["corner"]
        (run_dir / "codes.json").write_text(json.dumps(codes, indent=1) + "\n")
        log(handle, f"codes reached: {json.dumps(codes)}")
        if codes["cal_state"] is None and args.mode == "cal":
            log(handle, "calibration did not finish in the settling run, cal_state is left empty")

        # STEP RUN
        # It starts from the codes reached, with calibration held, and steps REF
        # by 50 ps after a third of the run.
        step_cycle = args.step_cycles // 3
        step_setup = dict(setup, band=codes["band"], code=codes["code"], otw=codes["otw"],
                          dbt=codes["dbt"], cal_state=2, phase_error_ps=0.0,
                          cycles=args.step_cycles, step_cycle=step_cycle)
        step_trace, step_time_axis, step_columns, cpu_step = simulate(
            run_dir / "step", build_dir, osdi, params, step_setup, handle)
        step_at = step_cycle / params["fref_hz"]
        step_refs = ref_edges(step_time_axis[-1], params["fref_hz"], step_at)
        step_outs = clkout_edges(step_time_axis, step_columns,
                                 out_edges(step_time_axis, step_columns["v(tau)"], args.n, params["fref_hz"]),
                                 step_refs, args.n, params["fref_hz"], params["vdd"], loop_terms(params)[1])
        rows = step_table(run_dir / "step.csv", step_time_axis, step_columns, step_trace, step_outs,
                          step_refs, step_cycle, params["fref_hz"], args.n)
        after = [row for row in rows if row[0] == 0]
        if after:
            log(handle, f"step: replaced cycle {after[0][2]:+.2f} ps, OUT phase {after[0][3]:.2f} ps "
                        f"in the first REF cycle after the step")

        # FIGURES
        cpu = cpu_settle + cpu_step
        log(handle, f"CPU time of the two runs: {cpu:.1f} s")
        if figures is None:
            errors = raw_figures(outs, refs, args.n)
            log(handle, "meas.loopfig is missing, raw replaced-cycle errors of the last cycles (ps): "
                        + " ".join(f"{value * 1e12:.2f}" for value in errors[-LOCK_CYCLES:]))
        else:
            log(handle, f"lock over the last {LOCK_CYCLES} cycles: {int(figures['locked'])} "
                        f"{figures['reason']}; offset {figures['spo_ps']:+.3f} ps, "
                        f"spur {figures['spur_dbc']:.1f} dBc, f_out {figures['f_out_mhz']:.4f} MHz")
            print(f"locked = {int(figures['locked'])}")
            print(f"spo_ps = {abs(figures['spo_ps']):.3f}")
            print(f"spo_signed_ps = {figures['spo_ps']:.3f}")
            print(f"spur_dbc = {figures['spur_dbc']:.2f}")
        print(f"cpu_s = {cpu:.1f}")
    except (ModelError, MeasurementError, OSError, KeyError, ValueError) as error:
        log(handle, f"failed: {error}")
        return 1
    finally:
        handle.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
