import os
import re
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

import ring
from session import Session  # noqa: F401

CODE_BITS = 7
TRIM_CODE = 2**CODE_BITS - 1
CURVE_CODES = (1, 2, 4, 8, 16, 32, 64, 127)
OTW_POINTS = tuple(-code for code in reversed(CURVE_CODES)) + (0,) + CURVE_CODES

# Starting band at each corner, the band nearest 700 MHz at DAC code 512, and the step to the
# next band there. The band is moved once and the DAC code set once from the frequency of the
# first ring cycles, so that the ring runs near 700 MHz (N = 7). The DAC current rises by half
# from code 0 to full scale, and the ring's frequency goes as that current to the power 0.7.
RING_BANDS = {"tt": (5, 0.095), "slow": (4, 0.1), "fast": (7, 0.083)}
BAND_STEP = 0.085  # for a first band given from outside the three corners
RING_TARGET = 700e6
RING_RANGE = (650e6, 750e6)
START_CODE = 512
DAC_SPAN = 0.5
RING_EXPONENT = 0.7

# The multiplexer's window holds the ring still only while INJ is high, so REF is high at the
# operating point and its fall at START starts the ring through INJ. The arm latch has two
# states there, so the operating point starts it armed.
START = 1e-9
SEL_FALL = 0.45e-9  # after START, after OUT falls and before OSC first rises
REF_PERIOD = 10e-9
REF_HIGH = 5e-9
EDGE = 80e-12
STEP = "10p"
STOP_AHEAD = 2.5e-9  # each pause ends this long before the next nominal reference edge
CODE_AHEAD = 7e-9  # codes change this long before the nominal edge, five ring cycles
DECIDE = 3e-9  # Q is read this long after the reference source edge
WINDOW = 24e-12  # detector balance searched this far either side of equal pin crossings

# Select window around the injected edge, in ring periods. The window arms only once S1 has
# risen, about 0.27 periods ahead of OSC, and ARM then needs up to 0.2 ns after SEL to set
# before REFB rises. The time-out hands OUT back to OSC before SEL closes.
SEL_OPEN = 0.32
SEL_CLOSE = 0.2

# Cycle plan, from the third reference edge on. Every cycle injects its reference edge, as
# in lock. The first cycle sets the bounds of the detector's balance, the decisions of the
# later code-0 cycles narrow them, and those cycles on either side of each pair of code
# cycles give the reference for the code steps.
FIRST_CYCLE = 3  # the first two reference cycles set the band and the DAC code
PLAN = [("first", 0), ("zero", 0), ("code", 1), ("code", 2), ("zero", 0), ("code", 4), ("code", 8), ("zero", 0),
        ("code", 16), ("code", 32), ("zero", 0), ("code", 64), ("code", 127), ("inject", 0)]

# Mismatch samples are judged on offset_ps and trim_ps alone, so they skip the curve's codes and
# end after 8 reference cycles instead of 16. Four code-0 decisions can still narrow the bounds
# (five in the full plan), and the inject cycle follows code 127 in both.
SAMPLE_PLAN = [("first", 0), ("zero", 0), ("zero", 0), ("zero", 0), ("code", 127), ("inject", 0)]

VECTORS = ("refb", "osc", "out", "pdclk", "pddata", "xpd.clkb", "xpd.datab", "q", "xpd.om", "xpd.op", "sel",
           "xring.s1", "xring.xmux.arm")


class BenchError(Exception):
    pass


# WAVEFORM MEASUREMENT
def crossings(time, value, level, rising=True):
    try:
        return ring.crossings(time, value, level, rising)
    except ValueError as error:
        raise BenchError(str(error)) from None


def first_after(edges, start, name):
    later = edges[edges > start]
    if not later.size:
        raise BenchError(f"no {name} edge after {start * 1e9:.3f} ns")
    return float(later[0])


