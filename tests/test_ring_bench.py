import io
import os
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ring  # noqa: E402
from ring import average, crossings, frequency, overlap_pct, window_margins  # noqa: E402

VDD = 1.8
LEVEL = VDD / 2
RAMP = 50e-12
PS = 1e-12
NS = 1e-9


# SYNTHETIC WAVEFORMS
def ramps(rises, falls, high=VDD):
    return synthetic.ramps(rises, falls, high, RAMP)


def uneven_grid(end, corners, seed):
    """Steps of 2 to 20 ps, with every breakpoint."""
    steps = np.random.default_rng(seed).uniform(2 * PS, 20 * PS, int(end / (2 * PS)) + 2)
    grid = np.cumsum(steps)
    return np.unique(np.concatenate([[0.0, end], grid[grid < end], *(c[c < end] for c in corners)]))


def clock(periods, start=0.5 * NS, seed=2):
    """Rising edges separated by the given periods, falls halfway; time, voltage and the rises."""
    rises = start + np.concatenate(([0.0], np.cumsum(periods)))
    falls = rises + np.append(periods, periods[-1]) / 2
    pwl = ramps(rises, falls)
    time = uneven_grid(falls[-1] + 0.3 * NS, [pwl[0]], seed)
    return time, np.interp(time, *pwl), rises


# CROSSINGS
def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 3.0, 4.0, 6.0, 6.5, 7.0])
    value = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8])
    assert crossings(time, value, 0.9) == pytest.approx([2.0, 6.75])
    assert crossings(time, value, 0.9, rising=False) == pytest.approx([5.0])
    assert crossings(time, value, 0.45) == pytest.approx([1.5, 6.625])
    assert crossings(time, value, 0.45, rising=False) == pytest.approx([5.5])


def test_crossings_of_clock():
    periods = np.array([1.3, 1.45, 1.38, 1.5]) * NS
    time, value, rises = clock(periods)
    falls = rises + np.append(periods, periods[-1]) / 2
    assert crossings(time, value, LEVEL) == pytest.approx(rises, abs=1e-6 * PS)
    assert crossings(time, value, LEVEL, rising=False) == pytest.approx(falls, abs=1e-6 * PS)


def test_sample_on_level_counts_once():
    time = np.arange(5.0)
    value = np.array([0.0, 0.9, 1.8, 0.9, 0.0])
    assert crossings(time, value, 0.9) == pytest.approx([1.0])
    assert crossings(time, value, 0.9, rising=False) == pytest.approx([3.0])


@pytest.mark.parametrize("time, value", [
    (np.arange(4.0), np.arange(3.0)),
    (np.array([0.0]), np.array([1.0])),
    (np.arange(4.0), np.array([0.0, np.nan, 1.8, 1.8])),
    (np.array([0.0, np.inf, 2.0]), np.array([0.0, 1.8, 1.8])),
])
def test_crossings_reject_bad_waveform(time, value):
    with pytest.raises(ValueError, match="waveform"):
        crossings(time, value, 0.9)


# FREQUENCY
def test_frequency_of_steady_clock():
    # Two slow start-up periods, then 1.4 ns.
    periods = np.array([2.0, 1.7] + [1.4] * 10) * NS
    time, value, rises = clock(periods)
    f, start, stop = frequency(time, value, LEVEL)
    assert f == pytest.approx(1 / (1.4 * NS), rel=1e-9)
    assert start == pytest.approx(rises[3], abs=1e-6 * PS)
    assert stop == pytest.approx(rises[10], abs=1e-6 * PS)


def test_frequency_over_one_counter_period():
    # Each counter state loads the ring differently, so the period repeats every 7 cycles.
    pattern = [1.40, 1.42, 1.39, 1.41, 1.40, 1.43, 1.38]
    periods = np.array([1.6, 1.5] + pattern * 2) * NS
    time, value, _ = clock(periods)
    f, _, _ = frequency(time, value, LEVEL)
    assert f == pytest.approx(7 / (sum(pattern) * NS), rel=1e-9)
    assert f == pytest.approx(712.1e6, rel=1e-4)


