"""Bench stimuli"""

import numpy as np

from .measure import CODES, LSB, ideal_transitions

PERIOD = 4e-9
FIRST_EDGE = 2e-9
WARMUP = 2
COMMON_MODE = 0.8
SINE_HZ = 31e6
# four periods of the sine, each code met on both slopes; CI has no CPU time for more
SINE_CONVERSIONS = 32

# Ramp points around each transition, in LSB. Points sit exactly on +-0.25 and +-0.35 LSB, so a
# transition that misses either limit can't hide between two points.
RAMP_OFFSETS = (-0.5, -0.35, -0.25, -0.125, 0.0, 0.125, 0.25, 0.35)


# Transitions bench offsets in LSB, in the order they are converted. Each point follows one on the
# other side of its transition, so every transition is approached from above and from below.
TRANSITION_OFFSETS = (0.35, -0.35, 0.25, -0.25)


# Offsets in LSB about each of the model's transitions, in the order they are converted. Points at
# +-0.05 LSB would only refine a figure that its row judges at 0.15 LSB, and CI has no CPU time for them.
AGREEMENT_OFFSETS = (0.15, -0.15)


def ramp_points():
    """Differential inputs of the ramp bench, ascending, from half an LSB below transition 1 to half an LSB above transition 15."""
    points = [centre + offset * LSB for centre in ideal_transitions() for offset in RAMP_OFFSETS]
    return np.array([*points, ideal_transitions()[-1] + 0.5 * LSB])


def transition_points():
    """Each ideal transition at +0.35, -0.35, +0.25 and -0.25 LSB, transition 1 first."""
    return np.array([centre + offset * LSB for centre in ideal_transitions() for offset in TRANSITION_OFFSETS])


def agreement_points(transitions, offsets=AGREEMENT_OFFSETS):
    """Each of the model's fifteen transitions (volts) at each agreement offset, transition 1 first."""
    transitions = np.asarray(transitions, float)
    if transitions.shape != (CODES - 1,) or not np.all(np.isfinite(transitions)) or np.any(np.diff(transitions) <= 0):
        raise ValueError("the model must give fifteen finite, rising transitions")
    return np.array([centre + offset * LSB for centre in transitions for offset in offsets])


def code_points(swing=False, repeat=1):
    """Both overranges and the code centres, each held for repeat conversions.

    In ascending order each step is one LSB. With swing the centres alternate between the ends of
    the range, so every conversion follows a step of nearly full scale.
    """
    centres = (np.arange(CODES) - CODES / 2 + 0.5) * LSB
    if swing:
        order = [index for pair in zip(range(CODES // 2), range(CODES - 1, CODES // 2 - 1, -1)) for index in pair]
        points = np.concatenate([centres[order], [-0.4, 0.4]])
    else:
        points = np.concatenate([[-0.4], centres, [0.4]])
    return np.repeat(points, repeat)


def edge(n):
    """Sampling edge n at the clock source; the edges of the warm-up conversions come first."""
    return FIRST_EDGE + n * PERIOD


def staircase(points, settle=1e-9):
    """PWL (time, differential volts) that holds each point from 2.5 ns before its edge to 0.5 ns after.

    The input moves in the hold phase, 0.5 to 0.5 + settle ns after an edge, so the track phase sees
    a settled level. The warm-up conversions hold the first point.
    """
    points = np.concatenate([[points[0]] * WARMUP, points])
    times, values = [0.0], [points[0]]
    for n in range(1, points.size):
        times += [edge(n - 1) + 0.5e-9, edge(n - 1) + 0.5e-9 + settle]
        values += [points[n - 1], points[n]]
    times.append(edge(points.size - 1) + PERIOD)
    values.append(points[-1])
    return np.array(times), np.array(values)


def judged_from():
    """Time after which sampling edges are judged: half a period before the first non-warm-up edge."""
    return edge(WARMUP) - PERIOD / 2


def pair_points(threshold=9, overdrive=2.5e-3):
    """Inputs 2.5 mV either side of a threshold, each after a full-scale sample on the far side."""
    level = (threshold - CODES / 2) * LSB
    return np.array([-0.3, level + overdrive, 0.3, level - overdrive] * 2)
