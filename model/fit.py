#!/usr/bin/env python3
import argparse
import csv
import json
import re
import sys
from pathlib import Path

import numpy as np

CORNER_VDD = {"tt": 1.8, "slow": 1.71, "fast": 1.89}
PDMUX_FIGURES = ("offset_signed_ps", "t_mux_inj_ps", "t_mux_osc_ps", "dtc_lsb_ps")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FULL_SCALE = 1023
OTW_RANGE = range(-127, 128)
BIT_POINTS = [-127] + [-(1 << bit) for bit in range(6, -1, -1)] + [0] + [1 << bit for bit in range(7)] + [127]
CURVE_COLUMNS = ["otw", "offset_signed_ps"]


class FitError(Exception):
    pass


def read_tuning(path):
    """Per-band straight line of frequency against DAC code from tuning.csv of the ring bench
    or lean_tuning.csv of the lean ring bench."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise FitError(f"{path}: no rows")
    for column in ("band", "code", "mhz"):
        if column not in rows[0]:
            raise FitError(f"{path}: no column '{column}' (columns: {', '.join(filter(None, rows[0]))})")

    points = {}
    for number, row in enumerate(rows, start=2):
        try:
            band, code, freq = int(row["band"]), int(row["code"]), float(row["mhz"])
        except (TypeError, ValueError):
            raise FitError(f"{path}, line {number}: band, code or mhz is not a number") from None
        if not (0 <= band <= 31 and 0 <= code <= FULL_SCALE and np.isfinite(freq) and freq > 0):
            raise FitError(f"{path}, line {number}: band {band}, code {code}, {freq} MHz out of range")
        points.setdefault(band, []).append((code, freq))

    missing = sorted(set(range(32)) - set(points))
    if missing:
        raise FitError(f"{path}: no rows for band {', '.join(map(str, missing))}")

    low, high = [], []
    for band in range(32):
        codes, freqs = np.array(points[band], dtype=float).T
        if np.unique(codes).size < 2:
            raise FitError(f"{path}: band {band} is measured at one code only")
        slope, intercept = np.polyfit(codes, freqs, 1)
        if slope <= 0:
            raise FitError(f"{path}: band {band} does not rise with the DAC code")
        low.append(intercept)
        high.append(intercept + slope * FULL_SCALE)
    return low, high


def read_figures(path, names):
    """Figure lines `name = number` printed by a bench."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FitError(f"{path}, line {number}: {match.group(1)} = '{match.group(2)}' is not a number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitError(f"{path}: no figure {', '.join(missing)}")
    for name in names:
        if not np.isfinite(figures[name]):
            raise FitError(f"{path}: {name} is not finite")
    return figures


