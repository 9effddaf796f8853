import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic

from meas import MeasurementError
from meas.edges import falling_edges, rising_edges
from meas.loopfig import Cycles, measure, offset_standard_error, reference_spur, time_average
from meas.trace import (CODE_LSB, FIELDS, balance_duty, balance_error, detector_balance, first_otw_move, late_step_corrected, read_trace, sample_step,
                        settle_point, step_correction, step_one_verdict)
from meas.wrdata import Waveform, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.8
F_REF = 100e6
T_REF = 1 / F_REF
N = 7
RAMP = 50e-12
MUX_DELAY = 150e-12
PS = 1e-12


# SYNTHETIC RUNS
def ramps(rises, falls, high=VDD, ramp=RAMP):
    return synthetic.ramps(rises, falls, high, ramp)


def time_grid(end, corners, seed, dense=None):
    """Uneven steps of 2 to 20 ps, every breakpoint, and 0.5 to 1.5 ps steps where dense(t)."""
    rng = np.random.default_rng(seed)
    coarse = np.cumsum(rng.uniform(2 * PS, 20 * PS, int(end / (2 * PS)) + 2))
    points = [np.array([0.0, end]), coarse[coarse < end]]
    if dense is not None:
        fine = np.cumsum(rng.uniform(0.5 * PS, 1.5 * PS, int(end / (0.5 * PS)) + 2))
        fine = fine[fine < end]
        points.append(fine[dense(fine)])
    points.extend(c[(c > 0) & (c < end)] for c in corners)
    return np.unique(np.concatenate(points))


def mdll_edges(errors, counts=None, mux_delay=MUX_DELAY):
    """REF and OUT rising edges with a chosen replaced-cycle error in each reference cycle.

    In cycle k the replaced period is longer than each of the other count-1 periods by
    errors[k], and all count periods add up to one reference period.
    """
    counts = [N] * len(errors) if counts is None else counts
    replaced = 2 * T_REF + mux_delay
    ref, out = [], []
    for k, (error, count) in enumerate(zip(errors, counts)):
        other = (T_REF - error) / count
        if k:
            replaced = out[-1] + other + error
        ref.append(replaced - mux_delay)
        out.extend(replaced + other * np.arange(count))
    return np.array(ref), np.array(out)


def lead_in(out):
    """Two free ring periods before the first reference edge."""
    step = out[1] - out[0]
    return np.concatenate((out[0] - step * np.arange(2, 0, -1), out))


def mdll_run(errors, counts=None, lock_on=5, lock_drops=(), mux_delay=MUX_DELAY, seed=1,
             dense=None, supply=None):
    ref, out = mdll_edges(errors, counts, mux_delay)
    out = lead_in(out)
    end = ref[-1] + 0.9 * T_REF

    # Falling OUT edges halfway between rises, so a measurement of the wrong edge sees
    # the replaced-cycle error spread over two periods.
    out_falls = (out[:-1] + out[1:]) / 2
    out_falls = np.append(out_falls, out[-1] + (out[-1] - out[-2]) / 2)
    ref_falls = ref + T_REF / 2
    lock_rise = [ref[lock_on] + T_REF / 2]
    lock_fall = []
    for first, last in lock_drops:
        lock_fall.append(ref[first] + T_REF / 2)
        lock_rise.append(ref[last] + T_REF / 2)
    ref_pwl = ramps(ref, ref_falls)
    out_pwl = ramps(out, out_falls)
    lock_pwl = ramps(np.array(lock_rise), np.array(lock_fall))

    # Supply draws 2 mA in the first half of each reference cycle and 1 mA in the second.
    supply_pwl = ramps(ref, ref_falls, high=1e-3)
    corners = [ref_pwl[0], out_pwl[0], lock_pwl[0], supply_pwl[0]]
    time = time_grid(end, corners, seed, dense)
    current = -(1e-3 + np.interp(time, *supply_pwl)) if supply is None else supply(time)
    columns = {
        "time": time,
        "v(ref)": np.interp(time, *ref_pwl),
        "v(out)": np.interp(time, *out_pwl),
        "v(lock)": np.interp(time, *lock_pwl),
        "i(vdd)": current,
    }
    return Waveform.from_columns(columns, "synthetic"), ref, out


def write_wrdata(path, waveform):
    header = "".join(f" {name:<15}" for name in waveform.names)
    np.savetxt(path, waveform.data, fmt="% .8e", delimiter=" ", header=header, comments="")
    return path


def figures(waveform, **options):
    options = {"n": N, "f_ref": F_REF, "vdd": VDD, "cycles": 100, **options}
    return measure(waveform, **options)


def spur_for(delta):
    """Spur of a sampled sawtooth: N edges per reference cycle, jump delta."""
    f_out = N * F_REF
    amplitude = delta / (N * math.sin(math.pi / N))
    return 20 * math.log10(math.pi * f_out * amplitude)


