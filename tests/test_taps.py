# ----------------------------------------------------------------------------
# test_taps.py  Every tap of the drawn blocks tied by metal
# ----------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import klayout.db as db
import pytest

LAYOUT = Path(__file__).resolve().parents[1] / "layout"
sys.path.append(str(LAYOUT))
import bias  # noqa: E402
import core  # noqa: E402
import det  # noqa: E402
import kit  # noqa: E402
from conftest import write_controller  # noqa: E402
import rout  # noqa: E402

# layout/pura.py shares its name with the measurement package, so it is loaded by path
_spec = importlib.util.spec_from_file_location("pura_top_script", LAYOUT / "pura.py")
top_script = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(top_script)

# Magic joins every p-tap into one substrate node and every tap into its well,
# so only metal counts here: tap, li and the metals through their cuts. A
# via3 or via4 over a MIM plate (capm, capm2) lands on the plate, not on the
# metal under it, so those cuts join nothing.
CONDUCTORS = ("tap", "li", "met1", "met2", "met3", "met4", "met5")
CUTS = (("licon", "tap", "li"), ("mcon", "li", "met1"), ("via", "met1", "met2"),
        ("via2", "met2", "met3"), ("via3", "met3", "met4"), ("via4", "met4", "met5"))
PLATES = {"via3": "capm", "via4": "capm2"}
LABELLED = ("li", "met1", "met2", "met3", "met4", "met5")


# ============================================================================
# Metal connectivity
# ============================================================================

