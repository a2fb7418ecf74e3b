# ----------------------------------------------------------------------------
# bias.py  Drawn current reference of PURA
# ----------------------------------------------------------------------------

import argparse

import klayout.db as db

from kit import (HEAD, box, cut_line, cuts, layer, mos, new_layout, picture, ptap, rect,
                 res_implants, res_strip, snap, via1)

PORTS = ("VDD", "VSS", "IREF")

# ============================================================================
# Floorplan
# ============================================================================
# Resistor column on the left, met1 trunks in a channel, devices on the right.
# Every net leaves the device column on met2 and drops onto its trunk.

TAP         = 0.5      # tap strip width
RES_WIDTH   = 1.41
RES_LENGTH  = 65.32
RES_GAP     = 0.6
RES_TAP_GAP = 0.5      # poly.9 asks 0.48 from resistor poly to tap
RES_Y       = 1.0
HEAD_BOX    = HEAD + 0.08

TRUNK       = 0.4
TRUNK_PITCH = 0.7
TRUNK_NETS  = ("VDD", "pgate", "ngate", "cgate", "IREF")

ROW_GAP     = 0.4      # strap poly to the next row's diffusion
TAP_GAP     = 0.34     # diffusion to tap
PAD         = 2.0

# pair row, unit fingers of 25/2
PAIR_W, PAIR_L = 25.0, 2.0
ISLAND_GAP  = 0.4
PAIR_Y      = 1.2

# mirror grid, unit fingers of 8/8, a 3 by 3 array of finger pairs
MIRROR_W, MIRROR_L = 8.0, 8.0
GRID = (("IREF", "pgate", "IREF"),
        ("ngate", "cgate", "ngate"),
        ("IREF", "pgate", "IREF"))

# start-up stack, eight 0.42/20 devices in four rows of two
KICK_W, KICK_L = 0.42, 20.0


def stripe(cell, centre, y1, y2):
    """met1 extension of a source/drain stripe."""
    rect(cell, "met1", centre - 0.13, y1, centre + 0.13, y2)


def strap_contact(cell, strap, x1, x2):
    """mcon and met1 over part of a gate strap's li."""
    y = (strap[1] + strap[3]) / 2
    cut_line(cell, "mcon", x1, strap[1], x2, strap[3], 0.06)
    rect(cell, "met1", x1, y - 0.115, x2, y + 0.115)
    return snap(y)


def ntap(cell, x1, y1, x2, y2):
    """Well tap strip with li and met1; the nwell is drawn apart."""
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    rect(cell, "li", x1, y1, x2, y2)
    rect(cell, "met1", x1, y1, x2, y2)
    cuts(cell, "licon", x1, y1, x2, y2)
    cuts(cell, "mcon", x1, y1, x2, y2)


