import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from meas import loopfig  # noqa: E402


def load(name, path):
    # benches/model.py and the model package share a name, so both are loaded by path.
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


run = load("model_run_under_test", ROOT / "model" / "run.py")
bench = load("model_bench_under_test", ROOT / "benches" / "model.py")

FREF = 100e6
T_REF = 1 / FREF
N = 7
PS = 1e-12


# COLD START FROM THE TRACE
def trace(cal_done, lock=None, cal_fail=None):
    cal_done = np.array(cal_done)
    size = cal_done.size
    return {
        "cycle": np.arange(size),
        "rst_n": np.ones(size, dtype=int),
        "cal_done": cal_done,
        "lock": np.ones(size, dtype=int) if lock is None else np.array(lock),
        "cal_fail": np.zeros(size, dtype=int) if cal_fail is None else np.array(cal_fail),
        "fallback": np.zeros(size, dtype=int),
    }


def test_cold_start_known_time():
    # cal_done first seen in trace cycle 1001 was set on the clock edge of cycle 1000, at
    # 2.5 ns + 1000 reference cycles, 5 ns after the reset it is 9.9975 us.
    done = [0] * 1001 + [1] * 200
    assert run.cold_start_cycle(trace(done)) == 1001
    assert run.cold_start_time(trace(done), FREF) == pytest.approx(9.9975e-6, abs=1e-12)


def test_cold_start_takes_the_last_entry():
    # Calibration done, lost, and done again: the second entry counts, whichever comes first.
    early_loss = [0] * 300 + [1] * 100 + [0] * 200 + [1] * 400
    late_loss = [0] * 300 + [1] * 400 + [0] * 100 + [1] * 200
    assert run.cold_start_cycle(trace(early_loss)) == 600
    assert run.cold_start_cycle(trace(late_loss)) == 800


def test_cold_start_needs_lock_and_no_failure():
    done = [0] * 100 + [1] * 100
    lock = [1] * 150 + [0] * 10 + [1] * 40
    assert run.cold_start_cycle(trace(done, lock=lock)) == 160
    failed = [0] * 120 + [1] * 80
    assert run.cold_start_cycle(trace(done, cal_fail=failed)) is None


def test_cold_start_never_done():
    assert run.cold_start_cycle(trace([0] * 500)) is None
    assert run.cold_start_time(trace([0] * 500), FREF) is None
    assert run.cold_start_cycle(trace([1] * 300 + [0])) is None


# DTC CURVE
def test_skew_from_curve():
    params = {"dtc_curve_ps": [3.0 + 0.5 * otw for otw in range(-127, 128)]}
    assert run.skew_ps(params, 0) == pytest.approx(3.0)
    assert run.skew_ps(params, 20) == pytest.approx(13.0)
    assert run.skew_ps(params, -127) == pytest.approx(-60.5)


def test_curve_table_in_deck(tmp_path):
    params = {"fref_hz": FREF, "vdd": 1.8, "t_mux_inj_ps": 110.0, "t_mux_osc_ps": 120.0,
              "band_low_mhz": [600.0] * 32, "band_high_mhz": [800.0] * 32,
              "dtc_curve_ps": [float(otw) for otw in range(-127, 128)],
              "injected_period_error_ps": [-2.5, 1.0, 0.25], "injected_period_slope": [-0.2, 0.0, 0.125],
              "injected_moved_ps": 70.5}
    setup = {"n": 7, "mode": "cal", "preset": False, "band": 0, "code": 0, "otw": 0, "otw_preset": 0,
             "dbt": 0, "cal_state": 0, "gain": 3, "phase_error_ps": 0.0, "cycles": 10, "step_cycle": None,
             "noise_ps": 1.0, "seed": 1, "strength": 0.5, "max_step": 100e-12}
    run.write_inputs(tmp_path, params, setup)
    text = (tmp_path / "params.spice").read_text()
    assert ".func dtc_skew(x) {pwl(x, -127, -127.0000, -126, -126.0000," in text
    assert "127, 127.0000)}" in text
    assert "strength=0.5 memory1=-2.5e-12 memory2=1.0e-12 memory3=0.25e-12" in text
    assert "slope1=-0.2 slope2=0.0 slope3=0.125 moved_ref=70.5e-12" in text
    assert ".param t_window=0.0e-12 loop_offset=0.0" in text
    run.write_inputs(tmp_path, dict(params, window_delay_ps=2.75, loop_offset_ps=-1.5), setup)
    assert ".param t_window=2.75e-12 loop_offset=-1.5" in (tmp_path / "params.spice").read_text()
    words = (tmp_path / "jarim_cosim.hex").read_text().split()
    assert len(words) == 12 and words[6] == "0000"


