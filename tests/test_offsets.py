"""Tests of the transition-offset bench's parsing and deck edits"""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("offsets", ROOT / "scripts" / "offsets.py")
offsets = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offsets)


def log_of(transitions, pedestal=0.5e-3):
    """Echoed reads of a bisection of each transition at a known input, with a known pedestal."""
    lines = []
    n = 0
    for k in offsets.TRANSITIONS:
        centre = (k - 8) * 0.04
        low, high = centre - offsets.SPAN_V, centre + offsets.SPAN_V
        for _ in range(offsets.STEPS):
            pin = (low + high) / 2
            upper = 1 if pin + pedestal >= transitions[k] else 0
            lines.append(f"read_{n} = {k} {pin} {pin + pedestal} {upper}")
            low, high = (low, pin) if upper else (pin, high)
            n += 1
    return "\n".join(lines) + "\n"


def test_log_gives_each_transition_on_the_held_input():
    known = {8: 0.0031, 9: 0.0372, 10: 0.0855}
    found = offsets.read_log(log_of(known))
    for k, value in known.items():
        assert found[k] == pytest.approx(value, abs=2 * offsets.SPAN_V / 2 ** offsets.STEPS)


@pytest.mark.parametrize("pedestal", [1e-3, -1e-3])
def test_log_adds_the_pedestal_of_either_sign(pedestal):
    known = {8: 0.002, 9: 0.041, 10: 0.079}
    found = offsets.read_log(log_of(known, pedestal))
    assert all(found[k] == pytest.approx(known[k], abs=0.4e-3) for k in known)


def test_log_refuses_a_transition_at_the_span_end():
    with pytest.raises(offsets.OffsetError):
        offsets.read_log(log_of({8: 0.03, 9: 0.04, 10: 0.08}))


def test_log_refuses_a_missing_read():
    text = "\n".join(line for line in log_of({8: 0.0, 9: 0.04, 10: 0.08}).splitlines() if not line.startswith("read_5 "))
    with pytest.raises(offsets.OffsetError):
        offsets.read_log(text)


def test_upper_side_takes_the_gray_or_of_two_rows():
    # rows 7 and 8 read Gray 0100 | 1100 = 1100, code 8, so both rows count as upper
    assert offsets.upper_side(8) == ["let upper = (row8 + row9 + row10 + row11) gt 0"]
    # rows 9 and 10 read Gray 1101 | 1111 = 1111, code 10, so row 9 with row 10 still counts as upper
    assert offsets.upper_side(10) == ["let upper = (row10 + row11) gt 0"]
    # rows 8 and 9 read Gray 1100 | 1101 = 1101, code 9
    assert offsets.upper_side(9)[0] == "let upper = (row9 + row10 + row11) gt 0"


def test_upper_side_of_a_lower_or_reads_lower():
    # rows 10 and 11 read Gray 1111 | 1110 = 1111, code 10, so row 11 with row 10 reads lower
    assert offsets.upper_side(11) == ["let upper = (row11) gt 0", "if row10 > 0", "let upper = 0", "end"]


def test_mismatch_is_switched_off_on_device_lines_only():
    line = "xm1 OUTN INP s1 VSS sg13_lv_nmos w=20u l=0.3u ng=4 $ 6 um2 for the offset line"
    assert offsets.with_mismatch_off(line) == "xm1 OUTN INP s1 VSS sg13_lv_nmos w=20u l=0.3u ng=4 mm_ok=0 $ 6 um2 for the offset line"
    assert offsets.with_mismatch_off("xr1 VDD OUTP VSS rppd w=0.5u l=19.3u b=0").endswith("b=0 mm_ok=0")
    for other in ("xpre vdd 0 a b preamp", "cwire_pop POP VSS 10f $ wire load", "* sg13_lv_nmos in a comment"):
        assert offsets.with_mismatch_off(other) == other
