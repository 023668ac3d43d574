"""Model parameter sets"""

import dataclasses
import json
import math
import pathlib

import numpy as np

from harflash.measure import CODES, LSB

SLICES = CODES
LATCHES = CODES - 1

# Give each key its kind and length. The length "pedestal" is that of pedestal_grid_v.
KEYS = {
    "corner": ("str", None),
    "seed": ("int", None),
    "vdd": ("float", None),
    "period_s": ("float", None),
    "grid_v": ("floats", None),
    "copy_v": ("curves", SLICES),
    "reference_v": ("floats", SLICES),
    "flag_offset_v": ("floats", SLICES),
    "latch_offset_v": ("floats", LATCHES),
    "unresolved_band_v": ("float", None),
    "unresolved_codes": ("codes", LATCHES),
    "track_time_s": ("float", None),
    "track_tau_s": ("float", None),
    "aperture_delay_s": ("float", None),
    "pedestal_grid_v": ("floats", None),
    "pedestal_v": ("floats", "pedestal"),
    "droop_fraction": ("float", None),
    "tap_kick_fraction": ("float", None),
    "memory_fraction": ("float", None),
    "noise_rms_v": ("float", None),
}


class ParamsError(ValueError):
    """The parameter set is missing, garbled or out of range."""


@dataclasses.dataclass(frozen=True)
class Params:
    corner: str
    seed: int
    vdd: float
    period_s: float
    grid_v: np.ndarray
    copy_v: np.ndarray
    reference_v: np.ndarray
    flag_offset_v: np.ndarray
    latch_offset_v: np.ndarray
    unresolved_band_v: float
    unresolved_codes: np.ndarray
    track_time_s: float
    track_tau_s: float
    aperture_delay_s: float
    pedestal_grid_v: np.ndarray
    pedestal_v: np.ndarray
    droop_fraction: float
    tap_kick_fraction: float
    memory_fraction: float
    noise_rms_v: float

    def replace(self, **changes):
        """A copy with some values changed, checked like a loaded file."""
        return from_dict({**to_dict(self), **changes}, "changed parameter set")


# Check single values

