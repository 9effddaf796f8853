import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

from lean_ring import (CHECK_BAND, FIT_BAND, SINGLE_BITS, SWITCH_LAG, check_error_pct,  # noqa: E402
                       fit_law, predict, read_points, write_points)

# benches/model.py would shadow the model folder, so the fit is loaded by its path.
_spec = importlib.util.spec_from_file_location("model_fit_for_lean", ROOT / "model" / "fit.py")
_fit = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_fit)

TOLERANCE_PCT = 1.0  # lean law against the whole sweep, tt, schematic; worst seen 0.93 %
RUN_BANDS = [0] + SINGLE_BITS + [FIT_BAND, CHECK_BAND]
CODES = (0, 1023)


def worst_error_pct(points, sweep):
    table = predict(fit_law(points))
    return max(abs(100 * (table[key] / sweep[key] - 1)) for key in sweep)


def caught(points, sweep):
    """A corrupted run either leaves band 28 out of reach of the law or misses the tolerance."""
    try:
        return worst_error_pct(points, sweep) > TOLERANCE_PCT
    except ValueError as error:
        return "out of reach of the band law" in str(error)


def law_points(base, weights, lag, bands=RUN_BANDS):
    """Frequencies in MHz that follow the band law exactly at both codes."""
    points = {}
    for code, scale in zip(CODES, (1.0, 0.8)):
        for band in bands:
            added = sum(w for bit, w in enumerate(weights) if band >> bit & 1)
            lagged = sum(w * s * lag for bit, (w, s) in enumerate(zip(weights, SWITCH_LAG)) if band >> bit & 1)
            total = scale * (base + added)
            period = (total + (total * total - 4 * scale * scale * lagged) ** 0.5) / 2
            points[(band, code)] = 1e3 / period
    return points


def written(tmp_path, points, name="runs.csv"):
    path = tmp_path / name
    write_points(path, points)
    return read_points(path)


# RECORDED RUNS AT TT
def test_lean_law_meets_the_whole_sweep():
    sweep = read_points(CASES / "ring_tuning_tt.csv")
    assert len(sweep) == 64
    assert worst_error_pct(read_points(CASES / "lean_ring_runs_tt.csv"), sweep) < TOLERANCE_PCT


@pytest.mark.parametrize("bit", range(5))
@pytest.mark.parametrize("factor", (2.0, 0.5))
def test_bit_weight_off_by_two_fails(bit, factor):
    sweep = read_points(CASES / "ring_tuning_tt.csv")
    points = read_points(CASES / "lean_ring_runs_tt.csv")
    for code in CODES:
        base = 1e3 / points[(0, code)]
        step = 1e3 / points[(1 << bit, code)] - base
        points[(1 << bit, code)] = 1e3 / (base + factor * step)
    assert caught(points, sweep)


@pytest.mark.parametrize("low, high", [(0, 1), (1, 2), (2, 3), (3, 4)])
def test_swapped_bits_fail(low, high):
    sweep = read_points(CASES / "ring_tuning_tt.csv")
    points = read_points(CASES / "lean_ring_runs_tt.csv")
    for code in CODES:
        points[(1 << low, code)], points[(1 << high, code)] = points[(1 << high, code)], points[(1 << low, code)]
    assert caught(points, sweep)


def test_lean_tuning_feeds_the_model_fit(tmp_path):
    table = predict(fit_law(read_points(CASES / "lean_ring_runs_tt.csv")))
    write_points(tmp_path / "lean_tuning.csv", table)
    low, high = _fit.read_tuning(tmp_path / "lean_tuning.csv")
    assert low == pytest.approx([table[(band, 0)] for band in range(32)], abs=1e-3)
    assert high == pytest.approx([table[(band, 1023)] for band in range(32)], abs=1e-3)


def test_model_fit_refuses_the_recorded_sweep_comment():
    with pytest.raises(_fit.FitError, match="no column 'band'"):
        _fit.read_tuning(CASES / "ring_tuning_tt.csv")


# SYNTHETIC LAW
def test_periods_that_add_return_exactly(tmp_path):
    weights = [0.1 * 2**bit for bit in range(5)]
    every = law_points(1.0, weights, 0.0, bands=range(32))
    law = fit_law(written(tmp_path, {key: every[key] for key in every if key[0] in RUN_BANDS}))
    assert [law[code][2] for code in CODES] == pytest.approx([0.0, 0.0], abs=1e-5)
    assert law[0][1] == pytest.approx(weights, rel=1e-5)
    table = predict(law)
    assert all(table[key] == pytest.approx(every[key], rel=1e-5) for key in every)


