"""Datasheet tables"""

import csv
import json
import math
import pathlib
import re

import numpy as np

from .measure import CODES, MeasureError, crossings

VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
TYPICAL = "typ"
SOURCES = {"schematic": "schematic", "layout": "extracted", "configured": "configured netlist"}
MODEL_KEYS = ("sndr_vs_frequency", "spectrum_100mhz", "transfer", "dnl_by_code", "yield_035", "yield_025", "samples")
POWER_GROUPS = ("slices", "clock", "hold", "bias", "register", "rom", "reference", "latches", "ladder")


def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


# Signoff values table

def read_values(path):
    """Lines of a signoff values.csv as dicts, with value as a float."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such values table")
    with path.open(newline="") as stream:
        table = csv.DictReader(stream)
        missing = [name for name in VALUE_COLUMNS if name not in (table.fieldnames or [])]
        if missing:
            raise MeasureError(f"{path}: no column {', '.join(missing)}")
        lines = []
        for number, line in enumerate(table, start=2):
            if None in line or any(line[name] is None for name in VALUE_COLUMNS):
                raise MeasureError(f"{path}:{number}: the line does not hold every column")
            if not line["row"] or not line["where"]:
                raise MeasureError(f"{path}:{number}: no row or no where")
            lines.append({**line, "value": _number(line["value"], f"{path}:{number}")})
    if not lines:
        raise MeasureError(f"{path}: no values")
    return lines


def corner_of(where):
    """Corner name of a where entry such as 'slow_cold', 'slow_cold sample 3' or 'typ, mean of 10 samples'."""
    found = re.match(r"\s*(\w+)", where)
    if not found:
        raise MeasureError(f"where {where!r} names no corner")
    return found.group(1)


def is_plain_corner(where):
    """True where the value is the corner's own, not a mismatch sample or a changed condition."""
    return where.strip() == corner_of(where)


def characteristics(lines):
    """Least, typical and greatest value of each row, in the order the rows first appear.

    The typical value is the one at the typical corner without mismatch. Where the typical corner
    has only samples or statistics, their median stands in.
    """
    rows = {}
    for line in lines:
        rows.setdefault(line["row"], []).append(line)
    table = []
    for name, entries in rows.items():
        values = [entry["value"] for entry in entries]
        units = {entry["unit"] for entry in entries}
        if len(units) > 1:
            raise MeasureError(f"row {name} has more than one unit: {', '.join(sorted(units))}")
        at_typical = [entry for entry in entries if corner_of(entry["where"]) == TYPICAL]
        plain = [entry["value"] for entry in at_typical if is_plain_corner(entry["where"])]
        if len(plain) > 1:
            raise MeasureError(f"row {name} has {len(plain)} values at {TYPICAL}")
        if plain:
            typical = plain[0]
        elif at_typical:
            typical = float(np.median([entry["value"] for entry in at_typical]))
        else:
            typical = None
        sources = dict.fromkeys(SOURCES.get(entry["netlist"], entry["netlist"]) for entry in entries)
        table.append({"row": name, "min": min(values), "typ": typical, "max": max(values), "unit": units.pop(),
                      "source": ", ".join(sources), "count": len(values)})
    return table


def _format(value):
    return "" if value is None else f"{value:.4g}"


def markdown(table):
    lines = ["| parameter | min | typ | max | unit | source |", "|---|---|---|---|---|---|"]
    for row in table:
        lines.append(f"| {row['row']} | {_format(row['min'])} | {_format(row['typ'])} | {_format(row['max'])} | {row['unit']} | {row['source']} |")
    return "\n".join(lines)


def value_at(lines, row, where):
    """The one value of row at where."""
    found = [line["value"] for line in lines if line["row"] == row and line["where"].strip() == where]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} values of {row} at {where}, not 1")
    return found[0]


# Error model results

def _array(data, key, path):
    try:
        values = np.asarray(data[key], float)
    except KeyError:
        raise MeasureError(f"{path}: no key {key}") from None
    except (TypeError, ValueError):
        raise MeasureError(f"{path}: {key} is not a list of numbers") from None
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: {key} is empty or not finite")
    return values


