"""Datasheet table tests"""

import json
import pathlib

import numpy as np
import pytest

from harflash import datasheet
from harflash.measure import MeasureError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def rows_by_name(path):
    return {row["row"]: row for row in datasheet.characteristics(datasheet.read_values(path))}


def reversed_copy(path, folder):
    lines = path.read_text().splitlines()
    copy = folder / path.name
    copy.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    return copy


# Signoff values table

@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_least_typical_and_greatest_over_the_corners(order, tmp_path):
    path = CASES / "values.csv" if order == "as written" else reversed_copy(CASES / "values.csv", tmp_path)
    rows = rows_by_name(path)
    dnl = rows["dnl"]
    assert (dnl["min"], dnl["typ"], dnl["max"]) == (pytest.approx(0.126), pytest.approx(0.25), pytest.approx(0.375))
    assert dnl["unit"] == "LSB" and dnl["count"] == 4
    sndr = rows["sndr"]
    assert (sndr["min"], sndr["typ"], sndr["max"]) == (pytest.approx(23.7), None, pytest.approx(24.4))


def test_rows_keep_their_first_order_and_sources():
    rows = rows_by_name(CASES / "values.csv")
    assert list(rows)[:3] == ["dnl", "pair_decision", "pair_decision_extracted"]
    assert rows["pair_decision"]["typ"] is None
    assert rows["pair_decision_extracted"]["source"] == "extracted"
    assert rows["dnl"]["source"] == "schematic"


def test_statistic_and_typical_samples():
    rows = rows_by_name(CASES / "values.csv")
    assert rows["transition_yield"]["min"] == rows["transition_yield"]["max"] == pytest.approx(0.3)
    # the median of three samples at typ
    assert rows["model_agreement"]["typ"] == pytest.approx(0.08)


def test_corner_of_each_where_form():
    assert datasheet.corner_of("slow_cold") == "slow_cold"
    assert datasheet.corner_of("slow_cold sample 3") == "slow_cold"
    assert datasheet.corner_of("slow_cold, mean of 10 samples") == "slow_cold"
    assert datasheet.is_plain_corner("typ") and not datasheet.is_plain_corner("typ sample 1")


def test_markdown_leaves_a_missing_typical_empty():
    table = datasheet.markdown(datasheet.characteristics(datasheet.read_values(CASES / "values.csv")))
    assert "| dnl | 0.126 | 0.25 | 0.375 | LSB | schematic |" in table
    assert "| pair_decision | 1.99 |  | 2 | ns | schematic |" in table


