import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402
from crossings import Case, CrossingError  # noqa: E402

COMBINED = "sky130A/libs.tech/combined"
KIT_FILES = ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_low.spice",
             "continuous/parameters_cap_low.spice"] + [
    f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")] + [
    "corners/ss.spice", "corners/ss/specialized_cells.spice", "rescap/res_low__cap_low.spice",
    "rescap/res_low__cap_low__lin.spice"]
CASE = Case("ss_rc_low", "ss", 1.71, 125, "low", "low", 9, "ss, res and cap low")


def fake_kit(root, files=KIT_FILES):
    for name in files:
        path = root / COMBINED / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("* model\n")
    return root


# HEADER
def test_header_of_passives_low_case(tmp_path):
    combined = tmp_path / COMBINED
    expected = "\n".join([
        "* ss_rc_low",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_ss.spice",
        f".include {combined}/continuous/parameters_res_low.spice",
        f".include {combined}/continuous/parameters_cap_low.spice",
        f".include {combined}/continuous/models_global.spice",
        f".include {combined}/continuous/models_fet.spice",
        f".include {combined}/continuous/models_bjt.spice",
        f".include {combined}/continuous/models_diodes.spice",
        f".include {combined}/continuous/models_resistors.spice",
        f".include {combined}/continuous/models_capacitors.spice",
        f".include {combined}/corners/ss.spice",
        f".include {combined}/corners/ss/specialized_cells.spice",
        f".include {combined}/rescap/res_low__cap_low.spice",
        f".include {combined}/rescap/res_low__cap_low__lin.spice",
        ".option seed=1 ",
        ".temp 125",
        ".param vdd=1.71",
    ]) + "\n"
    assert crossings.header(CASE, fake_kit(tmp_path)) == expected


def test_header_swaps_passives_not_process(tmp_path):
    files = [name.replace("ss", "ff").replace("low", "high") for name in KIT_FILES]
    case = Case("ff_rc_high", "ff", 1.89, -40, "high", "high", 3, "ff, res and cap high")
    text = crossings.header(case, fake_kit(tmp_path, files))
    assert "parameters_fet_ff.spice" in text and "parameters_fet_ss.spice" not in text
    assert "res_high__cap_high__lin.spice" in text and "res_low" not in text
    assert text.endswith(".temp -40\n.param vdd=1.89\n")


def test_header_fails_on_missing_kit_file(tmp_path):
    fake_kit(tmp_path, KIT_FILES[:-1])
    with pytest.raises(CrossingError, match="res_low__cap_low__lin"):
        crossings.header(CASE, tmp_path)


def test_header_fails_on_unknown_process(tmp_path):
    case = Case("odd", "xx", 1.8, 27, "nom", "nom", 6, "odd")
    with pytest.raises(CrossingError, match="no kit models"):
        crossings.header(case, fake_kit(tmp_path))


# NETLIST
def test_cell_text_drops_comments_and_keeps_subcircuits():
    text = ("* LABEL\n.subckt inner A B\nXM1 A B 0 0 nfet w=1 ; sized for the edge\n.ends inner\n\n"
            ".subckt outer A\nXi A A inner $ tie\nCw_a A 0 1f\n.ends outer\n")
    assert crossings.cell_text("outer", text) == (
        "* outer\n.subckt inner A B\nXM1 A B 0 0 nfet w=1\n.ends inner\n\n"
        ".subckt outer A\nXi A A inner\nCw_a A 0 1f\n.ends outer\n")


@pytest.mark.parametrize("text", ["XM1 A B 0 0 nfet\n", ".subckt a A\nXM1 A A 0 0 nfet\n", "* nothing\n",
                                  ".subckt a A\n+ B\n.ends a\n"])
def test_cell_text_fails_on_broken_cell(text):
    with pytest.raises(CrossingError):
        crossings.cell_text("a", text)


