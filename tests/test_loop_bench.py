import json
import os
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import loop_deck  # noqa: E402
from loop import (BenchError, figures_in, model_frequency, model_step_errors,  # noqa: E402
                  replaced_errors, step_error_pct)
from meas import MeasurementError  # noqa: E402
from meas.wrdata import Waveform  # noqa: E402

VDD = 1.8
T_REF = 10e-9
N = 7
RAMP = 50e-12
MUX_DELAY = 150e-12
PS = 1e-12


# SYNTHETIC RUN
def ramps(rises, falls, high=VDD):
    return synthetic.ramps(rises, falls, high, RAMP)


def loop_run(errors, tail=0.9 * T_REF, seed=5):
    """v(refb) and v(clkout) of an MDLL at N = 7 whose replaced cycle in cycle k is long by errors[k].

    The N periods of each reference cycle add up to T_REF, and the replaced edge follows
    its REF edge by MUX_DELAY. Two free ring periods come before the first REF edge.
    """
    refs, outs = [], []
    replaced = 2 * T_REF
    for k, error in enumerate(errors):
        other = (T_REF - error) / N
        if k == 0:
            outs += [replaced - 2 * other, replaced - other]
        else:
            replaced = outs[-1] + other + error
        refs.append(replaced - MUX_DELAY)
        outs += list(replaced + other * np.arange(N))
    refs, outs = np.array(refs), np.array(outs)
    end = refs[-1] + tail

    out_falls = np.append((outs[:-1] + outs[1:]) / 2, outs[-1] + (outs[-1] - outs[-2]) / 2)
    ref_pwl = ramps(refs, refs + T_REF / 2)
    out_pwl = ramps(outs, out_falls)
    rng = np.random.default_rng(seed)
    grid = np.cumsum(rng.uniform(2 * PS, 20 * PS, int(end / (2 * PS)) + 2))
    time = np.unique(np.concatenate([[0.0, end], grid[grid < end],
                                     *(c[c < end] for c in (ref_pwl[0], out_pwl[0]))]))
    columns = {"time": time, "v(refb)": np.interp(time, *ref_pwl), "v(clkout)": np.interp(time, *out_pwl)}
    return Waveform.from_columns(columns, "synthetic")


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# FIGURE LINES
def test_figure_lines():
    text = "loop: a note\nlocked = 1\n  spo_ps=-3.250 \nspur_dbc = -inf\nrj_ps = nan\nnote = 4 ps\n"
    values = figures_in(text)
    assert set(values) == {"locked", "spo_ps", "spur_dbc", "rj_ps"}
    assert values["locked"] == 1.0
    assert values["spo_ps"] == -3.25
    assert values["spur_dbc"] == -np.inf
    assert np.isnan(values["rj_ps"])


def test_garbled_figure_line():
    with pytest.raises(BenchError, match="spo_ps"):
        figures_in("locked = 1\nspo_ps = 1.2.3\n")


# MODEL FREQUENCY
PARAMS = {"band_low_mhz": [600.0, 520.0, 400.0, 330.0], "band_high_mhz": [760.0, 650.0, 500.0, 420.0]}


@pytest.mark.parametrize("band, code, mhz", [
    (2, 512 << 6, 400 + 100 * 512 / 1023),
    (2, 0, 400.0),
    (2, 1023 << 6, 500.0),
    (2, (512 << 6) + 32, 400 + 100 * 512.5 / 1023),
    (0, 100 << 6, 600 + 160 * 100 / 1023),
    (3, 1000 << 6, 330 + 90 * 1000 / 1023),
])
def test_model_frequency(band, code, mhz):
    assert model_frequency(PARAMS, band, code) == pytest.approx(mhz * 1e6, rel=1e-12)


# REPLACED-CYCLE ERROR
@pytest.mark.parametrize("error", [10 * PS, -10 * PS])
def test_replaced_cycle_error(error):
    waveform = loop_run([error] * 12)
    errors = replaced_errors(waveform, VDD, 2, 8)
    assert errors.shape == (8,)
    assert errors == pytest.approx(np.full(8, error), abs=0.2 * PS)


def test_replaced_cycle_error_picks_its_cycles():
    errors = np.array([0, 4, -6, 12, -3, 25, 8, -15, 1, 0]) * PS
    waveform = loop_run(errors)
    assert replaced_errors(waveform, VDD, 3, 4) == pytest.approx(errors[3:7], abs=0.2 * PS)
    assert replaced_errors(waveform, VDD, 0, 1) == pytest.approx(errors[:1], abs=0.2 * PS)


def test_replaced_cycle_error_at_low_supply():
    waveform = loop_run([10 * PS] * 6)
    waveform.data[:, 1:] *= 1.71 / VDD
    assert replaced_errors(waveform, 1.71, 1, 4) == pytest.approx(np.full(4, 10 * PS), abs=0.2 * PS)


def test_too_few_reference_edges():
    waveform = loop_run([10 * PS] * 6)
    with pytest.raises(BenchError, match="holds only 6 reference edges"):
        replaced_errors(waveform, VDD, 3, 4)


def test_incomplete_last_cycle():
    # The run stops 3 OUT periods after the last REF edge.
    waveform = loop_run([10 * PS] * 6, tail=3.5 * T_REF / N)
    assert replaced_errors(waveform, VDD, 4, 1) == pytest.approx([10 * PS], abs=0.2 * PS)
    with pytest.raises(BenchError, match="no complete reference cycle after REF edge 5"):
        replaced_errors(waveform, VDD, 4, 2)


def test_missing_column():
    waveform = loop_run([10 * PS] * 4)
    renamed = Waveform(["time", "v(ref)", "v(clkout)"], waveform.data)
    with pytest.raises(MeasurementError, match=r"no column 'v\(refb\)'"):
        replaced_errors(renamed, VDD, 0, 2)


# STEP RESPONSE
MODEL_STEP = np.array([0.0, 20.0, 40.0, 30.0, 20.0]) * PS


def test_step_error_known_answer():
    transistor = MODEL_STEP + np.array([0.0, 2.0, -4.0, 1.0, 0.0]) * PS
    assert step_error_pct(transistor, MODEL_STEP) == pytest.approx(10.0)
    assert step_error_pct(MODEL_STEP, transistor) == pytest.approx(100 * 4 / 36)


@pytest.mark.parametrize("where", [0, -1])
@pytest.mark.parametrize("sign", [1, -1])
def test_step_error_takes_largest_difference(where, sign):
    difference = np.array([3.0, 1.0, -2.0, 1.5, 3.0]) * PS
    difference[where] = sign * 8 * PS
    assert step_error_pct(MODEL_STEP + difference, MODEL_STEP) == pytest.approx(20.0)


def test_step_error_of_negative_model_response():
    transistor = -MODEL_STEP + np.array([0.0, 0.0, 6.0, 0.0, 0.0]) * PS
    assert step_error_pct(transistor, -MODEL_STEP) == pytest.approx(15.0)


@pytest.mark.parametrize("transistor, model, message", [
    (np.zeros(4), MODEL_STEP, "unequal length"),
    (MODEL_STEP, np.zeros(6), "unequal length"),
    (np.array([]), np.array([]), "unequal length"),
    (MODEL_STEP, np.zeros(5), "no step response"),
])
def test_step_error_rejects_bad_responses(transistor, model, message):
    with pytest.raises(BenchError, match=message):
        step_error_pct(transistor, model)


@pytest.mark.parametrize("which", ["transistor", "model"])
def test_step_error_rejects_nan(which):
    broken = MODEL_STEP.copy()
    broken[2] = np.nan
    responses = {"transistor": MODEL_STEP, "model": MODEL_STEP, which: broken}
    with pytest.raises(BenchError):
        step_error_pct(responses["transistor"], responses["model"])


