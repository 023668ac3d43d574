"""Error model tests"""

import json
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from harflash import measure
from harflash.measure import LSB
from model import converter, figures, params, transition_yield
from model.converter import ModelError
from model.params import ParamsError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
IDEAL = params.ideal()


def centre(code):
    return (code - 7.5) * LSB


def codes_of(parameters, inputs):
    return converter.convert(parameters, np.asarray(inputs, float)).code


def shifts_lsb(parameters):
    return figures.transition_errors_lsb(parameters)


# Check the ideal converter

def test_ideal_file_is_the_ideal_set():
    print("model: ideal parameter file against params.ideal()")
    loaded = params.load(CASES / "model_ideal.json")
    for name in params.KEYS:
        assert np.array_equal(getattr(loaded, name), getattr(IDEAL, name)), name


def test_ideal_sine_reads_the_four_bit_sndr():
    print("model: ideal converter, -0.5 dBFS sine at 100 MHz")
    assert figures.sndr_db(IDEAL) == pytest.approx(25.89, abs=0.05)


def test_ideal_transitions_and_ramp():
    print("model: ideal transitions and slow ramp")
    assert np.allclose(figures.transitions(IDEAL), measure.ideal_transitions(), atol=1e-7)
    assert figures.transitions_ok(IDEAL) == 1
    # The ramp moves 1/64 LSB a conversion, which the bracket edges read as DNL.
    assert figures.dnl_abs_max_lsb(IDEAL) == pytest.approx(1 / 64, abs=1e-6)
    record = figures.ramp_record(IDEAL)
    assert measure.missing_codes(record) == 0
    assert np.all(record.valid)


# Check static errors

@pytest.mark.parametrize("sign", [1, -1])
def test_latch_offset_moves_its_transition(sign):
    print(f"model: latch 5 offset {sign * 80:+d} mV")
    # d falls by the offset and rises by 2 x 0.2 V a LSB, so 80 mV moves transition 5 by 0.2 LSB.
    shifted = IDEAL.replace(latch_offset_v=[0.0] * 4 + [sign * 0.08] + [0.0] * 10)
    expected = np.zeros(15)
    expected[4] = sign * 0.2
    assert np.allclose(shifts_lsb(shifted), expected, atol=1e-6)
    dnl = figures.static_dnl(figures.transitions(shifted))
    assert dnl[3] == pytest.approx(sign * 0.2, abs=1e-6)
    assert dnl[4] == pytest.approx(-sign * 0.2, abs=1e-6)
    ramp = figures.dnl_by_code(shifted)
    assert ramp[3] == pytest.approx(0.2, abs=2 / 64)
    assert ramp[4] == pytest.approx(0.2, abs=2 / 64)
    assert np.delete(ramp, [3, 4]).max() <= 1 / 64 + 1e-9


@pytest.mark.parametrize("sign", [1, -1])
def test_raised_copy_curve_widens_its_code(sign):
    print(f"model: copy of slice 5 raised by {sign * 40:+d} mV")
    copy = IDEAL.copy_v.copy()
    copy[5] += sign * 0.04
    raised = IDEAL.replace(copy_v=copy.tolist())
    expected = np.zeros(15)
    expected[4], expected[5] = -sign * 0.1, sign * 0.1
    assert np.allclose(shifts_lsb(raised), expected, atol=1e-6)
    dnl = figures.static_dnl(figures.transitions(raised))
    assert dnl[3:6] == pytest.approx([-sign * 0.1, sign * 0.2, -sign * 0.1], abs=1e-6)


@pytest.mark.parametrize("offset", [0.006, -0.004])
def test_constant_pedestal_shifts_every_transition(offset):
    print(f"model: constant pedestal {offset * 1e3:+.0f} mV")
    shifted = IDEAL.replace(pedestal_v=[offset, offset])
    assert np.allclose(figures.transitions(shifted) - measure.ideal_transitions(), -offset, atol=1e-7)


def test_worst_transition_in_both_orders():
    print("model: worst transition error, larger one first and last")
    for offsets in ([0.1, -0.06], [-0.06, 0.1]):
        latch = np.zeros(15)
        latch[[2, 11]] = offsets
        shifted = IDEAL.replace(latch_offset_v=latch.tolist())
        assert figures.transition_error_max_lsb(shifted) == pytest.approx(0.25, abs=1e-6)
        assert figures.transitions_ok(shifted) == 1
    shifted = IDEAL.replace(pedestal_v=[0.016, 0.016])
    assert figures.transition_error_max_lsb(shifted) == pytest.approx(0.4, abs=1e-6)
    assert figures.transitions_ok(shifted) == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_flag_window_bounds_a_latch_offset(sign):
    print(f"model: latch 8 offset {sign * 160:+d} mV")
    # The losing slice stops flagging 0.25 LSB past the transition, and the flagged slice wins there.
    shifted = IDEAL.replace(latch_offset_v=[0.0] * 7 + [sign * 0.16] + [0.0] * 7)
    assert shifts_lsb(shifted)[7] == pytest.approx(sign * 0.25, abs=1e-6)


