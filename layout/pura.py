# ----------------------------------------------------------------------------
# pura.py  Top cell of the PURA hard block and its abstract
# ----------------------------------------------------------------------------
import argparse
import math
import os

import klayout.db as db

from kit import RING, cuts, layer, new_layout, picture, rect, snap, tap_ring, write

LEAVES  = ("pura_core", "pura_bias", "pura_rout", "pura_det", "pura_ctl")
PORTS   = ("VDD", "VSS", "VREF", "TIN", "OUT", "RANGE", "AUTO", "EN", "CLK", "RANGE_ACT")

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
SITE        = (0.46, 2.72)    # standard-cell placement grid of the block's outline

# Tracks of the channel between the strip and the core, from the strip upwards.
# A core pad's riser covers every track above its own, so a core net whose pad
# lies over a leaf's pad of another net must take the higher track.
CHANNEL = ("EN", "IDET", "SENSE", "IREF", "VDD", "VSS")
SUPPLIES = {"VSS": (0.0, 2.5), "VDD": (3.5, 6.0)}     # met3 rails along the south edge

# met4 lanes between the core and the detector, from the core eastwards,
# clear of the capm.11 spacing to the core's MIM bank
LANE_OFFSET = 2.0
LANE        = 0.6
LANE_PITCH  = 1.2
LANES       = ("SEL_LO", "SEL_HI", "EN", "VREF", "IDET", "SENSE")

# The supply lanes run from the rails straight up to the south side of the
# controller's ring, so the controller overhangs them.
SUPPLY_LANES = ("VSS", "VDD")
SUPPLY_WIDTH = 1.6
SUPPLY_PITCH = 2.4
RING_REACH   = 5.5        # controller's west edge to the VSS lane, between two pins

# VREF crosses the core just above its south edge, under the core's own met3
VREF_WIRE   = (8.9, 9.9)      # above the core's south edge

# Digital channel under the controller, met3, from the controller downwards.
# The detector's port SEL is the net SEL_HI.
DIGITAL       = ("SEL_LO", "SEL_HI", "RST", "ATT", "REL", "EN", "AUTO", "RANGE", "CLK", "RANGE_ACT")
DIGITAL_TRACK = 0.8
DIGITAL_PITCH = 1.8
DETECTOR_NET  = {"SEL": "SEL_HI"}
EAST_PINS     = ("RANGE", "AUTO", "EN", "CLK", "RANGE_ACT")
CTL_SUPPLY    = {"VPWR": "VDD", "VGND": "VSS"}

# substrate taps around the controller, tied to VSS where its lane crosses them
RING_GAP     = 0.71       # controller's edge to the ring
RING_FOOT    = 0.5        # the tie's via stack, over the ring's south side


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


