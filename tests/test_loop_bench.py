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
from loop import (BenchError, figures_in, model_frequency, model_step_errors, refine_code,  # noqa: E402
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


# FREE-RUNNING FREQUENCY
FAKE_NGSPICE = """#!{python}
import json
import os
import sys
from pathlib import Path

import numpy as np

setting = json.loads(Path({setting!r}).read_text())
Path("arguments.txt").write_text(" ".join(sys.argv[1:]))
print(setting["log"])
rises = np.concatenate([np.arange(1e-9, 15e-9, setting["startup"]),
                        np.arange(15.2e-9, setting["stop"], setting["period"])])
time = np.unique(np.concatenate([rises - 25e-12, rises + 25e-12, rises + setting["period"] / 2 - 25e-12,
                                 rises + setting["period"] / 2 + 25e-12, [0.0, 40e-9]]))
high = np.zeros(time.size)
for rise in rises:
    high[(time >= rise + 25e-12) & (time <= rise + setting["period"] / 2 - 25e-12)] = 1.8
rows = np.column_stack([time, np.full(time.size, 1.8), high, np.zeros(time.size), np.zeros(time.size)])
np.savetxt("waveform.txt", rows, header="time v(refb) v(clkout) v(vlock) i(vdd)", comments="")
"""

SETUP = {"vdd": VDD, "mode": "cal", "n": N, "otw_preset": 0, "gain": 3, "band": 5, "code": 0, "otw": -3,
         "dbt": 0, "cal_state": 2, "cycles": 10, "step_cycle": 5, "step_ps": 50.0}


@pytest.fixture
def free_run(tmp_path, monkeypatch):
    """free_run_frequency with a stand-in ngspice on PATH that writes a chosen clock."""
    tools = tmp_path / "tools"
    tools.mkdir()
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    setting = tmp_path / "setting.json"
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable, setting=str(setting)))
    script.chmod(0o755)

    def run(code, period, startup=2.5e-9, stop=40e-9, log="Initial Transient Solution"):
        setting.write_text(json.dumps({"period": period, "startup": startup, "stop": stop, "log": log}))
        frequency = loop.free_run_frequency(tmp_path, SETUP, code)
        return frequency, tmp_path / f"free_{code}"

    return run


def test_free_run_frequency_after_start(free_run):
    # 400 MHz until 15 ns, then 600 MHz.
    frequency, folder = free_run(600 << 6, 1 / 600e6)
    assert frequency == pytest.approx(600e6, rel=1e-6)
    assert (folder / "arguments.txt").read_text() == "-b free.cir"


def test_free_run_deck_gets_whole_code(free_run):
    _, folder = free_run((600 << 6) + 40, 1 / 600e6)
    deck = (folder / "free.cir").read_text()
    high = [bit for bit in range(10) if f"Vl_d{bit} l_d{bit} 0 {VDD}" in deck]
    assert high == [3, 4, 6, 9]
    assert all(f"Vl_d{bit} l_d{bit} 0 0" in deck for bit in set(range(10)) - set(high))


def test_free_run_stalled_ring(free_run):
    with pytest.raises(BenchError, match=rf"the ring gave \d edges after {loop.FREE_RUN_SKIP_NS} ns"):
        free_run(600 << 6, 1 / 600e6, stop=(loop.FREE_RUN_SKIP_NS + 8) * 1e-9)


def test_free_run_after_failed_stepping(free_run):
    log = "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\nInitial Transient Solution"
    with pytest.raises(BenchError, match="no sure operating point"):
        free_run(600 << 6, 1 / 600e6, log=log)


def test_free_run_simulation_error(free_run):
    with pytest.raises(BenchError, match="ngspice failed"):
        free_run(600 << 6, 1 / 600e6, log="Error: unknown subckt: jarim_analog\nInitial Transient Solution")


# START CODE REFINEMENT
def per_code(frequency):
    """free_run_frequencies from a function of one code."""
    return lambda work, setup, codes: [frequency(work, setup, code) for code in codes]


