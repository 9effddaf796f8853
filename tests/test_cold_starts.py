import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cold_starts  # noqa: E402

PS = 1e-12


def start_line(n, seed, done, otw=3, residual="0.250"):
    return (f"start n={n} seed={seed} done={done} step_one=900 step_two=1300 otw={otw} dbt=-12 "
            f"cal_fail=0 residual={residual}")


def output(seeds=2, done=lambda n, seed: 1500 + 10 * n + seed):
    lines = []
    for n in cold_starts.COLD_N:
        lines += [start_line(n, seed, done(n, seed)) for seed in range(1, seeds + 1)]
        lines.append(cold_starts.END)
    return "\n".join(lines) + "\n"


# READING THE TESTBENCH
def test_reads_every_start():
    starts = cold_starts.read_starts(output(), 2)
    assert len(starts) == 8
    assert starts[0] == {"n": 4, "seed": 1, "done": 1541, "step_one": 900, "step_two": 1300, "otw": 3,
                         "dbt": -12, "cal_fail": 0, "residual": 0.25}


def test_residual_must_match_the_outcome():
    # A start not done has no residual, and one done must have one.
    text = output().replace(start_line(5, 1, 1551), start_line(5, 1, -1))
    with pytest.raises(cold_starts.ColdStartError, match="residual"):
        cold_starts.read_starts(text, 2)
    text = output().replace(start_line(5, 1, 1551), start_line(5, 1, 1551, residual="none"))
    with pytest.raises(cold_starts.ColdStartError, match="residual"):
        cold_starts.read_starts(text, 2)
    text = output().replace(start_line(5, 1, 1551), start_line(5, 1, -1, residual="none"))
    assert cold_starts.read_starts(text, 2)[2]["residual"] is None


def test_missing_end_line_fails():
    text = output().replace(cold_starts.END + "\n", "", 1)
    with pytest.raises(cold_starts.ColdStartError, match="end lines"):
        cold_starts.read_starts(text, 2)


def test_garbled_line_fails():
    text = output().replace("done=1542", "done=15x2")
    with pytest.raises(cold_starts.ColdStartError, match="unparsed"):
        cold_starts.read_starts(text, 2)


def test_missing_or_repeated_seed_fails():
    missing = output().replace(start_line(6, 2, 1562) + "\n", "")
    with pytest.raises(cold_starts.ColdStartError, match="N = 6"):
        cold_starts.read_starts(missing, 2)
    repeated = output().replace(start_line(6, 2, 1562), start_line(6, 1, 1562))
    with pytest.raises(cold_starts.ColdStartError, match="N = 6"):
        cold_starts.read_starts(repeated, 2)


def test_empty_output_fails():
    with pytest.raises(cold_starts.ColdStartError):
        cold_starts.read_starts("", 2)


# FIGURES
def test_start_time_known_answer():
    # Reset is released 2 ns after a REF rise; clock edge 1 is the REF fall 3 ns later.
    assert cold_starts.start_time_us({"done": 1}) == pytest.approx(0.003)
    assert cold_starts.start_time_us({"done": 1001}) == pytest.approx(10.003)
    # A start not done counts as the whole run, past the 20 us limit.
    assert cold_starts.start_time_us({"done": -1}) == pytest.approx(24.993)


@pytest.mark.parametrize("order", [1, -1])
def test_tail_picks_the_slowest_in_either_order(order):
    starts = [{"n": 4, "seed": 1, "done": 1800, "otw": 5, "residual": 0.4},
              {"n": 7, "seed": 2, "done": 2101, "otw": 9, "residual": -1.3},
              {"n": 5, "seed": 3, "done": 1200, "otw": 6, "residual": 0.9}][::order]
    aims = {4: 5.4, 5: 6.0, 6: 6.0, 7: 7.5}
    figures = cold_starts.tail(starts, aims, 20.0)
    assert figures["worst"]["seed"] == 2
    assert figures["worst_us"] == pytest.approx(21.003)
    assert figures["over"] == 1
    assert figures["unfinished"] == 0
    assert figures["otw_error"] == pytest.approx(1.5)
    assert figures["residual"] == pytest.approx(-1.3)