# EDGES
def test_rising_and_falling_edges_are_interpolated():
    rises = np.array([1.0, 3.2, 5.1]) * 1e-9
    falls = np.array([1.6, 4.9, 5.7]) * 1e-9
    pwl = ramps(rises, falls)
    time = time_grid(7e-9, [pwl[0]], seed=3)
    voltage = np.interp(time, *pwl)
    assert np.allclose(rising_edges(time, voltage, VDD / 2), rises, atol=1e-16)
    assert np.allclose(falling_edges(time, voltage, VDD / 2), falls, atol=1e-16)


def test_edge_time_between_samples():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    voltage = np.array([0.0, 0.0, 1.8, 1.8])
    assert rising_edges(time, voltage, 0.9) == pytest.approx([2.0])
    assert rising_edges(time, voltage, 0.45) == pytest.approx([1.5])


def test_signal_starting_high_gives_no_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    voltage = np.array([1.8, 1.8, 0.0, 0.0, 1.8])
    assert rising_edges(time, voltage, 0.9) == pytest.approx([3.5])


def test_hysteresis_rejects_dip_and_runt():
    # high, dip to 0.85 V, high, low, runt to 0.95 V, low, high
    time = np.arange(14) * 1e-10
    voltage = np.array([0, 1.8, 1.8, 0.85, 1.8, 1.8, 0, 0, 0.95, 0, 0, 1.8, 1.8, 1.8])
    plain = rising_edges(time, voltage, 0.9)
    assert plain.size == 4
    kept = rising_edges(time, voltage, 0.9, hysteresis=0.09)
    assert kept == pytest.approx([0.5e-10, 10.5e-10])


def test_min_spacing_rejects_glitch_after_edge():
    time = np.arange(10) * 1e-11
    voltage = np.array([0, 1.8, 0, 1.8, 1.8, 1.8, 0, 0, 0, 1.8])
    assert rising_edges(time, voltage, 0.9).size == 3
    assert rising_edges(time, voltage, 0.9, min_spacing=5e-11) == pytest.approx([0.5e-11, 8.5e-11])


def test_edges_reject_mismatched_arrays():
    with pytest.raises(MeasurementError, match="one length"):
        rising_edges(np.arange(4.0), np.arange(3.0), 0.5)


# STATIC PHASE OFFSET AND SPUR
def test_long_replaced_cycle():
    waveform, _, _ = mdll_run([10 * PS] * 120)
    result = figures(waveform)
    assert result.spo_ps == pytest.approx(10, abs=0.2)
    assert result.spo_signed_ps == pytest.approx(10, abs=0.2)
    assert result.spur_dbc == pytest.approx(-43.1, abs=0.5)
    assert result.spur_dbc == pytest.approx(spur_for(10 * PS), abs=0.05)
    assert result.f_out_mhz == pytest.approx(700, rel=1e-6)
    assert result.locked


def test_short_replaced_cycle_has_negative_sign():
    waveform, _, _ = mdll_run([-10 * PS] * 120)
    result = figures(waveform)
    assert result.spo_signed_ps == pytest.approx(-10, abs=0.2)
    assert result.spo_ps == pytest.approx(10, abs=0.2)
    assert result.spur_dbc == pytest.approx(-43.1, abs=0.5)


def test_double_error_gives_6_db_more_spur():
    ten = figures(mdll_run([10 * PS] * 120)[0])
    twenty = figures(mdll_run([20 * PS] * 120)[0])
    assert twenty.spo_ps == pytest.approx(20, abs=0.2)
    assert twenty.spur_dbc - ten.spur_dbc == pytest.approx(20 * math.log10(2), abs=0.1)


def test_clean_clock_has_no_spur():
    result = figures(mdll_run([0.0] * 120)[0])
    assert result.spo_ps < 0.01
    assert result.spur_dbc < -90


@pytest.mark.parametrize("errors", [[8, 12], [12, 8]])
def test_offset_is_mean_of_alternating_errors(errors):
    result = figures(mdll_run([errors[k % 2] * PS for k in range(120)])[0])
    assert result.spo_ps == pytest.approx(10, abs=0.2)


@pytest.mark.parametrize("early, late", [((4, 20), (13, 81)), ((13, 80), (4, 21))])
def test_offset_is_mean_over_whole_window(early, late):
    # 40 ps before the window must not count. The last reference edge only closes the
    # cycle before it, so the window holds 20 cycles at 4 ps and 80 at 13 ps.
    errors = [40 * PS] * 20 + [early[0] * PS] * early[1] + [late[0] * PS] * late[1]
    result = figures(mdll_run(errors)[0], cycles=100)
    assert result.spo_ps == pytest.approx(11.2, abs=0.2)


