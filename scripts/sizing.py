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
PMOS_AVT = 2.2e-3

# preamp: time constant, gain and offset settled together
PREAMP_GAIN = 3.0
PREAMP_TAU = 0.3e-9
PREAMP_LOAD = 82e-15  # window gates 18 fF, wire 18 fF, the rest its own drains and neutralisers
PREAMP_OFFSET = 3.2e-3
PREAMP_TAIL = 65e-6  # a pair, held by the power budget
SOURCE_FINGERS = 6
LOAD_OHMS = 10.06e3

# window, comparator and copies
WINDOW_TAIL_UNITS = 4
WINDOW_LENGTH = 0.29
WINDOW_AREA = 1.7
MIRROR_LENGTH = 0.25
MIRROR_AREA = 2.0
REFERENCE_RATIO = 1.25
COMPARATOR_OHMS = 9.65e3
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

    # preamp inputs at the offset line, four devices in two pairs
    input_area = (2 * NMOS_AVT / PREAMP_OFFSET) ** 2
    input_area = round(input_area * 2) / 2
    input_length = 0.3
    found += [Device("preamp", name, input_area / input_length, input_length, 4,
                     f"{input_area:g} um2, {NMOS_AVT * 2e3 / math.sqrt(input_area):.2f} mV for the four") for name in ("xm1", "xm2", "xm3", "xm4")]

    # preamp current from gm = A C / tau, against the current that the power budget allows
    needed_gm = PREAMP_GAIN * PREAMP_LOAD / PREAMP_TAU
    for corner in ("typ", "slow_cold", "slow_hot"):
        point = lookup(gmid, corner, "nmos", input_length, PREAMP_TAIL / 2 / (input_area / input_length))
        gm = float(point["gm_id"]) * PREAMP_TAIL / 2
        print(f"sizing: preamp at {corner}: gm/ID {float(point['gm_id']):.1f} /V, gm {gm * 1e3:.2f} mS against {needed_gm * 1e3:.2f} mS, "
              f"tau about {PREAMP_GAIN * PREAMP_LOAD / gm * 1e9:.2f} ns, vgs {float(point['vgs']):.2f} V")
    tail_units = round(units(PREAMP_TAIL))
    found += [Device("preamp", name, NMOS_UNIT[0] * tail_units, NMOS_UNIT[1], tail_units, "the pair current as bias units")
              for name in ("xt1", "xt2")]
    found += [Device("preamp", "xtd", *NMOS_UNIT, 1, "one bias unit into the source diode"),
              Device("preamp", "xsd", 0.4, 0.5, 1, "one source finger as the diode")]
    found += [Device("preamp", name, 0.4 * SOURCE_FINGERS, 0.5, SOURCE_FINGERS, f"{SOURCE_FINGERS} diode fingers")
              for name in ("xs1", "xs2")]
    found += [Device("preamp", name, 0.5, resistor_length(rppd, LOAD_OHMS, 0.5, 0.1), 1, f"{LOAD_OHMS / 1e3:.2f} kohm")
              for name in ("xr1", "xr2")]
    found += [Device("preamp", name, 8.0, 0.13, 2, "hold-side neutraliser") for name in ("xn1", "xn4")]

    # window pairs at their offset line, self-cascoded tails
    window_width = round(WINDOW_AREA / WINDOW_LENGTH)
    found += [Device("window", name, window_width, WINDOW_LENGTH, 2, f"{window_width * WINDOW_LENGTH:.2f} um2")
              for name in ("xl1", "xl2", "xu1", "xu2")]
    found += [Device("window", name, NMOS_UNIT[0] * WINDOW_TAIL_UNITS, NMOS_UNIT[1], WINDOW_TAIL_UNITS, "IB as bias units")
              for name in ("xtl", "xtu")]
    found += [Device("window", name, 4 * NMOS_UNIT[0] * WINDOW_TAIL_UNITS, NMOS_UNIT[1], 2 * WINDOW_TAIL_UNITS, "four times the lower device")
              for name in ("xcl", "xcu")]

    # summing diode, its copies and the reference, all on one mirror size
    mirror_width = MIRROR_AREA / MIRROR_LENGTH
    mismatch = PMOS_AVT / math.sqrt(MIRROR_AREA)
    found += [Device("window", "xd", mirror_width, MIRROR_LENGTH, 4, f"{mismatch * 1e3:.2f} mV a mirror device"),
              Device("window", "xdd", mirror_width / 2, MIRROR_LENGTH, 2, "half the summing diode")]
    found += [Device("current_comparator", name, mirror_width, MIRROR_LENGTH, 4, "1x the summing diode")
              for name in ("xcopy", "xcl", "xcr")]
    found += [Device("current_comparator", "xref", mirror_width, MIRROR_LENGTH, 4, "1x the reference diode")]
    found += [Device("current_comparator", name, 0.6, 0.5, 1, "flag-gated boost, fully on") for name in ("xbl", "xbr")]

    # reference line, drawn like a window tail and its summing diode
    reference_units = round(REFERENCE_RATIO * WINDOW_TAIL_UNITS)
    found += [Device("reference", "xtail", NMOS_UNIT[0] * reference_units, NMOS_UNIT[1], reference_units, f"Iref = {REFERENCE_RATIO} IB as bias units"),
              Device("reference", "xcasc", 4 * NMOS_UNIT[0] * reference_units, NMOS_UNIT[1], 2 * reference_units, "four times the lower device"),
              Device("reference", "xdiode", mirror_width, MIRROR_LENGTH, 4, "1x the summing diode")]
    found += [Device("current_comparator", name, 0.5, resistor_length(rppd, COMPARATOR_OHMS, 0.5, 0.1), 1,
                     f"{COMPARATOR_OHMS / 1e3:.2f} kohm") for name in ("xra", "xrb")]

    # ladder
    segment = (0.96 - 0.64) / 16 / LADDER_CURRENT
    found += [Device("ladder", f"xr{index}", 4.0, resistor_length(rppd, segment, 4.0, 0.01), 1, f"{segment:g} ohm a segment")
              for index in range(1, 17)]
    return found


def main():
    print(f"{'block':<20}{'device':<8}{'w um':>8}{'l um':>8}{'ng':>4}  reason")
    for device in sizes():
        print(f"{device.block:<20}{device.name:<8}{device.w:>8.3g}{device.l:>8.3g}{device.ng:>4}  {device.reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
