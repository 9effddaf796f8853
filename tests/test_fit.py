import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# benches/model.py would shadow the model folder for any test that puts benches/ on the path.
_spec = importlib.util.spec_from_file_location("model_fit_under_test", ROOT / "model" / "fit.py")
_fit = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_fit)
FitError, fit, main, read_curve, read_figures, read_tuning = (
    _fit.FitError, _fit.fit, _fit.main, _fit.read_curve, _fit.read_figures, _fit.read_tuning)

PDMUX_TEXT = """trim_ps = 118.000
offset_signed_ps = {offset}
t_mux_inj_ps = 142.500
t_mux_osc_ps = 131.250
dtc_lsb_ps = 0.950
pd_resolve_ps = 35.000
"""


def band_line(band):
    """Band ends in MHz, lower and a little wider with every band step."""
    low = 800.0 - 15.0 * band
    return low, low + 100.0 + band


def tuning_text(codes=(0, 1023), bands=range(32), line=band_line):
    rows = ["band,code,mhz"]
    for band in bands:
        low, high = line(band)
        for code in codes:
            rows.append(f"{band},{code},{low + (high - low) * code / 1023:.6f}")
    return "\n".join(rows) + "\n"


def curve_text(offset=lambda otw: 3.0 - 0.95 * otw, otws=range(-127, 128)):
    return "otw,offset_signed_ps\n" + "".join(f"{otw},{offset(otw):.4f}\n" for otw in otws)


def edit(text, line, new):
    """The text with its line number `line` (1 = column names) replaced."""
    lines = text.splitlines()
    lines[line - 1] = new
    return "\n".join(lines) + "\n"


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# TUNING TABLE
def test_band_ends_from_two_codes(tmp_path):
    low, high = read_tuning(write(tmp_path, "tuning.csv", tuning_text()))
    assert len(low) == len(high) == 32
    for band in range(32):
        assert (low[band], high[band]) == pytest.approx(band_line(band), abs=1e-5)


def test_band_ends_extrapolated_from_inner_codes(tmp_path):
    # Codes 100 and 900 only, so the ends come from the line, not from a measured point.
    low, high = read_tuning(write(tmp_path, "tuning.csv", tuning_text(codes=(100, 900))))
    assert (low[5], high[5]) == pytest.approx(band_line(5), abs=1e-4)
    assert (low[31], high[31]) == pytest.approx(band_line(31), abs=1e-4)


def test_band_line_is_least_squares(tmp_path):
    # Two readings at each end of band 3, so its line runs through their means.
    text = tuning_text(bands=[b for b in range(32) if b != 3])
    text += "3,0,500\n3,1023,600\n3,0,502\n3,1023,604\n"
    low, high = read_tuning(write(tmp_path, "tuning.csv", text))
    assert low[3] == pytest.approx(501.0, abs=1e-9)
    assert high[3] == pytest.approx(602.0, abs=1e-9)


def test_rows_in_any_order(tmp_path):
    lines = tuning_text().splitlines()
    text = "\n".join([lines[0]] + lines[:0:-1]) + "\n"
    low, high = read_tuning(write(tmp_path, "tuning.csv", text))
    assert (low[0], high[0]) == pytest.approx(band_line(0), abs=1e-5)
    assert (low[31], high[31]) == pytest.approx(band_line(31), abs=1e-5)


@pytest.mark.parametrize("text, message", [
    (tuning_text(bands=[b for b in range(32) if b != 17]), "no rows for band 17"),
    (tuning_text(codes=(512,)), "band 0 is measured at one code only"),
    (tuning_text(codes=(512, 512)), "band 0 is measured at one code only"),
    (tuning_text(line=lambda band: (700.0, 600.0) if band == 9 else band_line(band)),
     "band 9 does not rise with the DAC code"),
    (tuning_text(line=lambda band: (650.0, 650.0) if band == 4 else band_line(band)),
     "band 4 does not rise with the DAC code"),
    (edit(tuning_text(), 13, "5,1023,8x26"), "line 13: band, code or mhz is not a number"),
    (edit(tuning_text(), 13, "5,10z3,826"), "line 13: band, code or mhz is not a number"),
    (edit(tuning_text(), 13, "5,1023"), "line 13: band, code or mhz is not a number"),
    (edit(tuning_text(), 13, "5,,826"), "line 13: band, code or mhz is not a number"),
    (edit(tuning_text(), 13, "5,1024,826"), "line 13: band 5, code 1024, 826.0 MHz out of range"),
    (edit(tuning_text(), 12, "32,0,725"), "line 12: band 32, code 0, 725.0 MHz out of range"),
    (edit(tuning_text(), 12, "5,-1,725"), "line 12: band 5, code -1, 725.0 MHz out of range"),
    (edit(tuning_text(), 12, "5,0,-725"), "line 12: band 5, code 0, -725.0 MHz out of range"),
    (edit(tuning_text(), 12, "5,0,nan"), "line 12: band 5, code 0, nan MHz out of range"),
    (tuning_text().replace("band,code,mhz", "band,code,freq"), "no column 'mhz'"),
    ("band,code,mhz\n", "no rows"),
    ("", "no rows"),
])
def test_bad_tuning_table(tmp_path, text, message):
    with pytest.raises(FitError, match=message):
        read_tuning(write(tmp_path, "tuning.csv", text))


