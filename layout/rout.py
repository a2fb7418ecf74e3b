# ----------------------------------------------------------------------------
# rout.py  Drawn output resistor of PURA
# ----------------------------------------------------------------------------

import argparse

import klayout.db as db

from kit import HEAD, cuts, layer, new_layout, picture, ptap, rect, res_implants, res_strip_across, snap

# ============================================================================
# Geometry
# ============================================================================
# The strips lie along x, stacked dummy, strip, dummy over a substrate tap.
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
BAR         = 1.0      # met1 from the tap to the upper dummy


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
    y = [STRIP_Y, snap(STRIP_Y + pitch), snap(STRIP_Y + 2 * pitch)]
    top = snap(y[2] + WIDTH)

    # dummy, strip, dummy
    res_strip_across(cell, 0, y[0], WIDTH, LENGTH, implants=False)
    res_strip_across(cell, 0, y[1], WIDTH, LENGTH, implants=False)
    res_strip_across(cell, 0, y[2], WIDTH, LENGTH, implants=False)
    res_implants(cell, 0, y[0], TOTAL, top)

    # substrate tap under the row
    ptap(cell, 0, 0, TOTAL, TAP_HEIGHT)
    rect(cell, "psdm", -0.11, TAP_HEIGHT, TOTAL + 0.11, STRIP_Y)

    # dummies to the tap: the lower one's heads straight down, the upper one
    # along its body and down a bar that crosses the strip's body on met1
    for x1 in (0, snap(TOTAL - HEAD_BOX)):
        rect(cell, "met1", x1, TAP_HEIGHT, x1 + HEAD_BOX, y[0])
    middle = snap(y[2] + WIDTH / 2)
    rect(cell, "met1", HEAD_BOX, middle - BAR / 2, TOTAL - HEAD_BOX, middle + BAR / 2)
    bar = snap(TOTAL / 2 - BAR / 2)
    rect(cell, "met1", bar, TAP_HEIGHT, bar + BAR, middle)

    # pads on the bounding box
    bounds = cell.dbbox()
    south, west, north = bounds.bottom, bounds.left, bounds.top
    head_low, head_high = snap(y[1] + 0.1), snap(y[1] + WIDTH - 0.1)

    # OUT on the strip's west head
    out = (west, head_low, snap(west + PAD), snap(head_low + PAD))
    rect(cell, "met2", west, head_low, HEAD_BOX, head_high)
    cuts(cell, "via", 0.1, head_low, HEAD_BOX - 0.1, head_high)
    cuts(cell, "via2", *out)
    label(cell, "OUT", *out)

    # SENSE rises from the east head over the upper dummy's head
    east = snap(TOTAL - HEAD_BOX)
    sense = (snap(TOTAL - PAD), snap(north - PAD), TOTAL, north)
    rect(cell, "met2", east, head_low, TOTAL, head_high)
    rect(cell, "met2", sense[0], head_low, sense[2], north)
    cuts(cell, "via", east + 0.1, head_low, TOTAL - 0.1, head_high)
    cuts(cell, "via2", *sense)
    label(cell, "SENSE", *sense)

    vss = (snap(TOTAL * 0.75), south, snap(TOTAL * 0.75 + PAD), snap(south + PAD))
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
