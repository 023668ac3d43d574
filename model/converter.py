"""Converter error model"""

import numpy as np

from harflash.measure import CODES, Record

from .params import LATCHES, SLICES

SUBSTEPS = 128
WARMUP = 2


class ModelError(ValueError):
    """The model can't convert the given input."""


# Track and hold the input

def sampling_instants(params, count, warmup=WARMUP):
    """Sampling edges n T for n = -warmup .. count - 1, and the instants t_n = n T + t_ap at which the hold starts."""
    edges = np.arange(-warmup, count) * params.period_s
    return edges, edges + params.aperture_delay_s


def track_inputs(params, source, count, warmup=WARMUP):
    """Input over each track phase, at SUBSTEPS + 1 even steps from t_n - t_track to t_n.

    A callable source is an input in volts against time in seconds. An array holds one input a
    conversion that stays constant through the track phase, and its first value also feeds the
    warm-up conversions.
    """
    edges, instants = sampling_instants(params, count, warmup)
    if callable(source):
        times = instants[:, None] + np.linspace(-params.track_time_s, 0.0, SUBSTEPS + 1)[None, :]
        values = np.asarray(source(times), float)
        at_edges = np.asarray(source(edges), float)
        if values.shape != times.shape or at_edges.shape != edges.shape:
            raise ModelError("the input function must return one value per time")
    else:
        samples = np.asarray(source, float)
        if samples.ndim != 1 or samples.size != count:
            raise ModelError(f"the input holds {samples.size} samples, not {count}")
        at_edges = np.concatenate([np.full(warmup, samples[0]), samples])
        values = np.repeat(at_edges[:, None], SUBSTEPS + 1, axis=1)
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(at_edges))):
        raise ModelError("the input is not finite")
    return at_edges, values


def track_response(params, values):
    """Track output at t_n from a zero start, and the share g = exp(-t_track / tau) of the start value left at t_n.

    The single pole tau dy/dt = v - y is solved exactly for an input that is linear between steps:
    y[i+1] = v[i+1] - tau s + e (y[i] - v[i] + tau s), with e = exp(-h / tau) and s the input's slope.
    """
    tau = params.track_tau_s
    step = params.track_time_s / SUBSTEPS
    decay = np.exp(-step / tau)
    output = np.zeros(values.shape[0])
    for index in range(SUBSTEPS):
        lag = tau * (values[:, index + 1] - values[:, index]) / step
        output = values[:, index + 1] - lag + decay * (output - values[:, index] + lag)
    return output, float(np.exp(-params.track_time_s / tau))


def pedestal(params, tracked):
    """Held minus tracked value after the switch opens, interpolated in the tracked value and held at the grid ends."""
    return np.interp(tracked, params.pedestal_grid_v, params.pedestal_v)


def track_and_hold(params, response, share, initial=0.0):
    """Tracked and held values of each conversion: y_n = a_n + g h_{n-1} and h_n = y_n + p(y_n)."""
    tracked = np.empty_like(response)
    held = np.empty_like(response)
    previous = initial
    for index, drive in enumerate(response):
        tracked[index] = drive + share * previous
        held[index] = tracked[index] + float(pedestal(params, tracked[index]))
        previous = held[index]
    return tracked, held


# Disturb the decision

def droop(params, step):
    """Change of the held value at the decision: +droop_fraction x (h_n - h_{n-1})."""
    return params.droop_fraction * step


def tap_kick(params, step):
    """Thresholds rise by tap_kick_fraction x (h_n - h_{n-1}), which acts as minus that on the input."""
    return -params.tap_kick_fraction * step


def memory(params, step):
    """Residual of the previous sample: memory_fraction x (h_{n-1} - h_n)."""
    return -params.memory_fraction * step


def noise(params, count, rng):
    """Input-referred noise, noise_rms_v x a standard normal draw a conversion."""
    return params.noise_rms_v * rng.standard_normal(count)


def effective_input(params, held, previous, rng=None):
    """Input that the slices decide on: v_n = h_n + droop + kick + memory + noise, with the step h_n - h_{n-1}."""
    held = np.asarray(held, float)
    step = held - np.asarray(previous, float)
    value = held + droop(params, step) + tap_kick(params, step) + memory(params, step)
    if rng is not None:
        value = value + noise(params, held.size, rng)
    return value


# Decide in the slices and latches

def copies(params, vin):
    """Copy load voltage of each slice at each input, (16, n), interpolated on the static sweep."""
    vin = np.atleast_1d(np.asarray(vin, float))
    return np.vstack([np.interp(vin, params.grid_v, curve) for curve in params.copy_v])


