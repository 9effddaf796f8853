import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_control_logic_bench():
    result = subprocess.run(["sh", str(ROOT / "tb" / "run_ctrl_tb.sh")], cwd=ROOT,
                            capture_output=True, text=True)
    failures = re.findall(r"^failures = (\d+)$", result.stdout, re.M)
    unknowns = re.findall(r"^reset_unknowns = (\d+)$", result.stdout, re.M)
    assert failures and unknowns, "the bench printed no result\n" + result.stdout[-2000:] + result.stderr
    assert result.returncode == 0, result.stdout[-4000:]
    assert failures[-1] == "0" and unknowns[-1] == "0"
