"""Figures of the error model"""

import math
import sys

import numpy as np

from harflash import measure
from harflash.measure import CODES, FULL_SCALE, LSB

from . import converter
from .converter import ModelError

RATE_HZ = 250e6
SINE_HZ = 100e6
SINE_LENGTH = 4096
SINE_DBFS = -0.5
RAMP_STEPS_PER_LSB = 64
RAMP_SPAN_V = 0.34
TRANSITION_LIMIT_LSB = 0.35
SCAN_STEP_V = 0.25e-3
BISECTIONS = 40


# Convert coherent sines

def coherent_cycles(frequency, length, rate=RATE_HZ):
    """Whole cycle count nearest frequency x length / rate that is coprime with length and below Nyquist."""
    target = frequency * length / rate
    candidates = [cycles for cycles in range(1, (length + 1) // 2) if math.gcd(cycles, length) == 1]
    if not candidates:
        raise ModelError(f"no cycle count is coprime with a record of {length}")
    return min(candidates, key=lambda cycles: (abs(cycles - target), cycles))


def sine_record(params, frequency=SINE_HZ, length=SINE_LENGTH, dbfs=SINE_DBFS, rng=None):
    """Record of a coherent sine of dbfs below full scale, and its cycle count."""
    if abs(1 / params.period_s - RATE_HZ) > 1e-6 * RATE_HZ:
        raise ModelError(f"the parameter set's period {params.period_s} s is not that of {RATE_HZ / 1e6:g} MS/s")
    cycles = coherent_cycles(frequency, length)
    amplitude = FULL_SCALE / 2 * 10 ** (dbfs / 20)
    omega = 2 * np.pi * cycles * RATE_HZ / length
    return converter.convert(params, lambda time: amplitude * np.sin(omega * time), length, rng), cycles


def sndr_db(params, frequency=SINE_HZ, length=SINE_LENGTH, dbfs=SINE_DBFS, rng=None):
    """SNDR of the codes of a coherent sine, in dB."""
    record, cycles = sine_record(params, frequency, length, dbfs, rng)
    return finite(measure.sndr_db(measure.levels(record.code), cycles), "SNDR")


def spectrum_dbfs(record):
    """Bin frequencies and power of the codes' spectrum in dBFS, bins 1 to N/2, with a full-scale sine at 0 dBFS."""
    values = measure.levels(record.code)
    amplitude = np.abs(np.fft.rfft(values - values.mean()))[1:] * 2 / values.size
    frequency = np.arange(1, amplitude.size + 1) * RATE_HZ / values.size
    # Clip empty bins so that log10 stays finite
    return frequency, 20 * np.log10(np.maximum(amplitude, 1e-12) / (FULL_SCALE / 2))


# Convert a slow ramp

def ramp_record(params, steps_per_lsb=RAMP_STEPS_PER_LSB, span=RAMP_SPAN_V, rng=None):
    """Record of a slow ramp from -span to +span through the whole dynamic model."""
    count = int(round(2 * span / LSB * steps_per_lsb)) + 1
    slope = LSB / steps_per_lsb / params.period_s
    return converter.convert(params, lambda time: -span + slope * time, count, rng)


def dnl_by_code(params, rng=None):
    """Worst |DNL| of codes 1 to 14 on the slow ramp, in LSB."""
    return measure.dnl(ramp_record(params, rng=rng))


def dnl_abs_max_lsb(params, rng=None):
    return finite(float(np.max(dnl_by_code(params, rng))), "DNL")


# Find the static transitions

def transitions(params):
    """The fifteen static transitions in volts of input, with memory and noise off.

    Each input is decided on its own after a settled track and the pedestal. A transition k lies where
    a valid code of k or more starts, so an input where no row rises counts as below it. Each is
    bracketed on a scan of the grid (the crossing nearest the ideal one where the codes fold back)
    and bisected to below a microvolt. A transition that never happens inside the sweep is placed at
    the sweep's end on its side, so its error reads at least the distance to that end.
    """
    scan = np.arange(params.grid_v[0], params.grid_v[-1] + SCAN_STEP_V / 2, SCAN_STEP_V)
    code, valid = converter.static_codes(params, scan)
    ideal = measure.ideal_transitions()
    low, high = np.empty(CODES - 1), np.empty(CODES - 1)
    for k in range(1, CODES):
        above = valid & (code >= k)
        starts = np.nonzero(~above[:-1] & above[1:])[0]
        if starts.size == 0:
            end = scan[0] if above[0] else scan[-1]
            print(f"model: transition {k} lies outside the static sweep, placed at {end:+.3f} V", file=sys.stderr)
            low[k - 1] = high[k - 1] = end
            continue
        start = starts[np.argmin(np.abs(scan[starts] - ideal[k - 1]))]
        low[k - 1], high[k - 1] = scan[start], scan[start + 1]
    outside = low == high

    levels = np.arange(1, CODES)
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        code, valid = converter.static_codes(params, middle)
        above = valid & (code >= levels)
        high = np.where(above | outside, np.where(outside, high, middle), high)
        low = np.where(above | outside, low, middle)
    return high


def transition_errors_lsb(params):
    """Signed distance of each static transition from ideal, in LSB."""
    return (transitions(params) - measure.ideal_transitions()) / LSB


def transition_error_max_lsb(params):
    return finite(float(np.max(np.abs(transition_errors_lsb(params)))), "transition error")


def transitions_ok(params, limit=TRANSITION_LIMIT_LSB):
    """1 where every static transition lies within limit LSB of ideal, else 0."""
    return int(transition_error_max_lsb(params) <= limit + 1e-9)


def static_dnl(transition_volts):
    """DNL of codes 1 to 14 from the fifteen transitions, in LSB."""
    return np.diff(np.asarray(transition_volts, float)) / LSB - 1


# Check figures

def finite(value, name):
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite ({value})")
    return value