def read_waves(path):
    """Columns of an ngspice wrdata file written with one time scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path}: empty waveform file")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise BenchError(f"{path}: first line is not a vector header")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path}: a sample is not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise BenchError(f"{path}: rows do not match the header")
    waves = {name: data[:, column] for column, name in enumerate(names)}
    for name in ("time",) + tuple(f"v({vector})" for vector in VECTORS):
        if name not in waves:
            raise BenchError(f"{path}: no column {name}")
    return waves


def predict_edge(edges, target, count=7):
    """The ring's rising OSC edge nearest target, from the mean period of up to count edges."""
    if edges.size < 4:
        raise BenchError(f"only {edges.size} OSC edges before {target * 1e9:.3f} ns, need 4")
    count = min(count, edges.size - 1)
    period = (edges[-1] - edges[-1 - count]) / count
    return edges[-1] + round((target - edges[-1]) / period) * period, period


def cycle_times(waves, ref_edge, osc_edge, vdd):
    """Crossings at mid-rail for one compared edge, and the detector's decision.

    ref_edge is the reference source edge and osc_edge the predicted OSC edge. Each net's
    edge is its first crossing after the earlier of the two, less 300 ps. The detector's
    inputs are timed at its first inverters (clkb, datab), ahead of the latch's kickback.
    """
    time, half = waves["time"], vdd / 2
    start = min(ref_edge, osc_edge) - 0.3e-9
    times = {}
    for name, vector, rising in (("refb", "refb", True), ("osc", "osc", True), ("out", "out", True),
                                 ("pdclk", "pdclk", True), ("pddata", "pddata", True),
                                 ("clkb", "xpd.clkb", False), ("datab", "xpd.datab", False)):
        times[name] = first_after(crossings(time, waves[f"v({vector})"], half, rising), start, name)
    decide = ref_edge + DECIDE
    if decide > time[-1]:
        raise BenchError(f"the run ends before the decision at {decide * 1e9:.3f} ns")
    times["q"] = bool(np.interp(decide, time, waves["v(q)"]) > half)

    # The ring's edge before, through the multiplexer with SEL low
    earlier = crossings(time, waves["v(osc)"], half)
    earlier = earlier[earlier < times["osc"] - 0.3e-9]
    if not earlier.size:
        raise BenchError(f"no OSC edge before {times['osc'] * 1e9:.3f} ns")
    times["osc_before"] = float(earlier[-1])
    times["out_before"] = first_after(crossings(time, waves["v(out)"], half), times["osc_before"], "out")

    # Latch decision, from the rising detector clock to the first latch output at mid-rail
    lower = np.minimum(waves["v(xpd.om)"], waves["v(xpd.op)"])
    times["resolve"] = first_after(crossings(time, lower, half, rising=False), times["pdclk"], "latch") - times["pdclk"]
    for name in ("refb", "osc"):
        times[f"rise_{name}"] = rise_time(time, waves[f"v({name})"], times[name], half, name)
    times["skew"] = times["datab"] - times["clkb"]
    return times


def rise_time(time, value, edge, half, name):
    """10 to 90 % rise of the edge that crosses half at edge, over the edge's own swing.

    The swing runs from the lowest level since the fall before the edge to the highest level
    until the next fall or the end of the run. At the slow corner OSC does not reach the rails.
    """
    falls = crossings(time, value, half, rising=False)
    before, after = falls[falls < edge], falls[falls > edge]
    if not before.size:
        raise BenchError(f"no {name} fall before its edge at {edge * 1e9:.3f} ns")
    end = after[0] if after.size else time[-1]
    low = value[(time >= before[-1]) & (time <= edge)].min()
    high = value[(time >= edge) & (time <= end)].max()
    start = crossings(time, value, low + 0.1 * (high - low))
    start = start[(start > before[-1]) & (start <= edge)]
    stop = crossings(time, value, low + 0.9 * (high - low))
    stop = stop[(stop >= edge) & (stop <= end)]
    if not start.size or not stop.size:
        raise BenchError(f"the {name} edge at {edge * 1e9:.3f} ns has no 10 and 90 % crossings")
    return float(stop[0] - start[-1])