def test_frequency_with_other_skip_and_cycles():
    periods = np.array([3.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]) * NS
    time, value, rises = clock(periods)
    f, start, stop = frequency(time, value, LEVEL, cycles=4, skip=2)
    assert f == pytest.approx(1e9, rel=1e-9)
    assert (start, stop) == pytest.approx((rises[2], rises[6]), abs=1e-6 * PS)


def test_settling_compares_one_counter_period_apart():
    # The last start-up period must already match the last measured one.
    periods = np.array([2.0, 1.7, 1.5] + [1.4] * 9) * NS
    time, value, _ = clock(periods)
    with pytest.raises(ValueError, match="period still moving"):
        frequency(time, value, LEVEL)


def test_too_few_edges():
    time, value, _ = clock(np.array([1.4] * 8) * NS)
    with pytest.raises(ValueError, match="only 9 rising edges, need 11"):
        frequency(time, value, LEVEL)


@pytest.mark.parametrize("growth", [1.02, 0.98])
def test_still_moving_period(growth):
    periods = 1.4 * NS * growth ** np.arange(12)
    time, value, _ = clock(periods)
    with pytest.raises(ValueError, match="period still moving"):
        frequency(time, value, LEVEL)


def test_slowly_moving_period_is_settled():
    periods = 1.4 * NS * 1.001 ** np.arange(12)
    time, value, rises = clock(periods)
    f, _, _ = frequency(time, value, LEVEL)
    assert f == pytest.approx(7 / (rises[10] - rises[3]), rel=1e-9)


@pytest.mark.parametrize("cycles, skip", [(1, 3), (7, 0)])
def test_frequency_rejects_bad_window(cycles, skip):
    time, value, _ = clock(np.array([1.4] * 12) * NS)
    with pytest.raises(ValueError, match="start-up period"):
        frequency(time, value, LEVEL, cycles=cycles, skip=skip)


# AVERAGE
def test_average_is_trapezoidal():
    time = np.array([0.0, 1.0, 3.0])
    value = np.array([0.0, 2.0, 2.0])
    assert average(time, value, 0.0, 3.0) == pytest.approx(5 / 3)
    assert average(time, value, 0.5, 2.0) == pytest.approx(2.75 / 1.5)


@pytest.mark.parametrize("dense_half", [0, 1])
def test_average_with_uneven_steps(dense_half):
    # 2 mA in the first half of each 1 ns cycle, 1 mA in the second, with ten times the
    # samples in one half, so a plain mean of samples would be far off 1.5 mA.
    rises = np.arange(10) * NS
    pwl = ramps(rises + 0.5 * NS, rises + NS, high=1e-3)
    coarse = np.arange(0, 10 * NS, 20 * PS)
    fine = np.arange(0, 10 * NS, 2 * PS)
    fine = fine[((fine % NS) < 0.5 * NS) == (dense_half == 0)]
    time = np.unique(np.concatenate([coarse, fine, pwl[0][pwl[0] < 10 * NS], [10 * NS]]))
    current = -(1e-3 + np.interp(time, *pwl))
    assert abs(current.mean() + 1.5e-3) > 0.3e-3
    assert average(time, current, 1 * NS, 9 * NS) == pytest.approx(-1.5e-3, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(-0.5, 2.0), (0.5, 3.5), (2.0, 2.0), (2.0, 1.0)])
def test_average_rejects_interval(start, stop):
    with pytest.raises(ValueError, match="outside the waveform"):
        average(np.array([0.0, 1.0, 3.0]), np.array([0.0, 2.0, 2.0]), start, stop)


# BAND OVERLAP
def test_overlap_known_answer():
    # Band 1 overlaps band 0 by 60 MHz, and band 0 is the narrower at 100 MHz.
    assert overlap_pct({0: (500e6, 600e6), 1: (450e6, 560e6)}) == pytest.approx(60.0)


@pytest.mark.parametrize("table, share", [
    ({0: (500e6, 600e6), 1: (400e6, 560e6)}, 60.0),
    ({0: (500e6, 700e6), 1: (440e6, 560e6)}, 50.0),
    ({0: (500e6, 600e6), 1: (400e6, 480e6)}, -25.0),
    ({0: (500e6, 580e6), 1: (380e6, 480e6)}, -25.0),
])
def test_overlap_share_of_narrower_band(table, share):
    # The narrower band is band 0, band 1, band 1 and band 0 in turn. A gap counts negative.
    assert overlap_pct(table) == pytest.approx(share)


