"""Tests of the LU.b check of the drawn blocks (layout/latchup.py) on small layouts drawn here."""

import math
import os
import sys

import gdstk
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import latchup  # noqa: E402

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)


def box(layer, x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


def tie(x0, y0):
    """A 1 um substrate tie with one contact, lower left corner at (x0, y0)."""
    return [box(ACTIV, x0, y0, x0 + 1, y0 + 1), box(PSD, x0 - 0.1, y0 - 0.1, x0 + 1.1, y0 + 1.1),
            box(CONT, x0 + 0.42, y0 + 0.42, x0 + 0.58, y0 + 0.58)]


def write(path, shapes):
    library = gdstk.Library()
    cell = library.new_cell("block")
    for shape in shapes:
        cell.add(shape)
    library.write_gds(str(path))
    return str(path)


def test_known_distance(tmp_path):
    path = write(tmp_path / "a.gds", tie(0, 0) + [box(ACTIV, 15, 0, 16, 1)])
    result = latchup.check(path)
    assert result["cell"] == "block"
    assert result["farthest_um"] == pytest.approx(15.0, abs=0.02)
    assert result["at"][0] == pytest.approx(16.0, abs=0.02)
    assert result["met"] and result["beyond"] == []
    assert latchup.main([path]) == 0


def test_each_part_of_a_shape_is_read(tmp_path):
    # one N+Activ shape from 18 to 22 um past the tie's edge: the kit deck's whole-shape reading
    # passes it, since part of it is within reach
    path = write(tmp_path / "b.gds", tie(0, 0) + [box(ACTIV, 19, 0, 23, 1)])
    result = latchup.check(path)
    assert not result["met"]
    assert result["farthest_um"] == pytest.approx(22.0, abs=0.02)
    assert result["at"][0] == pytest.approx(23.0, abs=0.02)
    assert len(result["beyond"]) == 1
    assert result["beyond"][0] == pytest.approx((22.0, 0.5), abs=0.01)
    assert latchup.main([path]) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_in_both_orders(tmp_path, order):
    # N+Activ reaching 12 um right of the tie and 19 um left of it
    shapes = [box(ACTIV, 12, 0, 13, 1), box(ACTIV, -19, 0, -18, 1)][::order]
    result = latchup.check(write(tmp_path / "c.gds", tie(0, 0) + shapes))
    assert result["farthest_um"] == pytest.approx(19.0, abs=0.02)
    assert result["at"][0] == pytest.approx(-19.0, abs=0.02)
    assert result["met"]


def test_a_tie_has_a_contact_and_wells_hold_no_n_activ(tmp_path):
    # N+Activ in an NWell (an n-well tie) is not judged; P+Activ without a contact is no tie
    far_in_well = [box(NWELL, 40, -1, 43, 2), box(ACTIV, 41, 0, 42, 1)]
    path = write(tmp_path / "d.gds", tie(0, 0) + [box(ACTIV, 5, 0, 6, 1)] + far_in_well)
    assert latchup.check(path)["farthest_um"] == pytest.approx(5.0, abs=0.02)
    bare = [box(ACTIV, 0, 0, 1, 1), box(PSD, -0.1, -0.1, 1.1, 1.1), box(ACTIV, 5, 0, 6, 1)]
    result = latchup.check(write(tmp_path / "e.gds", bare))
    assert result["farthest_um"] == math.inf and not result["met"]
    assert result["beyond"] == [pytest.approx((5.5, 0.5), abs=0.01)]


def test_unreadable_inputs_fail(tmp_path):
    with pytest.raises(latchup.LatchupError):
        latchup.check(str(tmp_path / "missing.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is not a layout\n" * 10)
    with pytest.raises(latchup.LatchupError):
        latchup.check(str(garbled))
    only_ties = write(tmp_path / "f.gds", tie(0, 0))
    with pytest.raises(latchup.LatchupError):
        latchup.check(only_ties)
    met = write(tmp_path / "g.gds", tie(0, 0) + [box(ACTIV, 5, 0, 6, 1)])
    assert latchup.main([met, str(garbled)]) == 2
    assert latchup.main([str(tmp_path / "missing.gds")]) == 2
