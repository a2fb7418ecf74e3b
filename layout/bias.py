# ----------------------------------------------------------------------------
# bias.py  Drawn current reference of PURA
# ----------------------------------------------------------------------------


import klayout.db as db

from kit import (HEAD, arguments, box, cut_line, cuts, layer, mos, new_layout, ptap, rect, res_implants,
                 res_strip, save, snap, via1)

PORTS = ("VDD", "VSS", "IREF")

# ============================================================================
# Floorplan
# ============================================================================
# NMOS pair on the left, met1 trunks in a channel, then the mirror grid over
# the start-up leg and the resistor lying along x. Every net leaves its
# devices on met2 and drops onto its trunk.

TAP         = 0.5      # tap strip width
RES_WIDTH   = 1.41
RES_LENGTH  = 65.32
RES_GAP     = 0.6
RES_TAP_GAP = 0.5      # poly.9 asks 0.48 from resistor poly to tap
RES_Y       = 1.0
HEAD_BOX    = HEAD + 0.08

TRUNK       = 0.4
TRUNK_PITCH = 0.7
TRUNK_NETS  = ("IREF", "ngate", "pgate", "cgate", "VDD")

ROW_GAP     = 0.4      # strap poly to the next row's diffusion
TAP_GAP     = 0.34     # diffusion to tap
PAD         = 2.0
WELL_GAP    = 0.13     # substrate tap to n-well
LINK        = 0.5      # met1 from the rail to the tap over the pair

# pair row, unit fingers of 25/2
PAIR_W, PAIR_L = 25.0, 2.0
ISLAND_GAP  = 0.4
PAIR_Y      = 1.2

# mirror grid, unit fingers of 4/8, a 3 by 3 array of cells of two finger pairs
MIRROR_W, MIRROR_L = 4.0, 8.0
GRID = (("IREF", "pgate", "IREF"),
        ("ngate", "cgate", "ngate"),
        ("IREF", "pgate", "IREF"))

# start-up stack, eight 0.42/20 devices in eight rows
KICK_W, KICK_L = 0.42, 20.0
KICK_Y      = 3.36     # lowest row, clear of the rtop track under it
RTOP_Y      = 2.3


def stripe(cell, centre, y1, y2):
    """met1 extension of a source/drain stripe."""
    rect(cell, "met1", centre - 0.13, y1, centre + 0.13, y2)


def strap_contact(cell, strap, x1, x2):
    """mcon and met1 over part of a gate strap's li."""
    y = (strap[1] + strap[3]) / 2
    cut_line(cell, "mcon", x1, strap[1], x2, strap[3], 0.06)
    rect(cell, "met1", x1, y - 0.115, x2, y + 0.115)
    return snap(y)


class Channel:
    """met1 trunks between the pair and the rest of the devices. Stubs are
    kept until the channel is placed, because the pair is drawn first."""

    def __init__(self, cell):
        self.cell = cell
        self.x = {}
        self.stubs = []

    def place(self, x0):
        self.x = {net: snap(x0 + i * TRUNK_PITCH) for i, net in enumerate(TRUNK_NETS)}

    def centre(self, net):
        return snap(self.x[net] + TRUNK / 2)

    def stub(self, net, x, y, via=True):
        """met2 from (x, y) to the net's trunk, with a via at x unless the
        met2 there is already joined."""
        self.stubs.append((net, x, y, via))

    def extend(self, net, y):
        """Trunk reaches y, with no stub."""
        self.stubs.append((net, None, y, False))

    def draw(self):
        reach = {}
        for net, x, y, via in self.stubs:
            reach.setdefault(net, []).append(y)
            if x is None:
                continue
            if via:
                via1(self.cell, x, y)
            via1(self.cell, self.centre(net), y)
            rect(self.cell, "met2", self.centre(net), y - 0.16, x, y + 0.16)
        for net, ys in reach.items():
            rect(self.cell, "met1", self.x[net], min(ys) - 0.16, self.x[net] + TRUNK, max(ys) + 0.16)


# ============================================================================
# Reference resistor
# ============================================================================