@pytest.mark.parametrize("table, share", [
    ({0: (600e6, 700e6), 1: (550e6, 650e6), 2: (500e6, 610e6), 3: (400e6, 520e6)}, 100 * 20 / 110),
    ({0: (600e6, 700e6), 1: (500e6, 620e6), 2: (450e6, 560e6), 3: (400e6, 500e6)}, 100 * 20 / 100),
])
def test_overlap_takes_worst_pair(table, share):
    # The poorest pair comes last in the first table and first in the second.
    assert overlap_pct(table) == pytest.approx(share)


def test_overlap_accepts_ends_in_either_order():
    table = {0: (600e6, 500e6), 1: (450e6, 560e6), 2: (480e6, 380e6)}
    assert overlap_pct(table) == pytest.approx(30.0)


@pytest.mark.parametrize("table, message", [
    ({0: (500e6, 600e6)}, "two or more bands"),
    ({}, "two or more bands"),
    ({0: (500e6, 600e6), 1: (450e6, 450e6)}, "band 0 or 1 has no fine span"),
])
def test_overlap_rejects_table(table, message):
    with pytest.raises(ValueError, match=message):
        overlap_pct(table)


# SELECT WINDOW
OUT_PERIOD = 1.4 * NS
REF_PERIOD = 7 * OUT_PERIOD
MUX = 150 * PS
OSC_LAG = OUT_PERIOD / 2 - MUX  # OUT rise to the next OSC fall


def window_run(set_delays, clear_delays, end=None, seed=4):
    """INJ, SEL, OSC and OUT of an injected ring at N = 7; time and the four waveforms.

    SEL rises set_delays[k] after the OUT fall before replaced edge k and falls
    clear_delays[k] after that edge, so window k opens OUT_PERIOD/2 - MUX - set_delays[k]
    before the reference rise and closes OSC_LAG - clear_delays[k] before OSC falls.
    """
    count = len(set_delays)
    refs = 3 * NS + REF_PERIOD * np.arange(count)
    replaced = refs + MUX
    out_rises = np.concatenate([replaced[0] - OUT_PERIOD * np.arange(2, 0, -1),
                                np.ravel(replaced[:, None] + OUT_PERIOD * np.arange(7))])
    out_falls = out_rises + OUT_PERIOD / 2
    sel_rises = replaced - OUT_PERIOD / 2 + np.asarray(set_delays)
    sel_falls = replaced + np.asarray(clear_delays)
    end = out_rises[-1] + 0.6 * OUT_PERIOD if end is None else end
    pwls = [ramps(refs, refs + REF_PERIOD / 2), ramps(sel_rises, sel_falls),
            ramps(out_falls + OSC_LAG, out_rises + OSC_LAG), ramps(out_rises, out_falls)]
    time = uneven_grid(end, [pwl[0] for pwl in pwls], seed)
    return (time, *(np.interp(time, *pwl) for pwl in pwls))


def test_window_margins_known_answer():
    time, inj, sel, osc, out = window_run([100 * PS, 120 * PS, 90 * PS], [110 * PS, 80 * PS, 130 * PS])
    opened, closed = window_margins(time, inj, sel, osc, out, LEVEL)
    assert opened == pytest.approx(OUT_PERIOD / 2 - MUX - 90 * PS, abs=1e-3 * PS)
    assert closed == pytest.approx(OSC_LAG - 130 * PS, abs=1e-3 * PS)
    assert (opened, closed) == pytest.approx((460 * PS, 420 * PS), abs=1e-3 * PS)


@pytest.mark.parametrize("set_delay, clear_delay", [(600 * PS, 100 * PS), (100 * PS, 600 * PS)])
def test_late_window_gives_negative_margin(set_delay, clear_delay):
    time, *waves = window_run([100 * PS, set_delay], [100 * PS, clear_delay])
    opened, closed = window_margins(time, *waves, LEVEL)
    assert opened == pytest.approx(550 * PS - set_delay, abs=1e-3 * PS)
    assert closed == pytest.approx(550 * PS - clear_delay, abs=1e-3 * PS)


