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


def write_wrdata(path, waveform):
    np.savetxt(path, waveform.data, header=" ".join(waveform.names), comments="")


@pytest.fixture
def injected(tmp_path, monkeypatch):
    """injected_errors with a stand-in ngspice that writes a run whose replaced cycles are long by a chosen error."""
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

    def run(errors, text="Initial Transient Solution"):
        """errors maps a 16-bit code to the replaced-cycle error of its run after the start-up cycles."""
        log.write_text(text)
        for code, error in errors.items():
            start = [300 * PS, -200 * PS, 100 * PS, 80 * PS, -50 * PS][:loop.INJECTED_SKIP]
            assert len(start) == loop.INJECTED_SKIP
            cycles = start + [error] * (loop.INJECTED_CYCLES + 1)
            write_wrdata(waves / f"injected_{code}.txt", loop_run(cycles))
        return loop.injected_errors(tmp_path, SETUP, list(errors))

    return run


def test_injected_errors_known_answer(injected, tmp_path):
    # The start-up cycles are far off and must be left out.
    errors = injected({600 << 6: 20 * PS, (616 << 6) + 40: -12 * PS})
    assert errors == pytest.approx([20 * PS, -12 * PS], abs=0.01 * PS)
    deck = (tmp_path / "injected_39464" / "free.cir").read_text()
    assert "Vl_gate l_gate 0 0" in deck
    high = [bit for bit in range(10) if f"Vl_d{bit} l_d{bit} 0 {VDD}" in deck]
    assert high == [3, 5, 6, 9]
    assert (tmp_path / "injected_38400" / "arguments.txt").read_text() == "-b free.cir"


def test_injected_run_after_failed_stepping(injected):
    text = "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\nInitial Transient Solution"
    with pytest.raises(BenchError, match="no sure operating point"):
        injected({600 << 6: 0.0}, text)


def test_injected_run_simulation_error(injected):
    with pytest.raises(BenchError, match="ngspice failed"):
        injected({600 << 6: 0.0}, "Error: unknown subckt: jarim_analog\nInitial Transient Solution")


# START CODE
def error_line(e_zero, slope):
    """A ring whose injected replaced-cycle error is linear in the DAC code, recording the codes run."""
    def errors(work, setup, codes):
        errors.codes += [code >> 6 for code in codes]
        return [e_zero + slope * code / 64 for code in codes]
    errors.codes = []
    return errors


@pytest.mark.parametrize("code, target, e_zero, runs", [
    (512 << 6, 0.0, 950 * PS, [480, 544]),                  # answer 500, inside the first span
    (512 << 6, -200 * PS, 950 * PS, [480, 544, 597, 613]),  # answer 605.26, found in a second pass
    (20 << 6, 0.0, 19 * PS, [0, 64]),                       # answer 10, first span held inside the DAC
])
def test_lock_code_known_answer(monkeypatch, code, target, e_zero, runs):
    # 1.9 ps less error per LSB.
    line = error_line(e_zero, -1.9 * PS)
    monkeypatch.setattr(loop, "injected_errors", line)
    refined, moved = loop.lock_code(None, SETUP, {"band": 4, "code": code}, target)
    expected = (target - e_zero) / (-1.9 * PS)
    assert line.codes == runs
    assert refined == round(expected * 64)
    assert moved == pytest.approx(expected - code / 64, abs=1e-9)


@pytest.mark.parametrize("slope", [1.9 * PS, -1.9 * PS])
def test_lock_code_either_slope(monkeypatch, slope):
    monkeypatch.setattr(loop, "injected_errors", error_line(-slope * 450, slope))
    refined, _ = loop.lock_code(None, SETUP, {"band": 4, "code": 470 << 6}, 0.0)
    assert refined / 64 == pytest.approx(450, abs=0.01)


@pytest.mark.parametrize("line, message", [
    (error_line(5 * PS, 0.0), "does not move"),
    (error_line(5000 * PS, -1.9 * PS), "lies outside the DAC"),
])
def test_lock_code_rejects_ring(monkeypatch, line, message):
    monkeypatch.setattr(loop, "injected_errors", line)
    with pytest.raises(BenchError, match=message):
        loop.lock_code(None, SETUP, {"band": 4, "code": 1000 << 6}, 0.0)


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
    # 0.700 V during start-up (15 ns), then 0.781 V and 0.783 V for about 12.4 ns each on uneven steps.
    time = np.array([0, 10e-9, 14.9e-9, 15.1e-9, 16e-9, 27.4e-9, 27.6e-9, 28e-9, 35e-9, 40e-9])
    nbias = np.array([0.7, 0.7, 0.7, 0.781, 0.781, 0.781, 0.783, 0.783, 0.783, 0.783])
    value = bias_run(tmp_path, monkeypatch, {"time": time, "v(xjarim.nbias)": nbias})
    assert value == pytest.approx(0.782, abs=2e-5)


def test_settled_bias_without_its_column(tmp_path, monkeypatch):
    time = np.linspace(0, 60e-9, 50)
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
