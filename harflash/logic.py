"""Output logic vectors and figures"""

import dataclasses
import math
import random
import re

from harflash import measure
from harflash.measure import MeasureError

BITS = 4
VDD = 1.2
EDGE = 50e-12


@dataclasses.dataclass(frozen=True)
class Schedule:
    """Times within each conversion, in seconds from its start (the typical plan of the review deck)."""

    period: float = 4e-9
    reset_change: float = 0.4e-9
    row_valid: float = 1.0e-9
    ock_rise: float = 1.63e-9
    row_precharge: float = 1.95e-9
    read: float = 3.3e-9
    ock_fall: float = 3.58e-9

    def plusargs(self):
        names = ["period", "reset_change", "row_valid", "ock_rise", "row_precharge", "read", "ock_fall"]
        return [f"+{name}_ps={round(getattr(self, name) * 1e12)}" for name in names]


# Figures printed by the benches

def read_figure(text, name):
    """The one integer printed as 'name = N'."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise MeasureError(f"expected one line '{name} = N', found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise MeasureError(f"{name} reads {values[0]!r}, not a count")
    return int(values[0])


# Vectors

def gray(code):
    return code ^ (code >> 1)


def vectors(seed=7):
    """(reset_b, Gray word, valid) of each conversion: reset, every Gray word, empty rows and a reset."""
    draw = random.Random(seed)
    rows = [(0, gray(5), 1), (0, gray(10), 1)]
    order = list(range(1 << BITS))
    draw.shuffle(order)
    for position, code in enumerate(order):
        rows.append((1, gray(code), 1))
        if position % 4 == 3:
            rows.append((1, 0, 0))
            rows.append((1, draw.randrange(1, 1 << BITS), 0))
        if position == 9:
            rows.append((0, gray(draw.randrange(1 << BITS)), 1))
    return rows


def write_vectors(path, rows):
    path.write_text("".join(f"{reset_b:x} {word:x} {valid:x}\n" for reset_b, word, valid in rows))


# RTL side

def rtl_codes(text, count):
    """Codes from the vector bench's 'code K BITS' lines, None where a bit is unknown."""
    codes = [None] * count
    seen = set()
    for index, bits in re.findall(r"^code (\d+) (\S+)\s*$", text, re.MULTILINE):
        index = int(index)
        if index >= count or index in seen or not re.fullmatch(r"[01xXzZ]{%d}" % BITS, bits):
            raise MeasureError(f"unexpected code line: code {index} {bits}")
        seen.add(index)
        codes[index] = int(bits, 2) if re.fullmatch(r"[01]+", bits) else None
    if len(seen) != count:
        raise MeasureError(f"the vector bench printed {len(seen)} codes for {count} vectors")
    return codes


# SPICE side

def pwl(changes, initial):
    """PWL points of a source driving an inverter, so its output follows the given levels."""
    level = initial
    points = [(0.0, VDD * (1 - level))]
    for time, new in changes:
        if new == level:
            continue
        if time <= points[-1][0] + EDGE:
            raise ValueError(f"level changes too close together at {time:.3e} s")
        points += [(time, VDD * (1 - level)), (time + EDGE, VDD * (1 - new))]
        level = new
    return "pwl(" + " ".join(f"{time * 1e9:.4f}n {volts:g}" for time, volts in points) + ")"