def check_start(waves, vdd):
    """The ring holds OUT high until the falling reference edge reaches it, then runs."""
    time, half = waves["time"], vdd / 2
    if waves["v(out)"][0] < half:
        raise BenchError("OUT is not high at the operating point, so the window does not hold the ring")
    refb = first_after(crossings(time, waves["v(refb)"], half, rising=False), START, "falling refb")
    out = crossings(time, waves["v(out)"], half, rising=False)
    if not out.size or out[0] < refb:
        raise BenchError("the ring moved before the reference started it")
    first_after(crossings(time, waves["v(osc)"], half), out[0], "OSC")


def first_lead(waves, ref_edge, vdd):
    """Reference source lead on OSC at which the detector's pins would cross together.

    The reference path is timed on the free reference edge at ref_edge, the ring's path on the
    last OSC edge at least 1 ns before it; both DTCs are at code 0.
    """
    time, half = waves["time"], vdd / 2
    refb = first_after(crossings(time, waves["v(refb)"], half), ref_edge, "refb")
    pdclk = first_after(crossings(time, waves["v(pdclk)"], half), refb, "pdclk")
    rises = crossings(time, waves["v(osc)"], half)
    earlier = rises[rises < ref_edge - 1e-9]
    if not earlier.size:
        raise BenchError(f"no OSC edge before {(ref_edge - 1e-9) * 1e9:.3f} ns")
    osc = earlier[-1]
    pddata = first_after(crossings(time, waves["v(pddata)"], half), osc, "pddata")
    if pddata > first_after(rises, osc, "OSC"):
        raise BenchError(f"the osc-side DTC did not answer the OSC edge at {osc * 1e9:.3f} ns within a period")
    return (pddata - osc) - (pdclk - refb) - (refb - ref_edge)


def arm_times(waves, opening, ref_edge, vdd):
    """Select window of one injected cycle: SEL, S1 and ARM rises, and the REFB rise.

    opening is where the SEL source rises, ref_edge the reference source edge. ARM must rise
    once between SEL and REFB and stay high until REFB, so that the reference edge takes OUT.
    """
    time, half = waves["time"], vdd / 2
    sel = first_after(crossings(time, waves["v(sel)"], half), opening, "SEL")
    refb = first_after(crossings(time, waves["v(refb)"], half), ref_edge, "refb")
    rises = crossings(time, waves["v(xring.xmux.arm)"], half)
    falls = crossings(time, waves["v(xring.xmux.arm)"], half, rising=False)
    armed = rises[(rises > sel) & (rises < refb)]
    if armed.size != 1:
        raise BenchError(f"the window opened at {sel * 1e9:.3f} ns armed {armed.size} times before the "
                         f"reference edge at {refb * 1e9:.3f} ns")
    if np.any((falls > armed[0]) & (falls < refb)):
        raise BenchError(f"the window armed at {armed[0] * 1e9:.3f} ns gave OUT back to OSC before the "
                         f"reference edge at {refb * 1e9:.3f} ns")
    s1 = crossings(time, waves["v(xring.s1)"], half)
    s1 = s1[s1 < armed[0]]
    if not s1.size:
        raise BenchError(f"no S1 edge before ARM rose at {armed[0] * 1e9:.3f} ns")
    return {"sel_open": sel, "s1_rise": float(s1[-1]), "arm": float(armed[0])}


