# ----------------------------------------------------------------------------
# test_layout.py  Geometry of the drawn core
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.append(str(Path(__file__).resolve().parents[1] / "layout"))
import core  # noqa: E402


def shapes(cell, name):
    return [shape.box for shape in cell.shapes(core.layer(cell.layout(), name)).each()]


@pytest.fixture(scope="module")
def drawn():
    layout = core.new_layout()
    row = [("ota", core.draw_ota(layout), db.DTrans.R0), ("rz", core.draw_rz(layout), db.DTrans.R0),
           ("string", core.draw_string(layout), db.DTrans.M0), ("gates", core.draw_gates(layout), db.DTrans.R0)]
    # The layout owns the cells, so it is kept alive with them
    return layout, core.draw_core(layout, row)


def test_string_is_common_centroid():
    layout = core.new_layout()
    cell, _ = core.draw_string(layout)
    bodies = sorted(shapes(cell, "polyres"), key=lambda box: box.left)
    assert len(bodies) == 22
    assert {(box.width(), box.height()) for box in bodies} == {(2850, 27200)}
    centres = [box.center().x for box in bodies]
    unit_one = (centres[10] + centres[11]) / 2
    string = sum(centres[1:21]) / 20
    assert unit_one == pytest.approx(string, abs=1)
    pitches = {right - left for left, right in zip(centres, centres[1:])}
    assert len(pitches) == 1


def test_every_port_labelled_on_metal(drawn):
    layout, cell = drawn
    texts = {shape.text.string for shape in cell.shapes(core.layer(layout, "met3_label")).each()}
    assert texts == set(core.PORTS)


def test_core_inside_area_budget(drawn):
    assert drawn[1].dbbox().area() < 80000


def test_cuts_keep_enclosure():
    layout = core.new_layout()
    cell = layout.create_cell("cuts")
    count = core.cuts(cell, "via", 0, 0, 1.0, 0.5)
    assert count == 3
    for cut in shapes(cell, "via"):
        assert cut.left >= 85 and cut.right <= 915 and cut.bottom >= 85 and cut.top <= 415


def test_cuts_refuse_a_small_box():
    layout = core.new_layout()
    with pytest.raises(ValueError, match="holds no cut"):
        core.cuts(layout.create_cell("small"), "via2", 0, 0, 0.3, 0.3)


def test_met4_of_two_nets_must_keep_apart():
    core_cell = core.Core(core.new_layout())
    core_cell.vertical("TIN", 0, 2, 0, 10)
    core_cell.vertical("TIN", 2.0, 4.0, 0, 10)
    core_cell.vertical("AMP", 4.3, 6.3, 0, 10)
    with pytest.raises(ValueError, match="collides"):
        core_cell.vertical("T1", 6.5, 8.5, 5, 15)
