# ----------------------------------------------------------------------------
# test_layout_blocks.py  Geometry of the drawn reference, resistor and detector
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.append(str(Path(__file__).resolve().parents[1] / "layout"))
import bias  # noqa: E402
import det  # noqa: E402
import kit  # noqa: E402
import rout  # noqa: E402

CHARACTERISED = {350, 690, 1410, 2850, 5730}   # res_high_po widths in nm


@pytest.fixture(scope="module")
def reference():
    layout = kit.new_layout()
    cell, groups = bias.draw_bias(layout)
    # The layout owns the cell, so it is kept alive with it
    return layout, cell, groups


@pytest.fixture(scope="module")
def detector():
    layout = kit.new_layout()
    return layout, det.draw_det(layout)


@pytest.fixture(scope="module")
def resistor():
    layout = kit.new_layout()
    return layout, rout.draw_rout(layout)


def boxes(cell, name):
    return [shape.box for shape in cell.shapes(kit.layer(cell.layout(), name)).each()]


def ports(cell):
    """{net: (pin box, edges it touches)} from the met3 labels and pins."""
    layout = cell.layout()
    outline = cell.bbox()
    pins = boxes(cell, "met3_pin")
    found = {}
    for shape in cell.shapes(kit.layer(layout, "met3_label")).each():
        text = shape.text
        point = text.trans.disp
        holders = [pin for pin in pins if pin.contains(kit.db.Point(point.x, point.y))]
        assert len(holders) == 1, f"{text.string} sits on {len(holders)} pins"
        pin = holders[0]
        edges = {edge for edge, touches in (("south", pin.bottom == outline.bottom),
                                            ("north", pin.top == outline.top),
                                            ("west", pin.left == outline.left),
                                            ("east", pin.right == outline.right)) if touches}
        found[text.string] = (pin, edges)
    return found


# ------------------------------------------------ ports

@pytest.mark.parametrize("net, edge", [("VDD", "south"), ("VSS", "south"), ("IREF", "north"), ("IDET", "north"),
                                       ("EN", "north")])
def test_reference_port_on_its_edge(reference, net, edge):
    _, cell, _ = reference
    found = ports(cell)
    assert set(found) == set(bias.PORTS)
    pin, edges = found[net]
    assert edge in edges
    assert pin.width() >= 2000 and pin.height() >= 2000
    metal = kit.db.Region(boxes(cell, "met3"))
    assert kit.db.Region(pin).not_(metal).is_empty()


@pytest.mark.parametrize("net, edge", [("SENSE", "north"), ("OUT", "west"), ("VSS", "south")])
def test_output_resistor_port_on_its_edge(resistor, net, edge):
    _, cell = resistor
    found = ports(cell)
    assert set(found) == set(rout.PORTS)
    pin, edges = found[net]
    assert edge in edges
    assert pin.width() >= 2000 and pin.height() >= 2000


DETECTOR_EDGES = {"west": ("SENSE", "VREF", "IDET"), "south": ("VDD", "VSS"),
                  "north": ("EN", "AUTO", "SEL", "RST", "ATT", "REL")}


def test_detector_ports_on_their_edges(detector):
    _, cell = detector
    found = ports(cell)
    assert set(found) == set(det.PORTS)
    for edge, nets in DETECTOR_EDGES.items():
        for net in nets:
            pin, edges = found[net]
            assert edge in edges, net
            assert pin.width() >= 2000 and pin.height() >= 2000, net


def test_port_check_sees_a_pad_off_the_edge():
    layout = kit.new_layout()
    cell = layout.create_cell("pura_probe")
    kit.rect(cell, "met1", 0, 0, 10, 10)
    rout.label(cell, "OUT", 3, 3, 5, 5)
    assert ports(cell)["OUT"][1] == set()


def test_met3_only_under_pads(reference, resistor):
    for cell in (reference[1], resistor[1]):
        pads = kit.db.Region(boxes(cell, "met3_pin"))
        metal = kit.db.Region(boxes(cell, "met3"))
        assert metal.not_(pads).is_empty()
        for name in ("via3", "met4", "met5"):
            assert not boxes(cell, name)


# ------------------------------------------------ resistors

def test_reference_strips_characterised_with_dummies(reference):
    _, cell, _ = reference
    bodies = sorted(boxes(cell, "polyres"), key=lambda body: body.bottom)
    assert len(bodies) == 6
    assert {body.height() for body in bodies} == {1410}
    assert {body.width() for body in bodies} == {65320}
    assert len({body.left for body in bodies}) == 1
    assert len({upper.bottom - lower.bottom for lower, upper in zip(bodies, bodies[1:])}) == 1