# BALANCE SEARCH
class Bisection:
    """Bracket of the detector's balance, as the skew between its internal clock and data.

    A decision of Q = 1 (data first) at a skew s means the balance lies above s.
    """

    def __init__(self, low, high):
        if not low < high:
            raise BenchError("empty balance window")
        self.low, self.high = low, high
        self.window = (low, high)

    def update(self, skew, data_first):
        if data_first:
            self.low = max(self.low, skew)
        else:
            self.high = min(self.high, skew)
        if self.low >= self.high:
            raise BenchError(f"detector decisions contradict each other near {skew * 1e12:.2f} ps")

    def target(self):
        return (self.low + self.high) / 2

    def balance(self):
        if self.low == self.window[0] or self.high == self.window[1]:
            raise BenchError(f"the detector does not flip inside the window of {self.window[0] * 1e12:.1f} "
                             f"to {self.window[1] * 1e12:.1f} ps")
        return (self.low + self.high) / 2


# FIGURES
def ref_delay(cycle):
    return cycle["clkb"] - cycle["refb"]


def osc_delay(cycle):
    return cycle["datab"] - cycle["osc"]


def code_shifts(cycles):
    """Delay step of each code cycle on both sides, against the code-0 cycles around it.

    The code-0 delays are interpolated to the code cycle's place, which removes a slow drift.
    """
    zeros = [index for index, cycle in enumerate(cycles) if cycle["code"] == 0]
    shift_ref, shift_osc = {0: 0.0}, {0: 0.0}
    for index, cycle in enumerate(cycles):
        if cycle["code"] == 0:
            continue
        before = max((zero for zero in zeros if zero < index), default=None)
        after = min((zero for zero in zeros if zero > index), default=None)
        if before is None or after is None:
            raise BenchError(f"code {cycle['code']} has no code-0 cycle on both sides")
        weight = (index - before) / (after - before)
        for shifts, delay in ((shift_ref, ref_delay), (shift_osc, osc_delay)):
            zero = delay(cycles[before]) + weight * (delay(cycles[after]) - delay(cycles[before]))
            shifts[cycle["code"]] = delay(cycle) - zero
    return shift_ref, shift_osc


def figures(cycles, balance, plan=PLAN):
    """Bench figures from the cycles measured in the order of plan, and the balance skew.

    The curve holds the OTW points whose code the plan measures."""
    if [(cycle["kind"], cycle["code"]) for cycle in cycles] != plan:
        raise BenchError("cycles do not follow the plan")
    inject = cycles[-1]

    # Reference edge ahead of OSC at balance, and the replaced edge against the ring's own
    lead = osc_delay(inject) - ref_delay(inject) - balance
    t_mux_inj = inject["out"] - inject["refb"]
    t_mux_osc = inject["out_before"] - inject["osc_before"]
    offset = lead + t_mux_inj - t_mux_osc

    shift_ref, shift_osc = code_shifts(cycles)
    curve = {}
    for otw in (otw for otw in OTW_POINTS if abs(otw) in shift_ref):
        curve[otw] = offset - shift_ref[otw] if otw >= 0 else offset + shift_osc[-otw]
    trim_ref, trim_osc = abs(shift_ref[TRIM_CODE]), abs(shift_osc[TRIM_CODE])
    values = {
        "offset_ps": abs(offset),
        "offset_signed_ps": offset,
        "trim_ref_ps": trim_ref,
        "trim_osc_ps": trim_osc,
        "trim_ps": min(trim_ref, trim_osc),
        "dtc_lsb_ps": (trim_ref + trim_osc) / 2 / TRIM_CODE,
        "t_mux_inj_ps": t_mux_inj,
        "t_mux_osc_ps": t_mux_osc,
        "t_dtc_ref_ps": inject["pdclk"] - inject["refb"],
        "t_dtc_osc_ps": inject["pddata"] - inject["osc"],
        "pd_skew_ps": inject["pddata"] - inject["pdclk"] + balance - inject["skew"],
        "rise_refb_ps": inject["rise_refb"],
        "rise_osc_ps": inject["rise_osc"],
        "pd_resolve_ps": max(cycle["resolve"] for cycle in cycles),
    }
    return {name: value * 1e12 for name, value in values.items()}, {otw: value * 1e12 for otw, value in curve.items()}


