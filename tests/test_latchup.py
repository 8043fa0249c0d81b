# LU.b measurement tests, on small GDS files that each test draws in its own folder

import math

import klayout.db as db
import pytest

from measure import latchup
from measure.waveform import MeasureError

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def draw(path, shapes, cell_name="block"):
    """Write a GDS of one cell; shapes are (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


def measure(path, cell_name="block"):
    n_plus, ties = latchup.areas_and_ties(path, cell_name)
    return latchup.farthest(n_plus, ties)


def test_far_end_of_a_strip(tmp_path):
    # the far end of a 30 um strip lies 31 um from a tie 1 um left of its near end
    path = draw(tmp_path / "strip.gds", [(ACTIV, 0, 0, 30, 1)] + tie(-2, 0, -1, 1))
    distance, (x, y) = measure(path)
    assert distance == pytest.approx(31.0, abs=0.01)
    assert x == pytest.approx(30.0)


def test_distance_is_euclidean(tmp_path):
    # the far corner (3, 4) of the area lies 5 um from the tie's corner at the origin, not 4 or 7
    path = draw(tmp_path / "corner.gds", [(ACTIV, 0.5, 0.5, 3, 4)] + tie(-1, -1, 0, 0))
    distance, where = measure(path)
    assert distance == pytest.approx(5.0, abs=0.01)
    assert where == pytest.approx((3.0, 4.0))


def test_wells_decide_areas_and_ties(tmp_path):
    # N+ inside NWell is no area, and pSD Activ inside NWell is no tie
    shapes = [(ACTIV, 0, 0, 30, 1)] + tie(-2, 0, -1, 1)
    shapes += [(ACTIV, 60, 0, 61, 1), (NWELL, 58, -2, 80, 3)]
    shapes += tie(29, 3, 30, 4) + [(NWELL, 27, 2, 32, 6)]
    distance, _ = measure(draw(tmp_path / "wells.gds", shapes))
    assert distance == pytest.approx(31.0, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_area_in_both_orders(tmp_path, order):
    near = [(ACTIV, 1, 0, 5, 1)]
    far = [(ACTIV, 1, 10, 12, 11)]
    shapes = (near + far)[::order] + tie(-1, 0, 0, 1)
    distance, (x, y) = measure(draw(tmp_path / "two.gds", shapes))
    assert distance == pytest.approx(math.hypot(12, 10), abs=0.01)
    assert (x, y) == pytest.approx((12.0, 11.0))


def test_verdict_keeps_the_sampling_margin(tmp_path):
    close = draw(tmp_path / "close.gds", [(ACTIV, 0, 0, 19.3, 1)] + tie(-1, 0, -0.5, 1))
    over = draw(tmp_path / "over.gds", [(ACTIV, 0, 0, 19.45, 1)] + tie(-1, 0, -0.5, 1))
    line, met = latchup.check(close, "block")
    assert met and "19.80 um" in line
    line, met = latchup.check(over, "block")
    assert not met and "NOT MET" in line


def test_no_tie_fails(tmp_path):
    path = draw(tmp_path / "bare.gds", [(ACTIV, 0, 0, 2, 1)])
    assert latchup.main([f"{path}:block"]) == 1


def test_main_passes_a_met_cell(tmp_path, capsys):
    path = draw(tmp_path / "ok.gds", [(ACTIV, 0, 0, 5, 1)] + tie(-2, 0, -1, 1))
    assert latchup.main([f"{path}:block"]) == 0
    assert "6.00 um" in capsys.readouterr().out


def test_missing_and_garbled_inputs_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is not a stream file\n")
    good = draw(tmp_path / "good.gds", [(ACTIV, 0, 0, 5, 1)] + tie(-2, 0, -1, 1))
    empty = draw(tmp_path / "empty.gds", [(PSD, 0, 0, 1, 1)])
    only_ties = draw(tmp_path / "ties.gds", tie(0, 0, 1, 1))
    with pytest.raises(MeasureError):
        latchup.areas_and_ties(str(tmp_path / "absent.gds"), "block")
    with pytest.raises(MeasureError):
        latchup.areas_and_ties(str(garbled), "block")
    with pytest.raises(MeasureError):
        latchup.areas_and_ties(good, "other")
    with pytest.raises(MeasureError):
        latchup.areas_and_ties(empty, "block")
    with pytest.raises(MeasureError):
        measure(only_ties)
    assert latchup.main([str(garbled) + ":block"]) == 1
    assert latchup.main([good]) == 1
    assert latchup.main([]) == 2