def test_tail_counts_a_start_not_done():
    starts = [{"n": 4, "seed": 1, "done": -1, "otw": 40, "residual": None},
              {"n": 4, "seed": 2, "done": 1500, "otw": 5, "residual": 0.2}]
    figures = cold_starts.tail(starts, {4: 5.0}, 20.0)
    assert figures["worst"]["seed"] == 1
    assert figures["unfinished"] == 1
    assert figures["over"] == 1
    # The OTW of a start not done is no calibration result.
    assert figures["otw_error"] == 0.0
    assert figures["residual"] == pytest.approx(0.2)


def test_tail_of_nothing_fails():
    with pytest.raises(cold_starts.ColdStartError):
        cold_starts.tail([], {}, 20.0)


# INPUTS
def test_noise_split_known_answer():
    terms = {"detector_var": (0.5 * PS) ** 2, "reference_var": (0.3 * PS) ** 2, "ring_period_var": (0.9 * PS) ** 2}
    pd_noise, ring = cold_starts.noise_split(terms)
    # The reference buffer counts twice, once on each edge the detector compares.
    assert pd_noise == pytest.approx(math.sqrt(0.25 + 2 * 0.09))
    assert ring == pytest.approx(0.9)


@pytest.mark.parametrize("broken", [{"detector_var": None}, {"ring_period_var": -1e-24}, {"reference_var": "x"},
                                    {"ring_period_var": 0.0}])
def test_noise_split_rejects_bad_terms(broken):
    terms = {"detector_var": 1e-25, "reference_var": 1e-25, "ring_period_var": 1e-24} | broken
    with pytest.raises(cold_starts.ColdStartError):
        cold_starts.noise_split(terms)


def test_offsets_known_answer_and_missing_n():
    aims = {4: 2.0, 5: -1.0, 6: 0.0, 7: 8.4}
    assert cold_starts.offsets(aims, 1.25) == pytest.approx({4: 2.5, 5: -1.25, 6: 0.0, 7: 10.5})
    with pytest.raises(cold_starts.ColdStartError, match="N = "):
        cold_starts.offsets({4: 1.0}, 1.25)
    with pytest.raises(cold_starts.ColdStartError):
        cold_starts.offsets(aims, 0.0)


def fit_params():
    return json.loads((ROOT / "tests" / "cases" / "logic_model_tt.json").read_text())


def test_loop_parameters_rejects_a_missing_key():
    params = fit_params()
    text = cold_starts.loop_parameters(params)
    assert "band_low_mhz_31 " in text and "dtc_lsb_ps " in text
    del params["t_mux_osc_ps"]
    with pytest.raises(cold_starts.ColdStartError, match="t_mux_osc_ps"):
        cold_starts.loop_parameters(params)


# THE TESTBENCH ITSELF
def test_one_start_at_each_n(tmp_path):
    # The logic bench's tt fit and noise, one seed at each N: every start ends locked and calibrated
    # with step one before step two, and its OTW near the aim.
    params = fit_params()
    aims = {n: 4.0 for n in cold_starts.COLD_N}
    terms = {"detector_var": (0.6 * PS) ** 2 / 3, "reference_var": (0.6 * PS) ** 2 / 3,
             "ring_period_var": (0.9471 * PS) ** 2}
    text, _, _, offset = cold_starts.run_starts(tmp_path, params, aims, terms, seeds=1)
    assert offset[7] == pytest.approx(4.0 * params["dtc_lsb_ps"])
    starts = cold_starts.read_starts(text, 1)
    for start in starts:
        assert 0 < start["step_one"] < start["step_two"] < start["done"] < 2000, start
        assert abs(start["otw"] - 4) <= 3, start
        assert abs(start["residual"]) < 3.0, start
