"""Converter measurement tests"""

import numpy as np
import pytest

from harflash import measure
from harflash.measure import LSB, MeasureError, Record
from harflash.stimulus import ramp_points, transition_points


def quantized(vin, shift=None):
    """Ideal codes of vin, with transitions moved by shift = {k: LSB}."""
    thresholds = measure.ideal_transitions().copy()
    for k, lsb in (shift or {}).items():
        thresholds[k - 1] += lsb * LSB
    code = np.array([np.sum(v >= thresholds - 1e-12) for v in vin])
    return Record(vin, code, np.ones(vin.size, bool))


def ramp_record(shift=None):
    return quantized(ramp_points(), shift)


# Ideal record

def test_ideal_ramp_reads_the_point_spacing():
    record = ramp_record()
    assert measure.missing_codes(record) == 0
    assert np.allclose(measure.transition_errors(record), 0.125)
    assert np.allclose(measure.dnl(record), 0.125)
    assert measure.transitions_within(record, 0.35) == 1
    assert measure.transitions_within(record, 0.25) == 1


def test_transition_on_the_limit_passes_and_just_past_it_fails():
    assert measure.transitions_within(ramp_record({5: 0.34}), 0.35) == 1
    assert measure.transitions_within(ramp_record({5: 0.36}), 0.35) == 0
    assert measure.transitions_within(ramp_record({5: -0.36}), 0.35) == 0
    assert measure.transitions_within(ramp_record({5: 0.24}), 0.25) == 1
    assert measure.transitions_within(ramp_record({5: 0.26}), 0.25) == 0


def test_dnl_of_a_wide_code():
    # code 7 half an LSB wide too many, read over the worst bracket edges
    errors = measure.dnl(ramp_record({8: 0.5}))
    assert errors[6] == pytest.approx(0.625)
    assert errors[7] == pytest.approx(0.625)
    assert errors[0] == pytest.approx(0.125)
    assert errors.max() < 0.7


@pytest.mark.parametrize("first, second", [(0.3, -0.2), (-0.2, 0.3)])
def test_worst_transition_in_both_orders(first, second):
    errors = measure.transition_errors(ramp_record({4: first, 11: second}))
    assert errors.max() == pytest.approx(0.35)
    assert errors[3 if first > second else 10] == pytest.approx(0.35)


@pytest.mark.parametrize("first, second", [(0.45, -0.2), (-0.2, 0.45)])
def test_worst_dnl_in_both_orders(first, second):
    assert measure.dnl(ramp_record({4: first, 11: second})).max() == pytest.approx(0.625)


def test_missing_code_and_dead_zone():
    record = ramp_record({8: 1.0})
    assert measure.missing_codes(record) == 1
    assert measure.dnl(record).max() >= 1.0
    # a dead zone around threshold 8 holds the previous code but is not valid
    record = ramp_record()
    dead = np.abs(record.vin) < 0.2 * LSB
    record.valid[dead] = False
    assert measure.transitions_within(record, 0.35) == 0
    assert measure.transition_errors(record)[7] == pytest.approx(0.25)


def test_folded_codes_widen_the_bracket():
    record = ramp_record()
    index = np.searchsorted(record.vin, 0.0) + 2
    record.code[index] = 7
    assert measure.transition_errors(record)[7] == pytest.approx(0.25)


# Transitions bench

def transitions_record(shift=None, order=None):
    """Ideal codes on the transitions bench points, with transitions moved by shift = {k: LSB}."""
    vin = transition_points()
    return quantized(vin if order is None else vin[order], shift)


def test_ideal_transitions_pass_both_limits():
    figures = measure.transitions_figures(transitions_record())
    assert figures == {"transitions_ok": 1, "transitions_tight_ok": 1, "transition_error_bound_lsb": 0.25, "invalid_conversions": 0}


@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_transition_between_the_limits(shift):
    figures = measure.transitions_figures(transitions_record({6: shift}))
    assert (figures["transitions_ok"], figures["transitions_tight_ok"]) == (1, 0)
    assert figures["transition_error_bound_lsb"] == 0.35


