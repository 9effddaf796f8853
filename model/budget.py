#!/usr/bin/env python3
import argparse
import csv
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import MeasurementError  # noqa: E402
from meas.edges import falling_edges, rising_edges  # noqa: E402
from meas.wrdata import read_wrdata  # noqa: E402

# LOOP
N = 7
FREF = 100e6
K_I = 1 / 32
FRACTION_BITS = 6
FULL_SCALE = 1023
LOOP_DELAY = 2  # reference cycles from the detector decision to the DAC
BAND = (10e3, 50e6)
GRID_POINTS = 400

# RING SENSITIVITY RUN
# Ten kicks a node, five nodes: four on each edge and one in each plateau. The order steps
# about a quarter cycle each time, so that a kick finds its next event soon after the gap.
KICK_TARGETS = (("rise", 0.1), ("high", None), ("fall", 0.9), ("low", None), ("rise", 0.37),
                ("fall", 0.63), ("rise", 0.63), ("fall", 0.37), ("rise", 0.9), ("fall", 0.1))
RING_NODES = ("OUT", "ring_S1", "ring_S2", "OSC", "ring_mux_NOSC")
KICKS = len(KICK_TARGETS) * len(RING_NODES)
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 10e-12
KICK_GAP = 1.2  # ring cycles from a kick to the earliest next one
SETTLED = 0.6  # ring cycles from a kick to the edge that measures it
# The kick plan takes 1.5 ring cycles a kick at tt and slow, and the last kick needs two
# cycles after it, so 1.6 leaves about six cycles to spare.
STOP_CYCLES_PER_KICK = 1.6
SETTLE_CYCLES = 10
STEPS_PER_CYCLE = 150
RESET = 0.3e-9
EDGE = 80e-12

# DETECTOR PATH
# Nodes that carry the compared edges, in the order they switch, with the transition that
# counts: the reference through its buffer and DTC to the latch clock, OSC through its DTC
# to the latch input.
REFERENCE_NODES = (("REFB_mid", "fall"), ("REFB", "rise"))
DETECTOR_NODES = (("dref_na", "fall"), ("dref_rin", "rise"), ("dref_x", "fall"), ("PDCLK", "rise"),
                  ("pd_clkb", "fall"), ("pd_clki", "rise"),
                  ("dosc_na", "fall"), ("dosc_rin", "rise"), ("dosc_x", "fall"), ("PDDATA", "rise"),
                  ("pd_datab", "fall"), ("pd_data2", "rise"), ("pd_data3", "fall"), ("pd_datai", "rise"))
OUTPUT_NODES = (("obuf_S1", "fall"), ("obuf_S2", "rise"), ("obuf_S3", "fall"), ("CLKOUT", "rise"))
EDGE_POINTS = 8
SLEW_NODES = ("PDDATA", "pd_datai")  # where a seeded voltage can stand for the detector's timing noise

EDGE_NODES = REFERENCE_NODES + DETECTOR_NODES + OUTPUT_NODES
SAVED = (*RING_NODES, "ICTRL", "ring_NG", "REF", "SEL", *(node for node, _ in EDGE_NODES))

# NOISE ANALYSIS
NOISE_START, NOISE_STOP = 1e3, 1e9  # one point a decade
DAC_STEP = 32  # codes either side of the operating code for the LSB current
NG_DIODE = "@m.xring_c.xmnd.msky130_fd_pr__nfet_01v8"
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
PARAMETER_KEYS = ("band_low_mhz", "band_high_mhz", "dtc_lsb_ps", "t_mux_inj_ps", "offset_ps")


class BudgetError(Exception):
    pass


# LOOP SHAPING

def bang_bang_gain(k_t, sigma):
    """Period change per detector sample, linearised: K_T K_I K_bb with K_bb = sqrt(2/pi)/sigma."""
    if not (k_t > 0 and sigma > 0):
        raise BudgetError("K_T and the detector's timing error must be positive")
    return k_t * K_I * math.sqrt(2 / math.pi) / sigma


def crossover_hz(gain, n=N, fref=FREF):
    return fref * n * gain / (2 * math.pi)


def transfers(f, gain, n=N, fref=FREF, delay=LOOP_DELAY):
    """Transfer of each input to the n output edges of a reference cycle.

    Edge k = 0 is the injected reference edge. Within a reference cycle edge k carries the
    reference error r, the ring's own period errors p_1 .. p_k and k times the period error
    of the DAC setting. The detector compares the ring's own edge n with the next reference
    edge, and the integral path moves the period by -gain times that, `delay` cycles later.
    Returns arrays of shape (len(f), n): "period" (a list, one per ring period p_i),
    "frequency" (a period error common to the cycle), "reference" and "detector".
    """
    f = np.asarray(f, dtype=float)
    z = np.exp(2j * np.pi * f / fref)
    loop = gain * z ** (-delay) / (z - 1 + gain * n * z ** (-delay))
    k = np.arange(n)[None, :]
    loop = loop[:, None]
    return {
        "period": [(k >= i).astype(float) - k * loop for i in range(1, n + 1)],
        "frequency": k * (1 - n * loop),
        "reference": 1 - k * loop * (1 - z[:, None]),
        "detector": -k * loop,
    }


def output_psd(f, transfer, input_psd, n=N, fref=FREF):
    """Time-averaged two-sided PSD (s^2/Hz) of the interleaved output edges.

    input_psd is two-sided at the reference rate, so that a white input of variance s^2
    has s^2 / fref.
    """
    f = np.asarray(f, dtype=float)
    phase = np.exp(-2j * np.pi * f[:, None] * np.arange(n)[None, :] / (n * fref))
    gain = np.abs(np.sum(transfer * phase, axis=1)) ** 2
    return gain * np.asarray(input_psd, dtype=float) / n ** 2


