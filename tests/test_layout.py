# ----------------------------------------------------------------------------
# test_layout.py  Geometry of the drawn core
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.append(str(Path(__file__).resolve().parents[1] / "layout"))
import core  # noqa: E402


def shapes(cell, name):
    return [shape.box for shape in cell.shapes(core.layer(cell.layout(), name)).each()]


@pytest.fixture(scope="module")
def drawn():
    layout = core.new_layout()
    cell, plan = core.draw_core(layout)
    # The layout owns the cells, so it is kept alive with them
    return layout, cell, plan


def test_string_is_common_centroid():
    layout = core.new_layout()
    cell, _, _ = core.draw_string(layout)
    bodies = sorted(shapes(cell, "polyres"), key=lambda box: box.left)
    assert len(bodies) == 22
    assert {(box.width(), box.height()) for box in bodies} == {(2850, 27200)}
    centres = [box.center().x for box in bodies]
    unit_one = (centres[10] + centres[11]) / 2
    string = sum(centres[1:21]) / 20
    assert unit_one == pytest.approx(string, abs=1)
    pitches = {right - left for left, right in zip(centres, centres[1:])}
    assert len(pitches) == 1


def test_wire_squares_follow_the_unit_ratio():
    layout = core.new_layout()
    cell, _, pieces = core.draw_string(layout)
    drawn = {name: core.db.Region(cell.shapes(core.layer(layout, name))) for name in ("met1", "met2")}
    total = {"lo": 0.0, "hi": 0.0}
    for metal, (x1, y1, x2, y2), path in pieces:
        box = core.db.Region(core.box(layout, x1, y1, x2, y2))
        assert (box - drawn[metal]).is_empty(), (metal, x1, y1, x2, y2)
        along, across = max(x2 - x1, y2 - y1), min(x2 - x1, y2 - y1)
        for name in ("lo", "hi"):
            if path in (name, "both"):
                total[name] += along / across
    assert total["lo"] > 100
    assert total["hi"] / total["lo"] == pytest.approx(10.0, rel=0.1)
    assert core.path_squares(pieces) == pytest.approx((total["lo"], total["hi"]))


def test_wire_squares_count_each_path():
    pieces = [("met1", (0, 0, 10, 1), "both"), ("met1", (0, 0, 1, 40), "hi"), ("met2", (0, 0, 0.5, 2), "lo")]
    assert core.path_squares(pieces) == pytest.approx((14.0, 50.0))
    assert core.path_squares(list(reversed(pieces))) == pytest.approx((14.0, 50.0))


def test_every_port_labelled_on_metal(drawn):
    layout, cell, _ = drawn
    texts = {shape.text.string for shape in cell.shapes(core.layer(layout, "met3_label")).each()}
    assert texts == set(core.PORTS)


# Port edges that the top cell wires to
EDGES = {"TIN": "west", "VREF": "west", "SEL_LO": "east", "SEL_HI": "east", "VDD": "south", "VSS": "south",
         "IREF": "south", "SENSE": "south", "AMP": "south", "FORCE": "south"}


def test_ports_sit_on_their_edges(drawn):
    layout, cell, _ = drawn
    outline = cell.bbox()
    labels = {shape.text.string: shape.text.trans.disp for shape in cell.shapes(core.layer(layout, "met3_label")).each()}
    pins = [shape.box for shape in cell.shapes(core.layer(layout, "met3_pin")).each()]
    metal3 = core.db.Region(cell.shapes(core.layer(layout, "met3")))
    found = {}
    for net, point in labels.items():
        pin = next(box for box in pins if box.contains(core.db.Point(point.x, point.y)))
        assert pin.width() >= 2000 and pin.height() >= 2000, net
        assert not (core.db.Region(pin) - metal3).count(), net
        edge = {"west": pin.left == outline.left, "east": pin.right == outline.right,
                "south": pin.bottom == outline.bottom}
        assert edge[EDGES[net]], net
        found[net] = pin
    south = sorted((box.left, net) for net, box in found.items() if EDGES[net] == "south")
    assert south[0][1] == "SENSE"
    order = [net for _, net in south]
    assert abs(order.index("AMP") - order.index("FORCE")) == 1


def test_subcells_carry_the_core_prefix(drawn):
    layout, cell, _ = drawn
    names = {layout.cell(index).name for index in cell.each_child_cell()}
    names |= {layout.cell(index).name for child in list(names) for index in layout.cell(child).each_child_cell()}
    assert names and all(name.startswith("pura_core_") for name in names)


def test_core_inside_area_budget(drawn):
    box = drawn[1].dbbox()
    assert box.area() <= 50000
    assert 200 <= box.width() <= 250


def test_bank_is_stacked(drawn):
    layout, cell, plan = drawn
    region = {name: core.db.Region(cell.begin_shapes_rec(core.layer(layout, name))) for name in ("capm", "capm2")}
    assert region["capm"].count() == region["capm2"].count() == 21
    assert (region["capm"] ^ region["capm2"]).is_empty()
    bank = plan["bank"]
    assert (bank & region["capm"].bbox().to_dtype(layout.dbu)) == region["capm"].bbox().to_dtype(layout.dbu)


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
    core_cell.wire4("TIN", 0, 0, 2, 10)
    core_cell.wire4("TIN", 2.0, 0, 4.0, 10)
    core_cell.wire4("AMP", 4.3, 0, 6.3, 10)
    with pytest.raises(ValueError, match="collides"):
        core_cell.wire4("T1", 6.5, 5, 8.5, 15)