def inside_point(polygon):
    """A point just inside a polygon, rings included."""
    for edge in polygon.each_edge():
        middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
        dx, dy = edge.dx(), edge.dy()
        length = max(abs(dx), abs(dy))
        if length == 0:
            continue
        for sign in (1, -1):
            point = db.Point(middle.x - sign * dy * 10 // length, middle.y + sign * dx * 10 // length)
            if polygon.inside(point):
                return point
    raise ValueError(f"no point found inside {polygon}")


def tap_nets(layout, cell):
    """[(tap island, names of its metal net, its source and drain diffusion)] of a cell, which
    is flattened first, so every net and shape is the top cell's."""
    cell.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {}
    for name in CONDUCTORS + tuple(cut for cut, _, _ in CUTS):
        regions[name] = l2n.make_layer(kit.layer(layout, name), name)
    for cut, plate in PLATES.items():
        over_plate = l2n.make_layer(kit.layer(layout, plate), plate)
        regions[cut] = regions[cut] - over_plate
        l2n.register(regions[cut], cut + "_off_plate")
    # source and drain diffusion, so a body net can be told by its own devices
    diffusion = l2n.make_layer(kit.layer(layout, "diff"), "diff")
    poly = l2n.make_layer(kit.layer(layout, "poly"), "poly")
    regions["sd"] = diffusion - poly
    l2n.register(regions["sd"], "sd")
    for name in regions:
        l2n.connect(regions[name])
    l2n.connect(regions["sd"], regions["licon"])
    for cut, below, above in CUTS:
        l2n.connect(regions[below], regions[cut])
        l2n.connect(regions[cut], regions[above])
    for metal in LABELLED:
        text = l2n.make_text_layer(kit.layer(layout, metal + "_label"), metal + "_label")
        l2n.connect(regions[metal], text)
    l2n.extract_netlist()

    islands = db.Region(cell.begin_shapes_rec(kit.layer(layout, "tap"))).merged()
    found = []
    for island in islands.each():
        net = l2n.probe_net(regions["tap"], inside_point(island))
        names = set(net.name.split(",")) if net is not None and net.name else set()
        devices = l2n.shapes_of_net(net, regions["sd"], True) if net is not None else db.Region()
        found.append((island, names, devices))
    return found


def isolated_well(layout, cell, island):
    """The n-well of an n-tap, or the deep n-well around a p-tap, as a region; empty for the substrate."""
    wells = {name: db.Region(cell.begin_shapes_rec(kit.layer(layout, name))).merged() for name in ("nwell", "dnwell")}
    tap = db.Region(island)
    n_type = not (tap & db.Region(cell.begin_shapes_rec(kit.layer(layout, "nsdm")))).is_empty()
    well = wells["nwell"] if n_type else wells["dnwell"]
    return well.interacting(tap)


def loose_taps(layout, cell):
    """Tap islands whose metal net carries no label, unless it is a body net: a tap
    of an isolated well joined to the sources of that well's own devices."""
    loose = []
    for island, names, devices in tap_nets(layout, cell):
        if names:
            continue
        well = isolated_well(layout, cell, island)
        if not well.is_empty() and not (devices & well).is_empty():
            continue
        box = island.bbox()
        loose.append(f"tap at ({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) to "
                     f"({box.right / 1000:.3f}, {box.top / 1000:.3f}) um")
    return loose


# ============================================================================
# Drawn blocks
# ============================================================================

def test_reference_taps_tied_by_metal():
    layout = kit.new_layout()
    cell, _ = bias.draw_bias(layout)
    loose = loose_taps(layout, cell)
    assert not loose, "taps of pura_bias tied to no port by metal: " + "; ".join(loose)


def test_output_resistor_taps_tied_by_metal():
    layout = kit.new_layout()
    cell = rout.draw_rout(layout)
    loose = loose_taps(layout, cell)
    assert not loose, "taps of pura_rout tied to no port by metal: " + "; ".join(loose)


def test_core_taps_tied_by_metal():
    layout = kit.new_layout()
    cell, _ = core.draw_core(layout)
    loose = loose_taps(layout, cell)
    assert not loose, "taps of pura_core tied to no port by metal: " + "; ".join(loose)


def test_detector_taps_tied_by_metal():
    layout = kit.new_layout()
    cell = det.draw_det(layout)
    loose = loose_taps(layout, cell)
    assert not loose, "taps of pura_det tied to no port by metal: " + "; ".join(loose)


def test_top_taps_tied_by_metal(tmp_path):
    scripts = (("pura_core", core.draw_core), ("pura_bias", bias.draw_bias), ("pura_rout", rout.draw_rout),
               ("pura_det", det.draw_det))
    for name, script in scripts:
        layout = kit.new_layout()
        script(layout)
        kit.write(layout, str(tmp_path / f"{name}.gds"))
    write_controller(tmp_path)
    layout = kit.new_layout()
    cell, _ = top_script.draw_top(layout, top_script.load_leaves(layout, str(tmp_path)))
    loose = loose_taps(layout, cell)
    assert not loose, "taps of pura tied to no port by metal: " + "; ".join(loose)


# ============================================================================
# The check itself
# ============================================================================

def probe_cell(link):
    """A substrate tap under a labelled pad, and a second tap joined to it by met1 or not."""
    layout = kit.new_layout()
    cell = layout.create_cell("pura_probe")
    kit.ptap(cell, 0, 0, 4, 0.5)
    kit.ptap(cell, 0, 3, 4, 3.5)
    kit.via1(cell, 1, 0.25)
    kit.rect(cell, "met2", 0.84, 0.09, 3.16, 0.41)
    kit.cuts(cell, "via2", 1.5, 0.0, 3.0, 0.5)
    kit.rect(cell, "met3", 1.5, -1.0, 3.0, 0.5)
    cell.shapes(kit.layer(layout, "met3_label")).insert(db.DText("VSS", db.DTrans(db.DVector(2.25, -0.5))))
    if link:
        kit.rect(cell, "met1", 3.5, 0.0, 4.0, 3.5)
    return layout, cell


def test_check_passes_a_linked_tap():
    layout, cell = probe_cell(link=True)
    assert loose_taps(layout, cell) == []


def test_check_finds_a_tap_tied_only_through_the_well():
    layout, cell = probe_cell(link=False)
    loose = loose_taps(layout, cell)
    assert len(loose) == 1 and "(0.000, 3.000)" in loose[0]


def test_check_finds_a_tap_under_an_unlabelled_wire():
    layout, cell = probe_cell(link=True)
    cell.shapes(kit.layer(layout, "met3_label")).clear()
    assert len(loose_taps(layout, cell)) == 2