@pytest.mark.parametrize("memory", [[1.0, 2.0], [1.0, float("nan"), 0.0]])
def test_bad_memory(memory):
    with pytest.raises(run.ModelError, match="three numbers"):
        run.memory_ps({"injected_period_error_ps": memory})


@pytest.mark.parametrize("params", [{"injected_period_slope": [0.1, 0.0, 0.0]}, {"injected_moved_ps": 3.0},
                                    {"injected_period_slope": [0.1, 0.0], "injected_moved_ps": 3.0}])
def test_bad_memory_slope(params):
    with pytest.raises(run.ModelError, match="injected_period_slope"):
        run.memory_slope(params)


# THE LOOP'S DETECTOR TERMS
def terms_params(**terms):
    return {"fref_hz": FREF, "dtc_curve_ps": [2.0 + 0.5 * otw for otw in range(-127, 128)],
            "injected_period_error_ps": [6.0, -1.2, 0.6], "injected_moved_ps": 4.0,
            "injected_period_slope": [0.3, 0.0, -0.06]} | terms


def test_loop_terms_default_to_none():
    assert run.loop_terms({}) == [0.0, 0.0, 0.0]
    assert run.loop_terms({"window_delay_ps": 3, "outbuf_extra_ps": 1.2, "loop_offset_ps": -1.5}) == [3.0, 1.2, -1.5]


@pytest.mark.parametrize("key", run.LOOP_TERMS)
@pytest.mark.parametrize("value", ["3.0", float("nan"), True, None, [1.0]])
def test_garbled_loop_terms(key, value):
    with pytest.raises(run.ModelError, match=key):
        run.loop_terms({key: value})


def test_balance_error_known_answer():
    # Without the loop's terms the detector balances at a move of -2 ps (offset 2 ps at OTW 0),
    # where the memory adds up to 5.4 + 0.3 * -6 - 0.06 * -6 = 3.96 ps over the six other periods.
    assert run.balance_error_ps(terms_params(), N, 0) == pytest.approx(-2 - 3.96 / 6)
    # With them the move is 3 - (2 - 1.5) = 2.5 ps, the memory 5.4 - 0.45 + 0.09 = 5.04 ps, and the
    # output buffer adds 1.2 ps.
    params = terms_params(window_delay_ps=3.0, outbuf_extra_ps=1.2, loop_offset_ps=-1.5)
    assert run.balance_error_ps(params, N, 0) == pytest.approx(2.5 - 5.04 / 6 + 1.2)
    # At OTW 20 the offset is 12 - 1.5 ps, so the move is -7.5 ps.
    assert run.balance_error_ps(params, N, 20) == pytest.approx(-7.5 - (5.4 - 3.45 + 0.69) / 6 + 1.2)


@pytest.mark.parametrize("slope, terms, otw", [
    (0.5, {}, -4.0),
    (-0.5, {}, 4.0),
    # move 3 - (2 + 0.5 OTW - 1.5), and 1.2 ps of the output buffer: zero at OTW 7.4
    (0.5, {"window_delay_ps": 3.0, "outbuf_extra_ps": 1.2, "loop_offset_ps": -1.5}, 7.4),
])
def test_balance_otw_known_answers(slope, terms, otw):
    params = {"fref_hz": FREF, "dtc_curve_ps": [2.0 + slope * code for code in range(-127, 128)]} | terms
    assert run.balance_otw(params, N) == pytest.approx(otw, abs=1e-9)


