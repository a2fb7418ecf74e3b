# ----------------------------------------------------------------------------
# bias.py  Drawn current reference of PURA
# ----------------------------------------------------------------------------


import klayout.db as db

from kit import (ENDCAP, HEAD, SOURCE_DRAIN, STRAP, STRAP_GAP, arguments, box, cut_line, cuts, layer, mos,
                 new_layout, ptap, rect, res_implants, res_strip, save, snap, via1)

PORTS = ("VDD", "VSS", "IREF", "IDET", "EN")

# ============================================================================
# Floorplan
# ============================================================================
# NMOS pair on the left with the power-down devices over it, met1 trunks in a
# channel, then the mirror grid over the start-up leg and the resistor lying
# along x. Every net leaves its devices on met2 and drops onto its trunk.

TAP         = 0.5      # tap strip width
RES_WIDTH   = 1.41
RES_LENGTH  = 65.32
RES_GAP     = 0.6
RES_TAP_GAP = 0.5      # poly.9 asks 0.48 from resistor poly to tap
RES_Y       = 1.0
HEAD_BOX    = HEAD + 0.08

TRUNK       = 0.4
TRUNK_PITCH = 0.7
TRUNK_NETS  = ("IREF", "IDET", "ngate", "pgate", "cgate", "VDD", "enb")

ROW_GAP     = 0.4      # strap poly to the next row's diffusion
TAP_GAP     = 0.34     # diffusion to tap
PAD         = 2.0
WELL_GAP    = 0.13     # substrate tap to n-well
LINK        = 0.5      # met1 from the rail to the tap over the pair

# pair row, unit fingers of 25/2, one diffusion with a dummy at each end and
# one between each half of XMN1 and XMN2, whose sources differ
PAIR_W, PAIR_L = 25.0, 2.0
PAIR_Y       = 1.2
ISLAND_GAP   = 0.4
PAIR_ISLANDS = (([None] + ["XMN1"] * 8 + [None] + ["XMN2"] * 2 + [None] + ["XMN1"] * 8 + [None]),)
PAIR_DUMMIES = ("XMDNE", "XMDNI", "XMDNI", "XMDNE")
PAIR_SOURCE  = {"XMN1": "rtop", "XMN2": "VSS"}
PAIR_DRAIN   = {"XMN1": "drain1", "XMN2": "ngate"}

# Mirror grid, unit fingers of 4/8 in pairs around their drain, four rows
# point-symmetric about the grid's centre, so every device's centroid lies
# there. The middle rows hold one pair less and sit half a pair in.
MIRROR_W, MIRROR_L = 4.0, 8.0
MIRROR_DUMMY_L = 2.0   # +0.4% of IREF against -0.2% at 8 um in the first grid, at a quarter of the width
GRID = (("IREF", "pgate", "ngate", "IREF", "IDET", "cgate"),
        ("ngate", "IREF", "IDET", "IREF", "pgate"),
        ("pgate", "IREF", "IDET", "IREF", "ngate"),
        ("cgate", "IDET", "IREF", "ngate", "pgate", "IREF"))
MIRROR_OWNER = {"IREF": "XMOUT", "pgate": "XMP1", "ngate": "XMP2", "cgate": "XMP3", "IDET": "XMDET"}
TRACK_PITCH = 0.68

# start-up stack, eight 0.42/20 devices in eight rows
KICK_W, KICK_L = 0.42, 20.0
KICK_Y      = 3.36     # lowest row, clear of the rtop track under it
RTOP_Y      = 2.3

SMALL_W     = 0.42     # power-down devices


def stripe(cell, centre, y1, y2):
    """met1 extension of a source/drain stripe."""
    rect(cell, "met1", centre - 0.13, y1, centre + 0.13, y2)


