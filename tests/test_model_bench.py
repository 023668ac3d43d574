"""Tests of the model's block bench measurements"""

import numpy as np
import pytest

from harflash import measure, model_bench, stimulus

VDD = 1.2
COLUMNS = model_bench.STEP_SAVES


def step_record(tmp_path, tau=0.3e-9, pedestal=0.01, droop=0.002, kick=0.001, memory=0.03, slope=2.0, delay=60e-12):
    """A front_step record of an ideal front end with known time constant, pedestal gain, droop, kick and memory."""
    points = np.concatenate([[model_bench.STEP_POINTS[0]] * stimulus.WARMUP, model_bench.STEP_POINTS])
    edges = stimulus.edge(np.arange(points.size))
    time = np.arange(0, edges[-1] + 1.5e-9, 5e-12)
    clk = np.full(time.size, VDD)
    trk = np.full(time.size, VDD)
    cmp = np.zeros(time.size)
    pin = np.full(time.size, points[0])
    held = np.full(time.size, points[0] * (1 + pedestal))
    signal = np.zeros(time.size)
    threshold = np.full(time.size, 0.04)
    for n, edge in enumerate(edges):
        clk[(time >= edge) & (time < edge + 2e-9)] = 0
        trk[(time >= edge + delay) & (time < edge + delay + 2e-9)] = 0
        cmp[(time >= edge + 0.9e-9) & (time < edge + 2.9e-9)] = VDD
        if n + 1 < points.size:
            pin[time >= edge + 0.5e-9] = points[n + 1]
    # track, hold with pedestal, droop and memory, conversion by conversion
    value = points[0]
    previous = points[0] * (1 + pedestal)
    for n, edge in enumerate(edges):
        start, stop = edge + delay - 2e-9, edge + delay
        track = (time >= start) & (time < stop)
        target = points[n]
        held[track] = target + (value - target) * np.exp(-(time[track] - start) / tau)
        value = target + (value - target) * np.exp(-2e-9 / tau)
        opened = value * (1 + pedestal)
        change = opened - previous
        hold = (time >= stop) & (time < stop + 2e-9)
        ramp = np.clip((time[hold] - stop) / 0.8e-9, 0, 1)
        held[hold] = opened + droop * change * ramp
        threshold[hold] = 0.04 + kick * change * ramp
        strobe_held = opened + droop * change
        effective = strobe_held - memory * change
        signal[hold] = slope * effective
        previous = opened
    # differential signals split into their columns
    table = {"v(clk)": clk, "v(trk)": trk, "v(cmp)": cmp, "v(vinp)": 0.8 + pin / 2, "v(vinn)": 0.8 - pin / 2,
             "v(holdp)": 0.8 + held / 2, "v(holdn)": 0.8 - held / 2, "v(tap7)": 0.78 - threshold / 2, "v(tap9)": 0.78 + threshold / 2,
             "v(xcmp7.xa)": 0.2 - signal / 2, "v(xcmp8.xa)": 0.2 + signal / 2}
    path = tmp_path / "front_step.txt"
    header = " ".join(["time", *COLUMNS])
    rows = np.column_stack([time, *(table[name] for name in COLUMNS)])
    np.savetxt(path, rows, header=header, comments="", fmt="%.9e")
    return path


def test_step_record_gives_its_known_parameters(tmp_path):
    found = model_bench.front_step_params(step_record(tmp_path), VDD)
    assert found["track_tau_s"] == pytest.approx(0.3e-9, rel=0.05)
    assert found["track_time_s"] == pytest.approx(2e-9, rel=0.01)
    assert found["aperture_delay_s"] == pytest.approx(60e-12, abs=5e-12)
    assert np.allclose(found["pedestal_v"], 0.01 * np.array(found["pedestal_grid_v"]) / 1.01, atol=2e-5)
    assert found["droop_fraction"] == pytest.approx(0.002, rel=0.1)
    assert found["tap_kick_fraction"] == pytest.approx(0.001, abs=2e-4)
    assert found["memory_fraction"] == pytest.approx(0.03, abs=1e-3)


@pytest.mark.parametrize("memory, droop", [(0.05, -0.004), (-0.02, 0.006)])
def test_step_record_keeps_signs(tmp_path, memory, droop):
    found = model_bench.front_step_params(step_record(tmp_path, memory=memory, droop=droop, tau=0.2e-9), VDD)
    assert found["memory_fraction"] == pytest.approx(memory, abs=1e-3)
    assert found["droop_fraction"] == pytest.approx(droop, rel=0.1)
    assert found["track_tau_s"] == pytest.approx(0.2e-9, rel=0.05)


