# ----------------------------------------------------------------------------
# pura.py  Top cell of the PURA hard block and its abstract
# ----------------------------------------------------------------------------
import argparse
import os

import klayout.db as db

from kit import cuts, layer, new_layout, picture, rect, snap, write

LEAVES  = ("pura_core", "pura_bias", "pura_rout")
PORTS   = ("VDD", "VSS", "VREF", "TIN", "OUT", "RANGE", "AUTO", "EN", "CLK", "RANGE_ACT")
MODE_PINS = ("RANGE", "AUTO", "EN", "CLK", "RANGE_ACT")

# pin directions and uses, in the subcircuit's order
PINS = {
    "VDD":   ("inout",  "POWER"),
    "VSS":   ("inout",  "GROUND"),
    "VREF":  ("input",  "ANALOG"),
    "TIN":   ("input",  "ANALOG"),
    "OUT":   ("output", "ANALOG"),
    "RANGE": ("input",  "SIGNAL"),
    "AUTO":  ("input",  "SIGNAL"),
    "EN":    ("input",  "SIGNAL"),
    "CLK":   ("input",  "SIGNAL"),
    "RANGE_ACT": ("output", "SIGNAL"),
}

# ------------------------------------------------ floorplan (um)
STRIP_Y     = 9.0             # leaves' bottom edge
LEAF_GAP    = 3.0             # between the leaves in the strip
TRACK       = 1.0             # met3 channel track
TRACK_PITCH = 2.5
STUB        = 2.0             # met3 past a pad's edge, holding the via3 array
CHANNEL_GAP = 1.5             # strip top to the first track, last track to the core's stubs
SPACE       = 0.4             # met3 and met4 of two nets, the core's own pad gap
DROP        = 2.0             # supply riser from its track to its rail, east of the strip

# Tracks of the channel between the strip and the core, from the strip upwards.
# A core pad's riser covers every track above its own, so a core net whose pad
# lies over a leaf's pad of another net must take the higher track.
CHANNEL = ("SENSE", "IREF", "VDD", "VSS")
SUPPLIES = {"VSS": (0.0, 2.5), "VDD": (3.5, 6.0)}     # met3 rails along the south edge


# ============================================================================
# Leaves
# ============================================================================
def load_leaves(layout, folder):
    """Read each leaf GDS into the layout; refuse a cell name that two share."""
    owner = {}
    for leaf in LEAVES:
        part = db.Layout()
        part.read(os.path.join(folder, leaf + ".gds"))
        names = {cell.name for cell in part.each_cell()}
        if leaf not in names:
            raise ValueError(f"{leaf}.gds holds no cell {leaf}")
        for name in names:
            if name in owner:
                raise ValueError(f"cell {name} is in both {owner[name]}.gds and {leaf}.gds")
            owner[name] = leaf
        layout.read(os.path.join(folder, leaf + ".gds"))
    return {leaf: layout.cell(leaf) for leaf in LEAVES}


def ports(cell):
    """{port: DBox} of a leaf's met3 pin shapes, named by the met3 labels on them."""
    layout = cell.layout()
    pins = [shape.dbox for shape in cell.shapes(layer(layout, "met3_pin")).each()]
    found = {}
    for shape in cell.shapes(layer(layout, "met3_label")).each():
        text = shape.dtext
        where = [pin for pin in pins if pin.contains(db.DPoint(text.x, text.y))]
        if len(where) != 1:
            raise ValueError(f"{cell.name}: label {text.string} sits on {len(where)} met3 pins")
        found[text.string] = where[0]
    return found