def test_model_step_errors(tmp_path):
    # Cycles -6..-1 average 3 ps, and cycles 10 and 11 lie past the compared ten.
    (tmp_path / "step.csv").write_text((CASES / "loop_step.csv").read_text())
    expected = np.array([53.0, 41.0, 22.5, 9.0, 1.0, -2.0, -1.0, 0.0, 2.0, 1.5]) * PS - 3 * PS
    assert model_step_errors(tmp_path) == pytest.approx(expected, abs=1e-6 * PS)


def step_rows(cycles, value="1.0"):
    rows = ["cycle,time_ns,replaced_error_ps,out_phase_ps,detector_error_ps,dac"]
    rows += [f"{cycle},{1000 + 10 * cycle:.4f},{value},0.0,0.0,512" for cycle in cycles]
    return "\n".join(rows) + "\n"


@pytest.mark.parametrize("cycles", [range(-5, 9), range(-2, 12), range(0, 20), range(-20, 0)])
def test_model_step_too_few_cycles(tmp_path, cycles):
    write(tmp_path, "step.csv", step_rows(cycles))
    with pytest.raises(BenchError, match="too few cycles around the step"):
        model_step_errors(tmp_path)


def test_model_step_missing_column(tmp_path):
    write(tmp_path, "step.csv", step_rows(range(-5, 12)).replace("replaced_error_ps", "error_ps"))
    with pytest.raises((BenchError, ValueError), match="replaced_error_ps"):
        model_step_errors(tmp_path)


def test_model_step_missing_file(tmp_path):
    with pytest.raises((BenchError, OSError), match="step.csv"):
        model_step_errors(tmp_path)


@pytest.mark.filterwarnings("ignore:genfromtxt")
@pytest.mark.parametrize("text", [
    step_rows(range(-5, 12)).replace("\n2,1020.0000,1.0,", "\n2,1020.0000,1.O,"),
    step_rows(range(-5, 12)).replace("\n-3,970.0000,1.0,", "\n-3,970.0000,,"),
    "",
])
def test_model_step_garbled(tmp_path, text):
    write(tmp_path, "step.csv", text)
    with pytest.raises(BenchError, match="step.csv"):
        model_step_errors(tmp_path)


# INJECTED RUNS WITH THE LOGIC HELD
FAKE_NGSPICE = """#!{python}
import shutil
import sys
from pathlib import Path

Path("arguments.txt").write_text(" ".join(sys.argv[1:]))
print(Path({log!r}).read_text())
shutil.copy(Path({waves!r}) / (Path.cwd().name + ".txt"), "waveform.txt")
"""

SETUP = {"vdd": VDD, "mode": "cal", "n": N, "otw_preset": 0, "gain": 3, "band": 5, "code": 0, "otw": -3,
         "dbt": 0, "cal_state": 2, "cycles": 10, "step_cycle": 5, "step_ps": 50.0}
INJECTED = loop.INJECTED_SKIP + loop.INJECTED_CYCLES
OSC_LEAD = 184 * PS  # a ring edge at OSC ahead of the same edge at OUT
BUFFER = 40 * PS  # OUT to CLKOUT
REF_DTC = 350 * PS  # REFB to PDCLK
OSC_DTC = 380 * PS  # OSC to PDDATA


def write_wrdata(path, waveform):
    np.savetxt(path, waveform.data, header=" ".join(waveform.names), comments="")


def square(edges, period):
    """Breakpoints of a square wave rising at edges, each high for half a period."""
    return ramps(edges, edges + period / 2)


def injected_run(period, memory, free_cycles=loop.FREE_CYCLES, window=0.0, outbuf=0.0, drop=None):
    """A ring injected in the first INJECTED reference cycles, then free at `period`.

    The first periods after each replaced edge are longer than `period` by `memory`. While the
    select window is open the blocked OSC edge comes `window` late, and the replaced edge reaches
    CLKOUT `outbuf` later than the others. PDCLK and PDDATA follow REFB and OSC by fixed delays.
    drop names one injected cycle whose blocked OSC edge is left out.
    """
    after = period + np.concatenate([memory, np.zeros(N - 1 - len(memory))])
    refs = T_REF * (1 + np.arange(INJECTED + free_cycles))
    outs = [refs[0] + MUX_DELAY - 2 * period, refs[0] + MUX_DELAY - period]
    replaced, blocked = [], []
    for k in range(INJECTED):
        replaced.append(refs[k] + MUX_DELAY)
        if k != drop:
            blocked.append(outs[-1] + period - OSC_LEAD + window)
        outs += list(replaced[-1] + np.concatenate([[0.0], np.cumsum(after)]))
    while outs[-1] < refs[-1] + T_REF / 2:
        outs.append(outs[-1] + period)
    outs = np.array(outs)
    injected = np.isin(outs, replaced)
    oscs = np.sort(np.concatenate([outs[~injected] - OSC_LEAD, blocked]))
    clkouts = outs + BUFFER + outbuf * injected
    end = refs[-1] + T_REF / 2
    shapes = {"v(refb)": ramps(refs, refs + T_REF / 2), "v(clkout)": square(clkouts, period),
              "v(xjarim.out)": square(outs, period), "v(xjarim.osc)": square(oscs, period),
              "v(xjarim.pdclk)": square(refs + REF_DTC, period), "v(xjarim.pddata)": square(oscs + OSC_DTC, period)}
    grid = np.arange(0.0, end, 20 * PS)
    time = np.unique(np.concatenate([[end], grid, *(shape[0][shape[0] < end] for shape in shapes.values())]))
    columns = {"time": time} | {name: np.interp(time, *shape) for name, shape in shapes.items()}
    return Waveform.from_columns(columns, "synthetic injected run")


MEMORY = np.array([8.0, -3.0, 1.0]) * PS


def expected_error(period, memory):
    after = 6 * period + memory.sum()
    return (T_REF - after) - after / 6


def expected_skew(period, memory, window):
    """PDDATA less PDCLK in an injected cycle after the first of injected_run."""
    return MUX_DELAY + 7 * period + memory.sum() - T_REF - OSC_LEAD + window + OSC_DTC - REF_DTC


@pytest.fixture
def injected(tmp_path, monkeypatch):
    """injected_runs with a stand-in ngspice that writes a run at a chosen free-running period."""
    tools = tmp_path / "tools"
    waves = tmp_path / "waves"
    tools.mkdir()
    waves.mkdir()
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    log = tmp_path / "log.txt"
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable, log=str(log), waves=str(waves)))
    script.chmod(0o755)

    def run(periods, text="Initial Transient Solution", free_cycles=loop.FREE_CYCLES, window=0.0, outbuf=0.0):
        """periods maps a DAC code to the free-running period of its run."""
        log.write_text(text)
        for code, period in periods.items():
            write_wrdata(waves / f"injected_{code}.txt", injected_run(period, MEMORY, free_cycles, window, outbuf))
        return loop.injected_runs(tmp_path, SETUP, list(periods))

    return run


def test_injected_runs_known_answer(injected, tmp_path):
    slow, fast = 1 / 700e6, 1 / 712e6
    results = injected({600: slow, 664: fast})
    for result, expected in zip(results, (slow, fast)):
        assert result.period == pytest.approx(expected, abs=0.01 * PS)
        assert result.memory == pytest.approx(MEMORY, abs=0.02 * PS)
        assert result.clkout_memory == pytest.approx(MEMORY, abs=0.02 * PS)
        assert result.error == pytest.approx(expected_error(expected, MEMORY), abs=0.02 * PS)
        assert result.out_error == pytest.approx(result.error, abs=0.02 * PS)
        assert result.moved == pytest.approx(T_REF - 7 * expected - MEMORY.sum(), abs=0.05 * PS)
        assert result.skew == pytest.approx(expected_skew(expected, MEMORY, 0.0), abs=0.02 * PS)
        assert result.window == pytest.approx(0.0, abs=0.02 * PS)
    deck = (tmp_path / "injected_664" / "free.cir").read_text()
    free_after = (INJECTED + 0.5) * T_REF
    assert f"Vl_gate l_gate 0 pwl(0 0 {free_after:.4e} 0" in deck
    high = [bit for bit in range(10) if f"Vl_d{bit} l_d{bit} 0 {VDD}" in deck]
    assert high == [3, 4, 7, 9]
    assert "wrdata waveform.txt v(refb) v(clkout) v(xjarim.out) v(xjarim.osc) v(xjarim.pdclk) v(xjarim.pddata)" in deck
    assert (tmp_path / "injected_600" / "arguments.txt").read_text() == "-b free.cir"


