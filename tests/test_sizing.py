"""Netlist sizes against the sizing script"""

import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("sizing", ROOT / "scripts" / "sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)

SCALE = {"u": 1.0, "n": 1e-3}


def value(line, key):
    match = re.search(rf"\b{key}=([\d.]+)([un]?)", line)
    return float(match[1]) * SCALE.get(match[2], 1.0) if match else None


def instance(block, name):
    path = ROOT / "netlist" / f"{block}.sp"
    lines = [line for line in path.read_text().split("\n") if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{path.name} holds {len(lines)} instances named {name}"
    return lines[0]


# Without the tables no device can be sized, and that must fail rather than collect nothing.
try:
    DEVICES, MISSING = sizing.sizes(), ""
except SystemExit as error:
    DEVICES, MISSING = [], str(error)


def test_tables_are_built():
    assert not MISSING, MISSING


@pytest.mark.parametrize("device", DEVICES, ids=lambda device: f"{device.block}.{device.name}")
def test_netlist_carries_the_sized_device(device):
    line = instance(device.block, device.name)
    assert value(line, "w") == pytest.approx(device.w, abs=1e-6)
    assert value(line, "l") == pytest.approx(device.l, abs=1e-6)
    if "rppd" not in line:
        assert (value(line, "ng") or 1) == device.ng
