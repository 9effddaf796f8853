import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import budget  # noqa: E402
from budget import BudgetError  # noqa: E402

FREF = budget.FREF
N = budget.N
T_OUT = 1 / (N * FREF)


def quiet_terms(**changes):
    terms = {"k_t": 0.27e-12, "ring_period_var": 0.0, "ring_flicker": 0.0,
             "dac_freqs": [1e3, 1e9], "dac_spectrum": [1e-60, 1e-60],
             "detector_var": 1e-24, "detector_flicker": 0.0, "reference_var": 0.0, "reference_flicker": 0.0,
             "output_var": 0.0, "output_flicker": 0.0}
    terms.update(changes)
    return terms


# INTEGRATION

def test_white_psd_integrates_to_known_jitter():
    f = budget.grid(1e4, 5e7, 300)
    level = 1e-30  # s^2/Hz, two-sided
    assert budget.integrate(f, np.full_like(f, level)) == pytest.approx(math.sqrt(2 * level * (5e7 - 1e4)), rel=1e-3)


def test_one_over_f_squared_integrates_to_known_jitter():
    f = budget.grid(1e4, 5e7, 400)
    psd = 1e-20 / f ** 2
    expected = math.sqrt(2 * 1e-20 * (1 / 1e4 - 1 / 5e7))
    assert budget.integrate(f, psd) == pytest.approx(expected, rel=1e-3)


def test_band_outside_grid_or_bad_psd_fails():
    f = budget.grid(1e5, 5e7, 50)
    with pytest.raises(BudgetError):
        budget.integrate(f, np.ones_like(f))  # 10 kHz is below the grid
    f = budget.grid()
    with pytest.raises(BudgetError):
        budget.integrate(f, -np.ones_like(f))
    with pytest.raises(BudgetError):
        budget.integrate(f[::-1], np.ones_like(f))


# SHAPING

def test_interleaved_white_edges_give_a_white_output():
    f = budget.grid(1e4, 3e8, 50)
    sigma = 1e-12
    total = sum(budget.output_psd(f, np.tile(np.eye(N)[k], (f.size, 1)), np.full_like(f, sigma ** 2 / FREF))
                for k in range(N))
    assert np.allclose(total, sigma ** 2 * T_OUT, rtol=1e-9)


def test_reset_random_walk_variance_over_the_edges():
    # Without the loop, edge k after the injected edge carries k periods of jitter, so the
    # mean variance over the N edges is sigma^2 (N - 1) / 2.
    sigma = 1e-12
    f = budget.grid(1.0, N * FREF / 2, 4000)
    shape = budget.transfers(f, 1e-12)
    psd = sum(budget.output_psd(f, transfer, np.full_like(f, sigma ** 2 / FREF)) for transfer in shape["period"])
    rms = budget.integrate(f, psd, 1.0, N * FREF / 2)
    assert rms == pytest.approx(sigma * math.sqrt((N - 1) / 2), rel=0.02)


def test_frequency_noise_is_high_passed_at_the_crossover():
    gain = budget.bang_bang_gain(0.27e-12, 1e-12)
    corner = budget.crossover_hz(gain)
    f = np.array([corner / 10, corner, corner * 10])
    response = np.abs(budget.transfers(f, gain, delay=0)["frequency"][:, 1]) ** 2
    assert response[1] == pytest.approx(0.5, rel=0.05)
    assert response[0] == pytest.approx(0.0099, rel=0.05)
    assert response[2] == pytest.approx(1.0, rel=0.05)


def test_detector_noise_is_low_passed_with_the_right_sign():
    gain = budget.bang_bang_gain(0.27e-12, 1e-12)
    corner = budget.crossover_hz(gain)
    shape = budget.transfers(np.array([corner / 100, corner * 20]), gain)["detector"]
    # A late ring edge seen by the detector shortens the period: edge k moves early by k/N.
    assert shape[0, 3].real == pytest.approx(-3 / N, rel=0.01)
    assert abs(shape[1, 3]) < 0.1 * 3 / N


def test_crossover_of_the_architecture_example():
    assert budget.crossover_hz(budget.bang_bang_gain(0.27e-12, 1e-12)) / 1e6 == pytest.approx(0.752, rel=0.01)
    assert budget.crossover_hz(budget.bang_bang_gain(0.27e-12, 0.5e-12)) / 1e6 == pytest.approx(1.504, rel=0.01)