def ring_line(f_zero, slope):
    """A transistor ring linear in the DAC code, recording the codes it was run at."""
    def frequency(work, setup, code):
        frequency.codes.append(code)
        return f_zero + slope * code / 64
    frequency.codes = []
    return frequency


@pytest.mark.parametrize("code, spans", [
    (512 << 6, [504, 540]),
    ((3 << 6) + 17, [0, 70]),
    (1020 << 6, [1007]),
])
def test_refine_moves_to_same_frequency(monkeypatch, code, spans):
    # A straight ring takes one pass when the answer lies between the two codes, else two.
    ring = ring_line(392e6, 0.106e6)
    monkeypatch.setattr(loop, "free_run_frequencies", per_code(ring))
    target = model_frequency(PARAMS, 2, code)
    refined, moved = refine_code(None, {}, PARAMS, {"band": 2, "code": code})
    expected = (target - 392e6) / 0.106e6
    assert ring.codes == [whole << 6 for low in spans for whole in (low, low + 16)]
    assert refined == round(expected * 64)
    assert moved == pytest.approx(expected - code / 64, abs=1e-9)


def test_refine_known_answer(monkeypatch):
    # Band 2 at code 512 is 450.0489 MHz, which this ring reaches at code 550.489.
    monkeypatch.setattr(loop, "free_run_frequencies", per_code(ring_line(395e6, 0.1e6)))
    refined, moved = refine_code(None, {}, PARAMS, {"band": 2, "code": 512 << 6})
    assert refined / 64 == pytest.approx(550.489, abs=0.01)
    assert moved == pytest.approx(38.489, abs=0.001)


def test_refine_follows_curved_ring(monkeypatch):
    # f = 380 MHz + 50 kHz * c + 60 Hz * c^2 reaches 450.049 MHz at code 741.4, on the third pass.
    def ring(work, setup, code):
        ring.codes.append(code >> 6)
        return 380e6 + 0.05e6 * (code / 64) + 60 * (code / 64) ** 2
    ring.codes = []
    monkeypatch.setattr(loop, "free_run_frequencies", per_code(ring))
    target = model_frequency(PARAMS, 2, 512 << 6)
    root = (-0.05e6 + np.sqrt(0.05e6 ** 2 + 4 * 60 * (target - 380e6))) / (2 * 60)
    refined, _ = refine_code(None, {}, PARAMS, {"band": 2, "code": 512 << 6})
    assert root == pytest.approx(741.4, abs=0.1)
    assert refined / 64 == pytest.approx(root, abs=0.05)
    assert ring.codes == [504, 520, 762, 778, 734, 750]


@pytest.mark.parametrize("f_zero, slope, message", [
    (450e6, 0.0, "does not speed up from code 504 to 520"),
    (500e6, -0.05e6, "does not speed up"),
    (460e6, 0.05e6, "no code in band 2 gives the model's 450.049 MHz on transistors after 3 passes"),
    (300e6, 0.1e6, "no code in band 2 gives the model's 450.049 MHz on transistors after 3 passes"),
])
def test_refine_rejects_ring(monkeypatch, f_zero, slope, message):
    monkeypatch.setattr(loop, "free_run_frequencies", per_code(ring_line(f_zero, slope)))
    with pytest.raises(BenchError, match=message):
        refine_code(None, {}, PARAMS, {"band": 2, "code": 512 << 6})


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
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\nn=0\nif [ -f fail ]; then\n"
                      "  while [ ! -f ../pid ] && [ $n -lt 300 ]; do sleep 0.1; n=$((n+1)); done\n"
                      "  echo 'Error: no such subckt'; exit 1; fi\n"
                      "echo $$ > ../pid.tmp && mv ../pid.tmp ../pid\n"
                      "while [ ! -f go ] && [ $n -lt 300 ]; do sleep 0.1; n=$((n+1)); done\n"
                      "echo \"Initial Transient Solution $(basename $PWD)\"\n")
    script.chmod(0o755)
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