def test_missing_tuning_table(tmp_path):
    with pytest.raises(FitError, match="no such file"):
        read_tuning(tmp_path / "tuning.csv")


# FIGURE LINES
def test_figure_lines(tmp_path):
    text = "pdmux: a note\n  offset_signed_ps=-7.25  \nnot a figure = 3\ndtc_lsb_ps = 1.1e0\n"
    figures = read_figures(write(tmp_path, "figures.txt", text), ("offset_signed_ps", "dtc_lsb_ps"))
    assert figures["offset_signed_ps"] == -7.25
    assert figures["dtc_lsb_ps"] == 1.1
    assert "not" not in figures


@pytest.mark.parametrize("text, message", [
    ("dtc_lsb_ps = 1.0\n", "no figure offset_signed_ps$"),
    ("offset_signed_ps = 4 ps\ndtc_lsb_ps = 1.0\n", "no figure offset_signed_ps$"),
    ("", "no figure offset_signed_ps, dtc_lsb_ps"),
    ("offset_signed_ps = 1e999\ndtc_lsb_ps = 1.0\n", "offset_signed_ps is not finite"),
])
def test_bad_figure_lines(tmp_path, text, message):
    with pytest.raises(FitError, match=message):
        read_figures(write(tmp_path, "figures.txt", text), ("offset_signed_ps", "dtc_lsb_ps"))


def test_garbled_figure_number(tmp_path):
    with pytest.raises(FitError, match="offset_signed_ps"):
        read_figures(write(tmp_path, "figures.txt", "offset_signed_ps = 1.2.3\n"), ("offset_signed_ps",))


def test_missing_figure_file(tmp_path):
    with pytest.raises(FitError, match="no such file"):
        read_figures(tmp_path / "figures.txt", ("offset_signed_ps",))


# PARAMETERS
@pytest.mark.parametrize("signed, own", [(12.0, -12.0), (-7.0, 7.0)])
def test_offset_sign_turns_to_own_edge(tmp_path, signed, own):
    # The detector bench counts a late replaced edge positive, the model a late own edge.
    tuning = write(tmp_path, "tuning.csv", tuning_text())
    pdmux = write(tmp_path, "figures.txt", PDMUX_TEXT.format(offset=signed))
    write(tmp_path, "dtc_curve.csv", curve_text(lambda otw: signed - 0.95 * otw))
    params = fit("slow", tuning, pdmux)
    assert params["offset_ps"] == own
    assert params["t_mux_inj_ps"] == 142.5
    assert params["t_mux_osc_ps"] == 131.25
    assert params["dtc_lsb_ps"] == 0.95


@pytest.mark.parametrize("corner, vdd", [("tt", 1.8), ("slow", 1.71), ("fast", 1.89)])
def test_corner_supply_and_bands(tmp_path, corner, vdd):
    tuning = write(tmp_path, "tuning.csv", tuning_text())
    pdmux = write(tmp_path, "figures.txt", PDMUX_TEXT.format(offset=3.0))
    write(tmp_path, "dtc_curve.csv", curve_text())
    params = fit(corner, tuning, pdmux)
    assert params["vdd"] == vdd
    assert params["fref_hz"] == 100e6
    assert params["band_low_mhz"][0] == pytest.approx(800.0, abs=1e-4)
    assert params["band_high_mhz"][0] == pytest.approx(900.0, abs=1e-4)
    assert params["band_low_mhz"][31] == pytest.approx(335.0, abs=1e-4)
    assert params["band_high_mhz"][31] == pytest.approx(466.0, abs=1e-4)


