import math
from dataclasses import dataclass
from statistics import NormalDist

import numpy as np

from meas import MeasurementError

# Fields of each trace line of the co-simulated logic, after the word jarim_cosim
FIELDS = ("cycle", "rst_n", "pd_q", "tc_count", "band", "dac", "dtc_ref", "dtc_osc", "gate", "n",
          "cnt_rstb", "lock", "cal_done", "cal_fail", "fallback", "otw", "dbt", "code")
CODE_LSB = 64  # code units a DAC LSB
INTEGRAL_LAG = 2  # trace cycles from a detector sample to the code step it causes
STEP_ONE_THRESHOLD = 3  # sum of post-gate signs at which step one moves OTW (rtl/offset_cal.sv)
SETTLE_WINDOW = 16
DUTY_TOLERANCE = 3 / 16
TREND_LIMIT_LSB = 0.25
# A drift that the integral path can't follow carries the detector's duty from one side of its
# balance to the other within a window. Each half of the window must lie within this of the
# balance too; eight calls at a duty of one half stay within it with a probability of 0.99.
HALF_DUTY_TOLERANCE = 3 / 8


def read_trace(text, source="log"):
    """The logic's trace lines, one a clock edge, as arrays by field name."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        # ngspice's progress lines carry no newline, so a trace line can start mid-line.
        if "jarim_cosim" not in line:
            continue
        fields = line[line.index("jarim_cosim"):].split()
        if len(fields) != len(FIELDS) + 1:
            raise MeasurementError(f"{source}, line {number}: trace line with {len(fields) - 1} fields, "
                                   f"expected {len(FIELDS)}")
        try:
            rows.append([int(value) for value in fields[1:]])
        except ValueError:
            raise MeasurementError(f"{source}, line {number}: trace field is not an integer") from None
    if not rows:
        raise MeasurementError(f"{source}: no trace lines from the logic")
    table = np.array(rows, dtype=np.int64)
    if table[0, 0] != 0 or np.any(np.diff(table[:, 0]) != 1):
        raise MeasurementError(f"{source}: trace cycles do not count up from 0")
    return {name: table[:, index] for index, name in enumerate(FIELDS)}


def balance_duty(dbt):
    """Share of detector ones at which the integral path's mean step is zero with this DBT."""
    return 0.5 + dbt / 256


# DETECTOR BALANCE
BALANCE_CALLS = 8  # least pairs of error and call for a balance
BALANCE_SEARCH_SIGMAS = 10  # the balance is sought this many sigma beyond the errors


def _mills(z):
    """phi(z) / Phi(z), also far into the lower tail."""
    if z < -30:
        return -z - 1 / z
    return math.exp(-z * z / 2) / math.sqrt(2 * math.pi) / (0.5 * math.erfc(-z / math.sqrt(2)))


def _score(balance, errors, calls, sigma, sign):
    """Derivative in balance of the log-likelihood that a call is 1 with probability
    Phi(sign * (error - balance) / sigma); it falls as balance rises."""
    total = 0.0
    for error, call in zip(errors, calls):
        z = sign * (error - balance) / sigma
        if call:
            total -= sign * _mills(z)
        else:
            total += sign * _mills(-z)
    return total / sigma


def _log_likelihood(balance, errors, calls, sigma, sign):
    total = 0.0
    for error, call in zip(errors, calls):
        z = sign * (error - balance) / sigma
        p = 0.5 * math.erfc(-z / math.sqrt(2)) if call else 0.5 * math.erfc(z / math.sqrt(2))
        total += math.log(p) if p > 0 else -0.5 * z * z - math.log(abs(z) * math.sqrt(2 * math.pi))
    return total


