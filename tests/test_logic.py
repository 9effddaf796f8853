import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Band-step table of rtl/integral_path.sv: nominal band law with capacitance
# linear in the band code, f(0)/f(31) = 5.4, and the fine span it assumes.
BAND_RATIO = 5.4
FINE_SPAN = 0.245

# Known misses of the design, as the bench names them (see the control logic note)
LISTED_MISSES = ["frequency kept across the band step down at the fast corner's fine span"]


def test_control_logic_bench():
    result = subprocess.run(["sh", str(ROOT / "tb" / "run_ctrl_tb.sh")], cwd=ROOT,
                            capture_output=True, text=True)
    failures = re.findall(r"^failures = (\d+)$", result.stdout, re.M)
    unknowns = re.findall(r"^reset_unknowns = (\d+)$", result.stdout, re.M)
    assert failures and unknowns, "the bench printed no result\n" + result.stdout[-2000:] + result.stderr
    assert result.returncode == 0, result.stdout[-4000:]
    assert failures[-1] == "0" and unknowns[-1] == "0"
    assert re.findall(r"^  MISS (.*)$", result.stdout, re.M) == LISTED_MISSES


def step_codes(direction):
    """Code of equal frequency in the next band from the rail, rounded to the faster side."""
    slope = (BAND_RATIO - 1.0) / 31.0
    gain = FINE_SPAN / 1023.0
    codes = {}
    for band in range(32):
        new = band - 1 if direction == "down" else band + 1
        if not 0 <= new <= 31:
            continue
        rail = 1023 if direction == "down" else 0
        ratio = (1.0 + slope * new) / (1.0 + slope * band)
        code = 512 + (ratio * (1.0 + gain * (rail - 512)) - 1.0) / gain
        codes[band] = min(1023, max(0, math.ceil(code)))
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
def test_band_step_table_follows_its_law(direction, name):
    text = (ROOT / "rtl" / "integral_path.sv").read_text()
    assert rtl_table(text, name) == step_codes(direction)


def test_band_step_law_known_values():
    # Band 12 to 11 or 13 is a 5.2 % step against a 24.5 % span
    assert step_codes("down")[12] == 777
    assert step_codes("up")[12] == 193
    assert step_codes("down")[1] < step_codes("down")[31]
    assert step_codes("up")[0] > step_codes("up")[30]


def test_band_step_table_reader_rejects_garbled_text():
    with pytest.raises(ValueError):
        rtl_table("function automatic logic [9:0] code_after_step_up(x); endfunction", "code_after_step_up")
    with pytest.raises(ValueError):
        rtl_table("", "code_after_step_down")
