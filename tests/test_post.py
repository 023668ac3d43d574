"""Tests of the converter benches' post-processing"""

import numpy as np
import pytest

from harflash import measure, post, stimulus

VDD = 1.2


def pair_record(tmp_path, flag_upper=1.30e-9, row_delay=1.8e-9, drop=None):
    """A pair_decision wave.txt: CMP at 0.84 ns, flag 8 at 1.24 ns, flag 9 at flag_upper, DEC at 1.27 ns,
    and the right row row_delay after each sampling edge, with the taps 40 mV apart."""
    points = np.concatenate([[stimulus.pair_points()[0]] * stimulus.WARMUP, stimulus.pair_points()])
    time = np.arange(0, stimulus.edge(points.size) + 1e-9, 5e-12)
    columns = {name: np.zeros(time.size) for name in ["v(clk)", "v(vinp)", "v(vinn)", *(f"v(xrom.row{row})" for row in post.ROWS),
                                                        *post.TIMELINE.values(), *post.THRESHOLD]}
    columns["v(clk)"][:] = VDD
    columns["v(tap9)"][:] = 0.82
    columns["v(tap7)"][:] = 0.78
    for n, vin in enumerate(points):
        edge = stimulus.edge(n)
        hold = (time >= edge) & (time < edge + 2e-9)
        columns["v(clk)"][hold] = 0
        since = (time >= edge - 2e-9) & (time < edge + 2e-9)
        columns["v(vinp)"][since] = 0.8 + vin / 2
        columns["v(vinn)"][since] = 0.8 - vin / 2
        columns["v(holdp)"][since] = 0.8 + vin / 2
        columns["v(holdn)"][since] = 0.8 - vin / 2
        for name, delay in (("v(cmp)", 0.84e-9), ("v(dec)", 1.27e-9), ("v(xpair4.lower_flag)", 1.24e-9),
                            ("v(xpair4.upper_flag)", flag_upper)):
            if delay is not None:
                columns[name][(time >= edge + delay) & (time < edge + 2.9e-9)] = VDD
        right = int(measure.ideal_code(vin))
        if right in post.ROWS:
            columns[f"v(xrom.row{right})"][(time >= edge + row_delay) & (time < edge + 2.9e-9)] = VDD
    if drop:
        del columns[drop]
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([time, *columns.values()]), header=" ".join(["time", *columns]), comments="", fmt="%.9e")
    return tmp_path


def test_pair_decisions_give_each_decision_and_its_timeline(tmp_path):
    times = post.pair_decisions(pair_record(tmp_path), VDD)
    assert [row for _, row, _, _ in times] == [9, 8, 9, 8]
    for vin, row, delay, timeline in times:
        assert delay == pytest.approx(1.8, abs=0.01)
        assert timeline["overdrive_mv"] == pytest.approx((vin - 0.04) * 1e3, abs=0.01)
        assert timeline["CMP"] == pytest.approx(0.84, abs=0.01)
        assert timeline["flag 8"] == pytest.approx(1.24, abs=0.01)
        assert timeline["flag 9"] == pytest.approx(1.30, abs=0.01)
        assert timeline["DEC"] == pytest.approx(1.27, abs=0.01)


def test_pair_decisions_mark_a_flag_that_never_rises(tmp_path):
    times = post.pair_decisions(pair_record(tmp_path, flag_upper=None), VDD)
    assert all(timeline["flag 9"] is None for *_, timeline in times)
    assert "flag 9 none" in post.timeline_text(*times[0])


def test_timeline_text_reads_in_order():
    text = post.timeline_text(0.0425, 9, 1.83, {"overdrive_mv": 2.5, "CMP": 0.84, "flag 8": 1.24, "flag 9": 1.3, "DEC": 1.27})
    assert text == ("vin  +42.50 mV, held overdrive +2.50 mV at CMP: CMP 0.84 ns, flag 8 1.24 ns, flag 9 1.30 ns, "
                    "DEC 1.27 ns, row 9 1.830 ns")


@pytest.mark.parametrize("column", ["v(xpair4.upper_flag)", "v(tap7)"])
def test_pair_decisions_refuse_a_missing_column(tmp_path, column):
    with pytest.raises(measure.MeasureError):
        post.pair_decisions(pair_record(tmp_path, drop=column), VDD)
