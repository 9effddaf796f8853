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


class FitError(Exception):
    pass


def read_tuning(path):
    """Per-band straight line of frequency against DAC code from the ring bench's tuning.csv."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise FitError(f"{path}: no rows")
    for column in ("band", "code", "mhz"):
        if column not in rows[0]:
            raise FitError(f"{path}: no column '{column}' (columns: {', '.join(rows[0])})")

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


def fit(corner, tuning, pdmux):
    if corner not in CORNER_VDD:
        raise FitError(f"unknown corner '{corner}' (known: {', '.join(CORNER_VDD)})")
    low, high = read_tuning(tuning)
    figures = read_figures(pdmux, PDMUX_FIGURES)
    if figures["dtc_lsb_ps"] <= 0:
        raise FitError(f"{pdmux}: dtc_lsb_ps = {figures['dtc_lsb_ps']}, must be positive")
    return {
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
        "sources": {"tuning": str(tuning), "pdmux": str(pdmux)},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 model/fit.py",
                                     description="Model parameters from the ring and pdmux bench results.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--tuning", required=True, help="tuning.csv written by the ring bench")
    parser.add_argument("--pdmux", required=True, help="saved output of the pdmux bench")
    parser.add_argument("--out", required=True, help="parameter file to write (JSON)")
    args = parser.parse_args(argv)
    try:
        params = fit(args.corner, args.tuning, args.pdmux)
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(json.dumps(params, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
