import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from meas import MeasurementError
from meas.edges import rising_edges
from meas.wrdata import read_wrdata

ERROR_LIMIT = 30e-12  # replaced-cycle error still counted as locked
FREQUENCY_TOLERANCE = 0.01  # measured against stated reference frequency


@dataclass
class Cycles:
    """Reference cycles of a run, one entry each."""

    index: np.ndarray  # reference edge number in the run
    start: np.ndarray  # counting window, ref_k + offset
    stop: np.ndarray  # ref_k+1 + offset
    count: np.ndarray  # OUT rising edges in the window
    error: np.ndarray  # replaced period minus mean of the other N-1 (s), nan if incomplete


@dataclass
class LoopFigures:
    locked: bool
    reason: str
    spo_signed_ps: float
    spo_ps: float
    spo_stderr_ps: float
    spur_dbc: float
    power_mw: float
    f_out_mhz: float
    offset_ps: float
    window_us: tuple


def reference_cycles(ref_edges, out_edges, n, offset, end_time):
    """Count OUT edges and take the replaced-cycle error in every complete reference cycle.

    The replaced edge of cycle k is the first OUT edge after REF edge k. Its period runs
    from the OUT edge before it, and the other N-1 periods follow it.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    complete = np.flatnonzero(ref_edges[1:] + offset <= end_time)
    start = ref_edges[complete] + offset
    stop = ref_edges[complete + 1] + offset
    count = np.searchsorted(out_edges, stop) - np.searchsorted(out_edges, start)

    replaced = np.searchsorted(out_edges, ref_edges[complete])
    usable = (replaced >= 1) & (replaced + n - 1 < out_edges.size)
    error = np.full(complete.size, np.nan)
    if usable.any():
        first = replaced[usable] - 1
        times = out_edges[first[:, None] + np.arange(n + 1)]
        periods = np.diff(times, axis=1)
        error[usable] = periods[:, 0] - periods[:, 1:].mean(axis=1)
    return Cycles(complete, start, stop, count, error)


def window_offset(ref_edges, out_edges, n, f_ref):
    """Counting window offset halfway between the replaced edge and the OUT edge after it."""
    out_edges = np.asarray(out_edges, dtype=float)
    following = np.searchsorted(out_edges, ref_edges)
    found = following < out_edges.size
    delay = np.median(out_edges[following[found]] - ref_edges[found]) if found.any() else 0.0
    return (delay + 1 / (2 * n * f_ref)) % (1 / f_ref)


def last_cycles(cycles, number):
    total = cycles.index.size
    if total < number:
        raise MeasurementError(f"too few reference cycles: {total} complete in the run, {number} needed")
    keep = slice(total - number, total)
    return Cycles(*(getattr(cycles, name)[keep] for name in ("index", "start", "stop", "count", "error")))


def lock_verdict(cycles, n, time, lock_flag, vdd, error_limit=ERROR_LIMIT):
    """Locked when every cycle holds N OUT periods, the flag stays high and every error is small."""
    faults = []

    wrong = np.flatnonzero(cycles.count != n)
    if wrong.size:
        k = wrong[0]
        faults.append(f"reference cycle {cycles.index[k]} holds {cycles.count[k]} OUT periods, "
                      f"expected {n} ({wrong.size} of {cycles.count.size} cycles)")

    inside = (time >= cycles.start[0]) & (time <= cycles.stop[-1])
    low = np.flatnonzero(inside & (lock_flag <= vdd / 2))
    if low.size:
        when = time[low[0]]
        k = max(np.searchsorted(cycles.start, when, side="right") - 1, 0)
        faults.append(f"lock flag low at {when * 1e6:.4f} us in reference cycle {cycles.index[k]}")

    outside = np.flatnonzero(~(np.abs(cycles.error) <= error_limit))
    if outside.size:
        k = outside[0]
        faults.append(f"replaced cycle of reference cycle {cycles.index[k]} is off by "
                      f"{cycles.error[k] * 1e12:.1f} ps, limit {error_limit * 1e12:.0f} ps "
                      f"({outside.size} of {cycles.error.size} cycles)")
    return not faults, "; ".join(faults)


def static_phase_offset(cycles):
    """Mean replaced-cycle error over the window (s), signed."""
    missing = np.flatnonzero(np.isnan(cycles.error))
    if missing.size:
        raise MeasurementError(
            f"reference cycle {cycles.index[missing[0]]} has too few OUT edges for a replaced-cycle error")
    return float(cycles.error.mean())


def offset_standard_error(cycles):
    """Standard error of the mean replaced-cycle error (s), from the scatter of the cycles."""
    if cycles.error.size < 2:
        raise MeasurementError(f"{cycles.error.size} cycle, two or more are needed for a standard error")
    missing = np.flatnonzero(np.isnan(cycles.error))
    if missing.size:
        raise MeasurementError(
            f"reference cycle {cycles.index[missing[0]]} has too few OUT edges for a replaced-cycle error")
    return float(cycles.error.std(ddof=1) / math.sqrt(cycles.error.size))


def reference_spur(out_edges, start, stop, f_ref):
    """Reference spur (dBc) and carrier (Hz) from the OUT edges in [start, stop).

    The edge times less their least-squares line give the timing deviation. Its
    fundamental at f_ref, amplitude A, is a narrow-band phase modulation of
    2*pi*f_out*A, so each sideband is pi*f_out*A below the carrier.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    edges = out_edges[(out_edges >= start) & (out_edges < stop)]
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} OUT edges in the spur window, too few")
    number = np.arange(edges.size)
    slope, intercept = np.polyfit(number, edges - edges[0], 1)
    deviation = edges - edges[0] - (intercept + slope * number)
    phasor = np.sum(deviation * np.exp(-2j * np.pi * f_ref * (edges - edges[0])))
    amplitude = 2 * abs(phasor) / edges.size
    f_out = 1 / slope
    if amplitude == 0:
        return -math.inf, f_out
    return 20 * math.log10(math.pi * f_out * amplitude), f_out


