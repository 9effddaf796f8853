import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ring import BANDS, CODES, environment, prepare, sweep_deck, sweep_runs  # noqa: E402

# The lean bands are the fewest that hold the law within 1 % of the whole sweeps at tt, slow
# and fast with margin. The bits differ slightly in weight, and the ripple this leaves about a
# smooth law sets a floor near 0.65 %. Through the sweeps themselves the best sets of seven
# came within 0.66 %, of six within 0.67 %, of five within 0.74 % and of four only 1.00 %.
# Lean runs repeat the sweeps' figures to 0.12 % rms and 0.5 % at worst. With each lean band
# moved at random by that scatter, 95 % of 300 draws stayed within 0.92 % for these six (0.68 %
# through the sweeps) and within 0.96 % for the sturdiest five.
#
# A run without a period of its own expects the last period grown by the step between the two
# runs before it. Each shortest and longest bound that estimate's miss in the whole sweeps at
# tt, slow and fast. The shortest is the least miss rounded down to 0.05, so that a run takes
# about as many steps a period as the whole sweep does and repeats its figure. The longest is
# the greatest miss with 0.1 to spare, rounded up to 0.05. Band 0 keeps the whole sweep's bounds
# and repeats its first run. A miss is repeated.
RUNS = [(0, 1.0, 2.5, None), (1, 1.05, 1.25, None), (6, 1.4, 1.65, None), (9, 0.7, 0.9, None),
        (19, 1.3, 1.5, None), (31, 0.85, 1.0, None)]
LEAN_BANDS = tuple(band for band, _, _, _ in RUNS)


# BAND LAW

def read_points(path):
    """band, code, MHz rows of a CSV file; lines that start with # are skipped."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip() and not line.startswith("#")]
    if not lines or [name.strip() for name in lines[0][1].split(",")] != ["band", "code", "mhz"]:
        raise ValueError(f"{path}: the first row must be 'band,code,mhz'")
    if len(lines) == 1:
        raise ValueError(f"{path}: no rows")

    points = {}
    for number, line in lines[1:]:
        row = [field.strip() for field in line.split(",")]
        try:
            band, code, mhz = int(row[0]), int(row[1]), float(row[2])
        except (IndexError, ValueError):
            raise ValueError(f"{path}, line {number}: band, code or mhz is not a number") from None
        if len(row) != 3 or band not in BANDS or code not in CODES or not 0 < mhz < 1e5:
            raise ValueError(f"{path}, line {number}: '{','.join(row)}' is out of range")
        if (band, code) in points:
            raise ValueError(f"{path}, line {number}: band {band} at code {code} given twice")
        points[(band, code)] = mhz
    return points


def monotone_slopes(x, y):
    """Slopes at the knots of a monotone piecewise cubic through (x, y).

    Inside, the slope is the harmonic mean of the two secants weighted by the interval widths,
    or zero where the data turn, which keeps every piece within the Fritsch-Carlson bounds.
    Each end takes the three-point slope, set to zero where it would turn against its secant and
    held to three times that secant where the data turn next to it.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise ValueError("interpolation needs two equal 1-D arrays of two or more knots")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)) or np.any(np.diff(x) <= 0):
        raise ValueError("interpolation needs finite values at knots in rising order")
    width = np.diff(x)
    secant = np.diff(y) / width
    if x.size == 2:
        return np.full(2, secant[0])

    slopes = np.zeros_like(y)
    for k in range(1, x.size - 1):
        if secant[k - 1] * secant[k] > 0:
            before, after = 2 * width[k] + width[k - 1], width[k] + 2 * width[k - 1]
            slopes[k] = (before + after) / (before / secant[k - 1] + after / secant[k])

    for end, near, far in ((0, 0, 1), (-1, -1, -2)):
        slope = ((2 * width[near] + width[far]) * secant[near] - width[near] * secant[far]) \
            / (width[near] + width[far])
        if np.sign(slope) != np.sign(secant[near]):
            slope = 0.0
        elif np.sign(secant[near]) != np.sign(secant[far]) and abs(slope) > 3 * abs(secant[near]):
            slope = 3 * secant[near]
        slopes[end] = slope
    return slopes