def test_step_record_refuses_a_cut_record(tmp_path):
    path = step_record(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]))
    with pytest.raises((model_bench.BenchError, measure.MeasureError)):
        model_bench.front_step_params(path, VDD)


def test_step_record_refuses_a_missing_column(tmp_path):
    path = step_record(tmp_path)
    path.write_text(path.read_text().replace("v(tap9)", "v(tapx)", 1))
    with pytest.raises(measure.MeasureError):
        model_bench.front_step_params(path, VDD)


def test_step_record_refuses_dead_slices(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.front_step_params(step_record(tmp_path, slope=0.0), VDD)


def dc_record(tmp_path, grid, sweep=None):
    names = [model_bench.load_node(c, "xa") for c in range(16)] + [model_bench.load_node(c, "xb") for c in range(16)]
    columns = [0.8 + grid / 2, 0.8 - grid / 2]
    columns += [0.1 + 0.01 * c + 0 * grid for c in range(16)] + [0.19 + 0 * grid for _ in range(16)]
    path = tmp_path / "front_dc.txt"
    np.savetxt(path, np.column_stack([grid if sweep is None else sweep, *columns]), header=" ".join(["v-sweep", "v(xdut.holdp)", "v(xdut.holdn)", *names]), comments="", fmt="%.9e")
    return path


def test_dc_record_gives_grid_and_loads(tmp_path):
    grid = np.linspace(-0.34, 0.34, 69)
    found = model_bench.front_dc_params(dc_record(tmp_path, grid))
    assert np.allclose(found["grid_v"], grid)
    assert len(found["copy_v"]) == 16 and found["copy_v"][3][0] == pytest.approx(0.13)
    assert found["reference_v"] == pytest.approx([0.19] * 16)


def test_dc_record_refuses_a_falling_grid(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.front_dc_params(dc_record(tmp_path, np.linspace(0.34, -0.34, 69), np.linspace(-0.34, 0.34, 69)))


def test_echoed_values_are_read_once_and_must_be_numbers():
    assert model_bench.echoed("x\nnoise_input_rms_v = 1.5e-4\n", "noise_input_rms_v") == pytest.approx(1.5e-4)
    assert model_bench.echoed('"trial_3 = -0.002"\n', "trial_3") == pytest.approx(-0.002)
    for text in ("", "trial_3 = nan\n", "trial_3 = 1\ntrial_3 = 2\n", "trial_3 = abc\n"):
        with pytest.raises(model_bench.BenchError):
            model_bench.echoed(text, "trial_3")


def test_unresolved_pairs_read_the_gray_or():
    codes = model_bench.unresolved_codes()
    assert len(codes) == 15
    # rows 0 and 1 are Gray 0000 and 0001, rows 7 and 8 are 0100 and 1100
    assert codes[0] == 1 and codes[7] == 8
    assert all(code in (k - 1, k) for k, code in enumerate(codes, 1))


def comparator_log(trials, offsets):
    return "".join(f"trial_{c} = {trial}\nflag_offset_{c} = {offset}\n" for c, (trial, offset) in enumerate(zip(trials, offsets)))


def test_comparator_thresholds_are_read_in_load_volts():
    offsets = np.linspace(-6e-3, 5e-3, 16)
    found = model_bench.comparator_params(comparator_log(np.linspace(-4e-3, 3e-3, 16), offsets))
    assert found["flag_offset_v"] == pytest.approx(offsets.tolist())


@pytest.mark.parametrize("end", [model_bench.TRIAL_SPAN_V, -model_bench.TRIAL_SPAN_V])
def test_comparator_threshold_at_the_span_end_fails(end):
    trials = np.zeros(16)
    trials[5] = end * (1 - 2 ** -model_bench.FLAG_STEPS)
    with pytest.raises(model_bench.BenchError):
        model_bench.comparator_params(comparator_log(trials, np.zeros(16)))


def test_comparator_log_missing_a_slice_fails():
    text = comparator_log(np.zeros(16), np.zeros(16)).replace("flag_offset_9 = 0.0\n", "")
    with pytest.raises(model_bench.BenchError):
        model_bench.comparator_params(text)


def test_model_figures_are_read_from_its_command_line(tmp_path):
    found = model_bench.run_model("figures", model_bench.ROOT / "tests" / "cases" / "model_ideal.json")
    assert found["sndr_db"] == pytest.approx(25.89, abs=0.05)
    transitions = model_bench.model_transitions(model_bench.ROOT / "tests" / "cases" / "model_ideal.json")
    assert np.allclose(transitions, measure.ideal_transitions(), atol=1e-6)


def test_model_on_a_garbled_file_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model("figures", model_bench.ROOT / "tests" / "cases" / "model_garbled.json")
