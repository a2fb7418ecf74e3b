# ----------------------------------------------------------------------------
# core.py  Drawn core of PURA, OTA with the range network
# ----------------------------------------------------------------------------

import math

import klayout.db as db

from kit import (ENDCAP, GRID, HEAD, RING, RING_GAP, SOURCE_DRAIN, STRAP, STRAP_GAP, arguments, box,
                 cut_line, cuts, layer, mim_stack_unit, mos, new_layout, ptap, rect, res_implants,
                 res_strip, save, snap, tap_ring, via1, via_pad)

# ============================================================================
# Feedback string
# ============================================================================
STRING_WIDTH  = 2.85
STRING_LENGTH = 27.2
STRING_GAP    = 0.6
ARCH_WIDTH    = 0.5
ARCH_PITCH    = 0.9
LEG_WIDTH     = 0.5
RES_TAP_GAP      = 1.0
RES_TAP_WIDTH    = 0.5
SPUR_WIDTH    = 0.3
SPUR_PITCH    = 0.8
SPUR_RUN      = 30.0     # longest run of the spur, short of the T10 escape
WIRE_RATIO    = 10.0     # wire squares of the 60 kOhm path over the 6 kOhm path


def squares(piece):
    """Squares of a current-carrying piece, which runs along its long side."""
    _, (x1, y1, x2, y2), _ = piece
    width, height = abs(x2 - x1), abs(y2 - y1)
    return max(width, height) / min(width, height)


def path_squares(pieces):
    """Wire squares from TIN to the sense point of each range: (lo, hi)."""
    lo = sum(squares(piece) for piece in pieces if piece[2] in ("both", "lo"))
    hi = sum(squares(piece) for piece in pieces if piece[2] in ("both", "hi"))
    return lo, hi


