import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

from lean_ring import (LEAN_BANDS, RUNS, fit_law, interpolate, monotone_slopes, predict,  # noqa: E402
                       read_points, unit_ps, write_points)
from ring import FIRST_PERIOD  # noqa: E402

# benches/model.py would shadow the model folder, so the fit is loaded by its path.
_spec = importlib.util.spec_from_file_location("model_fit_for_lean", ROOT / "model" / "fit.py")
_fit = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_fit)

TOLERANCE_PCT = 1.0  # lean law against the whole sweep, schematic; worst seen 0.80 % (fast)
MISS_PCT = 3.0  # a corrupted run that the law takes must miss the sweep by this much
REPEAT_PCT = 0.6  # a lean band against the same band in the whole sweep; worst seen 0.32 % (tt)
CORNERS = ("tt", "slow", "fast")
CODES = (0, 1023)


def sweep(corner):
    return read_points(CASES / f"ring_tuning_{corner}.csv")


def lean_runs(corner):
    return read_points(CASES / f"lean_ring_runs_{corner}.csv")


def errors_pct(points, whole):
    table = predict(fit_law(points))
    return {key: 100 * (table[key] / whole[key] - 1) for key in whole}


def worst_error_pct(points, whole):
    return max(abs(error) for error in errors_pct(points, whole).values())


def with_period(points, band, factor):
    moved = dict(points)
    for code in CODES:
        moved[(band, code)] = points[(band, code)] / factor
    return moved


def misses(whole, code):
    """Each run's period over the deck's estimate of it, in the order of RUNS."""
    ratios, last, growth = [], FIRST_PERIOD * 1e9, 1.0
    for index, (band, _, _, _) in enumerate(RUNS):
        actual = 1e3 / whole[(band, code)]
        ratios.append(actual / (last * growth))
        growth = actual / last if index else 1.0
        last = actual
    return ratios


def line_points(base, unit, bands=range(32)):
    """Frequencies in MHz of a bank whose every unit adds the same period, at both codes."""
    return {(band, code): 1e3 / (scale * (base + unit * band))
            for band in bands for code, scale in zip(CODES, (1.0, 0.8))}


# RECORDED RUNS
@pytest.mark.parametrize("corner", CORNERS)
def test_lean_law_meets_the_whole_sweep(corner):
    whole = sweep(corner)
    points = lean_runs(corner)
    assert len(whole) == 64
    assert sorted(points) == sorted((band, code) for band in LEAN_BANDS for code in CODES)
    assert worst_error_pct(points, whole) < TOLERANCE_PCT


@pytest.mark.parametrize("corner", CORNERS)
def test_law_through_the_sweep_itself(corner):
    """The lean bands of the whole sweep leave every other band within the tolerance too."""
    assert worst_error_pct(sweep(corner), sweep(corner)) < TOLERANCE_PCT


@pytest.mark.parametrize("corner", CORNERS)
def test_lean_runs_repeat_the_sweep(corner):
    whole = sweep(corner)
    for key, mhz in lean_runs(corner).items():
        assert mhz == pytest.approx(whole[key], rel=REPEAT_PCT / 100)


@pytest.mark.parametrize("corner", CORNERS)
def test_run_bounds_cover_the_sweeps(corner):
    """Each run's period lies between its shortest and longest times the deck's estimate.

    The deck expects band 0 at FIRST_PERIOD, the next run at band 0's period, and every later
    run at the last period grown by the step between the two runs before it.
    """
    whole = sweep(corner)
    for code in CODES:
        for (band, shortest, longest, period), miss in zip(RUNS, misses(whole, code)):
            assert period is None
            assert shortest <= miss <= longest, (band, code)


def test_shortest_bounds_are_the_least_misses():
    """Rounded down to 0.05, so that a lean run steps about as finely as the whole sweep."""
    least = np.min([misses(sweep(corner), code) for corner in CORNERS for code in CODES], axis=0)
    for (band, shortest, _, _), miss in zip(RUNS[1:], least[1:]):
        assert shortest == pytest.approx(np.floor(miss * 20) / 20), band


