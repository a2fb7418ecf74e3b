# ----------------------------------------------------------------------------
# test_stress.py  Diffusion lengths read from a GDS, and the IREF shift
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from pura import stress
from pura.stress import Group
from pura.wrdata import MeasurementError


def um(value):
    return round(value * 1000)


def write_gds(path, diffusions, gates):
    """A pura_bias cell holding diffusion and poly boxes given in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(stress.CELL)
    for name, boxes in ((stress.DIFF, diffusions), (stress.POLY, gates)):
        index = layout.layer(*name)
        for x1, y1, x2, y2 in boxes:
            cell.shapes(index).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    layout.write(str(path))
    return path


# Device A: three fingers of 2/1 from the left end. Device B: one finger
# near the right end. Device C: one finger standing, its channel along y.
ROW = (0.0, 0.0, 6.0, 2.0)
FINGERS = {
    "A": [(0.29, 0.0, 1.29, 2.0), (1.58, 0.0, 2.58, 2.0), (2.87, 0.0, 3.87, 2.0)],
    "B": [(4.5, 0.0, 5.5, 2.0)],
    "C": [(10.0, 1.0, 12.0, 1.5)],
}
COLUMN = (10.0, 0.0, 12.0, 4.0)


def poly_over(finger):
    """The finger's poly, run past the diffusion as a drawn gate is."""
    x1, y1, x2, y2 = finger
    if x2 - x1 < y2 - y1:
        return (x1, y1 - 0.13, x2, y2 + 0.13)
    return (x1 - 0.13, y1, x2 + 0.13, y2)


@pytest.fixture
def drawn(tmp_path):
    gates = [poly_over(finger) for boxes in FINGERS.values() for finger in boxes]
    return write_gds(tmp_path / "pura_bias.gds", [ROW, COLUMN], gates)


def groups_of(path, fingers=FINGERS):
    gates, diffusion = stress.read_layout(path)
    return stress.diffusion_groups(fingers, gates, diffusion)


# ------------------------------------------------ reader

def test_known_geometry_gives_known_lengths(drawn):
    groups = groups_of(drawn)
    assert groups["A"] == [Group(3, pytest.approx(0.29), pytest.approx(2.13), pytest.approx(0.29))]
    assert groups["B"] == [Group(1, pytest.approx(4.5), pytest.approx(0.5), 0.0)]


def test_standing_device_reads_along_y(drawn):
    assert groups_of(drawn)["C"] == [Group(1, pytest.approx(1.0), pytest.approx(2.5), 0.0)]


def test_device_split_by_another_is_two_groups(tmp_path):
    fingers = {"A": [(0.29, 0.0, 1.29, 2.0), (2.87, 0.0, 3.87, 2.0)], "B": [(1.58, 0.0, 2.58, 2.0)]}
    path = write_gds(tmp_path / "pura_bias.gds", [(0.0, 0.0, 4.16, 2.0)],
                     [poly_over(finger) for boxes in fingers.values() for finger in boxes])
    groups = groups_of(path, fingers)
    assert [(group.count, group.sa, group.sb) for group in groups["A"]] == [(1, 0.29, pytest.approx(2.87)),
                                                                            (1, pytest.approx(2.87), 0.29)]


def test_missing_device_fails(drawn):
    fingers = dict(FINGERS, D=[(7.0, 0.0, 8.0, 2.0)])
    with pytest.raises(MeasurementError, match="D: no drawn gate"):
        groups_of(drawn, fingers)


def test_gate_of_no_device_fails(drawn):
    fingers = {name: boxes for name, boxes in FINGERS.items() if name != "B"}
    with pytest.raises(MeasurementError, match="belong to no device"):
        groups_of(drawn, fingers)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        stress.read_layout(tmp_path / "pura_bias.gds")


def test_gds_without_the_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("other")
    layout.write(str(tmp_path / "other.gds"))
    with pytest.raises(MeasurementError, match="no cell pura_bias"):
        stress.read_layout(tmp_path / "other.gds")


# ------------------------------------------------ schematic copy

SCHEMATIC = """.subckt pura_bias VDD VSS IREF
XA   d  g  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=6  l=1  nf=3  ad=0.6  as=0.9  pd=6  ps=9   $ size
XB   d  g  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2  l=1  nf=1  ad=0.2  as=0.2  pd=2  ps=2   $ size
.ends pura_bias
"""
GROUPS = {"XA": [Group(2, 0.29, 2.5, 0.29), Group(1, 3.0, 0.29, 0.0)], "XB": [Group(1, 4.5, 0.5, 0.0)]}


def test_copy_splits_each_device_into_its_groups():
    text = stress.stressed_copy(SCHEMATIC, GROUPS, "pura_bias_stressed")
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert [line[0] for line in lines] == ["XA_0", "XA_1", "XB_0"]
    first = dict(item.split("=") for item in lines[0][6:])
    assert float(first["w"]) == pytest.approx(4.0) and float(first["nf"]) == 2
    assert float(first["as"]) == pytest.approx(0.6) and float(first["sb"]) == pytest.approx(2.5)
    assert ".subckt pura_bias_stressed VDD VSS IREF" in text and ".ends pura_bias_stressed" in text


def test_plain_copy_has_no_stress():
    text = stress.stressed_copy(SCHEMATIC, GROUPS, "pura_bias_plain", stress=False)
    assert "sa=" not in text and "XA_1" in text


def test_device_not_drawn_fails():
    with pytest.raises(MeasurementError, match="XB is in the schematic but was not found"):
        stress.stressed_copy(SCHEMATIC, {"XA": GROUPS["XA"]}, "copy")


def test_finger_count_mismatch_fails():
    with pytest.raises(MeasurementError, match="nf=3 but 2 drawn fingers"):
        stress.stressed_copy(SCHEMATIC, dict(GROUPS, XA=GROUPS["XA"][:1]), "copy")


def test_unreadable_parameter_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        stress.stressed_copy(SCHEMATIC.replace("w=6", "w=six"), GROUPS, "copy")


# ------------------------------------------------ shift

def test_shift_known_answer_and_sign():
    assert stress.shift({"iref_drawn_ua": 2.0, "iref_plain_ua": 2.0, "iref_stress_ua": 2.1})[2] == pytest.approx(5.0)
    assert stress.shift({"iref_drawn_ua": 2.0, "iref_plain_ua": 2.0, "iref_stress_ua": 1.9})[2] == pytest.approx(-5.0)


def test_shift_of_a_dead_reference_fails():
    with pytest.raises(MeasurementError, match="did not start"):
        stress.shift({"iref_drawn_ua": 2.0, "iref_plain_ua": 2.0, "iref_stress_ua": 1e-5})


def test_shift_with_a_missing_figure_fails():
    with pytest.raises(MeasurementError, match="no iref_plain_ua"):
        stress.shift({"iref_drawn_ua": 2.0, "iref_stress_ua": 2.1})


def test_copy_unlike_the_drawn_reference_fails():
    with pytest.raises(MeasurementError, match="not the drawn circuit"):
        stress.shift({"iref_drawn_ua": 2.0, "iref_plain_ua": 2.1, "iref_stress_ua": 2.1})


def test_drawn_reference_maps_every_device():
    """Every MOS of the schematic has drawn fingers in the reference's own script."""
    fingers = stress.drawn_fingers()
    text = stress.SCHEMATIC.read_text()
    devices = {line.split()[0] for line in text.splitlines() if line.startswith("X") and "fet" in line}
    assert devices == set(fingers)
