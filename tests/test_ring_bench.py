import io
import os
import re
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
    f, start, stop = frequency(time, value, LEVEL, cycles=7, skip=3)
    assert f == pytest.approx(1 / (1.4 * NS), rel=1e-9)
    assert start == pytest.approx(rises[3], abs=1e-6 * PS)
    assert stop == pytest.approx(rises[10], abs=1e-6 * PS)


def test_frequency_over_one_counter_period():
    # Each counter state loads the ring differently, so the period repeats every 7 cycles.
    pattern = [1.40, 1.42, 1.39, 1.41, 1.40, 1.43, 1.38]
    periods = np.array([1.6, 1.5] + pattern * 2) * NS
    time, value, _ = clock(periods)
    f, _, _ = frequency(time, value, LEVEL, cycles=7, skip=3)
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
        frequency(time, value, LEVEL, cycles=7, skip=3)


def test_too_few_edges():
    time, value, _ = clock(np.array([1.4] * 8) * NS)
    with pytest.raises(ValueError, match="only 9 rising edges, need 11"):
        frequency(time, value, LEVEL, cycles=7, skip=3)


@pytest.mark.parametrize("growth", [1.02, 0.98])
def test_still_moving_period(growth):
    periods = 1.4 * NS * growth ** np.arange(12)
    time, value, _ = clock(periods)
    with pytest.raises(ValueError, match="period still moving"):
        frequency(time, value, LEVEL)


def test_slowly_moving_period_is_settled():
    periods = 1.4 * NS * 1.001 ** np.arange(12)
    time, value, rises = clock(periods)
    f, _, _ = frequency(time, value, LEVEL, cycles=7, skip=3)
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
OWN = 1.4 * NS  # ring period
REF_PERIOD = 7 * OWN
MUX_OSC = 170 * PS
OSC_LAG = OWN / 2 - MUX_OSC  # OUT rise to the next OSC fall
TIMEOUT = 200 * PS
OUT_HALF = OWN / 2


def ring_waves(out_rises, end, others, seed=4):
    """Time, OSC and OUT of a ring with the given OUT rises, each OUT high for half an own
    period; OSC is OUT inverted and delayed, so OSC rises MUX_OSC before each own OUT rise.
    others maps a name to the (rises, falls) of one more waveform."""
    out_rises = np.asarray(out_rises)
    pwls = [ramps(out_rises + OUT_HALF + OSC_LAG, out_rises + OSC_LAG), ramps(out_rises, out_rises + OUT_HALF)]
    pwls += [ramps(*edges) for edges in others]
    time = uneven_grid(end, [pwl[0] for pwl in pwls], seed)
    return (time, *(np.interp(time, *pwl) for pwl in pwls))



def injected_run(windows, end=None, first=3 * NS):
    """Time, INJ, OSC, OUT and ARM of a run at N = 7 with one window a reference edge.

    Each window is (open, close, delay) when it takes the reference: ARM rises open before the
    reference, OUT rises delay after it, and ARM falls close after that OUT rise, so the close
    margin is OSC_LAG - close. A window given as None times out: ARM rises 100 ps before the
    ring's own OSC rise and falls TIMEOUT after it, OUT rises MUX_OSC after that, and the
    reference comes 50 ps after ARM has fallen.
    """
    refs, arm_rises, arm_falls, out_rises = [], [], [], []
    edge = first
    for window in windows:
        if window is None:
            own = edge - MUX_OSC
            arm_rises.append(own - 100 * PS)
            arm_falls.append(own + TIMEOUT)
            refs.append(own + TIMEOUT + 50 * PS)
            edge = own + TIMEOUT + MUX_OSC
        else:
            opened, closed, delay = window
            reference = edge - MUX_OSC
            refs.append(reference)
            arm_rises.append(reference - opened)
            edge = reference + delay
            arm_falls.append(edge + closed)
        out_rises += list(edge + OWN * np.arange(7))
        edge += REF_PERIOD
    out_rises = [first - 2 * OWN, first - OWN] + out_rises
    refs = np.array(refs)
    end = out_rises[-1] + 0.6 * OWN if end is None else end
    time, osc, out, inj, arm = ring_waves(out_rises, end, [(refs, refs + REF_PERIOD / 2),
                                                           (np.array(arm_rises), np.array(arm_falls))])
    return time, inj, osc, out, arm


LOCKED = [(150 * PS, 120 * PS, 180 * PS), (130 * PS, 90 * PS, 150 * PS), (110 * PS, 100 * PS, 155 * PS),
          (160 * PS, 130 * PS, 165 * PS), (140 * PS, 110 * PS, 160 * PS)]


def test_window_margins_known_answer():
    time, *waves = injected_run(LOCKED)
    timing = window_margins(time, *waves, LEVEL)
    # The last three windows: opens 110, 160 and 140 ps, closes after 100, 130 and 110 ps.
    assert timing["open"] == pytest.approx(110 * PS, abs=1e-3 * PS)
    assert timing["close"] == pytest.approx(OSC_LAG - 130 * PS, abs=1e-3 * PS)
    assert timing["close"] == pytest.approx(400 * PS, abs=1e-3 * PS)
    assert timing["inj"] == pytest.approx(160 * PS, abs=1e-3 * PS)
    assert timing["osc"] == pytest.approx(MUX_OSC, abs=1e-3 * PS)
    # The largest delay is in the first window, outside the three.
    assert timing["ref_out_max"] == pytest.approx(180 * PS, abs=1e-3 * PS)