def test_kit_cell_names_its_ends():
    library = (".subckt other A Y\n.ends\n"
               ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX0 X A VGND VNB n\n.ends\n")
    assert crossings.kit_cell("sky130_fd_sc_hd__buf_2", library).splitlines() == [
        "* sky130_fd_sc_hd__buf_2", ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X", "X0 X A VGND VNB n",
        ".ends sky130_fd_sc_hd__buf_2"]
    with pytest.raises(CrossingError, match="no subcircuit"):
        crossings.kit_cell("sky130_fd_sc_hd__buf_4", library)


def test_netlist_fails_on_missing_schematic(tmp_path):
    config = tmp_path / "jarim.toml"
    config.write_text('[library]\ncells = ["bias", "nocell"]\nschematic = "analog/{cell}.spice"\n')
    with pytest.raises(CrossingError, match="nocell"):
        crossings.netlist(config, tmp_path)


# FIGURES
OUTPUT = "Circuit: bias\niref_ua = 13.49\nstart_us = 9.527\nnbias_v = 7.869e-01\n"


def test_figures_read():
    assert crossings.read_figures(OUTPUT, ("iref_ua", "nbias_v")) == {"iref_ua": 13.49, "nbias_v": 0.7869}


@pytest.mark.parametrize("line", ["iref_ua = $&iref_ua", "iref_ua = 13.4.9", "iref_ua = nan", "iref_ua = "])
def test_garbled_figure_fails(line):
    with pytest.raises(CrossingError, match="iref_ua"):
        crossings.read_figures(OUTPUT.replace("iref_ua = 13.49", line), ("iref_ua",))


def test_missing_and_repeated_figures_fail():
    with pytest.raises(CrossingError, match="no figure isupply_ua"):
        crossings.read_figures(OUTPUT, ("iref_ua", "isupply_ua"))
    with pytest.raises(CrossingError, match="twice"):
        crossings.read_figures(OUTPUT + "iref_ua = 13.5\n", ("iref_ua",))


COUNTER_MAY_FAIL = crossings.DECKS["counter"][2]


def test_failures_in_log():
    assert crossings.failures("tran done\nt_set_ps = 193\n") == []
    assert crossings.failures("doAnalyses: TRAN:  Timestep too small; trouble with node\n")
    assert crossings.failures("simulation(s) aborted\n")
    assert crossings.failures("Error: measure  tsr  when(WHEN) : out of interval\n")


def test_failed_measure_passes_only_where_the_search_expects_it():
    searched = ("Error: measure  tc4  when(WHEN) : out of interval\n"
                " meas tran tc4 when v(tc)=0.855 rise=4 from=5n failed!\n")
    assert crossings.failures(searched, COUNTER_MAY_FAIL) == []
    assert len(crossings.failures(searched)) == 2
    counted = searched.replace("from=5n", "from=6n")
    assert len(crossings.failures(counted, COUNTER_MAY_FAIL)) == 2
    assert crossings.failures("Error: measure  tc4  when(WHEN) : out of interval\n", COUNTER_MAY_FAIL)


# RING BANDS
def test_band_toward_follows_the_period():
    # Periods of 1.0 ns at band 0 and 4.1 ns at band 31 put 1.36 ns at band 3.6.
    table = {(0, 1023): 1e9, (31, 1023): 1 / 4.1e-9}
    assert crossings.band_toward(table, 1023, 1 / 1.36e-9) == (3, 4)
    assert crossings.band_toward(table, 1023, 2e9) == (0, 0)
    assert crossings.band_toward(table, 1023, 1e8) == (31, 31)


def test_band_toward_fails_when_bands_are_swapped():
    with pytest.raises(CrossingError, match="not slower"):
        crossings.band_toward({(0, 0): 2e8, (31, 0): 1e9}, 0, 7.35e8)


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_picks_the_closest_in_either_order(order):
    table = dict(list({(3, 0): 700e6, (4, 0): 760e6, (3, 1023): 742e6, (4, 1023): 810e6}.items())[::order])
    assert crossings.nearest(table, 735e6) == (3, 1023)


# TABLE
def test_table_lists_every_case_and_fails_on_a_missing_figure():
    cases = [CASE, Case("b", "ff", 1.89, -40, "high", "high", 3, "case b")]
    results = {("ss_rc_low", "bias"): ({"iref_ua": 20.3}, 1.2), ("b", "bias"): ({"iref_ua": 21.0}, 0.8)}
    text = crossings.table(cases, ["bias"], results, {})
    assert "| bias | iref_ua | 20.3 | 21 |" in text and "| bias | cpu_s | 1 | 1 |" in text
    assert "Failed" not in text
    results[("b", "bias")] = ({"nbias_v": 0.78}, 0.8)
    with pytest.raises(CrossingError, match="no figure iref_ua"):
        crossings.table(cases, ["bias"], results, {})


def test_table_marks_a_failed_bench_and_lists_its_error():
    cases = [CASE, Case("b", "ff", 1.89, -40, "high", "high", 3, "case b")]
    results = {("ss_rc_low", "bias"): ({"iref_ua": 20.3}, 1.2)}
    text = crossings.table(cases, ["bias"], results, {("b", "bias"): "ngspice exit 1"})
    assert "| bias | iref_ua | 20.3 | failed |" in text
    assert "- bias at b: ngspice exit 1" in text
    with pytest.raises(CrossingError, match="neither"):
        crossings.table(cases, ["bias"], results, {})


# BENCHES CALLED
def test_ring_and_detector_benches_offer_what_the_crossings_call():
    import pdmux
    import ring
    for name in ("prepare", "sweep_deck", "ngspice_all", "ngspice", "measure", "window_deck", "window_margins",
                 "load", "overlap_pct"):
        assert callable(getattr(ring, name)), name
    assert ring.CODES == (0, 1023) and ring.TARGET_MHZ == 735.0
    assert callable(pdmux.measure) and callable(pdmux.write_curve) and issubclass(pdmux.BenchError, Exception)