def _most_likely(errors, calls, sigma, sign):
    low = float(errors.min()) - BALANCE_SEARCH_SIGMAS * sigma
    high = float(errors.max()) + BALANCE_SEARCH_SIGMAS * sigma
    if _score(low, errors, calls, sigma, sign) < 0 or _score(high, errors, calls, sigma, sign) > 0:
        return None
    for _ in range(200):
        middle = (low + high) / 2
        if _score(middle, errors, calls, sigma, sign) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def detector_balance(errors, calls, sigma):
    """Replaced-cycle error (s) at which the detector calls the ring early half the time.

    errors are the replaced-cycle errors of a run's reference cycles and calls the detector's
    samples on the same cycles (1: ring early). With timing noise of rms sigma at the detector,
    a call is 1 with probability Phi((error - balance) / sigma); this is the most likely balance.
    The calls must rise with the error: a run whose calls fit the other sign better fails, and so
    does one whose balance lies outside its errors."""
    errors = np.asarray(errors, dtype=float)
    calls = np.asarray(calls)
    if errors.shape != calls.shape or errors.ndim != 1:
        raise MeasurementError(f"{errors.size} errors against {calls.size} calls")
    if errors.size < BALANCE_CALLS:
        raise MeasurementError(f"{errors.size} pairs of error and call, at least {BALANCE_CALLS} needed")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("an error is not a finite number")
    if not np.all((calls == 0) | (calls == 1)):
        raise MeasurementError("a call is neither 0 nor 1")
    if not (np.isfinite(sigma) and sigma > 0):
        raise MeasurementError(f"timing noise {sigma} is not a positive number")
    if calls.all() or not calls.any():
        raise MeasurementError(f"every call is {int(calls[0])}, so the errors do not reach the balance")
    balance = _most_likely(errors, calls, sigma, 1)
    mirrored = _most_likely(errors, calls, sigma, -1)
    if balance is None:
        raise MeasurementError("no balance within the search range")
    if mirrored is not None and (_log_likelihood(mirrored, errors, calls, sigma, -1)
                                 > _log_likelihood(balance, errors, calls, sigma, 1)):
        raise MeasurementError("the calls fall as the error rises: the call or the error has the wrong sign")
    if not errors.min() <= balance <= errors.max():
        raise MeasurementError(f"the balance {balance * 1e12:+.2f} ps lies outside the errors, "
                               f"{errors.min() * 1e12:+.2f} to {errors.max() * 1e12:+.2f} ps")
    return balance


def balance_error(balance, sigma, dbt):
    """Replaced-cycle error (s) at which the calls reach the duty that balances DBT."""
    duty = balance_duty(dbt)
    if not 0 < duty < 1:
        raise MeasurementError(f"DBT {dbt} asks for a duty of {duty}")
    return balance + sigma * NormalDist().inv_cdf(duty)


# SETTLE TEST
@dataclass
class Settle:
    start: int  # first trace cycle of the window
    stop: int  # cycle after the window
    duty: float
    balance: float
    trend_lsb: float  # code trend over the window


def window_state(trace, start, stop):
    """Detector duty, its balance and the code trend (LSB over the window) of trace cycles start..stop-1."""
    pick = slice(start, stop)
    code = trace["code"][pick] / CODE_LSB
    cycles = np.arange(code.size)
    slope = np.polyfit(cycles, code, 1)[0]
    return float(trace["pd_q"][pick].mean()), balance_duty(float(trace["dbt"][pick].mean())), float(slope * code.size)


def settle_point(trace, first, last, window=SETTLE_WINDOW, duty_tolerance=DUTY_TOLERANCE,
                 trend_limit=TREND_LIMIT_LSB, half_tolerance=HALF_DUTY_TOLERANCE, measured=0):
    """First window of trace cycles, inside first..last-1, over which the loop has settled and
    after which the next `measured` cycles, also inside, pass the same test; or None.

    Settled means out of reset, lock asserted, one band, one DBT, no gated cycle, detector calls
    of both signs, the detector's duty within duty_tolerance of the duty that balances DBT and
    that of each half of the window within half_tolerance, and a code trend within trend_limit
    LSB over the window.
    """
    size = trace["cycle"].size
    if window < 4 or measured < 0 or 0 < measured < 4 or first < 0 or last > size:
        raise MeasurementError(f"settle window {window} and {measured} measured cycles in cycles {first}..{last} "
                               f"do not fit a trace of {size} cycles")

    def passes(start, stop):
        pick = slice(start, stop)
        steady = (trace["rst_n"][pick].all() and trace["lock"][pick].all() and not trace["gate"][pick].any()
                  and np.ptp(trace["band"][pick]) == 0 and np.ptp(trace["dbt"][pick]) == 0
                  and np.ptp(trace["pd_q"][pick]) == 1)
        if not steady:
            return None
        duty, balance, trend = window_state(trace, start, stop)
        middle = start + (stop - start) // 2
        halves = (trace["pd_q"][start:middle].mean(), trace["pd_q"][middle:stop].mean())
        if (abs(duty - balance) <= duty_tolerance and abs(trend) <= trend_limit
                and all(abs(half - balance) <= half_tolerance for half in halves)):
            return Settle(start, stop, duty, balance, trend)
        return None

    for start in range(first, last - window - measured + 1):
        settle = passes(start, start + window)
        if settle is not None and (measured == 0 or passes(settle.stop, settle.stop + measured) is not None):
            return settle
    return None


