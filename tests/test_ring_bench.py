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
