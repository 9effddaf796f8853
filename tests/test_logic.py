import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Band lines of the ring bench (MHz at DAC codes 0 and 1023, bands 0 to 31), from
# `signoff sim signoff/jarim.toml ring --corner CORNER` at tt, slow and fast on the schematic
# with estimated wire loads, run on the working tree after commit 15293f6 with the rebuilt bank
# of 11 fF units.
RING_LINES = {
    "tt": (
        [1056.4, 933.0, 821.6, 737.8, 658.1, 600.9, 548.7, 508.3, 466.3, 436.3, 408.2, 384.9, 361.4, 342.6, 325.2,
         310.7, 292.6, 280.5, 268.5, 258.4, 247.4, 238.2, 230.0, 222.7, 213.8, 207.1, 200.6, 194.4, 188.4, 183.7, 178.2,
         173.4],
        [1293.1, 1163.9, 1040.3, 944.9, 850.7, 782.5, 719.2, 668.6, 615.9, 578.3, 542.5, 512.6, 482.8, 459.0, 436.3,
         417.1, 393.8, 377.6, 362.1, 348.4, 334.0, 322.6, 311.2, 301.1, 289.9, 281.5, 272.6, 264.6, 256.1, 249.3, 242.6,
         236.4],
    ),
    "slow": (
        [946.9, 846.5, 747.7, 670.6, 594.8, 540.7, 490.4, 452.5, 412.3, 384.2, 357.8, 336.2, 314.7, 297.8, 282.1, 268.2,
         252.5, 241.8, 230.6, 221.7, 212.0, 204.1, 196.5, 190.0, 182.2, 176.4, 170.9, 165.9, 160.2, 155.8, 151.0, 147.4],
        [1115.5, 1020.5, 920.7, 838.1, 753.0, 690.1, 631.1, 584.1, 535.5, 500.7, 467.7, 441.1, 413.7, 392.2, 371.4,
         354.5, 333.9, 319.9, 306.2, 294.0, 281.7, 271.6, 261.4, 252.6, 243.0, 235.3, 227.7, 221.0, 214.1, 208.0, 201.9,
         196.8],
    ),
    "fast": (
        [1209.5, 1078.1, 957.8, 867.7, 779.6, 718.9, 659.2, 614.8, 567.5, 533.2, 499.6, 473.7, 444.4, 423.4, 403.5,
         385.1, 364.2, 349.2, 334.8, 322.8, 310.1, 299.3, 288.5, 279.2, 268.2, 260.3, 251.9, 245.7, 237.2, 231.2, 225.1,
         219.1],
        [1513.6, 1368.2, 1230.4, 1126.1, 1021.0, 945.8, 873.4, 817.3, 756.4, 713.3, 670.9, 637.1, 600.9, 574.1, 545.5,
         523.1, 494.1, 475.3, 456.1, 440.3, 422.7, 408.6, 394.4, 382.4, 368.3, 357.0, 346.9, 337.6, 326.4, 318.8, 309.6,
         302.4],
    ),
}

# Landing window of a band step, as a fraction of the frequency before it
WINDOW = (-0.005, 0.01)
AIM = 0.0025

# Known misses of the design, as the bench names them (see the control logic note)
LISTED_MISSES = [
    "frequency kept across the band step down from band 4 on the slow lines",
    "frequency kept across the band step up from band 4 on the slow lines",
    "frequency kept across the band step down from band 4 on the fast lines",
    "frequency kept across the band step up from band 4 on the fast lines",
    "lock lost within 150 cycles at DBT 96",
]


def test_control_logic_bench():
    result = subprocess.run(["sh", str(ROOT / "tb" / "run_ctrl_tb.sh")], cwd=ROOT,
                            capture_output=True, text=True)
    failures = re.findall(r"^failures = (\d+)$", result.stdout, re.M)
    unknowns = re.findall(r"^reset_unknowns = (\d+)$", result.stdout, re.M)
    assert failures and unknowns, "the bench printed no result\n" + result.stdout[-2000:] + result.stderr
    assert result.returncode == 0, result.stdout[-4000:]
    assert failures[-1] == "0" and unknowns[-1] == "0"
    assert re.findall(r"^  MISS (.*)$", result.stdout, re.M) == LISTED_MISSES


def line_mhz(lines, band, code):
    low, high = lines[0][band], lines[1][band]
    return low + (high - low) * code / 1023.0


def landing_error(lines, band, direction, code):
    """Frequency after a step from the rail of `band` to `code` in its neighbour, less one."""
    new, rail = (band - 1, 1023) if direction == "down" else (band + 1, 0)
    return line_mhz(lines, new, code) / line_mhz(lines, band, rail) - 1.0


def step_codes(direction, corners=RING_LINES):
    """Landing codes that keep every corner inside the window, or nearest to it.

    A corner whose new band can't reach the frequency at any code is left out, and among codes of
    equal worst violation the one with the least worst distance from the aim is kept."""
    codes = {}
    for band in range(32):
        new = band - 1 if direction == "down" else band + 1
        if not 0 <= new <= 31:
            continue
        usable = []
        for lines in corners.values():
            ends = (landing_error(lines, band, direction, 0), landing_error(lines, band, direction, 1023))
            if min(ends) <= 0.0 <= max(ends):
                usable.append(lines)
        if not usable:
            raise ValueError(f"no corner can land the step {direction} from band {band}")

        def rank(code):
            errors = [landing_error(lines, band, direction, code) for lines in usable]
            violation = max(max(WINDOW[0] - error, error - WINDOW[1], 0.0) for error in errors)
            return round(violation, 9), max(abs(error - AIM) for error in errors)

        codes[band] = min(range(1024), key=rank)
    return codes