def test_balance_otw_needs_a_crossing():
    with pytest.raises(run.ModelError, match="keeps one sign"):
        run.balance_otw({"fref_hz": FREF, "dtc_curve_ps": [2.0] * 255}, N)


def test_balance_error_holds_the_move_as_the_ring_does():
    params = terms_params(window_delay_ps=1000.0)
    reach = 0.25 / (N * FREF) / PS
    memory = 5.4 + 0.24 * (reach - 4)
    assert run.balance_error_ps(params, N, 0) == pytest.approx(998 - memory / 6)


def buffered_run(selected):
    """A ring at N = 7 whose replaced edge follows each REF edge by 150 ps, with the model's SEL
    high over the 400 ps before the replaced edge in the cycles listed in selected."""
    period = T_REF / N
    refs = T_REF * np.arange(1, 12)
    outs = np.concatenate([ref + 150 * PS + period * np.arange(N) for ref in refs])
    time = np.arange(0.0, 12 * T_REF, 20 * PS)
    select = np.zeros(time.size)
    for k in selected:
        select[(time > refs[k] - 250 * PS) & (time < refs[k] + 150 * PS)] = 1.8
    return time, {"v(sel)": select}, outs, refs


def replaced_cycle_errors(refs, outs):
    return loopfig.reference_cycles(refs, outs, N, 0.25 / (N * FREF), refs[-1]).error


def test_buffered_edges_lengthen_the_replaced_cycle():
    time, columns, outs, refs = buffered_run(selected=range(1, 11))
    before = replaced_cycle_errors(refs, outs)
    after = replaced_cycle_errors(refs, run.clkout_edges(time, columns, outs, refs, N, FREF, 1.8, 2.1))
    # The first cycle has no OUT edge before its replaced one.
    assert after[1:] - before[1:] == pytest.approx(np.full(8, 2.1 * PS), abs=1e-16)
    assert run.clkout_edges(time, columns, outs, refs, N, FREF, 1.8, 0.0) is outs


def test_buffered_edges_only_after_an_open_window():
    time, columns, outs, refs = buffered_run(selected=[3, 4, 5, 7])
    shifted = run.clkout_edges(time, columns, outs, refs, N, FREF, 1.8, -1.4)
    moved = np.flatnonzero(shifted != outs)
    assert list(moved) == [N * k for k in (3, 4, 5, 7)]
    assert shifted[moved] - outs[moved] == pytest.approx(np.full(4, -1.2 * PS))


def test_model_waveform_needs_the_select_window(tmp_path):
    path = tmp_path / "waveform.txt"
    path.write_text("time v(tau) v(error) v(vlock)\n0 0 0 0\n1e-9 0 0 0\n")
    with pytest.raises(run.ModelError, match="v\\(sel\\)"):
        run.read_waveform(path)


WINDOW_DECK = """ring and detector, injected to 104 ns, then gated
Vfreq freq 0 0.7
Vmodulus modulus 0 7
Vgate gatev 0 pwl(0 0 104n 0 104.1n 1)
Vrstb rstbv 0 1
Vshift shift 0 0
Vskew skew 0 2.5
Vjitter jitter 0 0
Nring freq modulus gatev rstbv shift tau free injected moved out osc sel tc ring
.model ring jarim_ring_model fref=100e6 vdd=1.8 t_mux_inj=150e-12 t_mux_osc=180e-12
Npd freq modulus free injected shift skew jitter q error detector
.model detector jarim_pd_model fref=100e6 t_mux_inj=150e-12 t_window={window}
.ic v(tau)=-130 v(free)=-130 v(injected)=0 v(moved)=0 v(q)=0 v(error)=0
.options method=gear reltol=1e-4
.tran 100p 200n 0 100p uic
.control
set num_threads=1
pre_osdi ring.osdi
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waveform.txt v(error) v(injected)
quit
.endc
.end
"""


