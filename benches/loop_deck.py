import numpy as np

FREF = 100e6
REF_EDGE = 60e-12
REF_RESISTANCE = 50
SPINE_LOAD = "150f"
T_RESET = 5e-9
RESTART_LEAD = 2e-9  # reset asserted this long before the restart cycle's REF rise
MAX_STEP = 25e-12
EDGE_STEP = 10e-12
EDGE_SPAN = 300e-12
BRIDGE_EDGE = 80e-12
START_HOLD = 2e-9

LOGIC_INPUTS = ("clk", "rst_n", "tc_d", "pd_q")
# Output vector of tb/jarim_cosim.sv, most significant bit first.
LOGIC_OUTPUTS = (["fallback", "cal_fail", "cal_done", "lock", "cnt_rstb", "n2", "n1", "n0", "gate",
                  "dtc_sign"] + [f"m{i}" for i in range(6, -1, -1)]
                 + [f"d{i}" for i in range(9, -1, -1)] + [f"b{i}" for i in range(4, -1, -1)])
ANALOG_INPUTS = ([f"B{i}" for i in range(5)] + [f"D{i}" for i in range(10)]
                 + [f"CR{i}" for i in range(7)] + [f"CO{i}" for i in range(7)]
                 + ["GATE", "N0", "N1", "N2", "RSTB"])
DIGITAL_SOURCES = ([f"b{i}" for i in range(5)] + [f"d{i}" for i in range(10)]
                   + [f"cr{i}" for i in range(7)] + [f"co{i}" for i in range(7)]
                   + ["gate", "n0", "n1", "n2", "cnt_rstb"])
WAVEFORM = ("v(refb)", "v(clkout)", "v(vlock)", "v(pdq)", "i(vdd)")
PD_LINE = "Xpd VDD VSS PDCLK PDDATA PDQ PDQB pd"
NOISE_CHANGE = 4.5e-9  # after each REF rise, away from the detector's aperture
NOISE_EDGE = 100e-12
# At the fast corner, with the ring held at one wavefront, gmin stepping ended on a false
# operating point (every logic buffer at mid-rail, NBIAS about 170 mV high). Source stepping with a
# 10 GOhm shunt on every node finds the true one; the shunt draws at most 0.2 nA a node.
OP_OPTIONS = "rshunt=1e10 gminsteps=0"
OP_OPTIONS_NOTE = ["* Operating point by source stepping, with a 10 GOhm shunt on every node: gmin stepping",
                   "* ended on a false operating point at the fast corner."]