@pytest.mark.parametrize("errors", [[6, 14], [14, 6]])
def test_offset_standard_error_of_alternating_errors(errors):
    # 100 cycles alternating 4 ps either side of 10 ps: s = 4.02 ps, s / sqrt(100) = 0.402 ps.
    result = figures(mdll_run([errors[k % 2] * PS for k in range(120)])[0], cycles=100)
    assert result.spo_stderr_ps == pytest.approx(0.402, rel=0.1)


def test_offset_standard_error_of_steady_errors():
    result = figures(mdll_run([10 * PS] * 120)[0], cycles=100)
    assert result.spo_stderr_ps < 0.05


def offset_cycles(errors):
    size = len(errors)
    index = np.arange(size)
    return Cycles(index, index * 1e-8, (index + 1) * 1e-8, np.full(size, N), np.asarray(errors, dtype=float))


def test_offset_standard_error_known_values():
    # Errors 1, 2, 3 and 6 ps: mean 3, s = sqrt(14 / 3) ps, error of the mean s / 2.
    assert offset_standard_error(offset_cycles(np.array([1, 2, 3, 6]) * PS)) == pytest.approx(
        math.sqrt(14 / 3) / 2 * PS, rel=1e-9)


def test_offset_standard_error_needs_two_complete_cycles():
    with pytest.raises(MeasurementError, match="two or more"):
        offset_standard_error(offset_cycles([3 * PS]))
    with pytest.raises(MeasurementError, match="too few OUT edges"):
        offset_standard_error(offset_cycles([3 * PS, math.nan, 4 * PS]))


@pytest.mark.parametrize("mux_delay", [5e-12, 1 / (4 * N * F_REF), 500e-12, 1.2e-9])
def test_multiplexer_delay(mux_delay):
    waveform = mdll_run([10 * PS] * 120, mux_delay=mux_delay)[0]
    result = figures(waveform)
    assert result.locked, result.reason
    assert result.spo_ps == pytest.approx(10, abs=0.2)
    assert result.offset_ps == pytest.approx((mux_delay + 0.5 / (N * F_REF)) / PS, abs=0.1)


@pytest.mark.parametrize("offset", [0.1e-9, 0.3e-9, 1.0e-9])
def test_given_window_offset(offset):
    # Any offset that keeps the window boundary off the OUT edges counts the same.
    result = figures(mdll_run([10 * PS] * 120)[0], offset=offset)
    assert result.locked, result.reason
    assert result.offset_ps == pytest.approx(offset / PS)


def test_spur_over_part_of_the_edges():
    ref, out = mdll_edges([10 * PS] * 60)
    spur, f_out = reference_spur(out, ref[10], ref[50], F_REF)
    assert spur == pytest.approx(spur_for(10 * PS), abs=0.05)
    assert f_out == pytest.approx(N * F_REF, rel=1e-6)


@pytest.mark.parametrize("delta", [10 * PS, -10 * PS, 25 * PS])
def test_spur_against_square_wave_spectrum(delta):
    # Sidebands of a square wave whose falling edges trail the rising ones by half a
    # ring period, from its exact Fourier transform.
    ref, out = mdll_edges([delta] * 101)
    falls = out + (T_REF - delta) / N / 2

    def transform(f):
        return np.sum(np.exp(-2j * np.pi * f * out) - np.exp(-2j * np.pi * f * falls)) / (2j * np.pi * f)

    spur, f_out = reference_spur(out, ref[0], ref[100], F_REF)
    carrier = abs(transform(f_out))
    sidebands = [20 * math.log10(abs(transform(f_out + side * F_REF)) / carrier) for side in (-1, 1)]
    assert max(sidebands) < spur < max(sidebands) + 0.3


# LOCK
def test_error_within_limit_is_locked():
    result = figures(mdll_run([25 * PS] * 120)[0])
    assert result.locked
    assert result.reason == ""


@pytest.mark.parametrize("where", [20, 118])
def test_error_over_limit_in_one_cycle_is_not_locked(where):
    errors = [25 * PS] * 120
    errors[where] = 35 * PS
    result = figures(mdll_run(errors)[0])
    assert not result.locked
    assert "35.0 ps" in result.reason and "limit 30 ps" in result.reason


def test_error_over_limit_before_window_is_locked():
    errors = [25 * PS] * 120
    errors[5] = 35 * PS
    assert figures(mdll_run(errors)[0]).locked


def test_ripple_on_slow_edge_is_one_edge():
    # OUT rises through VDD/2, sags back below it for 2 ps, then goes on rising.
    waveform, _, out = mdll_run([5 * PS] * 120)
    edge = out[-300]
    time = np.union1d(waveform.time, edge + np.array([1, 2, 3, 4]) * PS)
    data = np.column_stack([np.interp(time, waveform.time, column) for column in waveform.data.T])
    data[:, 0] = time
    sag = (time >= edge + 1.5 * PS) & (time <= edge + 3.5 * PS)
    data[sag, waveform.names.index("v(out)")] = 0.87
    result = figures(Waveform(waveform.names, data))
    assert result.locked, result.reason
    plain = figures(Waveform(waveform.names, data), hysteresis=0.0)
    assert "holds 8 OUT periods" in plain.reason