def test_window_delay_only_in_injected_cycles(tmp_path):
    # The ring runs at exactly N times the reference, so its own edge stays where the first
    # injection put it and the detector reads the offset alone, less the window delay while the
    # select window opens.
    with open(tmp_path / "build.log", "w") as handle:
        run.build_ring(tmp_path, handle)
    (tmp_path / "deck.cir").write_text(WINDOW_DECK.format(window="4e-12"))
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "waveform.txt", skiprows=1)
    held = np.array([np.interp(k * T_REF + 1e-9, data[:, 0], data[:, 1]) for k in range(2, 20)])
    assert held[:8] == pytest.approx(np.full(8, 2.5 - 4.0), abs=0.01)
    assert held[9:] == pytest.approx(np.full(9, 2.5), abs=0.01)


def test_gate_low_between_edges():
    text = bench.gate_pwl(1.8, 5, 9).split()
    times, values = np.array(text[0::2], float), np.array(text[1::2], float)
    assert np.interp(5.4e-8, times, values) == 1.8
    assert np.interp(6.0e-8, times, values) == 0.0
    assert np.interp(1.0e-7, times, values) == 0.0
    assert np.interp(1.06e-7, times, values) == 1.8


# WORST COLD START
def done(value):
    return {"cold_start_done": 1, "cold_start_us": value}


@pytest.mark.parametrize("times, worst", [((12.0, 14.5, 13.0, 16.25), 7), ((16.25, 13.0, 14.5, 12.0), 4)])
def test_worst_cold_start_both_orders(times, worst):
    figures = {f"cold_{n}": done(value) for n, value in zip(bench.COLD_N, times)}
    found, slowest, unfinished = bench.worst_cold_start(figures)
    assert slowest == worst and found[worst] == 16.25 and unfinished == []


def test_unfinished_cold_start_counts_as_its_run_length():
    figures = {f"cold_{n}": done(14.0) for n in bench.COLD_N}
    figures["cold_5"] = {"cold_start_done": 0, "cold_start_longer_than_us": 24.97}
    found, slowest, unfinished = bench.worst_cold_start(figures)
    assert slowest == 5 and found[5] == 24.97 and unfinished == [5]


def test_unfinished_cold_start_in_a_short_run_fails():
    figures = {f"cold_{n}": done(14.0) for n in bench.COLD_N}
    figures["cold_6"] = {"cold_start_done": 0, "cold_start_longer_than_us": 15.0}
    with pytest.raises(bench.ModelBenchError, match="too short"):
        bench.worst_cold_start(figures)


@pytest.mark.parametrize("broken", [{"failed": 1, "cold_start_done": 1, "cold_start_us": 3.0}, {"locked": 1},
                                    {"cold_start_done": 1}, {"cold_start_done": 0, "cold_start_us": 3.0},
                                    {"cold_start_us": 3.0}])
def test_worst_cold_start_fails_on_a_missing_run(broken):
    figures = {f"cold_{n}": done(10.0) for n in bench.COLD_N}
    figures["cold_5"] = broken
    with pytest.raises(bench.ModelBenchError, match="N = 5"):
        bench.worst_cold_start(figures)


def test_cold_run_is_longer_than_the_row():
    assert bench.COLD_CYCLES / bench.FREF * 1e6 > bench.COLD_START_LIMIT_US + 1