def test_window_margins_take_the_worst_in_either_order():
    swapped = LOCKED[:2] + [LOCKED[3], LOCKED[2], LOCKED[4]]
    timing = window_margins(*injected_run(swapped), LEVEL)
    assert (timing["open"], timing["close"]) == pytest.approx((110 * PS, OSC_LAG - 130 * PS), abs=1e-3 * PS)
    reversed_order = LOCKED[:2] + LOCKED[2:][::-1]
    timing = window_margins(*injected_run(reversed_order), LEVEL)
    assert (timing["open"], timing["close"]) == pytest.approx((110 * PS, OSC_LAG - 130 * PS), abs=1e-3 * PS)
    assert timing["inj"] == pytest.approx(160 * PS, abs=1e-3 * PS)


def test_window_margins_over_fewer_windows():
    timing = window_margins(*injected_run(LOCKED), LEVEL, count=2)
    assert timing["open"] == pytest.approx(140 * PS, abs=1e-3 * PS)
    assert timing["close"] == pytest.approx(OSC_LAG - 130 * PS, abs=1e-3 * PS)
    assert timing["inj"] == pytest.approx(162.5 * PS, abs=1e-3 * PS)


def test_late_close_gives_negative_margin():
    late = LOCKED[:4] + [(140 * PS, OSC_LAG + 60 * PS, 160 * PS)]
    timing = window_margins(*injected_run(late), LEVEL)
    assert timing["close"] == pytest.approx(-60 * PS, abs=1e-3 * PS)


def test_timed_out_window_before_the_last_ones_is_left_out():
    timing = window_margins(*injected_run([None] + LOCKED[1:]), LEVEL)
    assert timing["open"] == pytest.approx(110 * PS, abs=1e-3 * PS)
    assert timing["ref_out_max"] == pytest.approx(165 * PS, abs=1e-3 * PS)
    windows = ring.armed_windows(*injected_run([None] + LOCKED[1:]), LEVEL)
    assert len(windows) == 5 and np.isnan(windows[0][2]) and not np.isnan(windows[1][2])


def test_timed_out_window_among_the_last_fails():
    with pytest.raises(ValueError, match="timed out before the reference"):
        window_margins(*injected_run(LOCKED[:3] + [None] + LOCKED[4:]), LEVEL)


def test_window_without_its_osc_fall_is_left_out():
    # The run ends after the last ARM fall but before the OSC fall that follows it.
    time, *waves = injected_run(LOCKED + [(200 * PS, 100 * PS, 170 * PS)])
    last_fall = ring.armed_windows(time, *waves, LEVEL)[-1][1]
    end = last_fall + 0.1 * NS
    time, *waves = injected_run(LOCKED + [(200 * PS, 100 * PS, 170 * PS)], end=end)
    assert len(ring.armed_windows(time, *waves, LEVEL)) == 5
    assert window_margins(time, *waves, LEVEL)["open"] == pytest.approx(110 * PS, abs=1e-3 * PS)


def test_window_still_armed_at_the_end_is_left_out():
    time, *waves = injected_run(LOCKED + [(200 * PS, 100 * PS, 170 * PS)])
    end = ring.armed_windows(time, *waves, LEVEL)[-1][0] + 0.05 * NS
    time, *waves = injected_run(LOCKED + [(200 * PS, 100 * PS, 170 * PS)], end=end)
    assert window_margins(time, *waves, LEVEL)["open"] == pytest.approx(110 * PS, abs=1e-3 * PS)


def test_no_window_armed_fails():
    time, inj, osc, out, arm = injected_run(LOCKED)
    with pytest.raises(ValueError, match="no window armed"):
        window_margins(time, inj, osc, out, np.zeros_like(arm), LEVEL)


def test_swapped_or_inverted_window_waves_fail():
    time, inj, osc, out, arm = injected_run(LOCKED)
    # OSC and OUT swapped: an OUT rise comes far more than half a period after its OSC rise.
    with pytest.raises(ValueError):
        window_margins(time, inj, out, osc, arm, LEVEL)
    # Reference inverted: it rises outside every window, so each one seems to time out.
    with pytest.raises(ValueError, match="timed out"):
        window_margins(time, VDD - inj, osc, out, arm, LEVEL)
    # ARM inverted: each window lies between two reference edges.
    with pytest.raises(ValueError, match="timed out"):
        window_margins(time, inj, osc, out, VDD - arm, LEVEL)