def reference_pwl(vdd, cycles, step_cycle=None, step_ps=0.0, delay=0.0):
    """REF edges as a PWL source, starting high so that the logic clock has no edge at zero.

    From reference cycle step_cycle on, every edge comes step_ps later.
    """
    period = 1.0 / FREF
    points = [(0.0, vdd)]
    for cycle in range(cycles + 1):
        shift = step_ps * 1e-12 if step_cycle is not None and cycle >= step_cycle else 0.0
        fall = cycle * period + period / 2 + delay + shift
        rise = (cycle + 1) * period + delay + shift
        if fall > points[-1][0]:
            points += [(fall, vdd), (fall + REF_EDGE, 0.0)]
        points += [(rise, 0.0), (rise + REF_EDGE, vdd)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def reset_pwl(vdd, restarts=()):
    """rst_n of the logic: released T_RESET after the start and, for each restart, asserted again
    RESTART_LEAD before that reference cycle and released T_RESET into it. The logic reads its
    configuration again when reset is asserted."""
    points = [(0.0, 0.0), (T_RESET, 0.0), (T_RESET + 100e-12, vdd)]
    for restart in restarts:
        fall = restart / FREF - RESTART_LEAD
        rise = restart / FREF + T_RESET
        points += [(fall, vdd), (fall + 100e-12, 0.0), (rise, 0.0), (rise + 100e-12, vdd)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def edge_grid(cycles, step_cycle=None, step_ps=0.0):
    """A PWL whose corners force time points every EDGE_STEP within EDGE_SPAN of each REF rise."""
    period = 1.0 / FREF
    points = []
    for cycle in range(1, cycles + 1):
        shift = step_ps * 1e-12 if step_cycle is not None and cycle - 1 >= step_cycle else 0.0
        centre = cycle * period + shift
        count = int(round(EDGE_SPAN / EDGE_STEP))
        for index in range(-count, count + 1):
            points.append((centre + index * EDGE_STEP, index % 2))
    return " ".join(f"{t:.7e} {v}m" for t, v in points)


def cosim_words(setup):
    """Configuration words read by tb/jarim_cosim.sv from jarim_cosim.hex."""
    words = [1, int(setup["mode"] == "cal"), 0, setup["n"], setup["otw_preset"], setup["gain"], 1,
             setup["band"], setup["code"], setup["otw"], setup["dbt"], setup["cal_state"]]
    return "".join(f"{word & 0xFFFF:04x}\n" for word in words)


def reference_pulse(vdd, step_ps=0.0):
    """The REF edges of reference_pwl without a step, as a PULSE source's parameters: high at the
    start, falling at half a period. A later delay (TD) steps every edge after the change."""
    period = 1.0 / FREF
    delay = period / 2 + step_ps * 1e-12
    return (f"{vdd:.4g} 0 {delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} {period / 2 - REF_EDGE:.6e} "
            f"{period:.6e}")


def deck_head(title, vdd, root, reference, top=None, pulse=False):
    return [
        title,
        ".include header.spice",
        ".include cells.spice",
        f".include {top or f'{root}/analog/jarim_analog.spice'}",
        "",
        "* SUPPLIES",
        f"Vdd vdd 0 {vdd}",
        f"Vddl vddl 0 {vdd}",
        "",
        "* REFERENCE",
        f"Vref ref_src 0 pulse({reference})" if pulse else f"Vref ref_src 0 pwl({reference})",
        f"Rref ref_src ref_in {REF_RESISTANCE}",
        "",
    ]


def analog_blocks():
    return [
        "* ANALOG BLOCKS",
        "Xjarim vdd 0 vddl ref_in clkout refb pdq tc",
        "+ " + " ".join(f"l_{name.lower()}" for name in ANALOG_INPUTS),
        "+ jarim_analog",
        f"Cspine clkout 0 {SPINE_LOAD}",
        "",
    ]


def deck_tail(setup, options, stop, columns, batch=True):
    """Start conditions, options and the transient; with batch, the control block that runs it
    and writes the columns. Without it a bench drives the run through an interactive session."""
    vdd = setup["vdd"]
    lines = [
        "* The operating point of a ring is its metastable middle. Started from there, the ring can",
        "* come up with several edges in flight, so it starts with one: the stages alternate and OUT",
        "* disagrees with OSC at the multiplexer.",
        f".ic v(xjarim.out)=0 v(xjarim.xring.s1)={vdd} v(xjarim.xring.s2)=0 v(xjarim.osc)={vdd}",
    ]
    if setup.get("nbias_quiet") is not None:
        lines += [
            "* Switching lifts NBIAS by about a millivolt, and the DAC's filtered copy takes about a",
            "* microsecond to follow, so it starts at the running value.",
            f".ic v(xjarim.xdac.nbias_quiet)={setup['nbias_quiet']:.6f}",
        ]
    lines += [*options, f".tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}", ""]
    if not batch:
        return lines + [".end"]
    return lines + [
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata waveform.txt {' '.join(columns)}",
        "quit",
        ".endc",
        ".end",
    ]


def deck(setup, root, cosim, batch=True, columns=WAVEFORM):
    """Closed loop with every analog block as transistors and the logic through d_cosim."""
    vdd = setup["vdd"]
    cycles = setup["cycles"]
    stop = (cycles + 0.5) / FREF
    half = vdd / 2
    # An interactive run steps the reference by a change of the PULSE source's delay, which one
    # short command can make; a batch run has its step in the PWL.
    if batch:
        reference = reference_pwl(vdd, cycles, setup.get("step_cycle"), setup.get("step_ps", 0.0))
    else:
        reference = reference_pulse(vdd)
    top = NOISY_TOP if setup.get("noise_v") is not None else None
    lines = deck_head("JARIM closed loop on transistors", vdd, root, reference, top, pulse=not batch) + [
        "* TIME GRID",
        f"* Its corners are breakpoints, so the step stays at {EDGE_STEP * 1e12:.0f} ps around each REF rise.",
        f"Vgrid grid 0 pwl({edge_grid(cycles, setup.get('step_cycle'), setup.get('step_ps', 0.0))})",
        "Rgrid grid 0 1meg",
        "",
    ] + analog_blocks() + [
        "* LOGIC",
        f"Vreset rstv 0 pwl({reset_pwl(vdd, setup.get('restarts', ()))})",
        "Ain [refb rstv tc pdq] [refd rst_n tc_d pd_q] to_logic",
        "Aclk refd clk inverter",
        f"Alogic [{' '.join(LOGIC_INPUTS)}] [{' '.join(LOGIC_OUTPUTS)}] logic",
        "Asign dtc_sign sign_b inverter",
    ]
    for bit in range(7):
        lines.append(f"Aref{bit} [m{bit} sign_b] cr{bit} and2")
        lines.append(f"Aosc{bit} [m{bit} dtc_sign] co{bit} and2")
    # The bridges give 0 at the operating point, and codes that jump just after it kick the DAC's
    # filtered bias, which takes about a microsecond to recover. Each logic node therefore holds its
    # start level until the co-simulated logic has driven it.
    start = logic_levels(setup, setup["code"] >> 6)
    start["GATE"] = 0
    start["RSTB"] = 0
    lines += [f"Vhold hold 0 pwl(0 1 {START_HOLD:.3e} 1 {START_HOLD + BRIDGE_EDGE:.3e} 0)"]
    for name in ANALOG_INPUTS:
        node = name.lower()
        lines.append(f"Bl_{node} l_{node} 0 V = max(v(lb_{node}), {vdd * start[name]:.4g} * v(hold))")
    lines += [
        f"Aout [{' '.join(DIGITAL_SOURCES)} lock]",
        f"+ [{' '.join('lb_' + name.lower() for name in ANALOG_INPUTS)} vlock] to_analog",
        f".model to_logic adc_bridge in_low={half:.4g} in_high={half:.4g} rise_delay=1e-12 fall_delay=1e-12",
        ".model inverter d_inverter rise_delay=1e-12 fall_delay=1e-12",
        ".model and2 d_and rise_delay=1e-12 fall_delay=1e-12",
        f'.model logic d_cosim simulation="{cosim}" delay=1e-12',
        f".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise={BRIDGE_EDGE:.3e} t_fall={BRIDGE_EDGE:.3e}",
        "",
    ]
    options = ["* XSPICE cuts trtol to 1 for its bridges. The logic reads its inputs 5 ns from any edge,",
               "* so the analog default of 7 serves and halves the run time.",
               *OP_OPTIONS_NOTE,
               f".options method=trap reltol=1e-3 bypass=1 xtrtol=7 klu {OP_OPTIONS}"]
    lines += deck_tail(setup, options, stop, columns, batch)
    return "\n".join(lines) + "\n"


def logic_levels(setup, dac_code):
    """Held logic outputs for a run without the logic: band, DAC, DTC pair, N, GATE high."""
    otw = setup["otw"]
    ref_side, osc_side = min(max(otw, 0), 127), min(max(-otw, 0), 127)
    bits = {}
    for k in range(5):
        bits[f"B{k}"] = (setup["band"] >> k) & 1
    for k in range(10):
        bits[f"D{k}"] = (dac_code >> k) & 1
    for k in range(7):
        bits[f"CR{k}"] = (ref_side >> k) & 1
        bits[f"CO{k}"] = (osc_side >> k) & 1
    for k in range(3):
        bits[f"N{k}"] = (setup["n"] >> k) & 1
    bits["GATE"] = 1
    return bits


def free_run_deck(setup, dac_code, root, stop, columns=("v(clkout)",), injected=False, free_after=None):
    """The closed-loop deck with the logic held and GATE high, so the ring runs free.

    With injected, GATE is low, so the reference replaces one ring edge in every reference
    cycle while the codes stay where they are. With free_after as well, GATE goes high at that
    time and the ring runs free from there.
    """
    vdd = setup["vdd"]
    levels = logic_levels(setup, dac_code)
    if injected:
        levels["GATE"] = 0
    title = "JARIM ring injected, logic held" if injected else "JARIM ring free-running in the closed-loop deck"
    lines = deck_head(title, vdd, root,
                      reference_pwl(vdd, int(stop * FREF) + 1)) + ["* HELD LOGIC"]
    for name in ANALOG_INPUTS:
        if name == "RSTB":
            lines.append(f"Vl_rstb l_rstb 0 pwl(0 0 {T_RESET:.3e} 0 {T_RESET + BRIDGE_EDGE:.3e} {vdd})")
        elif name == "GATE" and injected and free_after is not None:
            lines.append(f"Vl_gate l_gate 0 pwl(0 0 {free_after:.4e} 0 {free_after + BRIDGE_EDGE:.4e} {vdd})")
        else:
            lines.append(f"Vl_{name.lower()} l_{name.lower()} 0 {vdd * levels[name]}")
    lines += [""] + analog_blocks()
    lines += deck_tail(setup, [*OP_OPTIONS_NOTE, f".options method=trap reltol=1e-3 bypass=1 klu {OP_OPTIONS}"],
                       stop, columns)
    return "\n".join(lines) + "\n"


# DETECTOR NOISE
NOISY_TOP = "jarim_analog_noisy.spice"


def noise_pwl(sigma, cycles, seed):
    """Seeded input noise of the detector (V), one normal sample a reference cycle.

    Each sample holds from NOISE_CHANGE after one REF rise to NOISE_CHANGE after the next.
    Returns the PWL text and the samples.
    """
    if not sigma > 0:
        raise ValueError(f"detector noise of {sigma} V, must be positive")
    values = np.random.default_rng(seed).normal(0.0, sigma, cycles + 2)
    points = [(0.0, values[0])]
    for cycle in range(1, cycles + 2):
        change = cycle / FREF + NOISE_CHANGE
        points += [(change, values[cycle - 1]), (change + NOISE_EDGE, values[cycle])]
    return " ".join(f"{t:.6e} {v:.4e}" for t, v in points), values


def noisy_top(text, pwl):
    """The top level with a noise source in series with the detector's DATA input."""
    if text.count(PD_LINE) != 1:
        raise ValueError(f"the top level holds '{PD_LINE}' {text.count(PD_LINE)} times, not once")
    return text.replace(PD_LINE, "\n".join([
        PD_LINE.replace("PDDATA", "PDDATA_NOISY"),
        "* Timing noise at the detector, which the simulator leaves out of a transient, as a voltage",
        "* at the DATA input: the noise budget's rms timing error times the DATA edge's slew. It is no block.",
        f"Vdetector_noise PDDATA_NOISY PDDATA pwl({pwl})",
    ]))