# STEP AGREEMENT AGAINST TRANSISTORS
def recorded_step(path):
    """Replaced-cycle errors (ps) after a 50 ps REF step, from a transistor recording.

    The DAC's filtered bias still settles in the recording, so the errors drift by about 3 ps a
    cycle. The straight line through the cycles before the step, carried on, is subtracted.
    """
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    if not lines or lines[0] != "cycle,replaced_error_ps":
        raise ValueError(f"{path}: no columns cycle, replaced_error_ps")
    rows = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
    if rows.ndim != 2 or rows.shape[1] != 2 or not np.isfinite(rows).all():
        raise ValueError(f"{path}: a row is not two numbers")
    before, after = rows[rows[:, 0] < 0], rows[rows[:, 0] >= 0]
    if before.shape[0] < 2 or after.shape[0] < 1:
        raise ValueError(f"{path}: too few cycles around the step")
    slope, intercept = np.polyfit(before[:, 0], before[:, 1], 1)
    return after[:, 1] - (slope * after[:, 0] + intercept)


def agreement_pct(transistor, model):
    """The loop bench's step measure: largest difference as a share of the model's peak."""
    return 100.0 * np.max(np.abs(transistor - model)) / np.max(np.abs(model))


def test_recorded_step_reader(tmp_path):
    path = tmp_path / "step.csv"
    # The line through the cycles before the step rises 2 ps a cycle.
    path.write_text("# note\ncycle,replaced_error_ps\n-2,1.0\n-1,3.0\n0,55.0\n1,7.0\n")
    assert recorded_step(path) == pytest.approx([50.0, 0.0])
    for text in ("cycle,replaced_error_ps\n-2,0.0\n-1,1.0\n0,x\n", "cycle,error_ps\n-2,0.0\n-1,1.0\n0,2.0\n",
                 "cycle,replaced_error_ps\n-2,0.0\n-1,1.0\n0,nan\n", "cycle,replaced_error_ps\n-1,1.0\n0,2.0\n",
                 ""):
        path.write_text(text)
        with pytest.raises(ValueError):
            recorded_step(path)


@pytest.fixture(scope="module")
def logic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    with open(folder / "build.log", "w") as handle:
        run.build(folder, handle)
    return folder