@pytest.mark.parametrize("window, outbuf", [(3 * PS, 2 * PS), (-1.5 * PS, 0.5 * PS)])
def test_injected_window_delay_and_output_buffer(window, outbuf):
    period = 1 / 700e6
    result = loop.injected_figures(injected_run(period, MEMORY, window=window, outbuf=outbuf), VDD)
    assert result.window == pytest.approx(window, abs=0.02 * PS)
    assert result.skew == pytest.approx(expected_skew(period, MEMORY, window), abs=0.02 * PS)
    # The late replaced edge lengthens its period and shortens the next at CLKOUT only.
    assert result.out_error == pytest.approx(expected_error(period, MEMORY), abs=0.02 * PS)
    assert result.error - result.out_error == pytest.approx(outbuf * N / (N - 1), abs=0.02 * PS)
    assert result.clkout_memory - result.memory == pytest.approx([-outbuf, 0.0, 0.0], abs=0.02 * PS)
    assert result.clkout_moved - result.moved == pytest.approx(outbuf, abs=0.02 * PS)


def test_injected_pins_swapped():
    period = 1 / 700e6
    waveform = injected_run(period, MEMORY, window=2 * PS)
    names = ["v(xjarim.pddata)" if name == "v(xjarim.pdclk)" else "v(xjarim.pdclk)" if name == "v(xjarim.pddata)"
             else name for name in waveform.names]
    result = loop.injected_figures(Waveform(names, waveform.data, "swapped"), VDD)
    assert result.skew == pytest.approx(-expected_skew(period, MEMORY, 2 * PS), abs=0.02 * PS)


def test_injected_run_without_a_blocked_osc_edge():
    waveform = injected_run(1 / 700e6, MEMORY, drop=loop.INJECTED_SKIP + 1)
    with pytest.raises(BenchError, match="no OSC edge"):
        loop.injected_figures(waveform, VDD)


@pytest.mark.parametrize("column", ["v(xjarim.out)", "v(xjarim.osc)", "v(xjarim.pdclk)", "v(xjarim.pddata)"])
def test_injected_run_without_a_column(column):
    waveform = injected_run(1 / 700e6, MEMORY)
    keep = [index for index, name in enumerate(waveform.names) if name != column]
    with pytest.raises(MeasurementError, match="no column"):
        loop.injected_figures(Waveform([waveform.names[i] for i in keep], waveform.data[:, keep]), VDD)


def test_injected_run_ends_early(injected):
    with pytest.raises(BenchError, match="before the stop time"):
        injected({600: 1 / 700e6}, free_cycles=loop.FREE_CYCLES - 1)


def test_injected_run_after_failed_stepping(injected):
    text = "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\nInitial Transient Solution"
    with pytest.raises(BenchError, match="no sure operating point"):
        injected({600: 1 / 700e6}, text)


@pytest.mark.parametrize("text", [
    "Error: unknown subckt: jarim_analog\nInitial Transient Solution",
    "Initial Transient Solution\nError: the logic stopped",
    "Initial Transient Solution\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-07",
    "Initial Transient Solution\nngspice.c: simulation(s) aborted",
])
def test_injected_run_aborted(injected, text):
    with pytest.raises(BenchError, match="ngspice failed"):
        injected({600: 1 / 700e6}, text)


def injected_result(error, memory=MEMORY, moved=0.0, skew=0.0, window=0.0, out_error=None, period=1.4e-9):
    return loop.InjectedRun(error, error if out_error is None else out_error, period, memory, moved, memory, moved,
                            skew, window)


# LOCAL BAND LINE
def test_local_line_known_answer():
    low, high = loop.local_line((100, 164), (1 / 700e6, 1 / 710e6))
    assert low == pytest.approx(700 - 100 * 10 / 64)
    assert high == pytest.approx(low + 1023 * 10 / 64)


@pytest.mark.parametrize("codes, periods, message", [
    ((164, 100), (1 / 700e6, 1 / 710e6), "rising order"),
    ((100, 164), (1 / 710e6, 1 / 700e6), "does not speed up"),
    ((100, 164), (1 / 700e6, 1 / 700e6), "does not speed up"),
])
def test_local_line_rejects(codes, periods, message):
    with pytest.raises(BenchError, match=message):
        loop.local_line(codes, periods)


@pytest.mark.parametrize("errors, code", [((-40 * PS, 120 * PS), 516.0), ((120 * PS, -40 * PS), 548.0),
                                          ((10 * PS, 170 * PS), 496.0)])
def test_zero_error_code(errors, code):
    results = [injected_result(error) for error in errors]
    assert loop.zero_error_code((500, 564), results) == pytest.approx(code)


def test_zero_error_code_flat():
    with pytest.raises(BenchError, match="does not move"):
        loop.zero_error_code((500, 564), [injected_result(5 * PS)] * 2)


@pytest.mark.parametrize("order", [1, -1])
def test_memory_at_lock(order):
    points = [(-20 * PS, np.array([-4.0, 2.0, 1.0]) * PS, -18 * PS),
              (60 * PS, np.array([28.0, 2.0, 3.0]) * PS, 66 * PS)][::order]
    memory, moved, slope = loop.memory_at_lock(points)
    assert memory == pytest.approx(np.array([4.0, 2.0, 1.5]) * PS)
    assert moved == pytest.approx(3 * PS)
    assert slope == pytest.approx(np.array([32.0, 0.0, 2.0]) / 84)


def test_memory_at_lock_needs_two_moves():
    points = [(-20 * PS, np.zeros(3), 5 * PS), (60 * PS, np.ones(3) * PS, 5 * PS)]
    with pytest.raises(BenchError, match="move is the same"):
        loop.memory_at_lock(points)


def test_fit_codes_inside_the_dac():
    assert loop.fit_codes(537.4) == (505, 569)
    assert loop.fit_codes(10) == (0, 64)
    assert loop.fit_codes(1020) == (959, 1023)


# DETECTOR BALANCE FROM THE INJECTED RUNS
@pytest.mark.parametrize("order", [1, -1])
def test_injected_balance_known_answer(order):
    # The pins move 1.1 ps the other way per ps of error; the balance lies at 7.4 ps of pin skew.
    results = [injected_result(-2 * PS, skew=14 * PS, window=2.5 * PS, out_error=-4 * PS),
               injected_result(38 * PS, skew=-30 * PS, window=4.5 * PS, out_error=35.5 * PS)][::order]
    balance = loop.injected_balance(results, 7.4 * PS)
    assert balance["error"] == pytest.approx(4 * PS)
    assert balance["out_error"] == pytest.approx(1.925 * PS)
    assert balance["window"] == pytest.approx(2.8 * PS)


def test_injected_balance_needs_the_pins_to_move():
    with pytest.raises(BenchError, match="pin skew does not move"):
        loop.injected_balance([injected_result(0.0, skew=5 * PS), injected_result(40 * PS, skew=5 * PS)], 7 * PS)