def test_window_without_close_is_skipped():
    # SEL rises a fourth time just before the run ends.
    time, *waves = window_run([100 * PS, 120 * PS, 90 * PS, 70 * PS], [110 * PS, 80 * PS, 130 * PS, 60 * PS],
                              end=3 * NS + 3 * REF_PERIOD)
    assert window_margins(time, *waves, LEVEL) == pytest.approx((460 * PS, 420 * PS), abs=1e-3 * PS)


def test_window_without_following_osc_fall_is_skipped():
    # The run ends after SEL falls in window 3 but before OSC falls.
    end = 3 * NS + 2 * REF_PERIOD + MUX + OSC_LAG - 50 * PS
    time, *waves = window_run([100 * PS, 120 * PS, 90 * PS], [110 * PS, 80 * PS, 130 * PS], end=end)
    assert window_margins(time, *waves, LEVEL) == pytest.approx((430 * PS, 470 * PS), abs=1e-3 * PS)


def test_window_closing_before_replaced_edge_is_skipped():
    # Window 2 closes 20 ps before its replaced edge, so window 1 is the last complete one.
    time, *waves = window_run([100 * PS, 120 * PS], [110 * PS, -20 * PS])
    assert window_margins(time, *waves, LEVEL) == pytest.approx((450 * PS, 440 * PS), abs=1e-3 * PS)


def test_swapped_edges_change_the_answer():
    time, inj, sel, osc, out = window_run([100 * PS, 120 * PS, 90 * PS], [110 * PS, 80 * PS, 130 * PS])
    right = window_margins(time, inj, sel, osc, out, LEVEL)
    # OSC and OUT swapped: an OSC rise stands in for the replaced edge.
    swapped = window_margins(time, inj, sel, out, osc, LEVEL)
    assert swapped != pytest.approx(right, abs=1 * PS)
    # Reference inverted: low at every replaced edge. SEL inverted: each window spans six OUT rises.
    for waves in ((VDD - inj, sel, osc, out), (inj, VDD - sel, osc, out)):
        with pytest.raises(ValueError, match="no complete injected window"):
            window_margins(time, *waves, LEVEL)


def test_no_window_at_all():
    time, inj, sel, osc, out = window_run([100 * PS, 120 * PS], [110 * PS, 80 * PS])
    with pytest.raises(ValueError, match="no complete injected window"):
        window_margins(time, inj, np.zeros_like(sel), osc, out, LEVEL)


# SWEEP RUNS
def sweep_file(folder, name, periods, steps_per_period, current=-1e-3):
    """A wrdata file of one sweep run (time, v(OUT), i(Vring)) with even steps."""
    rises = 0.5 * NS + np.concatenate(([0.0], np.cumsum(periods)))
    falls = rises + np.append(periods, periods[-1]) / 2
    pwl = ramps(rises, falls)
    end = falls[-1] + 0.1 * NS
    time = np.arange(0.0, end, np.min(periods) / steps_per_period)
    supply = current * (1 + 0.5 * np.sin(2 * np.pi * time / (7 * periods[-1])))
    np.savetxt(folder / name, np.column_stack([time, np.interp(time, *pwl), supply]), fmt="%.10e")


def test_sweep_runs_give_frequency_power_and_repeats(tmp_path):
    sweep_file(tmp_path, "run00.txt", np.array([1.7] + [1.4] * 11) * NS, 60)
    sweep_file(tmp_path, "run01.txt", np.array([2.1, 2.0, 2.0, 2.0]) * NS, 60)
    sweep_file(tmp_path, "run02.txt", np.array([1.0] * 12) * NS, 40, current=-2e-3)
    runs = [(4, 1023, 1.0, 1.2, None), (5, 1023, 1.0, 1.2, None), (6, 1023, 1.0, 1.2, None)]
    table, power, repeat = ring.measure(tmp_path, runs, VDD)
    assert table == {(4, 1023): pytest.approx(1 / (1.4 * NS), rel=1e-6)}
    # The sine in the supply spans exactly one counter period, so only the mean is left.
    assert power == {(4, 1023): pytest.approx(VDD * 1e-3, rel=1e-4)}
    assert [run[:4] for run in repeat] == [(5, 1023, 0.9, 1.3), (6, 1023, 0.9, 1.3)]
    assert repeat[0][4] == pytest.approx(2.0 * NS, rel=1e-6)
    assert repeat[1][4] == pytest.approx(1.0 * NS, rel=1e-6)