def read_curve(path):
    """Detector balance offset at every OTW from -127 to 127 (ps), from the pdmux bench's dtc_curve.csv.

    The file holds either every OTW, or OTW 0 and each single bit of either sign (1, 2, 4 .. 64)
    and the ends (127). From single bits the curve is built by adding the steps of the bits that
    are set, as the binary-weighted DTC loads add.
    """
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or [name.strip() for name in header] != CURVE_COLUMNS:
            raise FitError(f"{path}: the first line must be '{','.join(CURVE_COLUMNS)}', not {header}")
        offsets = {}
        for number, row in enumerate(reader, start=2):
            if not row:
                continue
            try:
                otw, offset = int(row[0]), float(row[1])
            except (IndexError, ValueError):
                raise FitError(f"{path}, line {number}: otw or offset_signed_ps is not a number") from None
            if len(row) != 2 or otw not in OTW_RANGE or not np.isfinite(offset):
                raise FitError(f"{path}, line {number}: '{','.join(row)}' is out of range")
            if otw in offsets:
                raise FitError(f"{path}, line {number}: OTW {otw} given twice")
            offsets[otw] = offset
    if len(offsets) == len(OTW_RANGE):
        return [offsets[otw] for otw in OTW_RANGE], None

    # Anything but the single bits must be the whole curve.
    expected = BIT_POINTS if set(offsets) <= set(BIT_POINTS) else OTW_RANGE
    missing = [otw for otw in expected if otw not in offsets]
    if missing:
        raise FitError(f"{path}: no row for OTW {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))

    def added(otw):
        sign = 1 if otw > 0 else -1
        return offsets[0] + sum(offsets[sign << bit] - offsets[0] for bit in range(7) if abs(otw) >> bit & 1)

    # The measured ends against the sum of the bits show how well the loads add.
    end_error = [offsets[end] - added(end) for end in (-127, 127)]
    curve = [added(otw) for otw in OTW_RANGE]
    curve[0], curve[-1] = offsets[-127], offsets[127]
    return curve, end_error


def fit(corner, tuning, pdmux, curve=None, memory=None, slope=None, moved=None):
    if corner not in CORNER_VDD:
        raise FitError(f"unknown corner '{corner}' (known: {', '.join(CORNER_VDD)})")
    low, high = read_tuning(tuning)
    figures = read_figures(pdmux, PDMUX_FIGURES)
    if figures["dtc_lsb_ps"] <= 0:
        raise FitError(f"{pdmux}: dtc_lsb_ps = {figures['dtc_lsb_ps']}, must be positive")
    curve = Path(curve) if curve else Path(pdmux).parent / "dtc_curve.csv"
    offsets, end_error = read_curve(curve)
    params = {
        "corner": corner,
        "vdd": CORNER_VDD[corner],
        "fref_hz": 100e6,
        "band_low_mhz": [round(value, 4) for value in low],
        "band_high_mhz": [round(value, 4) for value in high],
        # The bench counts a late replaced edge as positive; the model counts a late own edge.
        "offset_ps": -figures["offset_signed_ps"],
        "t_mux_inj_ps": figures["t_mux_inj_ps"],
        "t_mux_osc_ps": figures["t_mux_osc_ps"],
        "dtc_lsb_ps": figures["dtc_lsb_ps"],
        # OTW -127 to 127, in the model's sign like offset_ps.
        "dtc_curve_ps": [round(-value, 4) for value in offsets],
        "sources": {"tuning": str(tuning), "pdmux": str(pdmux), "dtc_curve": str(curve)},
    }
    if end_error is not None:
        params["dtc_curve_end_error_ps"] = [round(value, 4) for value in end_error]
    if memory is not None:
        if len(memory) != 3 or not all(np.isfinite(value) for value in memory):
            raise FitError(f"the injected period error needs three numbers, not {memory}")
        params["injected_period_error_ps"] = [float(value) for value in memory]
    if (slope is None) != (moved is None) or (slope is not None and memory is None):
        raise FitError("the slope of the period memory needs the memory and the move it was measured at")
    if slope is not None:
        if len(slope) != 3 or not all(np.isfinite(value) for value in list(slope) + [moved]):
            raise FitError(f"the slope of the period memory needs three numbers, not {slope}")
        params["injected_period_slope"] = [float(value) for value in slope]
        params["injected_moved_ps"] = float(moved)
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 model/fit.py",
                                     description="Model parameters from the ring and pdmux bench results.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--tuning", required=True, help="tuning.csv of the ring bench or lean_tuning.csv of the lean ring bench")
    parser.add_argument("--pdmux", required=True, help="saved output of the pdmux bench")
    parser.add_argument("--dtc-curve", help="dtc_curve.csv written by the pdmux bench "
                                             "(default: beside the pdmux output)")
    parser.add_argument("--injected-period-error-ps", type=float, nargs=3, metavar="PS",
                        help="first three OUT periods after an injected edge less the free-running period")
    parser.add_argument("--injected-period-slope", type=float, nargs=3, metavar="PS_PER_PS",
                        help="change of those three errors with the injected edge's move")
    parser.add_argument("--injected-moved-ps", type=float, help="the move at which the errors were taken")
    parser.add_argument("--out", required=True, help="parameter file to write (JSON)")
    args = parser.parse_args(argv)
    try:
        params = fit(args.corner, args.tuning, args.pdmux, args.dtc_curve, args.injected_period_error_ps,
                     args.injected_period_slope, args.injected_moved_ps)
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(json.dumps(params, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