def interpolate(x, y, slopes, at):
    """Cubic Hermite pieces through (x, y) with the given knot slopes, at the points `at`."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    at = np.asarray(at, dtype=float)
    if np.any(at < x[0]) or np.any(at > x[-1]):
        raise ValueError(f"interpolation from {x[0]:g} to {x[-1]:g} asked outside its knots")
    piece = np.clip(np.searchsorted(x, at, side="right") - 1, 0, x.size - 2)
    width = x[piece + 1] - x[piece]
    t = (at - x[piece]) / width
    return ((2 * t**3 - 3 * t**2 + 1) * y[piece] + (t**3 - 2 * t**2 + t) * width * slopes[piece]
            + (3 * t**2 - 2 * t**3) * y[piece + 1] + (t**3 - t**2) * width * slopes[piece + 1])


def fit_law(points):
    """Band law at each DAC code: the lean bands' periods in ns and the slopes there.

    Band code n switches on n bank units in each stage, each seen in full, so at one DAC code
    the period P(n) grows about in step with n and a little faster at the high bands. The bits
    differ slightly in weight, so P ripples about a smooth curve by up to 0.7 %, slow at a band
    of one bit and fast just below it, which no law through a few bands follows. Between two
    lean bands P is the cubic through both with the slopes of monotone_slopes, which follows the
    curve and cannot turn back. The period must rise from each lean band to the next.
    """
    law = {}
    for code in CODES:
        missing = [band for band in LEAN_BANDS if (band, code) not in points]
        if missing:
            raise ValueError(f"no run of band {', '.join(map(str, missing))} at code {code}")
        period = np.array([1e3 / points[(band, code)] for band in LEAN_BANDS])
        for low, high, p_low, p_high in zip(LEAN_BANDS, LEAN_BANDS[1:], period, period[1:]):
            if p_high <= p_low:
                raise ValueError(f"band {high} at code {code} ({points[(high, code)]} MHz) is not slower "
                                 f"than band {low} ({points[(low, code)]} MHz)")
        law[code] = (period, monotone_slopes(LEAN_BANDS, period))
    return law


def predict(law):
    table = {}
    for code in CODES:
        period, slopes = law[code]
        for band, value in zip(BANDS, interpolate(LEAN_BANDS, period, slopes, list(BANDS))):
            table[(band, code)] = 1e3 / value
    return table


def unit_ps(points, band, code):
    """Period that band adds to band 0, per unit switched on, in ps."""
    return 1e6 * (1 / points[(band, code)] - 1 / points[(0, code)]) / band


def write_points(path, table):
    with open(path, "w") as handle:
        handle.write("band,code,mhz\n")
        for band, code in sorted(table):
            handle.write(f"{band},{code},{table[(band, code)]:.3f}\n")


# BENCH

def run(top, header, netlist, vdd):
    folder = top / "lean_runs"
    prepare(folder, header, netlist)
    decks = [(f"sweep{code}.sp", sweep_deck(vdd, code, RUNS, f"sweep{code}_")) for code in CODES]
    with open(top / "lean_ring.log", "w") as log:
        found, _, _ = sweep_runs(folder, vdd, log, RUNS, decks)
    write_points(top / "lean_runs.csv", {key: value / 1e6 for key, value in found.items()})

    points = read_points(top / "lean_runs.csv")
    law = fit_law(points)
    write_points(top / "lean_tuning.csv", predict(law))
    for code in CODES:
        for band in (LEAN_BANDS[1], LEAN_BANDS[-1]):
            print(f"lean_unit_band{band}_code{code}_ps = {unit_ps(points, band, code):.1f}")


def main():
    try:
        run(*environment())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