def code_balance(cycles, search):
    """Least move of the balance at a code cycle that its decision shows, against the bounds
    from the code-0 cycles. It is 0 when every code cycle agrees with them."""
    moved = 0.0
    for cycle in cycles:
        if cycle["code"]:
            moved = max(moved, cycle["skew"] - search.high if cycle["q"] else search.low - cycle["skew"])
    return moved


def least_gap(cycles, later, earlier):
    """Least time from the earlier event to the later one over the cycles."""
    if not cycles:
        raise BenchError("no injected cycle")
    return min(cycle[later] - cycle[earlier] for cycle in cycles)


def aim(cycles, code, target):
    """Reference lead for the next cycle, so that its skew lands on target.

    The last code-0 cycle's lead is moved by its skew error and by the expected difference
    of the two code steps, scaled from the largest code measured so far.
    """
    zero = [cycle for cycle in cycles if cycle["code"] == 0][-1]
    shift_ref, shift_osc, known = {0: 0.0}, {0: 0.0}, 0
    for cycle in cycles:
        if cycle["code"]:
            shift_ref[cycle["code"]] = ref_delay(cycle) - ref_delay(zero)
            shift_osc[cycle["code"]] = osc_delay(cycle) - osc_delay(zero)
            known = max(known, cycle["code"])
    if code in shift_ref:
        difference = shift_osc[code] - shift_ref[code]
    else:
        difference = (shift_osc[known] - shift_ref[known]) * code / known if known else 0.0
    return zero["lead"] + zero["skew"] - target + difference


def write_curve(path, curve):
    lines = ["otw,offset_signed_ps"] + [f"{otw},{curve[otw]:.3f}" for otw in OTW_POINTS]
    Path(path).write_text("\n".join(lines) + "\n")


# DECK
def supply_voltage(header_text):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError("no supply voltage in SIGNOFF_VDD or the header")
    return float(match.group(1))


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def pwl(points):
    return " ".join(f"{time:.6e} {level:.4g}" for time, level in points)


def dac_code(code, frequency, target=RING_TARGET):
    """DAC code that moves the ring from frequency at code to target."""
    slope = DAC_SPAN / 1023
    wanted = round(((1 + slope * code) * (target / frequency) ** (1 / RING_EXPONENT) - 1) / slope)
    if not 0 <= wanted <= 1023:
        raise BenchError(f"the ring runs at {frequency / 1e6:.1f} MHz at DAC code {code}, so its band "
                         f"can't reach {target / 1e6:.0f} MHz")
    return wanted


def band_move(band, frequency, step=BAND_STEP, target=RING_TARGET):
    """Band expected to bring the ring from frequency to target at the same DAC code, with
    bands step apart."""
    moved = band + round(np.log(frequency / target) / np.log(1 + step))
    if not 0 <= moved <= 31:
        raise BenchError(f"the ring runs at {frequency / 1e6:.1f} MHz in band {band}, so no band reaches "
                         f"{target / 1e6:.0f} MHz")
    return moved


def nominal(cycle):
    return START + cycle * REF_PERIOD


def ref_points(edges, vdd):
    """REF high from the operating point until it falls at START, then a pulse at each edge."""
    points = [(0.0, vdd), (START, vdd), (START + EDGE, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + REF_HIGH, vdd), (edge + REF_HIGH + EDGE, 0.0)]
    return points


def sel_points(vdd, windows=()):
    """SEL high from the operating point until the ring runs, then around each injected edge."""
    points = [(0.0, vdd), (START + SEL_FALL, vdd), (START + SEL_FALL + EDGE, 0.0)]
    for opening, closing in windows:
        points += [(opening, 0.0), (opening + EDGE, vdd), (closing, vdd), (closing + EDGE, 0.0)]
    return points


