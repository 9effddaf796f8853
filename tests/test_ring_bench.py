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


# WINDOW RUNS
LEAD = 370 * PS  # SEL rise before the ring's own edge
ARM_DELAY = 150 * PS  # ARM rise after SEL, or after INJ falls when it was high
CLOSE = 100 * PS  # SEL fall after the replaced OUT rise
BUFFER = 100 * PS  # INJ after its source
FIRST_OWN = 9.6 * NS
NDIV = ring.NDIV
ALIGNED = NDIV * OUT_PERIOD


def latch_ring(rises, falls, end, owns=(OUT_PERIOD,), arm_delays=(ARM_DELAY,), seed=5):
    """Time, INJ, SEL, OSC, OUT and ARM of a ring at N = 7 behind the arm latch, from reset.

    The reference rises at `rises` and falls at `falls`. Window k opens LEAD before its own edge
    (the OSC rise) and arms arm_delays[k] later, or that long after INJ falls when INJ is high;
    OUT rises MUX after the first reference edge once armed, and the ring then runs six free
    periods of owns[k + 1]. The start runs at owns[0]. The last entry of a list stands for the rest.
    """
    def pick(values, index):
        return values[min(index, len(values) - 1)]

    rises, falls = np.asarray(rises), np.asarray(falls)
    out_rises = list(FIRST_OWN + MUX - owns[0] * np.arange(6, 0, -1))
    cycles = [owns[0]] * 6
    windows, arms = [], []
    own, index = FIRST_OWN, 0
    while own < end:
        opened = own - LEAD
        armed = opened + pick(arm_delays, index)
        while True:
            high = (rises < armed) & (falls > opened)
            if not np.any(high):
                break
            opened = falls[high][-1]
            armed = opened + pick(arm_delays, index)
        after = rises[rises > armed]
        if after.size == 0:
            windows.append((own - LEAD, end + NS))
            arms.append((armed, end + NS))
            break
        replaced = after[0] + MUX
        windows.append((own - LEAD, replaced + CLOSE))
        arms.append((armed, replaced + CLOSE + 50 * PS))
        period = pick(owns, index + 1)
        out_rises += list(replaced + period * np.arange(NDIV))
        cycles += [period] * NDIV
        own = replaced + NDIV * period - MUX
        index += 1
    out_rises, cycles = np.array(out_rises), np.array(cycles)
    cycles = cycles[out_rises < end]
    out_rises = out_rises[out_rises < end]
    osc_rises, osc_falls = out_rises + cycles - MUX, out_rises + OSC_LAG
    pwls = [ramps(rises, falls), ramps(*np.array(windows).T), ramps(osc_rises, osc_falls),
            ramps(out_rises, out_rises + OUT_PERIOD / 2), ramps(*np.array(arms).T)]
    time = uneven_grid(end, [pwl[0] for pwl in pwls], seed)
    return (time, *(np.interp(time, *pwl) for pwl in pwls))


def reference(first, period, count, high=3 * OUT_PERIOD):
    rises = first + period * np.arange(count)
    return rises, rises + high


def select_run(owns=(OUT_PERIOD,) * 3, end=38 * NS):
    """As the select-window run: the reference is high as the first window opens, so that the
    first window holds OUT to the next edge at 14.3 ns, and then comes 55 ps and 0 ps after the
    own edges of the next two windows."""
    rises = [4.8 * NS, 14.3 * NS]
    rises.append(rises[-1] + NDIV * owns[1] + 55 * PS)
    rises.append(rises[-1] + NDIV * owns[2] - 55 * PS)
    rises = np.array(rises)
    return latch_ring(rises, rises + 4.75 * NS, end, owns), rises[0] - BUFFER