@pytest.mark.parametrize("corner, lsb, message", [
    ("typical", "0.950", "unknown corner 'typical'"),
    ("tt", "0.000", "dtc_lsb_ps = 0.0, must be positive"),
    ("tt", "-0.500", "dtc_lsb_ps = -0.5, must be positive"),
])
def test_bad_parameters(tmp_path, corner, lsb, message):
    tuning = write(tmp_path, "tuning.csv", tuning_text())
    pdmux = write(tmp_path, "figures.txt", PDMUX_TEXT.format(offset=3.0).replace("0.950", lsb))
    write(tmp_path, "dtc_curve.csv", curve_text())
    with pytest.raises(FitError, match=message):
        fit(corner, tuning, pdmux)


def test_missing_pdmux_figure(tmp_path):
    tuning = write(tmp_path, "tuning.csv", tuning_text())
    pdmux = write(tmp_path, "figures.txt", PDMUX_TEXT.format(offset=3.0).replace("t_mux_osc_ps", "t_osc"))
    with pytest.raises(FitError, match="no figure t_mux_osc_ps"):
        fit("tt", tuning, pdmux)


# COMMAND LINE
def test_command_writes_parameters(tmp_path):
    tuning = write(tmp_path, "tuning.csv", tuning_text())
    pdmux = write(tmp_path, "figures.txt", PDMUX_TEXT.format(offset=12.0))
    write(tmp_path, "dtc_curve.csv", curve_text())
    out = tmp_path / "params.json"
    assert main(["--corner", "tt", "--tuning", str(tuning), "--pdmux", str(pdmux), "--out", str(out),
                 "--injected-period-error-ps", "-1.5", "0.25", "0"]) == 0
    params = json.loads(out.read_text())
    assert params["offset_ps"] == -12.0
    assert len(params["band_low_mhz"]) == 32
    assert params["injected_period_error_ps"] == [-1.5, 0.25, 0.0]
    assert params["sources"]["dtc_curve"] == str(tmp_path / "dtc_curve.csv")


def test_command_takes_curve_from_elsewhere(tmp_path):
    tuning = write(tmp_path, "tuning.csv", tuning_text())
    pdmux = write(tmp_path, "figures.txt", PDMUX_TEXT.format(offset=12.0))
    (tmp_path / "dtc").mkdir()
    curve = write(tmp_path / "dtc", "curve.csv", curve_text(lambda otw: 2.0 * otw))
    out = tmp_path / "params.json"
    assert main(["--corner", "tt", "--tuning", str(tuning), "--pdmux", str(pdmux), "--out", str(out),
                 "--dtc-curve", str(curve)]) == 0
    params = json.loads(out.read_text())
    assert params["dtc_curve_ps"][127 + 10] == -20.0
    assert "injected_period_error_ps" not in params


def test_command_fails_without_curve(tmp_path, capsys):
    tuning = write(tmp_path, "tuning.csv", tuning_text())
    pdmux = write(tmp_path, "figures.txt", PDMUX_TEXT.format(offset=12.0))
    out = tmp_path / "params.json"
    assert main(["--corner", "tt", "--tuning", str(tuning), "--pdmux", str(pdmux), "--out", str(out)]) == 1
    assert "dtc_curve.csv: no such file" in capsys.readouterr().err
    assert not out.exists()