# ============================================================================
# Top cell
# ============================================================================
class Top:
    """The top cell, with every met4 and met3 shape drawn so far for a spacing check."""

    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("pura")
        self.drawn = {"met3": [], "met4": []}

    def place(self, leaf, x, y):
        """Leaf with its bounding box's lower left corner at (x, y); returns its ports."""
        outline = leaf.dbbox()
        move = db.DTrans(db.DVector(x - outline.left, y - outline.bottom))
        self.cell.insert(db.DCellInstArray(leaf.cell_index(), move))
        return {net: move * pad for net, pad in ports(leaf).items()}, move * outline

    def metal(self, name, net, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        margin = SPACE - 0.001
        for other, drawn in self.drawn[name]:
            if other != net and shape.enlarged(margin, margin).overlaps(drawn):
                raise ValueError(f"{name} of {net} runs into {other} at {shape}")
        self.drawn[name].append((net, shape))
        rect(self.cell, name, shape.left, shape.bottom, shape.right, shape.top)
        return shape

    def via3(self, x1, y1, x2, y2):
        cuts(self.cell, "via3", x1, y1, x2, y2)

    def riser(self, net, pad, y_to, up):
        """met3 stub past the pad's outer edge and a met4 riser from it to y_to."""
        if up:
            stub = self.metal("met3", net, pad.left, pad.top, pad.right, pad.top + STUB)
            outer = (stub.center().y, stub.top)
        else:
            stub = self.metal("met3", net, pad.left, pad.bottom - STUB, pad.right, pad.bottom)
            outer = (stub.bottom, stub.center().y)

        # met4 keeps to the stub's outer half, clear of the leaf's own metal
        self.via3(stub.left, outer[0], stub.right, outer[1])
        self.metal("met4", net, stub.left, stub.center().y, stub.right, y_to)

    def pin(self, net, name, shape):
        rect(self.cell, name, shape.left, shape.bottom, shape.right, shape.top)
        rect(self.cell, name + "_pin", shape.left, shape.bottom, shape.right, shape.top)
        self.cell.shapes(layer(self.layout, name + "_label")).insert(
            db.DText(net, db.DTrans(shape.center() - db.DPoint(0, 0))))


def draw_top(layout, leaves):
    top = Top(layout)

    # ------------------------------------------------ strip: output resistor, then reference
    rout, rout_box = top.place(leaves["pura_rout"], 0.0, STRIP_Y)
    bias, bias_box = top.place(leaves["pura_bias"], snap(rout_box.right + LEAF_GAP), STRIP_Y)
    strip_top = max(rout_box.top, bias_box.top)

    # ------------------------------------------------ channel and core
    first = snap(strip_top + STUB + CHANNEL_GAP)
    track_y = {net: (snap(first + k * TRACK_PITCH), snap(first + k * TRACK_PITCH + TRACK))
               for k, net in enumerate(CHANNEL)}
    core_y = snap(track_y[CHANNEL[-1]][1] + CHANNEL_GAP + STUB)
    core, core_box = top.place(leaves["pura_core"], 0.0, core_y)
    width = snap(max(core_box.right, bias_box.right))
    height = core_box.top

    # ------------------------------------------------ AMP joined to FORCE under the core
    amp, force = core["AMP"], core["FORCE"]
    top.metal("met3", "AMP", min(amp.left, force.left), core_y - STUB, max(amp.right, force.right), core_y)

    # ------------------------------------------------ supply rails and drops from the leaves
    for net, (y1, y2) in SUPPLIES.items():
        top.metal("met3", net, 0.0, y1, width, y2)
    for pads in (bias, rout):
        for net in SUPPLIES:
            if net in pads:
                top.riser(net, pads[net], SUPPLIES[net][0], up=False)
                top.via3(pads[net].left, SUPPLIES[net][0], pads[net].right, SUPPLIES[net][1])

    # ------------------------------------------------ channel
    sources = {"IREF": bias["IREF"], "SENSE": rout["SENSE"]}
    drop_x = {"VSS": snap(width - 12.0), "VDD": snap(width - 9.0)}
    for net in CHANNEL:
        y1, y2 = track_y[net]
        pad = core[net]
        top.riser(net, pad, y1, up=False)
        top.via3(pad.left, y1, pad.right, y2)
        if net in sources:
            leaf_pad = sources[net]
            top.riser(net, leaf_pad, y2, up=True)
            top.via3(leaf_pad.left, y1, leaf_pad.right, y2)
            x1, x2 = min(leaf_pad.left, pad.left), max(leaf_pad.right, pad.right)
        else:
            x = drop_x[net]
            rail = SUPPLIES[net]
            top.metal("met4", net, x, rail[0], x + DROP, y2)
            top.via3(x, rail[0], x + DROP, rail[1])
            top.via3(x, y1, x + DROP, y2)
            x1, x2 = min(x, pad.left), max(x + DROP, pad.right)
        top.metal("met3", net, x1, y1, x2, y2)

    # ------------------------------------------------ pins on the block's edge
    for net in ("TIN", "VREF"):
        top.pin(net, "met3", core[net])
    top.pin("OUT", "met3", rout["OUT"])
    # The detector and the controller are not placed yet, so the mode pins
    # stand alone on the east edge and the core's selects stay unwired.
    for index, net in enumerate(MODE_PINS):
        y = snap(core_y + 20.0 + 4.0 * index)
        top.pin(net, "met3", db.DBox(snap(width - 2.0), y, width, snap(y + 2.0)))
    vss, vdd = SUPPLIES["VSS"], SUPPLIES["VDD"]
    top.pin("VSS", "met3", db.DBox(0.0, vss[0], width, vss[1]))
    vdd_x = snap(width - 4.0)
    top.metal("met4", "VDD", vdd_x, 0.0, vdd_x + 2.5, vdd[1])
    top.via3(vdd_x, vdd[0], vdd_x + 2.5, vdd[1])
    top.pin("VDD", "met4", db.DBox(vdd_x, 0.0, snap(vdd_x + 2.5), vss[1]))

    outline = db.DBox(0.0, 0.0, width, height)
    for net, shapes in pin_boxes(top.cell).items():
        for name, shape in shapes:
            if not on_edge(shape, outline):
                raise ValueError(f"pin {net} on {name} is off the block's edge at {shape}")
    return top.cell, outline


def pin_boxes(cell):
    """{net: [(metal, DBox)]} of the top cell's own pins."""
    layout = cell.layout()
    found = {}
    for metal in ("met3", "met4"):
        pins = [shape.dbox for shape in cell.shapes(layer(layout, metal + "_pin")).each()]
        for shape in cell.shapes(layer(layout, metal + "_label")).each():
            text = shape.dtext
            for pin in pins:
                if pin.contains(db.DPoint(text.x, text.y)):
                    found.setdefault(text.string, []).append((metal, pin))
    return found


def on_edge(shape, outline):
    return (abs(shape.left - outline.left) < 1e-6 or abs(shape.right - outline.right) < 1e-6
            or abs(shape.bottom - outline.bottom) < 1e-6 or abs(shape.top - outline.top) < 1e-6)


# ============================================================================
# Abstract
# ============================================================================
LEF_METALS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}


