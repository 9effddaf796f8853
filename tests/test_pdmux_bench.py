import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import pdmux  # noqa: E402

PS = 1e-12

# Balance points and multiplexer-path times as the deck echoes them, in seconds:
# path NAME tout trefb tosc tclk tdata rise_refb rise_osc
BALANCES = {"ref0_osc0": 0.7e-9, "ref127": 0.827e-9, "osc127": 0.585e-9}
INJ_PATH = [1.100e-9, 0.950e-9, 0.930e-9, 1.030e-9, 1.020e-9, 60e-12, 70e-12]
OSC_PATH = [1.088e-9, 0.950e-9, 0.960e-9, 1.030e-9, 1.050e-9, 60e-12, 72e-12]


def log_text(balances=BALANCES, inj=INJ_PATH, osc=OSC_PATH, resolve=35e-12, extra=""):
    lines = ["Circuit: pdmux detector, DTC pair and multiplexer", "Doing analysis at TEMP = 27.000000"]
    for name, value in balances.items():
        lines.append(f"balance {name} {value:.6E}")
        if name == "ref0_osc0":
            for label, values in (("inj", inj), ("osc", osc)):
                if values is not None:
                    lines.append(f"path {label} " + " ".join(f"{v:.6E}" for v in values))
    if resolve is not None:
        lines.append(f"resolve {resolve:.6E}")
    lines += [extra, "done"]
    return "\n".join(lines) + "\n"


# SUPPLY VOLTAGE
def test_supply_from_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    assert pdmux.supply_voltage(".param vdd=1.89\n") == 1.71


@pytest.mark.parametrize("header, vdd", [
    (".lib models tt\n.temp 27\n.param vdd=1.8\n", 1.8),
    (".temp -40\n  .PARAM VDD = 1.89\n", 1.89),
    (".param vddl=1.2\n.param vdd=1.71\n", 1.71),
])
def test_supply_from_header(monkeypatch, header, vdd):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert pdmux.supply_voltage(header) == vdd


@pytest.mark.parametrize("header", [".temp 27\n", "* .param vdd=1.8\n", ".param vdd={supply}\n"])
def test_no_supply(monkeypatch, header):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit, match="no supply voltage"):
        pdmux.supply_voltage(header)


# CODE DRIVERS
def test_code_bits_least_significant_first():
    assert pdmux.set_code("cr", 5, 1.8) == [
        "alter vcr0 dc=1.8", "alter vcr1 dc=0", "alter vcr2 dc=1.8", "alter vcr3 dc=0",
        "alter vcr4 dc=0", "alter vcr5 dc=0", "alter vcr6 dc=0"]
    assert pdmux.set_code("co", 64, 1.71)[6] == "alter vco6 dc=1.71"
    assert pdmux.set_code("co", 64, 1.71)[:6] == [f"alter vco{bit} dc=0" for bit in range(6)]


# LOG PARSING
def test_parse_known_log():
    balances, paths, resolve = pdmux.parse(log_text())
    assert balances == pytest.approx(BALANCES, rel=1e-6)
    assert paths["inj"] == pytest.approx(INJ_PATH, rel=1e-6)
    assert paths["osc"] == pytest.approx(OSC_PATH, rel=1e-6)
    assert resolve == pytest.approx(35e-12, rel=1e-6)


def test_parse_skips_lines_with_empty_values():
    # ngspice echoes an undefined vector as nothing, so a failed measurement drops a field.
    text = log_text().replace("path osc 1.088000E-09", "path osc ").replace("resolve 3.500000E-11", "resolve ")
    text = text.replace("balance osc127 5.850000E-10", "balance osc127 ")
    balances, paths, resolve = pdmux.parse(text)
    assert set(balances) == {"ref0_osc0", "ref127"}
    assert set(paths) == {"inj"}
    assert resolve is None


def test_parse_garbled_number():
    with pytest.raises(SystemExit, match="balance"):
        pdmux.parse(log_text().replace("balance ref127 8.270000E-10", "balance ref127 8.27OE-10"))