@pytest.mark.parametrize("shift", [0.4, -0.4])
def test_transition_failing_on_one_side_only(shift):
    # moved up, only its +0.35 LSB point reads low; moved down, only its -0.35 LSB point reads high
    record = transitions_record({9: shift})
    sides = measure.transition_sides(record)
    assert not sides[(9, 0.35)] and not sides[(9, 0.25)]
    assert sides[(8, 0.35)] and sides[(10, 0.35)]
    figures = measure.transitions_figures(record)
    assert (figures["transitions_ok"], figures["transitions_tight_ok"]) == (0, 0)
    assert figures["transition_error_bound_lsb"] >= 0.5


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3), (-0.3, 0.45), (0.45, -0.3)])
def test_worst_transition_bound_in_both_orders(first, second):
    figures = measure.transitions_figures(transitions_record({3: first, 12: second}))
    worst = max(abs(first), abs(second))
    assert figures["transitions_ok"] == int(worst < 0.35)
    assert figures["transition_error_bound_lsb"] == (0.35 if worst < 0.35 else pytest.approx(0.65))


def test_bench_order_does_not_matter():
    order = np.random.default_rng(3).permutation(transition_points().size)
    figures = measure.transitions_figures(transitions_record({5: 0.3}, order))
    assert (figures["transitions_ok"], figures["transitions_tight_ok"]) == (1, 0)


def test_invalid_conversion_fails_the_sample():
    record = transitions_record()
    record.valid[17] = False
    figures = measure.transitions_figures(record)
    assert figures["transitions_ok"] == 0
    assert figures["invalid_conversions"] == 1


def test_transitions_refuse_a_truncated_record():
    record = transitions_record()
    with pytest.raises(MeasureError):
        measure.transitions_figures(Record(record.vin[:-1], record.code[:-1], record.valid[:-1]))


def test_transitions_refuse_a_point_off_the_grid():
    record = transitions_record()
    record.vin[4] += 0.1 * LSB
    with pytest.raises(MeasureError):
        measure.transitions_figures(record)


def test_transition_points_alternate_sides():
    vin = transition_points()
    side = np.sign(vin / LSB + 8 - np.rint(vin / LSB + 8))
    assert vin.size == 60
    assert np.all(side[1:] != side[:-1])


# Aperture lag

def lagged_sine(lag, valid=None):
    """Codes of a 31 MHz full-scale sine quantized lag seconds before each edge."""
    time = np.arange(0, 200e-9, 10e-12)
    amplitude = measure.FULL_SCALE / 2 * 0.98
    vin = amplitude * np.sin(2 * np.pi * 31e6 * time + 0.3)
    edges = 10e-9 + 4e-9 * np.arange(40)
    code = measure.ideal_code(np.interp(edges - lag, time, vin))
    record = Record(np.interp(edges, time, vin), code, np.ones(40, bool) if valid is None else valid)
    return time, vin, edges, record


@pytest.mark.parametrize("lag", [0.7e-9, -0.4e-9, 0.0])
def test_aperture_lag_of_a_known_shift(lag):
    assert measure.aperture_lag(*lagged_sine(lag)) == pytest.approx(lag, abs=0.1e-9)


def test_aperture_lag_leaves_out_invalid_conversions():
    valid = np.ones(40, bool)
    valid[::3] = False
    time, vin, edges, record = lagged_sine(0.7e-9, valid)
    record.code[~valid] = 0
    assert measure.aperture_lag(time, vin, edges, record) == pytest.approx(0.7e-9, abs=0.1e-9)


def test_aperture_lag_refuses_a_short_or_mismatched_record():
    time, vin, edges, record = lagged_sine(0.5e-9)
    with pytest.raises(MeasureError):
        measure.aperture_lag(time, vin, edges[:-1], record)
    with pytest.raises(MeasureError):
        measure.aperture_lag(time[:1000], vin[:1000], edges, record)


# Code error

@pytest.mark.parametrize("offset", [2, -2])
def test_code_error_sign(offset):
    vin = np.array([-0.3, -0.1, 0.02, 0.3])
    code = measure.ideal_code(vin)
    code[1] += offset
    errors = measure.code_errors(Record(vin, code, np.ones(4, bool)))
    assert errors.max() == 2
    assert errors[1] == 2


def test_invalid_conversion_is_the_largest_error():
    vin = np.array([-0.3, 0.02])
    record = Record(vin, measure.ideal_code(vin), np.array([True, False]))
    assert list(measure.code_errors(record)) == [0, 15]