def test_garbled_window_waves_fail():
    time, inj, osc, out, arm = injected_run(LOCKED)
    arm[len(arm) // 2] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        window_margins(time, inj, osc, out, arm, LEVEL)
    with pytest.raises(ValueError, match="two equal"):
        window_margins(time, inj[:-1], osc, out, np.zeros_like(arm), LEVEL)


def test_closed_by_keep_counts_windows_where_keep_comes_first():
    # Three windows: KEEP falls before SEL, after SEL, and before SEL again.
    arm_rises = np.array([2.0, 12.0, 22.0]) * NS
    sel_falls = arm_rises + np.array([0.40, 0.40, 0.45]) * NS
    keep_falls = arm_rises + np.array([0.35, 0.45, 0.30]) * NS
    arm_falls = np.minimum(sel_falls, keep_falls) + 0.05 * NS
    pwls = [ramps(arm_rises - 0.2 * NS, sel_falls), ramps(arm_rises, arm_falls),
            ramps(keep_falls + 0.3 * NS, keep_falls)]
    time = uneven_grid(30 * NS, [pwl[0] for pwl in pwls], 10)
    sel, arm, keep = (np.interp(time, *pwl) for pwl in pwls)
    assert ring.closed_by_keep(time, sel, arm, keep, LEVEL) == 2
    assert ring.closed_by_keep(time, sel, arm, np.full_like(time, VDD), LEVEL) == 0
    with pytest.raises(ValueError, match="two equal"):
        ring.closed_by_keep(time, sel, arm, keep[:-1], LEVEL)


# MISSING EDGES
def out_clock(periods, end_after=0.6 * OWN, seed=6):
    rises = 0.5 * NS + np.concatenate(([0.0], np.cumsum(periods)))
    time, _, out = ring_waves(rises, rises[-1] + end_after, [], seed)
    return time, out, rises


def test_missing_edges_counts_a_held_out():
    # The ring holds OUT for one extra period in the 12th and 20th cycles.
    periods = np.full(30, OWN)
    periods[[12, 20]] = 2 * OWN
    time, out, rises = out_clock(periods)
    assert ring.missing_edges(time, out, LEVEL, rises[5] + 0.1 * NS, 1.5 * OWN) == 2
    # Only the second hold lies after a start in the 15th cycle.
    assert ring.missing_edges(time, out, LEVEL, rises[15] + 0.1 * NS, 1.5 * OWN) == 1
    # Twice the limit passes both holds.
    assert ring.missing_edges(time, out, LEVEL, rises[5] + 0.1 * NS, 3 * OWN) == 0


def test_missing_edges_limit_is_tight():
    periods = np.full(20, OWN)
    periods[8] = 1.55 * OWN
    periods[14] = 1.45 * OWN
    time, out, rises = out_clock(periods)
    assert ring.missing_edges(time, out, LEVEL, rises[2], 1.5 * OWN) == 1


def test_missing_edges_counts_a_hold_across_the_first_reference():
    periods = np.full(20, OWN)
    periods[6] = 2.5 * OWN
    time, out, rises = out_clock(periods)
    assert ring.missing_edges(time, out, LEVEL, rises[6] + 0.5 * NS, 1.5 * OWN) == 1


def test_missing_edges_counts_out_held_to_the_end():
    time, out, rises = out_clock(np.full(20, OWN), end_after=2.0 * OWN)
    # OUT falls at its last rise plus half a period and stays low to the end of the run.
    assert ring.missing_edges(time, out, LEVEL, rises[3], 1.5 * OWN) == 1
    time, out, rises = out_clock(np.full(20, OWN), end_after=1.2 * OWN)
    assert ring.missing_edges(time, out, LEVEL, rises[3], 1.5 * OWN) == 0


@pytest.mark.parametrize("start, limit, message", [
    (0.1 * NS, 1.5 * OWN, "never rose before"),
    (-1 * NS, 1.5 * OWN, "outside the run"),
    (1e-6, 1.5 * OWN, "outside the run"),
    (5 * NS, 0.0, "outside the run"),
])
def test_missing_edges_rejects_start_or_limit(start, limit, message):
    time, out, _ = out_clock(np.full(10, OWN))
    with pytest.raises(ValueError, match=message):
        ring.missing_edges(time, out, LEVEL, start, limit)


def test_missing_edges_rejects_garbled_out():
    time, out, rises = out_clock(np.full(10, OWN))
    out[40] = np.inf
    with pytest.raises(ValueError, match="non-finite"):
        ring.missing_edges(time, out, LEVEL, rises[3], 1.5 * OWN)


# INJ HELD HIGH
BUFFER = 140 * PS


def free_waves(periods, windows_at=(8, 15), sel_close=100 * PS, inj_falls=(), seed=8):
    """Time, source, INJ, SEL, OSC, OUT and ARM of a run with INJ held high, and the OUT rises.

    SEL rises at the OUT fall before each OUT rise in windows_at and falls sel_close after it.
    The source steps high at 0.1 ns and INJ follows BUFFER later."""
    rises = 0.5 * NS + np.concatenate(([0.0], np.cumsum(periods)))
    replaced = rises[list(windows_at)]
    falls_before = rises[[k - 1 for k in windows_at]] + OUT_HALF
    step = np.array([0.1 * NS])
    inj_falls = np.asarray(inj_falls, dtype=float)
    time, osc, out, source, inj, sel = ring_waves(
        rises, rises[-1] + 0.6 * OWN,
        [(step, np.array([])), (np.concatenate((step + BUFFER, inj_falls + 0.3 * NS)), inj_falls),
         (falls_before, replaced + sel_close)], seed)
    return (time, source, inj, sel, osc, out, np.zeros_like(out)), rises


def test_free_run_known_answer():
    periods = np.array([1.7, 1.5, 1.45] + [1.4] * 15) * NS
    waves, rises = free_waves(periods)
    period, edges, delay = ring.free_run(*waves, LEVEL)
    assert period == pytest.approx(OWN, rel=1e-9)
    assert edges == pytest.approx(rises[[8, 15]] - MUX_OSC, abs=1e-3 * PS)
    assert delay == pytest.approx(BUFFER, abs=1e-3 * PS)


def test_free_run_takes_the_last_counter_period():
    # The ring still moves over its first counter period, then runs at 1.4 ns.
    periods = np.array([1.7, 1.6, 1.55, 1.5, 1.47, 1.45, 1.42, 1.41, 1.405] + [1.4] * 9) * NS
    waves, _ = free_waves(periods)
    period, _, _ = ring.free_run(*waves, LEVEL)
    assert period == pytest.approx(OWN, rel=1e-9)


def test_free_run_still_moving_fails():
    waves, _ = free_waves(OWN * 1.02 ** np.arange(18))
    with pytest.raises(ValueError, match="still moving"):
        ring.free_run(*waves, LEVEL)


def test_free_run_too_short_fails():
    waves, _ = free_waves(np.full(15, OWN))
    with pytest.raises(ValueError, match="only 16 OUT rises"):
        ring.free_run(*waves, LEVEL)


def test_free_run_fails_when_the_window_arms():
    waves, rises = free_waves(np.full(18, OWN))
    time = waves[0]
    arm = np.interp(time, *ramps(rises[[8]] - 0.3 * NS, rises[[8]] + 0.2 * NS))
    with pytest.raises(ValueError, match="armed with INJ held high"):
        ring.free_run(*waves[:-1], arm, LEVEL)


def test_free_run_fails_when_inj_falls():
    waves, _ = free_waves(np.full(18, OWN), inj_falls=[5 * NS])
    with pytest.raises(ValueError, match="rise once and stay high"):
        ring.free_run(*waves, LEVEL)


def test_window_passing_two_out_rises_fails():
    waves, _ = free_waves(np.full(18, OWN), sel_close=OWN + 100 * PS)
    with pytest.raises(ValueError, match="passes 2 OUT rises"):
        ring.free_run(*waves, LEVEL)


def test_own_edges_leave_out_an_open_window():
    waves, rises = free_waves(np.full(18, OWN), windows_at=(8, 18), sel_close=0.8 * OWN)
    time, _, _, sel, osc, out, _ = waves
    assert ring.own_edges(time, sel, osc, out, LEVEL) == pytest.approx([rises[8] - MUX_OSC], abs=1e-3 * PS)


def test_own_edges_swapped_osc_and_out_fail():
    waves, _ = free_waves(np.full(18, OWN))
    time, _, _, sel, osc, out, _ = waves
    with pytest.raises(ValueError):
        ring.own_edges(time, sel, out, osc, LEVEL)


# STEPS
def test_steps_short():
    time = np.linspace(0, 10 * NS, 501)  # 50 points a nanosecond
    assert not ring.steps_short(time, 0.0, 10 * NS, 1 * NS)
    assert ring.steps_short(time, 0.0, 10 * NS, 0.9 * NS)
    assert ring.steps_short(time[::2], 0.0, 10 * NS, 1 * NS)


# SWEEP RUNS
def sweep_file(folder, name, periods, steps_per_period, current=-1e-3, ictrl=1.0):
    """A wrdata file of one sweep run (time, v(OUT), i(Vring), v(ICTRL)) with even steps.

    The supply current and ICTRL carry a sine over one counter period of the last period.
    """
    rises = 0.5 * NS + np.concatenate(([0.0], np.cumsum(periods)))
    falls = rises + np.append(periods, periods[-1]) / 2
    pwl = ramps(rises, falls)
    end = falls[-1] + 0.1 * NS
    time = np.arange(0.0, end, np.min(periods) / steps_per_period)
    wobble = np.sin(2 * np.pi * time / (ring.SWEEP_DIVIDE * periods[-1]))
    columns = [time, np.interp(time, *pwl), current * (1 + 0.5 * wobble), ictrl + 0.1 * wobble]
    np.savetxt(folder / name, np.column_stack(columns), fmt="%.10e")


def test_sweep_runs_give_frequency_power_ictrl_and_repeats(tmp_path):
    sweep_file(tmp_path, "run00.txt", np.array([1.7] + [1.4] * 9) * NS, 60, ictrl=0.95)
    sweep_file(tmp_path, "run01.txt", np.array([2.1, 2.0, 2.0, 2.0]) * NS, 60)
    sweep_file(tmp_path, "run02.txt", np.array([1.0] * 10) * NS, 40, current=-2e-3)
    runs = [(4, 1.0, 1.2, None), (5, 1.0, 1.2, None), (6, 1.0, 1.2, None)]
    table, power, ictrl, repeat = ring.measure(tmp_path, runs, VDD)
    assert table == {4: pytest.approx(1 / (1.4 * NS), rel=1e-6)}
    # The sine spans exactly one counter period, so only the mean is left.
    assert power == {4: pytest.approx(VDD * 1e-3, rel=1e-4)}
    assert ictrl == {4: pytest.approx(0.95, abs=1e-4)}
    assert [run[:3] for run in repeat] == [(5, 0.9, 1.3), (6, 0.9, 1.3)]
    assert repeat[0][3] == pytest.approx(2.0 * NS, rel=1e-6)
    assert repeat[1][3] == pytest.approx(1.0 * NS, rel=1e-6)


def test_sweep_measures_one_counter_period_after_start_up(tmp_path):
    # Three start-up periods, then a pattern of four; the tenth period lies outside the window.
    pattern = [1.40, 1.44, 1.38, 1.42]
    sweep_file(tmp_path, "run00.txt", np.array([2.0, 1.6, 1.42] + pattern + [1.30, 1.40, 1.44]) * NS, 60)
    table, *_ = ring.measure(tmp_path, [(0, 1.0, 1.2, None)], VDD)
    assert table[0] == pytest.approx(4 / (sum(pattern) * NS), rel=1e-6)
    # One period later the window would take in the 1.30 ns period.
    assert table[0] != pytest.approx(4 / (5.54 * NS), rel=1e-3)


def test_repeated_run_measures_its_last_counter_period(tmp_path):
    # Settles only after eight periods: the first counter period after start-up still moves.
    periods = np.array([1.7, 1.6, 1.55, 1.5, 1.47, 1.45, 1.42, 1.41] + [1.4] * 22) * NS
    sweep_file(tmp_path, "run00.txt", periods, 60)
    table, _, _, repeat = ring.measure(tmp_path, [(3, 0.8, 1.0, None)], VDD)
    assert table == {} and [run[:3] for run in repeat] == [(3, 0.9, 3.0)]
    table, _, _, repeat = ring.measure(tmp_path, [(3, 0.9, 3.0, 1.4 * NS)], VDD)
    assert table == {3: pytest.approx(1 / (1.4 * NS), rel=1e-6)}
    assert repeat == []


@pytest.mark.parametrize("growth", [1.02, 0.98])
def test_still_moving_run_is_repeated_three_times_as_long(tmp_path, growth):
    sweep_file(tmp_path, "run00.txt", 1.4 * NS * growth ** np.arange(10), 60)
    table, _, _, repeat = ring.measure(tmp_path, [(9, 1.0, 1.2, None)], VDD)
    assert table == {}
    assert [run[:3] for run in repeat] == [(9, 0.9, 3.0)]
    assert repeat[0][3] == pytest.approx(1.4 * NS * growth ** 9, rel=1e-6)


def test_still_moving_after_the_long_run_fails(tmp_path):
    sweep_file(tmp_path, "run00.txt", 1.4 * NS * 1.02 ** np.arange(30), 60)
    with pytest.raises(ValueError, match="period still moving"):
        ring.measure(tmp_path, [(9, 0.9, 3.0, 1.4 * NS)], VDD)


def test_sweep_run_file_with_wrong_columns(tmp_path):
    np.savetxt(tmp_path / "run00.txt", np.zeros((5, 3)))
    with pytest.raises(ValueError, match="instead of time and 3 columns"):
        ring.measure(tmp_path, [(0, 1.0, 1.2, None)], VDD)


def test_sweep_run_file_garbled(tmp_path):
    (tmp_path / "run00.txt").write_text("0.0 0.0 -1e-3 1.0\n1e-12 0.1 x 1.0\n")
    with pytest.raises(ValueError):
        ring.measure(tmp_path, [(0, 1.0, 1.2, None)], VDD)


def test_sweep_run_file_missing(tmp_path):
    with pytest.raises(OSError, match="run00.txt"):
        ring.measure(tmp_path, [(0, 1.0, 1.2, None)], VDD)


# TUNING TABLE
def full_table():
    return {(band, code): (600 - 10 * band + code / 10.23) * 1e6 for band in ring.BANDS for code in ring.CODES}


def test_tuning_csv_format(tmp_path):
    ring.write_tuning(tmp_path / "tuning.csv", full_table())
    lines = (tmp_path / "tuning.csv").read_text().splitlines()
    assert lines[0] == "band,code,mhz"
    assert lines[1:4] == ["0,0,600.000", "0,1023,700.000", "1,0,590.000"]
    assert lines[-1] == "31,1023,390.000"
    assert len(lines) == 65


def test_tuning_csv_needs_every_band(tmp_path):
    table = full_table()
    del table[(17, 1023)]
    with pytest.raises(ValueError, match=r"\(17, 1023\)"):
        ring.write_tuning(tmp_path / "tuning.csv", table)
    assert not (tmp_path / "tuning.csv").exists()


# ENVIRONMENT AND BLOCKS
@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    for name, value in (("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_VDD", "1.71")):
        monkeypatch.setenv(name, str(value))
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("".join(f".subckt {name} A B\n.ends\n" for name in ring.BLOCKS))
    return tmp_path


def test_environment_reads_supply(signoff_env):
    folder, header, netlist, vdd = ring.environment()
    assert vdd == 1.71 and folder == signoff_env / "run" and netlist.name == "cells.spice"


@pytest.mark.parametrize("name", ["SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_environment_without_variable_fails(signoff_env, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(RuntimeError, match=name):
        ring.environment()


@pytest.mark.parametrize("value, message", [("1,8", "not a number"), ("18", "outside")])
def test_environment_with_garbled_supply_fails(signoff_env, monkeypatch, value, message):
    monkeypatch.setenv("SIGNOFF_VDD", value)
    with pytest.raises(RuntimeError, match=message):
        ring.environment()


def test_prepare_copies_netlist(signoff_env):
    ring.prepare(signoff_env / "runs", signoff_env / "header.spice", signoff_env / "cells.spice")
    assert "set num_threads=1" in (signoff_env / "runs" / ".spiceinit").read_text()


@pytest.mark.parametrize("block", ["dac", "dtc", "bias"])
def test_missing_block_fails(signoff_env, block):
    cells = signoff_env / "cells.spice"
    cells.write_text(cells.read_text().replace(f".subckt {block} ", f".subckt {block}_old "))
    with pytest.raises(RuntimeError, match=f"lacks {block}"):
        ring.prepare(signoff_env / "runs", signoff_env / "header.spice", cells)


def test_main_without_supply_fails_and_prints_cpu(signoff_env, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD")
    monkeypatch.setattr(sys, "argv", ["ring.py", "--tuning-only"])
    assert ring.main() == 1
    captured = capsys.readouterr()
    assert "SIGNOFF_VDD" in captured.err
    assert re.search(r"^cpu_s = [0-9.]+$", captured.out, re.MULTILINE)


# DECKS
def test_sweep_deck_uses_real_blocks():
    deck = ring.sweep_deck(1.71, 1023, [(0, 1.0, 2.5, None), (1, 1.0, 1.2, None)], "sweep1023_")
    assert re.search(r"^Xdac vdda 0 NBIAS( TIE_HIGH){10} ICTRL dac$", deck, re.MULTILINE)
    assert re.search(r"^Xbias vdda 0 NBIAS PBIAS bias$", deck, re.MULTILINE)
    assert re.search(r"^Xdtc vdda 0 NBIAS OSC .* PDDATA dtc$", deck, re.MULTILINE)
    assert not re.search(r"^[IC]dac|^Cdtc|^Idac", deck, re.MULTILINE | re.IGNORECASE)
    # N = 4 on N0 N1 N2, GATE high
    assert "RSTB TIE_LOW TIE_LOW TIE_HIGH TIE_HIGH SEL TC counter" in deck
    assert "alter Vb0 dc=1.71" in deck and "Vb0 b0_src 0 0.0" in deck
    assert deck.count("\ntran ") == 2


def test_window_deck_drives_band_and_reference():
    runs = [(1e-10, None, 2e-8), (9.4e-9, 9.8e-9, 1.1e-7)]
    deck = ring.window_deck(1.8, 5, 0, 2.7e-11, runs, "window0_")
    assert re.search(r"^Xdac vdda 0 NBIAS( TIE_LOW){10} ICTRL dac$", deck, re.MULTILINE)
    assert "Vb0 b0_src 0 1.8" in deck and "Vb1 b1_src 0 0.0" in deck and "Vb2 b2_src 0 1.8" in deck
    # N = 7 on N0 N1 N2, GATE low
    assert "RSTB TIE_HIGH TIE_HIGH TIE_HIGH TIE_LOW SEL TC counter" in deck
    assert "Xring vddr 0 INJ SEL" in deck and "Xdrv_inj inj_src 0 0 vddl vddl INJ sky130_fd_sc_hd__buf_2" in deck
    assert deck.count("\ntran 2.7e-11 ") == 2
    pulses = re.findall(r"^alter @Vinj\[pulse\] = \[ (.*) \]$", deck, re.MULTILINE)
    assert [[float(field) for field in pulse.split()] for pulse in pulses] == [
        pytest.approx([0, 1.8, 1e-10, ring.EDGE, ring.EDGE, 4e-8, 8e-8], rel=1e-12),
        pytest.approx([0, 1.8, 9.4e-9, ring.EDGE, ring.EDGE, 4.9e-9 - ring.EDGE, 9.8e-9], rel=1e-12)]
    assert "wrdata window0_01.txt v(inj_src) v(INJ) v(SEL) v(OSC) v(OUT) v(xring.xmux.arm)" in deck


def test_reference_pulse_puts_the_first_rise_at_delay():
    delay, period = 9.4 * NS, 9.8 * NS
    fields = [float(field) for field in ring.reference_pulse(1.71, delay, period, 100 * NS).split()]
    low, high, start, rise, fall, width, repeat = fields
    assert (low, high, start, repeat) == (0.0, 1.71, delay, period)
    assert rise + width + fall == pytest.approx(period / 2 + ring.EDGE, rel=1e-12)
    held = [float(field) for field in ring.reference_pulse(1.71, 0.1 * NS, None, 30 * NS).split()]
    assert held[2] == 0.1 * NS and held[5] > 30 * NS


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


# SETTINGS RUN ALONE
def test_settings_read_each_band(tmp_path, monkeypatch):
    decks = []

    def fake_ngspice(folder, runs, log):
        decks.extend(name for name, _ in runs)
        sweep_file(folder, "top_00.txt", np.array([1.6] + [1.3] * 9) * NS, 60, current=-2e-3, ictrl=0.9)
        sweep_file(folder, "top_01.txt", np.array([1.6] + [1.4] * 9) * NS, 60, current=-1e-3, ictrl=0.9)

    monkeypatch.setattr(ring, "ngspice_all", fake_ngspice)
    table, power, ictrl = ring.settings(tmp_path, VDD, open(tmp_path / "log", "w"), 1023,
                                        [(0, 1.0, 2.5, None), (1, 1.0, 1.1, None)], "top")
    assert decks == ["top.sp"]
    assert table == {0: pytest.approx(1 / (1.3 * NS), rel=1e-6), 1: pytest.approx(1 / (1.4 * NS), rel=1e-6)}
    assert power == {0: pytest.approx(VDD * 2e-3, rel=1e-4), 1: pytest.approx(VDD * 1e-3, rel=1e-4)}
    assert ictrl[0] == pytest.approx(0.9, abs=1e-4)


def test_settings_repeat_a_short_run_once(tmp_path, monkeypatch):
    def fake_ngspice(folder, runs, log):
        name = runs[0][0]
        if name == "bottom.sp":
            sweep_file(folder, "bottom_00.txt", np.array([5.2, 5.2, 5.2]) * NS, 60)
        else:
            assert name == "bottom_again.sp"
            assert "alter Vb4 dc=1.8" in runs[0][1] and "Xdac vdda 0 NBIAS TIE_LOW" in runs[0][1]
            sweep_file(folder, "bottom_again_00.txt", np.array([5.2] * 10) * NS, 60)

    monkeypatch.setattr(ring, "ngspice_all", fake_ngspice)
    table, _, _ = ring.settings(tmp_path, VDD, open(tmp_path / "log", "w"), 0, [(31, 1.0, 2.5, 2.5 * NS)], "bottom")
    assert table == {31: pytest.approx(1 / (5.2 * NS), rel=1e-6)}


def test_settings_fail_when_the_repeat_is_short_too(tmp_path, monkeypatch):
    def fake_ngspice(folder, runs, log):
        prefix = "top_" if runs[0][0] == "top.sp" else "top_again_"
        sweep_file(folder, f"{prefix}00.txt", np.array([2.6, 2.6, 2.6]) * NS, 60)

    monkeypatch.setattr(ring, "ngspice_all", fake_ngspice)
    with pytest.raises(ValueError, match=r"bands \[0\] at code 1023 still too short"):
        ring.settings(tmp_path, VDD, open(tmp_path / "log", "w"), 1023, [(0, 1.0, 2.5, None)], "top")


def test_settings_without_output_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "ngspice_all", lambda folder, runs, log: None)
    with pytest.raises(OSError, match="top_00.txt"):
        ring.settings(tmp_path, VDD, open(tmp_path / "log", "w"), 1023, [(0, 1.0, 2.5, None)], "top")


# WINDOW RUNS
def window_file(path, time, *waves):
    columns = [time] + list(waves)
    columns += [np.zeros_like(time)] * (8 - len(columns))
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def held(time, out, at):
    """OUT held low through the cycle of its rise nearest `at`."""
    rises = crossings(time, out, LEVEL)
    rise = rises[np.argmin(abs(rises - at))]
    out = out.copy()
    out[(time > rise - 0.1 * NS) & (time < rise + OUT_HALF + 0.1 * NS)] = 0.0
    return out


@pytest.fixture
def window_ngspice(monkeypatch):
    """A stand-in for the sessions that writes synthetic window runs and keeps every deck.

    The INJ-high run is free_waves at 1.4 ns. Each injected run is LOCKED when its reference
    period is seven own periods, else 11 windows of LOCKED with OUT held once at +5 %."""
    decks = {}

    def fake(folder, runs, log):
        for name, text in runs:
            decks[name] = text
            files = re.findall(r"^wrdata (\S+)", text, re.MULTILINE)
            pulses = re.findall(r"^alter @Vinj\[pulse\] = \[ (.*) \]$", text, re.MULTILINE)
            for file, pulse in zip(files, pulses):
                period = float(pulse.split()[6])
                if name == "own.sp":
                    waves, _ = free_waves(np.array([1.7, 1.5, 1.45] + [1.4] * 15) * NS)
                    window_file(folder / file, *waves)
                    continue
                time, inj, osc, out, arm = injected_run(LOCKED if abs(period - 7 * OWN) < 1 * PS else (LOCKED * 3)[:11])
                if period > 7.3 * OWN:
                    out = held(time, out, 40 * NS)
                window_file(folder / file, time, inj, inj, arm, osc, out, arm)
        return [""] * len(runs)

    monkeypatch.setattr(ring, "ngspice_all", fake)
    return decks


def test_window_runs_place_the_reference_and_count_missing_edges(tmp_path, window_ngspice):
    values = ring.window_runs(tmp_path, VDD, io.StringIO(), 3, 1023, 1 / (1.41 * NS))
    assert values["missing_edges"] == 1
    assert values["open_margin_ps"] == pytest.approx(110, abs=1e-3)
    assert values["close_margin_ps"] == pytest.approx((OSC_LAG - 130 * PS) / PS, abs=1e-3)
    assert values["mux_inj_ps"] == pytest.approx(160, abs=1e-3)
    assert values["mux_osc_ps"] == pytest.approx(MUX_OSC / PS, abs=1e-3)
    assert values["ref_out_max_ps"] == pytest.approx(180, abs=1e-3)

    # The first reference edge lands on the first own replaced edge once INJ's buffer has
    # delayed it, and every injected run has its own reference period.
    _, rises = free_waves(np.array([1.7, 1.5, 1.45] + [1.4] * 15) * NS)
    first = rises[8] - MUX_OSC
    assert sorted(error for session in ring.WINDOW_SESSIONS for error in session) == [-0.05, -0.02, 0.0, 0.02, 0.05]
    for index, session in enumerate(ring.WINDOW_SESSIONS):
        text = window_ngspice[f"window{index}.sp"]
        pulses = re.findall(r"^alter @Vinj\[pulse\] = \[ (.*) \]$", text, re.MULTILINE)
        assert [float(pulse.split()[2]) for pulse in pulses] == pytest.approx(
            [first - BUFFER - ring.EDGE / 2] * len(session), abs=1e-3 * PS)
        assert [float(pulse.split()[6]) for pulse in pulses] == pytest.approx(
            [7 * OWN * (1 + error) for error in session], rel=1e-9)
    step = float(re.search(r"^tran (\S+) ", window_ngspice["own.sp"], re.MULTILINE).group(1))
    assert step == pytest.approx(1.41 * NS / 52, rel=1e-12)
    assert all(f"\ntran {step!r} " in window_ngspice[f"window{index}.sp"] for index in (0, 1))


def test_window_runs_fail_without_an_armed_window(tmp_path, window_ngspice, monkeypatch):
    real = ring.load

    def unarmed(path, columns):
        data = real(path, columns)
        if path.name.startswith("window"):
            data[:, 6] = 0.0
        return data

    monkeypatch.setattr(ring, "load", unarmed)
    with pytest.raises(ValueError, match="no window armed"):
        ring.window_runs(tmp_path, VDD, io.StringIO(), 3, 1023, 1 / (1.41 * NS))


def test_window_runs_fail_on_a_short_injected_run(tmp_path, window_ngspice, monkeypatch):
    real = ring.load

    def cut(path, columns):
        data = real(path, columns)
        return data[data[:, 0] < 60 * NS] if path.name.startswith("window1") else data

    monkeypatch.setattr(ring, "load", cut)
    with pytest.raises(ValueError, match="reference edges, need 11"):
        ring.window_runs(tmp_path, VDD, io.StringIO(), 3, 1023, 1 / (1.41 * NS))


# BENCH RUNS
@pytest.mark.parametrize("band0, band1, chosen", [(800e6, 745e6, 1), (760e6, 700e6, 0)])
def test_top_only_runs_the_windows_at_the_band_nearer_735(signoff_env, monkeypatch, capsys, band0, band1, chosen):
    picked = []

    def fake_settings(folder, vdd, log, code, runs, name):
        assert (code, name, [run[0] for run in runs]) == (1023, "top", [0, 1])
        return {0: band0, 1: band1}, {}, {}

    def fake_windows(folder, vdd, log, band, code, f):
        picked.append((band, code, f))
        return {"missing_edges": 0, "open_margin_ps": 110.0, "close_margin_ps": 400.0, "mux_inj_ps": 160.0,
                "mux_osc_ps": 170.0, "ref_out_max_ps": 180.0}

    monkeypatch.setattr(ring, "settings", fake_settings)
    monkeypatch.setattr(ring, "window_runs", fake_windows)
    ring.run(*ring.environment(), top_only=True)
    assert picked == [(chosen, 1023, (band0, band1)[chosen])]
    out = capsys.readouterr().out
    assert f"fmax_mhz = {band0 / 1e6:.2f}\n" in out
    for line in ("missing_edges = 0", "open_margin_ps = 110.0", "close_margin_ps = 400.0", "mux_inj_ps = 160.0",
                 "mux_osc_ps = 170.0", "ref_out_max_ps = 180.0"):
        assert line in out.splitlines()


def test_bottom_only_runs_band_31_at_code_0_alone(signoff_env, monkeypatch, capsys):
    decks = []

    def fake_ngspice(folder, runs, log):
        decks.extend(text for _, text in runs)
        sweep_file(folder, "bottom_00.txt", np.array([6.0] + [5.0] * 9) * NS, 60)

    monkeypatch.setattr(ring, "ngspice_all", fake_ngspice)
    monkeypatch.setattr(ring, "window_runs", lambda *args: pytest.fail("no window runs in --bottom-only"))
    ring.run(*ring.environment(), bottom_only=True)
    assert capsys.readouterr().out == "fmin_mhz = 200.00\n"
    assert len(decks) == 1 and decks[0].count("\ntran ") == 1
    assert all(f"alter Vb{bit} dc=1.71" in decks[0] for bit in range(5))
    assert re.search(r"^Xdac vdda 0 NBIAS( TIE_LOW){10} ICTRL dac$", decks[0], re.MULTILINE)


def test_only_options_exclude_each_other(signoff_env, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["ring.py", "--top-only", "--bottom-only"])
    with pytest.raises(SystemExit):
        ring.main()