def draw_resistor(cell, x0):
    """Four strips in series between two dummies, substrate taps along both
    long sides. The row is drawn standing in a scratch cell and mirrored
    about the diagonal into place, so the strips lie along x. Returns the y
    span of R1, the x span of its foot head, and the row's right end and top."""
    layout = cell.layout()
    column = layout.create_cell("pura_bias_column")
    pitch = snap(RES_WIDTH + RES_GAP)
    x = [snap(TAP + RES_TAP_GAP + i * pitch) for i in range(6)]
    top = snap(RES_Y + RES_LENGTH + 2 * HEAD)
    for left in x:
        res_strip(column, left, RES_Y, RES_WIDTH, RES_LENGTH, implants=False)
    res_implants(column, x[0], RES_Y, x[-1] + RES_WIDTH, top)

    # taps beside the row, one psdm over the row for psdm.1
    right_tap = snap(x[-1] + RES_WIDTH + RES_TAP_GAP)
    rect(column, "psdm", -0.125, -0.125, right_tap + TAP + 0.125, top + 0.125)
    ptap(column, 0, 0, TAP, top)
    ptap(column, right_tap, 0, right_tap + TAP, top)

    # heads: rtop at R1's foot, R1-R2 and R3-R4 joined at the top, R2-R3 and R4-VSS at the foot
    low, high = (RES_Y, RES_Y + HEAD_BOX), (top - HEAD_BOX, top)
    for (a, b), (y1, y2) in (((1, 2), high), ((3, 4), high), ((2, 3), low), ((4, 5), low)):
        rect(column, "met1", x[a] + RES_WIDTH, y1, x[b], y2)
    for y1, y2 in (low, high):
        rect(column, "met1", TAP, y1, x[0], y2)
        rect(column, "met1", x[-1] + RES_WIDTH, y1, right_tap, y2)

    flip = db.Trans(db.Trans.M45, db.Vector(round(snap(x0) / layout.dbu), 0))
    for index in layout.layer_indices():
        for shape in column.shapes(index).each():
            cell.shapes(index).insert(shape.box.transformed(flip))
    layout.delete_cell(column.cell_index())
    foot = (snap(x0 + low[0]), snap(x0 + low[1]))
    return (x[1], snap(x[1] + RES_WIDTH)), foot, snap(x0 + top), snap(right_tap + TAP)


# ============================================================================
# Devices
# ============================================================================

def draw_pair(cell, channel, x0):
    """XMN1 in two halves around XMN2, XMC1 and XMCB beside them. Returns
    XMC1's pgate stripe, the span of the rtop track, the right edge and top
    of the row, and the x span of each island of the pair by net."""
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
    tracks = {"rtop": RTOP_Y, "drain1": 8.0, "ngate": 14.0, "pgate": 20.0}
    span = {}
    for device, nets in rows:
        for centre, net in zip(device["centres"], nets):
            if net in tracks:
                via1(cell, centre, tracks[net])
                low, high = span.get(net, (centre, centre))
                span[net] = (min(low, centre), max(high, centre))
    for net, (low, high) in span.items():
        rect(cell, "met2", low - 0.16, tracks[net] - 0.16, high + 0.16, tracks[net] + 0.16)
    channel.stub("ngate", span["ngate"][1], tracks["ngate"])
    channel.stub("pgate", span["pgate"][1], tracks["pgate"])

    # XMN2's sources up to the tap over the row
    top = snap(y0 + PAIR_W)
    for centre in rows[1][0]["centres"][0::2]:
        stripe(cell, centre, top, top + TAP_GAP + TAP / 2)
    islands = {"XMN1": [], "XMN2": []}
    for (device, nets), name in zip(rows, ("XMN1", "XMN2", "XMN1")):
        islands[name].append((device["centres"][0] - 0.145, device["centres"][-1] + 0.145))
    return span["rtop"], snap(cb_x + 1.0), top, islands