def obstruction(cell, outline, metal):
    """The block's area on one metal, less its own pins there, as rectangles."""
    layout = cell.layout()
    dbu = layout.dbu
    area = db.Region(db.Box(round(outline.left / dbu), round(outline.bottom / dbu),
                            round(outline.right / dbu), round(outline.top / dbu)))
    if metal in ("met3", "met4"):
        area -= db.Region(cell.shapes(layer(layout, metal + "_pin")))
    rectangles = []
    for polygon in area.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            rectangles.append(piece.bbox().to_dtype(dbu))
    return rectangles


def bank_outline(cell):
    """Bounding box of everything on met5 and capm2: the stacked MIM bank."""
    layout = cell.layout()
    found = db.Region()
    for name in ("met5", "capm2"):
        found += db.Region(cell.begin_shapes_rec(layer(layout, name)))
    if found.is_empty():
        raise ValueError("the block holds no met5 or capm2: no MIM bank to cover")
    return found.bbox().to_dtype(layout.dbu)


def lef(cell, outline):
    """LEF abstract of the block from its own pin boxes."""
    def box_line(shape):
        return f"        RECT {shape.left:.3f} {shape.bottom:.3f} {shape.right:.3f} {shape.top:.3f} ;"

    pins = pin_boxes(cell)
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO pura",
             "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;",
             "  FOREIGN pura 0 0 ;",
             f"  SIZE {outline.width():.3f} BY {outline.height():.3f} ;",
             "  SYMMETRY X Y ;"]
    for net in PORTS:
        if net not in pins:
            raise ValueError(f"pin {net} is not drawn")
        direction, use = PINS[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction.upper()} ;", f"    USE {use} ;", "    PORT"]
        for metal, shape in pins[net]:
            lines += [f"      LAYER {metal} ;", box_line(shape)]
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for metal, name in LEF_METALS.items():
        lines.append(f"      LAYER {name} ;")
        lines += [box_line(shape) for shape in obstruction(cell, outline, metal)]
    lines += ["      LAYER met5 ;", box_line(bank_outline(cell))]
    lines += ["  END", "END pura", "", "END LIBRARY", ""]
    return "\n".join(lines)


# ============================================================================
# Output
# ============================================================================
def main():
    parser = argparse.ArgumentParser(description="Draw the top cell pura from its leaf GDS, with its LEF.")
    parser.add_argument("gds", nargs="?", default="build/gds/pura.gds")
    parser.add_argument("--leaves", default="build/gds", help="folder of the leaf GDS")
    parser.add_argument("--lef", default="build/lef/pura.lef")
    parser.add_argument("--png", help="also draw a picture of the layout")
    args = parser.parse_args()

    layout = new_layout()
    cell, outline = draw_top(layout, load_leaves(layout, args.leaves))
    write(layout, args.gds)
    os.makedirs(os.path.dirname(args.lef) or ".", exist_ok=True)
    with open(args.lef, "w") as out:
        out.write(lef(cell, outline))
    print(f"{args.gds}: {outline.width():.2f} x {outline.height():.2f} um, {outline.area():.0f} um2")
    if args.png:
        picture(args.gds, args.png)


if __name__ == "__main__":
    main()