def integrate(f, psd, low=BAND[0], high=BAND[1]):
    """rms jitter (s) of a two-sided PSD over low .. high, both sidebands."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != psd.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise BudgetError("frequency grid must rise and match the PSD")
    if low < f[0] * (1 - 1e-9) or high > f[-1] * (1 + 1e-9) or not low < high:
        raise BudgetError("integration band outside the grid")
    if np.any(~np.isfinite(psd)) or np.any(psd < 0):
        raise BudgetError("PSD holds negative or non-finite values")
    pick = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    x, y = np.log(f[pick]), psd[pick] * f[pick]
    return math.sqrt(2 * np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))


def grid(low=BAND[0], high=BAND[1], points=GRID_POINTS):
    return np.geomspace(low, high, points)


def phase_noise_dbc(psd, f_out=N * FREF):
    """Single-sideband phase noise of a two-sided timing PSD."""
    return 10 * np.log10((2 * np.pi * f_out) ** 2 * np.asarray(psd))


# NOISE SPECTRA

def white_flicker(freqs, spectrum):
    """One-sided current PSD (A^2/Hz) fitted as W + F/f; returns (W, F)."""
    freqs = np.asarray(freqs, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if freqs.size < 3 or freqs.shape != spectrum.shape:
        raise BudgetError("a noise spectrum needs three frequencies or more")
    if np.any(~np.isfinite(spectrum)) or np.any(spectrum <= 0):
        raise BudgetError("noise spectrum holds non-positive values")
    # Relative error is weighted, so the white floor is not lost under the flicker.
    design = np.column_stack([np.ones_like(freqs), 1 / freqs]) / spectrum[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(freqs), rcond=None)
    return max(white, 0.0), max(flicker, 0.0)


def cyclic_mean(phase, values):
    """Mean over one cycle of samples taken at phases in [0, 1), trapezoid on the circle."""
    phase = np.asarray(phase, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phase.size < 2 or phase.shape != values.shape:
        raise BudgetError("a cycle mean needs two samples or more")
    order = np.argsort(phase)
    x = np.append(phase[order], phase[order][0] + 1)
    y = np.append(values[order], values[order][0])
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))


def ring_noise(phase, sensitivity, white, flicker, rising):
    """Ring timing noise of one node from its phase sensitivity and its noise at bias points.

    sensitivity is the time shift per injected charge (s/C), white and flicker the node's
    short-circuit current noise W + F/f (one-sided), rising whether the node rises at that
    point. Returns (D, K): the white variance growth (s^2 per s) and the fractional
    frequency flicker, S_nu = K/f one-sided. Pull-up and pull-down devices are independent
    flicker sources, told apart by the direction of the node.
    """
    h = np.asarray(sensitivity, dtype=float)
    growth = cyclic_mean(phase, h ** 2 * np.asarray(white)) / 2
    amplitude = h * np.sqrt(np.asarray(flicker, dtype=float))
    rising = np.asarray(rising, dtype=bool)
    coefficient = sum(cyclic_mean(phase, np.where(rising == side, amplitude, 0.0)) ** 2 for side in (True, False))
    return growth, coefficient


def edge_noise(times, white, flicker, current):
    """Timing noise of one driven edge up to its mid-swing crossing.

    A charge q on the node during the ramp moves the crossing by q / I, where I is the
    current that drives the node. Returns the white variance (s^2) of one edge and the
    flicker coefficient c of the edge time, S = c^2 / f one-sided.
    """
    times = np.asarray(times, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise BudgetError("edge points must rise in time")
    if np.any(current <= 0):
        raise BudgetError("an edge point carries no current")
    variance = np.trapezoid(np.asarray(white) / 2 / current ** 2, times)
    coefficient = np.trapezoid(np.sqrt(np.asarray(flicker)) / current, times)
    return float(variance), float(coefficient)


def loglog(f, freqs, values):
    """Straight-line interpolation on log axes, held flat beyond the ends."""
    freqs, values = np.asarray(freqs, dtype=float), np.asarray(values, dtype=float)
    if freqs.size < 2 or np.any(np.diff(freqs) <= 0) or np.any(values <= 0):
        raise BudgetError("a spectrum needs two rising frequencies and positive values")
    return np.exp(np.interp(np.log(f), np.log(freqs), np.log(values)))


def input_psds(f, terms):
    """Two-sided reference-rate PSDs of the budget's inputs from the measured terms."""
    t_out = 1 / (N * FREF)
    z = np.exp(2j * np.pi * f / FREF)
    quantisation = (1 - 2.0 ** (-2 * FRACTION_BITS)) / 12  # LSB^2
    return {
        "ring_white": np.full_like(f, terms["ring_period_var"] / FREF),
        "ring_flicker": t_out ** 2 * terms["ring_flicker"] / (2 * f),
        "dac": t_out ** 2 * loglog(f, terms["dac_freqs"], terms["dac_spectrum"]) / 2,
        "delta_sigma": terms["k_t"] ** 2 * np.abs(1 - 1 / z) ** 2 * quantisation / FREF,
        "detector": terms["detector_var"] / FREF + terms["detector_flicker"] / (2 * f),
        "reference": terms["reference_var"] / FREF + terms["reference_flicker"] / (2 * f),
    }


def budget(terms, f=None):
    """Output jitter (s) of each source over the band, its PSD, and the loop figures."""
    f = grid() if f is None else f
    sigma = math.sqrt(terms["detector_var"] + 2 * terms["reference_var"] + N * terms["ring_period_var"])
    gain = bang_bang_gain(terms["k_t"], sigma)
    shape = transfers(f, gain)
    inputs = input_psds(f, terms)
    psd = {
        "ring_white": sum(output_psd(f, transfer, inputs["ring_white"]) for transfer in shape["period"]),
        "ring_flicker": output_psd(f, shape["frequency"], inputs["ring_flicker"]),
        "dac": output_psd(f, shape["frequency"], inputs["dac"]),
        "delta_sigma": output_psd(f, shape["frequency"], inputs["delta_sigma"]),
        "detector": output_psd(f, shape["detector"], inputs["detector"]),
        "reference": output_psd(f, shape["reference"], inputs["reference"]),
        # Every output edge passes the buffer once, so its noise is white at the output rate.
        "output_buffer": terms["output_var"] / (N * FREF) + terms["output_flicker"] / (2 * f),
    }
    jitter = {name: integrate(f, value) for name, value in psd.items()}
    total = math.sqrt(sum(value ** 2 for value in jitter.values()))
    return {"jitter": jitter, "total": total, "psd": psd, "f": f, "sigma": sigma,
            "crossover_hz": crossover_hz(gain)}