# SNDR

def dithered_quantizer(amplitude, samples=1 << 16, cycles=26211, seed=1):
    rng = np.random.default_rng(seed)
    x = amplitude * np.sin(2 * np.pi * cycles / samples * np.arange(samples) + 0.3)
    dither = (rng.random(samples) - 0.5) * LSB
    return measure.levels(measure.ideal_code(x + dither)) - dither


def test_sndr_of_a_uniform_quantization_error():
    # Subtractive dither makes the error uniform, so 6.02 N + 1.76 dB less 0.5 dB holds.
    amplitude = measure.FULL_SCALE / 2 * 10 ** (-0.5 / 20)
    assert measure.sndr_db(dithered_quantizer(amplitude), 26211) == pytest.approx(25.34, abs=0.05)


def test_sndr_falls_6_db_at_half_amplitude():
    amplitude = measure.FULL_SCALE / 2 * 10 ** (-0.5 / 20)
    full = measure.sndr_db(dithered_quantizer(amplitude), 26211)
    half = measure.sndr_db(dithered_quantizer(amplitude / 2), 26211)
    assert full - half == pytest.approx(6.02, abs=0.1)


def test_sndr_of_the_plain_quantizer():
    # Without dither a 4-bit error is not uniform: 25.89 dB at -0.5 dBFS, recorded here as computed.
    samples, cycles = 4096, 1637
    x = measure.FULL_SCALE / 2 * 10 ** (-0.5 / 20) * np.sin(2 * np.pi * cycles / samples * np.arange(samples) + 0.3)
    assert measure.sndr_db(measure.levels(measure.ideal_code(x)), cycles) == pytest.approx(25.89, abs=0.02)


@pytest.mark.parametrize("samples, cycles", [(8, 3), (4096, 1.5), (4096, 2048), (4096, 1024)])
def test_sndr_refuses_a_bad_record(samples, cycles):
    with pytest.raises(MeasureError):
        measure.sndr_db(np.sin(np.arange(samples)), cycles)


def test_sndr_refuses_a_truncated_record():
    record = list(np.sin(2 * np.pi * 101 / 1024 * np.arange(1024)))
    record[-1] = float("nan")
    with pytest.raises(MeasureError):
        measure.sndr_db(record, 101)


# Waveforms and read-out

def synthetic_waves(codes, valid, vdd=1.2, period=4e-9, step=10e-12):
    """CLK falls at n x period, OCK and DCLK rise 2.3 ns later, D follows DCLK by 50 ps."""
    time = np.arange(0, (len(codes) + 2) * period, step)
    phase = np.mod(time, period)
    clk = np.where(phase < period / 2, 0.0, vdd)
    ock = np.where((phase >= 2.3e-9) & (phase < 2.3e-9 + period / 2), vdd, 0.0)
    ock = np.where(phase < 0.3e-9, vdd, ock)
    ock[time < period / 2] = 0.0
    index = np.clip(np.floor((time - 2.35e-9) / period).astype(int), -1, len(codes) - 1)
    word = np.where(index >= 0, np.array(codes)[np.maximum(index, 0)], 0)
    waves = {"clk": clk, "ock": ock, "dclk": ock.copy()}
    sample = np.clip(np.floor((time + 1e-15) / period).astype(int), 0, len(codes) - 1)
    waves["valid"] = np.array(valid, float)[sample] * vdd
    vin = (np.array(codes, float) - 7.5) * LSB
    waves["vinp"] = 0.8 + vin[sample] / 2
    waves["vinn"] = 0.8 - vin[sample] / 2
    for bit in range(4):
        waves[f"d{bit}"] = ((word >> bit) & 1) * vdd
    return time, waves


def test_read_out_pairs_each_edge_with_its_code():
    codes = [3, 9, 15, 0, 7, 12]
    time, waves = synthetic_waves(codes, [1] * 6)
    record = measure.conversions(time, waves, 1.2, start=1e-9)
    assert list(record.code[:5]) == codes[1:6]
    assert np.all(record.valid[:5])
    assert record.latency == 2
    assert np.all(measure.code_errors(record)[:5] == 0)