def read_model(path):
    """The error model's results, checked for every key and for matching lengths."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such model results file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise MeasureError(f"{path}: not a JSON object")
    missing = [key for key in MODEL_KEYS if key not in data]
    if missing:
        raise MeasureError(f"{path}: no key {', '.join(missing)}")
    for key in ("sndr_vs_frequency", "spectrum_100mhz", "transfer", "dnl_by_code"):
        if not isinstance(data[key], dict):
            raise MeasureError(f"{path}: {key} is not an object")

    # SNDR, one row a sample
    sweep = data["sndr_vs_frequency"]
    frequency = _array(sweep, "frequency_hz", f"{path} sndr_vs_frequency")
    rows = sweep.get("samples")
    if not isinstance(rows, list) or not rows or not all(isinstance(row, dict) for row in rows):
        raise MeasureError(f"{path}: sndr_vs_frequency holds no list of samples")
    sndr = np.array([_array(row, "sndr_db", f"{path} sndr_vs_frequency sample") for row in rows], dtype=object)
    if any(row.shape != frequency.shape for row in sndr):
        raise MeasureError(f"{path}: sndr_db needs one list of {frequency.size} values a sample")
    sndr = np.vstack(sndr).astype(float)
    count = data["samples"]
    if not isinstance(count, int) or isinstance(count, bool) or count != sndr.shape[0]:
        raise MeasureError(f"{path}: samples gives {count!r}, sndr_vs_frequency holds {sndr.shape[0]}")

    # spectrum and slow ramp
    spectrum = data["spectrum_100mhz"]
    bins = _array(spectrum, "frequency_hz", f"{path} spectrum_100mhz")
    power = _array(spectrum, "dbfs", f"{path} spectrum_100mhz")
    ramp = data["transfer"]
    vin = _array(ramp, "vin_v", f"{path} transfer")
    code = _array(ramp, "code", f"{path} transfer")
    if bins.shape != power.shape or vin.shape != code.shape or bins.ndim != 1 or vin.ndim != 1:
        raise MeasureError(f"{path}: the spectrum or the transfer holds lists of unequal length")
    if np.any((code < 0) | (code >= CODES)) or np.any(code != np.rint(code)):
        raise MeasureError(f"{path}: a transfer code lies outside 0 to {CODES - 1}")
    if not isinstance(data["dnl_by_code"], dict):
        raise MeasureError(f"{path}: dnl_by_code is not an object")
    dnl_code = _array(data["dnl_by_code"], "code", f"{path} dnl_by_code")
    dnl = _array(data["dnl_by_code"], "dnl_lsb", f"{path} dnl_by_code")
    if dnl_code.shape != dnl.shape or dnl.shape != (CODES - 2,) or np.any(dnl_code != np.arange(1, CODES - 1)):
        raise MeasureError(f"{path}: dnl_by_code needs the DNL of codes 1 to {CODES - 2}")
    yields = {key: _number(data[key], f"{path} {key}") for key in ("yield_035", "yield_025")}
    if not all(0 <= value <= 1 for value in yields.values()):
        raise MeasureError(f"{path}: a yield lies outside 0 to 1")
    return {"frequency_hz": frequency, "sndr_db": sndr, "bin_hz": bins, "power_dbfs": power, "vin": vin,
            "code": code.astype(int), "dnl_code": dnl_code.astype(int), "dnl": dnl, "samples": count,
            "names": [f"{row.get('corner', '?')} seed {row.get('seed', '?')}" for row in rows], **yields}


def worst_sndr(sndr):
    """Least SNDR over the samples at each frequency, and the sample that gives it."""
    sndr = np.asarray(sndr, float)
    return sndr.min(axis=0), sndr.argmin(axis=0)


# Generated CSV files

def read_generated(path, columns, text=()):
    """A CSV whose first line is a comment naming its generator: that line and each column as a list.

    Columns named in text are kept as strings, the others must be numbers.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise MeasureError(f"{path}: the first line does not name the generator")
    table = list(csv.reader(lines[1:]))
    if not table or tuple(table[0]) != tuple(columns):
        raise MeasureError(f"{path}: the header is not {','.join(columns)}")
    if len(table) < 2:
        raise MeasureError(f"{path}: no data")
    out = {name: [] for name in columns}
    for number, line in enumerate(table[1:], start=3):
        if len(line) != len(columns):
            raise MeasureError(f"{path}:{number}: {len(line)} fields, not {len(columns)}")
        for name, field in zip(columns, line):
            out[name].append(field if name in text else _number(field, f"{path}:{number}"))
    return lines[0].lstrip("# ").strip(), out


# Power of each block group

MEASURE = re.compile(r"^\s*(\w+)_mw\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", re.I | re.M)


def power_shares(log):
    """Power of each block group and the supply's own, in mW, from the power_share deck's log.

    The groups on VDD must come within 2% under the supply power, because the bench's kit clock
    buffer is the only other load on VDD. A group left off its ammeter is caught that way.
    """
    found = {}
    for name, value in MEASURE.findall(log):
        if name.lower() in found:
            raise MeasureError(f"{name}_mw is printed twice")
        found[name.lower()] = float(value)
    missing = [name for name in (*POWER_GROUPS, "supply") if name not in found]
    if missing:
        raise MeasureError(f"no measure {', '.join(name + '_mw' for name in missing)} in the log")
    shares = {name: found[name] for name in POWER_GROUPS}
    on_supply = sum(value for name, value in shares.items() if name != "reference")
    rest = found["supply"] - on_supply
    if not 0 <= rest <= 0.02 * found["supply"]:
        raise MeasureError(f"the groups on VDD add up to {on_supply:.3f} mW against {found['supply']:.3f} mW from the supply")
    return shares, found["supply"]


# Timing of one conversion

def latency_marks(time, clk, dclk, vdd, first):
    """Sampling edge of conversion first and the DCLK falling edge at which its code is read.

    The code is read at the first DCLK falling edge after the first DCLK rising edge after the
    sampling edge, as harflash.measure.conversions does.
    """
    half = vdd / 2
    edges = crossings(time, clk, half, "fall")
    edges = edges[edges >= first]
    if edges.size == 0:
        raise MeasureError("no sampling edge after the start")
    rise = crossings(time, dclk, half, "rise")
    rise = rise[rise > edges[0]]
    if rise.size == 0:
        raise MeasureError("no DCLK rising edge after the sampling edge")
    fall = crossings(time, dclk, half, "fall")
    fall = fall[fall > rise[0]]
    if fall.size == 0:
        raise MeasureError("no DCLK falling edge after the sampling edge")
    return float(edges[0]), float(rise[0]), float(fall[0])
