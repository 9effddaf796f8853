import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def snapshot():
    files = {}
    for folder in ("build", "spec"):
        for path in (ROOT / folder).rglob("*"):
            if path.is_file():
                files[str(path)] = path.stat().st_mtime_ns
    return files


@pytest.mark.parametrize("args, message", [
    (["loop", "CORNER=nokit", "MODE=cal"], "unknown corner 'nokit'"),
    (["model", "CORNER=nokit"], "unknown corner 'nokit'"),
    (["budget", "CORNER=nokit"], "unknown corner 'nokit'"),
    (["loop", "CORNER=tt", "MODE=open"], "unknown mode 'open'"),
    (["loop", "CORNER=", "MODE=cal"], "unknown corner ''"),
])
def test_bad_argument_stops_and_writes_nothing(args, message):
    before = snapshot()
    result = subprocess.run(["make", "--no-print-directory", *args], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert snapshot() == before


@pytest.mark.parametrize("target", ["layout"])
def test_unbuilt_target_fails_plainly(target):
    result = subprocess.run(["make", "--no-print-directory", target], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not" in result.stderr and "pending" in result.stderr