def test_value_at_one_corner():
    lines = datasheet.read_values(CASES / "values.csv")
    assert datasheet.value_at(lines, "pair_decision", "slow_hot") == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        datasheet.value_at(lines, "pair_decision", "typ")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\ndnl,typ,0.25,LSB\n")
    with pytest.raises(MeasureError, match="netlist"):
        datasheet.read_values(path)


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\ndnl,typ,n/a,LSB,schematic\n",
    "row,where,value,unit,netlist\ndnl,typ,0.25,LSB\n",
    "row,where,value,unit,netlist\ndnl,typ,nan,LSB,schematic\n",
    "row,where,value,unit,netlist\n",
    "",
])
def test_garbled_or_empty_table_fails(text, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        datasheet.read_values(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.read_values(tmp_path / "values.csv")


def test_two_typical_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npower,typ,5.4,mW,schematic\npower,typ,5.5,mW,schematic\n")
    with pytest.raises(MeasureError):
        datasheet.characteristics(datasheet.read_values(path))


# Error model results

def test_model_results_are_read():
    model = datasheet.read_model(CASES / "model_results.json")
    assert model["samples"] == 3
    assert model["frequency_hz"][3] == pytest.approx(100e6)
    assert model["dnl"].shape == (14,) and list(model["dnl_code"]) == list(range(1, 15))
    assert model["power_dbfs"].max() == pytest.approx(-0.5)
    assert model["bin_hz"][np.argmax(model["power_dbfs"])] == pytest.approx(100e6)
    assert model["code"][2] == 1 and model["vin"][2] == pytest.approx(-0.26)


def test_worst_sndr_in_both_orders():
    sndr = np.array([[25.0, 24.0], [24.5, 24.6]])
    for order in (sndr, sndr[::-1]):
        worst, which = datasheet.worst_sndr(order)
        assert worst == pytest.approx([24.5, 24.0])
    assert list(datasheet.worst_sndr(sndr)[1]) == [1, 0]
    assert list(datasheet.worst_sndr(sndr[::-1])[1]) == [0, 1]


def broken_model(tmp_path, change):
    data = json.loads((CASES / "model_results.json").read_text())
    change(data)
    path = tmp_path / "model_results.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change", [
    lambda data: data.pop("spectrum_100mhz"),
    lambda data: data.pop("yield_025"),
    lambda data: data["dnl_by_code"]["dnl_lsb"].pop(),
    lambda data: data["dnl_by_code"].update(code=list(range(14))),
    lambda data: data["sndr_vs_frequency"]["samples"][1]["sndr_db"].pop(),
    lambda data: data["sndr_vs_frequency"].update(samples=[]),
    lambda data: data.update(samples=4),
    lambda data: data["transfer"]["code"].append(3),
    lambda data: data["transfer"].update(code=[16] * 18),
    lambda data: data["spectrum_100mhz"].update(dbfs="loud"),
    lambda data: data.update(yield_035=1.5),
])
def test_broken_model_results_fail(change, tmp_path):
    with pytest.raises(MeasureError):
        datasheet.read_model(broken_model(tmp_path, change))


def test_missing_or_garbled_model_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.read_model(tmp_path / "model_results.json")
    path = tmp_path / "garbled.json"
    path.write_text('{"samples": 3,')
    with pytest.raises(MeasureError):
        datasheet.read_model(path)


# Generated CSV files

def test_generated_table_is_read():
    generator, table = datasheet.read_generated(CASES / "decision_overdrive.csv", ("overdrive_mv", "decision_ns"))
    assert generator.startswith("test input")
    assert table["overdrive_mv"] == [1, 5, 20]
    assert table["decision_ns"] == pytest.approx([1.994, 1.9, 1.2])
    _, power = datasheet.read_generated(CASES / "power_share.csv", ("group", "power_mw"), text=("group",))
    assert power["group"] == ["slices", "clock", "ladder"]


@pytest.mark.parametrize("text", [
    "overdrive_mv,decision_ns\n1,1.9\n",
    "# generator\noverdrive,decision\n1,1.9\n",
    "# generator\noverdrive_mv,decision_ns\n1,late\n",
    "# generator\noverdrive_mv,decision_ns\n1\n",
    "# generator\noverdrive_mv,decision_ns\n",
])
def test_garbled_generated_table_fails(text, tmp_path):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        datasheet.read_generated(path, ("overdrive_mv", "decision_ns"))


# Power of each block group

def test_power_shares_of_a_known_log():
    shares, supply = datasheet.power_shares((CASES / "power_share.log").read_text())
    assert supply == pytest.approx(5.426252)
    assert shares["slices"] == pytest.approx(4.451169)
    assert shares["clock"] == pytest.approx(0.6034231)
    assert shares["reference"] == pytest.approx(0.03156682)
    assert set(shares) == set(datasheet.POWER_GROUPS)


@pytest.mark.parametrize("old, new", [
    ("clock_mw", "clocks_mw"),
    ("6.034231e-01", "6.034231e+00"),
    ("6.034231e-01", "3.034231e-01"),
])
def test_missing_or_unbalanced_group_fails(old, new):
    log = (CASES / "power_share.log").read_text().replace(old, new)
    with pytest.raises(MeasureError):
        datasheet.power_shares(log)


# Timing of one conversion

def square(time, first_fall, high_after_fall, period=4e-9, edge=50e-12, vdd=1.2):
    """A clock that falls at first_fall + n periods and rises high_after_fall later."""
    phase = np.mod(time - first_fall, period)
    level = np.where(phase < high_after_fall, 0.0, vdd)
    ramp = np.clip(phase / edge, 0, 1)
    return np.where(phase < edge, vdd * (1 - ramp), level)


def test_latency_marks_of_known_edges():
    time = np.arange(0, 30e-9, 5e-12)
    clk = square(time, 2e-9, 2e-9)
    dclk = square(time, 2.9e-9, 2e-9)
    edge, rise, fall = datasheet.latency_marks(time, clk, dclk, 1.2, 5e-9)
    assert edge == pytest.approx(6.025e-9, abs=5e-12)
    assert rise == pytest.approx(8.9e-9, abs=5e-12)
    assert fall == pytest.approx(10.925e-9, abs=5e-12)


def test_latency_marks_take_the_falling_clock_edge():
    time = np.arange(0, 30e-9, 5e-12)
    inverted = 1.2 - square(time, 2e-9, 2e-9)
    edge, _, _ = datasheet.latency_marks(time, inverted, square(time, 2.9e-9, 2e-9), 1.2, 5e-9)
    assert edge == pytest.approx(8.0e-9, abs=5e-12)


def test_latency_marks_need_a_read_out():
    time = np.arange(0, 10e-9, 5e-12)
    with pytest.raises(MeasureError):
        datasheet.latency_marks(time, square(time, 2e-9, 2e-9), np.zeros(time.size), 1.2, 1e-9)