def spice_deck(rows, schedule, models, stdcells, netlist):
    period = schedule.period
    clock = []
    for index in range(len(rows)):
        start = index * period
        clock += [(start + schedule.ock_rise, 1), (start + schedule.ock_fall, 0)]
    reset = [(index * period + schedule.reset_change, reset_b) for index, (reset_b, _, _) in enumerate(rows)]
    nets = {f"g{bit}": [] for bit in range(BITS)}
    nets["v"] = []
    for index, (_, word, valid) in enumerate(rows):
        start = index * period
        for bit in range(BITS):
            nets[f"g{bit}"] += [(start + schedule.row_valid, (word >> bit) & 1), (start + schedule.row_precharge, 0)]
        nets["v"] += [(start + schedule.row_valid, valid), (start + schedule.row_precharge, 0)]

    lines = [
        "* Output register on the RTL vectors",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".include {stdcells}",
        f".include {netlist}",
        ".option klu method=trap reltol=1e-3",
        ".temp 27",
        "",
        f"vdd vdd 0 {VDD}",
        "",
        "* clock, reset and rows through kit inverters",
        f"vock ock_in 0 {pwl(clock, 0)}",
        "xock ock ock_in vdd 0 sg13g2_inv_2",
        f"vrst rst_in 0 {pwl(reset, rows[0][0])}",
        "xrst rst_b rst_in vdd 0 sg13g2_inv_1",
    ]
    for net, changes in nets.items():
        lines += [f"v{net} {net}_in 0 {pwl(changes, 0)}", f"x{net} {net} {net}_in vdd 0 sg13g2_inv_1"]
    lines += [
        "",
        "xreg vdd 0 ock rst_b g3 g2 g1 g0 v d3 d2 d1 d0 output_register",
        "",
        "* pad drivers and wire",
        *[f"cload_d{bit} d{bit} 0 15f" for bit in reversed(range(BITS))],
        "",
        ".save v(d3) v(d2) v(d1) v(d0)",
        f".tran 5p {len(rows) * period * 1e9:.3f}n 0 20p",
        "",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata outputs.txt v(d3) v(d2) v(d1) v(d0)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def spice_codes(time, waves, count, schedule, vdd=VDD):
    """Codes read at each conversion's read time, None where a bit sits between 10% and 90% of the supply."""
    codes = []
    for index in range(count):
        instant = index * schedule.period + schedule.read
        levels = [float(measure.at(time, waves[f"v(d{bit})"], [instant])[0]) for bit in range(BITS)]
        if not all(math.isfinite(level) for level in levels):
            raise MeasureError(f"non-finite output at conversion {index}")
        if all(level < 0.1 * vdd or level > 0.9 * vdd for level in levels):
            codes.append(sum((level > vdd / 2) << bit for bit, level in enumerate(levels)))
        else:
            codes.append(None)
    return codes


# Comparison

def mismatches(rtl, spice):
    """Conversions whose codes differ, or where either view reads no clean code."""
    if len(rtl) != len(spice):
        raise MeasureError(f"{len(rtl)} RTL codes against {len(spice)} SPICE codes")
    if not rtl:
        raise MeasureError("no codes to compare")
    return [index for index, (left, right) in enumerate(zip(rtl, spice)) if left is None or right is None or left != right]


# Flow reports

def worst_slacks(text, corners):
    """Worst setup and hold slack in ns over the corners, from 'corner NAME' sections of report_worst_slack."""
    slacks = {"max": [], "min": []}
    sections = re.split(r"^corner (\S+)\s*$", text, flags=re.MULTILINE)
    found = sections[1::2]
    if sorted(found) != sorted(corners):
        raise MeasureError(f"expected timing of corners {', '.join(corners)}, found {', '.join(found) or 'none'}")
    for name, body in zip(found, sections[2::2]):
        for kind in slacks:
            values = re.findall(rf"^worst slack {kind} (\S+)\s*$", body, re.MULTILINE)
            if len(values) != 1:
                raise MeasureError(f"corner {name}: expected one 'worst slack {kind}' line, found {len(values)}")
            try:
                value = float(values[0])
            except ValueError:
                raise MeasureError(f"corner {name}: worst slack {kind} reads {values[0]!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"corner {name}: worst slack {kind} is {values[0]}, so no path is constrained")
            slacks[kind].append(value)
    return min(slacks["max"]), min(slacks["min"])


def route_violations(log):
    """Violations left by the detailed router, from the last count it printed."""
    counts = re.findall(r"Number of violations = (\S+?)\.?\s*$", log, re.MULTILINE)
    if not counts:
        raise MeasureError("the route log holds no violation count")
    if "Complete detail routing." not in log:
        raise MeasureError("the route log does not show detailed routing completed")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise MeasureError(f"violation count reads {counts[-1]!r}")
    return int(counts[-1])