def code_points(side, bit, vdd, plan=PLAN):
    """Level of one code bit over the run; both DTCs take the cycle's code."""
    points, level = [(0.0, 0.0)], 0
    for cycle, (_, code) in enumerate(plan, start=FIRST_CYCLE):
        new = (code >> bit) & 1
        if new != level:
            change = nominal(cycle) - CODE_AHEAD
            points += [(change, level * vdd), (change + EDGE, new * vdd)]
            level = new
    return points


def netlist(vdd, band, dac_code, plan=PLAN):
    lines = [
        "pdmux detector, DTC pair and multiplexer at ring rate",
        ".include header.spice",
        ".include cells.spice",
        "",
        f"VDD vdd 0 {vdd}",
        "",
        "* BIAS AND FINE TUNING",
        "Xbias vdd 0 nbias pbias bias",
        "Xdac vdd 0 nbias " + " ".join(f"d{bit}" for bit in range(10)) + " ictrl dac",
        "Cw_ictrl ictrl 0 5f",
    ]
    for bit, level in enumerate(bits(dac_code, 10)):
        lines += [f"Vd{bit} ld{bit} 0 {level * vdd}", f"Xbd{bit} ld{bit} 0 0 vdd vdd d{bit} sky130_fd_sc_hd__buf_2"]
    for bit, level in enumerate(bits(band, 5)):
        lines += [f"Vb{bit} lb{bit} 0 {level * vdd}", f"Xbb{bit} lb{bit} 0 0 vdd vdd b{bit} sky130_fd_sc_hd__buf_2"]
    lines += [
        "",
        "* REFERENCE",
        f"Vref ref_src 0 pwl({pwl(ref_points([nominal(cycle) for cycle in range(1, len(plan) + FIRST_CYCLE)], vdd))})",
        "Xref_drive ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        "Xrefbuf vdd 0 ref refb refbuf",
        "Cw_refb refb 0 4f",
        "",
        "* RING",
        f"Vsel sel_src 0 pwl({pwl(sel_points(vdd))})",
        "Xsel_drive sel_src 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2",
        "Cw_sel sel 0 3f",
        "Xring vdd 0 refb sel b0 b1 b2 b3 b4 ictrl osc out ring_core",
        "",
        "* RING LOADS",
        # The counter's OSC input, its clock inputs lumped into one inverter, and the output
        # buffer's first inverter
        "Xcounter_osc counter_osc osc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "Xcounter_clk_n counter_clk out 0 0 sky130_fd_pr__nfet_01v8 w=1.42 l=0.15 ad=0.41 as=0.41 pd=3.42 ps=3.42",
        "Xcounter_clk_p counter_clk out vdd vdd sky130_fd_pr__pfet_01v8 w=2.34 l=0.15 ad=0.68 as=0.68 pd=5.26 ps=5.26",
        "Xoutbuf_n outbuf_in out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "Xoutbuf_p outbuf_in out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "",
        "* DTC PAIR",
        "Xdtc_ref vdd 0 nbias refb " + " ".join(f"cr{bit}" for bit in range(CODE_BITS)) + " pdclk dtc",
        "Xdtc_osc vdd 0 nbias osc " + " ".join(f"co{bit}" for bit in range(CODE_BITS)) + " pddata dtc",
        "Cw_pdclk pdclk 0 2f",
        "Cw_pddata pddata 0 2f",
    ]
    for side in ("cr", "co"):
        for bit in range(CODE_BITS):
            lines += [f"V{side}{bit} l{side}{bit} 0 pwl({pwl(code_points(side, bit, vdd, plan))})",
                      f"Xb{side}{bit} l{side}{bit} 0 0 vdd vdd {side}{bit} sky130_fd_sc_hd__buf_2"]
    lines += [
        "",
        "* DETECTOR",
        "Xpd vdd 0 pdclk pddata q qb pd",
        "Xq_n q_load q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
        "Xq_p q_load q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
        "Cw_q q 0 2f",
        "Cw_qb qb 0 2f",
        f".ic v(xring.xmux.arm)={vdd} v(xring.xmux.armb)=0",
        ".options method=trap klu",
        ".end",
    ]
    return lines