# FIGURES FROM A CANNED RUN
@pytest.fixture
def bench(tmp_path, monkeypatch):
    """Runs pdmux.main with a stand-in ngspice on PATH that prints a given log."""
    tools = tmp_path / "tools"
    tools.mkdir()
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("PATH", f"{tools}:{Path(sys.executable).parent}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")

    def run(log, code=0):
        (tmp_path / "log.txt").write_text(log)
        script = tools / "ngspice"
        script.write_text(f"#!/bin/sh\necho \"$@\" > {tmp_path / 'arguments.txt'}\n"
                          f"cat {tmp_path / 'log.txt'}\nexit {code}\n")
        script.chmod(0o755)
        pdmux.main()
        assert (tmp_path / "arguments.txt").read_text().split() == ["-b", "pdmux.spice"]

    return run


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_figures_known_answer(bench, capsys):
    bench(log_text())
    figures = printed(capsys)
    assert figures["offset_signed_ps"] == pytest.approx(12.0, abs=1e-3)
    assert figures["offset_ps"] == pytest.approx(12.0, abs=1e-3)
    assert figures["trim_ref_ps"] == pytest.approx(127.0, abs=1e-3)
    assert figures["trim_osc_ps"] == pytest.approx(115.0, abs=1e-3)
    assert figures["trim_ps"] == pytest.approx(115.0, abs=1e-3)
    assert figures["dtc_lsb_ps"] == pytest.approx(121.0 / 127, abs=1e-3)
    assert figures["t_mux_inj_ps"] == pytest.approx(150.0, abs=1e-3)
    assert figures["t_mux_osc_ps"] == pytest.approx(128.0, abs=1e-3)
    assert figures["t_dtc_ref_ps"] == pytest.approx(80.0, abs=1e-3)
    assert figures["t_dtc_osc_ps"] == pytest.approx(90.0, abs=1e-3)
    assert figures["pd_skew_ps"] == pytest.approx(-10.0, abs=1e-3)
    assert figures["rise_refb_ps"] == pytest.approx(60.0, abs=1e-3)
    assert figures["rise_osc_ps"] == pytest.approx(70.0, abs=1e-3)
    assert figures["pd_resolve_ps"] == pytest.approx(35.0, abs=1e-3)


def test_late_own_edge_is_negative_offset(bench, capsys):
    # The OSC path now leaves the multiplexer 7 ps after the INJ path.
    osc = list(OSC_PATH)
    osc[0] = INJ_PATH[0] + 7 * PS
    bench(log_text(osc=osc))
    figures = printed(capsys)
    assert figures["offset_signed_ps"] == pytest.approx(-7.0, abs=1e-3)
    assert figures["offset_ps"] == pytest.approx(7.0, abs=1e-3)
    assert figures["t_mux_osc_ps"] == pytest.approx(147.0, abs=1e-3)


@pytest.mark.parametrize("ref127, osc127", [(0.827e-9, 0.585e-9), (0.590e-9, 0.825e-9)])
def test_trim_takes_smaller_side(bench, capsys, ref127, osc127):
    # Either side may come out smaller, and either balance may move either way.
    bench(log_text(balances={"ref0_osc0": 0.7e-9, "ref127": ref127, "osc127": osc127}))
    figures = printed(capsys)
    smaller = min(abs(ref127 - 0.7e-9), abs(osc127 - 0.7e-9)) / PS
    assert figures["trim_ps"] == pytest.approx(smaller, abs=1e-3)
    assert figures["dtc_lsb_ps"] == pytest.approx(
        (abs(ref127 - 0.7e-9) + abs(osc127 - 0.7e-9)) / 2 / 127 / PS, abs=1e-3)


RESOLUTION = 1.6e-9 / 2**14


@pytest.mark.parametrize("log, code, message", [
    (log_text(balances={"ref0_osc0": 0.7e-9, "ref127": 0.827e-9}), 0, "no balance point for osc127"),
    (log_text(balances={**BALANCES, "ref127": 1.8e-9 - RESOLUTION / 2}), 0,
     "does not flip inside the search window for ref127"),
    (log_text(balances={**BALANCES, "ref0_osc0": 0.2e-9 + RESOLUTION / 2}), 0,
     "does not flip inside the search window for ref0_osc0"),
    (log_text(osc=None), 0, "multiplexer path runs missing"),
    (log_text(inj=INJ_PATH[:6]), 0, "multiplexer path runs missing"),
    (log_text(resolve=None), 0, "no latch decision time"),
    (log_text(resolve=0.0), 0, "no latch decision time"),
    (log_text(extra="Error: no such vector tsplit"), 0, "ngspice failed"),
    (log_text(extra="doAnalyses: TRAN:  Timestep too small"), 0, "ngspice failed"),
    (log_text().replace("done", ""), 0, "ngspice failed"),
    (log_text(), 1, "ngspice failed"),
])
def test_bad_run_stops(bench, capsys, log, code, message):
    with pytest.raises(SystemExit, match=message):
        bench(log, code)
    assert capsys.readouterr().out == ""


def test_missing_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER.* is not set"):
        pdmux.main()