def draw_startup(cell, x0, y0):
    """Eight long pull-ups in eight rows, the chain snaking from kick at the
    left end of the lowest row to VDD at the left end of the highest. The
    gates share one met1 riser. Returns the riser's x and the top strap's
    height, the kick stripe, the VDD stripe and the top of the stack."""
    rows = []
    y = y0
    for _ in range(8):
        rows.append((mos(cell, x0, y, "p", KICK_L, KICK_W, 1, True), y))
        y = snap(y + KICK_W + 0.485 + ROW_GAP)

    # jogs between rows, right and left ends in turn
    for index in range(7):
        (lower, ly), uy = rows[index], rows[index + 1][1]
        end = 1 if index % 2 == 0 else 0
        stripe(cell, lower["centres"][end], ly + KICK_W, uy)

    # gate straps on one met1 riser
    riser = snap(x0 + 10.0)
    straps = [strap_contact(cell, device["strap"], riser - 0.4, riser + 0.4) for device, _ in rows]
    rect(cell, "met1", riser - 0.13, straps[0], riser + 0.13, straps[-1])
    via1(cell, riser, straps[-1])
    kick = (rows[0][0]["centres"][0], snap(rows[0][1] + KICK_W / 2))
    vdd = rows[7][0]["centres"][0]
    return riser, straps[-1], kick, vdd, snap(rows[7][1] + KICK_W + 0.485)