@pytest.mark.parametrize("where, count", [(20, 8), (118, 8), (60, 6)])
def test_wrong_count_is_not_locked(where, count):
    counts = [N] * 120
    counts[where] = count
    result = figures(mdll_run([5 * PS] * 120, counts)[0])
    assert not result.locked
    assert f"holds {count} OUT periods, expected 7" in result.reason


@pytest.mark.parametrize("drop", [(30, 31), (110, 111)])
def test_lock_flag_drop_is_not_locked(drop):
    result = figures(mdll_run([5 * PS] * 120, lock_drops=[drop])[0])
    assert not result.locked
    assert "lock flag low" in result.reason


def test_lock_flag_low_before_window_is_locked():
    assert figures(mdll_run([5 * PS] * 120, lock_drops=[(8, 12)])[0]).locked


# POWER
def test_time_average_is_trapezoidal():
    time = np.array([0.0, 1.0, 3.0])
    value = np.array([0.0, 2.0, 2.0])
    assert time_average(time, value, 0.0, 3.0) == pytest.approx(5 / 3)
    assert time_average(time, value, 0.5, 2.0) == pytest.approx(2.75 / 1.5)


def test_time_average_rejects_window_outside_run():
    with pytest.raises(MeasurementError, match="outside the run"):
        time_average(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.5, 2.0)


@pytest.mark.parametrize("dense_half", [0, 1])
def test_power_with_uneven_steps(dense_half):
    # Samples crowd into one half of each reference cycle, so a plain mean of samples
    # would read about 2 mA or 1 mA instead of 1.5 mA.
    def dense(t):
        return ((t % T_REF) < T_REF / 2) == (dense_half == 0)

    waveform, _, _ = mdll_run([5 * PS] * 16, dense=dense)
    current = waveform.column("i(vdd)")
    assert abs(current.mean() + 1.5e-3) > 0.3e-3
    result = figures(waveform, cycles=10)
    assert result.power_mw == pytest.approx(1.5e-3 * VDD * 1e3, rel=1e-9)


@pytest.mark.parametrize("slope", [1, -1])
def test_power_of_ramp_current(slope):
    # Current ramps linearly over the run, so the window mean is its midpoint value.
    waveform, ref, _ = mdll_run([5 * PS] * 16,
                                supply=lambda t: -(2e-3 + slope * 1e-3 * t / 200e-9))
    result = figures(waveform, cycles=10)
    middle = (ref[-11] + ref[-1]) / 2 + result.offset_ps * PS
    assert result.power_mw == pytest.approx((2e-3 + slope * 1e-3 * middle / 200e-9) * VDD * 1e3,
                                            rel=1e-9)


# INPUT ERRORS
def test_too_few_reference_cycles():
    with pytest.raises(MeasurementError, match="too few reference cycles: .* 100 needed"):
        figures(mdll_run([5 * PS] * 50)[0])


def test_wrong_reference_frequency():
    with pytest.raises(MeasurementError, match="REF runs at 100.000 MHz, stated 50.000 MHz"):
        figures(mdll_run([5 * PS] * 20)[0], f_ref=50e6, cycles=10)


def test_stopped_ring():
    waveform, ref, _ = mdll_run([5 * PS] * 120)
    waveform.data[waveform.time > ref[-4], waveform.names.index("v(out)")] = 0.0
    with pytest.raises(MeasurementError, match="reference cycle 116 has too few OUT edges"):
        figures(waveform)


def test_missing_column():
    waveform, _, _ = mdll_run([5 * PS] * 20)
    with pytest.raises(MeasurementError, match=r"no column 'v\(osc\)'"):
        figures(waveform, out="v(osc)", cycles=10)


def test_reads_ngspice_file():
    waveform = read_wrdata(CASES / "wrdata_ngspice.txt")
    assert waveform.names == ["time", "v(ref)", "v(out)", "v(lock)", "i(vdd)"]
    assert waveform.time[3] == pytest.approx(4e-13)
    assert waveform.column("V(LOCK)")[0] == pytest.approx(1.8)


@pytest.fixture(scope="module")
def run_file(tmp_path_factory):
    waveform, _, _ = mdll_run([10 * PS] * 110)
    return write_wrdata(tmp_path_factory.mktemp("run") / "run.txt", waveform)


