"""Output logic bench and flow figures"""

import pathlib

import pytest

from harflash import logic
from harflash.measure import MeasureError, read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# Bench figures

def test_figure_reads_its_own_line():
    text = "checks = 1864\nfailures = 3\nreset_unknowns = 0\n"
    assert logic.read_figure(text, "failures") == 3
    assert logic.read_figure(text, "checks") == 1864
    assert logic.read_figure(text, "reset_unknowns") == 0


@pytest.mark.parametrize("text", [
    "checks = 12\n",
    "failures = 1\nfailures = 0\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "",
])
def test_figure_missing_repeated_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        logic.read_figure(text, "failures")


# Vectors

def test_gray_words_step_one_bit():
    words = [logic.gray(code) for code in range(16)]
    assert sorted(words) == list(range(16))
    assert all(bin(left ^ right).count("1") == 1 for left, right in zip(words, words[1:]))
    assert logic.gray(5) == 0b0111
    assert logic.gray(10) == 0b1111


def test_vectors_hold_every_word_empty_rows_and_resets():
    rows = logic.vectors()
    assert rows[0][0] == 0 and rows[1][0] == 0
    assert {word for reset_b, word, valid in rows if reset_b and valid} == set(range(16))
    assert any(reset_b and not valid and word == 0 for reset_b, word, valid in rows)
    assert any(reset_b and not valid and word != 0 for reset_b, word, valid in rows)
    middle = [index for index, (reset_b, _, _) in enumerate(rows) if index > 1 and not reset_b]
    assert middle and middle[0] < len(rows) - 1
    assert logic.vectors() == rows


def test_vectors_file_round_trip(tmp_path):
    logic.write_vectors(tmp_path / "vectors.txt", [(0, 7, 1), (1, 15, 0)])
    assert (tmp_path / "vectors.txt").read_text() == "0 7 1\n1 f 0\n"


def test_plusargs_in_picoseconds():
    arguments = logic.Schedule().plusargs()
    assert "+period_ps=4000" in arguments
    assert "+ock_rise_ps=1630" in arguments
    assert "+read_ps=3300" in arguments
    assert len(arguments) == 7


def test_pwl_drives_the_inverted_level():
    text = logic.pwl([(1e-9, 1), (2e-9, 1), (3e-9, 0)], 0)
    assert text == "pwl(0.0000n 1.2 1.0000n 1.2 1.0500n 0 3.0000n 0 3.0500n 1.2)"


def test_pwl_refuses_changes_closer_than_an_edge():
    with pytest.raises(ValueError):
        logic.pwl([(1e-9, 1), (1.02e-9, 0)], 0)


def test_deck_has_a_title_and_each_source_once():
    deck = logic.spice_deck(logic.vectors(), logic.Schedule(), "models", "cells.spice", "register.sp")
    lines = deck.split("\n")
    assert lines[0].startswith("* ")
    assert "xreg vdd 0 ock rst_b g3 g2 g1 g0 v d3 d2 d1 d0 output_register" in lines
    for source in ("vock", "vrst", "vg3", "vg2", "vg1", "vg0", "vv"):
        assert sum(line.startswith(source + " ") for line in lines) == 1
    assert ".tran 5p 108.000n 0 20p" in lines
    assert lines[-2] == ".end"


# RTL codes

def test_rtl_codes_read_bits_and_unknowns():
    text = "vectors = 3\ncode 0 0000\ncode 1 1010\ncode 2 01x1\n"
    assert logic.rtl_codes(text, 3) == [0, 10, None]


@pytest.mark.parametrize("text", [
    "code 0 0000\ncode 1 1010\n",
    "code 0 0000\ncode 0 1010\ncode 2 0001\n",
    "code 0 0000\ncode 1 101\ncode 2 0001\n",
    "code 0 0000\ncode 1 1010\ncode 3 0001\n",
])
def test_rtl_codes_missing_repeated_or_garbled_fail(text):
    with pytest.raises(MeasureError):
        logic.rtl_codes(text, 3)


# SPICE codes

def test_spice_codes_from_a_waveform_file():
    time, waves = read_wrdata(CASES / "register_outputs.txt", ["v(d3)", "v(d2)", "v(d1)", "v(d0)"])
    assert logic.spice_codes(time, waves, 3, logic.Schedule()) == [10, 7, None]


def test_spice_codes_outside_the_record_fail():
    time, waves = read_wrdata(CASES / "register_outputs.txt", ["v(d3)", "v(d2)", "v(d1)", "v(d0)"])
    with pytest.raises(MeasureError):
        logic.spice_codes(time, waves, 4, logic.Schedule())


# Comparison

def test_mismatches_count_differences_and_unknowns():
    assert logic.mismatches([1, 2, 3, 4], [1, 2, 3, 4]) == []
    assert logic.mismatches([1, 2, 3, 4], [1, 6, 3, 4]) == [1]
    assert logic.mismatches([1, None, 3, 4], [1, 2, 3, None]) == [1, 3]
    assert logic.mismatches([8, 2], [1, 2]) == [0]


@pytest.mark.parametrize("rtl, spice", [([1, 2], [1]), ([1], [1, 2]), ([], [])])
def test_mismatches_of_unequal_or_empty_lists_fail(rtl, spice):
    with pytest.raises(MeasureError):
        logic.mismatches(rtl, spice)


# Flow reports

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slacks_over_both_corners_in_either_order(order):
    text = "\n".join(case(f"timing_{corner}.log") for corner in order)
    setup, hold = logic.worst_slacks(text, ["slow", "fast"])
    assert setup == pytest.approx(-0.3995)
    assert hold == pytest.approx(0.1328)


def test_worst_slack_picks_the_smaller_of_two_positive_values():
    slow = case("timing_slow.log").replace("max -0.3995", "max 0.2500").replace("min 0.3560", "min 0.0500")
    for text in (slow + case("timing_fast.log"), case("timing_fast.log") + slow):
        assert logic.worst_slacks(text, ["slow", "fast"]) == (pytest.approx(0.1088), pytest.approx(0.05))


def test_worst_slack_keeps_a_negative_hold():
    fast = case("timing_fast.log").replace("min 0.1328", "min -0.0210")
    assert logic.worst_slacks(case("timing_slow.log") + fast, ["slow", "fast"])[1] == pytest.approx(-0.021)


@pytest.mark.parametrize("text", [
    case("timing_slow.log"),
    case("timing_slow.log") + case("timing_slow.log"),
    case("timing_slow.log") + case("timing_fast.log").replace("worst slack min 0.1328\n", ""),
    case("timing_slow.log") + case("timing_fast.log").replace("max 0.1088", "max INF"),
    case("timing_slow.log") + case("timing_fast.log").replace("max 0.1088", "max 0.1O88"),
    case("timing_slow.log") + case("timing_fast.log").replace("min 0.1328", "min 0.1328\nworst slack min 0.2"),
    "",
])
def test_worst_slack_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        logic.worst_slacks(text, ["slow", "fast"])


def test_route_violations_take_the_last_count():
    assert logic.route_violations(case("route_clean.log")) == 0
    assert logic.route_violations(case("route_left.log")) == 3


@pytest.mark.parametrize("text", [
    "",
    case("route_left.log").replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    case("route_left.log").replace("Number of violations = 3.", "Number of violations = many."),
])
def test_route_violations_missing_or_unfinished_fail(text):
    with pytest.raises(MeasureError):
        logic.route_violations(text)
