import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Band lines of the ring bench (MHz at DAC codes 0 and 1023, bands 0 to 31), from
# `signoff sim signoff/jarim.toml ring --corner CORNER` at tt, slow and fast on the schematic
# with estimated wire loads at commit 06c55ea.
RING_LINES = {
    "tt": (
        [1044.0, 969.2, 887.1, 804.7, 731.0, 665.3, 610.6, 559.2, 517.3, 476.7, 441.7, 410.5, 383.5, 357.9, 337.4, 317.4,
         300.0, 284.6, 269.8, 256.4, 244.9, 234.3, 223.9, 214.7, 206.5, 198.7, 191.4, 184.5, 178.2, 172.0, 166.5, 161.2],
        [1286.0, 1214.6, 1132.4, 1045.0, 960.7, 883.4, 814.7, 754.0, 701.4, 653.9, 609.8, 569.9, 534.9, 502.2, 473.4, 446.5,
         425.6, 402.2, 382.7, 364.8, 347.2, 331.9, 317.6, 304.4, 292.4, 281.1, 270.7, 260.8, 252.5, 243.9, 235.9, 228.3],
    ),
    "slow": (
        [945.0, 916.2, 883.4, 846.8, 805.1, 762.7, 720.4, 681.2, 643.7, 610.8, 580.5, 552.6, 527.8, 503.2, 479.6, 459.5,
         444.0, 424.0, 406.8, 388.0, 371.3, 353.7, 339.8, 324.6, 310.9, 297.8, 285.3, 272.5, 261.1, 251.1, 241.2, 230.8],
        [1121.4, 1096.7, 1068.1, 1034.9, 995.1, 952.3, 905.9, 859.4, 813.3, 769.7, 729.9, 692.9, 658.7, 627.5, 598.4, 571.4,
         551.0, 527.4, 505.6, 483.5, 463.5, 445.9, 428.6, 410.9, 395.7, 381.3, 367.4, 353.6, 341.2, 329.4, 317.2, 307.0],
    ),
    "fast": (
        [1186.1, 1072.4, 959.4, 852.8, 764.6, 689.2, 624.8, 569.3, 524.4, 483.6, 449.9, 419.5, 394.2, 370.7, 350.2, 331.2,
         315.3, 300.0, 286.3, 273.5, 262.2, 251.0, 241.4, 231.7, 223.2, 215.7, 208.4, 201.5, 194.8, 189.2, 182.5, 177.2],
        [1493.0, 1379.2, 1257.4, 1141.1, 1036.1, 942.7, 861.5, 791.1, 730.4, 676.0, 629.7, 588.2, 551.8, 519.6, 491.6, 465.7,
         443.3, 422.4, 402.8, 385.1, 369.0, 354.1, 340.6, 327.4, 315.9, 304.4, 294.7, 284.9, 275.5, 266.9, 259.3, 251.9],
    ),
}

# Landing window of a band step, as a fraction of the frequency before it
WINDOW = (-0.005, 0.01)
AIM = 0.0025

# Known misses of the design, as the bench names them (see the control logic note)
LISTED_MISSES = [
    "frequency kept across the band step down from band 4 on the tt lines",
    "frequency kept across the band step up from band 4 on the tt lines",
    "frequency kept across the band step down from band 4 on the slow lines",
    "frequency kept across the band step up from band 4 on the slow lines",
    "frequency kept across the band step down from band 4 on the fast lines",
    "frequency kept across the band step up from band 4 on the fast lines",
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