def test_output_strip_characterised_with_dummies(resistor):
    _, cell = resistor
    bodies = sorted(boxes(cell, "polyres"), key=lambda body: body.bottom)
    assert len(bodies) == 3
    assert {body.height() for body in bodies} == {2850}
    assert {body.width() for body in bodies} == {33740}
    assert len({body.left for body in bodies}) == 1
    assert bodies[1].bottom - bodies[0].bottom == bodies[2].bottom - bodies[1].bottom


def test_every_strip_width_is_characterised(reference, resistor):
    for cell in (reference[1], resistor[1]):
        assert {min(body.width(), body.height()) for body in boxes(cell, "polyres")} <= CHARACTERISED


# ------------------------------------------------ matching

def test_mirror_centroids_coincide(reference):
    _, _, groups = reference
    mirror = groups["mirror"]
    assert {net: len(pairs) for net, pairs in mirror.items()} == {"IREF": 8, "pgate": 4, "ngate": 4, "cgate": 2,
                                                                  "IDET": 4}
    centres = {net: (sum(x for x, _ in pairs) / len(pairs), sum(y for _, y in pairs) / len(pairs))
               for net, pairs in mirror.items()}
    reference_centre = centres["cgate"]
    for net, (x, y) in centres.items():
        assert x == pytest.approx(reference_centre[0], abs=1e-3), net
        assert y == pytest.approx(reference_centre[1], abs=1e-3), net


def test_pair_is_common_centroid(reference):
    _, _, groups = reference
    outer, inner = groups["pair"]["XMN1"], groups["pair"]["XMN2"]
    assert len(outer) == 2 and len(inner) == 1
    assert outer[0][1] - outer[0][0] == pytest.approx(outer[1][1] - outer[1][0], abs=1e-3)
    centre = (outer[0][0] + outer[1][1]) / 2
    assert (inner[0][0] + inner[0][1]) / 2 == pytest.approx(centre, abs=1e-3)


def far_from_taps(cell):
    """Diffusion more than 15 um from every tap."""
    layout = cell.layout()
    diffusion = kit.db.Region(cell.begin_shapes_rec(kit.layer(layout, "diff")))
    taps = kit.db.Region(cell.begin_shapes_rec(kit.layer(layout, "tap")))
    assert not diffusion.is_empty()
    return diffusion.not_(taps.sized(15000, 15000, 2))


def test_every_diffusion_near_a_tap(reference):
    assert far_from_taps(reference[1]).is_empty()


def test_tap_check_sees_a_far_diffusion():
    layout = kit.new_layout()
    cell = layout.create_cell("pura_probe")
    kit.rect(cell, "tap", 0, 0, 1, 1)
    kit.rect(cell, "diff", 0, 16.5, 1, 17)
    assert not far_from_taps(cell).is_empty()


# ------------------------------------------------ area

def test_output_resistor_inside_area_aim(resistor):
    assert resistor[1].dbbox().area() <= 400


def test_output_resistor_fits_the_strip(resistor):
    outline = resistor[1].dbbox()
    assert outline.height() <= 36 and outline.width() <= 45


@pytest.mark.xfail(strict=True, reason="listed miss: the reference is 5,853 um2 against an aim of 3,500 um2")
def test_reference_inside_area_aim(reference):
    assert reference[1].dbbox().area() <= 3500


@pytest.mark.xfail(strict=True, reason="listed miss: with the power-down devices, the detector's copy XMDET and "
                                       "the dummies the reference is 5,853 um2 against the 5,000 um2 of its floorplan")
def test_reference_inside_its_floorplan(reference):
    assert reference[1].dbbox().area() <= 5000


# The top cell's strip holds the output resistor, a 3 um gap and the
# reference, under the core, which is 211.44 um wide.
CORE_WIDTH, LEAF_GAP = 211.44, 3.0


@pytest.mark.xfail(strict=True, reason="listed miss: the reference is 167.4 um wide against the strip's 160 um")
def test_reference_fits_its_strip_width(reference):
    outline = reference[1].dbbox()
    assert outline.height() <= 36 and outline.width() <= 160


def test_strip_fits_under_the_core(reference, resistor):
    outline = reference[1].dbbox()
    assert outline.height() <= 36
    assert resistor[1].dbbox().width() + LEAF_GAP + outline.width() <= CORE_WIDTH


def test_subcells_carry_their_block_name(reference, resistor):
    for cell in (reference[1], resistor[1]):
        for index in cell.each_child_cell():
            assert cell.layout().cell(index).name.startswith(cell.name + "_")