def test_file_round_trip(run_file):
    result = figures(read_wrdata(run_file))
    assert result.spo_ps == pytest.approx(10, abs=0.2)
    assert result.locked


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("time v(out)\n", "no data rows"),
    ("0 1\n1 2\n", "not column names"),
    ("time v(out) time v(ref)\n0 1 0 1\n", "appears more than once"),
    ("v(out) time\n0 1\n", "expected 'time'"),
    ("time v(out)\n0 1\n1e-12 abc\n", "line 3: 'abc' is not a number"),
    ("time v(out)\n0 1\n1e-12\n", "line 3: 1 values, expected 2"),
    ("time v(out)\n0 1\n1e-12 2 3\n", "line 3: 3 values, expected 2"),
    ("time v(out)\n0 1\n1e-12 nan\n", "not finite"),
    ("time v(out)\n0 1\n2e-12 1\n1e-12 1\n", "time goes backwards"),
])
def test_bad_file(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


# COMMAND LINE
def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "meas.loopfig", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_figures(run_file):
    done = run_command(run_file, "--n", 7, "--fref", 100e6, "--vdd", 1.8, "--cycles", 100)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(lines) == ["locked", "spo_ps", "spo_stderr_ps", "spur_dbc", "power_mw"]
    assert lines["locked"] == "1"
    assert float(lines["spo_ps"]) == pytest.approx(10, abs=0.2)
    assert float(lines["spo_stderr_ps"]) < 0.05
    assert float(lines["spur_dbc"]) == pytest.approx(-43.1, abs=0.5)
    assert float(lines["power_mw"]) == pytest.approx(2.7, rel=1e-6)


def test_command_reports_reason(tmp_path):
    errors = [25 * PS] * 110
    errors[-3] = 35 * PS
    path = write_wrdata(tmp_path / "run.txt", mdll_run(errors)[0])
    done = run_command(path, "--n", 7, "--fref", 100e6, "--vdd", 1.8)
    assert done.returncode == 0, done.stderr
    assert "locked = 0" in done.stdout
    assert "not locked: replaced cycle of reference cycle" in done.stderr


@pytest.mark.parametrize("arguments, message", [
    (["absent.txt", "--n", 7, "--fref", 100e6, "--vdd", 1.8], "no such file"),
    (["run.txt", "--n", 7, "--fref", 100e6, "--vdd", 1.8, "--cycles", 500], "too few reference cycles"),
    (["run.txt", "--n", 1, "--fref", 100e6, "--vdd", 1.8], "must be 2 or more"),
    (["run.txt", "--n", 7, "--fref", 100e6, "--vdd", 1.8, "--lock", "v(lck)"], "no column 'v(lck)'"),
    (["run.txt", "--fref", 100e6, "--vdd", 1.8], "required"),
])
def test_command_fails_on_bad_input(run_file, arguments, message):
    arguments = [run_file.with_name(a) if a in ("run.txt", "absent.txt") else a for a in arguments]
    done = run_command(*arguments)
    assert done.returncode != 0
    assert message in done.stderr


# LOGIC TRACE
def trace_text(columns, cycles):
    """Trace lines of the co-simulated logic, each field from columns or 0."""
    lines = ["Circuit: JARIM closed loop"]
    for cycle in range(cycles):
        values = [cycle if name == "cycle" else columns.get(name, [0] * cycles)[cycle] for name in FIELDS]
        # ngspice's progress output runs into the trace lines, as in a real log.
        lines.append(f" Reference value :  {cycle:.5e}jarim_cosim " + " ".join(str(int(value)) for value in values))
    return "\n".join(lines) + "\n"


def steady_trace(pd_q, code, dbt=0, **more):
    cycles = len(pd_q)
    columns = {"rst_n": [1] * cycles, "lock": [1] * cycles, "band": [4] * cycles, "dbt": [dbt] * cycles,
               "pd_q": pd_q, "code": code, **more}
    return read_trace(trace_text(columns, cycles))


def toy_loop(cycles, start_units, reversed_path=False, dbt=0, step_cycle=None, seed=3):
    """Logic trace of a toy loop: the ring comes early (pd_q = 1) when the code is above balance.

    The code moves by (128 -+ 128 + dbt) / 64 units a cycle, as the integral path at gain 3,
    with 4 units of detector noise. A reference step late by 30 units from step_cycle on
    calls the ring early once.
    """
    rng = np.random.default_rng(seed)
    balance = 32000
    code = balance + start_units
    pd_q, codes, moves = [], [], [0.0]
    for cycle in range(cycles):
        error = code - balance + rng.normal(0, 4)
        if step_cycle is not None and cycle == step_cycle:
            error += 30
        sample = int(error > 0)
        pd_q.append(sample)
        codes.append(int(code))
        move = ((-128 if sample else 128) + dbt) / 64
        moves.append(-move if reversed_path else move)
        # The sample of cycle k reaches the code printed in cycle k + 2.
        code += moves.pop(0)
    return steady_trace(pd_q, codes, dbt)


def test_trace_known_answer():
    text = trace_text({"pd_q": [1, 0, 1], "code": [33000, 32998, 33001], "otw": [-5, -5, 3],
                       "dbt": [43, 43, 43], "rst_n": [0, 1, 1]}, 3)
    trace = read_trace(text)
    assert list(trace["code"]) == [33000, 32998, 33001]
    assert list(trace["otw"]) == [-5, -5, 3]
    assert list(trace["pd_q"]) == [1, 0, 1]
    assert list(trace["cycle"]) == [0, 1, 2]


@pytest.mark.parametrize("text, message", [
    ("Circuit: nothing\n", "no trace lines"),
    ("jarim_cosim 0 1 0\n", "3 fields"),
    ("jarim_cosim " + " ".join(["0"] * 17) + " x\n", "not an integer"),
    ("".join(f"jarim_cosim {c} " + " ".join(["0"] * 17) + "\n" for c in (0, 1, 3)), "do not count up"),
    ("".join(f"jarim_cosim {c} " + " ".join(["0"] * 17) + "\n" for c in (1, 2)), "do not count up"),
])
def test_trace_garbled(text, message):
    with pytest.raises(MeasurementError, match=message):
        read_trace(text)


@pytest.mark.parametrize("dbt, balance", [(0, 0.5), (64, 0.75), (-64, 0.25), (43, 0.5 + 43 / 256)])
def test_balance_duty(dbt, balance):
    assert balance_duty(dbt) == pytest.approx(balance)


def test_settle_on_balanced_duty():
    trace = steady_trace([1, 0] * 12, [32000] * 24)
    settled = settle_point(trace, 2, 24)
    assert (settled.start, settled.stop) == (2, 18)
    assert settled.duty == pytest.approx(0.5)
    assert settled.trend_lsb == pytest.approx(0.0)


@pytest.mark.parametrize("pattern, dbt, settles", [
    ([1, 1, 1, 0], 64, True),    # duty 0.75 balances DBT 64
    ([1, 0], 64, False),         # duty 0.5 is a quarter off
    ([1, 0, 0, 0], 64, False),   # the opposite sign's duty
    ([1, 0, 0, 0], -64, True),
])
def test_settle_duty_against_dbt(pattern, dbt, settles):
    trace = steady_trace((pattern * 16)[:32], [32000] * 32, dbt)
    assert (settle_point(trace, 0, 32) is not None) == settles


@pytest.mark.parametrize("pattern, dbt, settles", [
    ([1] * 16, 127, False),            # a stuck detector shows no balance, even where DBT hides it
    ([0] * 16, -127, False),
    ([1] * 15 + [0], 120, True),
])
def test_settle_needs_both_calls(pattern, dbt, settles):
    trace = steady_trace(pattern, [32000] * 16, dbt)
    assert (settle_point(trace, 0, 16) is not None) == settles


@pytest.mark.parametrize("pattern, settles", [
    ([0] * 8 + [1] * 8, False),            # a drift that carries the duty from one side to the other
    ([1] * 8 + [0] * 8, False),
    ([0, 0, 1, 0] * 2 + [1, 1, 0, 1] * 2, True),  # halves a quarter off either way
    ([0] * 7 + [1] + [1] * 7 + [0], True),  # halves 3/8 off, at the bound
])
def test_settle_needs_each_half_near_balance(pattern, settles):
    trace = steady_trace(pattern, [32000] * 16)
    assert (settle_point(trace, 0, 16) is not None) == settles


@pytest.mark.parametrize("lsb, settles", [(0.1, True), (-0.1, True), (0.5, False), (-0.5, False)])
def test_settle_code_trend(lsb, settles):
    # The code ramps by lsb over each 16 cycles.
    code = [int(round(32000 + CODE_LSB * lsb * k / 15)) for k in range(16)]
    trace = steady_trace([1, 0] * 8, code)
    assert (settle_point(trace, 0, 16) is not None) == settles


@pytest.mark.parametrize("field, value", [("lock", 0), ("rst_n", 0), ("gate", 1)])
def test_settle_skips_unsteady_cycles(field, value):
    flags = [1] * 40 if field != "gate" else [0] * 40
    flags[10] = value
    trace = steady_trace([1, 0] * 20, [32000] * 40, **{field: flags})
    settled = settle_point(trace, 0, 40)
    assert settled.start == 11
    assert settle_point(trace, 0, 26) is None


def test_settle_window_outside_trace():
    trace = steady_trace([1, 0] * 8, [32000] * 16)
    with pytest.raises(MeasurementError, match="do not fit"):
        settle_point(trace, 0, 20)
    with pytest.raises(MeasurementError, match="do not fit"):
        settle_point(trace, 0, 16, measured=2)


def test_settle_needs_the_measured_cycles_to_pass():
    # A balanced window, then ten cycles of one call: the window alone settles, with the measured
    # cycles it does not until a later one. The window from cycle 19 holds 7 of the zeros and 5
    # ones in 16, a duty 3/16 off with its first half 3/8 off, both at the bound.
    pattern = [1, 0] * 8 + [0] * 10 + [1, 0] * 18
    trace = steady_trace(pattern, [32000] * len(pattern))
    assert settle_point(trace, 0, len(pattern)).start == 0
    assert settle_point(trace, 0, 26, measured=10) is None
    settled = settle_point(trace, 0, len(pattern), measured=10)
    assert (settled.start, settled.stop) == (19, 35)


@pytest.mark.parametrize("measured, first", [([1, 0, 1, 0, 1, 0, 1, 0, 1, 0], 0), ([1] * 9 + [0], 6)])
def test_settle_measured_cycles_known_answers(measured, first):
    # The measured cycles are judged as a window of their own: a duty of 0.9 fails at DBT 0. The
    # first window that passes with ten such cycles after it starts at 6: it holds six of the ones,
    # a duty of 11/16, and its measured cycles 22 to 31 a duty of 0.6.
    pattern = [1, 0] * 8 + measured + [1, 0] * 13
    trace = steady_trace(pattern, [32000] * len(pattern))
    assert settle_point(trace, 0, len(pattern), measured=10).start == first


def test_toy_loop_settles():
    trace = toy_loop(60, 40)
    settled = settle_point(trace, 0, 60)
    # It takes about 20 cycles to slew 40 units at 2 units a cycle, so the window must end after that.
    assert settled is not None and 20 <= settled.stop <= 40


def test_reversed_integral_path_fails_lock_test():
    right = toy_loop(60, 4, step_cycle=50)
    wrong = toy_loop(60, 4, reversed_path=True, step_cycle=50)
    assert settle_point(right, 0, 50) is not None
    assert late_step_corrected(right, 50, 3)
    assert settle_point(wrong, 0, 50) is None
    assert not late_step_corrected(wrong, 50, 3)


@pytest.mark.parametrize("sample, change, dbt, right", [
    (1, -2, 0, True), (1, 2, 0, False), (1, 3, 0, False), (0, 3, 0, False), (0, -2, 0, False),
    # At DBT 95 an early call moves the code by -0.52 units and a slow one by +3.48
    (1, 0, 95, True), (1, -1, 95, True), (1, 3, 95, False), (1, 2, 95, False),
    # At DBT -95 an early call moves it by -3.48 units and a slow one by -0.52
    (1, -3, -95, True), (1, -4, -95, True), (1, 0, -95, False), (1, -1, -95, False),
])
def test_late_step_correction(sample, change, dbt, right):
    # The step of the sample's own clock (+5) is the one before it; the sample's step follows it.
    trace = steady_trace([0, sample, 0, 0], [32000, 32000, 32005, 32005 + change], dbt=dbt)
    assert step_correction(trace, 1) == (sample, change)
    assert late_step_corrected(trace, 1, 3) == right


@pytest.mark.parametrize("dbt, early, gain, units", [(0, True, 3, -2.0), (0, False, 3, 2.0), (64, True, 3, -1.0),
                                                     (64, False, 3, 3.0), (0, True, 5, -0.5), (-32, True, 2, -5.0)])
def test_sample_step(dbt, early, gain, units):
    assert sample_step(dbt, early, gain) == pytest.approx(units)


def test_sample_step_rejects_a_gain_outside_the_register():
    with pytest.raises(MeasurementError):
        sample_step(0, True, 8)


def test_step_correction_past_trace():
    trace = steady_trace([0, 1, 0], [32000, 32001, 31998])
    with pytest.raises(MeasurementError, match="ends before"):
        step_correction(trace, 1)


# STEP ONE
def step_one_trace(samples, move, cycles=40, gates=(5, 13, 22, 31)):
    """Gated REF edges at the given cycles, their post-gate samples, and OTW moving by `move` after the last."""
    gate = [0] * cycles
    pd_q = [0] * cycles
    for cycle, sample in zip(gates, samples):
        gate[cycle] = 1
        pd_q[cycle + 1] = sample
    decided = gates[len(samples) - 1] + 1
    otw = [10] * (decided + 1) + [10 + move] * (cycles - decided - 1)
    return read_trace(trace_text({"gate": gate, "pd_q": pd_q, "otw": otw}, cycles))


def test_first_otw_move():
    move = first_otw_move(step_one_trace([1, 1, 0, 1, 1], 6, gates=(5, 13, 22, 31, 38), cycles=46))
    assert (move.cycle, move.before, move.after) == (39, 10, 16)
    assert move.samples == [1, 1, 0, 1, 1]
    assert move.votes == 3 and move.up and move.votes_up


def test_no_otw_move():
    trace = read_trace(trace_text({"otw": [10] * 20, "gate": [0, 1] * 10}, 20))
    assert first_otw_move(trace) is None


@pytest.mark.parametrize("above, below, right, message", [
    (([0, 0, 0], -6), ([1, 1, 1], 6), True, ""),
    (([0, 1, 0, 0, 0], -6), ([1, 0, 1, 1, 1], 6), True, ""),
    (([1, 1, 1], 6), ([0, 0, 0], -6), False, "started above: OTW moved up"),
    (([0, 0, 0], -6), ([0, 0, 0], -6), False, "started below: OTW moved down"),
    (([0, 0, 0], 6), ([1, 1, 1], 6), False, "disagrees with the post-gate samples"),
    (([0, 0, 1, 0], -6), ([1, 1, 1], 6), False, "sum of -2"),
    (([0, 0, 0, 0], -6), ([1, 1, 1], 6), False, "sum of -4"),
])
def test_step_one_verdict(above, below, right, message):
    moves = [first_otw_move(step_one_trace(*case, gates=(5, 13, 22, 31, 38), cycles=46)) for case in (above, below)]
    verdict, reason = step_one_verdict(*moves)
    assert verdict == right
    assert message in reason


@pytest.mark.parametrize("missing", ["above", "below"])
def test_step_one_without_move(missing):
    move = first_otw_move(step_one_trace([0, 0, 0], -6))
    other = first_otw_move(step_one_trace([1, 1, 1], 6))
    moves = (None, other) if missing == "above" else (move, None)
    verdict, reason = step_one_verdict(*moves)
    assert not verdict
    assert f"started {missing}: OTW never moved" in reason


# DETECTOR BALANCE
def noisy_calls(balance_ps, sigma_ps, count=400, seed=3, low=-10.0, high=10.0):
    """Errors spread over low..high ps and the calls of a detector with that balance and noise."""
    rng = np.random.default_rng(seed)
    errors = rng.uniform(low, high, count) * PS
    calls = (errors + sigma_ps * PS * rng.standard_normal(count) > balance_ps * PS).astype(int)
    return errors, calls


@pytest.mark.parametrize("balance", [2.0, -2.0, 4.0])
def test_detector_balance_known_answer(balance):
    errors, calls = noisy_calls(balance, 2.5)
    assert detector_balance(errors, calls, 2.5 * PS) == pytest.approx(balance * PS, abs=0.5 * PS)


def test_detector_balance_from_one_sided_run():
    # Most calls far above the balance, as in a run that starts off it, and a few near it
    errors, calls = noisy_calls(1.0, 2.5, count=60, low=-2.0, high=16.0)
    assert detector_balance(errors, calls, 2.5 * PS) == pytest.approx(1.0 * PS, abs=1.5 * PS)


@pytest.mark.parametrize("flip", ["calls", "errors"])
def test_detector_balance_rejects_a_swapped_sign(flip):
    errors, calls = noisy_calls(2.0, 2.5)
    if flip == "calls":
        calls = 1 - calls
    else:
        errors = -errors
    with pytest.raises(MeasurementError, match="wrong sign"):
        detector_balance(errors, calls, 2.5 * PS)


@pytest.mark.parametrize("case, message", [
    ("short", "at least"), ("nan", "finite"), ("lengths", "against"), ("call", "neither"),
    ("all ones", "every call"), ("sigma", "positive"),
])
def test_detector_balance_rejects_bad_input(case, message):
    errors, calls = noisy_calls(2.0, 2.5, count=40)
    sigma = 2.5 * PS
    if case == "short":
        errors, calls = errors[:5], calls[:5]
    elif case == "nan":
        errors[3] = np.nan
    elif case == "lengths":
        calls = calls[:-1]
    elif case == "call":
        calls = calls * 2
    elif case == "all ones":
        calls = np.ones_like(calls)
    elif case == "sigma":
        sigma = 0.0
    with pytest.raises(MeasurementError, match=message):
        detector_balance(errors, calls, sigma)


def test_detector_balance_outside_the_errors():
    # Calls that are nearly all ones over errors far above a balance leave it beyond them
    errors = np.linspace(20.0, 30.0, 20) * PS
    calls = np.ones(20, dtype=int)
    calls[0] = 0
    with pytest.raises(MeasurementError, match="outside the errors"):
        detector_balance(errors, calls, 1.0 * PS)


@pytest.mark.parametrize("dbt, shift", [(0, 0.0), (30, 0.29810), (-30, -0.29810), (64, 0.67449)])
def test_balance_error(dbt, shift):
    # The duty of ones that balances DBT is 1/2 + DBT/256, reached shift sigma above the balance
    assert balance_error(1.0 * PS, 2.0 * PS, dbt) == pytest.approx((1.0 + 2.0 * shift) * PS, abs=1e-5 * PS)


@pytest.mark.parametrize("dbt", [128, -128])
def test_balance_error_rejects_a_duty_at_the_end(dbt):
    with pytest.raises(MeasurementError):
        balance_error(0.0, 1.0 * PS, dbt)
