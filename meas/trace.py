from dataclasses import dataclass

import numpy as np

from meas import MeasurementError

# Fields of each trace line of the co-simulated logic, after the word jarim_cosim
FIELDS = ("cycle", "rst_n", "pd_q", "tc_count", "band", "dac", "dtc_ref", "dtc_osc", "gate", "n",
          "cnt_rstb", "lock", "cal_done", "cal_fail", "fallback", "otw", "dbt", "code")
CODE_LSB = 64  # code units a DAC LSB
INTEGRAL_LAG = 2  # trace cycles from a detector sample to the code step it causes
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
                 trend_limit=TREND_LIMIT_LSB, half_tolerance=HALF_DUTY_TOLERANCE):
    """First window of trace cycles, inside first..last-1, over which the loop has settled, or None.

    Settled means out of reset, lock asserted, one band, one DBT, no gated cycle, detector calls
    of both signs, the detector's duty within duty_tolerance of the duty that balances DBT and
    that of each half of the window within half_tolerance, and a code trend within trend_limit
    LSB over the window.
    """
    size = trace["cycle"].size
    if window < 4 or first < 0 or last > size:
        raise MeasurementError(f"settle window {window} in cycles {first}..{last} does not fit a trace of "
                               f"{size} cycles")
    for start in range(first, last - window + 1):
        stop = start + window
        pick = slice(start, stop)
        steady = (trace["rst_n"][pick].all() and trace["lock"][pick].all() and not trace["gate"][pick].any()
                  and np.ptp(trace["band"][pick]) == 0 and np.ptp(trace["dbt"][pick]) == 0
                  and np.ptp(trace["pd_q"][pick]) == 1)
        if not steady:
            continue
        duty, balance, trend = window_state(trace, start, stop)
        halves = (trace["pd_q"][start:start + window // 2].mean(), trace["pd_q"][start + window // 2:stop].mean())
        if (abs(duty - balance) <= duty_tolerance and abs(trend) <= trend_limit
                and all(abs(half - balance) <= half_tolerance for half in halves)):
            return Settle(start, stop, duty, balance, trend)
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
    def votes_up(self):
        return sum(1 if sample else -1 for sample in self.samples[-4:]) > 0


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


def step_one_verdict(above, below):
    """Whether step one moved OTW down from a start above its balance and up from one below.

    Each move must also follow the majority of its last four post-gate samples. Returns the
    verdict and its reason.
    """
    faults = []
    for name, move, up in (("above", above, False), ("below", below, True)):
        if move is None:
            faults.append(f"started {name}: OTW never moved")
            continue
        if len(move.samples) < 4:
            faults.append(f"started {name}: OTW moved after {len(move.samples)} post-gate samples, not 4")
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


def late_step_corrected(trace, cycle):
    """A reference that stepped late in this cycle must be called early and lower the code."""
    sample, change = step_correction(trace, cycle)
    return sample == 1 and change < 0