# Check dynamic errors

def test_track_pole_attenuates_and_delays_a_sine():
    print("model: sine through a 0.3 ns track pole")
    tau, amplitude, frequency = 0.3e-9, 0.3, 100e6
    slow = IDEAL.replace(track_tau_s=tau, track_time_s=3.5e-9, aperture_delay_s=0.1e-9)
    omega = 2 * np.pi * frequency
    _, held, _ = converter.front_end(slow, lambda time: amplitude * np.sin(omega * time), 40)
    _, instants = converter.sampling_instants(slow, 40)
    gain = 1 / math.sqrt(1 + (omega * tau) ** 2)
    expected = amplitude * gain * np.sin(omega * instants - math.atan(omega * tau))
    assert np.abs(held - expected)[5:].max() < 5e-5
    assert np.abs(held - amplitude * np.sin(omega * instants))[5:].max() > 0.02


def test_aperture_delay_samples_later():
    print("model: aperture delay +0.5 ns on a ramp")
    delayed = IDEAL.replace(aperture_delay_s=0.5e-9)
    at_edges, held, _ = converter.front_end(delayed, lambda time: 1e7 * time, 6)
    edges, _ = converter.sampling_instants(delayed, 6)
    assert np.allclose(at_edges, 1e7 * edges, atol=1e-12)
    assert np.allclose(held - at_edges, 5e-3, atol=1e-6)


def test_pedestal_joins_the_held_value_and_the_next_track():
    print("model: 5 mV pedestal with a fast and a slow track")
    fast = IDEAL.replace(pedestal_v=[0.005, 0.005])
    _, held, _ = converter.front_end(fast, np.full(4, 0.1), 4)
    assert np.allclose(held, 0.105, atol=1e-12)
    # The track starts from the held value with its pedestal, so it settles at v + p / (1 - g).
    slow = fast.replace(track_tau_s=1e-9)
    _, held, _ = converter.front_end(slow, np.full(40, 0.1), 40)
    assert held[-1] == pytest.approx(0.1 + 0.005 / (1 - math.exp(-2)), abs=1e-9)


def step_disturbance(**fractions):
    samples = np.array([0.0, 0.1, -0.15, 0.2, 0.2, -0.3, 0.05])
    parameters = IDEAL.replace(**fractions)
    _, held, effective = converter.front_end(parameters, samples, samples.size)
    step = held - np.concatenate([[0.0], held[:-1]])
    assert np.allclose(held[converter.WARMUP:], samples, atol=1e-12)
    return effective - held, step


@pytest.mark.parametrize("name, fraction, gain", [
    ("droop_fraction", 0.1, 0.1),
    ("tap_kick_fraction", 0.07, -0.07),
    ("memory_fraction", 0.05, -0.05),
])
def test_step_disturbance_is_its_fraction_of_the_step(name, fraction, gain):
    print(f"model: {name} {fraction} on a step sequence")
    error, step = step_disturbance(**{name: fraction})
    assert np.allclose(error, gain * step, atol=1e-12)
    assert np.abs(step).max() == pytest.approx(0.5)


def test_step_disturbances_add():
    error, step = step_disturbance(droop_fraction=0.1, tap_kick_fraction=0.03, memory_fraction=0.02)
    assert np.allclose(error, 0.05 * step, atol=1e-12)


def test_memory_error_grows_with_frequency():
    print("model: memory 0.2 on sines at 10 and 100 MHz")
    remembering = IDEAL.replace(memory_fraction=0.2)
    slow, _ = figures.sine_record(remembering, 10e6)
    fast, _ = figures.sine_record(remembering, 100e6)
    low, high = measure.code_errors(slow).mean(), measure.code_errors(fast).mean()
    assert high > 1.0
    assert high > 4 * low
    ideal, _ = figures.sine_record(IDEAL, 100e6)
    assert measure.code_errors(ideal).mean() < 0.01


def test_noise_spreads_codes_about_a_transition():
    print("model: 10 mV noise, input 10 mV above transition 8")
    noisy = IDEAL.replace(noise_rms_v=0.01)
    record = converter.convert(noisy, np.full(4000, 0.01), rng=np.random.default_rng(7))
    # Keep the input one sigma above the transition, where 84.1% read code 8 or more.
    assert np.mean(record.code >= 8) == pytest.approx(0.841, abs=0.02)
    again = converter.convert(noisy, np.full(4000, 0.01), rng=np.random.default_rng(7))
    assert np.array_equal(record.code, again.code)
    assert np.array_equal(codes_of(IDEAL, np.full(100, 0.01)), np.full(100, 8))


