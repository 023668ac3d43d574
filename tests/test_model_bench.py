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


# Unresolved band of the decision latch

def crossing_levels(offsets, reference=0.19):
    """front_dc parameters whose copies k-1 and k cross (offsets[k-1] + offsets[k]) / 2 above the references.

    Each copy peaks 20 mV plus its offset above the reference at its slice's centre and falls by
    1 V per volt on either side, so two neighbours 40 mV apart cross 20 mV below their mean peak.
    """
    grid = np.linspace(-0.34, 0.34, 69)
    centres = (np.arange(16) - 7.5) * 0.04
    copy = [reference + 0.02 + offset - np.abs(grid - centre) for offset, centre in zip(offsets, centres)]
    return {"grid_v": grid.tolist(), "copy_v": [curve.tolist() for curve in copy], "reference_v": [reference] * 16}


def test_transition_margin_is_the_crossing_level_above_the_references():
    assert model_bench.transition_margin(crossing_levels(np.zeros(16)))[0] == pytest.approx(0.0, abs=1e-9)
    levels = crossing_levels(np.full(16, 0.005))
    assert model_bench.transition_margin(levels)[0] == pytest.approx(0.005, abs=1e-9)
    # references 3 mV lower raise the margin by 3 mV
    assert model_bench.transition_margin(dict(levels, reference_v=[0.187] * 16))[0] == pytest.approx(0.008, abs=1e-9)


@pytest.mark.parametrize("offsets", [np.arange(16) * 1e-3, np.arange(16)[::-1] * 1e-3])
def test_transition_margin_takes_the_median_in_either_order(offsets):
    # crossings at 0.5 to 14.5 mV above the references, rising or falling along the slices
    assert model_bench.transition_margin(crossing_levels(offsets))[0] == pytest.approx(0.0075, abs=1e-9)


def test_transition_margin_needs_most_crossings():
    levels = crossing_levels(np.zeros(16))
    levels["copy_v"] = [levels["copy_v"][0]] * 16  # every copy the same: no crossing
    with pytest.raises(model_bench.BenchError):
        model_bench.transition_margin(levels)


def levels_record(tmp_path, slope=3.0, offset=0.01, common=None):
    """latch_levels.txt of comparators whose copy loads lie offset - slope * common above their references."""
    common = np.arange(-0.060, 0.0101, 0.002) if common is None else common
    above = offset - slope * common
    path = tmp_path / "latch_levels.txt"
    columns = [0.2 + above, np.full(common.size, 0.2), 0.21 + above, np.full(common.size, 0.21)]
    np.savetxt(path, np.column_stack([common, *columns]), header=" ".join(["v-sweep", *model_bench.LATCH_LEVELS[1:]]),
               comments="", fmt="%.9e")
    return path


def test_latch_common_level_gives_the_margin(tmp_path):
    # 25 mV above the references at 10 mV + 3 * 5 mV, 13 mV at 10 mV + 3 * 1 mV
    assert model_bench.latch_common(levels_record(tmp_path), 0.025) == pytest.approx(-0.005, abs=1e-6)
    assert model_bench.latch_common(levels_record(tmp_path), 0.013) == pytest.approx(-0.001, abs=1e-6)


@pytest.mark.parametrize("margin", [0.5, -0.1])
def test_latch_common_level_outside_the_sweep_fails(tmp_path, margin):
    with pytest.raises(model_bench.BenchError):
        model_bench.latch_common(levels_record(tmp_path), margin)