def test_aligned_reference_known_answer():
    (time, inj, sel, osc, out, arm), source = select_run()
    first, period, buffer = ring.aligned_reference(time, inj, sel, osc, out, LEVEL, source)
    assert first == pytest.approx(FIRST_OWN, abs=1e-3 * PS)
    assert period == pytest.approx(ALIGNED, abs=1e-3 * PS)
    assert buffer == pytest.approx(BUFFER, abs=1e-3 * PS)
    # The first window held OUT for a reference edge, 3.4 periods after its own edge.
    assert crossings(time, out, LEVEL)[6] - FIRST_OWN > 3 * OUT_PERIOD


@pytest.mark.parametrize("owns", [(1.4 * NS, 1.45 * NS, 1.38 * NS), (1.4 * NS, 1.38 * NS, 1.45 * NS)])
def test_aligned_period_comes_from_the_last_two_windows(owns):
    (time, inj, sel, osc, out, arm), source = select_run(owns)
    assert len(ring.select_windows(time, sel, LEVEL)) == 3
    _, period, _ = ring.aligned_reference(time, inj, sel, osc, out, LEVEL, source)
    assert period == pytest.approx(NDIV * owns[2], abs=1e-3 * PS)


def test_aligned_reference_swapped_or_inverted_waves_fail():
    (time, inj, sel, osc, out, arm), source = select_run()
    with pytest.raises(ValueError, match="no reference edge"):
        ring.aligned_reference(time, inj, sel, out, osc, LEVEL, source)
    with pytest.raises(ValueError):
        ring.aligned_reference(time, VDD - inj, sel, osc, out, LEVEL, source)
    with pytest.raises(ValueError, match="OUT rises, not one"):
        ring.aligned_reference(time, inj, VDD - sel, osc, out, LEVEL, source)


def test_aligned_reference_needs_two_windows_and_seven_periods():
    (time, inj, sel, osc, out, arm), source = select_run(end=24.3 * NS)
    with pytest.raises(ValueError, match="1 complete select windows, need two"):
        ring.aligned_reference(time, inj, sel, osc, out, LEVEL, source)
    (time, inj, sel, osc, out, arm), source = select_run()
    # OUT held through the third free period between the last two windows.
    windows = ring.select_windows(time, sel, LEVEL)
    rises = crossings(time, out, LEVEL)
    held = rises[(rises > windows[-2][1]) & (rises < windows[-1][0])][2]
    fewer = out.copy()
    fewer[(time > held - 0.1 * NS) & (time < held + OUT_PERIOD / 2 + 0.1 * NS)] = 0.0
    with pytest.raises(ValueError, match="5 OUT rises between the last two windows, not 6"):
        ring.aligned_reference(time, inj, sel, osc, fewer, LEVEL, source)


@pytest.mark.parametrize("buffer", [-50 * PS, 0.0, 0.8 * NS])
def test_aligned_reference_rejects_a_buffer_out_of_range(buffer):
    # INJ rising before its source, with it, or over half a ring period (0.7 ns) after it.
    (time, inj, sel, osc, out, arm), source = select_run()
    with pytest.raises(ValueError, match="after its source"):
        ring.aligned_reference(time, inj, sel, osc, out, LEVEL, source + BUFFER - buffer)


