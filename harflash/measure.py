"""Converter measurements"""

import dataclasses
import math
import pathlib

import numpy as np

BITS = 4
CODES = 1 << BITS
LSB = 0.040
FULL_SCALE = CODES * LSB


class MeasureError(ValueError):
    """The record can't be measured: missing, garbled or too short."""


def ideal_code(vin):
    """Code of an ideal quantizer with transitions at (k - 8) x LSB."""
    # round off float noise so that an input exactly on a transition reads the upper code
    return np.clip(np.floor(np.asarray(vin, float) / LSB + CODES / 2 + 1e-9), 0, CODES - 1).astype(int)


def ideal_transitions():
    return (np.arange(1, CODES) - CODES / 2) * LSB


# Waveforms

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines")
    header = [word.lower() for word in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in {' '.join(header)}")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: ragged or non-finite table")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: table[:, header.index(name.lower())] for name in names}


def crossings(time, value, level, edge):
    """Times where value crosses level, rising or falling, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("crossings need equal time and value arrays of two points or more")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def at(time, value, instants):
    """Values at instants, which must lie inside the record."""
    instants = np.asarray(instants, float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("an instant lies outside the record")
    return np.interp(instants, time, value)


# Conversion records

@dataclasses.dataclass
class Record:
    """One entry per sampling edge: input at the edge, output code and whether a row was valid."""

    vin: np.ndarray
    code: np.ndarray
    valid: np.ndarray
    latency: float = math.nan

    def __post_init__(self):
        self.vin = np.asarray(self.vin, float)
        self.code = np.asarray(self.code, int)
        self.valid = np.asarray(self.valid, bool)
        if not (self.vin.shape == self.code.shape == self.valid.shape) or self.vin.ndim != 1:
            raise MeasureError("vin, code and valid differ in length")
        if self.vin.size == 0:
            raise MeasureError("the record holds no conversion")
        if not np.all(np.isfinite(self.vin)):
            raise MeasureError("the record holds a non-finite input")
        if np.any((self.code < 0) | (self.code >= CODES)):
            raise MeasureError("a code lies outside 0 to 15")


def conversions(time, waves, vdd, start=0.0, period=4e-9):
    """Pair each CLK falling edge after start with the code read at DCLK falling, one conversion later.

    waves holds vinp, vinn and clk at the macro pins, dclk, d3 to d0, and the internal ock and valid.
    A code is read at the first DCLK falling edge after the first DCLK rising edge after its sampling edge.
    Valid is read where OCK first rises after the sampling edge. A bit that sits between 10% and 90%
    of the supply at its reading counts as an invalid conversion.
    """
    half = vdd / 2
    edges = crossings(time, waves["clk"], half, "fall")
    edges = edges[edges >= start]
    dclk_rise = crossings(time, waves["dclk"], half, "rise")
    dclk_fall = crossings(time, waves["dclk"], half, "fall")
    ock_rise = crossings(time, waves["ock"], half, "rise")
    vin, code, valid, delay = [], [], [], []
    for edge in edges:
        rise = dclk_rise[dclk_rise > edge]
        ock = ock_rise[ock_rise > edge]
        if rise.size == 0 or ock.size == 0:
            break
        fall = dclk_fall[dclk_fall > rise[0]]
        if fall.size == 0:
            break
        bits = [float(at(time, waves[f"d{bit}"], [fall[0]])[0]) for bit in range(BITS)]
        settled = all(level < 0.1 * vdd or level > 0.9 * vdd for level in bits)
        vin.append(float(at(time, waves["vinp"] - waves["vinn"], [edge])[0]))
        code.append(sum((level > half) << bit for bit, level in enumerate(bits)))
        valid.append(settled and float(at(time, waves["valid"], [ock[0]])[0]) > half)
        delay.append((fall[0] - edge) / period)
    if not vin:
        raise MeasureError("no sampling edge is followed by a complete read-out")
    return Record(vin, code, valid, float(np.ceil(max(delay) - 1e-6)))


# Static linearity

def transition_brackets(record):
    """For each transition 1 to 15, the input interval (lo, hi) in which it must lie.

    Invalid conversions are left out, so a dead zone widens its bracket. A transition that never
    happens gets a bracket out to the end of the record. Where codes fold back, the bracket spans
    the whole region in which the code is uncertain.
    """
    keep = record.valid
    vin, code = record.vin[keep], record.code[keep]
    if vin.size < 2:
        raise MeasureError("fewer than two valid conversions")
    span = (vin.min(), vin.max())
    brackets = []
    for k in range(1, CODES):
        below, above = vin[code < k], vin[code >= k]
        last_below = below.max() if below.size else span[0]
        first_above = above.min() if above.size else span[1]
        brackets.append((min(last_below, first_above), max(last_below, first_above)))
    return np.array(brackets)


def transition_errors(record):
    """Worst distance of each transition from ideal, in LSB, over its bracket."""
    brackets = transition_brackets(record)
    ideal = ideal_transitions()[:, None]
    return np.max(np.abs(brackets - ideal), axis=1) / LSB


def dnl(record):
    """Worst |DNL| of codes 1 to 14 over the bracket edges, in LSB."""
    brackets = transition_brackets(record)
    widest = (brackets[1:, 1] - brackets[:-1, 0]) / LSB - 1
    narrowest = (brackets[1:, 0] - brackets[:-1, 1]) / LSB - 1
    return np.maximum(np.abs(widest), np.abs(narrowest))


def missing_codes(record):
    return int(CODES - np.unique(record.code[record.valid]).size)


def transitions_within(record, limit):
    """1 where every conversion was valid and all fifteen transitions lie within limit LSB, else 0."""
    return int(bool(np.all(record.valid)) and bool(np.all(transition_errors(record) <= limit + 1e-9)))


# Transitions bench

def transition_points_of(record, offsets=(0.25, 0.35)):
    """For each transition 1 to 15 and each offset d, the conversions at -d and +d LSB from it.

    Returns {(k, d): (below, above)} with each entry an index into the record. Every transition must
    hold exactly one conversion on each side at each offset, or the record is garbled or cut short.
    """
    position = record.vin / LSB + CODES / 2
    nearest = np.rint(position).astype(int)
    distance = position - nearest
    found = {}
    for index, (k, delta) in enumerate(zip(nearest, distance)):
        # the pin carries the switch kick at the edge, so points are matched to the nearest offset
        match = [d for d in offsets if abs(abs(delta) - d) < 0.045]
        if not 1 <= k < CODES or len(match) != 1:
            raise MeasureError(f"conversion {index} at {record.vin[index] * 1e3:+.2f} mV lies at none of the offsets {offsets} LSB")
        key = (int(k), match[0], delta > 0)
        if key in found:
            raise MeasureError(f"transition {k} has two conversions at {'+' if delta > 0 else '-'}{match[0]} LSB")
        found[key] = index
    points = {}
    for k in range(1, CODES):
        for d in offsets:
            if (k, d, False) not in found or (k, d, True) not in found:
                raise MeasureError(f"transition {k} lacks a conversion at -{d} or +{d} LSB; the record is cut short")
            points[(k, d)] = (found[(k, d, False)], found[(k, d, True)])
    return points


def transition_sides(record, offsets=(0.25, 0.35)):
    """{(k, d): True} where both conversions at -d and +d LSB about transition k are valid and on their own side."""
    sides = {}
    for (k, d), (below, above) in transition_points_of(record, offsets).items():
        sides[(k, d)] = bool(record.valid[below] and record.valid[above] and record.code[below] < k <= record.code[above])
    return sides


def transitions_figures(record):
    """Figures of the transitions bench.

    A transition whose +-0.25 LSB points lie on their sides is bounded by 0.25 LSB, one whose +-0.35 LSB
    points do by 0.35 LSB. A transition that misses its +-0.35 LSB points is bounded by no tested point
    closer than its neighbours' and counts as 0.5 LSB, or as its worst bracket edge over all valid
    conversions where that is larger.
    """
    sides = transition_sides(record)
    brackets = transition_errors(record) if np.sum(record.valid) >= 2 else np.full(CODES - 1, CODES / 2)
    bounds = []
    for k in range(1, CODES):
        if sides[(k, 0.35)] and sides[(k, 0.25)]:
            bounds.append(0.25)
        elif sides[(k, 0.35)]:
            bounds.append(0.35)
        else:
            bounds.append(max(0.5, float(brackets[k - 1])))
    return {"transitions_ok": int(all(sides[(k, 0.35)] for k in range(1, CODES))),
            "transitions_tight_ok": int(all(sides[(k, 0.35)] and sides[(k, 0.25)] for k in range(1, CODES))),
            "transition_error_bound_lsb": max(bounds),
            "invalid_conversions": int(np.sum(~record.valid))}


# Model against transistors

def agreement_gaps(record, transitions, offsets=(0.15, -0.15)):
    """Bound of the gap between each transistor transition and the model's, in LSB.

    The record holds one conversion at each offset about each model transition, in the order of
    offsets, transition 1 first, and each offset must appear with both signs. A transition is within
    d LSB of the model's where its points at +-d and at every larger offset all lie on their sides,
    and the smallest such d is its bound. Any other reads as a miss, bounded by 0.5 LSB or its worst
    bracket edge over the whole record where that is larger, so it can never pass.
    """
    transitions = np.asarray(transitions, float)
    if transitions.shape != (CODES - 1,) or not np.all(np.isfinite(transitions)):
        raise MeasureError("the model must give fifteen finite transitions")
    sizes = sorted({abs(offset) for offset in offsets})
    if sorted(offsets) != sorted([-size for size in sizes] + sizes):
        raise MeasureError("every offset must appear once with each sign")
    wanted = np.array([centre + offset * LSB for centre in transitions for offset in offsets])
    if record.vin.size != wanted.size:
        raise MeasureError(f"the record holds {record.vin.size} conversions, not {wanted.size}")
    # the pin carries the switch kick at the edge, so points are matched within 0.02 LSB
    off = np.abs(record.vin - wanted) / LSB
    if np.any(off > 0.02):
        index = int(np.argmax(off))
        raise MeasureError(f"conversion {index} at {record.vin[index] * 1e3:+.2f} mV lies {off[index]:.3f} LSB from its point")
    brackets = transition_brackets(record) if np.sum(record.valid) >= 2 else None
    gaps = []
    for k in range(1, CODES):
        sides = {}
        for index, offset in enumerate(offsets):
            position = (k - 1) * len(offsets) + index
            right = record.code[position] >= k if offset > 0 else record.code[position] < k
            sides[offset] = bool(record.valid[position] and right)
        within = [size for size in sizes if all(ok for offset, ok in sides.items() if abs(offset) >= size)]
        if within:
            gaps.append(min(within))
        else:
            edge = np.max(np.abs(brackets[k - 1] - transitions[k - 1])) / LSB if brackets is not None else CODES / 2
            gaps.append(max(0.5, float(edge)))
    return np.array(gaps)


# Dynamic accuracy

def code_errors(record):
    """|code - ideal code| of each conversion; an invalid conversion counts as the largest error."""
    error = np.abs(record.code - ideal_code(record.vin))
    return np.where(record.valid, error, CODES - 1)


def sndr_db(samples, cycles):
    """SNDR of a coherent record holding a whole number of input cycles, from its spectrum."""
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or samples.size < 16 or not np.all(np.isfinite(samples)):
        raise MeasureError("SNDR needs a finite record of 16 samples or more")
    if cycles != int(cycles) or not 0 < cycles < samples.size / 2:
        raise MeasureError("the record must hold a whole number of cycles below Nyquist")
    if math.gcd(int(cycles), samples.size) != 1:
        raise MeasureError("cycles and record length must be coprime, so every code is visited")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    signal = power[int(cycles)]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise MeasureError("the record has no signal or no error")
    return float(10 * np.log10(signal / rest))


def aperture_lag(time, vin, edges, record, span=2e-9, step=5e-12):
    """Shift of the input before each sampling edge that best matches the codes, in seconds.

    The codes' levels are compared with the input at edge - lag, and the lag with the least mean
    squared error is taken. Invalid conversions are left out.
    """
    time, vin, edges = np.asarray(time, float), np.asarray(vin, float), np.asarray(edges, float)
    if edges.size != record.vin.size:
        raise MeasureError("aperture lag needs one sampling edge a conversion")
    keep = record.valid
    if keep.sum() < 4:
        raise MeasureError("aperture lag needs four valid conversions or more")
    lags = np.arange(-span, span + step / 2, step)
    if edges[keep].min() - span < time[0] or edges[keep].max() + span > time[-1]:
        raise MeasureError("the record does not cover the lags searched")
    target = levels(record.code[keep])
    errors = [np.mean((target - np.interp(edges[keep] - lag, time, vin)) ** 2) for lag in lags]
    best = int(np.argmin(errors))
    if best in (0, lags.size - 1):
        raise MeasureError("the best lag lies at the end of the search span")
    return float(lags[best])


def levels(codes):
    """Reconstruction levels of codes, in volts of differential input."""
    return (np.asarray(codes, float) - (CODES - 1) / 2) * LSB


def first_rises(time, waves, edge, hold_end, level):
    """Time from the sampling edge to each wave's first rise through level in the hold phase, or None."""
    window = (time >= edge) & (time <= hold_end)
    if window.sum() < 2:
        raise MeasureError("the hold phase holds fewer than two points of the record")
    found = {}
    for name, wave in waves.items():
        rise = crossings(time[window], wave[window], level, "rise")
        found[name] = float(rise[0] - edge) if rise.size else None
    return found


def decision_time(time, right, wrong, edge, hold_end, level):
    """Time from the sampling edge until the right row crosses level, or hold_end - edge where it
    does not by then or where any wrong row crosses level in the hold phase."""
    window = (time >= edge) & (time <= hold_end)
    if window.sum() < 2:
        raise MeasureError("the hold phase holds fewer than two points of the record")
    rise = crossings(time[window], right[window], level, "rise")
    late = hold_end - edge
    for row in wrong:
        wrong_rise = crossings(time[window], row[window], level, "rise")
        if wrong_rise.size:
            return late
    if right[window][0] > level:
        raise MeasureError("the right row is already high at the sampling edge, so the rows were not reset")
    return float(rise[0] - edge) if rise.size else late