def test_lean_tuning_feeds_the_model_fit(tmp_path):
    table = predict(fit_law(lean_runs("tt")))
    write_points(tmp_path / "lean_tuning.csv", table)
    low, high = _fit.read_tuning(tmp_path / "lean_tuning.csv")
    assert low == pytest.approx([table[(band, 0)] for band in range(32)], abs=1e-3)
    assert high == pytest.approx([table[(band, 1023)] for band in range(32)], abs=1e-3)


def test_model_fit_refuses_the_recorded_sweep_comment():
    with pytest.raises(_fit.FitError, match="no column 'band'"):
        _fit.read_tuning(CASES / "ring_tuning_tt.csv")


def test_unit_period_at_tt():
    points = lean_runs("tt")
    assert unit_ps(points, 1, 0) == pytest.approx(125.2, abs=0.1)
    assert unit_ps(points, 31, 0) == pytest.approx(154.9, abs=0.1)


# CORRUPTED RUNS
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("band", LEAN_BANDS)
@pytest.mark.parametrize("factor", (2.0, 0.5, 1.05, 0.95))
def test_moved_band_is_caught(corner, band, factor):
    """A lean band's period moved by a factor is refused as out of order or misses the sweep."""
    points = with_period(lean_runs(corner), band, factor)
    try:
        worst = worst_error_pct(points, sweep(corner))
    except ValueError as error:
        assert "is not slower than band" in str(error)
    else:
        assert worst > MISS_PCT


@pytest.mark.parametrize("band", [0, 1, 6, 9, 19])
@pytest.mark.parametrize("factor", (2.0, 0.5))
def test_doubled_or_halved_inner_band_is_refused(band, factor):
    points = with_period(lean_runs("tt"), band, factor)
    if (band, factor) == (0, 0.5):
        assert worst_error_pct(points, sweep("tt")) > 40
    else:
        with pytest.raises(ValueError, match="is not slower than band"):
            fit_law(points)


def test_doubled_last_band_misses_the_sweep():
    errors = errors_pct(with_period(lean_runs("tt"), 31, 2.0), sweep("tt"))
    assert errors[(31, 0)] == pytest.approx(-49.84, abs=0.01)
    assert max(abs(error) for key, error in errors.items() if key[0] <= 9) < TOLERANCE_PCT


@pytest.mark.parametrize("low, high", list(zip(LEAN_BANDS, LEAN_BANDS[1:])) + [(1, 31), (6, 19)])
def test_swapped_bands_are_refused(low, high):
    points = lean_runs("tt")
    for code in CODES:
        points[(low, code)], points[(high, code)] = points[(high, code)], points[(low, code)]
    with pytest.raises(ValueError, match="at code 0 .* is not slower than band"):
        fit_law(points)


def test_band_out_of_order_names_both_runs():
    points = line_points(1.0, 0.1, LEAN_BANDS)
    points[(19, 1023)] = points[(9, 1023)]
    with pytest.raises(ValueError, match=r"band 19 at code 1023 \(657\.89\d* MHz\) is not slower than "
                                         r"band 9 \(657\.89\d* MHz\)"):
        fit_law(points)


# INTERPOLATION
def test_straight_line_returns_exactly():
    knots = np.array(LEAN_BANDS, dtype=float)
    values = 0.75 + 0.125 * knots
    slopes = monotone_slopes(knots, values)
    assert slopes == pytest.approx(np.full(knots.size, 0.125), rel=1e-12)
    at = np.linspace(0, 31, 311)
    assert interpolate(knots, values, slopes, at) == pytest.approx(0.75 + 0.125 * at, rel=1e-12)


def test_equal_units_return_every_band_exactly(tmp_path):
    every = line_points(1.0, 0.15)
    write_points(tmp_path / "runs.csv", {key: every[key] for key in every if key[0] in LEAN_BANDS})
    table = predict(fit_law(read_points(tmp_path / "runs.csv")))
    assert sorted(table) == sorted(every)
    assert all(table[key] == pytest.approx(every[key], abs=2e-3) for key in every)


def test_known_slopes_and_values():
    """Secants 1 and 2 over widths 1 and 2; each value worked by hand."""
    knots, values = [0.0, 1.0, 3.0], [0.0, 1.0, 5.0]
    slopes = monotone_slopes(knots, values)
    assert slopes == pytest.approx([2 / 3, 9 / 7, 8 / 3], rel=1e-12)
    assert interpolate(knots, values, slopes, [0.0, 0.5, 1.0, 2.0, 3.0]) == pytest.approx(
        [0.0, 1 / 12 + 0.5 - 9 / 56, 1.0, 223 / 84, 5.0], rel=1e-12)