# INPUTS

def read_params(path):
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except FileNotFoundError:
        raise BudgetError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path}: not JSON ({error})") from None
    if not isinstance(params, dict):
        raise BudgetError(f"{path}: not a parameter object")
    missing = [key for key in PARAMETER_KEYS if key not in params]
    if missing:
        raise BudgetError(f"{path}: no {', '.join(missing)}")
    for key in ("band_low_mhz", "band_high_mhz"):
        values = params[key]
        if not (isinstance(values, list) and len(values) == 32
                and all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in values)):
            raise BudgetError(f"{path}: {key} must hold 32 positive numbers")
    if any(high <= low for low, high in zip(params["band_low_mhz"], params["band_high_mhz"])):
        raise BudgetError(f"{path}: a band does not rise with the DAC code")
    for key in ("dtc_lsb_ps", "t_mux_inj_ps", "offset_ps"):
        if not isinstance(params[key], (int, float)) or not math.isfinite(params[key]):
            raise BudgetError(f"{path}: {key} is not a number")
    if params["dtc_lsb_ps"] <= 0:
        raise BudgetError(f"{path}: dtc_lsb_ps must be positive")
    return params


def operating_point(params, f_hz=N * FREF):
    """Band and DAC code of f_hz nearest mid-scale, and the band's slope in Hz per code."""
    best = None
    for band, (low, high) in enumerate(zip(params["band_low_mhz"], params["band_high_mhz"])):
        code = (f_hz / 1e6 - low) / (high - low) * FULL_SCALE
        if 0 <= code <= FULL_SCALE and (best is None or abs(code - FULL_SCALE / 2) < abs(best[1] - FULL_SCALE / 2)):
            best = (band, code, 1e6 * (high - low) / FULL_SCALE)
    if best is None:
        raise BudgetError(f"no band reaches {f_hz / 1e6:.0f} MHz")
    return best[0], int(round(best[1])), best[2]


def environment():
    values = {name: os.environ.get(name, "") for name in ENVIRONMENT}
    missing = [name for name, value in values.items() if not value]
    if missing:
        raise BudgetError(f"not set: {', '.join(missing)} (run inside a signoff command bench)")
    try:
        vdd = float(values["SIGNOFF_VDD"])
        float(values["SIGNOFF_TEMP"])
    except ValueError:
        raise BudgetError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    return values, vdd


def check_ngspice(name, code, text):
    """A run that stopped, aborted or left an error behind fails."""
    bad = re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small|doAnalyses|"
                    r"simulation interrupted|no simulations run", text, re.MULTILINE | re.IGNORECASE)
    if code != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit code {code}"
        raise BudgetError(f"ngspice {name}: {reason}")


def echoed(text, prefix):
    """Values printed by the decks as `prefix_<index> = number`."""
    values = {}
    for index, value in re.findall(rf"^{prefix}_(\d+) = (\S+)\s*$", text, re.MULTILINE):
        try:
            values[int(index)] = float(value)
        except ValueError:
            raise BudgetError(f"{prefix}_{index} = {value} is not a number") from None
    return values


