# ----------------------------------------------------------------------------
# rout.py  Drawn output resistor of PURA
# ----------------------------------------------------------------------------


import klayout.db as db

from kit import (HEAD, arguments, cuts, layer, new_layout, ptap, rect, res_implants, res_strip_across,
                 save, snap)

# ============================================================================
# Geometry
# ============================================================================
# The strips lie along x, stacked dummy, strip, dummy, with a substrate tap
# at their west end.
WIDTH       = 2.85     # characterised width, also for the dummies
LENGTH      = 33.74
GAP         = 0.6      # strip to strip inside one rpm
TAP_WIDTH   = 0.5
TAP_GAP     = 0.5      # poly.9 asks 0.48 from the resistor poly
PAD         = 2.0
PORTS       = ("SENSE", "OUT", "VSS")

STRIP_X     = snap(TAP_WIDTH + TAP_GAP)
TOTAL       = snap(LENGTH + 2 * HEAD)
HEAD_BOX    = HEAD + 0.08
BAR         = 1.0      # met1 along a dummy's body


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
    y = [0.0, pitch, snap(2 * pitch)]
    top = snap(y[2] + WIDTH)
    east = snap(STRIP_X + TOTAL)

    # dummy, strip, dummy
    res_strip_across(cell, STRIP_X, y[0], WIDTH, LENGTH, implants=False)
    res_strip_across(cell, STRIP_X, y[1], WIDTH, LENGTH, implants=False)
    res_strip_across(cell, STRIP_X, y[2], WIDTH, LENGTH, implants=False)
    res_implants(cell, STRIP_X, y[0], east, top)

    # substrate tap at the west end, dummies tied to it
    ptap(cell, 0, 0, TAP_WIDTH, top)
    rect(cell, "psdm", TAP_WIDTH, -0.11, STRIP_X, top + 0.11)
    for bottom in (y[0], y[2]):
        rect(cell, "met1", TAP_WIDTH, bottom, STRIP_X, bottom + WIDTH)
        middle = snap(bottom + WIDTH / 2)
        rect(cell, "met1", STRIP_X + HEAD_BOX, middle - BAR / 2, east - HEAD_BOX, middle + BAR / 2)

    # pads on the bounding box
    bounds = cell.dbbox()
    south, west, north = bounds.bottom, bounds.left, bounds.top
    head_low, head_high = snap(y[1] + 0.1), snap(y[1] + WIDTH - 0.1)

    # OUT on the strip's west head, over the tap
    out = (west, head_low, snap(west + PAD), snap(head_low + PAD))
    rect(cell, "met2", west, head_low, STRIP_X + HEAD_BOX, head_high)
    cuts(cell, "via", STRIP_X + 0.1, head_low, STRIP_X + HEAD_BOX - 0.1, head_high)
    cuts(cell, "via2", *out)
    label(cell, "OUT", *out)

    # SENSE rises from the east head over the upper dummy's head
    head = snap(east - HEAD_BOX)
    sense = (snap(east - PAD), snap(north - PAD), east, north)
    rect(cell, "met2", head, head_low, east, head_high)
    rect(cell, "met2", sense[0], head_low, sense[2], north)
    cuts(cell, "via", head + 0.1, head_low, east - 0.1, head_high)
    cuts(cell, "via2", *sense)
    label(cell, "SENSE", *sense)

    # VSS from the foot of the tap
    vss = (west, south, snap(west + PAD), snap(south + PAD))
    via_stack(cell, 0, 0.1, TAP_WIDTH, 1.5)
    label(cell, "VSS", *vss)

    # lower left corner to the origin
    cell.transform(db.DTrans(-cell.dbbox().p1))
    return cell


def main():
    args = arguments("pura_rout")
    layout = new_layout()
    save(layout, draw_rout(layout), args.gds, args.png)


if __name__ == "__main__":
    main()
