"""Tests of the tie reach measurement (layout/tie_reach.py) on small drawn cases with known distances."""

import importlib.util
import math
import pathlib
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("tie_reach", ROOT / "layout" / "tie_reach.py")
tie_reach = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tie_reach)

ACTIV, PSD, NWELL, NSD_BLOCK = (1, 0), (14, 0), (31, 0), (7, 21)


def box(cell, x0, y0, x1, y1, layer):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def ptap(cell, x0, y0, x1, y1):
    box(cell, x0, y0, x1, y1, ACTIV)
    box(cell, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03, PSD)


def nfet(cell, x0, y0, x1, y1):
    box(cell, x0, y0, x1, y1, ACTIV)


def tie_and_device(top):
    """A substrate tie at y 0..1 and one N+ device from y 15 up to top: its far edge lies top - 1 um away."""
    cell = gdstk.Cell("top")
    ptap(cell, 0, 0, 10, 1)
    nfet(cell, 2, 15, 4, top)
    return cell


def write(tmp_path, *cells, name="case.gds"):
    library = gdstk.Library()
    library.add(*cells)
    path = tmp_path / name
    library.write_gds(str(path))
    return path


def test_nfet_within_reach(tmp_path):
    result = tie_reach.check(write(tmp_path, tie_and_device(20.5)))["LU.b"]
    assert result["devices"] == 1 and result["ties"] == 1
    assert result["worst_um"] == pytest.approx(19.5, abs=0.01)
    assert result["outside"] == []


def test_nfet_beyond_reach_names_the_part(tmp_path):
    # the device reaches y 21.5, so its part above y 21 lies beyond 20 um while the rest is within
    result = tie_reach.check(write(tmp_path, tie_and_device(21.5)))["LU.b"]
    assert result["worst_um"] == pytest.approx(20.5, abs=0.01)
    assert result["outside"] == [(2.0, 21.0, 4.0, 21.5)]


def test_reach_is_euclidean_past_a_corner(tmp_path):
    # the device's far corner lies 14.5 um right of and 14.5 um above the tie's corner: 20.51 um, beyond the
    # reach though it is within it along either axis alone
    cell = gdstk.Cell("top")
    ptap(cell, 0, 0, 1, 1)
    nfet(cell, 14.5, 14.5, 15.5, 15.5)
    result = tie_reach.check(write(tmp_path, cell))["LU.b"]
    assert result["worst_um"] == pytest.approx(14.5 * math.sqrt(2), abs=0.01)
    assert len(result["outside"]) == 1


@pytest.mark.parametrize("order", [(12, 18), (18, 12)])
def test_worst_is_the_farthest_device_in_either_order(tmp_path, order):
    cell = gdstk.Cell("top")
    ptap(cell, 0, 0, 30, 1)
    for index, distance in enumerate(order):
        x = 2 + 5 * index
        nfet(cell, x, 5, x + 2, 1 + distance)
    result = tie_reach.check(write(tmp_path, cell))["LU.b"]
    assert result["devices"] == 2
    assert result["worst_um"] == pytest.approx(18, abs=0.01)


def test_tie_inside_nwell_is_no_substrate_tie(tmp_path):
    # the same drawing as the passing case, with the tie in an NWell: the device has no substrate tie
    cell = tie_and_device(20.5)
    box(cell, -1, -1, 11, 2, NWELL)
    result = tie_reach.check(write(tmp_path, cell))["LU.b"]
    assert result["ties"] == 0 and math.isinf(result["worst_um"])
    assert result["outside"] == [(2.0, 15.0, 4.0, 20.5)]


def test_pfet_and_well_tie_are_judged_by_lu_a(tmp_path):
    # P+ Activ in NWell, an nSD well tie 21 um below its top edge; the N+ rule has nothing in PWell
    cell = gdstk.Cell("top")
    box(cell, -1, -1, 11, 25, NWELL)
    box(cell, 0, 0, 10, 1, ACTIV)
    box(cell, 2, 15, 4, 22, ACTIV)
    box(cell, 1.9, 14.9, 4.1, 22.1, PSD)
    results = tie_reach.check(write(tmp_path, cell))
    assert results["LU.b"]["devices"] == 0
    assert results["LU.a"]["devices"] == 1 and results["LU.a"]["ties"] == 1
    assert results["LU.a"]["worst_um"] == pytest.approx(21.0, abs=0.01)
    assert results["LU.a"]["outside"] == [(2.0, 21.0, 4.0, 22.0)]


def test_nsd_block_makes_no_n_activ(tmp_path):
    # Activ under nSD:block is neither a FET nor a tie of the N+ kind, so only the device is judged
    cell = tie_and_device(20.5)
    box(cell, 20, 60, 22, 62, ACTIV)
    box(cell, 19.9, 59.9, 22.1, 62.1, NSD_BLOCK)
    result = tie_reach.check(write(tmp_path, cell))["LU.b"]
    assert result["devices"] == 1
    assert result["worst_um"] == pytest.approx(19.5, abs=0.01)


def test_devices_in_a_placed_cell_are_counted_where_placed(tmp_path):
    # a device cell rotated by 90 degrees and placed at y = 31: its Activ spans y 31 to 33, 30 to 32 um from the tie
    device = gdstk.Cell("device")
    nfet(device, 0, 0, 2, 1)
    top = gdstk.Cell("top")
    ptap(top, 0, 0, 10, 1)
    top.add(gdstk.Reference(device, (5, 31), rotation=math.pi / 2))
    result = tie_reach.check(write(tmp_path, top, device))["LU.b"]
    assert result["worst_um"] == pytest.approx(32.0, abs=0.01)
    assert len(result["outside"]) == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(tie_reach.TieReachError, match="no such file"):
        tie_reach.check(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a GDS stream\n")
    with pytest.raises(tie_reach.TieReachError):
        tie_reach.check(path)


def test_layout_without_activ_fails(tmp_path):
    cell = gdstk.Cell("top")
    box(cell, 0, 0, 10, 10, NWELL)
    with pytest.raises(tie_reach.TieReachError, match="no Activ"):
        tie_reach.check(write(tmp_path, cell))


def test_two_top_cells_fail(tmp_path):
    first, second = gdstk.Cell("first"), gdstk.Cell("second")
    ptap(first, 0, 0, 1, 1)
    nfet(second, 0, 0, 1, 1)
    with pytest.raises(tie_reach.TieReachError, match="2 top cells"):
        tie_reach.check(write(tmp_path, first, second))


def test_command_exits_nonzero_on_a_miss_and_zero_within_reach(tmp_path):
    near, far = tie_and_device(20.5), tie_and_device(21.5)
    script = str(ROOT / "layout" / "tie_reach.py")
    passed = subprocess.run([sys.executable, script, str(write(tmp_path, near, name="near.gds"))],
                            capture_output=True, text=True)
    missed = subprocess.run([sys.executable, script, str(write(tmp_path, far, name="far.gds"))],
                            capture_output=True, text=True)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert "worst distance 19.50 um" in passed.stdout
    assert missed.returncode != 0
    assert "LU.b miss: (2.0, 21.0; 4.0, 21.5)" in missed.stdout
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x01garbage")
    assert subprocess.run([sys.executable, script, str(garbled)], capture_output=True).returncode != 0