def test_total_is_the_root_sum_of_squares():
    one = budget.budget(quiet_terms(ring_period_var=(0.3e-12) ** 2))
    two = budget.budget(quiet_terms(ring_period_var=(0.3e-12) ** 2, reference_var=(0.2e-12) ** 2))
    assert two["jitter"]["ring_white"] == pytest.approx(one["jitter"]["ring_white"], rel=0.05)
    assert two["total"] == pytest.approx(math.hypot(two["jitter"]["ring_white"], two["jitter"]["reference"]), rel=1e-3)
    assert two["jitter"]["reference"] == pytest.approx(0.2e-12 * math.sqrt(2 * 5e7 / FREF), rel=0.05)


def test_output_buffer_is_white_at_the_output_rate():
    result = budget.budget(quiet_terms(output_var=(0.1e-12) ** 2))
    assert result["jitter"]["output_buffer"] == pytest.approx(0.1e-12 * math.sqrt(2 * (5e7 - 1e4) * T_OUT), rel=1e-3)


def test_detector_sigma_adds_ring_and_reference():
    result = budget.budget(quiet_terms(detector_var=(0.4e-12) ** 2, reference_var=(0.1e-12) ** 2,
                                       ring_period_var=(0.2e-12) ** 2))
    assert result["sigma"] == pytest.approx(math.sqrt(0.16 + 0.02 + N * 0.04) * 1e-12, rel=1e-9)


# NOISE AT BIAS POINTS

def test_white_and_flicker_are_recovered():
    freqs = np.logspace(3, 9, 7)
    white, flicker = budget.white_flicker(freqs, 4e-24 + 2e-18 / freqs)
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx(2e-18, rel=1e-6)


def test_cycle_mean_in_either_order():
    phase = np.array([0.0, 0.25, 0.5, 0.75])
    values = np.array([1.0, 3.0, 1.0, -1.0])
    assert budget.cyclic_mean(phase, values) == pytest.approx(1.0)
    assert budget.cyclic_mean(phase[::-1], values[::-1]) == pytest.approx(1.0)


def test_ring_noise_of_a_constant_sensitivity():
    phase = np.linspace(0, 1, 8, endpoint=False)
    h = np.full(8, 2e12)  # s/C
    growth, flicker = budget.ring_noise(phase, h, np.full(8, 1e-23), np.full(8, 1e-17), np.ones(8, bool))
    assert growth == pytest.approx((2e12) ** 2 * 1e-23 / 2)
    assert flicker == pytest.approx((2e12) ** 2 * 1e-17)


def test_flicker_of_rise_and_fall_devices_does_not_cancel():
    phase = np.linspace(0, 1, 8, endpoint=False)
    h = np.array([1, 1, 1, 1, -1, -1, -1, -1]) * 1e12
    rising = np.array([True] * 4 + [False] * 4)
    _, split = budget.ring_noise(phase, h, np.zeros(8), np.full(8, 1e-17), rising)
    _, shared = budget.ring_noise(phase, h, np.zeros(8), np.full(8, 1e-17), np.ones(8, bool))
    assert split > 0.4 * 1e24 * 1e-17
    assert shared < 0.3 * split


def test_edge_noise_of_a_constant_ramp():
    times = np.linspace(0, 100e-12, 9)
    variance, coefficient = budget.edge_noise(times, np.full(9, 8e-24), np.full(9, 4e-18), np.full(9, -100e-6))
    assert variance == pytest.approx(8e-24 / 2 * 100e-12 / 1e-8, rel=1e-9)
    assert coefficient == pytest.approx(2e-9 * 100e-12 / 100e-6, rel=1e-9)
    with pytest.raises(BudgetError):
        budget.edge_noise(times, np.ones(9), np.ones(9), np.zeros(9))


# KICKS

def square(time, period, offsets=None):
    shifted = time if offsets is None else time - offsets
    return 0.9 * (1 + np.tanh(np.sin(2 * np.pi * shifted / period) / 0.05))


def test_kick_shifts_are_recovered_with_sign():
    period = 1.4e-9
    time = np.arange(0, 30 * period, period / 400)
    kicks = np.array([3.3, 5.1, 7.6, 9.9]) * period
    shifts = np.array([2e-12, -1e-12, 0.5e-12, -3e-12])
    offsets = sum(np.where(time > t, s, 0.0) for t, s in zip(kicks, shifts))
    phase, measured = budget.kick_response((time, square(time, period)), (time, square(time, period, offsets)),
                                           kicks, 1.8, period)
    assert measured == pytest.approx(shifts, abs=2e-14)
    assert phase == pytest.approx([0.3, 0.1, 0.6, 0.9], abs=1e-3)


def test_kicked_run_with_missing_edges_fails():
    period = 1.4e-9
    time = np.arange(0, 20 * period, period / 200)
    kicked = square(time, period)
    kicked[(time > 8.1 * period) & (time < 9.1 * period)] = 0.0
    with pytest.raises(BudgetError):
        budget.kick_response((time, square(time, period)), (time, kicked), [3.3 * period], 1.8, period)