def read_spectrum(path):
    """Frequency and one-sided noise density of a `wrdata` file of onoise_spectrum."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise BudgetError(f"{path}: rows can't be read as numbers") from None
    if data.shape[0] < 3 or data.shape[1] != 2:
        raise BudgetError(f"{path}: expected rows of frequency and density")
    if np.any(~np.isfinite(data)):
        raise BudgetError(f"{path}: non-finite values")
    return data[:, 0], data[:, 1] ** 2


# NETLISTS

def subcircuit(netlist, name):
    """Ports and element lines of one subcircuit, continuation lines joined."""
    lines, body, ports = [], None, None
    for raw in netlist.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and tokens[1].lower() == name.lower():
            ports = [token for token in tokens[2:] if "=" not in token]
            body = []
        elif body is not None and tokens[0].lower() == ".ends":
            return ports, body
        elif body is not None:
            body.append(tokens)
    raise BudgetError(f"no subcircuit {name} in the netlist")


def flatten(netlist, name, connections, prefix, expand=()):
    """Element lines of a subcircuit at the top level, its inner nodes renamed prefix + node.

    Instances of the subcircuits in `expand` are flattened as well, so their inner nodes
    can be reached.
    """
    ports, body = subcircuit(netlist, name)
    if len(connections) != len(ports):
        raise BudgetError(f"{name} has {len(ports)} ports, {len(connections)} given")
    nodes = dict(zip(ports, connections))
    rename = lambda node: nodes.get(node, f"{prefix}{node}")  # noqa: E731
    lines = []
    for tokens in body:
        element, kind = tokens[0], tokens[0][0].upper()
        suffix = prefix.rstrip("_")
        if kind == "X":
            plain = [token for token in tokens[1:] if "=" not in token]
            params = [token for token in tokens[1:] if "=" in token]
            cell, pins = plain[-1], [rename(node) for node in plain[:-1]]
            if cell in expand:
                lines += flatten(netlist, cell, pins, f"{prefix}{element[1:].lower()}_", expand)
            else:
                lines.append(" ".join([f"{element}_{suffix}", *pins, cell, *params]))
        elif kind in "CR":
            lines.append(" ".join([f"{element}_{suffix}", rename(tokens[1]), rename(tokens[2]), *tokens[3:]]))
        else:
            raise BudgetError(f"{name}: element {element} of a kind the flattener does not handle")
    return lines


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def driver(name, node, vdd, level):
    return [f"V{name} {name}_src 0 {vdd * level}",
            f"Xdrv_{name} {name}_src 0 0 vddl vddl {node} sky130_fd_sc_hd__buf_2"]


def ring_deck(netlist, vdd, band, code, stop, period, kicks, charge):
    """Ring core at its operating point with every neighbour the loop gives it.

    The bias and the DAC at its code set ICTRL, the counter runs at N with GATE high, the
    output buffer drives the clock spine, and the reference path (buffer, DTC pair,
    detector) hangs on INJ and OSC with a 100 MHz reference, so the same run gives the
    detector's bias points. kicks holds (node, time) pairs.
    """
    # The ring sweep runs with bypass, but here it moved single kicks by about 1 ps.
    lines = [f"* ring phase sensitivity, {len(kicks)} kicks", ".include header.spice",
             ".include cells.spice", ".options method=trap klu",
             f"Vring vddr 0 {vdd}", f"Vana vdda 0 {vdd}", f"Vlogic vddl 0 {vdd}"]

    # CODES
    for k, level in enumerate(bits(band, 5)):
        lines += driver(f"b{k}", f"B{k}", vdd, level)
    for k, level in enumerate(bits(N, 3)):
        lines += driver(f"n{k}", f"N{k}", vdd, level)
    lines += driver("gate", "GATE", vdd, 1)
    lines += driver("high", "HIGH", vdd, 1) + driver("low", "LOW", vdd, 0)
    lines += [f"Vrstb rstb_src 0 pwl(0 0 {RESET} 0 {RESET + EDGE} {vdd})",
              "Xdrv_rstb rstb_src 0 0 vddl vddl RSTB sky130_fd_sc_hd__buf_2"]

    # REFERENCE
    high = 0.5 / FREF - EDGE
    lines += [f"Vref ref_src 0 pulse(0 {vdd} {2e-9} {EDGE} {EDGE} {high} {1 / FREF})",
              "Xdrv_ref ref_src 0 0 vddl vddl REF sky130_fd_sc_hd__buf_2"]
    lines += flatten(netlist, "refbuf", ["vdda", "0", "REF", "REFB"], "REFB_")

    # BIAS, DAC AND RING
    # The code bits hold still, so they share the buffers of HIGH and LOW.
    code_pins = " ".join("HIGH" if level else "LOW" for level in bits(code, 10))
    lines += ["Xbias vdda 0 NBIAS PBIAS bias", f"Xdac vdda 0 NBIAS {code_pins} ICTRL dac"]
    lines += ring_core_lines(netlist)

    # LOADS
    lines += ["Xcounter vdda 0 OUT OSC RSTB N0 N1 N2 GATE SEL TC counter",
              "Xtc TC 0 0 vddl vddl TCL sky130_fd_sc_hd__buf_2",
              "Cspine CLKOUT 0 150f"]
    lines += flatten(netlist, "outbuf", ["vdda", "0", "OUT", "CLKOUT"], "obuf_")
    lines += detector_lines(netlist)
    lines += ["Cw_sel SEL 0 3f", "Cw_tc TC 0 3f", "Cw_ictrl ICTRL 0 5f", "Cw_pdq PDQ 0 2f"]

    # KICKS
    peak = 2 * charge / KICK_WIDTH
    for node in RING_NODES:
        times = sorted(t for kicked, t in kicks if kicked == node)
        if not times:
            continue
        points = ["0 0"]
        for t in times:
            points += [f"{t - KICK_WIDTH / 2:.6e} 0", f"{t:.6e} {peak:.6e}", f"{t + KICK_WIDTH / 2:.6e} 0"]
        lines.append(f"Ikick_{node} 0 {node} pwl({' '.join(points)})")

    step = period / STEPS_PER_CYCLE
    lines += [".ic v(OSC)=0", ".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(f"v({node})" for node in SAVED),
              f"tran {step:.6e} {stop:.9e} 0 {step:.6e}",
              "wrdata ring.txt " + " ".join(f"v({node})" for node in SAVED), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_core_lines(netlist):
    return flatten(netlist, "ring_core", ["vddr", "0", "REFB", "SEL", "B0", "B1", "B2", "B3", "B4",
                                          "ICTRL", "OSC", "OUT"], "ring_", expand=("ring_core_mux",))


def detector_lines(netlist):
    lines = flatten(netlist, "dtc", ["vdda", "0", "NBIAS", "REFB", *["LOW"] * 7, "PDCLK"], "dref_")
    lines += flatten(netlist, "dtc", ["vdda", "0", "NBIAS", "OSC", *["LOW"] * 7, "PDDATA"], "dosc_")
    lines += flatten(netlist, "pd", ["vdda", "0", "PDCLK", "PDDATA", "PDQ", "PDQB"], "pd_")
    return lines + ["Cw_refb REFB 0 4f", "Cw_pdclk PDCLK 0 2f", "Cw_pddata PDDATA 0 2f"]


def events(time, wave, vdd, kind, level, swing=None):
    """Times of one kind of event on a node: a crossing of level (rise, fall) or the middle
    of a high or low plateau between mid-swing crossings. Levels are shares of swing, the
    node's (low, high), which is (0, vdd) unless given."""
    low, high = (0.0, vdd) if swing is None else swing
    if kind == "rise":
        return rising_edges(time, wave, low + level * (high - low))
    if kind == "fall":
        return falling_edges(time, wave, low + level * (high - low))
    middle = (low + high) / 2
    up, down = rising_edges(time, wave, middle), falling_edges(time, wave, middle)
    first, second = (up, down) if kind == "high" else (down, up)
    middles = []
    for t in first:
        later = second[second > t]
        if later.size:
            middles.append((t + later[0]) / 2)
    return np.array(middles)


