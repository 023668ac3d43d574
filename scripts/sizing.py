#!/usr/bin/env python3
"""Device sizes of the converter from the gm/ID tables and the budgets"""

import csv
import dataclasses
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"

UNIT_CURRENT = 5e-6
NMOS_UNIT = (2.0, 1.0)
PMOS_UNIT = (6.0, 1.0)
NMOS_AVT = 3.9e-3

PREAMP_TAIL = 100e-6
SOURCE_SHARE = 0.8
LOAD_DROP = 0.23
WINDOW_TAIL = 15e-6
REFERENCE_RATIO = 1.25
COMPARATOR_LEVEL = 0.15
LADDER_CURRENT = 100e-6


@dataclasses.dataclass
class Device:
    block: str
    name: str
    w: float
    l: float
    ng: int
    reason: str


def read_tables():
    for name in ("gmid.csv", "rppd.csv"):
        if not (TABLES / name).is_file():
            raise SystemExit(f"sizing: {TABLES / name} is missing; run make tables")
    gmid = list(csv.DictReader((TABLES / "gmid.csv").open()))
    rppd = {row["corner"]: row for row in csv.DictReader((TABLES / "rppd.csv").open())}
    if not gmid or "typ" not in rppd:
        raise SystemExit("sizing: the tables hold no typical corner")
    return gmid, rppd


def lookup(gmid, corner, device, length, current_per_um):
    """The table point of this corner, device and length nearest a current density."""
    rows = [row for row in gmid if row["corner"] == corner and row["device"] == device and float(row["l_um"]) == length]
    if not rows:
        raise SystemExit(f"sizing: no table for {device} l={length} at {corner}")
    return min(rows, key=lambda row: abs(math.log(float(row["id_per_w"]) / current_per_um)))


def units(current):
    count = current / UNIT_CURRENT
    if abs(count * 4 - round(count * 4)) > 1e-6:
        raise SystemExit(f"sizing: {current * 1e6:g} uA is not a whole quarter of the bias unit")
    return count


def resistor_length(rppd, ohms, width, step):
    """Length of an rppd of this width for ohms at typ, on a grid of step um."""
    sheet, head = float(rppd["typ"]["ohm_per_square"]), float(rppd["typ"]["head_ohm_um"])
    return round((ohms - head / width) * width / sheet / step) * step


def sizes():
    gmid, rppd = read_tables()
    found = []

    # preamp
    share = SOURCE_SHARE * PREAMP_TAIL / 2
    found += [Device("preamp", name, NMOS_UNIT[0] * units(PREAMP_TAIL / 2), NMOS_UNIT[1], int(units(PREAMP_TAIL / 2)),
                     "half the tail current as bias units") for name in ("xt1", "xt2")]
    found += [Device("preamp", name, PMOS_UNIT[0] * units(share), PMOS_UNIT[1], int(units(share)),
                     "four fifths of the output current as bias units") for name in ("xs1", "xs2")]
    input_area = 8.0
    input_length = 0.5
    found += [Device("preamp", name, input_area / input_length, input_length, 4,
                     f"{input_area:g} um2 gives {NMOS_AVT * 1e3 / math.sqrt(input_area):.2f} mV a device") for name in ("xm1", "xm2", "xm3", "xm4")]
    load = LOAD_DROP / (PREAMP_TAIL / 2 - share)
    found += [Device("preamp", name, 0.5, resistor_length(rppd, load, 0.5, 5.0), 1, f"{load / 1e3:.1f} kohm for a {LOAD_DROP} V drop")
              for name in ("xr1", "xr2")]

    # window
    found += [Device("window", name, NMOS_UNIT[0] * units(WINDOW_TAIL), NMOS_UNIT[1], int(units(WINDOW_TAIL)), "IB as bias units")
              for name in ("xtl", "xtu")]
    found += [Device("window", name, 4.0, 0.25, 1, "1 um2, small gate load on the preamp") for name in ("xl1", "xl2", "xu1", "xu2")]
    found += [Device("window", "xd", 4.0, 0.25, 1, "short for fT, because IWG carries ten times its gate"),
              Device("window", "xdd", 2.0, 0.25, 1, "half the summing diode")]

    # comparator and slice copies
    reference = REFERENCE_RATIO * WINDOW_TAIL
    found += [Device("current_comparator", "xcopy", 4.0, 0.25, 1, "1x the window diode"),
              Device("current_comparator", "xref", PMOS_UNIT[0] * units(reference), PMOS_UNIT[1], 5,
                     f"Iref = {REFERENCE_RATIO} IB as bias units, 4.5 um fingers")]
    level = COMPARATOR_LEVEL / reference
    found += [Device("current_comparator", name, 1.0, resistor_length(rppd, level, 1.0, 5.0), 1, f"{level / 1e3:.1f} kohm for {COMPARATOR_LEVEL} V at Iref")
              for name in ("xra", "xrb")]
    found += [Device("slice", name, 16.0, 0.25, 4, "4x the window diode") for name in ("xcl", "xcr")]

    # ladder
    segment = (0.96 - 0.64) / 16 / LADDER_CURRENT
    found += [Device("ladder", f"xr{index}", 4.0, resistor_length(rppd, segment, 4.0, 0.01), 1, f"{segment:g} ohm a segment")
              for index in range(1, 17)]

    # checks against the tables
    for corner in ("typ", "slow_hot", "slow_cold", "fast_cold"):
        point = lookup(gmid, corner, "nmos", input_length, PREAMP_TAIL / 4 / (input_area / input_length))
        print(f"sizing: preamp input at {corner}: vgs {float(point['vgs']):.2f} V, gm/ID {float(point['gm_id']):.1f} /V, "
              f"vdsat {float(point['vdsat']):.3f} V")
    return found


def main():
    print(f"{'block':<20}{'device':<8}{'w um':>8}{'l um':>8}{'ng':>4}  reason")
    for device in sizes():
        print(f"{device.block:<20}{device.name:<8}{device.w:>8.3g}{device.l:>8.3g}{device.ng:>4}  {device.reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
