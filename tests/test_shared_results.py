"""Tests of the key and store of results shared between the benches of one sign-off run."""
import io
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import shared_results  # noqa: E402

NETLIST = """* cells
.subckt inv A Y VDD VSS
XMn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
.subckt buf A Y VDD VSS
X1 A m VDD VSS inv
X2 m Y VDD
+ VSS inv
.ends
.subckt other A Y VDD VSS
R1 A Y 1k
.ends
"""
DECK = "* deck\nXb in out vdd 0 buf\n"
HEADER = "* tt\n.temp 27\n"


def test_reached_cells_follow_instances_and_continuations():
    text = shared_results.reached_text(NETLIST, [DECK])
    assert ".subckt buf" in text and ".subckt inv" in text
    assert "other" not in text


def test_key_moves_with_a_reached_cell_only():
    base = shared_results.key("ring_sweep", HEADER, NETLIST, [DECK])
    assert shared_results.key("ring_sweep", HEADER, NETLIST.replace("w=2", "w=4"), [DECK]) != base
    assert shared_results.key("ring_sweep", HEADER, NETLIST.replace("1k", "2k"), [DECK]) == base
    assert shared_results.key("ring_sweep", HEADER.replace("27", "-40"), NETLIST, [DECK]) != base
    assert shared_results.key("pdmux", HEADER, NETLIST, [DECK]) != base
    assert shared_results.key("ring_sweep", HEADER, NETLIST, [DECK.replace("buf", "inv")]) != base


def test_key_moves_with_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    first = shared_results.key("pdmux", HEADER, NETLIST, [DECK])
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    assert shared_results.key("pdmux", HEADER, NETLIST, [DECK]) != first


@pytest.mark.parametrize("garbled", [
    ".subckt inv A Y\nR1 A Y 1\n",  # no .ends
    ".ends\n",  # .ends alone
    "+ R1 A Y 1\n",  # continuation first
    ".subckt a X\n.ends\n.subckt a X\n.ends\n",  # defined twice
])
def test_garbled_netlist_fails(garbled):
    with pytest.raises(shared_results.SharedError):
        shared_results.key("ring_sweep", HEADER, garbled, [DECK])


def test_store_is_shared_inside_one_run_only(tmp_path):
    first = tmp_path / "run" / "spec" / "ring" / "tt"
    second = tmp_path / "run" / "spec" / "model" / "tt" / "ring" / "ring_runs"
    assert shared_results.store_folder(first) == shared_results.store_folder(second) == \
        tmp_path / "run" / "shared_results"
    assert shared_results.store_folder(tmp_path / "alone") is None


def test_entry_saves_then_reads(tmp_path):
    first = tmp_path / "spec" / "ring" / "tt"
    second = tmp_path / "spec" / "model" / "tt" / "ring"
    with shared_results.entry(first, "ring_sweep", "abc") as (stored, save):
        assert stored is None
        save({"table": [[0, 0, 1.5e8]]})
    with shared_results.entry(second, "ring_sweep", "abc") as (stored, _):
        assert stored["table"] == [[0, 0, 1.5e8]]
        assert stored["made_in"] == str(first.resolve())
    with shared_results.entry(second, "ring_sweep", "abd") as (stored, _):
        assert stored is None


def test_entry_outside_a_run_shares_nothing(tmp_path):
    with shared_results.entry(tmp_path, "ring_sweep", "abc") as (stored, save):
        assert stored is None
        save({"table": []})
    assert not any(tmp_path.iterdir())


def test_unreadable_entry_fails(tmp_path):
    run = tmp_path / "spec" / "ring" / "tt"
    folder = shared_results.store_folder(run)
    folder.mkdir(parents=True)
    (folder / "ring_sweep-abc.json").write_text("{not json")
    with pytest.raises(shared_results.SharedError):
        with shared_results.entry(run, "ring_sweep", "abc"):
            pass


def test_project_sources_hold_this_module():
    assert Path(shared_results.__file__).resolve() in shared_results.project_sources()


# BENCHES READING A SHARED RESULT
CELLS = """.subckt ring_core VDD VSS INJ SEL B0 B1 B2 B3 B4 ICTRL OSC OUT
R1 OSC OUT 1k
.ends
"""


def test_ring_sweep_reads_a_shared_result(tmp_path, monkeypatch):
    import ring

    folder = tmp_path / "spec" / "model" / "tt" / "ring" / "ring_runs"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(HEADER)
    (folder / "cells.spice").write_text(CELLS)
    runs = [(band, 1.0, 2.5 if band == 0 else 1.1, None) for band in ring.BANDS]
    decks = [ring.sweep_deck(1.8, code, runs, f"sweep{code}_") for code in ring.CODES]
    digest = shared_results.key("ring_sweep", HEADER, CELLS, decks)
    made = tmp_path / "spec" / "ring" / "tt" / "ring_runs"
    with shared_results.entry(made, "ring_sweep", digest) as (_, save):
        save({"table": [[3, 1023, 7.1e8], [3, 0, 4.2e8]], "power": [[3, 0, 1e-3]], "ictrl": [[3, 0, 0.9]]})

    def no_ngspice(*_):
        raise AssertionError("the sweep ran again")
    monkeypatch.setattr(ring, "sweep_runs", no_ngspice)
    log = io.StringIO()
    table, power, ictrl = ring.sweep(folder, 1.8, log)
    assert table == {(3, 1023): 7.1e8, (3, 0): 4.2e8} and power == {(3, 0): 1e-3} and ictrl == {(3, 0): 0.9}
    assert str(made.resolve()) in log.getvalue()

    # another supply is another key, so the sweep runs
    with pytest.raises(AssertionError, match="ran again"):
        ring.sweep(folder, 1.71, log)


def test_pdmux_reads_a_shared_result(tmp_path, monkeypatch, capsys):
    import pdmux

    monkeypatch.delenv("SIGNOFF_SEED", raising=False)

    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(HEADER)
    cells.write_text(CELLS)
    run_dir = tmp_path / "spec" / "loop" / "tt" / "pdmux"
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", cells), ("SIGNOFF_DIR", run_dir),
                        ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))
    deck = "\n".join(pdmux.netlist(1.8, pdmux.RING_BANDS["tt"], pdmux.START_CODE))
    digest = shared_results.key("pdmux", HEADER, CELLS, [deck])
    curve = [[otw, 0.5 * otw + 3.0] for otw in pdmux.OTW_POINTS]
    with shared_results.entry(tmp_path / "spec" / "pdmux" / "tt", "pdmux", digest) as (_, save):
        save({"values": {"offset_ps": 5.25, "trim_ps": 151.0}, "curve": curve,
              "frequency": 7.02e8, "band": 6, "code": 480})

    def no_run(*_):
        raise AssertionError("the detector run ran again")
    monkeypatch.setattr(pdmux, "measure", no_run)
    pdmux.main()
    out = capsys.readouterr().out
    assert "offset_ps = 5.250" in out and "trim_ps = 151.000" in out and "f_osc_mhz = 702.000" in out
    written = (run_dir / "dtc_curve.csv").read_text().splitlines()
    assert written[0] == "otw,offset_signed_ps" and written[1] == f"{pdmux.OTW_POINTS[0]},{curve[0][1]:.3f}"
