# ----------------------------------------------------------------------------
# conftest.py  Shared helpers of the tests
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parents[1] / "layout"))
import kit  # noqa: E402

# Stand-in for the controller's final GDS, which the build makes after the
# tests: the flow's pins on met2 along its south edge, in the order of
# flow/io.tcl, and the south side of its supply ring on met3
CONTROLLER = 69.005
CONTROLLER_PINS = ("SEL_LO", "SEL_HI", "RST", "ATT", "REL", "EN", "AUTO", "RANGE", "CLK", "RANGE_ACT")
CONTROLLER_RING = {"VPWR": (1.86, 2.24, 67.14, 3.24), "VGND": (3.46, 3.84, 65.54, 4.84)}


def write_table(path, columns):
    """A wrdata table as ngspice writes it: a complex column is its name twice, real then imaginary."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = [" ".join(f"{name:<15}" for name in names)]
    rows += [" ".join(f"{value: .8e}" for value in row) for row in np.array(data).T]
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def write_controller(folder):
    layout = kit.new_layout()
    cell = layout.create_cell("pura_ctl")
    kit.rect(cell, "met1", 0, 0, CONTROLLER, CONTROLLER)
    shapes = [("met2", net, (1.54 + 3.22 * index, 0, 1.68 + 3.22 * index, 0.485))
              for index, net in enumerate(CONTROLLER_PINS)]
    shapes += [("met3", net, ring) for net, ring in CONTROLLER_RING.items()]
    for metal, net, shape in shapes:
        kit.rect(cell, metal, *shape)
        kit.rect(cell, metal + "_pin", *shape)
        cell.shapes(kit.layer(layout, metal + "_label")).insert(
            db.DText(net, db.DTrans(db.DVector((shape[0] + shape[2]) / 2, (shape[1] + shape[3]) / 2))))
    layout.write(str(folder / "pura_ctl.gds"))