def draw_string(layout, t1_sense=None, t10_sense=None, name="pura_core_string"):
    """Returns the cell, its terminals and the pieces of metal that carry
    the string's current, each as (layer, box, path) with path "lo" (6 kOhm
    range only), "hi" (60 kOhm range only) or "both". t1_sense and
    t10_sense place the centres of the sense terminals T1S and T10S."""
    cell = layout.create_cell(name)
    pitch = STRING_WIDTH + STRING_GAP
    total = STRING_LENGTH + 2 * HEAD
    top_y = total                   # top of the upper heads
    units = 10
    pieces = []

    def piece(path, x1, y1, x2, y2, metal="met1"):
        pieces.append((metal, (snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))), path))

    # strips, dummies at 0 and 21
    x = [snap(i * pitch) for i in range(2 * units + 2)]
    center = [snap(v + STRING_WIDTH / 2) for v in x]
    for v in x:
        res_strip(cell, v, 0, STRING_WIDTH, STRING_LENGTH, implants=False)

    # one rpm over the row, because rpm.2 needs 0.84 um between separate ones
    res_implants(cell, x[0], 0, x[-1] + STRING_WIDTH, total)

    def position(k, side):
        return units + 1 - k if side == "A" else units + k

    # mid nodes: nested arches over the top heads, M1 innermost
    for k in range(1, units + 1):
        level = snap(top_y + 0.6 + (k - 1) * ARCH_PITCH)
        left, right = center[position(k, "A")], center[position(k, "B")]
        rect(cell, "met1", left - LEG_WIDTH / 2, level, right + LEG_WIDTH / 2, level + ARCH_WIDTH)
        path = "both" if k == 1 else "hi"
        piece(path, left, level, right, level + ARCH_WIDTH)
        for c in (left, right):
            rect(cell, "met1", c - LEG_WIDTH / 2, top_y - 1.0, c + LEG_WIDTH / 2, level + ARCH_WIDTH)
            piece(path, c - LEG_WIDTH / 2, top_y, c + LEG_WIDTH / 2, level + ARCH_WIDTH / 2)
    top_arch = snap(top_y + 0.6 + (units - 1) * ARCH_PITCH + ARCH_WIDTH)

    # T1's spur leaves the T1 arch between R1B and R1A
    tin, t10 = center[position(1, "A")], center[position(units, "B")]
    t1 = snap(tin + 1.2)
    t1_level = snap(-0.6 - ARCH_WIDTH)

    # taps: T(k) joins R(k)B and R(k+1)A under the bottom heads, T1 innermost
    for k in range(1, units):
        level = snap(-0.6 - (k - 1) * ARCH_PITCH - ARCH_WIDTH)
        left, right = center[position(k + 1, "A")], center[position(k, "B")]
        rect(cell, "met1", left - LEG_WIDTH / 2, level, right + LEG_WIDTH / 2, level + ARCH_WIDTH)
        for c in (left, right):
            rect(cell, "met1", c - LEG_WIDTH / 2, level, c + LEG_WIDTH / 2, 1.0)
        near = "both" if k == 1 else "hi"
        piece(near, right - LEG_WIDTH / 2, level + ARCH_WIDTH / 2, right + LEG_WIDTH / 2, 0)
        if k == 1:
            piece("both", t1, level, right, level + ARCH_WIDTH)
            piece("hi", left, level, t1, level + ARCH_WIDTH)
        else:
            piece("hi", left, level, right, level + ARCH_WIDTH)
        piece("hi", left - LEG_WIDTH / 2, level + ARCH_WIDTH / 2, left + LEG_WIDTH / 2, 0)
    bottom_arch = snap(-0.6 - (units - 2) * ARCH_PITCH - ARCH_WIDTH)

    # substrate ring
    ring_x1 = snap(x[0] - RES_TAP_GAP - RES_TAP_WIDTH)
    ring_x2 = snap(x[-1] + STRING_WIDTH + RES_TAP_GAP + RES_TAP_WIDTH)
    ring_y1 = snap(bottom_arch - 0.6 - RES_TAP_WIDTH)
    ring_y2 = snap(top_arch + 0.6 + RES_TAP_WIDTH)
    ptap(cell, ring_x1, ring_y1, ring_x2, ring_y1 + RES_TAP_WIDTH)
    ptap(cell, ring_x1, ring_y2 - RES_TAP_WIDTH, ring_x2, ring_y2)
    ptap(cell, ring_x1, ring_y1 + RES_TAP_WIDTH, ring_x1 + RES_TAP_WIDTH, ring_y2 - RES_TAP_WIDTH)
    ptap(cell, ring_x2 - RES_TAP_WIDTH, ring_y1 + RES_TAP_WIDTH, ring_x2, ring_y2 - RES_TAP_WIDTH)

    # dummy heads to the ring
    for bottom in (0, top_y - HEAD - 0.08):
        rect(cell, "met1", ring_x1, bottom, x[0], bottom + HEAD + 0.08)
        rect(cell, "met1", x[-1] + STRING_WIDTH, bottom, ring_x2, bottom + HEAD + 0.08)

    # escapes on met2: TIN and T10 from their heads
    # Each tap is sensed at a point just above its force terminal, where a
    # branch of its own leaves for the sense terminal.
    pad_y2 = snap(ring_y1 + 2.0)
    sense_y = snap(pad_y2 + 0.45)
    head_via = (0.3, 1.85)
    for c, half_width in ((tin, 0.4), (t10, 0.25)):
        via_pad(cell, c - 1.0, head_via[0], c + 1.0, head_via[1])
        rect(cell, "met2", c - half_width, ring_y1, c + half_width, head_via[1])
    piece("hi", t10 - 0.25, sense_y, t10 + 0.25, 0, "met2")

    # R1A's head is sensed for the OTA's input on a branch of its own
    inn = snap(tin - 3.45)
    rect(cell, "met2", tin - 1.0, sense_y - 0.15, tin - 0.7, head_via[0] + 0.3)
    rect(cell, "met2", inn - 0.15, sense_y - 0.15, tin - 0.7, sense_y + 0.15)
    rect(cell, "met2", inn - 0.15, pad_y2, inn + 0.15, sense_y + 0.15)

    # T1 spur
    # The spur's met2 runs are as long as it takes for the 6 kOhm path to
    # carry a tenth of the 60 kOhm path's wire squares, so the ratio holds
    # over the metal's spread and temperature coefficient.
    via_pad(cell, t1 - 0.6, t1_level, t1 + 0.6, t1_level + ARCH_WIDTH)
    lo, hi = path_squares(pieces)
    half = SPUR_WIDTH / 2
    first = snap(t1_level - 1.0)
    runs = 2
    while True:
        levels = [snap(first - i * SPUR_PITCH) for i in range(runs)]
        fixed = ((t1_level + ARCH_WIDTH / 2 - levels[0]) + (levels[-1] - sense_y)
                 + (runs - 1) * SPUR_PITCH) / SPUR_WIDTH
        run = snap((hi / WIRE_RATIO - lo - fixed) * SPUR_WIDTH / runs)
        if run <= SPUR_RUN:
            break
        runs += 2
    if levels[-1] - half < sense_y + SPUR_PITCH - half or run < 1.0:
        raise ValueError(f"no room for a T1 spur of {runs} runs of {run} um")
    spur = [(t1, t1_level + ARCH_WIDTH / 2, t1, levels[0])]
    for i, y in enumerate(levels):
        start, stop = (t1, t1 + run) if i % 2 == 0 else (t1 + run, t1)
        spur.append((start, y, stop, y))
        if i + 1 < runs:
            spur.append((stop, y, stop, levels[i + 1]))
    spur.append((t1, levels[-1], t1, sense_y))
    for x1, y1, x2, y2 in spur:
        rect(cell, "met2", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        if x1 == x2:
            piece("lo", x1 - half, y1, x1 + half, y2, "met2")
        else:
            piece("lo", x1, y1 - half, x2, y1 + half, "met2")
    rect(cell, "met2", t1 - half, pad_y2, t1 + half, sense_y)

    # sense branches
    t1_sense = snap(t1 + 9.0) if t1_sense is None else t1_sense
    t10_sense = snap(t10 - 2.65) if t10_sense is None else t10_sense
    for tap, sense in ((t1, t1_sense), (t10, t10_sense)):
        rect(cell, "met2", min(tap, sense) - half, sense_y - half, max(tap, sense) + half, sense_y + half)
        rect(cell, "met2", sense - half, pad_y2, sense + half, sense_y + half)

    # terminals
    terminals = {
        "TIN": [(tin - 1.75, ring_y1, tin + 0.25, pad_y2)],
        "T1":  [(t1 - 0.25, ring_y1, t1 + 1.75, pad_y2)],
        "T10": [(t10 - 1.0, ring_y1, t10 + 1.0, pad_y2)],
        "VSS": [(ring_x1, ring_y1, ring_x1 + 2.0, pad_y2)],
        "T1S": [(snap(t1_sense - 1.0), ring_y1, snap(t1_sense + 1.0), pad_y2)],
        "T10S": [(snap(t10_sense - 1.0), ring_y1, snap(t10_sense + 1.0), pad_y2)],
        "TINS": [(snap(inn - 1.0), ring_y1, snap(inn + 1.0), pad_y2)],
    }
    for net in terminals:
        rect(cell, "met2", *terminals[net][0])
    cuts(cell, "via", ring_x1, ring_y1, ring_x1 + 2.0, ring_y1 + RES_TAP_WIDTH)
    return cell, terminals, pieces


# ============================================================================
# Nulling resistor
# ============================================================================
RZ_WIDTH  = 1.41
RZ_LENGTH = 64.0


def draw_rz(layout, name="pura_core_rz"):
    cell = layout.create_cell(name)
    total = RZ_LENGTH + 2 * HEAD
    res_strip(cell, 0, 0, RZ_WIDTH, RZ_LENGTH)

    # substrate tap beside the body
    tap_x = snap(RZ_WIDTH + RES_TAP_GAP)
    ptap(cell, tap_x, 0, tap_x + RES_TAP_WIDTH, total)

    # pads
    pad_x = snap(RZ_WIDTH / 2 - 1.0)
    terminals = {
        "stage1": [(pad_x, 0, pad_x + 2.0, 2.0)],
        "nz":     [(pad_x, snap(total - 2.0), pad_x + 2.0, total)],
        "VSS":    [(snap(pad_x + 2.3), snap(0.75 * total - 1.0), snap(pad_x + 4.3), snap(0.75 * total + 1.0))],
    }
    for net in terminals:
        rect(cell, "met2", *terminals[net][0])
    cuts(cell, "via", 0, 0.1, RZ_WIDTH, 1.9)
    cuts(cell, "via", 0, snap(total - 1.9), RZ_WIDTH, snap(total - 0.1))
    cuts(cell, "via", tap_x, snap(0.75 * total - 1.0), tap_x + RES_TAP_WIDTH, snap(0.75 * total + 1.0))
    return cell, terminals


# ============================================================================
# MIM bank
# ============================================================================
MIM_SIDE        = 28.72
MIM_ENCLOSURE   = 0.2     # met3 and met4 plates around capm and capm2
MIM_GAP         = 1.5     # capm to capm on one plate, keeps the met5 plates 1.6 apart
MIM_GROUP_GAP   = 2.0     # capm to capm across plates
MIM_ROWS        = 3
MIM_BOTTOM      = 2.6     # bank edge to capm, room for the outer plates' via3
MIM_TAB         = 2.0
MIM_CLEAR       = 1.5     # foreign met4 to capm2, over the 1.34 um of cap2m.11
MIM_STRAP       = 4.0
MIM_ISLAND      = 1.6

# groups, west to east: (instance, outer net on met3 and met5, middle net on met4, columns)
MIM_GROUPS = [
    ("XC_HI", "T10", "TIN", 2),
    ("XCC",   "AMP", "nz",  2),
    ("XC_LO", "T1",  "TIN", 3),
]


def mim_columns():
    """(capm left edge, group index) of every column, in bank coordinates."""
    columns, x = [], MIM_ENCLOSURE
    for index, (_, _, _, count) in enumerate(MIM_GROUPS):
        for column in range(count):
            if columns:
                x += MIM_SIDE + (MIM_GAP if column else MIM_GROUP_GAP)
            columns.append((snap(x), index))
    return columns


def draw_mim(layout, tabs, name="pura_core_mim"):
    """Stacked bank. tabs: [(group index, net, x)] of the 2 um met4 tabs
    that leave the bank's south edge; an outer net's tab reaches its met3
    plate through via3, a middle net's tab is part of its met4 plate."""
    cell = layout.create_cell(name)
    unit = mim_stack_unit(layout, name + "_unit", MIM_SIDE)
    columns = mim_columns()
    rows = [snap(MIM_BOTTOM + r * (MIM_SIDE + MIM_GAP)) for r in range(MIM_ROWS)]
    top = snap(rows[-1] + MIM_SIDE)
    island = (snap(top + MIM_CLEAR), snap(top + MIM_CLEAR + MIM_ISLAND))
    height = snap(island[1] + MIM_ENCLOSURE)

    for x, _ in columns:
        for y in rows:
            cell.insert(db.CellInstArray(unit.cell_index(),
                                         db.Trans(round(x / layout.dbu), round(y / layout.dbu))))

    # plates: met3 over the whole group, met4 over its capm2
    spans = []
    for index in range(len(MIM_GROUPS)):
        xs = [x for x, g in columns if g == index]
        x1, x2 = snap(xs[0] - MIM_ENCLOSURE), snap(xs[-1] + MIM_SIDE + MIM_ENCLOSURE)
        spans.append((x1, x2))
        rect(cell, "met3", x1, 0, x2, height)
        rect(cell, "met4", x1, rows[0] - MIM_ENCLOSURE, x2, top + MIM_ENCLOSURE)

    # top plates: a met5 strap up each column to a met4 island over the met3 plate
    for x, _ in columns:
        middle = snap(x + MIM_SIDE / 2)
        x1, x2 = snap(middle - MIM_STRAP / 2), snap(middle + MIM_STRAP / 2)
        rect(cell, "met5", x1, rows[0] + 0.08, x2, island[1])
        rect(cell, "met4", x1, island[0], x2, island[1])
        cuts(cell, "via4", x1, island[0], x2, island[1])
        cuts(cell, "via3", x1, island[0], x2, island[1])

    # tabs on the south edge
    terminals = {}
    for index, net, x in tabs:
        _, outer, middle, _ = MIM_GROUPS[index]
        x1, x2 = spans[index]
        if not (x1 <= x and x + MIM_TAB <= x2):
            raise ValueError(f"tab of {net} at {x} lies outside its group")
        if net == outer:
            box = (x, MIM_ENCLOSURE, snap(x + MIM_TAB), snap(rows[0] - MIM_CLEAR))
            rect(cell, "met4", *box)
            cuts(cell, "via3", *box)
        elif net == middle:
            rect(cell, "met4", x, 0, snap(x + MIM_TAB), rows[0])
        else:
            raise ValueError(f"{net} has no plate in {MIM_GROUPS[index][0]}")
        terminals.setdefault(net, []).append((x, 0.0, snap(x + MIM_TAB), 0.5))
    return cell, terminals


def mim_extent():
    """Width and height of the bank in um."""
    columns = mim_columns()
    width = snap(columns[-1][0] + MIM_SIDE + MIM_ENCLOSURE)
    height = snap(MIM_BOTTOM + MIM_ROWS * MIM_SIDE + (MIM_ROWS - 1) * MIM_GAP
                  + MIM_CLEAR + MIM_ISLAND + MIM_ENCLOSURE)
    return width, height


# ============================================================================
# OTA
# ============================================================================

SD          = 0.29   # source/drain strip between gates
GAP         = 0.35   # diffusion edge to gate bar
BAR         = 0.45   # poly gate bar height
TRACK       = 0.8    # met2 track in a gate band
TRACK_SPACE = 0.3
STRIP       = 1.0    # met1 over a source/drain strip
TAP         = 0.6    # tap strip height
TAP_GAP     = 0.4    # diffusion to tap
IMPLANT     = 0.125  # nsdm/psdm past diff and tap
LVTN        = 0.18   # lvtn past gate
DUMMY_GAP   = 0.3    # diffusion end to dummy poly


def band_height(count):
    return GAP + max(BAR, count * TRACK + (count - 1) * TRACK_SPACE)


class Row:
    """One diffusion with its fingers, gate bars and met2 tracks."""

    def __init__(self, kind, x0, y0, w, l, strips, gates, band_nets=None,
                 tracks=(), tap_up=None, tap_down=None, ties=(), dummies=False,
                 shared_bar=False):
        self.kind, self.x0, self.y0, self.w, self.l = kind, x0, y0, w, l
        self.strips, self.gates = strips, gates      # gates: (net, "up"/"down")
        self.band_nets = band_nets or {}
        self.tracks = tracks                         # (net, y1, y2) over diff
        self.tap_up, self.tap_down = tap_up, tap_down  # (net, y of tap met1)
        self.ties, self.dummies = ties, dummies      # ties: strips wired to bar
        self.shared_bar = shared_bar                 # bar drawn by the facing row
        self.pitch = l + SD
        self.x1 = snap(x0 + len(gates) * l + (len(gates) + 1) * SD)
        self.y1 = snap(y0 + w)

    def strip_x(self, j):
        return snap(self.x0 + j * self.pitch)

    def gate_x(self, i):
        return snap(self.x0 + SD + i * self.pitch)

    def band_y(self, side, offset, height):
        if side == "up":
            return snap(self.y1 + offset), snap(self.y1 + offset + height)
        return snap(self.y0 - offset - height), snap(self.y0 - offset)

    def draw(self, cell):
        x0, y0, x1, y1, l = self.x0, self.y0, self.x1, self.y1, self.l
        wires = []

        # diffusion, implant, threshold
        rect(cell, "diff", x0, y0, x1, y1)
        rect(cell, "nsdm" if self.kind == "n" else "psdm",
             x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        rect(cell, "lvtn", x0 + SD - LVTN, y0 - LVTN, x1 - SD + LVTN, y1 + LVTN)

        # fingers
        bar_low, bar_high = self.band_y("down", GAP, BAR), self.band_y("up", GAP, BAR)
        for i, (net, side) in enumerate(self.gates):
            gx = self.gate_x(i)
            bottom = bar_low[0] if side == "down" else y0 - ENDCAP
            top = bar_high[1] if side == "up" else y1 + ENDCAP
            rect(cell, "poly", gx, bottom, gx + l, top)
        if self.dummies:
            for gx in (x0 - DUMMY_GAP - l, x1 + DUMMY_GAP):
                rect(cell, "poly", gx, y0 - ENDCAP, gx + l, y1 + ENDCAP)

        # gate bars, grouped by runs of one net on one side
        groups = []
        for i, gate in enumerate(self.gates):
            if groups and groups[-1][0] == gate and groups[-1][2] == i - 1:
                groups[-1][2] = i
            else:
                groups.append([gate, i, i])
        self.bars = []
        for (net, side), first, last in groups:
            bx1, bx2 = self.gate_x(first), snap(self.gate_x(last) + l)
            by1, by2 = self.band_y(side, GAP, BAR)
            self.bars.append((net, side, first, last, by1, by2))
            if self.shared_bar:
                continue
            rect(cell, "poly", bx1, by1, bx2, by2)
            cuts(cell, "licon", bx1, by1, bx2, by2)
            rect(cell, "npc", bx1 - 0.03, by1 - 0.03, bx2 + 0.03, by2 + 0.03)
            rect(cell, "li", bx1, by1, bx2, by2)
            cuts(cell, "mcon", bx1, by1, bx2, by2)
            nets = self.band_nets.get(side, [])
            if net in nets:
                k = nets.index(net)
                ty1, ty2 = self.band_y(side, GAP + k * (TRACK + TRACK_SPACE), TRACK)
                my1, my2 = self.band_y(side, GAP, (k + 1) * TRACK + k * TRACK_SPACE)
                rect(cell, "met1", bx1, my1, bx2, my2)
                cuts(cell, "via", bx1, ty1, bx2, ty2)
                wires.append((net, ty1, ty2, bx1, bx2))
            else:
                rect(cell, "met1", bx1, by1, bx2, by2)

        # source/drain strips
        for j, net in enumerate(self.strips):
            center = snap(self.strip_x(j) + SD / 2)
            count = math.floor((self.w - 0.2 - 0.17) / 0.34 + 1e-9) + 1
            start = snap(y0 + (self.w - (0.34 * count - 0.17)) / 2)
            for k in range(count):
                ly = snap(start + 0.34 * k)
                rect(cell, "licon", center - 0.085, ly, center + 0.085, ly + 0.17)
            rect(cell, "li", center - 0.085, y0 + 0.02, center + 0.085, y1 - 0.02)
            count = math.floor((self.w - 0.2 - 0.17) / 0.36 + 1e-9) + 1
            start = snap(y0 + (self.w - (0.36 * count - 0.19)) / 2)
            for k in range(count):
                my = snap(start + 0.36 * k)
                rect(cell, "mcon", center - 0.085, my, center + 0.085, my + 0.17)

            bottom, top = y0, y1
            if self.tap_up and net == self.tap_up[0]:
                top = self.tap_up[1] + TAP / 2
            if self.tap_down and net == self.tap_down[0]:
                bottom = self.tap_down[1] + TAP / 2
            for (bar_net, side, first, last, by1, by2) in self.bars:
                if j in self.ties and net == bar_net and first <= j <= last + 1:
                    if side == "up":
                        top = max(top, by2)
                    else:
                        bottom = min(bottom, by1)
            sx1, sx2 = snap(center - STRIP / 2), snap(center + STRIP / 2)
            rect(cell, "met1", sx1, bottom, sx2, top)

            for track_net, ty1, ty2 in self.tracks:
                if track_net == net:
                    cuts(cell, "via", sx1, ty1, sx2, ty2)
                    wires.append((net, ty1, ty2, sx1, sx2))
        return wires


def tap_strip(cell, kind, x1, x2, y, trunk):
    """Substrate or well tap along x, with met1 running to a trunk."""
    y2 = snap(y + TAP)
    rect(cell, "tap", x1, y, x2, y2)
    rect(cell, "psdm" if kind == "p" else "nsdm",
         x1 - IMPLANT, y - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    cuts(cell, "licon", x1, y, x2, y2)
    rect(cell, "li", x1, y, x2, y2)
    cuts(cell, "mcon", x1, y, x2, y2)
    rect(cell, "met1", min(x1, trunk[0]), y, max(x2, trunk[1]), y2)
    return y, y2


# ================================================================ OTA block

def pairs(drains, source):
    """Strip nets for finger pairs, each pair around its own drain strip."""
    strips = [source]
    for drain in drains:
        strips += [drain, source]
    return strips


def draw_ota(layout, tin_y=50.0, amp_y=94.5):
    cell = layout.create_cell("pura_core_ota")
    wires = []

    # Every row has a tap strip on both sides, because Magic's latch-up check
    # (LU.2, LU.3) wants a tap within 15 um of every point of diffusion.

    # ------------------------------------------------ channels
    trunk_x = {"INP":    (0.6, 1.4),
               "stage1": (1.8, 2.6),
               "IREF":   (1.8, 2.6),
               "tail":   (3.0, 5.0),
               "VSS":    (5.4, 7.4)}
    device_x0 = 8.0

    # ------------------------------------------------ input quad geometry
    q_w, q_l, q_half = 20.0, 2.0, 16
    q_x0 = snap(device_x0 + DUMMY_GAP + q_l + 0.5)
    q_x1 = snap(q_x0 + 2 * q_half * q_l + (2 * q_half + 1) * SD)

    # ------------------------------------------------ bias mirror (XMBIAS, XMTAIL, XMSINK)
    m_w, m_l = 4.0, 4.0
    m_x0 = snap((q_x0 + q_x1) / 2 - (14 * m_l + 15 * SD) / 2)
    m_x1 = snap(m_x0 + 14 * m_l + 15 * SD)
    tap_m2 = tap_strip(cell, "p", m_x0, m_x1, 3.0, trunk_x["VSS"])

    # Both rows end in a dummy finger on the IREF bar with its source and
    # drain on one net, so no active finger sits at a diffusion edge. XMBIAS
    # opens the lower row, its drain strip wired up into the shared IREF bar.
    m2_y0 = snap(tap_m2[1] + TAP_GAP)
    m2 = Row("n", m_x0, m2_y0, m_w, m_l,
             ["IREF", "IREF"] + pairs(["tail", "OUT", "tail", "OUT", "tail"], "VSS") + ["VSS"],
             [("IREF", "up")] * 13,
             tracks=[("tail", m2_y0 + 0.5, m2_y0 + 1.5), ("OUT", m2_y0 + 2.1, m2_y0 + 3.1)],
             tap_down=("VSS", tap_m2[0]), ties=(0, 1), dummies=True, shared_bar=True)
    m1_y0 = snap(m2.y1 + 2 * GAP + BAR)
    m1_tap_y = snap(m1_y0 + m_w + TAP_GAP)
    m1 = Row("n", m_x0, m1_y0, m_w, m_l,
             ["VSS"] + pairs(["OUT", "tail", "OUT", "OUT", "tail", "OUT"], "VSS") + ["VSS"],
             [("IREF", "down")] * 14,
             tracks=[("tail", m1_y0 + 0.9, m1_y0 + 1.9), ("OUT", m1_y0 + 2.5, m1_y0 + 3.5)],
             tap_up=("VSS", m1_tap_y), dummies=True)
    wires += m2.draw(cell) + m1.draw(cell)

    bar_y1, bar_y2 = snap(m2.y1 + GAP), snap(m2.y1 + GAP + BAR)
    cuts(cell, "via", m_x0 + SD, bar_y1, m1.x1 - SD, bar_y2)
    wires.append(("IREF", bar_y1, bar_y2, m_x0 + SD, m1.x1 - SD))

    # ------------------------------------------------ input quad (XM1A/B, XM2A/B)
    def quad_row(y0, left_drain, right_drain, left_gate, right_gate):
        drains = [left_drain] * (q_half // 2) + [right_drain] * (q_half // 2)
        return Row("n", q_x0, y0, q_w, q_l, pairs(drains, "tail"),
                   [left_gate] * q_half + [right_gate] * q_half,
                   band_nets={side: [net] for net, side in (left_gate, right_gate)},
                   tracks=[("tail",   y0 + 2.0,  y0 + 5.0),
                           ("stage1", y0 + 8.0,  y0 + 9.0),
                           ("mirror", y0 + 12.0, y0 + 13.0)],
                   dummies=True)

    tap_q0 = tap_strip(cell, "p", q_x0, q_x1, m1_tap_y, trunk_x["VSS"])
    r2 = quad_row(snap(tap_q0[1] + GAP + band_height(1)),
                  "mirror", "stage1", ("INN", "up"), ("INP", "down"))
    tap_q1 = tap_strip(cell, "p", q_x0, q_x1, snap(r2.y1 + band_height(1) + GAP),
                       trunk_x["VSS"])
    r1 = quad_row(snap(tap_q1[1] + GAP + band_height(1)),
                  "stage1", "mirror", ("INP", "up"), ("INN", "down"))
    tap_q2 = tap_strip(cell, "p", q_x0, q_x1, snap(r1.y1 + band_height(1) + GAP),
                       trunk_x["VSS"])
    wires += r2.draw(cell) + r1.draw(cell)

    # ------------------------------------------------ loads and second stage (XM3, XM4, XM6)
    p_w, p_l = 16.0, 8.0
    x6_w, x6_l, x6_nf = 12.8, 2.0, 6
    p_x0 = snap(device_x0 + 0.5)
    p_x1 = snap(p_x0 + 8 * p_l + 9 * SD)
    x6_x0 = snap(p_x1 + 1.0)
    x6_x1 = snap(x6_x0 + x6_nf * x6_l + (x6_nf + 1) * SD)
    well_x1, well_x2 = snap(p_x0 - 0.5), snap(x6_x1 + 0.5)

    vdd_x = (snap(well_x2 + 0.4), snap(well_x2 + 2.4))
    trunk_x.update({"VDD":    vdd_x,
                    "mirror": (snap(vdd_x[1] + 0.4), snap(vdd_x[1] + 1.2)),
                    "OUT":    (snap(vdd_x[1] + 1.6), snap(vdd_x[1] + 2.4)),
                    "INN":    (snap(vdd_x[1] + 2.8), snap(vdd_x[1] + 3.6))})
    width = snap(vdd_x[1] + 4.2)

    well_y1 = snap(tap_q2[1] + 1.3)
    tap_p0 = tap_strip(cell, "n", p_x0, x6_x1, snap(well_y1 + 0.4), vdd_x)

    # XM3 pairs (mirror drains) at the ends of the upper row, in the middle of the lower
    p2_y0 = snap(tap_p0[1] + GAP + band_height(1))
    p2 = Row("p", p_x0, p2_y0, p_w, p_l,
             pairs(["stage1", "mirror", "mirror", "stage1"], "VDD"),
             [("mirror", "down")] * 8, band_nets={"down": ["mirror"]},
             tracks=[("mirror", p2_y0 + 4.0, p2_y0 + 5.0), ("stage1", p2_y0 + 7.0, p2_y0 + 8.0)],
             tap_up=("VDD", snap(p2_y0 + p_w + TAP_GAP)), ties=(3, 5))
    tap_p1 = tap_strip(cell, "n", p_x0, x6_x1, snap(p2.y1 + TAP_GAP), vdd_x)
    p1_y0 = snap(tap_p1[1] + TAP_GAP)
    p1 = Row("p", p_x0, p1_y0, p_w, p_l,
             pairs(["mirror", "stage1", "stage1", "mirror"], "VDD"),
             [("mirror", "up")] * 8, band_nets={"up": ["mirror", "stage1"]},
             tracks=[("mirror", p1_y0 + 4.0, p1_y0 + 5.0), ("stage1", p1_y0 + 7.0, p1_y0 + 8.0)],
             tap_down=("VDD", tap_p1[0]), ties=(1, 7))
    x6_y0 = snap(p1.y1 - x6_w)
    x6 = Row("p", x6_x0, x6_y0, x6_w, x6_l, pairs(["OUT"] * (x6_nf // 2), "VDD"),
             [("stage1", "up")] * x6_nf, band_nets={"up": ["mirror", "stage1"]},
             tracks=[("OUT", x6_y0 + 3.0, x6_y0 + 6.0)],
             tap_down=("VDD", tap_p1[0]))
    wires += p2.draw(cell) + p1.draw(cell) + x6.draw(cell)

    tap_p2 = tap_strip(cell, "n", p_x0, x6_x1, snap(p1.y1 + band_height(2) + GAP), vdd_x)
    well_y2 = snap(tap_p2[1] + 0.4)
    rect(cell, "nwell", well_x1, well_y1, well_x2, well_y2)
    height = snap(well_y2 + 0.6)

    # ------------------------------------------------ tracks to trunks
    merged = {}
    for net, y1, y2, x1, x2 in wires:
        low, high = merged.get((net, y1, y2), (x1, x2))
        merged[(net, y1, y2)] = (min(low, x1), max(high, x2))
    reach = {net: [] for net in trunk_x}
    for (net, y1, y2), (x1, x2) in merged.items():
        tx1, tx2 = trunk_x[net]
        rect(cell, "met2", min(x1, tx1), y1, max(x2, tx2), y2)
        cuts(cell, "via", tx1, y1, tx2, y2)
        reach[net] += [y1, y2]
    for y1, y2 in (tap_m2, tap_q0, tap_q1, tap_q2):
        reach["VSS"] += [y1, y2]
    for y1, y2 in (tap_p0, tap_p1, tap_p2):
        reach["VDD"] += [y1, y2]

    # ------------------------------------------------ terminals
    # INN, stage1 and OUT leave on the east edge, which faces the string,
    # and OUT also reaches the south edge beside them for the AMP port.
    terminals = {}

    def pad(net, x1, y1):
        x2, y2 = snap(x1 + 2.0), snap(y1 + 2.0)
        tx1, tx2 = trunk_x[net]
        if x1 <= tx1 and tx2 <= x2:
            mx1, mx2 = tx1, tx2
        else:
            mx1, mx2 = min(x1, tx1), max(x2, tx2)
        rect(cell, "met1", mx1, y1, mx2, y2)
        rect(cell, "met2", x1, y1, x2, y2)
        cuts(cell, "via", max(x1, mx1), y1, min(x2, mx2), y2)
        reach[net] += [y1, y2]
        terminals.setdefault(net, []).append((x1, y1, x2, y2))

    east = snap(width - 2.0)
    pad("INP",    0.0,       10.0)
    pad("IREF",   2.4,       0.0)
    pad("VSS",    5.4,       0.0)
    pad("OUT",    east,      0.0)
    pad("OUT",    east,      snap(amp_y))
    pad("INN",    east,      snap(tin_y))
    pad("VDD",    vdd_x[0],  snap(height - 2.0))

    # stage1 leaves on the lowest quad track, carried on met2 over the east trunks
    y1, y2 = min((y1, y2) for (net, y1, y2) in merged if net == "stage1")
    x2 = merged[("stage1", y1, y2)][1]
    middle = (y1 + y2) / 2
    rect(cell, "met2", x2, y1, width, y2)
    rect(cell, "met2", east, snap(middle - 1.0), width, snap(middle + 1.0))
    terminals["stage1"] = [(east, snap(middle - 1.0), width, snap(middle + 1.0))]

    for net, (x1, x2) in trunk_x.items():
        if reach[net]:
            rect(cell, "met1", x1, min(reach[net]), x2, max(reach[net]))
    return cell, terminals


# ============================================================================

FINGER         = 16.0                                 # finger width of every gate device
P_LENGTH       = 0.35
N_LENGTH       = 0.5
P_FORCE        = 6                                    # fingers
P_SENSE        = 16
N_FORCE        = 4
N_SENSE        = 12

CENTRE_GAP     = 2.4                                  # half gap between the two ranges' rings
TRUNK          = 1.0
SELECT_X       = 1.115                                # SEL_LO trunk at -SELECT_X, SEL_HI at +SELECT_X
SELECT_CROSS_Y = 10.0                                 # SEL_HI's met1 crossing under the VDD feed
JOG_X          = 1.9
DRIVER_X       = 2.55
TONGUE_X       = 3.2
PAD            = 2.0

DNWELL_Y       = 0.4
HOLE_ENCLOSURE = 1.03
RING_OUTSIDE   = 0.4
HOLE_MARGIN    = 0.3                                  # ptap ring to the nwell hole edge
WELL_SPACE     = 4.5                                  # deep nwell to the gate nwells

P_PITCH        = P_LENGTH + SOURCE_DRAIN
N_PITCH        = N_LENGTH + SOURCE_DRAIN
P_WIDTH        = (P_FORCE + P_SENSE) * P_PITCH + SOURCE_DRAIN
N_WIDTH        = (N_FORCE + N_SENSE) * N_PITCH + SOURCE_DRAIN
ROW_HEIGHT     = FINGER + STRAP_GAP + STRAP + 0.2     # diff bottom to the ring's top side

INNER_X        = -CENTRE_GAP - RING - RING_GAP        # inner diff edge of the left range
P_X0           = snap(INNER_X - P_WIDTH)
N_X0           = snap(INNER_X - N_WIDTH)
DNWELL_X       = N_X0 - RING_GAP - RING - HOLE_MARGIN - HOLE_ENCLOSURE

HOLE_Y0        = DNWELL_Y + HOLE_ENCLOSURE
N_Y0           = snap(HOLE_Y0 + HOLE_MARGIN + RING + RING_GAP)
HOLE_Y1        = N_Y0 + ROW_HEIGHT + RING + HOLE_MARGIN
DNWELL_TOP     = HOLE_Y1 + HOLE_ENCLOSURE
DRIVER_Y       = DNWELL_TOP + 4.0                     # driver NMOS diff top
P_Y0           = snap(DNWELL_TOP + WELL_SPACE + 0.18 + RING + RING_GAP)
P_GATE_Y       = P_Y0 + FINGER + STRAP_GAP + STRAP / 2
TOP            = snap(P_Y0 + 18.8)
FORCE_Y        = TOP - 1.7
SENSE_Y        = TOP - 0.9

T1_X           = P_X0 - 1.6                           # left edge of the T1 trunk
FORCE_X        = P_X0 + 2.3
SENSE_X        = P_X0 + 8.265                         # over a sense drain, clear of the source stacks
SENSE_TRUNK    = 0.4
SENSE_TAP_Y    = 8.0                                  # sense source bus over the diff
SENSE_BUS_X    = P_X0 + 6.2                           # met3 riser of the sense sources


def gate_row(cell, x0, y0, kind, length, force, sense, gate_x):
    """One range's NMOS or PMOS row: force fingers on the outside, sense
    fingers inside, sources and body on the ring, drains on met2 buses."""
    device = mos(cell, x0, y0, kind, length, FINGER, force + sense, True)
    centres = device["centres"]
    tap_ring(cell, x0 - RING_GAP, y0 - RING_GAP, x0 + device["width"] + RING_GAP,
             y0 + ROW_HEIGHT, "n" if kind == "p" else "p", True)

    # sources down to the ring bus, except the sense fingers' own
    for centre in centres[0:force + 1:2]:
        rect(cell, "met1", centre - 0.13, y0 - RING_GAP, centre + 0.13, y0)

    # The sense fingers' sources meet on a met3 bus of their own, so the
    # force current never flows where the sense gate picks up its tap. The
    # strip at the boundary is shared and stays with the force side.
    tap_y = y0 + SENSE_TAP_Y
    sense_sources = centres[force + 2:force + sense + 1:2]
    for centre in sense_sources:
        rect(cell, "met2", centre - 0.16, tap_y - 0.5, centre + 0.16, tap_y + 0.5)
        rect(cell, "via", centre - 0.075, tap_y - 0.325, centre + 0.075, tap_y - 0.175)
        rect(cell, "via2", centre - 0.1, tap_y + 0.1, centre + 0.1, tap_y + 0.3)
    rect(cell, "met3", min(sense_sources[0] - 0.25, SENSE_BUS_X), tap_y - 0.05,
         sense_sources[-1] + 0.25, tap_y + 0.45)

    # drain buses
    bus_y = y0 + FINGER - 0.65
    for first, last in ((1, force - 1), (force + 1, force + sense - 1)):
        for centre in centres[first:last + 1:2]:
            via1(cell, centre, bus_y)
        rect(cell, "met2", centres[first] - 0.2, bus_y - 0.25, centres[last] + 0.2, bus_y + 0.25)

    # gate bus to the centre
    strap = device["strap"]
    cut_line(cell, "mcon", strap[0], strap[1], strap[2], strap[3], 0.06)
    gate_y = (strap[1] + strap[3]) / 2
    rect(cell, "met1", strap[0], gate_y - 0.115, gate_x, gate_y + 0.115)
    via1(cell, gate_x, gate_y)

    # source bus out to the T1 trunk
    ring_y = y0 - RING_GAP - RING / 2
    rect(cell, "met1", T1_X, ring_y - RING / 2, x0, ring_y + RING / 2)
    via1(cell, T1_X + TRUNK / 2, ring_y)
    return bus_y


def draw_half(layout):
    """The 6 kOhm range (body T1) on the left of x = 0; the 60 kOhm range is
    its mirror image, so both are drawn exactly alike."""
    cell = layout.create_cell("pura_core_gates_range")

    gate_row(cell, P_X0, P_Y0, "p", P_LENGTH, P_FORCE, P_SENSE, -JOG_X)
    n_bus = gate_row(cell, N_X0, N_Y0, "n", N_LENGTH, N_FORCE, N_SENSE, -SELECT_X)

    # force, sense and T1 trunks
    rect(cell, "met2", FORCE_X, n_bus - 0.25, FORCE_X + TRUNK, FORCE_Y + 0.2)
    via1(cell, FORCE_X + TRUNK / 2, FORCE_Y)
    rect(cell, "met2", SENSE_X, n_bus - 0.25, SENSE_X + SENSE_TRUNK, SENSE_Y + 0.2)
    via1(cell, SENSE_X + SENSE_TRUNK / 2, SENSE_Y)
    t1_bottom = N_Y0 - RING_GAP - RING
    rect(cell, "met2", T1_X, t1_bottom, T1_X + TRUNK, TOP)
    rect(cell, "met2", T1_X + TRUNK - PAD, TOP - PAD, T1_X + TRUNK, TOP)

    # sense sources of both rows up to their own pad on met3
    rect(cell, "met3", SENSE_BUS_X, N_Y0 + SENSE_TAP_Y - 0.05, SENSE_BUS_X + 0.6, TOP)
    sense_pad = (SENSE_BUS_X + 0.3 - PAD / 2, TOP - PAD, SENSE_BUS_X + 0.3 + PAD / 2, TOP)
    rect(cell, "met3", *sense_pad)
    return cell, (T1_X + TRUNK - PAD, TOP - PAD, T1_X + TRUNK, TOP), sense_pad


# ================================================================ drivers

def draw_inverter(layout):
    """Select driver: PMOS over NMOS, output on the right, input on met2 at
    the far right. Local origin at the NMOS diff's lower left."""
    cell = layout.create_cell("pura_core_gates_inverter")
    n = mos(cell, 0.5, 0.0, "n", 0.5, 1.0, 1, False, gate_side=-1)
    p = mos(cell, 0.0, 1.7, "p", 1.0, 2.0, 1, True, gate_side=1)

    # output
    rect(cell, "met1", 1.305, 1.0, 1.565, 1.7)

    # gate pickups to the input line
    for strap, y in ((p["strap"], 4.02), (n["strap"], -0.32)):
        rect(cell, "li", strap[0], strap[1], 2.3, strap[3])
        rect(cell, "mcon", 2.115, y - 0.085, 2.285, y + 0.085)
        via1(cell, 2.2, y)
    rect(cell, "met2", 2.0, -0.48, 2.4, 4.18)

    # supply stripes
    rect(cell, "met1", 0.015, 3.7, 0.275, 4.4)
    rect(cell, "met1", 0.515, -0.65, 0.775, 0.0)
    return cell


# ================================================================ block

def draw_gates(layout):
    cell = layout.create_cell("pura_core_gates")
    half, t1_pad, sense_pad = draw_half(layout)
    inverter = draw_inverter(layout)
    dbu = layout.dbu
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.M90)))

    # deep nwell and its VDD ring, centre strip and driver tongue
    rect(cell, "dnwell", DNWELL_X, DNWELL_Y, -DNWELL_X, DNWELL_TOP)
    ring = db.Region(box(layout, DNWELL_X - RING_OUTSIDE, DNWELL_Y - RING_OUTSIDE,
                         -DNWELL_X + RING_OUTSIDE, DNWELL_TOP + RING_OUTSIDE))
    ring -= db.Region(box(layout, DNWELL_X + HOLE_ENCLOSURE, HOLE_Y0, -CENTRE_GAP + HOLE_MARGIN, HOLE_Y1))
    ring -= db.Region(box(layout, CENTRE_GAP - HOLE_MARGIN, HOLE_Y0, -DNWELL_X - HOLE_ENCLOSURE, HOLE_Y1))
    ring += db.Region(box(layout, -TONGUE_X, DNWELL_TOP, TONGUE_X, DRIVER_Y - 1.34))
    cell.shapes(layer(layout, "nwell")).insert(ring.merged())

    # select inverters
    # The inverters are flipped so that their PMOS sit in a VDD tongue of the
    # ring nwell, inside the 4.5 um gap that the gate nwells keep anyway. Each
    # takes its range's NMOS select (SEL_LO left, SEL_HI right) and drives
    # the same range's PMOS gates, so both ranges open when both selects are low.
    y = round(DRIVER_Y / dbu)
    cell.insert(db.CellInstArray(inverter.cell_index(), db.Trans(db.Trans.M0, db.Vector(round(-DRIVER_X / dbu), y))))
    cell.insert(db.CellInstArray(inverter.cell_index(), db.Trans(db.Trans.R180, db.Vector(round(DRIVER_X / dbu), y))))
    middle_y = DRIVER_Y - 1.35
    jumper_y = DRIVER_Y - 2.5
    for side in (-1, 1):
        rect(cell, "met1", side * 0.985, middle_y - 0.115, side * (JOG_X + 0.16), middle_y + 0.115)
        via1(cell, side * JOG_X, middle_y)
        rect(cell, "met2", side * (JOG_X - 0.2), middle_y - 0.16, side * (JOG_X + 0.2), P_GATE_Y + 0.16)
        rect(cell, "met2", side * (SELECT_X + 0.2), jumper_y - 0.2, side * 0.15, jumper_y + 0.2)

    # VDD tap in the ring, VSS tap above the drivers
    supplies = (("n", DRIVER_Y - 4.81, DRIVER_Y - 4.4, 2.9), ("p", DRIVER_Y + 0.65, DRIVER_Y + 1.06, 1.9))
    for kind, y1, y2, half_width in supplies:
        rect(cell, "tap", -half_width, y1, half_width, y2)
        rect(cell, "nsdm" if kind == "n" else "psdm", -half_width - 0.125, y1 - 0.125, half_width + 0.125, y2 + 0.125)
        rect(cell, "li", -half_width, y1, half_width, y2)
        cut_line(cell, "licon", -half_width, y1, half_width, y2, 0.12)
        cut_line(cell, "mcon", -half_width, y1, half_width, y2, 0.06)
        rect(cell, "met1", -2.1 if kind == "p" else -half_width, y1, 2.1 if kind == "p" else half_width, y2)
    vdd_y = DRIVER_Y - 4.605
    vss_y = DRIVER_Y + 0.855
    via1(cell, 0.35, vdd_y)
    via1(cell, 0.0, vss_y)

    # select trunks
    # SEL_HI crosses under the VDD feed on met1, so both selects leave the
    # block west of it.
    n_gate_y = N_Y0 + FINGER + STRAP_GAP + STRAP / 2
    cross_y = SELECT_CROSS_Y
    rect(cell, "met2", -SELECT_X - 0.2, 0.0, -SELECT_X + 0.2, P_GATE_Y - 0.64)
    rect(cell, "met2", SELECT_X - 0.2, cross_y - 0.16, SELECT_X + 0.2, P_GATE_Y - 0.64)
    via1(cell, SELECT_X, cross_y)
    rect(cell, "met1", -0.51, cross_y - 0.115, SELECT_X, cross_y + 0.115)
    via1(cell, -0.35, cross_y)
    rect(cell, "met2", -0.55, 0.0, -0.15, cross_y)
    if n_gate_y < cross_y + 1.0:
        raise ValueError("the SEL_HI crossing would meet the NMOS gate buses")

    # force and sense joins
    force_x = FORCE_X + TRUNK / 2
    sense_x = SENSE_X + SENSE_TRUNK / 2
    rect(cell, "met1", force_x, FORCE_Y - 0.16, -force_x, FORCE_Y + 0.16)
    rect(cell, "met1", sense_x, SENSE_Y - 0.16, -sense_x, SENSE_Y + 0.16)
    via1(cell, -3.5, FORCE_Y)
    via1(cell, 3.5, SENSE_Y)

    # terminals and their feeds
    x1, y1, x2, y2 = t1_pad
    terminals = {
        "T1":    [(x1, y1, x2, y2)],
        "FORCE": [(-4.5, TOP - PAD, -2.5, TOP)],
        "VSS":   [(-1.0, TOP - PAD, 1.0, TOP)],
        "SENSE": [(2.5, TOP - PAD, 4.5, TOP)],
        "T10":   [(-x2, y1, -x1, y2)],
        "T1S":   [sense_pad],
        "T10S":  [(-sense_pad[2], sense_pad[1], -sense_pad[0], sense_pad[3])],
        "SEL_LO": [(-SELECT_X - 0.2, 0.0, -SELECT_X + 0.2, PAD)],
        "SEL_HI": [(-0.55, 0.0, -0.15, PAD)],
        "VDD":   [(0.15, 0.0, 2.35, PAD)],
    }
    for name in ("FORCE", "VSS", "SENSE", "VDD"):
        rect(cell, "met2", *terminals[name][0])
    rect(cell, "met2", 0.15, PAD - 0.1, 0.55, vdd_y)
    rect(cell, "met2", -0.2, vss_y, 0.2, TOP - PAD + 0.1)

    # lower left corner to the origin
    shift = -cell.dbbox().left
    cell.transform(db.Trans(db.Vector(round(shift / dbu), 0)))
    for name, boxes in terminals.items():
        terminals[name] = [(snap(a + shift), b, snap(c + shift), d) for a, b, c, d in boxes]
    return cell, terminals


# ============================================================================
# Core assembly
# ============================================================================
PORTS = ("VDD", "VSS", "VREF", "TIN", "AMP", "FORCE", "SENSE", "SEL_LO", "SEL_HI", "IREF")

# met3 tracks over the range gates, from the bottom up. TIN and INN run
# between VSS tracks, INN being the OTA's own wire to R1A's head.
BAND = (("FORCE", 1.0), ("SENSE", 1.0), ("VSS", 2.0), ("TIN", 2.0), ("INN", 2.0), ("VSS", 2.0), ("T10", 1.0))
BAND_SPACE     = 0.5
BAND_CLEAR     = 0.55     # gate pads to the lowest track
BLOCK_GAP      = 4.0
BANK_GAP       = 0.3
PIN            = 2.0
SOUTH_STRAP    = (2.4, 4.4)                   # VDD and SEL_LO along the south edge
SEL_HI_STRAP   = (4.9, 6.9)                   # SEL_HI over SEL_LO, east of the gates
C_HI_TABS      = {"TIN": 10.0, "T10": 20.0}   # C_HI's tabs, over the OTA's west half
METAL3_SPACE   = 0.3
METAL4_SPACE   = 0.3


class Core:
    """The core's top cell with its met3 and met4 drawn so far, for spacing checks."""

    def __init__(self, layout):
        # The layout owns the cell, so it is held here with it
        self.layout = layout
        self.cell = layout.create_cell("pura_core")
        self.metal3, self.metal4 = [], []
        self.spans = {}

    def place(self, block, x, y, orient=db.DTrans.R0):
        """Place a block with its outline's lower left corner at (x, y);
        returns its terminals and outline in core coordinates."""
        cell, terminals = block
        flip = db.DTrans(orient)
        outline = flip * cell.dbbox()
        trans = db.DTrans(db.DVector(x - outline.left, y - outline.bottom)) * flip
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        moved = {net: [trans * db.DBox(*shape) for shape in boxes] for net, boxes in terminals.items()}
        return moved, trans * cell.dbbox()

    def draw(self, drawn, name, space, net, box):
        margin = space - 0.001
        for other, shape in drawn:
            if other != net and box.enlarged(margin, margin).overlaps(shape):
                raise ValueError(f"{name} of {net} at {box} collides with {other} at {shape}")
        drawn.append((net, box))
        rect(self.cell, name, box.left, box.bottom, box.right, box.top)

    def wire3(self, net, x1, y1, x2, y2):
        self.draw(self.metal3, "met3", METAL3_SPACE, net, db.DBox(x1, y1, x2, y2))

    def wire4(self, net, x1, y1, x2, y2):
        self.draw(self.metal4, "met4", METAL4_SPACE, net, db.DBox(x1, y1, x2, y2))

    def pad(self, net, pad, metal="met2"):
        """met3 over a block's pad, through via2 where the pad is met2."""
        if metal == "met2":
            cuts(self.cell, "via2", pad.left, pad.bottom, pad.right, pad.top)
        self.wire3(net, pad.left, pad.bottom, pad.right, pad.top)

    def riser(self, net, pad, y, metal="met2"):
        """met4 from a pad to height y, with the pad's via3."""
        if metal != "met4":
            self.pad(net, pad, metal)
            cuts(self.cell, "via3", pad.left, pad.bottom, pad.right, pad.top)
        self.wire4(net, pad.left, min(pad.bottom, y), pad.right, max(pad.top, y))

    def land(self, net, x1, x2, level):
        """via3 from a riser onto a band track, which then spans the riser."""
        cuts(self.cell, "via3", x1, level[0], x2, level[1])
        low, high = self.spans.get((net, level), (x1, x2))
        self.spans[(net, level)] = (min(low, x1), max(high, x2))

    def pin(self, net, x1, y1, x2, y2):
        rect(self.cell, "met3_pin", x1, y1, x2, y2)
        self.cell.shapes(layer(self.layout, "met3_label")).insert(
            db.DText(net, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def band_levels(base):
    """{net: [(y1, y2), ...]} of the band's tracks from height base."""
    levels, y = {}, snap(base)
    for net, width in BAND:
        levels.setdefault(net, []).append((y, snap(y + width)))
        y = snap(y + width + BAND_SPACE)
    return levels, snap(y - BAND_SPACE)


def draw_core(layout):
    core = Core(layout)
    gates_block, rz_block = draw_gates(layout), draw_rz(layout)

    # Both the string and the gates are placed mirrored, with the string's T1
    # over the gates' T1, so the sense terminals go where the gates' T1S and
    # T10S pads will lie under them.
    probe_layout = new_layout()
    probe_cell, probe_terminals, _ = draw_string(probe_layout)
    string_right = probe_cell.dbbox().right
    gates_cell, gates_terminals = gates_block
    gates_right = gates_cell.dbbox().right

    def centre(box):
        return (box[0] + box[2]) / 2

    shift = string_right - centre(probe_terminals["T1"][0]) - (gates_right - centre(gates_terminals["T1"][0]))
    sense = {net: snap(string_right - shift - gates_right + centre(gates_terminals[net][0])) for net in ("T1S", "T10S")}
    string_cell, string_terminals, string_pieces = draw_string(layout, sense["T1S"], sense["T10S"])
    string_block = (string_cell, string_terminals)
    levels, band_top = band_levels(gates_block[0].dbbox().height() + BAND_CLEAR)

    # device row on y = 0: OTA, nulling resistor, then the gates under the string
    ota, ota_box = core.place(draw_ota(layout, tin_y=levels["INN"][0][0]), 0.0, 0.0)
    rz_cell, rz_terminals = rz_block
    rz_y = ota["stage1"][0].bottom - (rz_terminals["stage1"][0][1] - rz_cell.dbbox().bottom)
    rz, rz_box = core.place(rz_block, snap(ota_box.right + BLOCK_GAP), snap(rz_y))

    # The string sits over the track band with its taps facing down, and the
    # gates under it are shifted so that its T1 lies over theirs.
    column = snap(rz_box.right + BLOCK_GAP)
    string_y = band_top + METAL3_SPACE - (min(b[1] for b in string_terminals["T1"]) - string_cell.dbbox().bottom)
    string, string_box = core.place(string_block, column, snap(string_y + GRID), db.DTrans.M90)
    gates_x = snap(string["T1"][0].center().x - (gates_right - centre(gates_terminals["T1"][0])))
    if gates_x < column:
        raise ValueError("the gates would overlap the nulling resistor")
    gates, gates_box = core.place(gates_block, gates_x, 0.0, db.DTrans.M90)

    # MIM bank over the row, its tabs over the risers they meet
    bank_y = snap(max(ota_box.top, rz_box.top, string_box.top) + BANK_GAP)
    tabs = [(0, "TIN", C_HI_TABS["TIN"]), (0, "T10", C_HI_TABS["T10"]),
            (1, "AMP", ota["OUT"][1].left), (1, "nz", rz["nz"][0].left),
            (2, "TIN", string["TIN"][0].left), (2, "T1", string["T1"][0].left)]
    bank, bank_box = core.place(draw_mim(layout, tabs), 0.0, bank_y)
    width = bank_box.right
    tab = {(net, round(box.left, 3)): box for net, boxes in bank.items() for box in boxes}

    def bank_tab(net, x):
        return tab[(net, round(x, 3))]

    # ------------------------------------------------ Miller loop, straight up to XCC
    amp_pad = ota["OUT"][1]
    core.riser("AMP", amp_pad, bank_tab("AMP", amp_pad.left).top)
    nz_pad = rz["nz"][0]
    core.riser("nz", nz_pad, bank_tab("nz", nz_pad.left).top)
    stage1_ota, stage1_rz = ota["stage1"][0], rz["stage1"][0]
    for pad in (stage1_ota, stage1_rz):
        cuts(core.cell, "via2", pad.left, pad.bottom, pad.right, pad.top)
    core.wire3("stage1", stage1_ota.left, stage1_ota.bottom, stage1_rz.right, stage1_ota.top)

    # ------------------------------------------------ string, gates and C_LO
    t1_gate, t1_string = gates["T1"][0], string["T1"][0]
    core.riser("T1", t1_gate, bank_tab("T1", t1_string.left).top)
    core.pad("T1", t1_string)
    cuts(core.cell, "via3", t1_string.left, t1_string.bottom, t1_string.right, t1_string.top)

    for net in ("T1S", "T10S"):
        gate_pad, string_pad = gates[net][0], string[net][0]
        if abs(gate_pad.center().x - string_pad.center().x) > 0.001:
            raise ValueError(f"{net} of the gates does not lie under the string's")
        wire = net[:-1] + " sense"
        core.riser(wire, gate_pad, string_pad.top, "met3")
        core.pad(wire, string_pad)
        cuts(core.cell, "via3", string_pad.left, string_pad.bottom, string_pad.right, string_pad.top)

    tin_string = string["TIN"][0]
    core.riser("TIN", tin_string, bank_tab("TIN", tin_string.left).top)
    core.wire4("TIN", tin_string.left, levels["TIN"][0][0], tin_string.right, tin_string.bottom)
    core.land("TIN", tin_string.left, tin_string.right, levels["TIN"][0])

    for net, pads in (("T10", [gates["T10"][0], string["T10"][0]]), ("FORCE", gates["FORCE"]),
                      ("SENSE", gates["SENSE"]), ("VSS", gates["VSS"] + string["VSS"] + rz["VSS"])):
        for pad in pads:
            ends = [y for level in levels[net] for y in level]
            far = min(ends) if pad.bottom > max(ends) else max(ends)
            core.riser(net, pad, far)
            for level in levels[net]:
                core.land(net, pad.left, pad.right, level)

    # ------------------------------------------------ C_HI over the OTA
    for net in ("TIN", "T10"):
        x = C_HI_TABS[net]
        level = levels[net][0]
        core.wire4(net, x, level[0], snap(x + PIN), bank_tab(net, x).top)
        core.land(net, x, snap(x + PIN), level)

    # ------------------------------------------------ OTA input
    # The coil's current reaches R1A on the TIN track, while the OTA's input
    # sees R1A's head through its own INN track, which carries no current.
    inn = ota["INN"][0]
    core.pad("INN", inn)
    core.spans[("INN", levels["INN"][0])] = (inn.left, inn.right)
    inn_string = string["TINS"][0]
    core.riser("INN", inn_string, levels["INN"][0][0])
    core.land("INN", inn_string.left, inn_string.right, levels["INN"][0])

    # ------------------------------------------------ OTA pads and south ports
    vss_pad = ota["VSS"][0]
    core.riser("VSS", vss_pad, max(y for level in levels["VSS"] for y in level))
    for level in levels["VSS"]:
        core.land("VSS", vss_pad.left, vss_pad.right, level)

    sense_pin = db.DBox(0.0, 0.0, PIN, PIN)
    core.riser("SENSE", sense_pin, levels["SENSE"][0][1], "met3")
    core.land("SENSE", sense_pin.left, sense_pin.right, levels["SENSE"][0])
    force_pin = db.DBox(snap(ota_box.right + 0.5), 0.0, snap(ota_box.right + 0.5 + PIN), PIN)
    core.riser("FORCE", force_pin, levels["FORCE"][0][1], "met3")
    core.land("FORCE", force_pin.left, force_pin.right, levels["FORCE"][0])

    # supply and select straps along the south edge
    # SEL_HI rises past SEL_LO's strap before it turns east, so the selects
    # never cross.
    vdd_pad, vdd_gate = ota["VDD"][0], gates["VDD"][0]
    core.riser("VDD", vdd_pad, SOUTH_STRAP[0])
    cuts(core.cell, "via3", vdd_pad.left, SOUTH_STRAP[0], vdd_pad.right, SOUTH_STRAP[1])
    cuts(core.cell, "via2", vdd_gate.left, vdd_gate.bottom, vdd_gate.right, vdd_gate.top)
    core.wire3("VDD", vdd_pad.left, SOUTH_STRAP[0], vdd_gate.right, SOUTH_STRAP[1])
    core.wire3("VDD", vdd_gate.left, vdd_gate.bottom, vdd_gate.right, SOUTH_STRAP[1])
    for net, strap in (("SEL_LO", SOUTH_STRAP), ("SEL_HI", SEL_HI_STRAP)):
        pad = gates[net][0]
        cuts(core.cell, "via2", pad.left, pad.bottom, pad.right, pad.top)
        core.wire3(net, pad.left, pad.bottom, pad.right, strap[1])
        core.wire3(net, pad.left, strap[0], width, strap[1])

    # ------------------------------------------------ band tracks
    for (net, level), (x1, x2) in core.spans.items():
        if net == "TIN":
            x1 = 0.0
        core.wire3(net, x1, level[0], x2, level[1])

    # ------------------------------------------------ port pins
    def corners(box):
        return (box.left, box.bottom, box.right, box.top)

    tin = levels["TIN"][0]
    pins = {
        "TIN":   (0.0, tin[0], PIN, tin[1]),
        "VREF":  corners(ota["INP"][0]),
        "SENSE": corners(sense_pin),
        "IREF":  corners(ota["IREF"][0]),
        "VSS":   corners(vss_pad),
        "AMP":   corners(ota["OUT"][0]),
        "FORCE": corners(force_pin),
        "VDD":   corners(vdd_gate),
        "SEL_LO": (snap(width - PIN), SOUTH_STRAP[0], width, SOUTH_STRAP[1]),
        "SEL_HI": (snap(width - PIN), SEL_HI_STRAP[0], width, SEL_HI_STRAP[1]),
    }
    for net in ("VREF", "IREF", "AMP"):
        box = db.DBox(*pins[net])
        core.pad(net, box)
    for net, (x1, y1, x2, y2) in pins.items():
        core.pin(net, x1, y1, x2, y2)
    return core.cell, {"bank": bank_box, "pins": pins, "string": string_pieces}


def main():
    args = arguments("pura_core")
    layout = new_layout()
    cell, plan = draw_core(layout)
    save(layout, cell, args.gds, args.png)
    bank = plan["bank"]
    print(f"MIM bank: ({bank.left:.2f}, {bank.bottom:.2f}) to ({bank.right:.2f}, {bank.top:.2f})")
    lo, hi = path_squares(plan["string"])
    print(f"string wire: {hi:.1f} squares to T10 against {lo:.1f} to T1, ratio {hi / lo:.2f}")
    for net, (x1, y1, x2, y2) in plan["pins"].items():
        print(f"{net:6s} ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f})")


if __name__ == "__main__":
    main()