def time_average(time, value, start, stop):
    """Mean of a sampled waveform over [start, stop], trapezoidal in time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"averaging window {start:.4g}..{stop:.4g} s lies outside the run {time[0]:.4g}..{time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (stop - start))


def measure(waveform, n, f_ref, vdd, cycles=100, ref="v(ref)", out="v(out)", lock="v(lock)",
            supplies=("i(vdd)",), offset=None, hysteresis=None, error_limit=ERROR_LIMIT):
    """All loop figures over the last `cycles` complete reference cycles of one run."""
    if n < 2:
        raise MeasurementError(f"N = {n}, must be 2 or more")
    if f_ref <= 0 or vdd <= 0:
        raise MeasurementError("reference frequency and VDD must be positive")
    if cycles < 1:
        raise MeasurementError(f"cycles = {cycles}, must be 1 or more")
    if hysteresis is None:
        hysteresis = 0.05 * vdd

    time = waveform.time
    if time.size < 2 or time[-1] <= time[0]:
        raise MeasurementError(f"{waveform.source}: the run holds no time span")
    ref_edges = rising_edges(time, waveform.column(ref), vdd / 2, hysteresis)
    out_edges = rising_edges(time, waveform.column(out), vdd / 2, hysteresis)
    lock_flag = waveform.column(lock)
    currents = [waveform.column(name) for name in supplies]
    if offset is None:
        offset = window_offset(ref_edges[-(cycles + 2):], out_edges, n, f_ref)

    window = last_cycles(reference_cycles(ref_edges, out_edges, n, offset, time[-1]), cycles)
    start, stop = window.start[0], window.stop[-1]
    measured_ref = cycles / (stop - start)
    if abs(measured_ref / f_ref - 1) > FREQUENCY_TOLERANCE:
        raise MeasurementError(
            f"REF runs at {measured_ref / 1e6:.3f} MHz, stated {f_ref / 1e6:.3f} MHz")

    locked, reason = lock_verdict(window, n, time, lock_flag, vdd, error_limit)
    spo = static_phase_offset(window)
    spo_stderr = offset_standard_error(window) if cycles > 1 else math.nan
    spur, f_out = reference_spur(out_edges, start, stop, measured_ref)
    power = sum(-time_average(time, current, start, stop) * vdd for current in currents)
    return LoopFigures(locked, reason, spo * 1e12, abs(spo) * 1e12, spo_stderr * 1e12, spur, power * 1e3,
                       f_out / 1e6, offset * 1e12, (start * 1e6, stop * 1e6))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.loopfig",
        description="Lock, static phase offset, reference spur and power of a closed-loop run.")
    parser.add_argument("file", help="ngspice wrdata file (wr_singlescale, wr_vecnames)")
    parser.add_argument("--n", type=int, required=True, help="multiplication factor N")
    parser.add_argument("--fref", type=float, required=True, help="reference frequency (Hz)")
    parser.add_argument("--vdd", type=float, required=True, help="supply voltage (V)")
    parser.add_argument("--cycles", type=int, default=100, help="reference cycles at the end of the run")
    parser.add_argument("--ref", default="v(ref)", help="reference column")
    parser.add_argument("--out", default="v(out)", help="ring output column")
    parser.add_argument("--lock", default="v(lock)", help="lock flag column")
    parser.add_argument("--supply", action="append",
                        help="supply current column, repeatable (default i(vdd))")
    parser.add_argument("--offset", type=float, help="counting window offset after REF (s), default halfway past the replaced edge")
    args = parser.parse_args(argv)

    try:
        waveform = read_wrdata(args.file)
        figures = measure(waveform, args.n, args.fref, args.vdd, args.cycles, args.ref, args.out,
                          args.lock, tuple(args.supply or ["i(vdd)"]), args.offset)
    except MeasurementError as error:
        print(f"loopfig: {error}", file=sys.stderr)
        return 1

    print(f"locked = {int(figures.locked)}")
    print(f"spo_ps = {figures.spo_ps:.3f}")
    if figures.spo_stderr_ps == figures.spo_stderr_ps:
        print(f"spo_stderr_ps = {figures.spo_stderr_ps:.3f}")
    print(f"spur_dbc = {figures.spur_dbc:.2f}")
    print(f"power_mw = {figures.power_mw:.4f}")

    # Details go to stderr to keep stdout to figure lines.
    print(f"loopfig: window {figures.window_us[0]:.4f} to {figures.window_us[1]:.4f} us, "
          f"counting offset {figures.offset_ps:.1f} ps, "
          f"f_out {figures.f_out_mhz:.4f} MHz, signed offset {figures.spo_signed_ps:+.3f} ps "
          f"(replaced cycle long is positive)", file=sys.stderr)
    if not figures.locked:
        print(f"loopfig: not locked: {figures.reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
