# ----------------------------------------------------------------------------
# rout.py  Drawn output resistor of PURA
# ----------------------------------------------------------------------------

import argparse

import klayout.db as db

from kit import HEAD, cuts, layer, new_layout, picture, ptap, rect, res_implants, res_strip, snap

# ============================================================================
# Geometry
# ============================================================================
WIDTH       = 2.85     # characterised width, also for the dummies
LENGTH      = 33.74
GAP         = 0.6      # strip to strip inside one rpm
TAP_HEIGHT  = 0.5
TAP_GAP     = 0.5      # poly.9 asks 0.48 from the resistor poly
PAD         = 2.0
PORTS       = ("SENSE", "OUT", "VSS")

STRIP_Y     = snap(TAP_HEIGHT + TAP_GAP)
TOTAL       = snap(LENGTH + 2 * HEAD)
HEAD_BOX    = HEAD + 0.08


def label(cell, net, x1, y1, x2, y2):
    """met3 port pad with its pin shape and label."""
    rect(cell, "met3", x1, y1, x2, y2)
    rect(cell, "met3_pin", x1, y1, x2, y2)
    cell.shapes(layer(cell.layout(), "met3_label")).insert(
        db.DText(net, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def via_stack(cell, x1, y1, x2, y2):
    """met1 to met3 through met2 over one box."""
    rect(cell, "met2", x1, y1, x2, y2)
    cuts(cell, "via", x1, y1, x2, y2)
    cuts(cell, "via2", x1, y1, x2, y2)


def draw_rout(layout):
    cell = layout.create_cell("pura_rout")
    pitch = snap(WIDTH + GAP)
    x = [0.0, pitch, snap(2 * pitch)]
    top = snap(STRIP_Y + TOTAL)

    # dummy, strip, dummy
    res_strip(cell, x[0], STRIP_Y, WIDTH, LENGTH, implants=False)
    res_strip(cell, x[1], STRIP_Y, WIDTH, LENGTH, implants=False)
    res_strip(cell, x[2], STRIP_Y, WIDTH, LENGTH, implants=False)
    res_implants(cell, x[0], STRIP_Y, x[2] + WIDTH, top)

    # substrate tap under the row, dummies tied to it
    ptap(cell, x[0], 0, x[2] + WIDTH, TAP_HEIGHT)
    rect(cell, "psdm", x[0] - 0.11, TAP_HEIGHT, x[2] + WIDTH + 0.11, STRIP_Y)
    for left in (x[0], x[2]):
        middle = left + WIDTH / 2
        rect(cell, "met1", middle - 0.5, TAP_HEIGHT, middle + 0.5, top - 0.5)

    # pads on the bounding box
    bounds = cell.dbbox()
    south, west, north = bounds.bottom, bounds.left, bounds.top
    centre = snap(x[1] + WIDTH / 2)

    sense = (snap(centre - PAD / 2), snap(north - PAD), snap(centre + PAD / 2), north)
    rect(cell, "met2", sense[0], top - HEAD_BOX + 0.1, sense[2], top - 0.1)
    cuts(cell, "via", sense[0], top - HEAD_BOX + 0.1, sense[2], top - 0.1)
    cuts(cell, "via2", sense[0], sense[1], sense[2], top - 0.1)
    label(cell, "SENSE", *sense)

    # OUT leaves the lower head on met2 over the left dummy's head
    out = (west, STRIP_Y, snap(west + PAD), snap(STRIP_Y + PAD))
    rect(cell, "met2", west, STRIP_Y + 0.1, x[1] + WIDTH, STRIP_Y + HEAD_BOX - 0.1)
    cuts(cell, "via", x[1], STRIP_Y + 0.1, x[1] + WIDTH, STRIP_Y + HEAD_BOX - 0.1)
    cuts(cell, "via2", west, STRIP_Y + 0.1, snap(west + PAD), snap(STRIP_Y + PAD))
    label(cell, "OUT", *out)

    vss = (snap(x[2] + WIDTH - PAD), south, snap(x[2] + WIDTH), snap(south + PAD))
    via_stack(cell, vss[0], 0, vss[2], TAP_HEIGHT)
    label(cell, "VSS", *vss)

    # lower left corner to the origin
    cell.transform(db.DTrans(-cell.dbbox().p1))
    return cell


def main():
    parser = argparse.ArgumentParser(description="Draw pura_rout into a GDS file.")
    parser.add_argument("gds", nargs="?", default="build/gds/pura_rout.gds")
    parser.add_argument("--png", help="also draw a picture of the layout")
    args = parser.parse_args()

    layout = new_layout()
    cell = draw_rout(layout)
    layout.write(args.gds)
    box = cell.dbbox()
    print(f"{args.gds}: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")
    if args.png:
        picture(args.gds, args.png)


if __name__ == "__main__":
    main()