def test_repeated_run_measures_its_last_counter_period(tmp_path):
    # Settles only after eight periods: the first counter period after start-up still moves.
    periods = np.array([1.7, 1.6, 1.55, 1.5, 1.47, 1.45, 1.42, 1.41] + [1.4] * 22) * NS
    sweep_file(tmp_path, "run00.txt", periods, 60)
    table, _, repeat = ring.measure(tmp_path, [(3, 0, 0.8, 1.0, None)], VDD)
    assert table == {} and [run[:4] for run in repeat] == [(3, 0, 0.9, 3.0)]
    table, _, repeat = ring.measure(tmp_path, [(3, 0, 0.9, 3.0, 1.4 * NS)], VDD)
    assert table == {(3, 0): pytest.approx(1 / (1.4 * NS), rel=1e-6)}
    assert repeat == []


@pytest.mark.parametrize("growth", [1.02, 0.98])
def test_still_moving_run_is_repeated_three_times_as_long(tmp_path, growth):
    sweep_file(tmp_path, "run00.txt", 1.4 * NS * growth ** np.arange(12), 60)
    table, _, repeat = ring.measure(tmp_path, [(9, 1023, 1.0, 1.2, None)], VDD)
    assert table == {}
    assert [run[:4] for run in repeat] == [(9, 1023, 0.9, 3.0)]
    assert repeat[0][4] == pytest.approx(1.4 * NS * growth ** 11, rel=1e-6)


def test_still_moving_after_the_long_run_fails(tmp_path):
    sweep_file(tmp_path, "run00.txt", 1.4 * NS * 1.02 ** np.arange(30), 60)
    with pytest.raises(ValueError, match="period still moving"):
        ring.measure(tmp_path, [(9, 1023, 0.9, 3.0, 1.4 * NS)], VDD)


def test_sweep_run_file_with_wrong_columns(tmp_path):
    np.savetxt(tmp_path / "run00.txt", np.zeros((5, 4)))
    with pytest.raises(ValueError, match="instead of time and 2 columns"):
        ring.measure(tmp_path, [(0, 0, 1.0, 1.2, None)], VDD)


def test_sweep_run_file_garbled(tmp_path):
    (tmp_path / "run00.txt").write_text("0.0 0.0 -1e-3\n1e-12 0.1 x\n")
    with pytest.raises(ValueError):
        ring.measure(tmp_path, [(0, 0, 1.0, 1.2, None)], VDD)


def test_sweep_run_file_missing(tmp_path):
    with pytest.raises(OSError, match="run00.txt"):
        ring.measure(tmp_path, [(0, 0, 1.0, 1.2, None)], VDD)


# FIGURE LINES
def test_figure_lines():
    text = "Circuit: dac into ring\nidac_0 = 1.600000e-04\ncdac_1023 = -2.5e-15\nnote = two\n"
    assert ring.figures(text) == {"idac_0": 1.6e-4, "cdac_1023": -2.5e-15}


# SIDE-BY-SIDE SESSIONS
@pytest.fixture
def stand_in_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that fails on a deck named bad*, else waits for a file 'go' and names its deck."""
    tools = tmp_path / "tools"
    synthetic.waiting_ngspice(tools, 'case "$2" in bad*) true;; *) false;; esac', "pid", "done $2")
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    return tmp_path


def test_sessions_return_outputs_in_order(stand_in_ngspice):
    (stand_in_ngspice / "go").write_text("")
    log = (stand_in_ngspice / "ring.log").open("w")
    outputs = ring.ngspice_all(stand_in_ngspice, [("b.sp", "* b\n"), ("a.sp", "* a\n")], log)
    assert [output.strip() for output in outputs] == ["done b.sp", "done a.sp"]
    assert (stand_in_ngspice / "a.sp").read_text() == "* a\n"


def test_failed_session_stops_the_other(stand_in_ngspice):
    # The bad session fails once the good one runs; the good one must then be gone.
    with pytest.raises(RuntimeError, match="ngspice failed on bad.sp"):
        ring.ngspice_all(stand_in_ngspice, [("bad.sp", "* bad\n"), ("good.sp", "* good\n")], io.StringIO())
    with pytest.raises(ProcessLookupError):
        os.kill(int((stand_in_ngspice / "pid").read_text()), 0)