def test_aligned_reference_garbled_waves_fail():
    (time, inj, sel, osc, out, arm), source = select_run()
    osc[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        ring.aligned_reference(time, inj, sel, osc, out, LEVEL, source)
    with pytest.raises(ValueError, match="two equal"):
        ring.aligned_reference(time, inj[:-1], sel, osc, out, LEVEL, source)


def aligned_run(error, end_cycles=4, arm_delays=(ARM_DELAY,), seed=5):
    """A window run that starts on the own edge with the reference (1 + error) * ALIGNED."""
    period = (1 + error) * ALIGNED
    rises, falls = reference(FIRST_OWN, period, end_cycles + 1)
    end = FIRST_OWN + end_cycles * period + (ring.HELD_PERIODS + 0.2) * OUT_PERIOD
    return latch_ring(rises, falls, end, arm_delays=arm_delays, seed=seed)


def test_missing_edges_of_early_and_late_references():
    # 5 % early: every other window opens with REF high and holds OUT to the next edge, 7.3
    # periods; 5 % late holds each replaced edge 0.35 periods.
    time, inj, sel, osc, out, arm = aligned_run(-0.05)
    assert ring.missing_edges(time, out, LEVEL, FIRST_OWN, OUT_PERIOD) == (2, pytest.approx(7.3, abs=1e-6))
    time, inj, sel, osc, out, arm = aligned_run(0.05)
    assert ring.missing_edges(time, out, LEVEL, FIRST_OWN, OUT_PERIOD) == (0, pytest.approx(1.35, abs=1e-6))
    time, inj, sel, osc, out, arm = aligned_run(-0.02)
    assert ring.missing_edges(time, out, LEVEL, FIRST_OWN, OUT_PERIOD) == (0, pytest.approx(1.0, abs=1e-6))
    # Twice the ring period halves the longest period, which is still a missing edge at 5 % early.
    time, inj, sel, osc, out, arm = aligned_run(-0.05)
    assert ring.missing_edges(time, out, LEVEL, FIRST_OWN, 2 * OUT_PERIOD) == (2, pytest.approx(3.65, abs=1e-6))
    time, inj, sel, osc, out, arm = aligned_run(0.05)
    assert ring.missing_edges(time, out, LEVEL, FIRST_OWN, 2 * OUT_PERIOD) == (0, pytest.approx(0.675, abs=1e-6))


def out_clock(periods, end_after=0.6 * OUT_PERIOD, seed=6):
    rises = 0.5 * NS + np.concatenate(([0.0], np.cumsum(periods)))
    pwl = ramps(rises, rises + OUT_PERIOD / 2)
    time = uneven_grid(rises[-1] + end_after, [pwl[0]], seed)
    return time, np.interp(time, *pwl), rises


@pytest.mark.parametrize("longer, shorter", [(3.0, 2.0), (2.0, 3.0)])
def test_missing_edges_count_and_longest_in_either_order(longer, shorter):
    periods = np.full(30, OUT_PERIOD)
    periods[[12, 20]] = np.array([longer, shorter]) * OUT_PERIOD
    time, out, rises = out_clock(periods)
    assert ring.missing_edges(time, out, LEVEL, rises[5] + 0.1 * NS, OUT_PERIOD) == (2, pytest.approx(3.0))
    # Only the second hold lies after a start in the 15th cycle.
    assert ring.missing_edges(time, out, LEVEL, rises[15] + 0.1 * NS, OUT_PERIOD) == (1, pytest.approx(shorter))


def test_missing_edges_limit_is_tight():
    periods = np.full(20, OUT_PERIOD)
    periods[8] = 1.55 * OUT_PERIOD
    periods[14] = 1.45 * OUT_PERIOD
    time, out, rises = out_clock(periods)
    assert ring.missing_edges(time, out, LEVEL, rises[2], OUT_PERIOD) == (1, pytest.approx(1.55))


def test_missing_edges_count_a_hold_across_the_first_reference():
    periods = np.full(20, OUT_PERIOD)
    periods[6] = 2.5 * OUT_PERIOD
    time, out, rises = out_clock(periods)
    assert ring.missing_edges(time, out, LEVEL, rises[6] + 0.5 * NS, OUT_PERIOD) == (1, pytest.approx(2.5))


def test_missing_edges_count_out_held_to_the_end():
    time, out, rises = out_clock(np.full(20, OUT_PERIOD), end_after=2.0 * OUT_PERIOD)
    assert ring.missing_edges(time, out, LEVEL, rises[3], OUT_PERIOD) == (1, pytest.approx(2.0))
    time, out, rises = out_clock(np.full(20, OUT_PERIOD), end_after=1.2 * OUT_PERIOD)
    assert ring.missing_edges(time, out, LEVEL, rises[3], OUT_PERIOD) == (0, pytest.approx(1.2))


@pytest.mark.parametrize("start, period, message", [
    (0.1 * NS, OUT_PERIOD, "never rose before"),
    (-1 * NS, OUT_PERIOD, "outside the run"),
    (1e-6, OUT_PERIOD, "outside the run"),
    (5 * NS, 0.0, "outside the run"),
    (5 * NS, -OUT_PERIOD, "outside the run"),
])
def test_missing_edges_reject_start_or_period(start, period, message):
    time, out, _ = out_clock(np.full(10, OUT_PERIOD))
    with pytest.raises(ValueError, match=message):
        ring.missing_edges(time, out, LEVEL, start, period)


def test_missing_edges_reject_garbled_out():
    time, out, rises = out_clock(np.full(10, OUT_PERIOD))
    out[40] = np.inf
    with pytest.raises(ValueError, match="non-finite"):
        ring.missing_edges(time, out, LEVEL, rises[3], OUT_PERIOD)


def margins(rows):
    return (rows[:, 2] - rows[:, 1]) / PS


def test_arm_margins_known_answer():
    time, inj, sel, osc, out, arm = aligned_run(0.0, arm_delays=(150 * PS, 190 * PS, 120 * PS, 160 * PS, 140 * PS))
    rows = ring.arm_margins(time, inj, sel, arm, LEVEL)
    assert margins(rows) == pytest.approx([220, 180, 250, 210, 230], abs=1e-3)
    assert (rows[:, 1] - rows[:, 0]) / PS == pytest.approx([150, 190, 120, 160, 140], abs=1e-3)
    # The reference edge lands on the own edge, LEAD after SEL rises.
    assert (rows[:, 2] - rows[:, 0]) / PS == pytest.approx([370] * 5, abs=1e-3)


@pytest.mark.parametrize("delays, least", [((150 * PS, 150 * PS, 150 * PS, 150 * PS, 330 * PS), 40),
                                           ((330 * PS, 150 * PS, 150 * PS, 150 * PS, 150 * PS), 40),
                                           ((150 * PS, 300 * PS, 150 * PS, 250 * PS, 150 * PS), 70)])
def test_arm_margins_least_in_any_order(delays, least):
    time, inj, sel, osc, out, arm = aligned_run(0.0, arm_delays=delays)
    rows = ring.arm_margins(time, inj, sel, arm, LEVEL)
    assert np.min(margins(rows)) == pytest.approx(least, abs=1e-3)


def test_arm_margin_is_negative_when_the_reference_comes_first():
    # ARM rises 30 ps after the reference edge in the second window and 40 ps before it in the
    # first; the latch then holds OUT, which this measurement does not look at.
    sel_rises = np.array([2.0, 12.0]) * NS
    refs = sel_rises + 370 * PS
    pwls = [ramps(refs, refs + 4 * NS), ramps(sel_rises, refs + 300 * PS),
            ramps(refs + np.array([-40, 30]) * PS, refs + 350 * PS)]
    time = uneven_grid(20 * NS, [pwl[0] for pwl in pwls], 7)
    inj, sel, arm = (np.interp(time, *pwl) for pwl in pwls)
    assert margins(ring.arm_margins(time, inj, sel, arm, LEVEL)) == pytest.approx([40, -30], abs=1e-3)


@pytest.mark.parametrize("arm_rises, arm_falls, margin", [
    ((50, 200), (100, 650), 170),  # a glitch, then high from 200 ps
    ((50, 400), (100, 650), -30),  # low at the reference edge, back 30 ps after it
    ((400, 480), (440, 650), -30),  # first up 30 ps after the reference edge, then a glitch
    ((50,), (300,), None),  # high only before the reference edge
])
def test_arm_margin_takes_the_rise_that_holds_at_the_reference(arm_rises, arm_falls, margin):
    # ARM's edges in ps after SEL rises, and the reference 370 ps after SEL, in two windows.
    sel_rises = np.array([2.0, 12.0]) * NS
    refs = sel_rises + 370 * PS
    rises = np.ravel(sel_rises[:, None] + np.array(arm_rises) * PS)
    falls = np.ravel(sel_rises[:, None] + np.array(arm_falls) * PS)
    pwls = [ramps(refs, refs + 4 * NS), ramps(sel_rises, refs + 500 * PS), ramps(rises, falls)]
    time = uneven_grid(20 * NS, [pwl[0] for pwl in pwls], 7)
    inj, sel, arm = (np.interp(time, *pwl) for pwl in pwls)
    if margin is None:
        with pytest.raises(ValueError, match="ARM did not rise in the window at 2.000 ns"):
            ring.arm_margins(time, inj, sel, arm, LEVEL)
    else:
        assert margins(ring.arm_margins(time, inj, sel, arm, LEVEL)) == pytest.approx([margin] * 2, abs=1e-3)


def test_arm_margin_of_a_latch_that_arms_after_the_reference_has_fallen():
    # ARM would rise 400 ps after SEL in the third window, 30 ps after the reference edge, so
    # the latch waits for REF to fall and arms 400 ps after that.
    time, inj, sel, osc, out, arm = aligned_run(0.0, arm_delays=(150 * PS, 150 * PS, 400 * PS, 150 * PS))
    rows = ring.arm_margins(time, inj, sel, arm, LEVEL)
    assert margins(rows) == pytest.approx([220, 220, -(3 * OUT_PERIOD + 400 * PS) / PS, 220], abs=1e-3)


def test_arm_margin_of_a_window_opening_with_the_reference_high():
    # 5 % early, the second window opens 120 ps after REF rose and arms 150 ps after REF falls.
    time, inj, sel, osc, out, arm = aligned_run(-0.05)
    rows = ring.arm_margins(time, inj, sel, arm, LEVEL)
    assert len(rows) == 3
    assert margins(rows) == pytest.approx([220, -(3 * OUT_PERIOD + ARM_DELAY) / PS, -(3 * OUT_PERIOD + ARM_DELAY) / PS],
                                          abs=1e-3)


def test_arm_margin_of_a_late_reference():
    time, inj, sel, osc, out, arm = aligned_run(0.05)
    assert margins(ring.arm_margins(time, inj, sel, arm, LEVEL)) == pytest.approx(
        [220] + [220 + 0.35 * OUT_PERIOD / PS] * 4, abs=1e-3)


def test_arm_margins_leave_out_a_window_still_open():
    time, inj, sel, osc, out, arm = aligned_run(0.0)
    end = ring.select_windows(time, sel, LEVEL)[-1][0] + 0.2 * NS
    keep = time <= end
    rows = ring.arm_margins(time[keep], inj[keep], sel[keep], arm[keep], LEVEL)
    assert len(rows) == 4


def test_arm_margins_fail_on_missing_or_swapped_arm():
    time, inj, sel, osc, out, arm = aligned_run(0.0)
    with pytest.raises(ValueError, match="ARM did not rise in the window at 9.230 ns"):
        ring.arm_margins(time, inj, sel, np.zeros_like(arm), LEVEL)
    with pytest.raises(ValueError, match="ARM did not rise"):
        ring.arm_margins(time, inj, sel, VDD - arm, LEVEL)
    # SEL inverted: each window lies between two select windows, where ARM never rises.
    with pytest.raises(ValueError, match="ARM did not rise"):
        ring.arm_margins(time, inj, VDD - sel, arm, LEVEL)
    with pytest.raises(ValueError, match="no reference edge"):
        ring.arm_margins(time, np.zeros_like(inj), sel, arm, LEVEL)
    with pytest.raises(ValueError, match="no complete select window"):
        ring.arm_margins(time, inj, np.zeros_like(sel), arm, LEVEL)


def test_arm_margins_garbled_waves_fail():
    time, inj, sel, osc, out, arm = aligned_run(0.0)
    arm[len(arm) // 2] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        ring.arm_margins(time, inj, sel, arm, LEVEL)
    with pytest.raises(ValueError, match="two equal"):
        ring.arm_margins(time, inj, sel[:-1], np.zeros_like(arm), LEVEL)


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
    deck = ring.window_deck(1.8, 5, 0, 735e6)
    assert re.search(r"^Xdac vdda 0 NBIAS( TIE_LOW){10} ICTRL dac$", deck, re.MULTILINE)
    assert "Vb0 b0_src 0 1.8" in deck and "Vb1 b1_src 0 0.0" in deck and "Vb2 b2_src 0 1.8" in deck
    assert "RSTB TIE_HIGH TIE_HIGH TIE_HIGH TIE_LOW SEL TC counter" in deck
    assert "Xring vddr 0 INJ SEL" in deck


def test_window_runs_deck_alters_the_reference_for_each_run():
    runs = [(9.5e-9, 9.8e-9, 50e-9), (9.5e-9, 9.31e-9, 48e-9)]
    deck = ring.window_runs_deck(1.8, 3, 0, 2.6e-11, runs, "windows0_")
    select = ring.window_deck(1.8, 3, 0, 735e6)
    # The runs follow the select-window run up to their first reference edge.
    assert deck.splitlines()[3] == select.splitlines()[3] == ".options method=trap klu"
    assert "RSTB TIE_HIGH TIE_HIGH TIE_HIGH TIE_LOW SEL TC counter" in deck and "Xring vddr 0 INJ SEL" in deck
    pulses = [[float(field) for field in pulse.split()]
              for pulse in re.findall(r"^alter @Vinj\[pulse\] = \[ (.*) \]$", deck, re.MULTILINE)]
    assert pulses == [pytest.approx([0, 1.8, 9.5e-9, 80e-12, 80e-12, 4.82e-9, 9.8e-9], rel=1e-12),
                      pytest.approx([0, 1.8, 9.5e-9, 80e-12, 80e-12, 4.575e-9, 9.31e-9], rel=1e-12)]
    assert re.findall(r"^tran (.*)$", deck, re.MULTILINE) == ["2.6e-11 5e-08 0 2.6e-11", "2.6e-11 4.8e-08 0 2.6e-11"]
    assert re.findall(r"^wrdata (\S+) (.*)$", deck, re.MULTILINE) == [
        ("windows0_00.txt", ring.WINDOW_RUN_NODES), ("windows0_01.txt", ring.WINDOW_RUN_NODES)]
    assert "v(xring.xmux.arm)" in ring.WINDOW_RUN_NODES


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


# FASTEST SETTING
def test_fastest_setting_reads_band_0(tmp_path, monkeypatch):
    decks = []

    def fake_ngspice(folder, runs, log):
        decks.extend(name for name, _ in runs)
        sweep_file(folder, "top_00.txt", np.array([1.6] + [1.3] * 9) * NS, 60, current=-2e-3, ictrl=0.9)

    monkeypatch.setattr(ring, "ngspice_all", fake_ngspice)
    f, watts, volts = ring.fastest_setting(tmp_path, VDD, open(tmp_path / "log", "w"))
    assert decks == ["top.sp"]
    assert f == pytest.approx(1 / (1.3 * NS), rel=1e-6)
    assert watts == pytest.approx(VDD * 2e-3, rel=1e-4) and volts == pytest.approx(0.9, abs=1e-4)


def test_fastest_setting_repeats_a_short_run_once(tmp_path, monkeypatch):
    def fake_ngspice(folder, runs, log):
        name = runs[0][0]
        if name == "top.sp":
            sweep_file(folder, "top_00.txt", np.array([2.6, 2.6, 2.6]) * NS, 60)
        else:
            assert name == "top_again.sp"
            sweep_file(folder, "top_again_00.txt", np.array([2.6] * 10) * NS, 60)

    monkeypatch.setattr(ring, "ngspice_all", fake_ngspice)
    f, _, _ = ring.fastest_setting(tmp_path, VDD, open(tmp_path / "log", "w"))
    assert f == pytest.approx(1 / (2.6 * NS), rel=1e-6)


def test_fastest_setting_fails_when_the_repeat_is_short_too(tmp_path, monkeypatch):
    def fake_ngspice(folder, runs, log):
        prefix = "top_" if runs[0][0] == "top.sp" else "top_again_"
        sweep_file(folder, f"{prefix}00.txt", np.array([2.6, 2.6, 2.6]) * NS, 60)

    monkeypatch.setattr(ring, "ngspice_all", fake_ngspice)
    with pytest.raises(ValueError, match="still too short"):
        ring.fastest_setting(tmp_path, VDD, open(tmp_path / "log", "w"))


def test_fastest_setting_without_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "ngspice_all", lambda folder, runs, log: None)
    with pytest.raises(OSError, match="top_00.txt"):
        ring.fastest_setting(tmp_path, VDD, open(tmp_path / "log", "w"))


# WINDOW RUN SESSIONS
# ARM delays by reference period: the aligned run's differ from window to window, and the
# second window of the run 2 % early arms 16 ps after its reference edge.
DELAYS = {1.0: (150 * PS, 190 * PS, 120 * PS, 160 * PS, 140 * PS), 0.98: (150 * PS, 190 * PS, 150 * PS)}


@pytest.fixture
def window_sessions(monkeypatch):
    """A stand-in for the sessions that writes each window run from latch_ring and keeps every
    deck. INJ crosses BUFFER after its source's mid-point, and the ring's own edge is FIRST_OWN."""
    decks = {}

    def fake(folder, runs, log):
        for name, text in runs:
            decks[name] = text
            files = re.findall(r"^wrdata (\S+) ", text, re.MULTILINE)
            pulses = re.findall(r"^alter @Vinj\[pulse\] = \[ (.*) \]$", text, re.MULTILINE)
            stops = re.findall(r"^tran \S+ (\S+) ", text, re.MULTILINE)
            for file, pulse, stop in zip(files, pulses, stops):
                fields = [float(field) for field in pulse.split()]
                first, period, end = fields[2] + ring.EDGE / 2 + BUFFER, fields[6], float(stop)
                rises = first + period * np.arange(int((end - first) / period) + 1)
                delays = DELAYS.get(round(period / ALIGNED, 2), (ARM_DELAY,))
                waves = latch_ring(rises, rises + period / 2, end, arm_delays=delays)
                np.savetxt(folder / file, np.column_stack(waves), fmt="%.12e")
        return [""] * len(runs)

    monkeypatch.setattr(ring, "ngspice_all", fake)
    return decks


def test_window_runs_count_missing_edges_and_time_the_aligned_run(tmp_path, window_sessions):
    log = io.StringIO()
    missing, longest, margin = ring.window_runs(tmp_path, VDD, log, 3, 0, 2.6e-11, (FIRST_OWN, ALIGNED, BUFFER))
    # The run 5 % early loses two edges, one in an OUT period of 7.3 ring periods and one held
    # to the end, and the run 2 % early one, 13.72 - 6 ring periods; the aligned run's reference
    # edges come 220, 180, 250 and 210 ps after ARM.
    assert (missing, longest, margin) == (3, pytest.approx(7.72, abs=1e-6), pytest.approx(180, abs=1e-3))
    assert "first reference edge +0.0 ps from the own edge" in log.getvalue()

    # Every run puts its first reference edge on the own edge through INJ's buffer, with its own period.
    assert sorted(error for session in ring.WINDOW_SESSIONS for error in session) == [-0.05, -0.02, 0.0, 0.02, 0.05]
    for index, session in enumerate(ring.WINDOW_SESSIONS):
        text = window_sessions[f"windows{index}.sp"]
        pulses = [[float(field) for field in pulse.split()]
                  for pulse in re.findall(r"^alter @Vinj\[pulse\] = \[ (.*) \]$", text, re.MULTILINE)]
        assert [pulse[2] for pulse in pulses] == pytest.approx([FIRST_OWN - BUFFER - ring.EDGE / 2] * len(session),
                                                               abs=1e-3 * PS)
        assert [pulse[6] for pulse in pulses] == pytest.approx([ALIGNED * (1 + error) for error in session], rel=1e-12)
        stops = [float(stop) for stop in re.findall(r"^tran 2.6e-11 (\S+) 0 2.6e-11$", text, re.MULTILINE)]
        cycles = ring.WINDOW_RUN_CYCLES
        assert stops == pytest.approx([FIRST_OWN + cycles * ALIGNED * (1 + error) + 1.7 * OUT_PERIOD
                                       for error in session], rel=1e-12)


def test_window_runs_fail_when_the_first_reference_misses_the_own_edge(tmp_path, window_sessions):
    with pytest.raises(ValueError, match=r"lies \+50.0 ps from the ring's own edge"):
        ring.window_runs(tmp_path, VDD, io.StringIO(), 3, 0, 2.6e-11, (FIRST_OWN + 50 * PS, ALIGNED, BUFFER))


def test_window_runs_fail_on_a_short_run(tmp_path, window_sessions, monkeypatch):
    real = ring.load

    def cut(path, columns):
        data = real(path, columns)
        return data[data[:, 0] < 35 * NS] if path.name == "windows1_01.txt" else data

    assert ring.WINDOW_RUN_CYCLES == 3
    monkeypatch.setattr(ring, "load", cut)
    with pytest.raises(ValueError, match=r"the run at \+2 % has 3 reference edges, need 4"):
        ring.window_runs(tmp_path, VDD, io.StringIO(), 3, 0, 2.6e-11, (FIRST_OWN, ALIGNED, BUFFER))


def test_window_runs_fail_on_a_missing_or_garbled_file(tmp_path, window_sessions, monkeypatch):
    real = ring.ngspice_all

    def lose(folder, runs, log):
        real(folder, runs, log)
        (folder / "windows0_02.txt").unlink(missing_ok=True)

    monkeypatch.setattr(ring, "ngspice_all", lose)
    with pytest.raises(OSError, match="windows0_02.txt"):
        ring.window_runs(tmp_path, VDD, io.StringIO(), 3, 0, 2.6e-11, (FIRST_OWN, ALIGNED, BUFFER))

    def garble(folder, runs, log):
        real(folder, runs, log)
        (folder / "windows1_00.txt").write_text("0.0 0.0 0.0 0.0 0.0 0.0\n1e-12 0.1 x 0 0 0\n")

    monkeypatch.setattr(ring, "ngspice_all", garble)
    with pytest.raises(ValueError):
        ring.window_runs(tmp_path, VDD, io.StringIO(), 3, 0, 2.6e-11, (FIRST_OWN, ALIGNED, BUFFER))


def test_single_setting_deck_takes_its_operating_point_by_source_stepping():
    plain = ring.sweep_deck(1.71, 1023, [(0, 1.0, 2.5, 1.2e-9)], "top_")
    stepped = ring.sweep_deck(1.71, 1023, [(0, 1.0, 2.5, 1.2e-9)], "top_", source_stepping=True)
    assert ".options method=trap klu bypass=1" in plain.splitlines()
    assert f".options method=trap klu bypass=1 {ring.OP_OPTIONS}" in stepped.splitlines()
    assert "gminsteps=0" in ring.OP_OPTIONS