def model_step(folder, logic, strength):
    command = [sys.executable, str(ROOT / "model" / "run.py"), "--params", str(CASES / "model_params_tt.json"),
               "--run-dir", str(folder), "--build-dir", str(logic), "--no-build", "--n", "7",
               "--cycles", "300", "--step-cycles", "45", "--strength", str(strength), "--noise-ps", "1.0"]
    result = subprocess.run(command, capture_output=True, text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stderr
    rows = np.genfromtxt(folder / "step.csv", delimiter=",", names=True)
    before = rows["replaced_error_ps"][rows["cycle"] < 0]
    after = rows["replaced_error_ps"][rows["cycle"] >= 0]
    return after - before.mean()


def test_wrong_injection_strength_misses_the_bar(tmp_path, logic):
    # The recording and the parameters come from the same block runs at tt (see their first lines).
    transistor = recorded_step(CASES / "model_step_tt.csv")
    right = model_step(tmp_path / "right", logic, 1.0)[:transistor.size]
    weak = model_step(tmp_path / "weak", logic, 0.5)[:transistor.size]
    assert agreement_pct(transistor, right) < 20
    assert agreement_pct(transistor, weak) > 20


def test_model_balances_where_its_equations_put_it(tmp_path, logic):
    # A short fallback run, OTW held at 0 and DBT at 0, of the recorded tt parameters with the
    # loop's terms. The equations put its balance at +4.56 ps, 8.77 ps above the run without them.
    params = json.loads((CASES / "model_params_tt.json").read_text())
    params.update(window_delay_ps=4.0, outbuf_extra_ps=2.0, loop_offset_ps=-3.0)
    (tmp_path / "params.json").write_text(json.dumps(params))
    command = [sys.executable, str(ROOT / "model" / "run.py"), "--params", str(tmp_path / "params.json"),
               "--run-dir", str(tmp_path / "run"), "--build-dir", str(logic), "--no-build", "--n", "7",
               "--mode", "fallback", "--cycles", "400", "--step-cycles", "45", "--noise-ps", "1.0"]
    result = subprocess.run(command, capture_output=True, text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stderr
    settled = float(next(line.split("=")[1] for line in result.stdout.splitlines()
                         if line.startswith("spo_signed_ps")))
    assert settled == pytest.approx(run.balance_error_ps(params, N, 0), abs=0.5)


# TRACE
def trace_line(cycle):
    return "jarim_cosim " + " ".join([str(cycle)] + ["1"] * (len(run.TRACE_FIELDS) - 1))


def test_trace_after_progress_output(tmp_path):
    # ngspice prints its progress without a line end, so a trace line may follow it.
    text = "\n".join([trace_line(0), " Reference value :  2.01740e-06" + trace_line(1), trace_line(2)])
    (tmp_path / "ngspice.log").write_text(text + "\n")
    assert list(run.read_trace(tmp_path / "ngspice.log")["cycle"]) == [0, 1, 2]


@pytest.mark.parametrize("lines, message", [
    ([trace_line(0), trace_line(2)], "jumps from cycle 0 to 2"),
    ([trace_line(0), trace_line(1)[:-2]], "trace line with 17 fields"),
    (["no trace here"], "no trace lines"),
])
def test_bad_trace(tmp_path, lines, message):
    (tmp_path / "ngspice.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(run.ModelError, match=message):
        run.read_trace(tmp_path / "ngspice.log")


# BOUNDED PERIOD MEMORY
def test_cold_start_counter_keeps_counting_when_injection_starts(tmp_path, logic):
    # With these parameters the Verilog-A ring without a bound on the memory's move held the
    # counter's phase from cycle 452, where the band search ends at N = 7 and injection starts:
    # TC stopped (742 edges at cycles 455, 470 and 519) and the run failed at cycle 452.
    command = [sys.executable, str(ROOT / "model" / "run.py"), "--params",
               str(CASES / "model_params_tt_379ddd6.json"), "--run-dir", str(tmp_path), "--build-dir", str(logic),
               "--no-build", "--n", "7", "--cold-start", "--dac-start", str(CASES / "dac_start_tt.csv"),
               "--cycles", "520", "--noise-ps", "2.6079"]
    result = subprocess.run(command, capture_output=True, text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stderr
    trace = run.read_trace(tmp_path / "cold" / "ngspice.log")
    tc = dict(zip(trace["cycle"], trace["tc_count"]))
    # one TC edge a reference cycle once the counter runs at modulus 7
    assert tc[519] - tc[455] >= 60


# DAC START-UP
RAMP = run.SUPPLY_RAMP


def exponential_start(tau, stop=4e-6, step=1e-9):
    # Dead until the end of the supply ramp, then rising to its settled value with time constant tau.
    time = np.arange(0, stop + step / 2, step)
    return time, np.where(time > RAMP, 1 - np.exp(-(time - RAMP) / tau), 0.0)


def test_settle_time_of_an_exponential():
    # Within 1 % after tau ln 100, 0.921 us for tau = 0.2 us. Measured from the start of the
    # ramp it would read 1.021 us.
    time, relative = exponential_start(0.2e-6)
    assert bench.settle_time(time, relative, RAMP) == pytest.approx(0.2e-6 * np.log(100), abs=2e-9)


def test_settle_time_from_above():
    time = np.arange(0, 4e-6, 1e-9)
    relative = np.where(time > RAMP, 1 + 0.3 * np.exp(-(time - RAMP) / 0.1e-6), 0.0)
    assert bench.settle_time(time, relative, RAMP) == pytest.approx(0.1e-6 * np.log(30), abs=2e-9)


def test_settle_time_takes_the_last_entry():
    # In the band from 0.496 us, out again from 0.84 us, back for good at 1.32 us.
    time = np.array([0, 0.1, 0.5, 0.8, 1.0, 1.4, 3.0]) * 1e-6
    relative = np.array([0, 0, 1.0, 1.0, 0.95, 1.0, 1.0])
    assert bench.settle_time(time, relative, RAMP) == pytest.approx(1.22e-6, abs=1e-12)


@pytest.mark.parametrize("time, relative, message", [
    ([0, 1e-6, 2e-6], [0, 0.5, 0.9], "outside the band"),
    ([0, 1e-6, 2e-6], [1, 1, 1], "no start-up"),
    ([0, 1e-6, 2e-6], [0, float("nan"), 1], "not a number"),
    ([0, 2e-6, 1e-6], [0, 1, 1], "does not rise"),
    ([0, 50e-9], [0, 1], "within the supply ramp"),
    ([0], [0], "two or more"),
    ([0, 1e-6, 2e-6], [0, 1], "two equal columns"),
])
def test_settle_time_fails_on_a_bad_run(time, relative, message):
    with pytest.raises(bench.ModelBenchError, match=message):
        bench.settle_time(time, relative, RAMP)


def test_table_follows_the_run():
    time, relative = exponential_start(0.2e-6)
    kept = bench.table_knots(time, relative, 0.002)
    assert kept[0] == 0 and kept[-1] == time.size - 1
    assert kept.size < 60
    assert np.max(np.abs(np.interp(time, time[kept], relative[kept]) - relative)) <= 0.002
    line = np.linspace(0, 1, 101)
    assert list(bench.table_knots(line, line, 0.002)) == [0, 100]


def synthetic_dac_run(folder, settled_text, tau=0.2e-6):
    folder.mkdir(parents=True)
    time, relative = exponential_start(tau, stop=bench.DAC_START_STOP, step=bench.DAC_START_STEP)
    rows = "\n".join(f"{t:.12e} {value * 250e-6:.12e}" for t, value in zip(time, relative))
    (folder / "waveform.txt").write_text("time i(vsense)\n" + rows + "\n")
    (folder / "settled.txt").write_text(settled_text)


def test_dac_start_from_the_run_files(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "prepare", lambda folder: None)
    monkeypatch.setattr(bench, "run_deck", lambda folder, text: synthetic_dac_run(folder, "settled_a = 2.5e-04"))
    settle, table = bench.dac_start(tmp_path, 1.8, "tt")
    assert settle == pytest.approx(0.2e-6 * np.log(100), abs=5e-9)
    time, relative = run.read_dac_start(table)
    assert time[0] == 0 and time[-1] == pytest.approx(bench.DAC_START_STOP)
    assert np.interp(0.5e-6, time, relative) == pytest.approx(1 - np.exp(-2), abs=0.003)


@pytest.mark.parametrize("settled_text, message", [
    (None, "no settled current"),
    ("", "one line"),
    ("settled_a = x", "not a number"),
    ("settled_a = nan", "settled current"),
    ("settled_a = 2.5e-04\nsettled_a = 2.5e-04", "one line"),
    ("settled_a = 1e-04", "not settled"),
])
def test_dac_start_fails_on_garbled_run_files(tmp_path, monkeypatch, settled_text, message):
    def garbled(folder, text):
        synthetic_dac_run(folder, settled_text or "")
        if settled_text is None:
            (folder / "settled.txt").unlink()

    monkeypatch.setattr(bench, "prepare", lambda folder: None)
    monkeypatch.setattr(bench, "run_deck", garbled)
    with pytest.raises(bench.ModelBenchError, match=message):
        bench.dac_start(tmp_path, 1.8, "tt")


def test_dac_start_deck_at_mid_scale():
    words = next(line for line in bench.dac_start_deck(1.8).splitlines() if line.startswith("Xdac")).split()
    # D0 to D9 follow the bias node: code 512 is D9 alone.
    assert words[4:14] == ["0"] * 9 + ["vdd"]


def test_dac_start_table_round_trip(tmp_path):
    path = tmp_path / "dac_start.csv"
    run.write_dac_start(path, [0.0, 0.1e-6, 0.3e-6, 2e-6], [0.0, 0.12, 0.8, 1.0004], "note")
    time, relative = run.read_dac_start(path)
    assert time == pytest.approx([0.0, 0.1e-6, 0.3e-6, 2e-6])
    assert relative == pytest.approx([0.0, 0.12, 0.8, 1.0004])


@pytest.mark.parametrize("text, message", [
    (None, "no DAC start-up table"),
    ("time,relative\n0,0\n1,1\n", "first row"),
    ("time_us,relative_current\n0,0\n", "fewer than two rows"),
    ("time_us,relative_current\n0,0\n1,x\n", "line 3"),
    ("time_us,relative_current\n0,0\n1,nan\n", "line 3"),
    ("time_us,relative_current\n0,0\n1,1,2\n", "line 3"),
    ("time_us,relative_current\n0.1,0\n1,1\n", "start at 0"),
    ("time_us,relative_current\n0,0\n2,0.5\n1,1\n", "start at 0 and rise"),
    ("time_us,relative_current\n0,0\n1,0.98\n", "ends at 0.98"),
    ("time_us,relative_current\n0,-0.5\n1,1\n", "outside"),
])
def test_garbled_dac_start_table_fails(tmp_path, text, message):
    path = tmp_path / "dac_start.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(run.ModelError, match=message):
        run.read_dac_start(path)


def test_runs_other_than_the_cold_start_keep_their_frequency_source():
    assert run.tuning_deck() == ("Bfreq freq 0 V = band_low(v(band)) + (band_high(v(band)) - band_low(v(band)))"
                                 " * v(code) / 1023\n")


FREQUENCY_DECK = """frequency source of the model ring
.include params.spice
.include tuning.spice
Vband band 0 3
Vcode code 0 512
.tran 10n 3u 0 10n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waveform.txt v(freq)
quit
.endc
.end
"""


def test_cold_start_frequency_follows_the_dac_current(tmp_path):
    params = {"fref_hz": FREF, "vdd": 1.8, "t_mux_inj_ps": 110.0, "t_mux_osc_ps": 120.0,
              "band_low_mhz": [600.0] * 32, "band_high_mhz": [900.0] * 32,
              "dtc_curve_ps": [0.0] * 255}
    setup = {"n": 7, "mode": "cal", "preset": False, "band": 0, "code": 0, "otw": 0, "otw_preset": 0,
             "dbt": 0, "cal_state": 0, "gain": 3, "phase_error_ps": 0.0, "cycles": 10, "step_cycle": None,
             "noise_ps": 1.0, "seed": 1, "strength": 1.0, "max_step": 100e-12, "reset": run.COLD_RESET,
             "dac_start": (np.array([0, 0.1, 0.5, 2]) * 1e-6, np.array([0.0, 0.1, 0.8, 1.0]))}
    run.write_inputs(tmp_path, params, setup)
    assert f"t_reset={run.COLD_RESET}" in (tmp_path / "params.spice").read_text()
    (tmp_path / "deck.cir").write_text(FREQUENCY_DECK)
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "waveform.txt", skiprows=1)
    settled = 0.6 + 0.3 * 512 / 1023  # GHz, as the node carries it
    for moment, share in ((0.1e-6, 0.1), (0.3e-6, 0.45), (1.25e-6, 0.9), (2.5e-6, 1.0)):
        assert np.interp(moment, data[:, 0], data[:, 1]) == pytest.approx(settled * share, rel=1e-4)


def test_cold_start_needs_the_dac_table(tmp_path):
    command = [sys.executable, str(ROOT / "model" / "run.py"), "--params", str(CASES / "model_params_tt.json"),
               "--run-dir", str(tmp_path), "--n", "7", "--cold-start", "--noise-ps", "1.0"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert "--cold-start needs --dac-start" in result.stderr