# Check the decision and read-out

def test_unresolved_pairs_read_their_own_code():
    print("model: unresolved pairs")
    special = [(k + 7) % 16 for k in range(1, 16)]
    unresolved = IDEAL.replace(unresolved_band_v=1.0, unresolved_codes=special)
    transitions = measure.ideal_transitions()
    assert np.array_equal(codes_of(unresolved, transitions), special)
    assert np.array_equal(codes_of(unresolved, centre(np.arange(16))), np.arange(16))
    # Check that a resolved pair reads the winner's code
    assert np.array_equal(codes_of(IDEAL, transitions + 0.1 * LSB), np.arange(1, 16))
    assert np.array_equal(codes_of(IDEAL, transitions - 0.1 * LSB), np.arange(15))


def test_far_flag_ors_its_gray_word():
    print("model: slice 15 always flags")
    stuck = IDEAL.replace(flag_offset_v=[0.0] * 15 + [-1.0])
    # Gray 0010 | 1000 reads 12 and 0111 | 1000 reads 10, while latch 15 still lets slice 14 win.
    assert list(codes_of(stuck, centre(np.array([3, 5, 14, 15])))) == [12, 10, 14, 15]


def test_no_row_keeps_the_previous_code():
    print("model: slice 5 never flags")
    dead = IDEAL.replace(reference_v=[IDEAL.reference_v[0]] * 5 + [1.0] + [IDEAL.reference_v[0]] * 10)
    record = converter.convert(dead, centre(np.array([5, 3, 5, 9, 5])))
    assert list(record.code) == [0, 3, 3, 9, 9]
    assert list(record.valid) == [False, True, False, True, False]


def test_gray_words_decode():
    codes = np.arange(16)
    assert np.array_equal(converter.binary(converter.gray(codes)), codes)
    assert list(converter.gray(np.array([1, 2, 3, 8]))) == [1, 3, 2, 12]


def test_bad_input_fails():
    with pytest.raises(ModelError):
        converter.convert(IDEAL, np.array([0.0, math.nan]))
    with pytest.raises(ModelError):
        converter.convert(IDEAL, lambda time: np.zeros(3), 10)
    with pytest.raises(ModelError):
        converter.convert(IDEAL, np.zeros(4), 5)


# Check parameter files

@pytest.mark.parametrize("name, message", [
    ("model_missing_key.json", "missing key noise_rms_v"),
    ("model_short_reference.json", "reference_v holds 15"),
    ("model_nan.json", "not finite"),
    ("model_unsorted_grid.json", "ascending"),
    ("model_garbled.json", "not a JSON file"),
    ("model_absent.json", "no such parameter file"),
])
def test_bad_parameter_file_fails(name, message):
    print(f"model: loading {name}")
    with pytest.raises(ParamsError, match=message):
        params.load(CASES / name)


def test_bad_changes_fail():
    with pytest.raises(ParamsError, match="copy_v\\[2\\] holds"):
        IDEAL.replace(copy_v=[*IDEAL.copy_v[:2].tolist(), IDEAL.copy_v[2, 1:].tolist(), *IDEAL.copy_v[3:].tolist()])
    with pytest.raises(ParamsError, match="unknown key"):
        params.from_dict({**params.to_dict(IDEAL), "spare": 1})
    with pytest.raises(ParamsError, match="unresolved_codes"):
        IDEAL.replace(unresolved_codes=[16] * 15)
    with pytest.raises(ParamsError, match="seed"):
        IDEAL.replace(seed=1.5)


# Check the transition yield

def spread_sets(sigma_lsb, shift_lsb=None):
    """Two samples whose transitions have mean ideal + shift and sample sigma sigma_lsb."""
    mean = measure.ideal_transitions() + (np.zeros(15) if shift_lsb is None else np.asarray(shift_lsb)) * LSB
    half = sigma_lsb / math.sqrt(2) * LSB
    return [mean + half, mean - half]


def test_yield_of_a_known_sigma():
    print("model: yield at sigma 0.1 LSB")
    shares = transition_yield.yield_from_transitions(spread_sets(0.1))
    assert shares[0.35] == pytest.approx(math.erf(3.5 / math.sqrt(2)) ** 15, abs=0.01)
    assert shares[0.25] == pytest.approx(math.erf(2.5 / math.sqrt(2)) ** 15, abs=0.03)
    wide = transition_yield.yield_from_transitions(spread_sets(0.2))
    assert wide[0.25] == pytest.approx(math.erf(1.25 / math.sqrt(2)) ** 15, abs=0.02)