def test_known_lag_is_found(tmp_path):
    weights = [0.12, 0.25, 0.5, 1.0, 2.0]
    every = law_points(1.0, weights, 0.05, bands=range(32))
    law = fit_law(written(tmp_path, {key: every[key] for key in every if key[0] in RUN_BANDS}))
    assert law[0][2] == pytest.approx(0.05, rel=1e-4)
    assert law[1023][2] == pytest.approx(0.04, rel=1e-4)
    table = predict(law)
    assert all(table[key] == pytest.approx(every[key], rel=1e-5) for key in every)


@pytest.mark.parametrize("shift, expected", [((1.02, 0.99), -1.961), ((0.99, 1.02), -1.961),
                                             ((0.97, 1.01), 3.093), ((1.01, 0.97), 3.093)])
def test_check_band_error_takes_the_worse_code(shift, expected):
    points = law_points(1.0, [0.1 * 2**bit for bit in range(5)], 0.02)
    table = predict(fit_law(points))
    for code, factor in zip(CODES, shift):
        points[(CHECK_BAND, code)] *= factor
    assert check_error_pct(points, table) == pytest.approx(expected, abs=1e-3)


# BAD INPUT
def lines_without(band=None, code=None):
    rows = (CASES / "lean_ring_runs_tt.csv").read_text().splitlines()
    return "\n".join(row for row in rows
                     if not (row[:1].isdigit() and (band is None or int(row.split(",")[0]) == band)
                             and (code is None or int(row.split(",")[1]) == code))) + "\n"


def test_missing_band(tmp_path):
    (tmp_path / "runs.csv").write_text(lines_without(band=16, code=0))
    with pytest.raises(ValueError, match="no run of band 16 at code 0"):
        fit_law(read_points(tmp_path / "runs.csv"))


def test_missing_code(tmp_path):
    (tmp_path / "runs.csv").write_text(lines_without(code=1023))
    with pytest.raises(ValueError, match="no run of band 0, 1, 2, 4, 8, 16, 28 at code 1023"):
        fit_law(read_points(tmp_path / "runs.csv"))


def test_missing_check_band(tmp_path):
    (tmp_path / "runs.csv").write_text(lines_without(band=CHECK_BAND, code=1023))
    points = read_points(tmp_path / "runs.csv")
    with pytest.raises(ValueError, match="no run of band 31 at code 1023"):
        check_error_pct(points, predict(fit_law(points)))


@pytest.mark.parametrize("text, message", [
    ("band,code,mhz\n0,0,988.245\n0,1023,12x4.5\n", "line 3: band, code or mhz is not a number"),
    ("band,code,mhz\n0,0\n", "line 2: band, code or mhz is not a number"),
    ("band,code,mhz\n0,0,988.2,1\n", "line 2: '0,0,988.2,1' is out of range"),
    ("band,code,mhz\n32,0,988.2\n", "line 2: '32,0,988.2' is out of range"),
    ("band,code,mhz\n0,512,988.2\n", "line 2: '0,512,988.2' is out of range"),
    ("band,code,mhz\n0,0,nan\n", "line 2: '0,0,nan' is out of range"),
    ("band,code,mhz\n0,0,988.2\n0,0,988.3\n", "line 3: band 0 at code 0 given twice"),
    ("# a note\nband,code,mhz\n", "no rows"),
    ("", "the first row must be 'band,code,mhz'"),
    ("band,code,frequency\n0,0,988.2\n", "the first row must be 'band,code,mhz'"),
])
def test_bad_runs_file(tmp_path, text, message):
    (tmp_path / "runs.csv").write_text(text)
    with pytest.raises(ValueError, match=message):
        read_points(tmp_path / "runs.csv")


def test_missing_runs_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_points(tmp_path / "runs.csv")


def test_bit_that_does_not_slow_the_ring(tmp_path):
    points = law_points(1.0, [0.1 * 2**bit for bit in range(5)], 0.0)
    points[(4, 0)] = points[(0, 0)]
    with pytest.raises(ValueError, match="a single bit at code 0 does not slow the ring"):
        fit_law(points)


def test_fit_band_out_of_reach():
    points = law_points(1.0, [0.1 * 2**bit for bit in range(5)], 0.0)
    points[(FIT_BAND, 1023)] = points[(0, 1023)]
    with pytest.raises(ValueError, match="band 28 at code 1023 .* is out of reach of the band law"):
        fit_law(points)