def test_latch_common_level_refuses_rising_loads(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.latch_common(levels_record(tmp_path, slope=-3.0), 0.02)


def test_latch_common_level_refuses_a_missing_column(tmp_path):
    path = levels_record(tmp_path)
    path.write_text(path.read_text().replace("v(xupper.xb)", "v(xupper.xc)"))
    with pytest.raises(measure.MeasureError):
        model_bench.latch_common(path, 0.02)


def check_record(tmp_path, winners=("won_lower", "won_upper"), evaluation=2.1e-9, clock=2.8e-9, both=False, late=False):
    """latch_check.txt: two conversions from 0.5 ns, PRE_B rising at evaluation and OCK at clock after each edge.

    The winner's row rises 1.8 ns after the edge, or 2.3 ns with late, after PRE_B; with both the
    loser's row is up too until 2.2 ns.
    """
    time = np.arange(0, 8.5e-9, 5e-12)
    edges = [0.5e-9, 4.5e-9]
    clk = np.full(time.size, VDD)
    pre_b = np.zeros(time.size)
    ock = np.zeros(time.size)
    rows = {"won_lower": np.zeros(time.size), "won_upper": np.zeros(time.size)}
    for edge, winner in zip(edges, winners):
        clk[(time >= edge) & (time < edge + 2e-9)] = 0
        pre_b[(time >= edge + evaluation) & (time < edge + 3.2e-9)] = VDD
        ock[(time >= edge + clock) & (time < edge + 3.4e-9)] = VDD
        rows[winner][(time >= edge + (2.3e-9 if late else 1.8e-9)) & (time < edge + 3.4e-9)] = VDD
        if both:
            loser = "won_upper" if winner == "won_lower" else "won_lower"
            rows[loser][(time >= edge + 1.8e-9) & (time < edge + 2.2e-9)] = VDD
    path = tmp_path / "latch_check.txt"
    np.savetxt(path, np.column_stack([time, clk, pre_b, ock, rows["won_lower"], rows["won_upper"]]),
               header=" ".join(["time", *model_bench.LATCH_SAVES]), comments="", fmt="%.9e")
    return path


def test_latch_check_reads_the_rows_after_precharge_and_before_the_register_clock(tmp_path):
    first, last = model_bench.latch_check_params(check_record(tmp_path), VDD)
    assert first == pytest.approx(2.1e-9 + model_bench.LATCH_READ_AFTER_PRECHARGE, abs=10e-12)
    assert last == pytest.approx(2.8e-9 - model_bench.LATCH_READ_BEFORE_CLOCK, abs=10e-12)
    later = model_bench.latch_check_params(check_record(tmp_path, evaluation=2.3e-9, clock=3.1e-9), VDD)
    assert later[0] - first == pytest.approx(0.2e-9, abs=10e-12) and later[1] - last == pytest.approx(0.3e-9, abs=10e-12)


def test_latch_check_takes_a_row_that_rises_after_precharge(tmp_path):
    assert model_bench.latch_check_params(check_record(tmp_path, late=True), VDD)[1] == pytest.approx(2.5e-9, abs=10e-12)


def test_latch_check_refuses_swapped_winners(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.latch_check_params(check_record(tmp_path, winners=("won_upper", "won_lower")), VDD)


def test_latch_check_refuses_both_rows_at_a_span_end(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.latch_check_params(check_record(tmp_path, both=True), VDD)


def test_latch_check_refuses_a_register_clock_before_the_evaluation(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.latch_check_params(check_record(tmp_path, evaluation=2.6e-9, clock=2.8e-9), VDD)


def test_latch_check_refuses_a_cut_record(tmp_path):
    path = check_record(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.latch_check_params(path, VDD)


def latch_log(edge_a=-0.004, edge_b=0.002, load_a=-0.012, load_b=0.006, neither=False):
    """A latch log with seventeen bisection reads, each with one or both rows up, and the two edges."""
    lines = []
    for n in range(model_bench.LATCH_READS):
        trial = (n % 6) * 1e-3 - 0.003
        lower, upper = (0.01, 0.01) if neither and n == 3 else (1.1, 1.1 if trial > edge_a else 0.2)
        lines.append(f"latch_read_{n} = {trial} {lower} {upper}")
    lines += ["latch_balance = -0.002", "latch_common = -0.008"]
    lines += [f"latch_edge_a = {edge_a}", f"latch_load_a = {load_a}", f"latch_edge_b = {edge_b}", f"latch_load_b = {load_b}"]
    return "\n".join(lines) + "\n"


def test_latch_band_is_half_the_load_difference_between_its_edges():
    assert model_bench.latch_params(latch_log(), VDD)["unresolved_band_v"] == pytest.approx(0.009)
    assert model_bench.latch_params(latch_log(load_a=0.001, load_b=0.005), VDD)["unresolved_band_v"] == pytest.approx(0.002)


def test_latch_band_refuses_edges_in_the_wrong_order():
    with pytest.raises(model_bench.BenchError):
        model_bench.latch_params(latch_log(edge_a=0.004, edge_b=-0.004), VDD)


def test_latch_band_refuses_a_read_with_neither_row():
    with pytest.raises(model_bench.BenchError):
        model_bench.latch_params(latch_log(neither=True), VDD)


@pytest.mark.parametrize("edge", [model_bench.LATCH_SPAN_V, -model_bench.LATCH_SPAN_V])
def test_latch_band_refuses_an_edge_at_the_span_end(edge):
    with pytest.raises(model_bench.BenchError):
        model_bench.latch_params(latch_log(edge_a=edge * 0.99, edge_b=edge * 0.995), VDD)


def test_latch_band_refuses_a_missing_read_or_edge():
    for cut in ("latch_read_5 = ", "latch_load_b = "):
        text = "\n".join(line for line in latch_log().splitlines() if not line.startswith(cut))
        with pytest.raises(model_bench.BenchError):
            model_bench.latch_params(text, VDD)


def test_latch_control_bisects_balance_then_both_edges():
    text = model_bench.latch_band_control(VDD, (2.1e-9, 2.5e-9), -0.005)
    assert text.count("stop when time") == 2 * model_bench.LATCH_READS + 2
    tests = [line for line in text.splitlines() if line.startswith("if ")]
    assert tests == (["if upper_last > lower_last"] * model_bench.LATCH_STEPS[0]
                     + ["if upper > 0.6"] * model_bench.LATCH_STEPS[1] + ["if lower < 0.6"] * model_bench.LATCH_STEPS[2])
    # each conversion is read 2.1 and 2.5 ns after its edge, and the common level is lowered, never raised
    for n in (0, 3):
        for delay in (2.1e-9, 2.5e-9):
            assert f"stop when time = {(model_bench.LATCH_FIRST_EDGE + n * 4e-9 + delay) * 1e9:.4f}n" in text
    assert "let shifted = -0.005000 - abs(balance) / 2" in text