def ports(cell, metals=("met3",)):
    """{port: DBox} of a leaf's pin shapes, named by the labels on them."""
    layout = cell.layout()
    found = {}
    for metal in metals:
        pins = [shape.dbox for shape in cell.shapes(layer(layout, metal + "_pin")).each()]
        for shape in cell.shapes(layer(layout, metal + "_label")).each():
            text = shape.dtext
            where = [pin for pin in pins if pin.contains(db.DPoint(text.x, text.y))]
            if len(where) != 1:
                raise ValueError(f"{cell.name}: label {text.string} sits on {len(where)} {metal} pins")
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

    def place(self, leaf, x, y, metals=("met3",)):
        """Leaf with its bounding box's lower left corner at (x, y); returns its ports."""
        outline = leaf.dbbox()
        move = db.DTrans(db.DVector(x - outline.left, y - outline.bottom))
        self.cell.insert(db.DCellInstArray(leaf.cell_index(), move))
        return {net: move * pad for net, pad in ports(leaf, metals).items()}, move * outline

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
    core_right = core_box.right

    # ------------------------------------------------ detector east of the core's lanes
    lane_x = {net: snap(core_right + LANE_OFFSET + k * LANE_PITCH) for k, net in enumerate(LANES)}
    first_supply = lane_x[LANES[-1]] + LANE + SUPPLY_PITCH - SUPPLY_WIDTH
    supply_x = {net: snap(first_supply + k * SUPPLY_PITCH) for k, net in enumerate(SUPPLY_LANES)}
    det_x = snap(supply_x[SUPPLY_LANES[-1]] + SUPPLY_WIDTH + CHANNEL_GAP)
    det, det_box = top.place(leaves["pura_det"], det_x, STRIP_Y)
    det = {DETECTOR_NET.get(net, net): pad for net, pad in det.items()}

    # ------------------------------------------------ controller in the north-east corner
    ctl_cell = leaves["pura_ctl"]
    ctl_size = ctl_cell.dbbox()
    digital_height = len(DIGITAL) * DIGITAL_PITCH + 2 * CHANNEL_GAP
    ctl_x = snap(supply_x["VSS"] - RING_REACH)
    ctl_y = snap(max(core_box.top - ctl_size.height(), det_box.top + STUB + digital_height))
    ctl, ctl_box = top.place(ctl_cell, ctl_x, ctl_y, metals=("met2", "met3"))
    for pin, net in CTL_SUPPLY.items():
        ctl[net] = ctl.pop(pin)

    # outline on the standard-cell grid
    ring = ctl_box.enlarged(RING_GAP + RING, RING_GAP + RING)
    width = math.ceil((max(ctl_box.right, det_box.right) + 2 * CHANNEL_GAP) / SITE[0] - 1e-6) * SITE[0]
    height = math.ceil(ring.top / SITE[1] - 1e-6) * SITE[1]
    width, height = snap(width), snap(height)

    # ------------------------------------------------ AMP joined to FORCE under the core
    amp, force = core["AMP"], core["FORCE"]
    top.metal("met3", "AMP", min(amp.left, force.left), core_y - STUB, max(amp.right, force.right), core_y)

    # ------------------------------------------------ supply rails and drops from the leaves
    for net, (y1, y2) in SUPPLIES.items():
        top.metal("met3", net, 0.0, y1, width, y2)
    for pads in (bias, rout, det):
        for net in SUPPLIES:
            if net in pads:
                top.riser(net, pads[net], SUPPLIES[net][0], up=False)
                top.via3(pads[net].left, SUPPLIES[net][0], pads[net].right, SUPPLIES[net][1])

    # ------------------------------------------------ channel
    # EN, IDET and SENSE run on to their lanes east of the core.
    sources = {"IREF": bias["IREF"], "SENSE": rout["SENSE"], "IDET": bias["IDET"], "EN": bias["EN"]}
    drop_x = {"VSS": snap(core_right - 12.0), "VDD": snap(core_right - 9.0)}
    for net in CHANNEL:
        y1, y2 = track_y[net]
        x1, x2 = [], []
        # core pads drop onto their track, the strip's pads rise to it
        for pads, reach, up in ((core, y1, False), (sources, y2, True)):
            if net in pads:
                pad = pads[net]
                top.riser(net, pad, reach, up=up)
                top.via3(pad.left, y1, pad.right, y2)
                x1.append(pad.left)
                x2.append(pad.right)
        if net in drop_x:
            x = drop_x[net]
            rail = SUPPLIES[net]
            top.metal("met4", net, x, rail[0], x + DROP, y2)
            top.via3(x, rail[0], x + DROP, rail[1])
            top.via3(x, y1, x + DROP, y2)
            x1.append(x)
            x2.append(x + DROP)
        if net in lane_x:
            x2.append(lane_x[net] + LANE)
        top.metal("met3", net, min(x1), y1, max(x2), y2)

    # ------------------------------------------------ VREF under the core's south edge
    vref = core["VREF"]
    wire = (snap(core_y + VREF_WIRE[0]), snap(core_y + VREF_WIRE[1]))
    top.metal("met3", "VREF", vref.left, wire[0], vref.right, vref.bottom + 0.5)
    top.metal("met3", "VREF", vref.left, wire[0], lane_x["VREF"] + LANE, wire[1])

    # ------------------------------------------------ lanes between the core and the detector
    # Each lane meets its wire's end and, for the detector's inputs, a met3
    # stub over to the detector's pad.
    ends = {net: [] for net in LANES}
    for net in ("EN", "IDET", "SENSE"):
        ends[net].append(track_y[net])
    ends["VREF"].append(wire)
    for net in ("SEL_LO", "SEL_HI"):
        pad = core[net]
        top.metal("met3", net, pad.left, pad.bottom, lane_x[net] + LANE, pad.top)
        ends[net].append((pad.bottom, pad.top))
    for net in ("VREF", "IDET", "SENSE"):
        pad = det[net]
        top.metal("met3", net, lane_x[net], pad.bottom, pad.right, pad.top)
        ends[net].append((pad.bottom, pad.top))

    # ------------------------------------------------ digital channel under the controller
    digital_top = snap(ctl_y - CHANNEL_GAP)
    digital_y = {net: (snap(digital_top - k * DIGITAL_PITCH - DIGITAL_TRACK), snap(digital_top - k * DIGITAL_PITCH))
                 for k, net in enumerate(DIGITAL)}
    for net in ("SEL_LO", "SEL_HI", "EN"):
        ends[net].append(digital_y[net])
    for net, spans in ends.items():
        x = lane_x[net]
        low, high = min(y1 for y1, y2 in spans), max(y2 for y1, y2 in spans)
        top.metal("met4", net, x, low, x + LANE, high)
        for y1, y2 in merged(spans):
            top.via3(x, y1, x + LANE, y2)

    for net in DIGITAL:
        y1, y2 = digital_y[net]
        xs = []
        if net in ctl:
            pin = ctl[net]
            centre = pin.center().x
            rect(top.cell, "met2", centre - 0.07, y1 + 0.2, centre + 0.07, pin.top)
            rect(top.cell, "met2", centre - 0.2, (y1 + y2) / 2 - 0.2, centre + 0.2, (y1 + y2) / 2 + 0.2)
            cuts(top.cell, "via2", centre - 0.2, (y1 + y2) / 2 - 0.2, centre + 0.2, (y1 + y2) / 2 + 0.2)
            xs += [centre - 0.2, centre + 0.2]
        if net in det:
            pad = det[net]
            top.riser(net, pad, y2, up=True)
            top.via3(pad.left, y1, pad.right, y2)
            xs += [pad.left, pad.right]
        if net in lane_x:
            xs += [lane_x[net]]
        if net in EAST_PINS:
            xs += [width]
            top.pin(net, "met3", db.DBox(snap(width - 2.0), y1, width, y2))
        top.metal("met3", net, min(xs), y1, max(xs), y2)

    # ------------------------------------------------ controller supplies
    for net, x in supply_x.items():
        stripe = ctl[net]
        top.metal("met4", net, x, 0.0, x + SUPPLY_WIDTH, stripe.top)
        top.via3(x, SUPPLIES[net][0], x + SUPPLY_WIDTH, SUPPLIES[net][1])
        top.via3(x, stripe.bottom, x + SUPPLY_WIDTH, stripe.top)

    # ------------------------------------------------ substrate ring around the controller
    inner = ctl_box.enlarged(RING_GAP, RING_GAP)
    tap_ring(top.cell, inner.left, inner.bottom, inner.right, inner.top, "p", bus=True)
    x = supply_x["VSS"]
    foot = (x, ring.bottom, x + SUPPLY_WIDTH, ring.bottom + RING_FOOT)
    for net in DIGITAL:
        if x - SPACE < ctl[net].center().x < x + SUPPLY_WIDTH + SPACE:
            raise ValueError(f"the ring's tie to VSS runs into the controller's pin {net}")
    rect(top.cell, "met1", *foot)
    for metal, cut in (("met2", "via"), ("met3", "via2"), (None, "via3")):
        if metal:
            rect(top.cell, metal, *foot)
        cuts(top.cell, cut, *foot)

    # ------------------------------------------------ pins on the block's edge
    for net in ("TIN", "VREF"):
        top.pin(net, "met3", core[net])
    top.pin("OUT", "met3", rout["OUT"])
    vss, vdd = SUPPLIES["VSS"], SUPPLIES["VDD"]
    top.pin("VSS", "met3", db.DBox(0.0, vss[0], width, vss[1]))
    vdd_x = supply_x["VDD"]
    top.pin("VDD", "met4", db.DBox(vdd_x, 0.0, snap(vdd_x + SUPPLY_WIDTH), vss[1]))

    outline = db.DBox(0.0, 0.0, width, height)
    for net, shapes in pin_boxes(top.cell).items():
        for name, shape in shapes:
            if not on_edge(shape, outline):
                raise ValueError(f"pin {net} on {name} is off the block's edge at {shape}")
    return top.cell, outline


def merged(spans):
    """Overlapping (low, high) spans joined, so that no two cut arrays overlap."""
    joined = []
    for low, high in sorted(spans):
        if joined and low <= joined[-1][1]:
            joined[-1] = (joined[-1][0], max(joined[-1][1], high))
        else:
            joined.append((low, high))
    return joined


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