def _number(name, value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{where}: {name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ParamsError(f"{where}: {name} is not finite ({value})")
    return float(value)


def _numbers(name, value, length, where):
    if not isinstance(value, (list, tuple, np.ndarray)):
        raise ParamsError(f"{where}: {name} must be a list of numbers")
    values = np.array([_number(f"{name}[{index}]", item, where) for index, item in enumerate(value)])
    if length is not None and values.size != length:
        raise ParamsError(f"{where}: {name} holds {values.size} values, not {length}")
    return values


def _ascending(name, values, where):
    if values.size < 2 or np.any(np.diff(values) <= 0):
        raise ParamsError(f"{where}: {name} must hold two or more strictly ascending values")


def _convert(name, kind, length, value, where):
    if kind == "str":
        if not isinstance(value, str) or not value:
            raise ParamsError(f"{where}: {name} must be a non-empty string")
        return value
    if kind == "int":
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise ParamsError(f"{where}: {name} must be an integer, not {value!r}")
        return int(value)
    if kind == "float":
        return _number(name, value, where)
    if kind == "floats":
        return _numbers(name, value, length, where)
    if kind == "codes":
        if not isinstance(value, (list, tuple, np.ndarray)) or len(value) != length:
            raise ParamsError(f"{where}: {name} must be a list of {length} codes")
        codes = []
        for index, item in enumerate(value):
            if isinstance(item, bool) or not isinstance(item, (int, np.integer)) or not 0 <= item < CODES:
                raise ParamsError(f"{where}: {name}[{index}] must be a code 0 to {CODES - 1}, not {item!r}")
            codes.append(int(item))
        return np.array(codes)
    if kind == "curves":
        if not isinstance(value, (list, tuple, np.ndarray)) or len(value) != length:
            raise ParamsError(f"{where}: {name} must be a list of {length} curves")
        return [_numbers(f"{name}[{index}]", curve, None, where) for index, curve in enumerate(value)]
    raise AssertionError(kind)


# Check whole sets

def from_dict(data, where="parameter set"):
    """Check a parameter dictionary and return its Params."""
    if not isinstance(data, dict):
        raise ParamsError(f"{where}: the parameter set must be a JSON object")
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise ParamsError(f"{where}: missing key {', '.join(missing)}")
    unknown = [key for key in data if key not in KEYS]
    if unknown:
        raise ParamsError(f"{where}: unknown key {', '.join(unknown)}")
    values = {}
    for name, (kind, length) in KEYS.items():
        if length == "pedestal":
            length = values["pedestal_grid_v"].size
        values[name] = _convert(name, kind, length, data[name], where)

    # Check grids and the curves on them
    _ascending("grid_v", values["grid_v"], where)
    _ascending("pedestal_grid_v", values["pedestal_grid_v"], where)
    points = values["grid_v"].size
    for index, curve in enumerate(values["copy_v"]):
        if curve.size != points:
            raise ParamsError(f"{where}: copy_v[{index}] holds {curve.size} values, not the {points} of grid_v")
    values["copy_v"] = np.vstack(values["copy_v"])

    # Check ranges
    for name in ("vdd", "period_s", "track_time_s", "track_tau_s"):
        if values[name] <= 0:
            raise ParamsError(f"{where}: {name} must be positive")
    for name in ("unresolved_band_v", "noise_rms_v"):
        if values[name] < 0:
            raise ParamsError(f"{where}: {name} must not be negative")
    if values["track_time_s"] > values["period_s"]:
        raise ParamsError(f"{where}: track_time_s is longer than period_s")
    return Params(**values)


def to_dict(params):
    """Plain JSON-ready dictionary of a parameter set."""
    data = {}
    for name in KEYS:
        value = getattr(params, name)
        data[name] = value.tolist() if isinstance(value, np.ndarray) else value
    return data


def load(path):
    """Read and check a parameter file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParamsError(f"{path}: no such parameter file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParamsError(f"{path}: not a JSON file ({error})") from None
    return from_dict(data, str(path))


def save(params, path):
    pathlib.Path(path).write_text(json.dumps(to_dict(params), indent=1) + "\n")


# Build an ideal converter

def ideal(peak_v=0.2, width_lsb=1.0, span_v=0.34, step_v=0.005, tau_s=1e-13):
    """An ideal converter.

    Each window curve is a triangle of height peak_v that falls to zero width_lsb from its code
    centre, and the end slices stay at peak_v beyond their centres. Neighbours cross exactly at the
    ideal transitions. The reference lies midway between a far slice's current (zero) and a slice's
    current at a transition, and the track-and-hold settles within a picosecond.
    """
    points = int(round(span_v / step_v))
    grid = np.arange(-points, points + 1) * step_v
    centres = (np.arange(SLICES) - (SLICES - 1) / 2) * LSB
    distance = np.abs(grid[None, :] - centres[:, None])
    distance[0, grid < centres[0]] = 0.0
    distance[-1, grid > centres[-1]] = 0.0
    copy = peak_v * np.clip(1 - distance / (width_lsb * LSB), 0, None)
    at_transition = peak_v * max(0.0, 1 - 0.5 / width_lsb)
    return from_dict({
        "corner": "ideal",
        "seed": 0,
        "vdd": 1.2,
        "period_s": 4e-9,
        "grid_v": grid.round(9).tolist(),
        "copy_v": copy.round(12).tolist(),
        "reference_v": [at_transition / 2] * SLICES,
        "flag_offset_v": [0.0] * SLICES,
        "latch_offset_v": [0.0] * LATCHES,
        "unresolved_band_v": 0.0,
        "unresolved_codes": list(range(1, CODES)),
        "track_time_s": 2e-9,
        "track_tau_s": tau_s,
        "aperture_delay_s": 0.0,
        "pedestal_grid_v": [-span_v, span_v],
        "pedestal_v": [0.0, 0.0],
        "droop_fraction": 0.0,
        "tap_kick_fraction": 0.0,
        "memory_fraction": 0.0,
        "noise_rms_v": 0.0,
    }, "ideal parameter set")
