"""Transition yield over mismatch samples"""

import numpy as np

from harflash.measure import CODES, LSB, ideal_transitions

from . import figures
from .converter import ModelError

DRAWS = 1000
SEED = 1
LIMITS_LSB = (0.35, 0.25)


def transition_statistics(transition_sets):
    """Mean and sigma (n - 1 in the denominator) of each transition across samples, in volts."""
    table = np.asarray(transition_sets, float)
    if table.ndim != 2 or table.shape[1] != CODES - 1:
        raise ModelError(f"each sample must give {CODES - 1} transitions")
    if table.shape[0] < 2:
        raise ModelError("transition statistics need two samples or more")
    if not np.all(np.isfinite(table)):
        raise ModelError("a sample's transitions are not finite")
    return table.mean(axis=0), table.std(axis=0, ddof=1)


def draw_transitions(mean, sigma, draws=DRAWS, seed=SEED):
    """Draws of the fifteen transitions, each normal with its own mean and sigma and independent of the others."""
    rng = np.random.default_rng(seed)
    return mean[None, :] + sigma[None, :] * rng.standard_normal((draws, mean.size))


def share_within(drawn, limit_lsb):
    """Share of draws with every transition within limit_lsb of ideal."""
    errors = np.abs(drawn - ideal_transitions()[None, :]) / LSB
    return float(np.mean(np.all(errors <= limit_lsb, axis=1)))


def yield_from_transitions(transition_sets, draws=DRAWS, seed=SEED):
    """Yield at each limit from the samples' transitions: {limit: share of draws}."""
    mean, sigma = transition_statistics(transition_sets)
    drawn = draw_transitions(mean, sigma, draws, seed)
    return {limit: share_within(drawn, limit) for limit in LIMITS_LSB}


def transition_yield(param_sets, draws=DRAWS, seed=SEED):
    """Yield at each limit from the static transitions of several samples' parameter sets."""
    return yield_from_transitions([figures.transitions(params) for params in param_sets], draws, seed)