def kick_plan(time, waves, vdd, period, start):
    """Kick times, KICK_TARGETS on each ring node in turn, each at least KICK_GAP cycles
    after the one before. Returns (node, kind, time) in time order."""
    # A heavily loaded band at the slow corner leaves the inner stages short of the rails, so
    # the levels are taken on each node's own swing after the start.
    plan, t = [], start
    settled = np.asarray(time) > start
    for node in RING_NODES:
        running = np.asarray(waves[node])[settled]
        if running.size < 2:
            raise BudgetError(f"no samples of {node} after {start * 1e9:.2f} ns")
        swing = (float(running.min()), float(running.max()))
        for kind, level in KICK_TARGETS:
            found = events(time, waves[node], vdd, kind, level, swing)
            found = found[found > t]
            if found.size == 0:
                raise BudgetError(f"no {kind} event on {node} after {t * 1e9:.2f} ns")
            plan.append((node, kind, float(found[0])))
            t = found[0] + KICK_GAP * period
    return plan


def kick_response(quiet, kicked, kick_times, vdd, period):
    """Time shift of OUT caused by each kick, and the kick's phase after OUT's rising edge.

    quiet and kicked are (time, OUT) of the two runs. The shift of a kick is the change in
    the kicked run's edge offset from the last OUT edge before it to the last OUT edge
    before the next kick, which comes at least SETTLED cycles after it.
    """
    offsets = []
    for finder in (rising_edges, falling_edges):
        a, b = finder(*quiet, vdd / 2), finder(*kicked, vdd / 2)
        if a.size < 4 or b.size < 4:
            raise BudgetError(f"{a.size} quiet and {b.size} kicked OUT edges")
        nearest = np.clip(np.searchsorted(b, a), 1, b.size - 1)
        nearest = np.where(np.abs(b[nearest - 1] - a) < np.abs(b[nearest] - a), nearest - 1, nearest)
        matched = np.abs(b[nearest] - a) < period / 4
        # Only an edge at either end of the runs may go unmatched.
        if not matched[1:-1].all():
            raise BudgetError("an OUT edge of the quiet run has no partner in the kicked run")
        offsets.append(np.column_stack([a[matched], (b[nearest] - a)[matched]]))
    merged = np.concatenate(offsets)
    merged = merged[np.argsort(merged[:, 0])]
    rises = rising_edges(*quiet, vdd / 2)
    kick_times = np.asarray(kick_times, dtype=float)
    ends = np.append(kick_times[1:], kick_times[-1] + 2 * period)
    phases, shifts = [], []
    for t, end in zip(kick_times, ends):
        before = np.flatnonzero(merged[:, 0] < t)
        after = np.flatnonzero((merged[:, 0] < end) & (merged[:, 0] >= t + SETTLED * period))
        previous_rise = rises[rises <= t]
        if before.size == 0 or after.size == 0 or previous_rise.size == 0:
            raise BudgetError(f"kick at {t * 1e9:.3f} ns has no settled edge after it")
        phases.append((t - previous_rise[-1]) / period)
        shifts.append(merged[after[-1], 1] - merged[before[-1], 1])
    return np.array(phases), np.array(shifts)