# NETLISTS

NETLIST = """
.subckt inner A B
R1 A mid 1k
C1 mid B 1f
.ends inner
.subckt outer IN OUT VSS
Xa IN node inner
XMn OUT node VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends outer
.subckt broken A
L1 A 0 1n
.ends broken
"""


def test_flatten_renames_inner_nodes():
    lines = budget.flatten(NETLIST, "outer", ["in", "out", "0"], "top_", expand=("inner",))
    assert "R1_top_a in top_a_mid 1k" in lines
    assert "C1_top_a top_a_mid top_node 1f" in lines
    assert "XMn_top out top_node 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15" in lines
    kept = budget.flatten(NETLIST, "outer", ["in", "out", "0"], "top_")
    assert "Xa_top in top_node inner" in kept


def test_flatten_fails_on_what_it_does_not_know():
    with pytest.raises(BudgetError):
        budget.flatten(NETLIST, "missing", [], "x_")
    with pytest.raises(BudgetError):
        budget.flatten(NETLIST, "broken", ["a"], "x_")
    with pytest.raises(BudgetError):
        budget.flatten(NETLIST, "outer", ["in", "out"], "x_")


def test_ring_runs_on_the_real_dac():
    netlist = "".join(path.read_text() for path in sorted((ROOT / "analog").glob("*.spice")))
    deck = budget.ring_deck(netlist, 1.8, 4, 538, 150e-9, 1 / 700e6, [("OUT", 20e-9)], budget.KICK_CHARGE)
    # 538 is 10 0001 1010, LSB first on D0 to D9
    assert re.search(r"^Xdac vdda 0 NBIAS LOW HIGH LOW HIGH HIGH LOW LOW LOW LOW HIGH ICTRL dac$", deck, re.MULTILINE)
    assert re.search(r"^Xbias vdda 0 NBIAS PBIAS bias$", deck, re.MULTILINE)
    for level in ("high", "low"):
        assert f"Xdrv_{level} {level}_src 0 0 vddl vddl {level.upper()} sky130_fd_sc_hd__buf_2" in deck
    assert re.findall(r"^I\S*", deck, re.MULTILINE) == ["Ikick_OUT"]
    assert all(name.startswith("Cw_") for name in re.findall(r"^(C\S*) ICTRL ", deck, re.MULTILINE))


# INPUTS

def params(tmp_path, **changes):
    data = {"band_low_mhz": [1000.0 - 20 * band for band in range(32)],
            "band_high_mhz": [1200.0 - 20 * band for band in range(32)],
            "dtc_lsb_ps": 1.1, "t_mux_inj_ps": 110.0, "offset_ps": -3.0}
    data.update(changes)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    return path


def test_operating_point_nearest_mid_scale_in_either_order(tmp_path):
    low = [100.0] * 32
    high = [200.0] * 32
    low[3], high[3] = 650.0, 900.0  # 700 MHz at code 205
    low[9], high[9] = 600.0, 800.0  # 700 MHz at code 512
    band, code, slope = budget.operating_point(budget.read_params(params(tmp_path, band_low_mhz=low, band_high_mhz=high)))
    assert (band, code) == (9, 512) and slope == pytest.approx(200e6 / 1023)
    low[3], high[3], low[9], high[9] = 600.0, 800.0, 650.0, 900.0
    band, code, _ = budget.operating_point(budget.read_params(params(tmp_path, band_low_mhz=low, band_high_mhz=high)))
    assert (band, code) == (3, 512)


