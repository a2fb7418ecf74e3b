# ----------------------------------------------------------------------------
# kit.py  SKY130 layers and primitives shared by the layout scripts
# ----------------------------------------------------------------------------
import argparse
import math
import os

import klayout.db as db

# ------------------------------------------------ layers (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "lvtn": (125, 44), "via4": (71, 44), "met5": (72, 20), "capm2": (97, 44),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5),
    "met3_label": (70, 5), "met4_label": (71, 5), "met5_label": (72, 5),
    "li_pin": (67, 16), "met1_pin": (68, 16), "met2_pin": (69, 16),
    "met3_pin": (70, 16), "met4_pin": (71, 16), "met5_pin": (72, 16),
}

# ------------------------------------------------ cuts: size, space, enclosure below, enclosure above
CUTS = {
    "licon": (0.17, 0.17, 0.12, 0.08),   # below: tap (0.12 in one direction), above: li
    "mcon":  (0.17, 0.19, 0.00, 0.06),   # below: li, above: met1
    "via":   (0.15, 0.17, 0.085, 0.085), # met1 to met2
    "via2":  (0.20, 0.20, 0.085, 0.065), # met2 to met3
    "via3":  (0.20, 0.20, 0.09, 0.065),  # met3 to met4
    "via4":  (0.80, 0.80, 0.19, 0.31),   # met4 to met5
}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write(layout, path):
    """GDS without timestamps, so that a redrawn block is the same file."""
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(layout, x1, y1, x2, y2):
    """db.Box from um, snapped to the manufacturing grid."""
    return db.Box(round(snap(min(x1, x2)) / layout.dbu), round(snap(min(y1, y2)) / layout.dbu),
                  round(snap(max(x1, x2)) / layout.dbu), round(snap(max(y1, y2)) / layout.dbu))


def rect(cell, name, x1, y1, x2, y2):
    """Rectangle in um on the named layer; returns the db.Box."""
    shape = box(cell.layout(), x1, y1, x2, y2)
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def cuts(cell, name, x1, y1, x2, y2):
    """Fill the box (um) with the largest array of cuts whose enclosure fits
    inside it. Returns the number of cuts."""
    size, space, enclosure_below, enclosure_above = CUTS[name]
    margin = max(enclosure_below, enclosure_above)
    pitch = size + space
    count = []
    start = []
    for low, high in ((x1, x2), (y1, y2)):
        n = max(0, math.floor((high - low - 2 * margin + space) / pitch + 1e-9))
        # Round the slack down to the grid so the far side never loses enclosure.
        slack = (high - low - 2 * margin) - (n * size + (n - 1) * space)
        count.append(n)
        start.append(snap(low + margin + snap_down(slack / 2)))
    if count[0] == 0 or count[1] == 0:
        raise ValueError(f"{name}: box {x1},{y1},{x2},{y2} holds no cut")
    for i in range(count[0]):
        for j in range(count[1]):
            x, y = snap(start[0] + i * pitch), snap(start[1] + j * pitch)
            rect(cell, name, x, y, x + size, y + size)
    return count[0] * count[1]


def via_pad(cell, x1, y1, x2, y2):
    """met1 and met2 over the box with a via array between them."""
    rect(cell, "met1", x1, y1, x2, y2)
    rect(cell, "met2", x1, y1, x2, y2)
    cuts(cell, "via", x1, y1, x2, y2)


def cut_line(cell, name, x1, y1, x2, y2, margin):
    """One centred row or column of cuts along the long side of a strip
    (um), keeping margin from the strip's ends only."""
    size, space = CUTS[name][:2]
    horizontal = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1 if horizontal else y2 - y1) - 2 * margin
    count = math.floor((length + space) / (size + space) + 1e-9)
    if count < 1:
        raise ValueError(f"{name}: strip {x1},{y1},{x2},{y2} holds no cut")
    start = (x1 + x2 if horizontal else y1 + y2) / 2 - (count * size + (count - 1) * space) / 2
    start = math.floor(start / GRID + 1e-9) * GRID
    across = math.floor(((y1 + y2 if horizontal else x1 + x2) / 2 - size / 2) / GRID + 1e-9) * GRID
    for i in range(count):
        along = snap(start + i * (size + space))
        if horizontal:
            rect(cell, name, along, across, along + size, across + size)
        else:
            rect(cell, name, across, along, across + size, along + size)
    return count