def test_command_fails_plainly(tmp_path, capsys):
    tuning = write(tmp_path, "tuning.csv", tuning_text(bands=range(31)))
    pdmux = write(tmp_path, "figures.txt", PDMUX_TEXT.format(offset=12.0))
    out = tmp_path / "params.json"
    assert main(["--corner", "tt", "--tuning", str(tuning), "--pdmux", str(pdmux), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("fit: ") and "no rows for band 31" in error
    assert not out.exists()


# DTC CURVE
def test_curve_in_model_sign(tmp_path):
    # A late replaced edge is positive in the bench and a late own edge in the model.
    tuning = write(tmp_path, "tuning.csv", tuning_text())
    pdmux = write(tmp_path, "figures.txt", PDMUX_TEXT.format(offset=3.0))
    write(tmp_path, "dtc_curve.csv", curve_text(lambda otw: 3.0 - 0.5 * otw + (4.0 if otw == 64 else 0.0)))
    params = fit("tt", tuning, pdmux)
    curve = params["dtc_curve_ps"]
    assert len(curve) == 255
    assert curve[0] == pytest.approx(-66.5)
    assert curve[127] == pytest.approx(-3.0)
    assert curve[254] == pytest.approx(60.5)
    assert curve[127 + 64] == pytest.approx(25.0)


BITS = [0, -127, 127] + [sign * (1 << bit) for bit in range(7) for sign in (-1, 1)]


def test_curve_from_single_bits(tmp_path):
    # Bit k of the positive side weighs 2**k ps, of the negative side 1.5 times that, and the
    # measured ends are 1 ps beyond the sum of the bits.
    def offset(otw):
        if otw in (-127, 127):
            return 4.0 - 127.0 + 1.0 if otw > 0 else 4.0 + 1.5 * 127.0 + 1.0
        return 4.0 - otw if otw >= 0 else 4.0 - 1.5 * otw
    curve, end_error = read_curve(write(tmp_path, "dtc_curve.csv", curve_text(offset, otws=sorted(BITS))))
    assert curve[127] == 4.0
    assert curve[127 + 5] == pytest.approx(-1.0)
    assert curve[127 + 96] == pytest.approx(-92.0)
    assert curve[127 - 5] == pytest.approx(11.5)
    assert curve[127 - 126] == pytest.approx(193.0)
    assert curve[0] == pytest.approx(195.5) and curve[254] == pytest.approx(-122.0)
    assert end_error == pytest.approx([1.0, 1.0])


def test_curve_from_reversed_bits(tmp_path):
    # Load bits wired in reverse: code 1 switches the 64-unit load, code 64 the single unit.
    def offset(otw):
        magnitude = int(format(abs(otw), "07b")[::-1], 2)
        return -magnitude if otw >= 0 else magnitude
    curve, _ = read_curve(write(tmp_path, "dtc_curve.csv", curve_text(offset, otws=sorted(BITS))))
    assert curve[127 + 1] == -64.0
    assert curve[127 + 3] == -96.0
    assert curve[127 + 64] == -1.0
    assert curve[127 - 2] == 32.0


def test_curve_without_a_bit_fails(tmp_path):
    with pytest.raises(FitError, match="no row for OTW -16$"):
        read_curve(write(tmp_path, "dtc_curve.csv", curve_text(otws=[otw for otw in sorted(BITS) if otw != -16])))


def test_curve_rows_in_any_order(tmp_path):
    offsets, _ = read_curve(write(tmp_path, "dtc_curve.csv", curve_text(otws=range(127, -128, -1))))
    assert offsets[0] == pytest.approx(3.0 + 0.95 * 127, abs=1e-4)
    assert offsets[254] == pytest.approx(3.0 - 0.95 * 127, abs=1e-4)


@pytest.mark.parametrize("text, message", [
    (curve_text(otws=[otw for otw in range(-127, 128) if otw != 5]), "no row for OTW 5$"),
    (curve_text(otws=range(-126, 127)), "no row for OTW -127 and 1 more"),
    (curve_text(otws=range(-100, 100)), "no row for OTW -127 and 54 more"),
    (curve_text(otws=[0, 1, 2, 4, 8, 16, 32, 64, 127]), "no row for OTW -127 and 7 more"),
    (curve_text() + "5,1.0\n", "OTW 5 given twice"),
    (curve_text() + "128,1.0\n", "line 257: '128,1.0' is out of range"),
    (edit(curve_text(), 3, "-126,nan"), "line 3: '-126,nan' is out of range"),
    (edit(curve_text(), 3, "-126,1.0,2.0"), "line 3: '-126,1.0,2.0' is out of range"),
    (edit(curve_text(), 3, "-126,1.O"), "line 3: otw or offset_signed_ps is not a number"),
    (edit(curve_text(), 3, "-126.5,1.0"), "line 3: otw or offset_signed_ps is not a number"),
    (edit(curve_text(), 3, "-126"), "line 3: otw or offset_signed_ps is not a number"),
    (curve_text().replace("otw,offset_signed_ps", "otw,offset_ps"), "the first line must be"),
    ("", "the first line must be"),
])
def test_bad_curve(tmp_path, text, message):
    with pytest.raises(FitError, match=message):
        read_curve(write(tmp_path, "dtc_curve.csv", text))


def test_missing_curve(tmp_path):
    with pytest.raises(FitError, match="no such file"):
        read_curve(tmp_path / "dtc_curve.csv")