def strap_contact(cell, strap, x1, x2):
    """mcon and met1 over part of a gate strap's li."""
    y = (strap[1] + strap[3]) / 2
    cut_line(cell, "mcon", x1, strap[1], x2, strap[3], 0.06)
    rect(cell, "met1", x1, y - 0.115, x2, y + 0.115)
    return snap(y)


def li_contact(cell, x, y):
    """li, mcon and met1 pad centred on (x, y)."""
    rect(cell, "li", x - 0.145, y - 0.085, x + 0.145, y + 0.085)
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def label(cell, net, pad):
    rect(cell, "met3", *pad)
    rect(cell, "met3_pin", *pad)
    cell.shapes(layer(cell.layout(), "met3_label")).insert(
        db.DText(net, db.DTrans(db.DVector((pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2))))


class Fingers:
    """Gate box of every drawn finger by device, in um, for the stress bench."""

    def __init__(self):
        self.boxes = {}

    def add(self, name, x1, y1, x2, y2):
        self.boxes.setdefault(name, []).append((snap(x1), snap(y1), snap(x2), snap(y2)))

    def mos(self, name, device, y0, wf):
        centres = device["centres"]
        for left, right in zip(centres, centres[1:]):
            self.add(name, left + SOURCE_DRAIN / 2, y0, right - SOURCE_DRAIN / 2, y0 + wf)

    def moved(self, shift):
        return {name: [(snap(x1 + shift.x), snap(y1 + shift.y), snap(x2 + shift.x), snap(y2 + shift.y))
                       for x1, y1, x2, y2 in boxes] for name, boxes in self.boxes.items()}


def finger_row(cell, x0, y0, kind, wf, fingers, gate_side):
    """One diffusion holding fingers [(owner, l)], where owner None is a dummy.
    Adjacent live fingers share one contacted poly strap on gate_side; each
    dummy gets its own contact at the strap's height, for the caller to tie
    off. Returns the stripe centres, the gates [(owner, x1, x2)], the strap
    li boxes and the dummy contact li boxes."""
    x = x0
    centres, gates = [], []
    for owner, length in fingers:
        centres.append(snap(x + SOURCE_DRAIN / 2))
        x = snap(x + SOURCE_DRAIN)
        gates.append((owner, x, snap(x + length)))
        x = snap(x + length)
    centres.append(snap(x + SOURCE_DRAIN / 2))
    right = snap(x + SOURCE_DRAIN)

    def beyond(near, far):
        if gate_side > 0:
            return y0 + wf + near, y0 + wf + far
        return y0 - far, y0 - near

    # diffusion and implants
    rect(cell, "diff", x0, y0, right, y0 + wf)
    rect(cell, "nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, right + 0.125, y0 + wf + 0.125)
    rect(cell, "lvtn", gates[0][1] - 0.18, y0 - 0.18, gates[-1][2] + 0.18, y0 + wf + 0.18)

    # gates, straps over each run of live fingers, contacts over dummies
    strap_low, strap_high = beyond(STRAP_GAP, STRAP_GAP + STRAP)
    end_low, end_high = beyond(-wf - ENDCAP, STRAP_GAP + STRAP)
    for _, left, right_edge in gates:
        rect(cell, "poly", left, end_low, right_edge, end_high)
    straps, dummies = [], []
    run = []
    for owner, left, right_edge in gates + [(None, None, None)]:
        if owner is not None:
            run.append((left, right_edge))
            continue
        if run:
            strap = (run[0][0], strap_low + 0.08, run[-1][1], strap_high - 0.08)
            rect(cell, "poly", run[0][0], strap_low, run[-1][1], strap_high)
            cut_line(cell, "licon", *strap, 0.08)
            rect(cell, "li", *strap)
            straps.append(strap)
            run = []
        if left is not None:
            contact = (left, strap_low + 0.08, right_edge, strap_high - 0.08)
            cut_line(cell, "licon", *contact, 0.08)
            rect(cell, "li", *contact)
            dummies.append(contact)
    rect(cell, "npc", gates[0][1] - 0.02, strap_low - 0.02, gates[-1][2] + 0.02, strap_high + 0.02)

    # source/drain stripes
    for centre in centres:
        cut_line(cell, "licon", centre - 0.085, y0, centre + 0.085, y0 + wf, 0.08)
        rect(cell, "li", centre - 0.085, y0, centre + 0.085, y0 + wf)
        cut_line(cell, "mcon", centre - 0.085, y0, centre + 0.085, y0 + wf, 0.06)
        rect(cell, "met1", centre - 0.13, y0, centre + 0.13, y0 + wf)
    return {"centres": centres, "gates": gates, "straps": straps, "dummies": dummies, "right": right}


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

    def level(self, net, near, low, high):
        """The y of one of the net's stubs in low..high nearest to near, so a
        stub from the west can share it."""
        found = [y for other, x, y, _ in self.stubs if other == net and x is not None and low <= y <= high]
        if not found:
            raise ValueError(f"{net} has no stub between {low} and {high} um")
        return min(found, key=lambda y: abs(y - near))

    def check(self):
        """Stubs of two nets on met2 keep 0.14 um apart, as met2.2 asks."""
        pieces = [(net, min(x, self.centre(net)) - 0.16, y - 0.16, max(x, self.centre(net)) + 0.16, y + 0.16)
                  for net, x, y, _ in self.stubs if x is not None]
        for index, (net, x1, y1, x2, y2) in enumerate(pieces):
            for other, u1, v1, u2, v2 in pieces[index + 1:]:
                if other != net and x1 < u2 + 0.14 and u1 < x2 + 0.14 and y1 < v2 + 0.14 and v1 < y2 + 0.14:
                    raise ValueError(f"stubs of {net} and {other} meet near {x1:.2f}, {y1 + 0.16:.2f} um")

    def draw(self):
        self.check()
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

    # R4's foot reaches the north tap through RD2's heads. A met2 link over
    # the far heads joins that tap to the south one, which lies on the rail,
    # so the branch never returns to VSS through the p-well alone.
    link = snap(x0 + top - HEAD_BOX / 2)
    north = snap(right_tap + TAP / 2)
    via1(cell, link, TAP / 2)
    via1(cell, link, north)
    rect(cell, "met2", link - 0.16, TAP / 2 - 0.16, link + 0.16, north + 0.16)

    foot = (snap(x0 + low[0]), snap(x0 + low[1]))
    return (x[1], snap(x[1] + RES_WIDTH)), foot, snap(x0 + top), snap(right_tap + TAP)


# ============================================================================
# Devices
# ============================================================================

def pair_nets(island):
    """Net of each stripe of a pair island: sources and drains alternate in
    each run of one device, and a dummy takes its neighbour's source."""
    nets, inside = [], 0
    for index in range(len(island) + 1):
        left = island[index - 1] if index else None
        right = island[index] if index < len(island) else None
        if left is not None and left == right:
            inside += 1
            nets.append(PAIR_DRAIN[left] if inside % 2 else PAIR_SOURCE[left])
        else:
            inside = 0
            nets.append(PAIR_SOURCE.get(right) or PAIR_SOURCE.get(left) or "rtop")
    return nets


def draw_pair(cell, channel, fingers, x0):
    """XMN1 in two halves around XMN2 in one diffusion with four dummies,
    XMC1 and XMCB beside them. Returns the span of the rtop track, the right
    edge and top of the row, and the x span of each run of the pair by net."""
    y0 = PAIR_Y
    row = {"centres": [], "gates": [], "straps": [], "dummies": []}
    nets = []
    x = x0
    for island in PAIR_ISLANDS:
        drawn = finger_row(cell, x, y0, "n", PAIR_W, [(owner, PAIR_L) for owner in island], gate_side=-1)
        for key in row:
            row[key] += drawn[key]
        nets += pair_nets(island)
        x = snap(drawn["right"] + ISLAND_GAP)
    row["right"] = drawn["right"]
    dummies = iter(PAIR_DUMMIES)
    for owner, left, right in row["gates"]:
        fingers.add(owner or next(dummies), left, y0, right, y0 + PAIR_W)

    # dummy gates down to the rail
    for contact in row["dummies"]:
        rect(cell, "li", contact[0], 0.2, contact[2], contact[3])

    # XMC1, two fingers of 25/1
    x = snap(row["right"] + 0.6)
    cascode = mos(cell, x, y0, "n", 1.0, PAIR_W, 2, True, gate_side=-1)
    fingers.mos("XMC1", cascode, y0, PAIR_W)
    cascode_nets = ["drain1", "pgate", "drain1"]

    # one nsdm over the row, because nsdm.1 needs 0.38 um between pieces
    rect(cell, "nsdm", x0 - 0.125, y0 - 0.125, x + cascode["width"] + 0.125, y0 + PAIR_W + 0.125)

    # ngate straps of the three runs on one met1 strip, tied to XMN2's drain
    strap_y = snap((row["straps"][0][1] + row["straps"][0][3]) / 2)
    for strap in row["straps"]:
        strap_contact(cell, strap, strap[0], strap[2])
    rect(cell, "met1", row["straps"][0][0], strap_y - 0.115, row["straps"][-1][2], strap_y + 0.115)
    middle = row["centres"][nets.index("ngate")]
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
    fingers.add("XMCB", cb_x, y0 + SOURCE_DRAIN, cb_x + 1.0, y0 + SOURCE_DRAIN + 8.0)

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
    for centres, row_nets in ((row["centres"], nets), (cascode["centres"], cascode_nets)):
        for centre, net in zip(centres, row_nets):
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
    for centre, net in zip(row["centres"], nets):
        if net == "VSS":
            stripe(cell, centre, top, top + TAP_GAP + TAP / 2)
    runs = {"XMN1": [], "XMN2": []}
    for owner, left, right in row["gates"]:
        if owner and runs[owner] and abs(runs[owner][-1][1] + SOURCE_DRAIN - left) < 1e-6:
            runs[owner][-1] = (runs[owner][-1][0], right)
        elif owner:
            runs[owner].append((left, right))
    return span["rtop"], snap(cb_x + 1.0), top, runs


def draw_power_down(cell, channel, fingers, x0, tap_top):
    """EN inverter, EN keeper and the pull-down of ngate in the pair's
    substrate, the pull-up of pgate sharing its source and gate with the
    inverter's PMOS in an n-well of its own. Returns the point where EN
    rises to its pad."""
    y_n = snap(tap_top + TAP_GAP)
    y_p = snap(y_n + 1.7)
    x_keep = x0
    x_inv = snap(x_keep + 9.5)
    x_pmos = snap(x_inv + 1.29)
    x_pull = snap(x_pmos + 3.31)

    # NMOS row, sources down to the tap
    keep = mos(cell, x_keep, y_n, "n", 8.0, SMALL_W, 1, True)
    inverter = mos(cell, x_inv, y_n, "n", 1.0, SMALL_W, 1, True)
    pull = mos(cell, x_pull, y_n, "n", 1.0, SMALL_W, 1, True)
    fingers.mos("XMKEEP", keep, y_n, SMALL_W)
    fingers.mos("XMENN", inverter, y_n, SMALL_W)
    fingers.mos("XMPDN", pull, y_n, SMALL_W)
    rect(cell, "nsdm", x_keep - 0.125, y_n - 0.125, x_pull + pull["width"] + 0.125, y_n + SMALL_W + 0.125)
    for device in (keep, inverter, pull):
        stripe(cell, device["centres"][0], tap_top - TAP / 2, y_n)

    # XMENP and XMPDP: enb, VDD, pgate under one EN strap
    pmos = mos(cell, x_pmos, y_p, "p", 1.0, SMALL_W, 2, True, gate_side=-1)
    fingers.add("XMENP", x_pmos + SOURCE_DRAIN, y_p, x_pmos + SOURCE_DRAIN + 1.0, y_p + SMALL_W)
    fingers.add("XMPDP", x_pmos + 2 * SOURCE_DRAIN + 1.0, y_p, x_pmos + 2 * SOURCE_DRAIN + 2.0, y_p + SMALL_W)
    well_tap = snap(y_p + SMALL_W + 0.5)
    ptap(cell, x_pmos, well_tap, x_pmos + 2.0, well_tap + TAP, implant="nsdm")
    rect(cell, "nwell", x_pmos - 0.18, y_p - 0.18, x_pmos + pmos["width"] + 0.18, well_tap + TAP + 0.18)
    stripe(cell, pmos["centres"][1], y_p + SMALL_W, well_tap)

    # EN: keeper's drain, inverter's gate, the PMOS strap through li
    strap_y = strap_contact(cell, inverter["strap"], inverter["strap"][0], inverter["strap"][0] + 0.71)
    drain = keep["centres"][1]
    rect(cell, "met1", drain - 0.13, y_n, drain + 0.13, strap_y + 0.115)
    rect(cell, "met1", drain - 0.13, strap_y - 0.115, inverter["strap"][0] + 0.71, strap_y + 0.115)
    riser = snap(x_inv - 0.6)
    p_strap = pmos["strap"]
    p_strap_y = snap((p_strap[1] + p_strap[3]) / 2)
    rect(cell, "li", riser - 0.145, p_strap[1], p_strap[2], p_strap[3])
    li_contact(cell, riser, p_strap_y)
    rect(cell, "met1", riser - 0.13, strap_y, riser + 0.13, p_strap_y)
    via1(cell, riser, p_strap_y)

    # enb: inverter's drain up to the PMOS's, the keeper's and the pull-down's gates on met2
    rect(cell, "met1", inverter["centres"][1] - 0.13, y_n, inverter["centres"][1] + 0.13, y_p)
    keep_y = strap_contact(cell, keep["strap"], keep["strap"][0] + 0.3, keep["strap"][0] + 1.7)
    pull_y = strap_contact(cell, pull["strap"], pull["strap"][0], pull["strap"][2] - 0.3)
    via1(cell, keep["strap"][0] + 1.0, keep_y)
    via1(cell, inverter["centres"][1], keep_y)
    via1(cell, pull["strap"][0] + 0.5, pull_y)
    rect(cell, "met2", keep["strap"][0] + 1.0, keep_y - 0.16, pull["strap"][0] + 0.5, keep_y + 0.16)
    channel.stub("enb", pull["strap"][0] + 0.5, keep_y, via=False)

    # Supplies, pgate and ngate join the grid's stubs of the same net, because
    # a level of their own would meet the grid's stubs on the trunks crossed.
    vdd_y = channel.level("VDD", y_p + 0.5, y_p + 0.16, well_tap - 0.3)
    via1(cell, pmos["centres"][1], vdd_y)
    channel.stub("VDD", pmos["centres"][1], vdd_y, via=False)
    pgate_x = pmos["centres"][2]
    pgate_y = channel.level("pgate", y_p - 0.4, keep_y + 0.48, y_p)
    stripe(cell, pgate_x, pgate_y, y_p)
    channel.stub("pgate", pgate_x, pgate_y)
    ngate_x = pull["centres"][1]
    ngate_y = channel.level("ngate", y_n + 0.21, y_n, y_n + SMALL_W)
    channel.stub("ngate", ngate_x, ngate_y)
    return riser, p_strap_y


def draw_startup(cell, fingers, x0, y0):
    """Eight long pull-ups in eight rows, the chain snaking from kick at the
    left end of the lowest row to pull0 at the left end of the highest. The
    gates share one met1 riser. Returns the riser's x and the top strap's
    height, the kick stripe, the pull0 stripe and the top of the stack."""
    rows = []
    y = y0
    for index in range(8):
        device = mos(cell, x0, y, "p", KICK_L, KICK_W, 1, True)
        fingers.mos(f"XMSP{8 - index}", device, y, KICK_W)
        rows.append((device, y))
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
    pull0 = (rows[7][0]["centres"][0], rows[7][1])
    return riser, straps[-1], kick, pull0, snap(rows[7][1] + KICK_W + 0.485)


def draw_mirror(cell, channel, fingers, x0, y0):
    """Four rows of finger pairs, a short dummy at each end of every row,
    straps on top. Returns the grid's right edge and top, and the centre of
    every pair by net."""
    y = y0
    pitch = MIRROR_L + SOURCE_DRAIN
    dummy = 0
    pairs = {}
    widest = max(len(row) for row in GRID)
    for row in GRID:
        x = snap(x0 + (widest - len(row)) * pitch)
        fingers_of_row = [(None, MIRROR_DUMMY_L)]
        nets = ["VDD", "VDD"]
        for drain in row:
            fingers_of_row += [(drain, MIRROR_L)] * 2
            nets += [drain, "VDD"]
        fingers_of_row.append((None, MIRROR_DUMMY_L))
        nets.append("VDD")
        device = finger_row(cell, x, y, "p", MIRROR_W, fingers_of_row, gate_side=1)
        for owner, left, right in device["gates"]:
            if owner is None:
                dummy += 1
            fingers.add(MIRROR_OWNER[owner] if owner else "XMDP", left, y, right, y + MIRROR_W)
        for centre, net in zip(device["centres"], nets):
            if net != "VDD":
                pairs.setdefault(net, []).append((centre, snap(y + MIRROR_W / 2)))

        # dummies tied to the outer VDD stripes on li
        centres = device["centres"]
        for contact, outer in zip(device["dummies"], (centres[0], centres[-1])):
            rect(cell, "li", outer - 0.085, y + MIRROR_W, outer + 0.085, contact[3])
            rect(cell, "li", min(outer - 0.085, contact[0]), contact[1], max(outer + 0.085, contact[2]), contact[3])

        # drain tracks
        order = ["VDD"] + list(dict.fromkeys(row))
        tracks = {net: snap(y + 0.3 + index * TRACK_PITCH) for index, net in enumerate(order)}
        for centre, net in zip(centres, nets):
            via1(cell, centre, tracks[net])
        for net, track in tracks.items():
            rect(cell, "met2", x0, track - 0.16, centres[-1] + 0.16, track + 0.16)
            channel.stub(net, x0 + 0.145, track, via=False)
        strap = device["straps"][0]
        strap_y = strap_contact(cell, strap, strap[0], strap[2])
        channel.stub("pgate", strap[0] + 0.5, strap_y)
        y = snap(y + MIRROR_W + 0.485 + ROW_GAP)
    right = snap(x0 + widest * 2 * pitch + 2 * (MIRROR_DUMMY_L + SOURCE_DRAIN) + SOURCE_DRAIN)
    return right, snap(y - ROW_GAP), pairs


# ============================================================================
# Block
# ============================================================================

def draw_bias(layout):
    cell = layout.create_cell("pura_bias")
    fingers = Fingers()

    # pair row, with a met1 link on its left from the rail to the tap over it
    x0 = snap(LINK + 0.2)
    channel = Channel(cell)
    rtop_span, row_right, pair_top, runs = draw_pair(cell, channel, fingers, x0)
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
    fingers.mos("XMSD", sd, snap(TAP + TAP_GAP), 5.0)
    sd_top = snap(TAP + TAP_GAP + 5.0)
    for centre in sd["centres"][0::2]:
        stripe(cell, centre, TAP, TAP + TAP_GAP)
    sd_gate = strap_contact(cell, sd["strap"], sd["strap"][0] + 0.3, sd["strap"][0] + 1.5)
    channel.stub("ngate", sd["strap"][0] + 0.9, sd_gate)

    sk_y = snap(sd["strap"][3] + 0.08 + ROW_GAP)
    sk = mos(cell, n0, sk_y, "n", 1.0, 1.0, 1, True)
    fingers.mos("XMSK", sk, sk_y, 1.0)
    stripe(cell, sk["centres"][0], sd_top, sk_y)
    channel.stub("pgate", sk["centres"][1], snap(sk_y + 0.5))
    sk_gate = strap_contact(cell, sk["strap"], sk["strap"][0] + 0.2, sk["strap"][2] - 0.3)
    sk_via = snap(sk["strap"][0] + 0.45)
    via1(cell, sk_via, sk_gate)

    # XMSKL over XMSK, its source on XMSK's, its drain on kick
    kl_y = snap(sk["strap"][3] + 0.08 + ROW_GAP)
    kl = mos(cell, n0, kl_y, "n", 1.0, SMALL_W, 1, True)
    fingers.mos("XMSKL", kl, kl_y, SMALL_W)
    stripe(cell, kl["centres"][0], sk_y + 1.0, kl_y)
    rect(cell, "nsdm", n0 - 0.125, snap(TAP + TAP_GAP - 0.125), n0 + sd["width"] + 0.125, kl_y + SMALL_W + 0.125)
    kl_gate = strap_contact(cell, kl["strap"], kl["strap"][0] + 0.15, kl["strap"][2])
    channel.stub("enb", kl["strap"][0] + 0.6, kl_gate)
    kl_drain = (kl["centres"][1], snap(kl_y + SMALL_W / 2))

    # start-up stack in the mirror's well, kick at its lower left
    s0 = snap(n0 + sd["width"] + TAP_GAP + 0.18)
    riser, riser_y, kick, pull0, stack_top = draw_startup(cell, fingers, s0, KICK_Y)
    channel.stub("ngate", riser, riser_y, via=False)

    # kick: foot of the stack, XMSD's drain, XMSK's gate, XMSKL's drain
    via1(cell, *kick)
    sd_drain = sd["centres"][1]
    via1(cell, sd_drain, kick[1])
    via1(cell, *kl_drain)
    rect(cell, "met2", sd_drain - 0.16, kick[1] - 0.16, kick[0] + 0.16, kick[1] + 0.16)
    rect(cell, "met2", sd_drain - 0.16, kick[1] - 0.16, sd_drain + 0.16, kl_drain[1] + 0.16)
    rect(cell, "met2", sk_via - 0.16, sk_gate - 0.16, sd_drain + 0.16, sk_gate + 0.16)
    rect(cell, "met2", kl_drain[0] - 0.16, kl_drain[1] - 0.16, sd_drain + 0.16, kl_drain[1] + 0.16)

    # XMSEN beside the stack's top row, from VDD to pull0
    en_x = snap(s0 - 1.58 - 0.7)
    en_y = pull0[1]
    switch = mos(cell, en_x, en_y, "p", 1.0, KICK_W, 1, True, gate_side=-1)
    fingers.mos("XMSEN", switch, en_y, KICK_W)
    bar = snap(en_y + KICK_W / 2)
    rect(cell, "met1", switch["centres"][1] - 0.13, bar - 0.1, pull0[0] + 0.13, bar + 0.1)
    en_gate = strap_contact(cell, switch["strap"], switch["strap"][0] + 0.16, switch["strap"][2])
    channel.stub("enb", switch["strap"][0] + 0.6, en_gate)

    # resistor row beside the stack
    r0 = snap(s0 + 2 * 0.29 + KICK_L + 0.65)    # psdm.1 between the stack and the row
    r1, foot, row_end, row_top = draw_resistor(cell, r0)

    # rtop from XMN1's sources to R1's foot
    rect(cell, "met2", rtop_span[0] - 0.16, RTOP_Y - 0.2, foot[1] - 0.1, RTOP_Y + 0.2)
    rect(cell, "met2", foot[0] + 0.1, RTOP_Y - 0.2, foot[1] - 0.1, r1[1] - 0.1)
    cuts(cell, "via", foot[0] + 0.1, r1[0] + 0.1, foot[1] - 0.1, r1[1] - 0.1)

    # Mirror grid over the stack and the resistor, one n-well tap strip under
    # it and one over it, which keeps every row within 10 um of a tap.
    grid_tap = snap(row_top + WELL_GAP + 0.18)
    grid_right, grid_top, mirror = draw_mirror(cell, channel, fingers, n0, snap(grid_tap + TAP + TAP_GAP))
    top_tap = snap(grid_top + ROW_GAP)
    for y in (grid_tap, top_tap):
        ptap(cell, n0, y, grid_right, y + TAP, implant="nsdm")
        channel.stub("VDD", n0 + 0.3, snap(y + TAP / 2))
    stripe(cell, switch["centres"][0], en_y + KICK_W, grid_tap)

    # power-down devices over the pair, next to the channel
    en_via = draw_power_down(cell, channel, fingers, snap(right_edge - 17.5), snap(tap_y + TAP))

    # one n-well for XMSEN, the stack and the grid
    well = db.Region()
    for x1, y1, x2, y2 in ((s0 - 0.18, KICK_Y - 0.18, s0 + 2 * 0.29 + KICK_L + 0.18, grid_tap),
                           (en_x - 0.18, en_y - 0.18, s0, grid_tap),
                           (n0 - 0.18, snap(grid_tap - 0.18), grid_right + 0.18, top_tap + TAP + 0.18)):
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

    # IDET's pad west of IREF's, reached on met2 under IREF's trunk
    idet_pad = (snap(iref_pad[0] - 0.4 - PAD), iref_pad[1], snap(iref_pad[0] - 0.4), north)
    idet_y = snap(iref_pad[1] - 0.5)
    idet_x = snap((idet_pad[0] + idet_pad[2]) / 2)
    channel.stub("IDET", idet_x, idet_y, via=False)
    rect(cell, "met2", idet_x - 0.16, idet_y - 0.16, idet_x + 0.16, north - 0.2)
    rect(cell, "met2", idet_pad[0], idet_pad[1], idet_pad[2], north - 0.2)
    cuts(cell, "via2", idet_pad[0], idet_pad[1], idet_pad[2], north - 0.2)

    # EN's pad over the power-down devices
    en_pad = (snap(en_via[0] - 1.0), snap(north - PAD), snap(en_via[0] + 1.0), north)
    rect(cell, "met2", en_via[0] - 0.16, en_via[1] - 0.16, en_via[0] + 0.16, north - 0.2)
    rect(cell, "met2", en_pad[0], en_pad[1], en_pad[2], north - 0.2)
    cuts(cell, "via2", en_pad[0], en_pad[1], en_pad[2], north - 0.2)

    channel.draw()
    for net, pad in (("VDD", vdd_pad), ("VSS", vss_pad), ("IREF", iref_pad), ("IDET", idet_pad), ("EN", en_pad)):
        label(cell, net, pad)

    # lower left corner to the origin
    shift = -cell.dbbox().p1
    cell.transform(db.DTrans(shift))
    mirror = {net: [(snap(x + shift.x), snap(y + shift.y)) for x, y in pairs] for net, pairs in mirror.items()}
    runs = {net: [(snap(x1 + shift.x), snap(x2 + shift.x)) for x1, x2 in spans] for net, spans in runs.items()}
    return cell, {"mirror": mirror, "pair": runs, "fingers": fingers.moved(shift)}


def main():
    args = arguments("pura_bias")
    layout = new_layout()
    cell, _ = draw_bias(layout)
    save(layout, cell, args.gds, args.png)


if __name__ == "__main__":
    main()