def rtl_table(text, name):
    body = re.search(rf"function automatic logic \[9:0\] {name}\(.*?endfunction", text, re.S)
    if body is None:
        raise ValueError(f"no function {name}")
    table = {int(band): int(code) for band, code in re.findall(r"5'd(\d+):\s+return 10'd(\d+);", body.group(0))}
    if not table:
        raise ValueError(f"{name} has no entries")
    return table


@pytest.mark.parametrize("direction, name", [("down", "code_after_step_down"), ("up", "code_after_step_up")])
def test_band_step_table_follows_the_ring_lines(direction, name):
    text = (ROOT / "rtl" / "integral_path.sv").read_text()
    assert rtl_table(text, name) == step_codes(direction)


def made_up_lines(band_zero_shift=0.0):
    """Bands 10 MHz apart with a 20 MHz span, so a step lands at code 511.5 exactly."""
    low = [400.0 - 10.0 * band for band in range(32)]
    low[0] += band_zero_shift
    return low, [value + 20.0 for value in low]


def test_band_step_rule_known_values():
    lines = made_up_lines()
    assert landing_error(lines, 5, "down", 511.5) == pytest.approx(0.0)
    assert landing_error(lines, 5, "up", 511.5) == pytest.approx(0.0)
    down = step_codes("down", {"one": lines})
    up = step_codes("up", {"one": lines})
    # Aimed 0.25 % fast: 0.925 MHz above 370 MHz is 47.3 codes above 511.5 for the step down
    # from band 5, and 0.875 MHz above 350 MHz is 44.8 codes for the step up
    assert down[5] == 559 and up[5] == 556
    assert landing_error(lines, 5, "down", down[5]) == pytest.approx(AIM, abs=1e-4)


def test_band_step_rule_picks_the_worst_corner_in_both_orders():
    typical = made_up_lines()
    shifted = made_up_lines(2.0)
    one = step_codes("down", {"typical": typical, "shifted": shifted})[1]
    other = step_codes("down", {"shifted": shifted, "typical": typical})[1]
    assert one == other
    assert one != step_codes("down", {"typical": typical})[1]
    for lines in (typical, shifted):
        assert WINDOW[0] < landing_error(lines, 1, "down", one) < WINDOW[1]


def test_band_step_rule_fails_when_no_corner_lands():
    low, high = made_up_lines(60.0)
    with pytest.raises(ValueError):
        step_codes("down", {"one": (low, high)})


def test_band_step_table_reader_rejects_garbled_text():
    with pytest.raises(ValueError):
        rtl_table("function automatic logic [9:0] code_after_step_up(x); endfunction", "code_after_step_up")
    with pytest.raises(ValueError):
        rtl_table("", "code_after_step_down")


# STEP ONE THRESHOLD
# Post-gate noise of the logic bench at tt (0.60 ps at the detector, 0.9471 ps a ring period over 14
# periods) and the DTC LSB of its fit
POST_GATE_PS = 3.594
CODE_PS = 1.232


def threshold_figures(threshold, p):
    """Wrong-decision rate and expected samples of a sign sum that ends at +-threshold, p for +1."""
    if not 0 < p < 1 or threshold < 1:
        raise ValueError("p must lie in (0, 1) and the threshold be at least 1")
    if p == 0.5:
        return 0.5, float(threshold * threshold)
    ratio = (1 - p) / p
    wrong = ratio ** threshold / (1 + ratio ** threshold)
    return wrong, threshold / (2 * p - 1) * (1 - 2 * wrong)


def rtl_threshold(text):
    match = re.search(r"VOTE_END\s*=\s*11'sd(\d+);", text)
    if match is None:
        raise ValueError("no VOTE_END in the RTL")
    return int(match.group(1)) / 128


def test_threshold_figures_known_answers():
    assert threshold_figures(1, 0.7) == pytest.approx((0.3, 1.0))
    assert threshold_figures(4, 0.5) == (0.5, 16.0)
    # Gambler's ruin from 0 to +-2 at p = 0.75: q^2/(p^2 + q^2) = 0.1, 2/0.5 x 0.8 = 3.2 samples
    assert threshold_figures(2, 0.75) == pytest.approx((0.1, 3.2))
    assert threshold_figures(2, 0.25) == pytest.approx((0.9, 3.2))
    with pytest.raises(ValueError):
        threshold_figures(3, 1.0)


def test_step_one_threshold_matches_its_comment():
    text = (ROOT / "rtl" / "offset_cal.sv").read_text()
    threshold = rtl_threshold(text)
    p = 0.5 * (1 + math.erf(CODE_PS / POST_GATE_PS / math.sqrt(2)))
    wrong, samples = threshold_figures(threshold, p)
    comment = re.search(r"// p = ([0-9.]+) one code off .*: (\d+) % wrong there after (\d+) samples, (\d+) at balance, "
                        r"(\d+) far off", text)
    assert comment is not None
    assert float(comment.group(1)) == pytest.approx(p, abs=0.005)
    assert int(comment.group(2)) == round(100 * wrong)
    assert int(comment.group(3)) == round(samples)
    assert int(comment.group(4)) == round(threshold * threshold)
    assert int(comment.group(5)) == threshold


def test_threshold_reader_rejects_a_missing_constant():
    with pytest.raises(ValueError):
        rtl_threshold("localparam logic signed [10:0] VOTE_END = 384;")
