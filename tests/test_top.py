# ----------------------------------------------------------------------------
# test_top.py  Top cell assembly and its abstract
# ----------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import klayout.db as db
import pytest

LAYOUT = Path(__file__).resolve().parents[1] / "layout"
sys.path.append(str(LAYOUT))
import kit  # noqa: E402
from conftest import write_controller  # noqa: E402

# layout/pura.py shares its name with the measurement package, so it is loaded by path
_spec = importlib.util.spec_from_file_location("pura_top_script", LAYOUT / "pura.py")
top_script = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(top_script)

# stand-in leaves: size and port pads (edge, position along it)
LEAVES = {
    "pura_core": ((200.0, 150.0), {"TIN": ("west", 100.0), "VREF": ("west", 10.0), "SEL_LO": ("east", 2.4),
                                   "SEL_HI": ("east", 4.9), "SENSE": ("south", 10.0), "VSS": ("south", 30.0),
                                   "VDD": ("south", 50.0), "AMP": ("south", 80.0), "FORCE": ("south", 84.0),
                                   "IREF": ("south", 120.0)}),
    "pura_bias": ((90.0, 25.0), {"VDD": ("south", 10.0), "VSS": ("south", 40.0), "IREF": ("north", 70.0),
                                 "IDET": ("north", 60.0), "EN": ("north", 50.0)}),
    "pura_rout": ((40.0, 10.0), {"OUT": ("west", 4.0), "SENSE": ("north", 20.0), "VSS": ("south", 30.0)}),
    "pura_det":  ((50.0, 100.0), {"SENSE": ("west", 5.0), "VREF": ("west", 10.0), "IDET": ("west", 15.0),
                                  "EN": ("north", 5.0), "AUTO": ("north", 10.0), "SEL": ("north", 15.0),
                                  "RST": ("north", 20.0), "ATT": ("north", 25.0), "REL": ("north", 30.0),
                                  "VDD": ("south", 10.0), "VSS": ("south", 20.0)}),
}


def pad_box(size, edge, along):
    width, height = size
    if edge == "west":
        return (0, along, 2, along + 2)
    if edge == "east":
        return (width - 2, along, width, along + 2)
    if edge == "south":
        return (along, 0, along + 2, 2)
    return (along, height - 2, along + 2, height)


def write_leaf(folder, name, size, pads, extra=None):
    layout = kit.new_layout()
    cell = layout.create_cell(name)
    kit.rect(cell, "met1", 0, 0, *size)
    if name == "pura_core":
        kit.rect(cell, "met5", 20, 60, 180, 140)
    for net, (edge, along) in pads.items():
        shape = pad_box(size, edge, along)
        kit.rect(cell, "met3", *shape)
        kit.rect(cell, "met3_pin", *shape)
        cell.shapes(kit.layer(layout, "met3_label")).insert(
            db.DText(net, db.DTrans(db.DVector((shape[0] + shape[2]) / 2, (shape[1] + shape[3]) / 2))))
    if extra:
        layout.create_cell(extra)
        cell.insert(db.CellInstArray(layout.cell(extra).cell_index(), db.Trans()))
    layout.write(str(folder / f"{name}.gds"))


@pytest.fixture
def leaves(tmp_path):
    for name, (size, pads) in LEAVES.items():
        write_leaf(tmp_path, name, size, pads)
    write_controller(tmp_path)
    return tmp_path


def draw(folder):
    """The top cell and its outline; the layout that owns them rides along on the cell."""
    layout = kit.new_layout()
    cell, outline = top_script.draw_top(layout, top_script.load_leaves(layout, str(folder)))
    draw.layouts.append(layout)
    return cell, outline


draw.layouts = []


def test_every_pin_on_the_edge_and_on_its_metal(leaves):
    cell, outline = draw(leaves)
    pins = top_script.pin_boxes(cell)
    assert set(pins) == set(top_script.PORTS)
    for net, shapes in pins.items():
        for metal, shape in shapes:
            assert top_script.on_edge(shape, outline), net


def test_analog_pins_on_one_side_away_from_range(leaves):
    cell, outline = draw(leaves)
    pins = top_script.pin_boxes(cell)
    for net in ("TIN", "VREF", "OUT"):
        assert pins[net][0][1].left == pytest.approx(outline.left)
    assert pins["RANGE"][0][1].right == pytest.approx(outline.right)


def test_lef_has_block_pins_and_obstructions(leaves):
    cell, outline = draw(leaves)
    text = top_script.lef(cell, outline)
    assert "CLASS BLOCK ;" in text
    for net in top_script.PORTS:
        assert f"  PIN {net}\n" in text
    obs = text.split("  OBS")[1]
    for metal in ("li1", "met1", "met2", "met3", "met4", "met5"):
        assert f"LAYER {metal} ;" in obs
    assert "RECT 20.000 " in obs.split("LAYER met5 ;")[1]
    assert f"SIZE {outline.width():.3f} BY {outline.height():.3f} ;" in text


def test_obstruction_leaves_the_pins_open(leaves):
    cell, outline = draw(leaves)
    pins = top_script.pin_boxes(cell)
    covered = top_script.obstruction(cell, outline, "met3")
    tin = pins["TIN"][0][1]
    assert not any(shape.overlaps(tin) for shape in covered)
    total = sum(shape.area() for shape in covered)
    pin_area = sum(shape.area() for net in pins for metal, shape in pins[net] if metal == "met3")
    assert total == pytest.approx(outline.area() - pin_area)


def test_two_leaves_sharing_a_cell_name_are_refused(tmp_path):
    for name, (size, pads) in LEAVES.items():
        write_leaf(tmp_path, name, size, pads, extra="unit")
    write_controller(tmp_path)
    with pytest.raises(ValueError, match="cell unit is in both"):
        draw(tmp_path)


def test_a_missing_port_fails(tmp_path):
    for name, (size, pads) in LEAVES.items():
        pads = {net: place for net, place in pads.items() if not (name == "pura_bias" and net == "IREF")}
        write_leaf(tmp_path, name, size, pads)
    write_controller(tmp_path)
    with pytest.raises(KeyError):
        draw(tmp_path)