def run(folder, vdd, band, step, log, plan=PLAN):
    """The run, paused before each reference edge to aim it; returns the cycles, the balance,
    the ring's frequency and the DAC code."""
    deck = folder / "pdmux.spice"
    deck.write_text("\n".join(netlist(vdd, band, START_CODE, plan)) + "\n")
    waves_file = folder / "pdmux_waves.txt"
    last = len(plan) + FIRST_CYCLE - 1
    stop = nominal(last) + DECIDE + 0.5e-9
    write = f"wrdata {waves_file.name} " + " ".join(f"v({vector})" for vector in VECTORS)
    session = Session(folder, deck.name, log, BenchError)
    try:
        session.send("set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                     f"stop when time > {nominal(1) - STOP_AHEAD:.6e}", f"tran {STEP} {stop:.6e}")

        # Band, then DAC code, for 700 MHz, each a reference cycle ahead of the next
        for cycle in (1, 2):
            session.send(write)
            waves = read_waves(waves_file)
            if cycle == 1:
                check_start(waves, vdd)
            rising = crossings(waves["time"], waves["v(osc)"], vdd / 2)
            _, period = predict_edge(rising[rising > nominal(cycle - 1) + 1e-9], nominal(cycle))
            if cycle == 1:
                band = band_move(band, 1 / period, step)
                commands = [f"alter vb{bit} dc={level * vdd}" for bit, level in enumerate(bits(band, 5))]
            else:
                code_set = dac_code(START_CODE, 1 / period)
                commands = [f"alter vd{bit} dc={level * vdd}" for bit, level in enumerate(bits(code_set, 10))]
            session.send(*commands, "delete all", f"stop when time > {nominal(cycle + 1) - STOP_AHEAD:.6e}", "resume")
        settled = nominal(2) - STOP_AHEAD + 1.5e-9

        ref_edges = [nominal(cycle) for cycle in range(last + 1)]
        osc_edges, cycles, search, windows = [None] * (last + 1), [], None, []
        for cycle in range(FIRST_CYCLE, last + 2):
            session.send(write)
            waves = read_waves(waves_file)
            end = min(nominal(cycle) - STOP_AHEAD, stop)
            if waves["time"][-1] < end * (1 - 1e-6):
                raise BenchError(f"the run stopped at {waves['time'][-1] * 1e9:.3f} ns, before {end * 1e9:.3f} ns")

            # Previous cycle's decision
            if cycle > FIRST_CYCLE:
                kind, code = plan[cycle - FIRST_CYCLE - 1]
                times = cycle_times(waves, ref_edges[cycle - 1], osc_edges[cycle - 1], vdd)
                times.update(kind=kind, code=code, lead=ref_edges[cycle - 1] - osc_edges[cycle - 1])
                times.update(arm_times(waves, windows[-1][0], ref_edges[cycle - 1], vdd))
                cycles.append(times)
                if kind == "first":
                    centre = times["skew"] - (times["pddata"] - times["pdclk"])
                    search = Bisection(centre - WINDOW, centre + WINDOW)
                elif code == 0:
                    search.update(times["skew"], times["q"])
                window = ", ".join(f"{label} {(times[name] - times['osc']) * 1e12:.1f}" for label, name in
                                   (("S1", "s1_rise"), ("SEL", "sel_open"), ("ARM", "arm"), ("REFB", "refb")))
                log.write(f"cycle {len(cycles)} {kind} code {code}: skew {times['skew'] * 1e12:.3f} ps, "
                          f"Q {int(times['q'])}, ref {ref_delay(times) * 1e12:.3f} ps, "
                          f"osc {osc_delay(times) * 1e12:.3f} ps, bounds {search.low * 1e12:.3f} "
                          f"to {search.high * 1e12:.3f} ps, from OSC {window} ps\n")
                settled = ref_edges[cycle - 1] + 0.8e-9
            if cycle > last:
                break

            # This cycle's reference edge, aimed at the middle of the bracket
            kind, code = plan[cycle - FIRST_CYCLE]
            rising = crossings(waves["time"], waves["v(osc)"], vdd / 2)
            osc_edges[cycle], period = predict_edge(rising[rising > settled], nominal(cycle))
            lead = aim(cycles, code, search.target()) if cycles else first_lead(waves, ref_edges[2], vdd)
            ref_edges[cycle] = osc_edges[cycle] + lead
            commands = [f"alter @vref[pwl] = [ {pwl(ref_points(ref_edges[1:], vdd))} ]"]
            windows.append((osc_edges[cycle] - SEL_OPEN * period, osc_edges[cycle] + SEL_CLOSE * period))
            commands.append(f"alter @vsel[pwl] = [ {pwl(sel_points(vdd, windows))} ]")
            commands.append("delete all")
            if cycle < last:
                commands.append(f"stop when time > {nominal(cycle + 1) - STOP_AHEAD:.6e}")
            commands.append("resume")
            session.send(*commands)

        rising = crossings(waves["time"], waves["v(osc)"], vdd / 2)
        free = rising[(rising > nominal(2) - STOP_AHEAD + 1.5e-9) & (rising < nominal(FIRST_CYCLE + 1) - 1e-9)]
        frequency = (free.size - 1) / (free[-1] - free[0]) if free.size > 4 else 0.0
    finally:
        session.close()
    return cycles, search, frequency, band, code_set


def measure(run_dir, vdd, band, plan=PLAN, step=BAND_STEP):
    """The run and its figures: values, DTC curve, ring frequency, band and DAC code."""
    with open(run_dir / "pdmux.log", "w") as log:
        cycles, search, frequency, band, code = run(run_dir, vdd, band, step, log, plan)
    if not RING_RANGE[0] <= frequency <= RING_RANGE[1]:
        raise BenchError(f"the ring runs at {frequency / 1e6:.1f} MHz at band {band}, code {code}, "
                         f"outside {RING_RANGE[0] / 1e6:.0f} to {RING_RANGE[1] / 1e6:.0f} MHz")
    values, curve = figures(cycles, search.balance(), plan)
    values["code_balance_ps"] = code_balance(cycles, search) * 1e12
    values["sel_after_s1_ps"] = least_gap(cycles, "sel_open", "s1_rise") * 1e12
    values["arm_ahead_ps"] = least_gap(cycles, "refb", "arm") * 1e12
    return values, curve, frequency, band, code


# MAIN
def plan_for(seed):
    """The full plan for a corner run (no seed), the short one for a mismatch sample."""
    if seed == "":
        return PLAN
    if not re.fullmatch(r"[0-9]+", seed) or int(seed) < 1:
        raise BenchError(f"SIGNOFF_SEED is '{seed}', not a sample number")
    return SAMPLE_PLAN


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        sys.exit(f"pdmux: {missing} is not set")
    if corner not in RING_BANDS:
        sys.exit(f"pdmux: no ring band for corner '{corner}' (known: {', '.join(RING_BANDS)})")
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        header_text = header.read_text()
        for source, name in ((header, "header.spice"), (cells, "cells.spice")):
            if not (run_dir / name).exists() or not (run_dir / name).samefile(source):
                shutil.copyfile(source, run_dir / name)
        vdd = supply_voltage(header_text)
        band, step = RING_BANDS[corner]
        plan = plan_for(os.environ.get("SIGNOFF_SEED", ""))
        values, curve, frequency, band, code = measure(run_dir, vdd, band, plan, step)
    except (BenchError, OSError) as error:
        sys.exit(f"pdmux: {error}")
    if plan is PLAN:
        write_curve(run_dir / "dtc_curve.csv", curve)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["f_osc_mhz"] = frequency / 1e6
    values["ring_band"] = band
    values["ring_dac_code"] = code
    values["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in values.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
