import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import pdmux  # noqa: E402
from synthetic import ramps  # noqa: E402

PS, NS = 1e-12, 1e-9
VDD = 1.8
GRID = np.arange(0, 14 * NS, 1 * PS)


def wave(rises=(), falls=(), ramp=50 * PS, start_high=False):
    if not rises and not falls:
        return np.full(GRID.size, VDD if start_high else 0.0)
    times, levels = ramps(np.array(rises, float), np.array(falls, float), VDD, ramp)
    return np.interp(GRID, times, levels)


# One compared edge with known crossings at mid-rail
EDGES = {"refb": 10.00, "osc": 10.05, "out": 10.15, "pdclk": 10.40, "pddata": 10.47,
         "xpd.clkb": 10.45, "xpd.datab": 10.50}
FALLING = ("xpd.clkb", "xpd.datab")


def cycle_waves(edges=EDGES, q_high=True, om_fall=10.60):
    waves = {"time": GRID}
    for name, edge in edges.items():
        ramp = 500 * PS if name == "osc" else 50 * PS
        up, down = [edge * NS - 1.43 * NS, edge * NS], [edge * NS - 0.7 * NS]
        waves[f"v({name})"] = wave(down, up, ramp) if name in FALLING else wave(up, down, ramp)
    # OUT follows the earlier OSC edge 110 ps later
    waves["v(out)"] = wave([(EDGES["osc"] - 1.43 + 0.11) * NS, edges["out"] * NS], [(edges["out"] - 0.7) * NS])
    waves["v(q)"] = wave([10.7 * NS]) if q_high else wave()
    waves["v(xpd.om)"] = wave([10.0 * NS], [om_fall * NS], start_high=False)
    waves["v(xpd.op)"] = wave([10.0 * NS])
    waves["v(sel)"] = wave()
    return waves