def test_bad_parameter_files_fail(tmp_path):
    with pytest.raises(BudgetError):
        budget.read_params(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    with pytest.raises(BudgetError):
        budget.read_params(bad)
    for change in ({"band_low_mhz": [500.0] * 31}, {"dtc_lsb_ps": 0}, {"offset_ps": "x"},
                   {"band_high_mhz": [100.0] * 32}):
        with pytest.raises(BudgetError):
            budget.read_params(params(tmp_path, **change))
    path = params(tmp_path)
    data = json.loads(path.read_text())
    del data["dtc_lsb_ps"]
    path.write_text(json.dumps(data))
    with pytest.raises(BudgetError):
        budget.read_params(path)


def test_no_band_at_the_target_fails(tmp_path):
    with pytest.raises(BudgetError):
        budget.operating_point(budget.read_params(params(tmp_path, band_high_mhz=[650.0] * 32,
                                                         band_low_mhz=[500.0] * 32)))


def test_ngspice_failures_are_caught():
    for text in ("doAnalyses: TRAN:  Timestep too small\n", "Error: no such vector x\n",
                 "tran simulation(s) aborted\n"):
        with pytest.raises(BudgetError):
            budget.check_ngspice("deck.sp", 0, text)
    with pytest.raises(BudgetError):
        budget.check_ngspice("deck.sp", 1, "ngspice-45 done\n")
    budget.check_ngspice("deck.sp", 0, "ngspice-45 done\n")


def test_garbled_ngspice_output_fails(tmp_path):
    assert budget.echoed("current_0 = 1.5e-4\ncurrent_1 = -2e-5\n", "current") == {0: 1.5e-4, 1: -2e-5}
    with pytest.raises(BudgetError):
        budget.echoed("current_0 = nan-ish\n", "current")
    spectrum = tmp_path / "point.txt"
    spectrum.write_text(" 1e3 4e-12\n 1e4 3e-12\n 1e5 oops\n")
    with pytest.raises(BudgetError):
        budget.read_spectrum(spectrum)
    spectrum.write_text(" 1e3 4e-12\n")
    with pytest.raises(BudgetError):
        budget.read_spectrum(spectrum)
    with pytest.raises(BudgetError):
        budget.read_spectrum(tmp_path / "none.txt")


def test_missing_environment_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    for name in budget.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    work = tmp_path / "work"
    assert budget.main(["--params", str(params(tmp_path)), "--work", str(work)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
    assert not work.exists()


def test_ramp_that_never_reaches_the_rail():
    # A DTC ramp at ring rate starts from 1.36 V, not 1.8 V: the points still lie on the ramp.
    time = np.linspace(0, 1e-9, 1001)
    wave = np.where(time < 0.4e-9, 1.36, np.clip(1.36 - (time - 0.4e-9) * 1.36 / 200e-12, 0, None))
    points = budget.transition_points(time, wave, 1.8, "fall", 0.0, 0.7e-9)
    assert points[0] == pytest.approx(0.4e-9 + 0.1 * (1.36 - 0.9) / 1.36 * 200e-12, abs=2e-12)
    assert points[-1] == pytest.approx(0.4e-9 + (1.36 - 0.9) / 1.36 * 200e-12, abs=1e-12)
    with pytest.raises(BudgetError):
        budget.transition_points(time, wave, 1.8, "rise", 0.0, 0.7e-9)


def test_detector_sigma_from_a_finished_run(tmp_path):
    (tmp_path / "terms.json").write_text(json.dumps({"detector_var": (0.35e-12) ** 2}))
    assert budget.detector_sigma_ps(tmp_path, "h", "n", 1.8, "p") == pytest.approx(0.35)
    (tmp_path / "terms.json").write_text(json.dumps({"detector_var": 0.0}))
    with pytest.raises(BudgetError):
        budget.detector_sigma_ps(tmp_path, "h", "n", 1.8, "p")


def test_replot_needs_its_corner_and_a_whole_terms_file(tmp_path):
    terms = tmp_path / "terms.json"
    terms.write_text(json.dumps(quiet_terms()))
    assert budget.main(["--terms", str(terms), "--plot", str(tmp_path / "a.png")]) == 1
    del_key = quiet_terms()
    del del_key["dac_spectrum"]
    terms.write_text(json.dumps(del_key))
    assert budget.main(["--terms", str(terms), "--plot", str(tmp_path / "a.png"), "--corner", "tt"]) == 1
    assert not (tmp_path / "a.png").exists()


def test_events_on_a_partial_swing():
    time = np.linspace(0, 4e-9, 4001)
    wave = 0.9 + 0.7 * np.sin(2 * np.pi * 1e9 * time)  # 0.2 to 1.6 V on a 1.8 V supply
    assert budget.events(time, wave, 1.8, "rise", 0.9).size == 0
    found = budget.events(time, wave, 1.8, "rise", 0.9, (0.2, 1.6))
    assert found.size == 4
    # 0.2 + 0.9 * 1.4 = 1.46 V, where the sine is 0.8 of its amplitude, after the crossing of 0.9 V
    assert found[0] == pytest.approx(np.arcsin(0.8) / (2 * np.pi * 1e9), abs=2e-12)
    falls = budget.events(time, wave, 1.8, "fall", 0.1, (0.2, 1.6))
    assert falls[0] == pytest.approx((0.5 + np.arcsin(0.8) / (2 * np.pi)) * 1e-9, abs=2e-12)
    highs = budget.events(time, wave, 1.8, "high", None, (0.2, 1.6))
    # the crossing at t = 0 starts on the level, so the first counted high is the second cycle's
    assert highs[0] == pytest.approx(1.25e-9, abs=2e-12)