def draw_mirror(cell, channel, x0, y0):
    """3 by 3 common-centroid grid of cells of two finger pairs, straps on
    top. Returns the grid's right edge and top, and the centre of every
    pair by net."""
    y = y0
    pairs = {}
    for row in GRID:
        nets = ["VDD"]
        for drain in row:
            nets += [drain, "VDD", drain, "VDD"]
        device = mos(cell, x0, y, "p", MIRROR_L, MIRROR_W, 12, True)
        for centre, net in zip(device["centres"], nets):
            if net != "VDD":
                pairs.setdefault(net, []).append((centre, snap(y + MIRROR_W / 2)))
        tracks = {"VDD": snap(y + 0.6), row[0]: snap(y + 2.0), row[1]: snap(y + 3.4)}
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

    # pair row, with a met1 link on its left from the rail to the tap over it
    x0 = snap(LINK + 0.2)
    channel = Channel(cell)
    rtop_span, row_right, pair_top, islands = draw_pair(cell, channel, x0)
    tap_y = snap(pair_top + TAP_GAP)
    right_edge = snap(row_right + 0.5)
    ptap(cell, x0, tap_y, right_edge, tap_y + TAP)
    rect(cell, "met1", 0, 0, LINK, tap_y + TAP)
    rect(cell, "met1", LINK, tap_y, x0, tap_y + TAP)

    # channel right of the pair
    channel.place(snap(right_edge + 0.3))
    n0 = snap(channel.x[TRUNK_NETS[-1]] + TRUNK + 0.6)

    # XMSD on the rail, XMSK over it sharing its left source stripe
    sd = mos(cell, n0, snap(TAP + TAP_GAP), "n", 2.0, 5.0, 2, True, gate_side=1)
    sd_top = snap(TAP + TAP_GAP + 5.0)
    for centre in sd["centres"][0::2]:
        stripe(cell, centre, TAP, TAP + TAP_GAP)
    sd_gate = strap_contact(cell, sd["strap"], sd["strap"][0] + 0.3, sd["strap"][0] + 1.5)
    channel.stub("ngate", sd["strap"][0] + 0.9, sd_gate)

    sk_y = snap(sd["strap"][3] + 0.08 + ROW_GAP)
    sk = mos(cell, n0, sk_y, "n", 1.0, 1.0, 1, True)
    stripe(cell, sk["centres"][0], sd_top, sk_y)
    rect(cell, "nsdm", n0 - 0.125, snap(TAP + TAP_GAP - 0.125), n0 + sd["width"] + 0.125, sk_y + 1.0 + 0.125)
    channel.stub("pgate", sk["centres"][1], snap(sk_y + 0.5))
    sk_gate = strap_contact(cell, sk["strap"], sk["strap"][0] + 0.2, sk["strap"][2] - 0.3)
    sk_via = snap(sk["strap"][0] + 0.45)
    via1(cell, sk_via, sk_gate)

    # start-up stack in the mirror's well, kick at its lower left
    s0 = snap(n0 + sd["width"] + TAP_GAP + 0.18)
    riser, riser_y, kick, vdd_x, stack_top = draw_startup(cell, s0, KICK_Y)
    channel.stub("ngate", riser, riser_y, via=False)

    # kick: foot of the stack, XMSD's drain, XMSK's gate
    via1(cell, *kick)
    sd_drain = sd["centres"][1]
    via1(cell, sd_drain, kick[1])
    rect(cell, "met2", sd_drain - 0.16, kick[1] - 0.16, kick[0] + 0.16, kick[1] + 0.16)
    rect(cell, "met2", sd_drain - 0.16, kick[1] - 0.16, sd_drain + 0.16, sk_gate + 0.16)
    rect(cell, "met2", sk_via - 0.16, sk_gate - 0.16, sd_drain + 0.16, sk_gate + 0.16)

    # resistor row beside the stack
    r0 = snap(s0 + 2 * 0.29 + KICK_L + 0.65)    # psdm.1 between the stack and the row
    r1, foot, row_end, row_top = draw_resistor(cell, r0)

    # rtop from XMN1's sources to R1's foot
    rect(cell, "met2", rtop_span[0] - 0.16, RTOP_Y - 0.2, foot[1] - 0.1, RTOP_Y + 0.2)
    rect(cell, "met2", foot[0] + 0.1, RTOP_Y - 0.2, foot[1] - 0.1, r1[1] - 0.1)
    cuts(cell, "via", foot[0] + 0.1, r1[0] + 0.1, foot[1] - 0.1, r1[1] - 0.1)

    # Mirror grid over the stack and the resistor. Its one tap strip lies
    # under it, which keeps the top row's far edge 14.1 um from the tap.
    grid_tap = snap(row_top + WELL_GAP + 0.18)
    grid_right = snap(n0 + 12 * (MIRROR_L + 0.29) + 0.29)
    ptap(cell, n0, grid_tap, grid_right, grid_tap + TAP, implant="nsdm")
    channel.stub("VDD", n0 + 0.3, snap(grid_tap + TAP / 2))
    stripe(cell, vdd_x, stack_top - 0.485, grid_tap)
    grid_right, grid_top, mirror = draw_mirror(cell, channel, n0, snap(grid_tap + TAP + TAP_GAP))

    # one n-well for the stack and the grid
    well = db.Region()
    for x1, y1, x2, y2 in ((s0 - 0.18, KICK_Y - 0.18, s0 + 2 * 0.29 + KICK_L + 0.18, grid_tap),
                           (n0 - 0.18, snap(grid_tap - 0.18), grid_right + 0.18, grid_top)):
        well += db.Region(box(layout, x1, y1, x2, y2))
    cell.shapes(layer(layout, "nwell")).insert(well.merged())

    # Substrate rail along the foot up to the resistor's own tap. Its cuts
    # stop short of that tap, whose cut array would land too close.
    for x1, y1, x2, y2, name in ((0, 0, r0 + TAP, TAP, "tap"), (0, 0, r0 + TAP, TAP, "li"),
                                 (0, 0, r0 + TAP, TAP, "met1"),
                                 (-0.125, -0.125, r0 + TAP, TAP + 0.125, "psdm")):
        rect(cell, name, x1, y1, x2, y2)
    cuts(cell, "licon", 0, 0, r0 - 0.3, TAP)
    cuts(cell, "mcon", 0, 0, r0 - 0.3, TAP)

    # pads
    bounds = cell.dbbox()
    south, north = bounds.bottom, bounds.top
    vdd_x = channel.centre("VDD")
    vdd_pad = (snap(vdd_x - 0.3), south, snap(vdd_x + 1.7), snap(south + PAD))
    rect(cell, "met2", vdd_pad[0], 0.7, vdd_pad[2], 1.75)
    cuts(cell, "via2", vdd_pad[0], 0.7, vdd_pad[2], 1.75)
    channel.stub("VDD", vdd_x, 1.0)

    vss_pad = (snap(x0 + 0.5), south, snap(x0 + 2.5), snap(south + PAD))
    rect(cell, "met2", vss_pad[0], 0, vss_pad[2], TAP)
    cuts(cell, "via", vss_pad[0], 0, vss_pad[2], TAP)
    cuts(cell, "via2", vss_pad[0], 0, vss_pad[2], TAP)

    iref_x = channel.centre("IREF")
    iref_pad = (snap(iref_x - 1.0), snap(north - PAD), snap(iref_x + 1.0), north)
    channel.extend("IREF", snap(north - 0.36))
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
    args = arguments("pura_bias")
    layout = new_layout()
    cell, _ = draw_bias(layout)
    save(layout, cell, args.gds, args.png)


if __name__ == "__main__":
    main()