def balance_params(curve=-1.0):
    return {"fref_hz": 100e6, "dtc_curve_ps": [curve] * 255, "injected_period_error_ps": [6.0, -1.2, 0.6],
            "injected_moved_ps": 4.0, "injected_period_slope": [0.3, 0.0, -0.06]}


def test_loop_detector_known_answer():
    # The model without the loop's terms balances at a move of 1 ps, where its memory adds up to
    # 5.4 - 0.24 * 3 = 4.68 ps and the replaced-cycle error reads 1 - 4.68/6 ps.
    params = balance_params()
    assert loop.model_run.balance_error_ps(params, N, 0) == pytest.approx(1 - 4.68 / 6)
    window, outbuf, offset = loop.loop_detector(params, {"error": 5 * PS, "out_error": 3 * PS, "window": 2.5 * PS})
    assert (window, outbuf) == pytest.approx((2.5, 2.0))
    # 5 = move - (5.4 + 0.24 (move - 4))/6 + 2, so the move is 3.74/0.96 ps = 2.5 - (-1 + offset).
    assert offset == pytest.approx(3.5 - 3.74 / 0.96)
    fitted = dict(params, window_delay_ps=window, outbuf_extra_ps=outbuf, loop_offset_ps=offset)
    assert loop.model_run.balance_error_ps(fitted, N, 0) == pytest.approx(5.0)


def test_loop_detector_of_a_model_that_does_not_move():
    params = dict(balance_params(), injected_period_slope=[6.0, 0.0, 0.0])
    with pytest.raises(BenchError, match="does not move with its detector offset"):
        loop.loop_detector(params, {"error": 5 * PS, "out_error": 3 * PS, "window": 2.5 * PS})


# DETECTOR TIMING NOISE
def test_budget_noise_known_answer():
    text = "rj_ps = 3.012\ndetector_total_sigma_ps = 2.5\nslew_pddata_mv_per_ps = 9.0\ncpu_s = 164.0\n"
    sigma, slew = loop.budget_noise(text, "budget.log")
    assert sigma == pytest.approx(2.5e-12)
    assert slew == pytest.approx(9.0e9)
    # 2.5 ps at 9 mV/ps is 22.5 mV at the DATA input
    assert sigma * slew == pytest.approx(22.5e-3)


@pytest.mark.parametrize("text, message", [
    ("slew_pddata_mv_per_ps = 9.0\n", "detector_total_sigma_ps"),
    ("detector_total_sigma_ps = 2.5\n", "slew_pddata_mv_per_ps"),
    ("", "detector_total_sigma_ps and slew_pddata_mv_per_ps"),
    ("detector_total_sigma_ps = 2.5\nslew_pddata_mv_per_ps = x\n", "printed no slew_pddata_mv_per_ps"),
    ("detector_total_sigma_ps = -2.5\nslew_pddata_mv_per_ps = 9.0\n", "not a positive number"),
    ("detector_total_sigma_ps = 2.5\nslew_pddata_mv_per_ps = nan\n", "not a positive number"),
    ("detector_total_sigma_ps = 0\nslew_pddata_mv_per_ps = 9.0\n", "not a positive number"),
])
def test_budget_noise_garbled(text, message):
    with pytest.raises(BenchError, match=message):
        loop.budget_noise(text, "budget.log")


def test_noise_source_size_and_seed():
    _, values = loop_deck.noise_pwl(3e-4, 20000, 11)
    assert values.std() == pytest.approx(3e-4, rel=0.03)
    assert abs(values.mean()) < 1e-5
    assert np.array_equal(loop_deck.noise_pwl(3e-4, 50, 11)[1], loop_deck.noise_pwl(3e-4, 50, 11)[1])
    assert not np.array_equal(loop_deck.noise_pwl(3e-4, 50, 11)[1], loop_deck.noise_pwl(3e-4, 50, 12)[1])


def test_noise_source_changes_away_from_the_edges():
    pwl, values = loop_deck.noise_pwl(1e-3, 6, 2)
    numbers = np.array(pwl.split(), dtype=float).reshape(-1, 2)
    time, volts = numbers.T
    assert np.all(np.diff(time) > 0)
    # Sample k holds over the REF rise at (k + 1) T, where the detector decides.
    for cycle in range(7):
        decision = (cycle + 1) * T_REF + 300 * PS
        assert np.interp(decision, time, volts) == pytest.approx(values[cycle], abs=1e-7)
    assert np.interp(T_REF + 4.5e-9 - PS, time, volts) == pytest.approx(values[0], abs=1e-7)


@pytest.mark.parametrize("sigma", [0.0, -1e-4, float("nan")])
def test_noise_source_rejects_size(sigma):
    with pytest.raises(ValueError, match="must be positive"):
        loop_deck.noise_pwl(sigma, 10, 1)


def test_noisy_top():
    text = "* DETECTOR\nXpd VDD VSS PDCLK PDDATA PDQ PDQB pd\nCw_pddata PDDATA VSS 2f\n"
    noisy = loop_deck.noisy_top(text, "0 0 1e-9 1e-4")
    assert "Xpd VDD VSS PDCLK PDDATA_NOISY PDQ PDQB pd" in noisy
    assert "Vdetector_noise PDDATA_NOISY PDDATA pwl(0 0 1e-9 1e-4)" in noisy
    assert "Cw_pddata PDDATA VSS 2f" in noisy
    with pytest.raises(ValueError, match="0 times"):
        loop_deck.noisy_top(text.replace("PDQB", "QB"), "0 0")


def bias_run(tmp_path, monkeypatch, columns):
    """settled_bias with ngspice replaced by a writer of the given waveform columns."""
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))

    def fake(folder, deck):
        names = " ".join(columns)
        rows = np.column_stack([columns[name] for name in columns])
        np.savetxt(folder / "waveform.txt", rows, header=names, comments="")
        return ""

    monkeypatch.setattr(loop, "ngspice", fake)
    return loop.settled_bias(tmp_path, SETUP, 512 << 6)


def test_settled_bias_is_time_weighted_after_start(tmp_path, monkeypatch):
    # 0.700 V during start-up (200 ns), then 0.781 V and 0.783 V for about 50 ns each on uneven steps.
    time = np.array([0, 100e-9, 199.9e-9, 200.1e-9, 210e-9, 249.9e-9, 250.1e-9, 260e-9, 280e-9, 300e-9])
    nbias = np.array([0.7, 0.7, 0.7, 0.781, 0.781, 0.781, 0.783, 0.783, 0.783, 0.783])
    value = bias_run(tmp_path, monkeypatch, {"time": time, "v(xjarim.nbias)": nbias})
    assert value == pytest.approx(0.782, abs=2e-5)


def test_settled_bias_without_its_column(tmp_path, monkeypatch):
    time = np.linspace(0, 300e-9, 50)
    with pytest.raises(MeasurementError, match="xjarim.nbias"):
        bias_run(tmp_path, monkeypatch, {"time": time, "v(clkout)": np.zeros(time.size)})