class Channel:
    """met1 trunks between the resistor column and the devices."""

    def __init__(self, cell, x0):
        self.cell = cell
        self.x = {net: snap(x0 + i * TRUNK_PITCH) for i, net in enumerate(TRUNK_NETS)}
        self.reach = {net: [] for net in TRUNK_NETS}

    def centre(self, net):
        return snap(self.x[net] + TRUNK / 2)

    def stub(self, net, x, y, via=True):
        """met2 from (x, y) to the net's trunk, with a via at x unless the
        met2 there is already joined."""
        if via:
            via1(self.cell, x, y)
        via1(self.cell, self.centre(net), y)
        rect(self.cell, "met2", self.centre(net) - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.reach[net].append(y)

    def draw(self):
        for net, ys in self.reach.items():
            rect(self.cell, "met1", self.x[net], min(ys) - 0.16, self.x[net] + TRUNK, max(ys) + 0.16)


# ============================================================================
# Reference resistor
# ============================================================================

def draw_resistor(cell):
    """Four strips in series between two dummies, substrate taps both sides.
    Returns the x span of R1 and of the whole column."""
    pitch = snap(RES_WIDTH + RES_GAP)
    x = [snap(TAP + RES_TAP_GAP + i * pitch) for i in range(6)]
    top = snap(RES_Y + RES_LENGTH + 2 * HEAD)
    for left in x:
        res_strip(cell, left, RES_Y, RES_WIDTH, RES_LENGTH, implants=False)
    res_implants(cell, x[0], RES_Y, x[-1] + RES_WIDTH, top)

    # taps beside the row, one psdm over the column for psdm.1
    right_tap = snap(x[-1] + RES_WIDTH + RES_TAP_GAP)
    rect(cell, "psdm", -0.125, -0.125, right_tap + TAP + 0.125, top + 0.125)
    ptap(cell, 0, 0, TAP, top)
    ptap(cell, right_tap, 0, right_tap + TAP, top)

    # heads: rtop at R1's foot, R1-R2 and R3-R4 joined at the top, R2-R3 and R4-VSS at the foot
    low, high = (RES_Y, RES_Y + HEAD_BOX), (top - HEAD_BOX, top)
    for (a, b), (y1, y2) in (((1, 2), high), ((3, 4), high), ((2, 3), low), ((4, 5), low)):
        rect(cell, "met1", x[a] + RES_WIDTH, y1, x[b], y2)
    for y1, y2 in (low, high):
        rect(cell, "met1", TAP, y1, x[0], y2)
        rect(cell, "met1", x[-1] + RES_WIDTH, y1, right_tap, y2)
    return (x[1], x[1] + RES_WIDTH), right_tap + TAP


# ============================================================================
# Devices
# ============================================================================

def draw_pair(cell, channel, x0):
    """XMN1 in two halves around XMN2, XMC1 and XMCB beside them. Returns the
    x of the pgate stripe, the span of the rtop track, the right edge and
    top of the row, and the x span of each island of the pair by net."""
    y0 = PAIR_Y
    rows = []
    x = x0
    for nets in (["rtop", "drain1"] * 4 + ["rtop"], ["VSS", "ngate", "VSS"], ["rtop", "drain1"] * 4 + ["rtop"]):
        device = mos(cell, x, y0, "n", PAIR_L, PAIR_W, len(nets) - 1, True, gate_side=-1)
        rows.append((device, nets))
        x = snap(x + device["width"] + ISLAND_GAP)

    # XMC1, two fingers of 25/1
    x = snap(x - ISLAND_GAP + 0.6)
    cascode = mos(cell, x, y0, "n", 1.0, PAIR_W, 2, True, gate_side=-1)
    rows.append((cascode, ["drain1", "pgate", "drain1"]))

    # one nsdm over the row, because nsdm.1 needs 0.38 um between pieces
    rect(cell, "nsdm", x0 - 0.125, y0 - 0.125, x + cascode["width"] + 0.125, y0 + PAIR_W + 0.125)

    # ngate strap across the three islands, tied to XMN2's drain
    first, last = rows[0][0]["strap"], rows[2][0]["strap"]
    rect(cell, "li", first[0], first[1], last[2], first[3])
    strap_y = strap_contact(cell, (first[0], first[1], last[2], first[3]), first[0], last[2])
    middle = rows[1][0]["centres"][1]
    stripe(cell, middle, strap_y, y0)

    # XMCB is drawn on its side in a cell of its own, because an 8 um gate
    # across the row would not fit beside XMC1.
    diode = cell.layout().create_cell("pura_bias_cb")
    cb = mos(diode, 0, 0, "n", 8.0, 1.0, 1, True, gate_side=1)
    strap = cb["strap"]
    drain = cb["centres"][1]
    rect(diode, "li", strap[2] - 0.1, strap[1], drain + 0.085, strap[3])
    rect(diode, "li", drain - 0.085, 0.8, drain + 0.085, strap[3])
    cb_x = snap(x + cascode["width"] + 0.95)
    cell.insert(db.CellInstArray(diode.cell_index(),
                                 db.Trans(db.Trans.R90, db.Vector(round((cb_x + 1.0) * 1000), round(y0 * 1000)))))

    # cgate joins XMC1's strap to XMCB's strap on li, then runs to its trunk
    c_strap = cascode["strap"]
    cb_strap_x = snap(cb_x + 1.0 - (strap[1] + strap[3]) / 2)
    rect(cell, "li", c_strap[0], c_strap[1], cb_strap_x + 0.085, c_strap[3])
    rect(cell, "li", cb_strap_x - 0.085, c_strap[1], cb_strap_x + 0.085, y0 + 0.5)
    c_y = strap_contact(cell, c_strap, c_strap[0] + 0.3, c_strap[0] + 1.2)
    channel.stub("cgate", c_strap[0] + 0.7, c_y)

    # XMCB's source to the rail
    rect(cell, "met1", cb_x + 0.2, 0.3, cb_x + 0.8, y0 + 0.2)

    # tracks over the row
    tracks = {"rtop": 2.3, "drain1": 8.0, "ngate": 14.0, "pgate": 20.0}
    span = {}
    for device, nets in rows:
        for centre, net in zip(device["centres"], nets):
            if net in tracks:
                via1(cell, centre, tracks[net])
                low, high = span.get(net, (centre, centre))
                span[net] = (min(low, centre), max(high, centre))
    for net, (low, high) in span.items():
        rect(cell, "met2", low - 0.16, tracks[net] - 0.16, high + 0.16, tracks[net] + 0.16)
    channel.stub("ngate", span["ngate"][0], tracks["ngate"])
    channel.stub("pgate", span["pgate"][0], tracks["pgate"])

    # XMN2's sources up to the tap over the row
    top = snap(y0 + PAIR_W)
    for centre in rows[1][0]["centres"][0::2]:
        stripe(cell, centre, top, top + TAP_GAP + TAP / 2)
    pgate_x = cascode["centres"][1]
    islands = {"XMN1": [], "XMN2": []}
    for (device, nets), name in zip(rows, ("XMN1", "XMN2", "XMN1")):
        islands[name].append((device["centres"][0] - 0.145, device["centres"][-1] + 0.145))
    return pgate_x, span["rtop"], snap(cb_x + 1.0), top, islands


def draw_startup(cell, x0, y0):
    """Eight long pull-ups in four rows, the chain snaking from VDD at the
    right end of the lowest row to kick at the right end of the highest.
    Returns the gate riser's x, the strap heights, the kick stripe, the VDD
    stripe and the top of the stack."""
    rows = []
    y = y0
    for _ in range(4):
        rows.append((mos(cell, x0, y, "p", KICK_L, KICK_W, 2, True), y))
        y = snap(y + KICK_W + 0.485 + ROW_GAP)

    # jogs between rows, left and right ends in turn
    for index in range(3):
        (lower, ly), (upper, uy) = rows[index], rows[index + 1]
        end = 0 if index % 2 == 0 else 2
        stripe(cell, lower["centres"][end], ly + KICK_W, uy)

    # gate straps on one met2 riser
    riser = snap(x0 + 10.0)
    straps = []
    for device, _ in rows:
        straps.append(strap_contact(cell, device["strap"], riser - 0.4, riser + 0.4))
        via1(cell, riser, straps[-1])
    kick = (rows[3][0]["centres"][2], snap(rows[3][1] + KICK_W / 2))
    vdd = rows[0][0]["centres"][2]
    return riser, straps, kick, vdd, snap(rows[3][1] + KICK_W + 0.485)


def draw_mirror(cell, channel, x0, y0):
    """3 by 3 common-centroid grid of finger pairs, straps on top. Returns
    the grid's right edge and top, and the centre of every pair by net."""
    y = y0
    pairs = {}
    for row in GRID:
        nets = ["VDD"]
        for drain in row:
            nets += [drain, "VDD"]
        device = mos(cell, x0, y, "p", MIRROR_L, MIRROR_W, 6, True)
        for index, net in enumerate(row):
            pairs.setdefault(net, []).append((device["centres"][2 * index + 1], snap(y + MIRROR_W / 2)))
        tracks = {"VDD": snap(y + 1.2), row[0]: snap(y + 4.0), row[1]: snap(y + 6.8)}
        for centre, net in zip(device["centres"], nets):
            via1(cell, centre, tracks[net])
        right = device["centres"][-1]
        for net, track in tracks.items():
            rect(cell, "met2", x0, track - 0.16, right + 0.16, track + 0.16)
            channel.stub(net, x0 + 0.145, track, via=False)
        strap_y = strap_contact(cell, device["strap"], device["strap"][0], device["strap"][2])
        channel.stub("pgate", x0 + 1.0, strap_y)
        y = snap(y + MIRROR_W + 0.485 + ROW_GAP)
    return snap(x0 + device["width"]), snap(y - ROW_GAP), pairs


# ============================================================================
# Block
# ============================================================================

def draw_bias(layout):
    cell = layout.create_cell("pura_bias")

    # resistor column and channel
    r1, column_right = draw_resistor(cell)
    channel = Channel(cell, snap(column_right + 0.3))
    x0 = snap(channel.x[TRUNK_NETS[-1]] + TRUNK + 0.6)

    # pair row, with the substrate rail under everything
    pgate_x, rtop_span, row_right, pair_top, islands = draw_pair(cell, channel, x0)

    # rtop from XMN1's sources to R1's foot
    rect(cell, "met2", r1[0], 2.3 - 0.2, rtop_span[1] + 0.16, 2.3 + 0.2)
    cuts(cell, "via", r1[0], 2.3 - 0.2, r1[1], 2.3 + 0.2)

    # tap over the pair row, open where pgate rises to XMSK
    tap_y = snap(pair_top + TAP_GAP)
    right_edge = snap(row_right + 2.0)
    ptap(cell, x0, tap_y, snap(pgate_x - 0.55), tap_y + TAP)
    ptap(cell, snap(pgate_x + 0.55), tap_y, right_edge, tap_y + TAP)
    tap_mid = snap(tap_y + TAP / 2)
    via1(cell, snap(pgate_x - 0.9), tap_mid)
    via1(cell, snap(pgate_x + 0.9), tap_mid)
    rect(cell, "met2", pgate_x - 1.06, tap_mid - 0.16, pgate_x + 1.06, tap_mid + 0.16)
    via1(cell, x0 + 0.3, tap_mid)
    right_tap = snap(column_right - TAP / 2)
    via1(cell, right_tap, tap_mid)
    rect(cell, "met2", right_tap - 0.16, tap_mid - 0.16, x0 + 0.46, tap_mid + 0.16)

    # XMSK over XMC1's drain, XMSD beside it
    dev_y = snap(tap_y + TAP + TAP_GAP)
    sk = mos(cell, snap(pgate_x - 1.435), dev_y, "n", 1.0, 1.0, 1, True)
    stripe(cell, sk["centres"][0], tap_y, dev_y)
    stripe(cell, pgate_x, pair_top, dev_y)
    sk_y = strap_contact(cell, sk["strap"], sk["strap"][0] + 0.2, sk["strap"][2] - 0.3)
    sk_via = snap(sk["strap"][0] + 0.45)
    via1(cell, sk_via, sk_y)

    sd_x = snap(sk["centres"][1] + 0.145 + 0.35)
    sd_y = snap(dev_y + 0.6)
    sd = mos(cell, sd_x, sd_y, "n", 2.0, 5.0, 2, True, gate_side=-1)
    for centre in sd["centres"][0::2]:
        stripe(cell, centre, tap_y, sd_y)
    sd_gate = strap_contact(cell, sd["strap"], sd["strap"][0] + 0.3, sd["strap"][0] + 1.5)
    via1(cell, sd["strap"][0] + 0.9, sd_gate)

    # start-up stack in its own part of the well
    well_y = snap(tap_y + TAP + 0.13)
    ntap_y = snap(well_y + 0.18)
    ntap(cell, x0, ntap_y, x0 + 2 * (KICK_L + 0.29) + 0.29, ntap_y + TAP)
    riser, straps, kick, vdd_x, stack_top = draw_startup(cell, x0, snap(ntap_y + TAP + TAP_GAP))
    stripe(cell, vdd_x, ntap_y, ntap_y + TAP + TAP_GAP)
    channel.stub("VDD", x0 + 0.3, snap(ntap_y + TAP / 2))

    # ngate: XMSD's gate along the foot of the stack, out at the top strap
    rect(cell, "met2", riser - 0.16, sd_gate - 0.16, sd["strap"][0] + 1.06, sd_gate + 0.16)
    rect(cell, "met2", riser - 0.16, sd_gate - 0.16, riser + 0.16, straps[-1] + 0.16)
    channel.stub("ngate", riser, straps[-1])

    # kick: top of the stack, XMSD's drain, XMSK's gate
    via1(cell, *kick)
    sd_drain = sd["centres"][1]
    via1(cell, sd_drain, kick[1])
    rect(cell, "met2", kick[0] - 0.16, kick[1] - 0.16, sd_drain + 0.16, kick[1] + 0.16)
    rect(cell, "met2", sk_via - 0.16, sk_y - 0.16, sk_via + 0.16, kick[1] + 0.16)

    # mirror grid over the stack, one nsdm from XMSK up to the grid's tap
    grid_tap = snap(max(stack_top + ROW_GAP, sd_y + 5.0 + 0.34 + 0.18))
    rect(cell, "nsdm", sk["centres"][0] - 0.27, dev_y - 0.125, sd_x + sd["width"] + 0.125, grid_tap)
    grid_right = snap(x0 + 6 * (MIRROR_L + 0.29) + 0.29)
    ntap(cell, x0, grid_tap, grid_right, grid_tap + TAP)
    channel.stub("VDD", x0 + 0.3, snap(grid_tap + TAP / 2))
    grid_right, grid_top, mirror = draw_mirror(cell, channel, x0, snap(grid_tap + TAP + TAP_GAP))
    top_tap = snap(grid_top + ROW_GAP)
    ntap(cell, x0, top_tap, grid_right, top_tap + TAP)
    channel.stub("VDD", x0 + 0.3, snap(top_tap + TAP / 2))

    # wells
    well = db.Region()
    for x1, y1, x2, y2 in ((x0 - 0.18, well_y, x0 + 2 * (KICK_L + 0.29) + 0.29 + 0.18, grid_tap),
                           (x0 - 0.18, snap(grid_tap - 0.18), grid_right + 0.18, snap(top_tap + TAP + 0.18))):
        well += db.Region(box(layout, x1, y1, x2, y2))
    cell.shapes(layer(layout, "nwell")).insert(well.merged())

    # Substrate rail along the foot. Its cuts stop short of the column's
    # taps, whose own cut arrays would land too close at the corners.
    rail_right = snap(column_right - TAP)
    for x1, y1, x2, y2, name in ((0, 0, right_edge, TAP, "tap"), (0, 0, right_edge, TAP, "li"),
                                 (0, 0, right_edge, TAP, "met1"),
                                 (-0.125, -0.125, right_edge + 0.125, TAP + 0.125, "psdm")):
        rect(cell, name, x1, y1, x2, y2)
    for x1, x2 in ((TAP + 0.3, rail_right - 0.3), (column_right + 0.3, right_edge)):
        cuts(cell, "licon", x1, 0, x2, TAP)
        cuts(cell, "mcon", x1, 0, x2, TAP)

    # pads
    bounds = cell.dbbox()
    south, north = bounds.bottom, bounds.top
    vdd_pad = (snap(channel.x["VDD"] - 0.5), south, snap(channel.x["VDD"] + 1.5), snap(south + PAD))
    rect(cell, "met2", vdd_pad[0], 0.7, vdd_pad[2], 1.75)
    cuts(cell, "via2", vdd_pad[0], 0.7, vdd_pad[2], 1.75)
    channel.stub("VDD", channel.centre("VDD"), 1.0)

    vss_pad = (snap(x0 + 0.5), south, snap(x0 + 2.5), snap(south + PAD))
    rect(cell, "met2", vss_pad[0], 0, vss_pad[2], TAP)
    cuts(cell, "via", vss_pad[0], 0, vss_pad[2], TAP)
    cuts(cell, "via2", vss_pad[0], 0, vss_pad[2], TAP)

    iref_x = channel.centre("IREF")
    iref_pad = (snap(iref_x - 1.0), snap(north - PAD), snap(iref_x + 1.0), north)
    channel.reach["IREF"].append(snap(north - 0.36))
    rect(cell, "met2", iref_pad[0], iref_pad[1], iref_pad[2], north - 0.2)
    cuts(cell, "via", iref_x - 0.2, iref_pad[1], iref_x + 0.2, north - 0.2)
    cuts(cell, "via2", iref_pad[0], iref_pad[1], iref_pad[2], north - 0.2)

    channel.draw()
    for net, pad in (("VDD", vdd_pad), ("VSS", vss_pad), ("IREF", iref_pad)):
        rect(cell, "met3", *pad)
        rect(cell, "met3_pin", *pad)
        cell.shapes(layer(layout, "met3_label")).insert(
            db.DText(net, db.DTrans(db.DVector((pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2))))

    # lower left corner to the origin
    shift = -cell.dbbox().p1
    cell.transform(db.DTrans(shift))
    mirror = {net: [(snap(x + shift.x), snap(y + shift.y)) for x, y in pairs] for net, pairs in mirror.items()}
    islands = {net: [(snap(x1 + shift.x), snap(x2 + shift.x)) for x1, x2 in spans] for net, spans in islands.items()}
    return cell, {"mirror": mirror, "pair": islands}


def main():
    parser = argparse.ArgumentParser(description="Draw pura_bias into a GDS file.")
    parser.add_argument("gds", nargs="?", default="build/gds/pura_bias.gds")
    parser.add_argument("--png", help="also draw a picture of the layout")
    args = parser.parse_args()

    layout = new_layout()
    cell, _ = draw_bias(layout)
    layout.write(args.gds)
    box = cell.dbbox()
    print(f"{args.gds}: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")
    if args.png:
        picture(args.gds, args.png)


if __name__ == "__main__":
    main()
