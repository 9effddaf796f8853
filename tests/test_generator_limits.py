import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DRAWN = ROOT / "analog" / "ring_core.spice"
DEVICE = re.compile(r"^X\S+\s.*?\b(sky130_fd_pr__\w+)\b(.*)$")


# KIT LIMITS

def kit_procedures():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's Magic device procedures can't be read")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.tcl"
    if not path.is_file():
        raise RuntimeError(f"{path}: no such file")
    return path.read_text()


def generator_limits(text, device):
    """wmin, lmin, wmax and lmax of a device from its _defaults procedure; a missing
    maximum is None."""
    match = re.search(rf"proc sky130::{device}_defaults \{{\}} \{{(.*?)\n\}}", text, re.S)
    if not match:
        raise ValueError(f"the kit has no Magic device procedure for {device}")
    body = match.group(1)
    limits = {}
    for key in ("wmin", "lmin", "wmax", "lmax"):
        found = re.search(rf"\b{key}\s+([0-9.]+)", body)
        limits[key] = float(found.group(1)) if found else None
    if limits["wmin"] is None or limits["lmin"] is None:
        raise ValueError(f"{device}: no wmin or lmin in its defaults")
    return limits


# NETLIST

def devices(text):
    """(line number, device, w, l) of every kit device instance in a netlist."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        match = DEVICE.match(line.split(";")[0].strip())
        if not match:
            continue
        params = dict(re.findall(r"(\w+)=([^\s]+)", match.group(2)))
        try:
            found.append((number, match.group(1), float(params["w"]), float(params["l"])))
        except (KeyError, ValueError):
            raise ValueError(f"line {number}: {match.group(1)} without a numeric w and l") from None
    if not found:
        raise ValueError("no kit device in the netlist")
    return found


def violations(netlist, kit):
    misses = []
    for number, device, width, length in devices(netlist):
        limits = generator_limits(kit, device)
        if width < limits["wmin"] - 1e-9 or length < limits["lmin"] - 1e-9:
            misses.append(f"line {number}: {device} w={width} l={length} under {limits['wmin']} x {limits['lmin']}")
        if (limits["wmax"] and width > limits["wmax"] + 1e-9) or (limits["lmax"] and length > limits["lmax"] + 1e-9):
            misses.append(f"line {number}: {device} w={width} l={length} over {limits['wmax']} x {limits['lmax']}")
    return misses


# TESTS

def test_ring_core_within_generator_limits():
    assert violations(DRAWN.read_text(), kit_procedures()) == []


def test_every_device_kind_of_the_ring_core_is_read():
    kinds = {device for _, device, _, _ in devices(DRAWN.read_text())}
    assert kinds == {"sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
                     "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"}


def test_known_limits_of_the_kit():
    kit = kit_procedures()
    assert generator_limits(kit, "sky130_fd_pr__cap_mim_m3_1")["wmin"] == 2.0
    assert generator_limits(kit, "sky130_fd_pr__pfet_01v8_lvt")["lmin"] == 0.35
    assert generator_limits(kit, "sky130_fd_pr__nfet_01v8_lvt")["wmin"] == 0.42


def test_small_unit_and_short_lvt_pmos_are_caught():
    kit = kit_procedures()
    netlist = ("XC0 a b sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=1\n"
               "XMp a b c c sky130_fd_pr__pfet_01v8_lvt w=1 l=0.15\n"
               "XMn a b c c sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n")
    misses = violations(netlist, kit)
    assert len(misses) == 2
    assert misses[0].startswith("line 1: sky130_fd_pr__cap_mim_m3_1")
    assert misses[1].startswith("line 2: sky130_fd_pr__pfet_01v8_lvt")


def test_oversize_unit_is_caught():
    assert violations("XC0 a b sky130_fd_pr__cap_mim_m3_1 w=31 l=2\n", kit_procedures())


def test_garbled_or_empty_netlist_fails():
    with pytest.raises(ValueError):
        devices("XC0 a b sky130_fd_pr__cap_mim_m3_1 w=two l=2\n")
    with pytest.raises(ValueError):
        devices("* nothing here\n")


def test_unknown_device_or_missing_kit_fails(monkeypatch):
    with pytest.raises(ValueError):
        generator_limits(kit_procedures(), "sky130_fd_pr__nokit_device")
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(RuntimeError):
        kit_procedures()
