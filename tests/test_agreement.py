"""Model agreement measurement tests"""

import numpy as np
import pytest

from harflash import measure
from harflash.measure import LSB, MeasureError, Record
from harflash.stimulus import AGREEMENT_OFFSETS, agreement_points

# model transitions a little off the ideal ones, as a model of a mismatch sample gives them
MODEL = measure.ideal_transitions() + np.linspace(-3e-3, 4e-3, 15)
FINE = (0.15, -0.15, 0.05, -0.05)


def transistors(shift=None, invalid=(), offsets=AGREEMENT_OFFSETS):
    """Conversions at the agreement points by a quantizer whose transitions sit at MODEL + shift (LSB)."""
    thresholds = MODEL.copy()
    for k, lsb in (shift or {}).items():
        thresholds[k - 1] += lsb * LSB
    vin = agreement_points(MODEL, offsets)
    code = np.array([np.sum(v >= thresholds) for v in vin])
    valid = np.ones(vin.size, bool)
    valid[list(invalid)] = False
    return Record(vin, code, valid)


def gaps(record, offsets=AGREEMENT_OFFSETS):
    return measure.agreement_gaps(record, MODEL, offsets)


def test_points_alternate_about_each_transition():
    points = agreement_points(MODEL)
    assert points.size == 15 * len(AGREEMENT_OFFSETS)
    assert np.allclose((points[:2] - MODEL[0]) / LSB, [0.15, -0.15])
    fine = agreement_points(MODEL, FINE)
    assert np.allclose((fine[-4:] - MODEL[-1]) / LSB, [0.15, -0.15, 0.05, -0.05])


def test_points_refuse_a_garbled_model():
    with pytest.raises(ValueError):
        agreement_points(MODEL[:14])
    with pytest.raises(ValueError):
        agreement_points(np.where(np.arange(15) == 3, np.nan, MODEL))
    with pytest.raises(ValueError):
        agreement_points(MODEL[::-1])


def test_equal_transitions_read_the_closest_bound():
    assert np.allclose(gaps(transistors()), 0.15)
    assert np.allclose(gaps(transistors(offsets=FINE), FINE), 0.05)


@pytest.mark.parametrize("shift", [0.1, -0.1])
def test_gap_between_the_points(shift):
    found = gaps(transistors({6: shift}, offsets=FINE), FINE)
    assert found[5] == pytest.approx(0.15)
    assert np.allclose(np.delete(found, 5), 0.05)


@pytest.mark.parametrize("offsets", [AGREEMENT_OFFSETS, FINE])
@pytest.mark.parametrize("shift", [0.2, -0.2, 0.6, -0.6])
def test_gap_outside_the_points_is_a_miss(shift, offsets):
    found = gaps(transistors({9: shift}, offsets=offsets), offsets)
    assert found[8] >= 0.5
    assert found.max() > 0.15


@pytest.mark.parametrize("first, second", [(0.1, 0.3), (0.3, 0.1)])
def test_worst_gap_in_both_orders(first, second):
    found = gaps(transistors({2: first, 12: second}))
    assert found.max() >= 0.5
    assert found[11 if second > first else 1] >= 0.5
    assert found[1 if second > first else 11] == pytest.approx(0.15)


def test_invalid_conversion_is_a_miss():
    found = gaps(transistors(invalid=[2 * 6]))
    assert found[6] >= 0.5


def test_invalid_conversion_at_a_near_point_leaves_the_far_bound():
    found = gaps(transistors(invalid=[4 * 6 + 2], offsets=FINE), FINE)
    assert found[6] == pytest.approx(0.15)


def test_refuses_a_truncated_record():
    record = transistors()
    with pytest.raises(MeasureError):
        measure.agreement_gaps(Record(record.vin[:-2], record.code[:-2], record.valid[:-2]), MODEL, AGREEMENT_OFFSETS)


def test_refuses_points_of_another_model():
    with pytest.raises(MeasureError):
        measure.agreement_gaps(transistors(), MODEL + 0.1 * LSB, AGREEMENT_OFFSETS)


def test_refuses_offsets_without_both_signs():
    with pytest.raises(MeasureError):
        measure.agreement_gaps(transistors(), MODEL, (0.15, 0.05))