# SIDE-BY-SIDE RUNS
@pytest.fixture
def stand_in_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that fails where its folder holds 'fail', else waits for 'go' and says so."""
    tools = tmp_path / "tools"
    synthetic.waiting_ngspice(tools, "[ -f fail ]", "../pid", "Initial Transient Solution $(basename $PWD)")
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    folders = {}
    for name in ("first", "second"):
        folders[name] = tmp_path / name
        folders[name].mkdir()
    return folders


def test_ngspice_all_returns_logs_in_order(stand_in_ngspice):
    for folder in stand_in_ngspice.values():
        (folder / "go").write_text("")
    logs = loop.ngspice_all([(stand_in_ngspice["second"], "a.cir"), (stand_in_ngspice["first"], "b.cir")])
    assert ["second" in logs[0], "first" in logs[1]] == [True, True]


def test_ngspice_all_stops_the_others_when_one_fails(stand_in_ngspice):
    (stand_in_ngspice["first"] / "fail").write_text("")
    with pytest.raises(BenchError, match="ngspice failed in .*first"):
        loop.ngspice_all([(stand_in_ngspice["first"], "a.cir"), (stand_in_ngspice["second"], "b.cir")])
    # The first run fails once the second runs; the second must then be gone.
    with pytest.raises(ProcessLookupError):
        os.kill(int((stand_in_ngspice["second"].parent / "pid").read_text()), 0)


# DETECTOR DECISION AFTER THE STEP
def decision_run(q_rises, q_falls, stop=60e-9):
    """REF rising every 10 ns from 10 ns; Q high between each rise in q_rises and the next fall."""
    time = np.arange(0.0, stop, 10e-12)
    ref = np.where((time % 10e-9) < 5e-9, VDD, 0.0)
    ref[time < 10e-9] = 0.0
    q = np.zeros(time.size)
    for rise, fall in zip(q_rises, q_falls):
        q[(time >= rise) & (time < fall)] = VDD
    return Waveform.from_columns({"time": time, "v(refb)": ref, "v(pdq)": q})


def test_decision_read_on_falling_reference_edge():
    # Q high from 30.3 to 40.3 ns: reference cycle 2 rises at 30 ns and is read at 35 ns.
    run = decision_run([30.3e-9], [40.3e-9])
    assert [loop.ring_called_early(run, VDD, cycle) for cycle in range(4)] == [False, False, True, False]


def test_decision_after_the_read_does_not_count():
    # Q rises 5.5 ns after the edge of cycle 1, after the logic has read it.
    run = decision_run([25.5e-9], [28e-9])
    assert loop.ring_called_early(run, VDD, 1) is False


def test_decision_past_the_run():
    run = decision_run([30.3e-9], [40.3e-9], stop=52e-9)
    with pytest.raises(BenchError, match="ends before the detector is read"):
        loop.ring_called_early(run, VDD, 4)
    with pytest.raises(BenchError, match="only 5 reference edges"):
        loop.ring_called_early(run, VDD, 5)


def test_decision_without_q_column():
    run = decision_run([30.3e-9], [40.3e-9])
    bare = Waveform(["time", "v(refb)"], run.data[:, :2])
    with pytest.raises(MeasurementError, match="v\\(pdq\\)"):
        loop.ring_called_early(bare, VDD, 2)


# LOCK VERDICT
def lock_trace(change):
    """A trace whose logic sees the late step in cycle 11 and moves the code by `change` two cycles later."""
    fields = ["0"] * 17
    lines = []
    for cycle in range(15):
        code = 32000 + (change if cycle > 12 else 0)
        pd_q = 1 if cycle == 11 else cycle % 2
        lines.append(f"jarim_cosim {cycle} 1 {pd_q} " + " ".join(fields[:13]) + f" 0 {code}")
    return loop.read_trace("\n".join(lines))


class Figures:
    def __init__(self, locked):
        self.locked = locked
        self.reason = "" if locked else "lock flag low"


@pytest.mark.parametrize("locked, model_locked, change, expected", [
    (True, True, -2, True),
    (True, True, 3, False),    # a reversed integral path raises the code after a late step
    (True, False, -2, False),  # the model's settling run did not end locked
    (False, True, -2, False),
])
def test_lock_verdict(capsys, locked, model_locked, change, expected):
    verdict = loop.lock_figures(lock_trace(change), Figures(locked), model_locked, 10)
    assert verdict == expected
    assert f"step_code_right = {int(change < 0)}" in capsys.readouterr().out


# LOCAL FIT
def linear_ring(centre):
    """injected_runs of a ring at 600 MHz + 0.2 MHz a code whose replaced cycle is 2.5 ps long a code
    above centre. The detector's pins move 1 ps the other way per ps of error from 9 ps at centre,
    the window delay is 3 ps + 0.01 ps a code, and CLKOUT reads the replaced cycle 2.2 ps longer than
    OUT, its replaced edge 1.9 ps later."""
    def runs(work, setup, codes):
        runs.codes.append(tuple(codes))
        results = []
        for code in codes:
            error = 2.5 * PS * (code - centre)
            memory = MEMORY + 0.1 * PS * code * np.ones(3)
            moved = 2.0 * PS * (code - centre) + 1.5 * PS
            results.append(loop.InjectedRun(error, error - 2.2 * PS, 1 / (600e6 + 0.2e6 * code), memory, moved,
                                            memory - np.array([1.9, 0.0, 0.0]) * PS, moved + 1.9 * PS,
                                            9 * PS - error, 3 * PS + 0.01 * PS * code))
        return results
    runs.codes = []
    return runs


@pytest.mark.parametrize("centre, pairs", [(520, [(505, 569)]), (470, [(505, 569), (438, 502)])])
def test_local_fit(tmp_path, monkeypatch, capsys, centre, pairs):
    params = {"band_low_mhz": [500.0] * 6, "band_high_mhz": [900.0] * 6, "fref_hz": 100e6,
              "dtc_curve_ps": [-1.0] * 255, "sources": {}}
    path = write(tmp_path, "params.json", json.dumps(params))
    ring = linear_ring(centre)
    monkeypatch.setattr(loop, "injected_runs", ring)
    fitted = loop.local_fit(tmp_path, SETUP, path, 4, 537.4, 7 * PS)
    assert ring.codes == pairs
    assert fitted["band_low_mhz"][4] == pytest.approx(600.0, abs=1e-3)
    assert fitted["band_high_mhz"][4] == pytest.approx(600.0 + 0.2 * 1023, abs=1e-3)
    assert fitted["band_low_mhz"][3] == 500.0
    memory = MEMORY / PS + 0.1 * centre
    assert fitted["injected_period_error_ps"] == pytest.approx(list(memory), abs=1e-3)
    # The memory grows 0.1 ps a code and the move 2 ps a code, so 0.05 ps a ps at a move of 1.5 ps.
    assert fitted["injected_moved_ps"] == pytest.approx(1.5, abs=1e-3)
    assert fitted["injected_period_slope"] == pytest.approx([0.05] * 3, abs=1e-5)
    assert fitted["injected_error_slope_ps"] == pytest.approx(2.5, abs=1e-4)

    # The pins reach 7 ps at 2 ps of error, 0.8 codes above centre.
    window = 3 + 0.01 * (centre + 0.8)
    assert fitted["window_delay_ps"] == pytest.approx(window, abs=1e-3)
    assert fitted["outbuf_extra_ps"] == pytest.approx(2.2, abs=1e-3)
    # move - (sum of memory + 0.15 (move - 1.5))/6 + 2.2 = 2 at move = window + 1 - loop offset
    move = (-0.2 + (memory.sum() - 0.225) / 6) / (1 - 0.15 / 6)
    assert fitted["loop_offset_ps"] == pytest.approx(window + 1 - move, abs=1e-3)
    assert json.loads(path.read_text()) == fitted

    # Before, the memory came from CLKOUT, 1.9 ps shorter in its first period at a move 1.9 ps later.
    before = 1 - (memory.sum() - 1.9 + 0.15 * (1 - 3.4)) / 6
    figures = figures_in(capsys.readouterr().out)
    assert figures["transistor_balance_error_ps"] == pytest.approx(2.0, abs=1e-3)
    assert figures["model_balance_before_ps"] == pytest.approx(before, abs=1e-3)
    assert figures["model_balance_after_ps"] == pytest.approx(2.0, abs=2e-3)
    assert figures["detector_balance_gap_ps"] == pytest.approx(2.0 - before, abs=1e-3)
    assert figures["window_delay_ps"] == pytest.approx(window, abs=1e-3)
    assert figures["outbuf_extra_ps"] == pytest.approx(2.2, abs=1e-3)
    assert figures["detector_offset_change_ps"] == pytest.approx(move - window - 1, abs=1e-3)

# MODEL BENCH
def bench_root(tmp_path, monkeypatch):
    """A root with the built libraries and the environment of a signoff run at tt."""
    build = tmp_path / "root"
    (build / "build").mkdir(parents=True)
    for name in ("jarim_cosim.so", "ring.osdi"):
        (build / "build" / name).write_text("")
    monkeypatch.setattr(loop, "ROOT", build)
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(name, str(value))


def test_stop_after_model(tmp_path, monkeypatch, capsys):
    bench_root(tmp_path, monkeypatch)
    benches = []
    monkeypatch.setattr(loop, "block_bench", lambda script, folder, *options: benches.append(script) or {})
    monkeypatch.setattr(loop, "fit_model", lambda work, corner: write(work, "params.json", "{}"))
    monkeypatch.setattr(loop, "preset", lambda params: (4, 512.0))
    monkeypatch.setattr(loop, "detector_timing", lambda work, params: (2.5e-12, 9e9))
    options = []
    monkeypatch.setattr(loop, "run_model", lambda work, mode, params, *more: options.append(more) or (
        {"otw": -3, "dbt": 33}, {"locked": 1.0, "spo_ps": 0.088}, work))
    monkeypatch.setattr(loop, "step_one_runs", None)
    monkeypatch.setattr(loop, "LockSession", None)
    assert loop.main(["--stop-after", "model"]) == 0
    assert sorted(benches) == ["lean_ring.py", "pdmux.py"]
    # the model runs at the budget's timing error
    assert options == [("--noise-ps", "2.5000")]
    assert figures_in(capsys.readouterr().out) == {"detector_sigma_ps": 2.5, "detector_noise_mv": 22.5,
                                                   "model_locked": 1, "model_spo_ps": 0.088, "model_otw": -3,
                                                   "model_dbt": 33}


def test_local_fit_needs_the_detector_balance(tmp_path, monkeypatch):
    bench_root(tmp_path, monkeypatch)
    monkeypatch.setattr(loop, "block_bench", lambda script, folder, *options: {"offset_signed_ps": 0.5})
    monkeypatch.setattr(loop, "fit_model", lambda work, corner: write(work, "params.json", "{}"))
    monkeypatch.setattr(loop, "preset", lambda params: (4, 512.0))
    monkeypatch.setattr(loop, "detector_timing", lambda work, params: (2.5e-12, 9e9))
    monkeypatch.setattr(loop, "settled_bias", lambda work, setup, code: 0.78)
    monkeypatch.setattr(loop, "local_fit", None)
    with pytest.raises(BenchError, match="no pd_skew_ps"):
        loop.main(["--mode", "cal"])


# CORNERS
def test_model_figures_where_no_transistor_loop_runs(capsys):
    loop.model_only({"locked": 1.0, "spo_ps": 4.5, "spur_dbc": -46.2}, "fast", "tt")
    assert figures_in(capsys.readouterr().out) == {"model_figures": 1, "spo_ps": 4.5, "spur_dbc": -46.2}


@pytest.mark.parametrize("missing", ["spo_ps", "spur_dbc", "locked"])
def test_model_figures_must_all_be_there(missing):
    figures = {"locked": 1.0, "spo_ps": 4.5, "spur_dbc": -46.2}
    del figures[missing]
    with pytest.raises(BenchError, match=missing):
        loop.model_only(figures, "fast", "tt")


def test_listed_corner_goes_on_to_the_runs(tmp_path, monkeypatch):
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    with pytest.raises(loop.BenchError, match="build/jarim_cosim.so is missing"):
        loop.main(["--mode", "cal", "--transistor-corners", "slow,tt"])


# JUDGING THE TRANSISTOR RUNS
class LoopFigures:
    locked, reason = True, ""
    spo_ps, spo_signed_ps, spo_stderr_ps, spur_dbc, power_mw = 3.5, -3.5, 0.4, -45.0, 2.5


def judged_trace(cycles, stuck_from=None):
    """A locked trace whose detector calls alternate and whose code rises one unit a cycle; from
    cycle stuck_from on, every call is 1."""
    fields = ["0"] * 8 + ["1"] + ["0"] * 4
    return loop.read_trace("\n".join(
        f"jarim_cosim {cycle} 1 {int(stuck_from is not None and cycle >= stuck_from) or cycle % 2} "
        + " ".join(fields) + f" 0 {32000 + cycle}" for cycle in range(cycles)))


SETTLED = loop.Settle(start=8, stop=8 + loop.SETTLE_WINDOW, duty=0.5, balance=0.5,
                      trend_lsb=0.0)


@pytest.mark.parametrize("calibrated", [True, False])
def test_judge_prints_the_run_figures(monkeypatch, capsys, tmp_path, calibrated):
    calls, starts = [], []
    monkeypatch.setattr(loop, "replaced_errors", lambda waveform, vdd, first, count: starts.append((first, count))
                        or np.array([1.0, 2.0, 3.0, 6.0]) * PS)
    monkeypatch.setattr(loop, "check_trace", lambda *args: calls.append(args[-2:]))
    monkeypatch.setattr(loop, "measure", lambda waveform, n, fref, vdd, cycles, **_: calls.append(cycles) or LoopFigures())
    monkeypatch.setattr(loop, "lock_figures", lambda trace, figures, model_locked, step: calls.append(step) or model_locked)
    monkeypatch.setattr(loop, "step_response", lambda *args: print("step_error_pct = 5.00"))
    monkeypatch.setattr(loop, "step_one", lambda runs: print("step_one_right = 1"))
    measured_end = SETTLED.stop + loop.MEASURED_CYCLES
    waveform = Waveform(["time"], np.linspace(0, 120e-8, 140)[:, None])
    lock = loop.LockRun(waveform, judged_trace(measured_end + 3), tmp_path, SETTLED, measured_end,
                        32000 + SETTLED.stop - 4)
    loop.judge(lock, [], {"locked": 1}, tmp_path, calibrated, VDD)
    out = capsys.readouterr().out
    # the measured cycles follow the settle window, and the step follows them
    assert calls[:2] == [(SETTLED.stop, measured_end), loop.MEASURED_CYCLES]
    assert calls[2:] == ([measured_end] if calibrated else [])
    # settle_cycles counts from the start
    assert "settled = 1" in out and f"settle_cycles = {8 + loop.SETTLE_WINDOW}" in out
    assert "spo_ps = 3.500" in out and "spur_dbc = -45.00" in out and "spo_stderr_ps = 0.400" in out
    assert "measured_settled = 1" in out
    # the measured cycles' mean code, 4.5 units above the window's end, less the start code, 4 below it, in LSB
    assert f"start_code_error_lsb = {8.5 / loop.CODE_LSB:.2f}" in out
    assert ("locked = 1" in out) == calibrated and ("step_one_right = 1" in out) == calibrated
    # the start is stated by the mean replaced-cycle error of the first cycles after the ring's start
    assert starts == [(loop.START_SKIP, loop.START_CYCLES)] and "start_error_ps = 3.00" in out


def test_judge_of_unsettled_measured_cycles_is_not_locked(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(loop, "replaced_errors", lambda waveform, vdd, first, count: np.zeros(count))
    monkeypatch.setattr(loop, "check_trace", lambda *args: None)
    monkeypatch.setattr(loop, "measure", lambda waveform, n, fref, vdd, cycles, **_: LoopFigures())
    monkeypatch.setattr(loop, "lock_figures", lambda trace, figures, model_locked, step: model_locked)
    monkeypatch.setattr(loop, "step_response", lambda *args: None)
    monkeypatch.setattr(loop, "step_one", lambda runs: None)
    measured_end = SETTLED.stop + loop.MEASURED_CYCLES
    waveform = Waveform(["time"], np.linspace(0, 120e-8, 140)[:, None])
    lock = loop.LockRun(waveform, judged_trace(measured_end + 3, stuck_from=SETTLED.stop), tmp_path, SETTLED,
                        measured_end, 32000)
    loop.judge(lock, [], {"locked": 1}, tmp_path, True, VDD)
    out = figures_in(capsys.readouterr().out)
    assert out["measured_settled"] == 0 and out["locked"] == 0


@pytest.mark.parametrize("calibrated", [True, False])
def test_judge_of_an_unsettled_run_prints_no_offset(monkeypatch, capsys, tmp_path, calibrated):
    monkeypatch.setattr(loop, "replaced_errors", lambda waveform, vdd, first, count: np.array([-4.0, -2.0]) * PS)
    monkeypatch.setattr(loop, "measure", None)
    monkeypatch.setattr(loop, "step_one", lambda runs: print("step_one_right = 1"))
    waveform = Waveform(["time"], np.linspace(0, 50e-8, 60)[:, None])
    lock = loop.LockRun(waveform, judged_trace(loop.SETTLE_LIMIT), tmp_path, None, 0, 32000)
    loop.judge(lock, [], {"locked": 1}, tmp_path, calibrated, VDD)
    out = figures_in(capsys.readouterr().out)
    assert out["settled"] == 0 and out["settle_cycles"] == loop.SETTLE_LIMIT
    # the code rose one unit a cycle over the last window
    assert out["unsettled_trend_lsb"] == pytest.approx(loop.SETTLE_WINDOW / loop.CODE_LSB, abs=1e-3)
    assert "spo_ps" not in out and "spur_dbc" not in out and "power_mw" not in out
    assert out["start_error_ps"] == -3.0
    assert ("locked" in out) == calibrated and out.get("locked", 0) == 0


def test_judge_fails_on_a_short_trace(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "replaced_errors", lambda waveform, vdd, first, count: np.zeros(count))
    short = judged_trace(SETTLED.stop + 2)
    waveform = Waveform(["time"], np.linspace(0, 1e-7, 20)[:, None])
    lock = loop.LockRun(waveform, short, tmp_path, SETTLED, SETTLED.stop + loop.MEASURED_CYCLES, 32000)
    with pytest.raises(BenchError, match="needed"):
        loop.judge(lock, [], {"locked": 1}, tmp_path, False, VDD)


@pytest.mark.parametrize("centre, again", [(543.0, False), (511.0, False), (503.0, False), (502.9, True),
                                           (583.0, False), (583.1, True), (200.0, True)])
def test_refit_only_for_a_lock_code_far_outside(centre, again):
    assert loop.needs_refit((511, 575), centre) is again


# SETTLED LOCK RUN
STAND_IN_SESSION = '''#!{python}
import re, sys
# A stand-in for ngspice -p: it prints one trace line a reference cycle up to each stop time,
# with the detector's calls from calls.txt, logs every command and the configuration words at each
# resume, and writes a waveform on wrdata.
calls = open("calls.txt").read().strip()
period, printed, stop, clock = 10e-9, 0, None, 0.0
commands = open("commands.txt", "w")
for line in sys.stdin:
    line = line.strip()
    commands.write(line + "\\n")
    commands.flush()
    if line == "quit":
        break
    match = re.match(r"stop when time > (\\S+)", line)
    if match:
        stop = float(match.group(1))
    if line == "resume":
        commands.write("hex " + " ".join(open("jarim_cosim.hex").read().split()) + "\\n")
    if line in ("run", "resume"):
        while (printed + 0.5) * period + 1e-9 <= stop:
            fields = ["1", calls[printed] if printed < len(calls) else calls[-1]] + ["0"] * 8 + ["1"] + ["0"] * 5
            print("jarim_cosim", printed, " ".join(fields), 32000, flush=True)
            printed += 1
        clock = stop + 1e-12
        print("simulation interrupted", flush=True)
    if line.startswith("wrdata"):
        with open(line.split()[1], "w") as out:
            out.write("time v(refb) v(clkout) v(vlock) v(pdq) i(vdd)\\n")
            for k in range(int(clock / 1e-10) + 2):
                out.write(f"{{k * 1e-10:.6e}} 0 0 0 0 0\\n")
    if line.startswith("echo "):
        print(line[5:], flush=True)
'''


@pytest.fixture
def session_ngspice(tmp_path, monkeypatch):
    """LockSession against the stand-in session, in a root that holds the built logic and the top level."""
    tools, root = tmp_path / "tools", tmp_path / "root"
    tools.mkdir()
    (root / "build").mkdir(parents=True)
    (root / "analog").mkdir()
    (root / "build" / "jarim_cosim.so").write_text("")
    (root / "analog" / "jarim_analog.spice").write_text(loop_deck.PD_LINE + "\n")
    script = tools / "ngspice"
    script.write_text(STAND_IN_SESSION.format(python=sys.executable))
    script.chmod(0o755)
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(loop, "ROOT", root)
    monkeypatch.setattr(loop, "prepare", lambda folder: (folder.mkdir(parents=True, exist_ok=True),
                                                          (folder / "calls.txt").write_text(calls.text)))

    class calls:
        text = ""

    def run(text, step):
        calls.text = text
        setup = dict(SETUP, name="cal", noise_v=0.02, seed=11, code=32000)
        session = loop.LockSession(tmp_path / "work", setup, step)
        try:
            lock = session.settle()
        finally:
            session.close()
        folder = tmp_path / "work" / "transistor_cal"
        commands = (folder / "commands.txt").read_text().splitlines()
        deck = (folder / "loop.cir").read_text()
        return lock, commands, deck
    return run


@pytest.mark.parametrize("step", [True, False])
def test_lock_session_measures_after_the_settle_window(session_ngspice, step):
    # One sign until cycle 19, then alternate calls. The first window within 3/16 of a duty of one
    # half is 14..29, with six ones of the run and five of the alternation, and its 10 cycles after
    # it alternate, which the look at 39 finds.
    lock, commands, deck = session_ngspice("1" * 20 + "10" * 60, step)
    assert (lock.settle.start, lock.settle.stop) == (14, 30)
    assert lock.measured_end == 30 + loop.MEASURED_CYCLES
    assert lock.start_code == 32000
    stops = [float(line.split()[-1]) for line in commands if line.startswith("stop when")]
    # the trace is read every cycle from the end of the first possible window and its measured
    # cycles on, a step pauses a quarter into the first cycle after the measured ones, and the run
    # ends after the step's cycles
    end = lock.measured_end + (loop.STEP_CYCLES if step else 0)
    looks = [loop.trace_time(cycle) for cycle in range(33, 40)]
    assert stops[:7] == pytest.approx(looks)
    assert stops[7:-1] == pytest.approx([(lock.measured_end + 0.25) / loop.FREF] if step else [])
    assert stops[-1] == pytest.approx((end + 0.5) / loop.FREF)
    # one start: the first look runs, every later one resumes, and reset comes only at the start
    assert commands[:3] == ["set num_threads=1", f"stop when time > {looks[0]:.6e}", "run"]
    assert commands.count("run") == 1
    reset = [line for line in deck.splitlines() if line.startswith("Vreset")]
    assert reset == [f"Vreset rstv 0 pwl({loop_deck.reset_pwl(VDD)})"]
    # the logic's words hold the setup's codes at every resume
    base = dict(SETUP, name="cal", noise_v=0.02, seed=11, code=32000)
    hexes = {line for line in commands if line.startswith("hex ")}
    assert hexes == {"hex " + " ".join(loop_deck.cosim_words(base).split())}
    # the reference is a PULSE source, whose delay grows by 50 ps for the step
    assert [line for line in deck.splitlines() if line.startswith("Vref")] == [
        f"Vref ref_src 0 pulse({loop_deck.reference_pulse(VDD)})"]
    altered = [line for line in commands if line.startswith("alter")]
    if step:
        assert altered == [f"alter @vref[pulse] = [ {loop_deck.reference_pulse(VDD, loop.STEP_PS)} ]"]
        assert commands.index(altered[0]) > commands.index(f"stop when time > {stops[7]:.6e}")
    else:
        assert altered == []
    assert lock.trace["cycle"].size >= lock.measured_end


def test_lock_session_that_never_settles(session_ngspice):
    lock, commands, _ = session_ngspice("1" * 300, True)
    assert lock.settle is None
    assert lock.trace["cycle"].size == loop.SETTLE_LIMIT + loop.MEASURED_CYCLES
    assert not any(line.startswith("alter") for line in commands)


def test_reset_pulse():
    # released 5 ns in, asserted 2 ns before the restart cycle's REF rise and released 5 ns into it
    points = [float(value) for value in loop_deck.reset_pwl(1.8, (31, 61)).split()]
    times, levels = points[0::2], points[1::2]
    assert levels == [0, 0, 1.8] + [1.8, 0, 0, 1.8] * 2
    assert times == pytest.approx([0, 5e-9, 5.1e-9, 308e-9, 308.1e-9, 315e-9, 315.1e-9,
                                   608e-9, 608.1e-9, 615e-9, 615.1e-9], abs=1e-15)
    assert loop_deck.reset_pwl(1.8, (31,)).count(" ") == 13
    assert loop_deck.reset_pwl(1.8) == "0.000000e+00 0 5.000000e-09 0 5.100000e-09 1.8"


# REFERENCE SOURCES
def pulse_value(parameters, time):
    """A SPICE PULSE source at the given times."""
    high, low, delay, rise, fall, width, period = (float(value) for value in parameters.split())
    phase = np.where(time < delay, -1.0, np.mod(time - delay, period))
    value = np.full(time.shape, high)
    falling = (phase >= 0) & (phase < rise)
    value[falling] = high + (low - high) * phase[falling] / rise
    value[(phase >= rise) & (phase < rise + width)] = low
    rising = (phase >= rise + width) & (phase < rise + width + fall)
    value[rising] = low + (high - low) * (phase[rising] - rise - width) / fall
    return value


@pytest.mark.parametrize("step_cycle", [3, 7])
def test_reference_pulse_steps_as_the_pwl(step_cycle):
    # Unchanged before the delay grows a quarter into the step cycle, 50 ps late after it
    time = np.linspace(0, 12 * T_REF, 240001)
    points = np.array(loop_deck.reference_pwl(VDD, 12, step_cycle, 50.0).split(), dtype=float)
    pwl = np.interp(time, points[0::2], points[1::2])
    change = (step_cycle + 0.25) * T_REF
    pulse = np.where(time < change, pulse_value(loop_deck.reference_pulse(VDD), time),
                     pulse_value(loop_deck.reference_pulse(VDD, 50.0), time))
    assert np.max(np.abs(pulse - pwl)) < 1e-6
    # and the PWL's step is there: 50 ps moves an edge by most of the swing within its 60 ps
    unstepped = np.array(loop_deck.reference_pwl(VDD, 12).split(), dtype=float)
    assert np.max(np.abs(pulse - np.interp(time, unstepped[0::2], unstepped[1::2]))) > 0.5 * VDD


# FILTERED BIAS AFTER THE STEP
def bias_waveform(moves, step_cycle=20, cycles=40, level=0.78):
    """The filtered bias flat at level, then level + moves[k] over reference cycle step_cycle + k,
    at 20 samples a cycle, each cycle a quarter into its reference cycle as the bench counts it."""
    time = np.arange(cycles * 20) * T_REF / 20
    cycle = np.floor(time / T_REF - 0.25).astype(int)
    quiet = np.full(time.size, level)
    for k, move in enumerate(moves):
        quiet[cycle == step_cycle + k] += move
    return Waveform.from_columns({"time": time, "v(xjarim.xdac.nbias_quiet)": quiet}, "bias.txt")


def test_bias_step_move_known_answer():
    waveform = bias_waveform([0.1e-3] * 11)
    assert loop.bias_step_move(waveform, 20, 10, 11) == pytest.approx(0.1e-3, rel=0.05)


@pytest.mark.parametrize("moves, largest", [([-0.05e-3, 0.03e-3], -0.05e-3), ([0.03e-3, -0.05e-3], -0.05e-3),
                                            ([0.02e-3, 0.06e-3], 0.06e-3), ([0.06e-3, 0.02e-3], 0.06e-3)])
def test_bias_step_move_takes_largest(moves, largest):
    waveform = bias_waveform(moves + [0.0] * 9)
    assert loop.bias_step_move(waveform, 20, 10, 11) == pytest.approx(largest, rel=0.05)


def test_bias_step_move_ignores_cycles_before_the_reference():
    waveform = bias_waveform([0.0] * 11)
    waveform.data[waveform.time < 5 * T_REF, 1] += 1e-3
    assert abs(loop.bias_step_move(waveform, 20, 10, 11)) < 1e-9


def test_bias_step_move_short_waveform():
    waveform = bias_waveform([0.0] * 11, cycles=28)
    with pytest.raises(BenchError, match="reference cycle 27"):
        loop.bias_step_move(waveform, 20, 10, 11)


def test_bias_step_move_missing_column():
    waveform = Waveform.from_columns({"time": np.arange(800) * T_REF / 20, "v(xjarim.nbias)": np.zeros(800)})
    with pytest.raises(MeasurementError, match="nbias_quiet"):
        loop.bias_step_move(waveform, 20, 10, 11)


# STEP-ONE RUNS
class TraceSession:
    """Prints a trace line for every cycle up to each stop time; OTW moves at cycle moved_at."""

    def __init__(self, folder, deck, log, error, moved_at):
        self.printed, self.moved_at, self.stops = 0, moved_at, []

    def send(self, *commands):
        text = ""
        for command in commands:
            if command.startswith("stop when time > "):
                last = round((float(command.split()[-1]) - loop.TRACE_DELAY) * loop.FREF - 0.5)
                self.stops.append(last)
                fields = ["0"] * 8 + ["1"] + ["0"] * 3
                for cycle in range(self.printed, last + 1):
                    otw = 30 if cycle <= self.moved_at else 24
                    text += f"jarim_cosim {cycle} 1 {cycle % 2} " + " ".join(fields) + f" {otw} 0 32000\n"
                self.printed = last + 1
        return text

    def close(self):
        pass


@pytest.mark.parametrize("moved_at, stop", [(30, 32), (None, loop.STEP_ONE_LIMIT - 1)])
def test_step_one_run_stops_at_the_first_move(monkeypatch, tmp_path, moved_at, stop):
    sessions, written = [], []
    moved_at = 10**6 if moved_at is None else moved_at

    def session(*args):
        sessions.append(TraceSession(*args, moved_at))
        return sessions[-1]

    monkeypatch.setattr(loop, "Session", session)
    monkeypatch.setattr(loop, "write_loop_run", lambda folder, setup, batch: written.append((setup, batch))
                        or folder.mkdir(parents=True))
    trace, folder = loop.step_one_run(tmp_path, {"name": "step_one_above", "cycles": 5})
    assert written == [({"name": "step_one_above", "cycles": loop.STEP_ONE_LIMIT}, False)]
    # looks every CHUNK cycles from the first settle window on, and stops at the look after the move
    assert sessions[0].stops[0] == loop.START_SKIP + loop.SETTLE_WINDOW and sessions[0].stops[-1] == stop
    assert trace["cycle"][-1] == stop and folder == tmp_path / "transistor_step_one_above"