def via1(cell, x, y):
    """Single via between met1 and met2, centred on (x, y)."""
    rect(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect(cell, "met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)



# ============================================================================
# High-resistance poly strip
# ============================================================================
HEAD = 2.08          # poly head beyond the body, holds the licon slots
SLOT = (0.19, 2.0)   # poly licon slot, fixed by licon.1b/c
SLOT_PITCH = 0.71


def res_implants(cell, x1, y1, x2, y2):
    """rpm, psdm and npc around the poly of one strip or of a whole row."""
    rect(cell, "rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    rect(cell, "psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    rect(cell, "npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


def res_strip(cell, x, y, width, length, implants=True):
    """Vertical res_high_po strip with its lower left poly corner at (x, y)."""
    total = length + 2 * HEAD
    rect(cell, "poly", x, y, x + width, y + total)
    rect(cell, "polyres", x, y + HEAD, x + width, y + HEAD + length)
    if implants:
        res_implants(cell, x, y, x + width, y + total)

    # heads
    slots = math.floor((width - 0.5 - SLOT[0]) / SLOT_PITCH) + 1
    first = snap(x + (width - SLOT[0] - (slots - 1) * SLOT_PITCH) / 2)
    for bottom in (y, y + total - HEAD - 0.08):
        for k in range(slots):
            sx = snap(first + k * SLOT_PITCH)
            rect(cell, "licon", sx, bottom + 0.08, sx + SLOT[0], bottom + 0.08 + SLOT[1])
        box = (x, bottom, x + width, bottom + HEAD + 0.08)
        rect(cell, "li", *box)
        rect(cell, "met1", *box)
        cuts(cell, "mcon", *box)


def res_strip_across(cell, x, y, width, length, implants=True):
    """Horizontal res_high_po strip with its lower left poly corner at (x, y),
    the vertical strip mirrored about the diagonal."""
    layout = cell.layout()
    scratch = layout.create_cell(cell.name + "_strip")
    res_strip(scratch, 0, 0, width, length, implants)
    flip = db.Trans(db.Trans.M45, db.Vector(round(snap(x) / layout.dbu), round(snap(y) / layout.dbu)))
    for index in layout.layer_indices():
        for shape in scratch.shapes(index).each():
            cell.shapes(index).insert(shape.box.transformed(flip))
    layout.delete_cell(scratch.cell_index())


def ptap(cell, x1, y1, x2, y2, implant="psdm"):
    """Substrate tap strip with li and met1 over the whole box; with nsdm it
    is a well tap, whose nwell is drawn apart."""
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    rect(cell, "li", x1, y1, x2, y2)
    rect(cell, "met1", x1, y1, x2, y2)
    cuts(cell, "licon", x1, y1, x2, y2)
    cuts(cell, "mcon", x1, y1, x2, y2)



# ============================================================================
# MOS and tap ring
# ============================================================================

SOURCE_DRAIN   = 0.29    # contacted source/drain width between gates
ENDCAP         = 0.13    # poly past diffusion
STRAP_GAP      = 0.155   # diff edge to gate strap
STRAP          = 0.33
RING           = 0.29    # tap ring width
RING_GAP       = 0.34    # diff to tap ring


def mos(cell, x0, y0, kind, l, wf, nf, lvt, gate_side=1):
    """Multi-finger MOS with every gate tied by a contacted poly strap on
    gate_side (+1 top, -1 bottom). Draws diff, poly, implant, lvtn and the
    source/drain li and met1 stripes. Returns the stripe centres, the diff
    width and the li box over the strap."""
    pitch = l + SOURCE_DRAIN
    width = nf * pitch + SOURCE_DRAIN

    def beyond(near, far):
        if gate_side > 0:
            return y0 + wf + near, y0 + wf + far
        return y0 - far, y0 - near

    # diffusion and implants
    rect(cell, "diff", x0, y0, x0 + width, y0 + wf)
    rect(cell, "nsdm" if kind == "n" else "psdm",
         x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + wf + 0.125)
    if lvt:
        rect(cell, "lvtn", x0 + SOURCE_DRAIN - 0.18, y0 - 0.18,
             x0 + width - SOURCE_DRAIN + 0.18, y0 + wf + 0.18)

    # gates and strap
    # The strap licons sit 0.235 um from the diff, the pdiff spacing of
    # licon.9, so the same strap serves both device types.
    strap_low, strap_high = beyond(STRAP_GAP, STRAP_GAP + STRAP)
    end_low, end_high = beyond(-wf - ENDCAP, STRAP_GAP + STRAP)
    for finger in range(nf):
        left = x0 + SOURCE_DRAIN + finger * pitch
        rect(cell, "poly", left, end_low, left + l, end_high)
    strap_left, strap_right = x0 + SOURCE_DRAIN, x0 + width - SOURCE_DRAIN
    rect(cell, "poly", strap_left, strap_low, strap_right, strap_high)
    cut_line(cell, "licon", strap_left, strap_low + 0.08, strap_right, strap_high - 0.08, 0.08)
    rect(cell, "li", strap_left, strap_low + 0.08, strap_right, strap_high - 0.08)
    rect(cell, "npc", strap_left - 0.02, strap_low - 0.02, strap_right + 0.02, strap_high + 0.02)

    # source/drain stripes
    centres = []
    for index in range(nf + 1):
        centre = x0 + index * pitch + SOURCE_DRAIN / 2
        centres.append(snap(centre))
        cut_line(cell, "licon", centre - 0.085, y0, centre + 0.085, y0 + wf, 0.08)
        rect(cell, "li", centre - 0.085, y0, centre + 0.085, y0 + wf)
        cut_line(cell, "mcon", centre - 0.085, y0, centre + 0.085, y0 + wf, 0.06)
        rect(cell, "met1", centre - 0.13, y0, centre + 0.13, y0 + wf)
    return {"centres": centres, "width": width,
            "strap": (strap_left, strap_low + 0.08, strap_right, strap_high - 0.08)}


def tap_ring(cell, x1, y1, x2, y2, kind, bus):
    """Tap ring around the inner box (um), li all round. kind "p" is a ptap,
    "n" an ntap in its own nwell. bus puts met1 over the bottom side."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(x1 - RING, y1 - RING, x2 + RING, y1), (x1 - RING, y2, x2 + RING, y2 + RING),
             (x1 - RING, y1, x1, y2), (x2, y1, x2 + RING, y2)]
    for side in sides:
        rect(cell, "tap", *side)
        rect(cell, "li", *side)
        cut_line(cell, "licon", *side, 0.12)
    rect(cell, implant, x1 - RING - 0.125, y1 - RING - 0.125, x2 + RING + 0.125, y1 + 0.125)
    rect(cell, implant, x1 - RING - 0.125, y2 - 0.125, x2 + RING + 0.125, y2 + RING + 0.125)
    rect(cell, implant, x1 - RING - 0.125, y1 + 0.125, x1 + 0.125, y2 - 0.125)
    rect(cell, implant, x2 - 0.125, y1 + 0.125, x2 + RING + 0.125, y2 - 0.125)
    if kind == "n":
        rect(cell, "nwell", x1 - RING - 0.18, y1 - RING - 0.18, x2 + RING + 0.18, y2 + RING + 0.18)
    if bus:
        cut_line(cell, "mcon", *sides[0], 0.06)
        rect(cell, "met1", *sides[0])


# ------------------------------------------------ gate floorplan


# ============================================================================
# MIM unit
# ============================================================================

def mim_unit(layout, name, side):
    """cap_mim_m3_1 unit: capm with its met4 top plate and via3 array."""
    cell = layout.create_cell(name)
    rect(cell, "capm", 0, 0, side, side)
    inset = 0.195
    rect(cell, "met4", inset, inset, side - inset, side - inset)
    cuts(cell, "via3", inset, inset, side - inset, side - inset)
    return cell


def mim_stack_unit(layout, name, side):
    """cap_mim_m3_2 over cap_mim_m3_1 on one footprint: capm and capm2,
    the via3 array of the lower top plate, the shared met4 plate and the
    met5 top plate with its via4 array. The met3 bottom plate is left to
    the caller, because it is shared by a group of units."""
    cell = layout.create_cell(name)
    rect(cell, "capm", 0, 0, side, side)
    rect(cell, "capm2", 0, 0, side, side)
    inset = 0.195
    cuts(cell, "via3", inset, inset, side - inset, side - inset)
    rect(cell, "met4", -0.2, -0.2, side + 0.2, side + 0.2)
    rect(cell, "met5", 0.08, 0.08, side - 0.08, side - 0.08)
    cuts(cell, "via4", 0.08, 0.08, side - 0.08, side - 0.08)
    return cell



# ============================================================================
# Picture
# ============================================================================
def arguments(block):
    """Command line of a block's script: the GDS to write and an optional picture."""
    parser = argparse.ArgumentParser(description=f"Draw {block} into a GDS file.")
    parser.add_argument("gds", nargs="?", default=f"build/gds/{block}.gds")
    parser.add_argument("--png", help="also draw a picture of the layout")
    return parser.parse_args()


def save(layout, cell, gds, png=None):
    """Write the block, print its size and draw its picture if asked."""
    write(layout, gds)
    box = cell.dbbox()
    print(f"{gds}: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")
    if png:
        picture(gds, png)


def picture(gds, png, height=720):
    """PNG of the drawn core in the kit's layer colours."""
    import klayout.lay as lay

    outline = db.Layout()
    outline.read(gds)
    box = outline.top_cell().dbbox()
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, round(height * box.width() / box.height()), height)

