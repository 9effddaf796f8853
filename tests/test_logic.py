import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Band lines of the ring bench (MHz at DAC codes 0 and 1023, bands 0 to 31), from
# `signoff sim signoff/jarim.toml ring --corner tt|slow|fast` on the schematic with
# estimated wire loads, clean-clone run at commit 528a81a.
RING_LINES = {
    "tt": (
        [987.5, 890.1, 810.8, 742.1, 700.2, 645.3, 597.3, 557.7, 530.0, 497.6, 468.1, 443.1, 421.9, 401.1, 382.1, 365.3,
         350.8, 336.4, 323.0, 311.1, 299.7, 290.1, 278.5, 269.5, 262.1, 254.3, 246.4, 238.8, 231.9, 225.9, 219.7, 213.6],
        [1233.9, 1124.8, 1037.2, 956.0, 919.3, 850.4, 791.5, 740.0, 711.4, 668.2, 629.5, 597.2, 570.9, 544.0, 517.5, 495.4,
         477.7, 458.4, 440.1, 424.4, 409.4, 395.1, 382.0, 370.0, 358.7, 348.4, 337.6, 328.5, 318.8, 310.3, 302.4, 293.6],
    ),
    "slow": (
        [911.4, 812.2, 742.2, 670.1, 663.9, 597.9, 547.4, 502.5, 486.9, 449.3, 418.4, 391.7, 374.9, 352.9, 333.5, 316.6,
         305.2, 290.9, 277.4, 266.1, 256.3, 246.3, 237.0, 228.1, 221.4, 214.3, 207.1, 200.6, 194.7, 188.8, 183.2, 178.4],
        [1100.9, 995.8, 926.1, 843.6, 862.8, 780.4, 720.7, 662.0, 658.1, 605.2, 563.8, 525.9, 511.6, 479.8, 452.6, 428.6,
         415.8, 395.6, 377.4, 360.4, 349.4, 335.4, 322.0, 310.3, 302.5, 291.6, 281.9, 273.0, 266.0, 257.7, 250.0, 243.0],
    ),
    "fast": (
        [1108.2, 1016.4, 935.4, 869.2, 813.0, 759.5, 711.3, 672.3, 637.7, 604.5, 572.6, 546.1, 521.1, 499.1, 476.4, 458.9,
         440.9, 424.2, 408.5, 395.3, 380.7, 369.6, 357.1, 345.1, 337.0, 327.3, 317.2, 309.6, 300.5, 292.9, 285.5, 278.6],
        [1411.9, 1306.5, 1213.0, 1133.1, 1075.1, 1009.1, 948.6, 896.1, 858.1, 815.2, 774.7, 739.4, 707.6, 678.3, 648.9, 624.2,
         601.6, 581.5, 560.2, 541.8, 523.4, 507.0, 490.4, 476.7, 463.9, 450.9, 436.9, 426.7, 415.2, 405.5, 394.2, 385.6],
    ),
}

# Landing window of a band step, as a fraction of the frequency before it
WINDOW = (-0.005, 0.01)
AIM = 0.0025

# Known misses of the design, as the bench names them (see the control logic note)
LISTED_MISSES = [
    "frequency kept across the band step down from band 12 on the tt lines",
    "one band step down from band 4 on the slow lines",
    "frequency kept across the band step down from band 4 on the slow lines",
    "frequency kept across the band step up from band 4 on the slow lines",
    "frequency kept across the band step down from band 12 on the slow lines",
    "frequency kept across the band step up from band 12 on the slow lines",
    "frequency kept across the band step up from band 4 on the fast lines",
    "frequency kept across the band step up from band 12 on the fast lines",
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