@pytest.mark.parametrize("values", [[0, 0, 1, 1, 1, 5], [0, 0.01, 0.02, 3, 3.01, 3.02],
                                    [5, 4, 4, 1, 0.9, 0], [0, 1, 1, 1, 1, 1]])
def test_monotone_data_stay_monotone(values):
    knots = np.array(LEAN_BANDS, dtype=float)
    values = np.array(values, dtype=float)
    at = np.linspace(0, 31, 3101)
    curve = interpolate(knots, values, monotone_slopes(knots, values), at)
    steps = np.diff(curve) * np.sign(values[-1] - values[0])
    assert np.all(steps >= -1e-12)
    for low, high, a, b in zip(knots, knots[1:], values, values[1:]):
        inside = curve[(at >= low) & (at <= high)]
        assert min(a, b) - 1e-12 <= inside.min() and inside.max() <= max(a, b) + 1e-12


def test_turning_data_hold_still_at_the_turn():
    slopes = monotone_slopes([0, 1, 2, 3], [0, 2, 1, 3])
    assert slopes[1] == 0 and slopes[2] == 0


def test_end_slope_against_its_secant_is_zero():
    """Secants 1 and 4: the three-point slope at x = 0 would be -0.5."""
    assert monotone_slopes([0, 1, 2], [0, 1, 5]) == pytest.approx([0.0, 1.6, 5.5], rel=1e-12)


def test_end_slope_next_to_a_turn_is_held_to_three_secants():
    """The three-point slope at x = 0 is 5, three times the first secant is 3."""
    assert monotone_slopes([0, 4, 5], [0, 4, 0]) == pytest.approx([3.0, 0.0, -5.0], rel=1e-12)


@pytest.mark.parametrize("knots, values, message", [
    ([0, 1], [1.0], "two equal 1-D arrays"),
    ([0], [1.0], "two or more knots"),
    ([0, 2, 1], [0, 1, 2], "rising order"),
    ([0, 1, 1], [0, 1, 2], "rising order"),
    ([0, 1, 2], [0, np.nan, 2], "finite values"),
])
def test_bad_knots(knots, values, message):
    with pytest.raises(ValueError, match=message):
        monotone_slopes(knots, values)


def test_outside_the_knots():
    with pytest.raises(ValueError, match="asked outside its knots"):
        interpolate([0, 1], [0, 1], np.array([1.0, 1.0]), [1.5])


# BAD INPUT
def lines_without(band=None, code=None):
    rows = (CASES / "lean_ring_runs_tt.csv").read_text().splitlines()
    return "\n".join(row for row in rows
                     if not (row[:1].isdigit() and (band is None or int(row.split(",")[0]) == band)
                             and (code is None or int(row.split(",")[1]) == code))) + "\n"


def test_missing_band(tmp_path):
    (tmp_path / "runs.csv").write_text(lines_without(band=9, code=0))
    with pytest.raises(ValueError, match="no run of band 9 at code 0"):
        fit_law(read_points(tmp_path / "runs.csv"))


def test_missing_code(tmp_path):
    (tmp_path / "runs.csv").write_text(lines_without(code=1023))
    with pytest.raises(ValueError, match="no run of band 0, 1, 6, 9, 19, 31 at code 1023"):
        fit_law(read_points(tmp_path / "runs.csv"))


@pytest.mark.parametrize("text, message", [
    ("band,code,mhz\n0,0,988.245\n0,1023,12x4.5\n", "line 3: band, code or mhz is not a number"),
    ("band,code,mhz\n0,0\n", "line 2: band, code or mhz is not a number"),
    ("band,code,mhz\n0,0,988.2,1\n", "line 2: '0,0,988.2,1' is out of range"),
    ("band,code,mhz\n32,0,988.2\n", "line 2: '32,0,988.2' is out of range"),
    ("band,code,mhz\n0,512,988.2\n", "line 2: '0,512,988.2' is out of range"),
    ("band,code,mhz\n0,0,nan\n", "line 2: '0,0,nan' is out of range"),
    ("band,code,mhz\n0,0,0\n", "line 2: '0,0,0' is out of range"),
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