def flags(params, copy):
    """Slice c flags where copy_c - reference_c > flag_offset_c."""
    return copy - params.reference_v[:, None] > params.flag_offset_v[:, None]


def latches(params, copy, flag):
    """Winners of latch k between slices k - 1 and k: (upper wins, lower wins, unresolved), each (15, n).

    Where both flag, d = copy_k - copy_{k-1} - latch_offset_k decides: the upper slice wins above
    +band, the lower below -band, and both win in between. A flagged slice beats an unflagged one,
    and two unflagged slices both lose.
    """
    lower, upper = flag[:-1], flag[1:]
    both = lower & upper
    difference = copy[1:] - copy[:-1] - params.latch_offset_v[:, None]
    band = params.unresolved_band_v
    unresolved = both & (np.abs(difference) <= band)
    upper_wins = (both & (difference >= -band)) | (upper & ~lower)
    lower_wins = (both & (difference <= band)) | (lower & ~upper)
    return upper_wins, lower_wins, unresolved


def rows(flag, upper_wins, lower_wins):
    """Row c rises where slice c flags and wins both of its latches; the outer sides always win."""
    count = flag.shape[1]
    always = np.ones((1, count), bool)
    left = np.vstack([always, upper_wins])
    right = np.vstack([lower_wins, always])
    return flag & left & right


# Read out through the ROM and register

def gray(code):
    return np.asarray(code) ^ (np.asarray(code) >> 1)


def binary(word):
    """Binary code of a 4-bit Gray word."""
    word = np.asarray(word)
    return word ^ (word >> 1) ^ (word >> 2) ^ (word >> 3)


def rom_word(params, row, unresolved):
    """Gray word on the bit lines and whether any row rose.

    The word is the OR of the Gray words of the rows that rose. Where exactly rows k - 1 and k rose
    because latch k was unresolved, the transistors read unresolved_codes[k - 1] instead.
    """
    words = gray(np.arange(SLICES))[:, None]
    word = np.bitwise_or.reduce(np.where(row, words, 0), axis=0)
    pair = (row.sum(axis=0) == 2) & np.any(row[:-1] & row[1:] & unresolved, axis=0)
    latch = np.argmax(row[:-1] & row[1:], axis=0)
    word = np.where(pair, gray(params.unresolved_codes[latch]), word)
    return word, row.any(axis=0)


def register(word, valid, initial=0):
    """Output code: the binary of the word, or the previous code where no row rose."""
    code = binary(word)
    output = np.empty(code.size, int)
    previous = initial
    for index in range(code.size):
        if valid[index]:
            previous = int(code[index])
        output[index] = previous
    return output


def decide(params, vin):
    """Gray word, whether a row rose, and the rows for each effective input."""
    copy = copies(params, vin)
    flag = flags(params, copy)
    upper_wins, lower_wins, unresolved = latches(params, copy, flag)
    row = rows(flag, upper_wins, lower_wins)
    word, valid = rom_word(params, row, unresolved)
    return word, valid, row


def static_codes(params, vin):
    """Codes of settled inputs, each decided on its own (no step, no noise), and whether a row rose."""
    vin = np.atleast_1d(np.asarray(vin, float))
    word, valid, _ = decide(params, vin + pedestal(params, vin))
    return binary(word), valid


# Convert a whole record

def front_end(params, source, count, rng=None, warmup=WARMUP):
    """Input at each sampling edge, held value and effective input of each conversion, warm-up included."""
    at_edges, values = track_inputs(params, source, count, warmup)
    response, share = track_response(params, values)
    _, held = track_and_hold(params, response, share)
    previous = np.concatenate([[0.0], held[:-1]])
    return at_edges, held, effective_input(params, held, previous, rng)


def convert(params, source, count=None, rng=None, warmup=WARMUP):
    """Convert count conversions of source (a function of time or one sample a conversion) to a Record.

    The register starts at code 0 and the held value at 0 V, and the first warmup conversions are
    left out of the record. The noise comes from rng, by default seeded with the parameter set's seed.
    """
    if count is None:
        if callable(source):
            raise ModelError("a function input needs a conversion count")
        count = np.asarray(source).size
    if count < 1:
        raise ModelError("the record needs one conversion or more")
    if rng is None:
        rng = np.random.default_rng(params.seed)
    at_edges, _, effective = front_end(params, source, count, rng, warmup)
    word, valid, _ = decide(params, effective)
    code = register(word, valid)
    return Record(at_edges[warmup:], code[warmup:], valid[warmup:])