def test_yield_of_shifted_transitions_in_both_orders():
    for shift in ([0.3 if k == 3 else -0.2 if k == 11 else 0.0 for k in range(15)],
                  [-0.2 if k == 3 else 0.3 if k == 11 else 0.0 for k in range(15)]):
        shares = transition_yield.yield_from_transitions(spread_sets(1e-4, shift))
        assert shares == {0.35: 1.0, 0.25: 0.0}
    shares = transition_yield.yield_from_transitions(spread_sets(1e-4, [0.0] * 14 + [-0.4]))
    assert shares == {0.35: 0.0, 0.25: 0.0}


def test_yield_needs_two_finite_samples():
    with pytest.raises(ModelError):
        transition_yield.yield_from_transitions(spread_sets(0.1)[:1])
    with pytest.raises(ModelError):
        transition_yield.yield_from_transitions([measure.ideal_transitions(), np.full(15, math.nan)])


def test_yield_of_parameter_sets():
    shifted = IDEAL.replace(latch_offset_v=[0.0] * 4 + [0.08] + [0.0] * 10)
    # Transition 5 lies at 0 and 0.2 LSB, so its mean is 0.1 and its sigma 0.1414 LSB.
    shares = transition_yield.transition_yield([IDEAL, shifted])
    sigma = 0.1 * math.sqrt(2)
    for limit, tolerance in ((0.35, 0.015), (0.25, 0.03)):
        inside = 0.5 * (math.erf((limit - 0.1) / sigma / math.sqrt(2)) + math.erf((limit + 0.1) / sigma / math.sqrt(2)))
        assert shares[limit] == pytest.approx(inside, abs=tolerance)


# Check the command line

def run_model(*arguments):
    return subprocess.run([sys.executable, "-m", "model", *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)


def figures_of(output):
    return {key.strip(): float(value) for key, value in (line.split("=") for line in output.strip().splitlines())}


def test_command_line_figures_of_the_ideal_file():
    print("model: python3 -m model figures on the ideal file")
    result = run_model("figures", CASES / "model_ideal.json")
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert list(values) == ["sndr_db", "dnl_abs_max_lsb", "transitions_ok", "transition_error_max_lsb", "noise_rms_lsb_estimate"]
    assert values["sndr_db"] == pytest.approx(25.89, abs=0.05)
    assert values["transitions_ok"] == 1
    assert values["transition_error_max_lsb"] < 1e-3


def test_command_line_fails_on_a_garbled_file():
    result = run_model("figures", CASES / "model_garbled.json")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not a JSON file" in result.stderr


def test_command_line_transitions():
    result = run_model("transitions", CASES / "model_ideal.json")
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert list(values) == [f"transition_{k}" for k in range(1, 16)]
    assert np.allclose(list(values.values()), measure.ideal_transitions(), atol=1e-6)


def test_command_line_sweep(tmp_path):
    print("model: python3 -m model sweep on the ideal file twice")
    result = run_model("sweep", CASES / "model_ideal.json", CASES / "model_ideal.json", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "yield_035 = 1.000" in result.stdout
    results = json.loads((tmp_path / "model_results.json").read_text())
    assert results["samples"] == 2
    assert results["yield_035"] == results["yield_025"] == 1.0
    sweep = results["sndr_vs_frequency"]
    assert len(sweep["frequency_hz"]) == len(sweep["worst_db"]) == 7
    assert [sample["seed"] for sample in sweep["samples"]] == [0, 0]
    assert sweep["samples"][1]["sndr_db"] == sweep["worst_db"]
    assert sweep["worst_db"][5] == pytest.approx(25.89, abs=0.05)
    spectrum = results["spectrum_100mhz"]
    assert max(spectrum["dbfs"]) == pytest.approx(-0.5, abs=0.1)
    assert spectrum["frequency_hz"][int(np.argmax(spectrum["dbfs"]))] == pytest.approx(100e6, rel=1e-3)
    assert len(results["transfer"]["vin_v"]) == len(results["transfer"]["code"])
    assert len(results["dnl_by_code"]["dnl_lsb"]) == 14


def test_transition_that_never_happens_lies_at_the_sweep_end():
    base = params.ideal()
    reference = np.array(base.reference_v, float)
    reference[15] = 10.0
    dead = base.replace(reference_v=reference)
    found = figures.transitions(dead)
    assert np.all(np.isfinite(found))
    assert found[14] == pytest.approx(base.grid_v[-1], abs=1e-3)
    assert np.allclose(found[:14], measure.ideal_transitions()[:14], atol=1e-6)
    assert figures.transitions_ok(dead) == 0
