import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ring import BANDS, CODES, environment, prepare, sweep_deck, sweep_runs  # noqa: E402

BITS = 5
SINGLE_BITS = [1 << bit for bit in range(BITS)]
FIT_BAND = 28  # bits 2 to 4, which share one switch time constant
CHECK_BAND = 31
SWITCH_LAG = (1, 2, 4, 4, 4)  # units over switch fingers of bits 0 to 4
ITERATIONS = 200

# A run without a period of its own expects the last period grown by the step between the two
# runs before it. The bounds cover that estimate's miss at tt with margin. Band 31 follows the
# large step from 16 to 28 and comes in near 0.72 of its estimate. A miss is repeated.
RUNS = [(0, 1.0, 2.5, None), (1, 1.0, 1.2, None), (2, 0.95, 1.1, None), (4, 1.0, 1.15, None),
        (8, 1.0, 1.25, None), (16, 1.0, 1.25, None), (FIT_BAND, 0.9, 1.15, None),
        (CHECK_BAND, 0.6, 0.9, None)]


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


def fit_law(points):
    """Band law at each DAC code from band 0, the single bits and FIT_BAND, all in MHz.

    A bit's capacitor charges through its switch, so it adds less than its full weight
    while the edges are fast. Bit k adds weight[k] * (1 - SWITCH_LAG[k] * lag / P) to the
    period P of any band that sets it, and lag is found from FIT_BAND.
    """
    law = {}
    for code in CODES:
        missing = [band for band in [0] + SINGLE_BITS + [FIT_BAND] if (band, code) not in points]
        if missing:
            raise ValueError(f"no run of band {', '.join(map(str, missing))} at code {code}")
        period = {band: 1e3 / points[(band, code)] for band in [0] + SINGLE_BITS + [FIT_BAND]}
        steps = [period[band] - period[0] for band in SINGLE_BITS]
        if min(steps) <= 0:
            raise ValueError(f"a single bit at code {code} does not slow the ring: "
                             f"steps {', '.join(f'{step:.4f}' for step in steps)} ns")

        def weights(lag):
            return [step / (1 - shift * lag / period[band])
                    for step, shift, band in zip(steps, SWITCH_LAG, SINGLE_BITS)]

        # The fitted band's period grows with lag, so the root is bracketed by the lags that
        # leave a bit no weight at all.
        bound = 0.999 * min(period[band] / shift for band, shift in zip(SINGLE_BITS, SWITCH_LAG))
        low, high = -bound, bound

        def error(lag):
            return predict_period(period[0], weights(lag), lag, FIT_BAND) - period[FIT_BAND]

        if error(low) > 0 or error(high) < 0:
            raise ValueError(f"band {FIT_BAND} at code {code} ({points[(FIT_BAND, code)]} MHz) "
                             f"is out of reach of the band law")
        for _ in range(ITERATIONS):
            middle = (low + high) / 2
            low, high = (middle, high) if error(middle) < 0 else (low, middle)
        lag = (low + high) / 2
        law[code] = (period[0], weights(lag), lag)
    return law


def predict_period(base, weights, lag, band):
    """Period in ns of one band: P = base + sum of weight * (1 - shift * lag / P)."""
    added = sum(weight for bit, weight in enumerate(weights) if band >> bit & 1)
    lagged = sum(weight * shift * lag for bit, (weight, shift) in enumerate(zip(weights, SWITCH_LAG))
                 if band >> bit & 1)
    total = base + added
    if total * total < 4 * lagged:
        raise ValueError(f"band {band} has no period under the band law (lag {lag * 1e3:.1f} ps)")
    return (total + (total * total - 4 * lagged) ** 0.5) / 2


def predict(law):
    return {(band, code): 1e3 / predict_period(*law[code], band) for band in BANDS for code in CODES}


def check_error_pct(points, table):
    """Prediction against the measured CHECK_BAND, in %, at the code where it is worse."""
    missing = [code for code in CODES if (CHECK_BAND, code) not in points]
    if missing:
        raise ValueError(f"no run of band {CHECK_BAND} at code {', '.join(map(str, missing))}")
    errors = [100 * (table[(CHECK_BAND, code)] / points[(CHECK_BAND, code)] - 1) for code in CODES]
    return max(errors, key=abs)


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
    table = predict(law)
    write_points(top / "lean_tuning.csv", table)
    print(f"lean_band31_error_pct = {check_error_pct(points, table):.3f}")
    for code in CODES:
        print(f"lean_lag_code{code}_ps = {law[code][2] * 1e3:.2f}")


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