def test_read_out_on_the_rising_edge_would_be_a_conversion_late():
    codes = [3, 9, 15, 0, 7, 12]
    time, waves = synthetic_waves(codes, [1] * 6)
    # reading at DCLK rising gives the word before the new one, so the codes shift by one
    waves["dclk"] = 1.2 - waves["dclk"]
    record = measure.conversions(time, waves, 1.2, start=1e-9)
    assert list(record.code[:4]) != codes[1:5]


def test_read_out_flags_an_empty_row():
    codes = [3, 9, 15, 0, 7, 12]
    time, waves = synthetic_waves(codes, [1, 1, 0, 1, 1, 1])
    record = measure.conversions(time, waves, 1.2, start=1e-9)
    assert list(record.valid[:5]) == [True, False, True, True, True]


def test_wrdata_reads_named_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    time, waves = measure.read_wrdata(path, ["v(b)", "v(a)"])
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(waves["v(b)"]) == [2, 4, 6]


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 1\n 1e-9\n 2e-9 5\n", " time v(a)\n 0 1\n 1e-9 x\n 2e-9 5\n",
                                  " time v(c)\n 0 1\n 1e-9 2\n 2e-9 5\n", " time v(a)\n 0 1\n 2e-9 2\n 1e-9 5\n"])
def test_wrdata_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(a)"])


def test_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(a)"])


def test_record_refuses_unequal_lengths():
    with pytest.raises(MeasureError):
        Record([0.0, 0.1], [8], [True, True])


# Decision time

def rows(rise_right=None, rise_wrong=None, vdd=1.2):
    time = np.arange(0, 2.5e-9, 5e-12)
    right = np.zeros_like(time) if rise_right is None else vdd / (1 + np.exp(-(time - rise_right) / 20e-12))
    wrong = np.zeros_like(time) if rise_wrong is None else vdd / (1 + np.exp(-(time - rise_wrong) / 20e-12))
    return time, right, wrong


def test_decision_time_of_the_right_row():
    time, right, wrong = rows(1.2e-9)
    assert measure.decision_time(time, right, [wrong], 0.1e-9, 2.1e-9, 0.6) == pytest.approx(1.1e-9, abs=2e-12)


@pytest.mark.parametrize("right, wrong", [(None, 1.2e-9), (1.2e-9, 1.4e-9), (1.4e-9, 1.2e-9), (None, None)])
def test_decision_time_of_a_wrong_or_missing_row_is_the_hold_end(right, wrong):
    time, right, wrong = rows(right, wrong)
    assert measure.decision_time(time, right, [wrong], 0.1e-9, 2.1e-9, 0.6) == pytest.approx(2.0e-9)


def test_first_rises_give_each_event_after_the_edge():
    time, cmp, flag = rows(0.9e-9, 1.3e-9)
    found = measure.first_rises(time, {"CMP": cmp, "flag": flag, "quiet": np.zeros_like(time)}, 0.1e-9, 2.1e-9, 0.6)
    assert found["CMP"] == pytest.approx(0.8e-9, abs=2e-12)
    assert found["flag"] == pytest.approx(1.2e-9, abs=2e-12)
    assert found["quiet"] is None


def test_first_rises_keep_each_signal_apart_in_either_order():
    time, early, late = rows(1.0e-9, 1.4e-9)
    for first, second in ((early, late), (late, early)):
        found = measure.first_rises(time, {"a": first, "b": second}, 0.0, 2.0e-9, 0.6)
        assert found["a"] == pytest.approx(1.0e-9 if first is early else 1.4e-9, abs=2e-12)
        assert found["b"] == pytest.approx(1.4e-9 if first is early else 1.0e-9, abs=2e-12)


def test_first_rises_ignore_a_rise_after_the_hold_phase():
    time, late, _ = rows(2.3e-9)
    assert measure.first_rises(time, {"late": late}, 0.1e-9, 2.1e-9, 0.6)["late"] is None


def test_first_rises_refuse_an_empty_hold_phase():
    time, cmp, _ = rows(0.9e-9)
    with pytest.raises(MeasureError):
        measure.first_rises(time, {"CMP": cmp}, 3e-9, 4e-9, 0.6)


def test_decision_time_refuses_rows_that_were_never_reset():
    time, right, wrong = rows(-1e-9)
    with pytest.raises(MeasureError):
        measure.decision_time(time, right, [wrong], 0.1e-9, 2.1e-9, 0.6)