def points_deck(netlist, vdd, band, held, points):
    """Short-circuit current noise of chosen nodes at bias points of the quiet ring run.

    Each point pins every held node at its voltage and senses one of them: a
    current-controlled source turns the pinned node's current into a voltage that .noise
    can take as its output. Sparse solver, because KLU breaks .noise.
    """
    lines = ["* noise at the cycle's bias points", ".include header.spice", ".include cells.spice",
             f"Vring vddr 0 {vdd}", f"Vana vdda 0 {vdd}", "Vlow LOW 0 0", "Xbias vdda 0 NBIAS PBIAS bias"]
    lines += [f"Vb{k} B{k} 0 {vdd * level}" for k, level in enumerate(bits(band, 5))]
    lines += flatten(netlist, "refbuf", ["vdda", "0", "REF", "REFB"], "REFB_")
    lines += ring_core_lines(netlist)
    lines += detector_lines(netlist)
    lines += flatten(netlist, "outbuf", ["vdda", "0", "OUT", "CLKOUT"], "obuf_")
    lines += ["Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1"]
    for k, node in enumerate(held):
        lines += [f"Vh{k} {node} 0 dc {vdd / 2}", f"Hs{k} sense{k} 0 Vh{k} 1"]
    lines += [".control"]
    for index, (voltages, sensed) in enumerate(points):
        k = held.index(sensed)
        lines += [f"alter Vh{j} dc={voltages[node]:.6f}" for j, node in enumerate(held)]
        lines += ["op", f"let current = i(Vh{k})", f"echo current_{index} = $&current",
                  f"noise v(sense{k}) Vnin dec 1 {NOISE_START:g} {NOISE_STOP:g}",
                  "setplot previous", f"wrdata point_{index:03d}.txt onoise_spectrum"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_deck(netlist, vdd, band, code):
    """Bias and DAC at the operating code, three ways.

    A drives the ring's starve mirror as on the chip and gives the operating current and
    ICTRL. B pins the DAC's output at that ICTRL and gives the LSB current from two codes
    either side, and its noise current. C pins the ring's mirror diode alone for its own
    noise current, which reaches the ring as a DAC current would, and gives the noise
    voltage on NG with the gm/I of its diode.
    """
    lines = ["* DAC current and noise at ICTRL", ".include header.spice", ".include cells.spice",
             f"Vana vdda 0 {vdd}", f"Vring vddr 0 {vdd}", f"Vlogic vddl 0 {vdd}"]
    for k, level in enumerate(bits(code, 10)):
        lines += driver(f"d{k}", f"D{k}", vdd, level)
    for k, level in enumerate(bits(band, 5)):
        lines += driver(f"b{k}", f"B{k}", vdd, level)
    lines += driver("sel", "SEL", vdd, 1)
    lines += driver("inj", "INJ", vdd, 0)
    dac_pins = "D0 D1 D2 D3 D4 D5 D6 D7 D8 D9"
    lines += ["Xbias_a vdda 0 NBIAS_A PBIAS_A bias", f"Xdac_a vdda 0 NBIAS_A {dac_pins} DAC_A dac",
              "Vsense_a DAC_A ICTRL_A 0", "Xring_a vddr 0 INJ SEL B0 B1 B2 B3 B4 ICTRL_A OSC_A OUT_A ring_core",
              "Xbias_b vdda 0 NBIAS_B PBIAS_B bias", f"Xdac_b vdda 0 NBIAS_B {dac_pins} ICTRL_B dac",
              f"Vpin_b ICTRL_B 0 dc {vdd / 2}", "Hs_b sense_b 0 Vpin_b 1",
              "Xring_c vddr 0 INJ SEL B0 B1 B2 B3 B4 ICTRL_C OSC_C OUT_C ring_core",
              f"Vpin_c ICTRL_C 0 dc {vdd / 2}", "Hs_c sense_c 0 Vpin_c 1",
              "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1", ".control",
              "op", "let current = i(Vsense_a)", "let ictrl = v(ICTRL_A)",
              "echo dac_0 = $&current", "echo dac_1 = $&ictrl",
              "alter Vpin_b dc = $&ictrl", "alter Vpin_c dc = $&ictrl"]
    for index, value in ((2, code - DAC_STEP), (3, code + DAC_STEP)):
        lines += [f"alter Vd{k} dc={vdd * level}" for k, level in enumerate(bits(value, 10))]
        lines += ["op", "let current = i(Vpin_b)", f"echo dac_{index} = $&current"]
    lines += [f"alter Vd{k} dc={vdd * level}" for k, level in enumerate(bits(code, 10))]
    lines += ["op", f"let gm = {NG_DIODE}[gm]", f"let id = {NG_DIODE}[id]", "echo dac_4 = $&gm",
              "echo dac_5 = $&id",
              f"noise v(sense_b) Vnin dec 5 {NOISE_START:g} {NOISE_STOP:g}",
              "setplot previous", "wrdata dac_noise.txt onoise_spectrum",
              f"noise v(sense_c) Vnin dec 5 {NOISE_START:g} {NOISE_STOP:g}",
              "setplot previous", "wrdata mirror_noise.txt onoise_spectrum",
              f"noise v(xring_c.ng) Vnin dec 5 {NOISE_START:g} {NOISE_STOP:g}",
              "setplot previous", "wrdata ng_noise.txt onoise_spectrum", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def run_decks(work, decks):
    """Runs (folder, text) decks side by side, each as deck.sp in its own folder; returns
    their outputs."""
    processes, outputs = [], {}
    try:
        for folder, text in decks:
            (work / folder).mkdir(exist_ok=True)
            for name in ("header.spice", "cells.spice", ".spiceinit"):
                shutil.copyfile(work / name, work / folder / name)
            (work / folder / "deck.sp").write_text(text)
            log = open(work / folder / "deck.log", "w")
            processes.append((folder, log, subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=work / folder,
                                                            stdout=log, stderr=subprocess.STDOUT)))
        for folder, log, process in processes:
            code = process.wait()
            log.close()
            outputs[folder] = (work / folder / "deck.log").read_text()
            check_ngspice(f"{folder}/deck.sp", code, outputs[folder])
    finally:
        for _, _, process in processes:
            if process.poll() is None:
                process.kill()
                process.wait()
    return outputs


def prepare(work, header, netlist):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    shutil.copyfile(header, work / "header.spice")
    shutil.copyfile(netlist, work / "cells.spice")
    (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    return (work / "cells.spice").read_text()


def transition_points(time, wave, vdd, direction, around, span, count=EDGE_POINTS):
    """count times on the ramp of one edge, up to its mid-swing crossing.

    The edge is the first one of that direction after `around`. The ramp starts where the
    node has left its extreme of the `span` before the crossing by a tenth of the way to
    mid-swing, because a node such as a DTC's ramp at ring rate never reaches the rail.
    """
    finder = rising_edges if direction == "rise" else falling_edges
    edges = finder(time, wave, vdd / 2)
    edges = edges[edges > around]
    if edges.size == 0:
        raise BudgetError(f"no {direction} edge after {around * 1e9:.2f} ns")
    cross = edges[0]
    window = (time >= cross - span) & (time <= cross)
    if np.count_nonzero(window) < 3:
        raise BudgetError(f"{direction} edge at {cross * 1e9:.3f} ns has too few points before it")
    part_time, part_wave = time[window], wave[window]
    extreme = np.argmin(part_wave) if direction == "rise" else np.argmax(part_wave)
    level = part_wave[extreme] + 0.1 * (vdd / 2 - part_wave[extreme])
    moved = part_wave[extreme:] >= level if direction == "rise" else part_wave[extreme:] <= level
    start = part_time[extreme + np.argmax(moved)]
    if not start < cross:
        raise BudgetError(f"{direction} edge at {cross * 1e9:.3f} ns has no ramp")
    return np.linspace(start, cross, count)


def ring_run(work, folder):
    try:
        wave = read_wrdata(work / folder / "ring.txt")
    except MeasurementError as error:
        raise BudgetError(str(error)) from None
    return wave.time, {node: wave.column(f"v({node})") for node in SAVED}


def measure(params, work, header, netlist_path, vdd):
    netlist = prepare(work, header, netlist_path)
    band, code, hz_per_code = operating_point(params)
    f_out = N * FREF
    period = 1 / f_out
    k_t = hz_per_code / f_out ** 2
    log = open(work / "budget.log", "w", buffering=1)
    log.write(f"operating point: band {band}, code {code}, {hz_per_code / 1e3:.1f} kHz a code, "
              f"K_T {k_t * 1e12:.4f} ps\n")

    # DAC
    output = run_decks(work, [("dac", dac_deck(netlist, vdd, band, code))])["dac"]
    dac = echoed(output, "dac")
    if sorted(dac) != [0, 1, 2, 3, 4, 5]:
        raise BudgetError("DAC deck printed too few values")
    lsb = abs(dac[3] - dac[2]) / (2 * DAC_STEP)
    if lsb <= 0:
        raise BudgetError("DAC current does not move with its code")
    freqs, dac_spectrum = read_spectrum(work / "dac" / "dac_noise.txt")
    mirror_freqs, mirror_spectrum = read_spectrum(work / "dac" / "mirror_noise.txt")
    ng_freqs, ng_spectrum = read_spectrum(work / "dac" / "ng_noise.txt")
    if not (np.allclose(freqs, mirror_freqs) and np.allclose(freqs, ng_freqs)):
        raise BudgetError("DAC and mirror spectra are on different frequencies")
    if not (dac[4] > 0 and dac[5] != 0):
        raise BudgetError("the NG diode has no gm or no current")
    # NG starves the pull-downs only, so a relative change of their current moves about
    # half the edges and half the period.
    ng_fractional = (0.5 * dac[4] / abs(dac[5])) ** 2 * ng_spectrum
    log.write(f"DAC {abs(dac[0]) * 1e6:.2f} uA at ICTRL {dac[1]:.4f} V, LSB {lsb * 1e9:.2f} nA\n")

    # QUIET RING RUN
    stop = (SETTLE_CYCLES + STOP_CYCLES_PER_KICK * KICKS + 3) * period
    start = SETTLE_CYCLES * period
    quiet_deck = ring_deck(netlist, vdd, band, code, stop, period, [], 0.0)
    run_decks(work, [("quiet", quiet_deck)])
    time, waves = ring_run(work, "quiet")
    if time[-1] < stop - period / STEPS_PER_CYCLE:
        raise BudgetError("the quiet ring run ended before its stop time")
    rises = rising_edges(time, waves["OUT"], vdd / 2)
    rises = rises[rises > start]
    if rises.size < 10:
        raise BudgetError(f"the ring made {rises.size} cycles after settling")
    ring_period = float(np.median(np.diff(rises)))
    log.write(f"ring runs at {1e-6 / ring_period:.2f} MHz\n")

    # KICKED RUN AND NOISE AT THE BIAS POINTS
    plan = kick_plan(time, waves, vdd, ring_period, start)
    if plan[-1][2] > stop - 2 * ring_period:
        raise BudgetError("the kicks do not fit in the run")
    kicked_deck = ring_deck(netlist, vdd, band, code, stop, period,
                            [(node, t) for node, _, t in plan], KICK_CHARGE)
    at = lambda node, t: float(np.interp(t, time, waves[node]))  # noqa: E731
    held = list(dict.fromkeys([*RING_NODES, "REF", "SEL", "ICTRL", "ring_NG",
                               *(node for node, _ in EDGE_NODES)]))
    points, meta = [], []
    for node, kind, t in plan:
        points.append(({name: at(name, t) for name in held}, node))
        meta.append(("ring", node, kind in ("rise", "high"), t))

    ref_edges = rising_edges(time, waves["REF"], vdd / 2)
    ref_edges = ref_edges[ref_edges > start]
    osc_edges = rising_edges(time, waves["OSC"], vdd / 2)
    if ref_edges.size == 0:
        raise BudgetError("no reference edge in the ring run")
    near = osc_edges[osc_edges > ref_edges[0] - 0.5 * ring_period]
    if near.size == 0:
        raise BudgetError("no OSC edge near the reference edge")
    slews = {}
    groups = {**{node: "reference" for node, _ in REFERENCE_NODES}, **{node: "detector" for node, _ in DETECTOR_NODES},
              **{node: "output" for node, _ in OUTPUT_NODES}}
    for node, direction in EDGE_NODES:
        if groups[node] == "output" or node.startswith(("dosc", "PDDATA", "pd_data")):
            anchor = near[0] - 0.3 * ring_period
        else:
            anchor = ref_edges[0] - 0.2e-9
        for t in transition_points(time, waves[node], vdd, direction, anchor, 0.5 * ring_period):
            points.append(({name: at(name, t) for name in held}, node))
            meta.append((groups[node], node, None, t))
        if node in SLEW_NODES:
            slews[node] = abs(at(node, t + 1e-12) - at(node, t - 1e-12)) / 2e-12
    outputs = run_decks(work, [("kicked", kicked_deck), ("points", points_deck(netlist, vdd, band, held, points))])
    kicked_time, kicked_waves = ring_run(work, "kicked")
    if kicked_time[-1] < stop - period / STEPS_PER_CYCLE:
        raise BudgetError("the kicked ring run ended before its stop time")

    # RING TERMS
    currents = echoed(outputs["points"], "current")
    if len(currents) != len(points):
        raise BudgetError(f"the noise deck printed {len(currents)} of {len(points)} bias points")
    spectra = [white_flicker(*read_spectrum(work / "points" / f"point_{index:03d}.txt")) for index in range(len(points))]
    phase, shift = kick_response((time, waves["OUT"]), (kicked_time, kicked_waves["OUT"]),
                                 [t for _, _, t in plan], vdd, ring_period)
    growth = flicker = 0.0
    for node in RING_NODES:
        pick = [index for index, (_, name, _, _) in enumerate(meta[:len(plan)]) if name == node]
        white = np.array([spectra[index][0] for index in pick])
        flick = np.array([spectra[index][1] for index in pick])
        rising = np.array([meta[index][2] for index in pick])
        d, k = ring_noise(phase[pick], shift[pick] / KICK_CHARGE, white, flick, rising)
        for index in pick:
            log.write(f"kick {node} {plan[index][1]:4s} phase {phase[index]:.3f}: {shift[index] * 1e12:+.4f} ps, "
                      f"W {spectra[index][0]:.3e} A2/Hz, F {spectra[index][1]:.3e} A2\n")
        log.write(f"{node}: white growth {d:.4e} s, flicker {k:.4e}\n")
        growth += d
        flicker += k

    # DETECTOR AND REFERENCE TERMS
    sums = {"detector": [0.0, 0.0], "reference": [0.0, 0.0], "output": [0.0, 0.0]}
    for node, _ in EDGE_NODES:
        pick = [index for index, (_, name, _, _) in enumerate(meta) if name == node and meta[index][0] != "ring"]
        variance, coefficient = edge_noise([meta[index][3] for index in pick],
                                           [spectra[index][0] for index in pick],
                                           [spectra[index][1] for index in pick],
                                           [currents[index] for index in pick])
        group = meta[pick[0]][0]
        sums[group][0] += variance
        sums[group][1] += coefficient ** 2
        log.write(f"{node}: {math.sqrt(variance) * 1e15:.2f} fs rms white, flicker {coefficient:.3e} s\n")

    sensitivity = hz_per_code / lsb / f_out  # fractional frequency per ampere
    terms = {
        "k_t": k_t,
        "ring_period_var": growth * period,
        "ring_flicker": flicker,
        "dac_freqs": freqs.tolist(),
        "dac_spectrum": (sensitivity ** 2 * (dac_spectrum + mirror_spectrum) + ng_fractional).tolist(),
        "detector_var": sums["detector"][0],
        "detector_flicker": sums["detector"][1],
        "reference_var": sums["reference"][0],
        "reference_flicker": sums["reference"][1],
        "output_var": sums["output"][0],
        "output_flicker": sums["output"][1],
        "slew_v_per_s": slews,
        "ring_mhz": 1e-6 / ring_period,
        "band": band,
        "code": code,
    }
    (work / "terms.json").write_text(json.dumps(terms, indent=1) + "\n")
    log.close()
    return terms


def detector_sigma_ps(work, header, netlist, vdd, params):
    """rms timing noise of the DTC pair and detector at their own inputs, in ps, white part.

    Reads terms.json of a budget run that finished in work, or makes that run.
    """
    terms_file = Path(work) / "terms.json"
    if terms_file.is_file():
        terms = json.loads(terms_file.read_text())
    else:
        terms = measure(read_params(params), Path(work), header, netlist, vdd)
    if not terms.get("detector_var", 0) > 0:
        raise BudgetError(f"{terms_file}: no detector noise")
    return math.sqrt(terms["detector_var"]) * 1e12


# REPORT

SOURCES = (("ring_white", "ring, white device noise (ISF)"),
           ("ring_flicker", "ring, flicker (ISF)"),
           ("dac", "DAC and starve mirror current"),
           ("delta_sigma", "delta-sigma quantisation"),
           ("detector", "DTC pair and detector"),
           ("reference", "reference buffer"),
           ("output_buffer", "output buffer"))


def report(result, terms, work):
    with open(work / "budget.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["source", "jitter_ps", "kind"])
        for name, _ in SOURCES:
            writer.writerow([name, f"{result['jitter'][name] * 1e12:.4f}", "estimate"])
        writer.writerow(["total", f"{result['total'] * 1e12:.4f}", "estimate"])
    print("budget: random jitter is an estimate from .noise and the ring's phase sensitivity, "
          "10 kHz to 50 MHz at 700 MHz")
    for name, _ in SOURCES:
        print(f"{name}_ps = {result['jitter'][name] * 1e12:.4f}")
    print(f"rj_ps = {result['total'] * 1e12:.3f}")
    print(f"crossover_mhz = {result['crossover_hz'] / 1e6:.3f}")
    print(f"detector_sigma_ps = {math.sqrt(terms['detector_var']) * 1e12:.4f}")
    print(f"detector_total_sigma_ps = {result['sigma'] * 1e12:.4f}")
    for node, slew in terms.get("slew_v_per_s", {}).items():
        print(f"slew_{node.lower()}_mv_per_ps = {slew * 1e-9:.3f}")
    print(f"ring_mhz = {terms['ring_mhz']:.2f}")


def plot(result, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    total = phase_noise_dbc(sum(result["psd"].values()))
    for name, label in SOURCES:
        axes.semilogx(result["f"], phase_noise_dbc(result["psd"][name]), label=label, linewidth=1)
    axes.semilogx(result["f"], total, color="black", label="total", linewidth=1.5)
    axes.set_ylim(max(total) - 80, max(total) + 5)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Phase noise by source at 700 MHz, {corner} (estimate, schematic)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 model/budget.py",
                                     description="Random jitter estimate of the loop at 700 MHz.")
    parser.add_argument("--params", help="parameter file written by model/fit.py")
    parser.add_argument("--work", help="folder for the ngspice runs")
    parser.add_argument("--plot", help="PNG of phase noise by source")
    parser.add_argument("--terms", help="terms.json of a finished run: shape and plot it again, no simulation")
    parser.add_argument("--corner", help="corner named in the plot title with --terms")
    args = parser.parse_args(argv)
    try:
        if args.terms:
            if not (args.plot and args.corner):
                raise BudgetError("--terms needs --plot and --corner")
            terms = json.loads(Path(args.terms).read_text())
            plot(budget(terms), args.plot, args.corner)
            return 0
        if not (args.params and args.work):
            raise BudgetError("--params and --work are needed")
        params = read_params(args.params)
        values, vdd = environment()
        work = Path(args.work).resolve()
        terms = measure(params, work, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], vdd)
        result = budget(terms)
        report(result, terms, work)
        if args.plot:
            plot(result, args.plot, values["SIGNOFF_CORNER"])
    except (BudgetError, MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