# CROSSINGS
def test_crossings_known_answer():
    values = wave([2 * NS, 6 * NS], [4 * NS])
    assert pdmux.crossings(GRID, values, VDD / 2) == pytest.approx([2 * NS, 6 * NS], abs=0.01 * PS)
    assert pdmux.crossings(GRID, values, VDD / 2, rising=False) == pytest.approx([4 * NS], abs=0.01 * PS)
    assert pdmux.crossings(GRID, values, 0.1 * VDD)[0] == pytest.approx(2 * NS - 20 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("time, value", [([0.0], [0.0]), ([0.0, 1.0], [0.0]), ([0.0, 1.0], [0.0, np.nan])])
def test_crossings_bad_waveform(time, value):
    with pytest.raises(pdmux.BenchError):
        pdmux.crossings(time, value, 0.9)


# ONE CYCLE
def test_cycle_times_known_answer():
    times = pdmux.cycle_times(cycle_waves(), 9.9 * NS, 10.05 * NS, VDD)
    for name, key in (("refb", "refb"), ("osc", "osc"), ("out", "out"), ("pdclk", "pdclk"),
                      ("pddata", "pddata"), ("xpd.clkb", "clkb"), ("xpd.datab", "datab")):
        assert times[key] == pytest.approx(EDGES[name] * NS, abs=0.05 * PS)
    assert times["osc_before"] == pytest.approx((EDGES["osc"] - 1.43) * NS, abs=0.05 * PS)
    assert times["out_before"] - times["osc_before"] == pytest.approx(110 * PS, abs=0.05 * PS)
    assert times["skew"] == pytest.approx(50 * PS, abs=0.05 * PS)
    assert times["q"] is True
    assert times["resolve"] == pytest.approx(200 * PS, abs=0.05 * PS)
    assert times["rise_refb"] == pytest.approx(40 * PS, abs=0.05 * PS)
    assert times["rise_osc"] == pytest.approx(400 * PS, abs=0.05 * PS)


def test_cycle_times_data_after_clock():
    edges = dict(EDGES, **{"xpd.clkb": 10.56, "xpd.datab": 10.50})
    times = pdmux.cycle_times(cycle_waves(edges, q_high=False), 9.9 * NS, 10.05 * NS, VDD)
    assert times["skew"] == pytest.approx(-60 * PS, abs=0.05 * PS)
    assert times["q"] is False


def test_cycle_times_run_too_short():
    keep = GRID < 12.5 * NS
    waves = {name: values[keep] for name, values in cycle_waves().items()}
    with pytest.raises(pdmux.BenchError, match="ends before the decision"):
        pdmux.cycle_times(waves, 9.9 * NS, 10.05 * NS, VDD)


def test_cycle_times_missing_edge():
    waves = cycle_waves()
    waves["v(pddata)"] = wave()
    with pytest.raises(pdmux.BenchError, match="no pddata edge"):
        pdmux.cycle_times(waves, 9.9 * NS, 10.05 * NS, VDD)


def test_rise_time_over_own_swing():
    # A 500 ps ramp rises 10 to 90 % in 400 ps, on the rails and on a swing of 0.2 to 1.6 V
    full = wave([2 * NS, 6 * NS], [4 * NS], ramp=500 * PS)
    partial = 0.2 + full * 1.4 / VDD
    assert pdmux.rise_time(GRID, full, 6 * NS, VDD / 2, "osc") == pytest.approx(400 * PS, abs=0.1 * PS)
    assert pdmux.rise_time(GRID, partial, 6 * NS, VDD / 2, "osc") == pytest.approx(400 * PS, abs=0.1 * PS)


def test_rise_time_without_fall_before():
    with pytest.raises(pdmux.BenchError, match="no osc fall before"):
        pdmux.rise_time(GRID, wave([2 * NS], [4 * NS]), 2 * NS, VDD / 2, "osc")


# START AND SELECT WINDOW
def start_waves(out_high=True, out_fall=1.3, refb_fall=1.2, osc_rise=2.0):
    out = wave([], [out_fall * NS]) if out_high else wave([out_fall * NS])
    return {"time": GRID, "v(out)": out, "v(refb)": wave([], [refb_fall * NS]),
            "v(osc)": wave([osc_rise * NS] if osc_rise else [])}


def test_check_start():
    pdmux.check_start(start_waves(), VDD)


@pytest.mark.parametrize("waves, message", [
    (start_waves(out_high=False), "not high at the operating point"),
    (start_waves(out_fall=0.6), "moved before the reference"),
    (start_waves(osc_rise=None), "no OSC edge"),
])
def test_check_start_fails(waves, message):
    with pytest.raises(pdmux.BenchError, match=message):
        pdmux.check_start(waves, VDD)


def lead_waves(pddata_delay=0.32, answered=(7.0, 8.4, 9.8)):
    osc = [7.0, 8.4, 9.8]
    return {"time": GRID, "v(refb)": wave([10.2 * NS]), "v(pdclk)": wave([10.5 * NS]),
            "v(osc)": wave([edge * NS for edge in osc], [(edge + 0.7) * NS for edge in osc]),
            "v(pddata)": wave([(edge + pddata_delay) * NS for edge in answered],
                              [(edge + pddata_delay + 0.6) * NS for edge in answered])}


def test_first_lead_known_answer():
    # OSC to PDDATA 320 ps, REFB to PDCLK 300 ps, reference source to REFB 200 ps
    assert pdmux.first_lead(lead_waves(), 10 * NS, VDD) == pytest.approx(-180 * PS, abs=0.1 * PS)
    assert pdmux.first_lead(lead_waves(0.40), 10 * NS, VDD) == pytest.approx(-100 * PS, abs=0.1 * PS)


@pytest.mark.parametrize("answered, message", [((), "no pddata edge"), ((7.0,), "no pddata edge"),
                                               ((9.8,), "did not answer")])
def test_first_lead_without_osc_side(answered, message):
    with pytest.raises(pdmux.BenchError, match=message):
        pdmux.first_lead(lead_waves(answered=answered), 10 * NS, VDD)


def window_waves(arm_rises=(9.75,), arm_falls=(10.3,)):
    return {"time": GRID, "v(sel)": wave([9.6 * NS], [10.4 * NS]), "v(refb)": wave([10.0 * NS]),
            "v(xring.s1)": wave([8.15 * NS, 9.55 * NS], [8.6 * NS, 10.2 * NS]),
            "v(xring.xmux.arm)": wave([edge * NS for edge in arm_rises], [edge * NS for edge in arm_falls])}


def test_arm_times_known_answer():
    times = pdmux.arm_times(window_waves(), 9.5 * NS, 9.8 * NS, VDD)
    assert times["sel_open"] == pytest.approx(9.6 * NS, abs=0.05 * PS)
    assert times["s1_rise"] == pytest.approx(9.55 * NS, abs=0.05 * PS)
    assert times["arm"] == pytest.approx(9.75 * NS, abs=0.05 * PS)


@pytest.mark.parametrize("rises, falls, message", [
    ((), (), "armed 0 times"),
    ((10.05,), (10.3,), "armed 0 times"),
    ((9.7, 9.85), (9.8, 10.3), "armed 2 times"),
    ((9.75,), (9.9,), "gave OUT back to OSC"),
])
def test_arm_times_window_that_does_not_take_the_reference(rises, falls, message):
    with pytest.raises(pdmux.BenchError, match=message):
        pdmux.arm_times(window_waves(rises, falls), 9.5 * NS, 9.8 * NS, VDD)


def test_least_gap_takes_least():
    cycles = [{"refb": 10 * NS, "arm": 9.8 * NS}, {"refb": 20 * NS, "arm": 19.9 * NS}]
    for order in (1, -1):
        assert pdmux.least_gap(cycles[::order], "refb", "arm") == pytest.approx(100 * PS, abs=1e-16)
    # A SEL window that opens before S1 has risen gives a negative gap
    early = [{"sel_open": 9.5 * NS, "s1_rise": 9.55 * NS}, {"sel_open": 19.6 * NS, "s1_rise": 19.55 * NS}]
    assert pdmux.least_gap(early, "sel_open", "s1_rise") == pytest.approx(-50 * PS, abs=1e-16)
    with pytest.raises(pdmux.BenchError, match="no injected cycle"):
        pdmux.least_gap([], "refb", "arm")
    with pytest.raises(KeyError):
        pdmux.least_gap([{"refb": 10 * NS}], "refb", "arm")


# RING EDGE AND DAC CODE
def test_predict_edge_known_answer():
    edges = 1 * NS + 1.4 * NS * np.arange(8)
    predicted, period = pdmux.predict_edge(edges, 16.9 * NS)
    assert period == pytest.approx(1.4 * NS)
    assert predicted == pytest.approx(1 * NS + 1.4 * NS * 11)


def test_predict_edge_too_few():
    with pytest.raises(pdmux.BenchError, match="need 4"):
        pdmux.predict_edge(np.array([1, 2, 3]) * NS, 10 * NS)


def test_dac_code_known_answer():
    # 733 MHz at code 512: the current must fall by (700/733) ** (1/0.7).
    assert pdmux.dac_code(512, 733e6) == pytest.approx(1023 * (1.25 * (700 / 733) ** (1 / 0.7) - 1) / 0.5, abs=1)
    assert pdmux.dac_code(512, 650e6) == pytest.approx(1023 * (1.25 * (700 / 650) ** (1 / 0.7) - 1) / 0.5, abs=1)
    assert pdmux.dac_code(0, 700e6) == 0


@pytest.mark.parametrize("frequency", [850e6, 450e6])
def test_dac_code_out_of_reach(frequency):
    with pytest.raises(pdmux.BenchError, match="can't reach"):
        pdmux.dac_code(512, frequency)


@pytest.mark.parametrize("frequency, band", [(700e6, 6), (820e6, 8), (600e6, 4), (730e6, 7), (650e6, 5)])
def test_band_move(frequency, band):
    assert pdmux.band_move(6, frequency) == band


@pytest.mark.parametrize("frequency, step, band", [(725e6, 0.055, 7), (725e6, 0.09, 6), (675e6, 0.055, 5),
                                                   (675e6, 0.09, 6), (820e6, 0.055, 9)])
def test_band_move_by_step(frequency, step, band):
    # 725 MHz is 0.66 steps of 5.5 % above 700 MHz and 0.41 of 9 %
    assert pdmux.band_move(6, frequency, step) == band


@pytest.mark.parametrize("start, frequency", [(30, 800e6), (1, 500e6)])
def test_band_move_out_of_range(start, frequency):
    with pytest.raises(pdmux.BenchError, match="no band reaches"):
        pdmux.band_move(start, frequency)


# BALANCE SEARCH
def test_bisection_narrows_from_both_sides():
    search = pdmux.Bisection(-40 * PS, 40 * PS)
    search.update(10 * PS, True)
    search.update(20 * PS, False)
    assert (search.low, search.high) == (10 * PS, 20 * PS)
    search.update(30 * PS, False)
    search.update(5 * PS, True)
    assert (search.low, search.high) == (10 * PS, 20 * PS)
    assert search.balance() == pytest.approx(15 * PS)


def test_bisection_contradiction():
    search = pdmux.Bisection(-40 * PS, 40 * PS)
    search.update(10 * PS, False)
    with pytest.raises(pdmux.BenchError, match="contradict"):
        search.update(12 * PS, True)


@pytest.mark.parametrize("data_first", [True, False])
def test_bisection_balance_outside_window(data_first):
    search = pdmux.Bisection(-40 * PS, 40 * PS)
    search.update(0, data_first)
    with pytest.raises(pdmux.BenchError, match="does not flip"):
        search.balance()


# FIGURES
def plan_cycles(ref_step=1.0 * PS, osc_step=1.1 * PS, drift=0.0, plan=pdmux.PLAN):
    """Cycles that follow the plan: ref and osc delays grow linearly with the code, and
    both code-0 delays drift by `drift` a cycle."""
    cycles = []
    for index, (kind, code) in enumerate(plan):
        refb, osc = 100 * NS * index, 100 * NS * index + 30 * PS
        clkb = refb + 400 * PS + code * ref_step + index * drift
        datab = osc + 420 * PS + code * osc_step + index * drift
        cycles.append({"kind": kind, "code": code, "refb": refb, "osc": osc, "clkb": clkb, "datab": datab,
                       "out": refb + 120 * PS, "osc_before": osc - 1.4 * NS, "out_before": osc - 1.4 * NS + 110 * PS,
                       "pdclk": refb + 300 * PS, "pddata": osc + 310 * PS, "skew": datab - clkb,
                       "rise_refb": 60 * PS, "rise_osc": 500 * PS, "resolve": (150 + index) * PS,
                       "q": True, "lead": refb - osc})
    return cycles


def test_figures_known_answer():
    values, curve = pdmux.figures(plan_cycles(), balance=5 * PS)
    # Lead at balance 420 - 400 - 5 = 15 ps, then the replaced edge 120 - 110 ps later.
    assert values["offset_signed_ps"] == pytest.approx(25.0, abs=1e-6)
    assert values["offset_ps"] == pytest.approx(25.0, abs=1e-6)
    assert values["trim_ref_ps"] == pytest.approx(127.0, abs=1e-6)
    assert values["trim_osc_ps"] == pytest.approx(139.7, abs=1e-6)
    assert values["trim_ps"] == pytest.approx(127.0, abs=1e-6)
    assert values["dtc_lsb_ps"] == pytest.approx(1.05, abs=1e-6)
    assert values["t_mux_inj_ps"] == pytest.approx(120.0, abs=1e-6)
    assert values["t_mux_osc_ps"] == pytest.approx(110.0, abs=1e-6)
    assert values["t_dtc_ref_ps"] == pytest.approx(300.0, abs=1e-6)
    assert values["t_dtc_osc_ps"] == pytest.approx(310.0, abs=1e-6)
    # Pin skew 40 ps at an inner skew of 50 ps, moved to the balance at 5 ps
    assert values["pd_skew_ps"] == pytest.approx(-5.0, abs=1e-6)
    assert values["pd_resolve_ps"] == pytest.approx(150.0 + len(pdmux.PLAN) - 1, abs=1e-6)
    assert values["rise_osc_ps"] == pytest.approx(500.0, abs=1e-6)
    # A positive OTW delays the reference side and lowers the offset
    assert curve[127] == pytest.approx(25.0 - 127.0, abs=1e-6)
    assert curve[-127] == pytest.approx(25.0 + 139.7, abs=1e-6)
    assert curve[4] == pytest.approx(21.0, abs=1e-6)
    assert curve[-1] == pytest.approx(26.1, abs=1e-6)
    assert list(curve) == list(pdmux.OTW_POINTS)


@pytest.mark.parametrize("ref_step, osc_step", [(1.0 * PS, 1.2 * PS), (1.2 * PS, 1.0 * PS)])
def test_trim_takes_weaker_side(ref_step, osc_step):
    values, _ = pdmux.figures(plan_cycles(ref_step, osc_step), balance=0)
    assert values["trim_ps"] == pytest.approx(127 * min(ref_step, osc_step) / PS, abs=1e-6)


def test_code_steps_ignore_drift():
    _, steady = pdmux.figures(plan_cycles(), balance=0)
    _, drifting = pdmux.figures(plan_cycles(drift=0.7 * PS), balance=0)
    for otw in pdmux.OTW_POINTS:
        if otw:
            assert drifting[otw] - drifting[0] == pytest.approx(steady[otw] - steady[0], abs=1e-6)


def test_reversed_bits_show_in_curve():
    cycles = plan_cycles()
    for cycle in cycles:
        if cycle["code"] in (1, 64):
            reversed_code = 64 if cycle["code"] == 1 else 1
            cycle["clkb"] += (reversed_code - cycle["code"]) * PS
            cycle["skew"] = cycle["datab"] - cycle["clkb"]
    _, curve = pdmux.figures(cycles, balance=0)
    assert curve[0] - curve[1] == pytest.approx(64.0, abs=1e-6)
    assert curve[0] - curve[64] == pytest.approx(1.0, abs=1e-6)


def test_figures_wrong_plan():
    cycles = plan_cycles()
    cycles[3]["code"] = 8
    with pytest.raises(pdmux.BenchError, match="plan"):
        pdmux.figures(cycles, balance=0)
    with pytest.raises(pdmux.BenchError, match="plan"):
        pdmux.figures(plan_cycles(plan=pdmux.SAMPLE_PLAN), balance=0)


def test_sample_plan_figures():
    full, _ = pdmux.figures(plan_cycles(), balance=5 * PS)
    short, curve = pdmux.figures(plan_cycles(plan=pdmux.SAMPLE_PLAN), balance=5 * PS, plan=pdmux.SAMPLE_PLAN)
    for name in ("offset_signed_ps", "trim_ref_ps", "trim_osc_ps", "trim_ps", "t_mux_inj_ps", "pd_skew_ps"):
        assert short[name] == pytest.approx(full[name], abs=1e-6)
    assert list(curve) == [-127, 0, 127]
    _, drifting = pdmux.figures(plan_cycles(drift=0.7 * PS, plan=pdmux.SAMPLE_PLAN), balance=0, plan=pdmux.SAMPLE_PLAN)
    assert drifting[0] - drifting[127] == pytest.approx(127.0, abs=1e-6)


def test_aim_moves_by_skew_error_and_code_step():
    cycles = plan_cycles()[:4]
    # Last code-0 cycle: lead -30 ps at a skew of 50 ps. Code 2 measured 0.2 ps more on the
    # osc side, so code 4 is expected at 0.4 ps, and code 0 at none.
    assert pdmux.aim(cycles, 4, target=10 * PS) == pytest.approx(10.4 * PS, abs=1e-16)
    assert pdmux.aim(cycles, 2, target=10 * PS) == pytest.approx(10.2 * PS, abs=1e-16)
    assert pdmux.aim(cycles, 0, target=60 * PS) == pytest.approx(-40 * PS, abs=1e-16)


def test_write_curve(tmp_path):
    curve = {otw: otw / 2 for otw in pdmux.OTW_POINTS}
    pdmux.write_curve(tmp_path / "dtc_curve.csv", curve)
    lines = (tmp_path / "dtc_curve.csv").read_text().splitlines()
    assert lines[0] == "otw,offset_signed_ps"
    assert lines[1] == "-127,-63.500"
    assert lines[9] == "0,0.000"
    assert len(lines) == 18


# WAVEFORM FILE
def write_waves(path, header=None, rows=None):
    names = ["time"] + [f"v({vector})" for vector in pdmux.VECTORS]
    header = header if header is not None else " ".join(names)
    rows = rows if rows is not None else [" ".join(["0"] * len(names)), " ".join(["1e-9"] * len(names))]
    path.write_text("\n".join([header] + rows) + "\n")
    return path


def test_read_waves(tmp_path):
    waves = pdmux.read_waves(write_waves(tmp_path / "w.txt"))
    assert waves["time"].tolist() == [0.0, 1e-9]
    assert waves["v(xpd.datab)"].tolist() == [0.0, 1e-9]


@pytest.mark.parametrize("header, rows, message", [
    ("", [], "empty"),
    ("v(a) time", ["0 0", "1 1"], "header"),
    ("time v(refb)", ["0 0", "1 1"], "no column"),
    (None, ["0 " * 12, "1e-9 x" + " 1" * 10], "not a number"),
    (None, ["0 0"], "rows do not match"),
])
def test_read_waves_garbled(tmp_path, header, rows, message):
    path = tmp_path / "w.txt"
    if header == "" and not rows:
        path.write_text("")
    else:
        write_waves(path, header, rows)
    with pytest.raises(pdmux.BenchError, match=message):
        pdmux.read_waves(path)


def test_read_waves_missing(tmp_path):
    with pytest.raises(pdmux.BenchError, match="no waveform file"):
        pdmux.read_waves(tmp_path / "none.txt")


# SESSION
def fake_ngspice(tools, reply):
    """A stand-in for ngspice -p that answers each echo and prints reply after a resume."""
    tools.mkdir(exist_ok=True)
    script = tools / "ngspice"
    script.write_text(f"#!{sys.executable}\nimport sys\nfor line in sys.stdin:\n"
                      "    line = line.strip()\n"
                      "    if line == 'quit':\n        break\n"
                      f"    if line == 'resume':\n        print({reply!r}, flush=True)\n"
                      "        if 'exit' in " + repr(reply) + ":\n            sys.exit(1)\n"
                      "    if line.startswith('echo '):\n        print(line[5:], flush=True)\n")
    script.chmod(0o755)


@pytest.mark.parametrize("reply, message", [
    ("doAnalyses: TRAN:  Timestep too small", "Timestep too small"),
    ("Error: no such vector", "no such vector"),
    ("simulation(s) aborted", "aborted"),
    ("exit", "ended in the middle"),
])
def test_session_stops_on_failure(tmp_path, monkeypatch, reply, message):
    fake_ngspice(tmp_path / "tools", reply)
    monkeypatch.setenv("PATH", f"{tmp_path / 'tools'}:/usr/bin:/bin")
    with open(tmp_path / "log.txt", "w") as log:
        session = pdmux.Session(tmp_path, "deck.spice", log, pdmux.BenchError)
        assert session.send("echo hello").strip() == "hello"
        with pytest.raises(pdmux.BenchError, match=message):
            session.send("resume")
        session.close()


# ENVIRONMENT
def test_supply_from_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert pdmux.supply_voltage(".temp 27\n  .PARAM VDD = 1.89\n") == 1.89
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    assert pdmux.supply_voltage(".param vdd=1.89\n") == 1.71


def test_no_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(pdmux.BenchError, match="no supply voltage"):
        pdmux.supply_voltage(".param vddl=1.2\n")


def test_missing_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER.* is not set"):
        pdmux.main()


def test_unknown_corner(tmp_path, monkeypatch):
    for name in ("HEADER", "NETLIST"):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_hot")
    with pytest.raises(SystemExit, match="no ring band for corner 'nokit_hot'"):
        pdmux.main()


@pytest.mark.parametrize("plan", [pdmux.PLAN, pdmux.SAMPLE_PLAN])
def test_code_schedule_sets_each_cycle(plan):
    for side in ("cr", "co"):
        for bit in range(pdmux.CODE_BITS):
            points = pdmux.code_points(side, bit, VDD, plan)
            for cycle, (_, code) in enumerate(plan, start=pdmux.FIRST_CYCLE):
                at = pdmux.nominal(cycle) - 1e-9
                level = np.interp(at, [p[0] for p in points], [p[1] for p in points])
                assert level == pytest.approx(VDD * ((code >> bit) & 1))


# CODE-CYCLE DECISIONS
@pytest.mark.parametrize("skew, data_first, moved", [
    (12 * PS, True, 2 * PS), (12 * PS, False, 0.0), (3 * PS, False, 2 * PS), (3 * PS, True, 0.0), (7 * PS, True, 0.0)])
def test_code_balance(skew, data_first, moved):
    search = pdmux.Bisection(5 * PS, 10 * PS)
    cycles = [{"code": 0, "skew": 0.0, "q": True}, {"code": 64, "skew": skew, "q": data_first}]
    assert pdmux.code_balance(cycles, search) == pytest.approx(moved, abs=1e-18)


def test_code_balance_takes_largest():
    search = pdmux.Bisection(5 * PS, 10 * PS)
    for order in (1, -1):
        cycles = [{"code": 8, "skew": 11 * PS, "q": True}, {"code": 127, "skew": 1 * PS, "q": False}][::order]
        assert pdmux.code_balance(cycles, search) == pytest.approx(4 * PS, abs=1e-18)


@pytest.mark.parametrize("order", [1, -1])
def test_longest_latch_decision(order):
    cycles = plan_cycles()
    resolves = [(150 + index * order % 7) * PS for index in range(len(cycles))]
    for cycle, resolve in zip(cycles, resolves):
        cycle["resolve"] = resolve
    values, _ = pdmux.figures(cycles, balance=0)
    assert values["pd_resolve_ps"] == pytest.approx(max(resolves) / PS, abs=1e-6)


# PLAN CHOICE
def test_plan_for_seed():
    assert pdmux.plan_for("") is pdmux.PLAN
    assert pdmux.plan_for("1") is pdmux.SAMPLE_PLAN
    assert pdmux.plan_for("10007") is pdmux.SAMPLE_PLAN


@pytest.mark.parametrize("seed", ["0", "-2", "1.5", "seven", " 3", "3\n"])
def test_plan_for_garbled_seed(seed):
    with pytest.raises(pdmux.BenchError, match="not a sample number"):
        pdmux.plan_for(seed)


def bench_environment(tmp_path, monkeypatch, seed):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8\n")
    cells.write_text(".subckt dtc a b\n.ends\n")
    for name, value in (("HEADER", header), ("NETLIST", cells), ("DIR", tmp_path / "run"), ("CORNER", "tt"),
                        ("SEED", seed)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    return tmp_path / "run"


@pytest.mark.parametrize("seed, plan", [("", pdmux.PLAN), ("4", pdmux.SAMPLE_PLAN)])
def test_main_runs_the_plan_of_its_seed(tmp_path, monkeypatch, capsys, seed, plan):
    run_dir = bench_environment(tmp_path, monkeypatch, seed)
    taken = []

    def measure(folder, vdd, band, plan=pdmux.PLAN, step=pdmux.BAND_STEP):
        taken.append((plan, band, step))
        values, curve = pdmux.figures(plan_cycles(plan=plan), balance=0, plan=plan)
        return values, curve, 7e8, band, 480
    monkeypatch.setattr(pdmux, "measure", measure)
    pdmux.main()
    assert taken == [(plan, 5, 0.095)]
    assert "trim_ps = 127.000" in capsys.readouterr().out
    assert (run_dir / "dtc_curve.csv").is_file() == (plan is pdmux.PLAN)


def test_main_garbled_seed(tmp_path, monkeypatch):
    bench_environment(tmp_path, monkeypatch, "x1")

    def measure(*_):
        raise AssertionError("the bench ran on a garbled seed")
    monkeypatch.setattr(pdmux, "measure", measure)
    with pytest.raises(SystemExit, match="SIGNOFF_SEED is 'x1'"):
        pdmux.main()