# STEP ONE
@dataclass
class OtwMove:
    cycle: int  # trace cycle whose edge moved OTW
    before: int
    after: int
    samples: list  # post-gate detector samples since the last move, oldest first

    @property
    def up(self):
        return self.after > self.before

    @property
    def votes(self):
        """Sum of the post-gate signs since the last move, +1 for a sample of 1."""
        return sum(1 if sample else -1 for sample in self.samples)

    @property
    def votes_up(self):
        return self.votes > 0


def first_otw_move(trace):
    """The first OTW move of a run with the post-gate samples before it, or None."""
    otw = trace["otw"]
    moved = np.flatnonzero(np.diff(otw) != 0)
    if moved.size == 0:
        return None
    cycle = int(moved[0])
    # A gated REF edge at cycle k is sampled by the detector in cycle k + 1.
    gated = np.flatnonzero(trace["gate"][:cycle] == 1)
    samples = [int(trace["pd_q"][k + 1]) for k in gated if k + 1 <= cycle]
    return OtwMove(cycle, int(otw[cycle]), int(otw[cycle + 1]), samples)


def step_one_verdict(above, below, threshold=STEP_ONE_THRESHOLD):
    """Whether step one moved OTW down from a start above its balance and up from one below.

    Each move must also come when the sum of its post-gate signs reaches the threshold, and go
    the way that sum says. Returns the verdict and its reason.
    """
    faults = []
    for name, move, up in (("above", above, False), ("below", below, True)):
        if move is None:
            faults.append(f"started {name}: OTW never moved")
            continue
        if abs(move.votes) != threshold:
            faults.append(f"started {name}: OTW moved at a post-gate sum of {move.votes} "
                          f"({move.samples}), not +-{threshold}")
        if move.up != up:
            faults.append(f"started {name}: OTW moved {'up' if move.up else 'down'} "
                          f"({move.before} to {move.after})")
        if move.up != move.votes_up:
            faults.append(f"started {name}: the move disagrees with the post-gate samples {move.samples}")
    return not faults, "; ".join(faults)


# CORRECTION AFTER A REFERENCE STEP
def step_correction(trace, cycle):
    """Detector sample of trace cycle `cycle` and the code change that it causes.

    The logic registers the sample before the accumulator, so the sample printed in cycle k moves
    the code from cycle k + INTEGRAL_LAG - 1 to cycle k + INTEGRAL_LAG.
    """
    last = cycle + INTEGRAL_LAG
    if last >= trace["cycle"].size:
        raise MeasurementError(f"the trace ends before cycle {last}")
    return int(trace["pd_q"][cycle]), int(trace["code"][last] - trace["code"][last - 1])


def sample_step(dbt, early, gain):
    """Code change (1/CODE_LSB LSB) that one detector sample makes at the tracking gain: the
    integral path adds (128 + DBT) for a sample that calls the ring slow and (DBT - 128) for one
    that calls it early, both shifted by 7 - gain, to a code that drops 10 guard bits."""
    if not 0 <= gain <= 7:
        raise MeasurementError(f"tracking gain {gain} outside 0..7")
    return ((-128 if early else 128) + dbt) * 2.0 ** (7 - gain) / 2 ** 10


def late_step_corrected(trace, cycle, gain):
    """A reference that stepped late in this cycle must be called early, and the code must move by
    the step of an early call rather than that of the other sign. With DBT near its bound one
    early call moves the code by half a unit or less, which the printed code may round to none."""
    sample, change = step_correction(trace, cycle)
    dbt = int(trace["dbt"][cycle])
    right, wrong = sample_step(dbt, True, gain), sample_step(dbt, False, gain)
    return sample == 1 and abs(change - right) < abs(change - wrong)
