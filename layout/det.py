# ----------------------------------------------------------------------------
# det.py  Drawn range detector of PURA
# ----------------------------------------------------------------------------

import klayout.db as db

from kit import (ENDCAP, HEAD, SOURCE_DRAIN, STRAP, STRAP_GAP, arguments, box, cut_line, cuts, layer, mim_unit,
                 new_layout, rect, res_implants, res_strip, save, snap)

# ============================================================================
# Floorplan
# ============================================================================
# The MIM array lies at the foot with the threshold string and XCB in a
# column east of it. Over them come the two isolated wells side by side,
# the substrate NMOS and the PMOS under the digital pads. Devices sit in
# rows that face each other in pairs, straps to straps, with a tap strip
# between one pair and the next. Long thin devices are stacked under
# shared gates. A row's nets run on met2 tracks over the row itself and
# leave it on met3 trunks, so the gap between the straps holds tracks only
# for what finds no room over its row. VDD, SENSE, VREF and IDET run on
# met1 trunks along the west edge to their pads.

WIDTH        = 95.0
TAP          = 0.5       # resistor taps
TAP_GAP      = 0.3       # tap strip to diffusion, poly.6
DEVICE_GAP   = 0.6       # diffusion to diffusion in a row
VT_GAP       = 1.0       # between lvt and standard devices, for lvtn.2
STRIP        = 0.29      # tap strip between bands
TAB          = 0.75      # gate strap past the diffusion, for gates too short to contact
SHORT        = 0.7       # shortest gate that takes its contact on the strap over it
DUMMY_L      = 0.7       # long enough to take its contact over itself
TYPE_GAP     = 0.45      # p-tap strip to the n-well around an n-tap strip
RING_GAP     = 0.15      # deep n-well ring to a p-tap strip, difftap.11
TRACK_PITCH  = 0.42
TRACK_HALF   = 0.13      # met2 tracks 0.26 wide, via1 enclosed 0.085 along them (m2.5)
TRUNK_PITCH  = 0.4
TRUNK_X0     = 0.3
TRUNK_CLEAR  = 0.5       # trunk ends in one column
PACK_MARGIN  = 4.0       # for bands that move between drawings
PAD          = 2.0
PAD_PITCH    = 4.5
PAD_CLEAR    = 1.8       # met3 trunk ends 2 um from the north pads

# stacked diffusions and met3 trunks
GRID_GAP     = 0.27      # diffusion to diffusion under shared gates, difftap.3
RISER_GAP    = 0.35      # diffusion edge to the first riser
RISER_PITCH  = 0.5
M3_PITCH     = 0.8
M3_HALF      = 0.2

# MIM array, three columns of four rows, XC1 over XCF at the centre and XCC
# in the slot over XC1
MIM_SIDE     = 20.0
MIM_GAP      = 1.6       # plate to plate 1.2 um and capm to foreign met3 1.34 um (capm.11)
LANE_GAP     = 3.4       # the same on both sides of a 0.5 um met3 lane
MIM_ENCLOSE  = 0.2
LANE         = 0.5
EXIT         = 1.9       # array top to the exits, their met3 1.34 um off the capm
ARRAY_Y      = 0.0
ARRAY = (("plate", "plate", "plate"),
         ("plate", "XCF", "plate"),
         ("plate", "XC1", "plate"),
         ("plate", None, "plate"))

# deep n-well, as the front end's
HOLE_ENCLOSE = 1.03
RING_OUTSIDE = 0.4
HOLE_MARGIN  = 0.34      # n+ diffusion to the ring
HOLE_STRIP   = 0.15      # tap strips to the ring
HOLE_GAP     = 1.5       # n-well strip between the two holes
SHIFT_ROOM   = 5.4       # the upper row's largest shift

# resistor string
RES_WIDTH    = 1.41
RES_LENGTH   = 50.2
RES_GAP      = 0.6
RES_TAP_GAP  = 0.5       # poly.9 asks 0.48 from resistor poly to tap
COLUMN_GAP   = 1.0       # array to the string column


# ============================================================================
# Devices
# ============================================================================

class Diffusion:
    """Fingers [(owner, l, gate)] of one width on one diffusion, with the net
    of every stripe. owner None is a dummy."""

    def __init__(self, kind, lvt, w, fingers, nets):
        assert len(nets) == len(fingers) + 1
        self.kind, self.lvt, self.w, self.fingers, self.nets = kind, lvt, w, fingers, nets

    def width(self):
        body = sum(l for _, l, _ in self.fingers) + SOURCE_DRAIN * (len(self.fingers) + 1)
        return snap(body + self.tabs()[0] + self.tabs()[1])

    def runs(self):
        """Runs of adjacent fingers under one gate net, as index lists."""
        runs = []
        for index, (_, _, gate) in enumerate(self.fingers):
            if runs and self.fingers[runs[-1][-1]][2] == gate:
                runs[-1].append(index)
            else:
                runs.append([index])
        return runs

    def contact(self, run):
        """Finger over which a run takes its gate contact, or "left"/"right"
        for a tab beyond the diffusion."""
        for index in run:
            if self.fingers[index][1] >= SHORT:
                return index
        if run[-1] == len(self.fingers) - 1:
            return "right"
        if run[0] == 0:
            return "left"
        raise ValueError(f"short run {run} in the middle of a diffusion")

    def tabs(self):
        sides = [self.contact(run) for run in self.runs()]
        return (TAB if "left" in sides else 0.0, TAB if "right" in sides else 0.0)


class Grid:
    """Diffusions of one finger pattern stacked under shared gates, the first
    next to the straps. A stripe on one net in every diffusion runs across
    all of them. Otherwise a diffusion's end stripes leave on met1 risers
    beside the grid and its inner stripes take no contact."""

    def __init__(self, strips):
        first = strips[0]
        pattern = [(l, gate) for _, l, gate in first.fingers]
        for strip in strips:
            assert [(l, gate) for _, l, gate in strip.fingers] == pattern
            assert (strip.kind, strip.lvt) == (first.kind, first.lvt)
        assert first.tabs() == (0.0, 0.0)
        self.strips, self.kind, self.lvt, self.fingers = strips, first.kind, first.lvt, first.fingers
        self.w = snap(sum(strip.w for strip in strips) + GRID_GAP * (len(strips) - 1))
        count = len(first.nets)
        self.shared = [len({strip.nets[i] for strip in strips}) == 1 for i in range(count)]
        self.risers = {"left": [], "right": []}
        for index, strip in enumerate(strips):
            left, right = self.ends(strip)
            if not self.shared[left[0]]:
                self.risers["left"].append(index)
            if not self.shared[right[-1]]:
                self.risers["right"].append(index)
            for column, net in enumerate(strip.nets):
                inner = column not in left and column not in right and not self.shared[column]
                if inner:
                    assert sum(other.nets.count(net) for other in strips) == 1, f"{net} is no inner node"

    @staticmethod
    def ends(strip):
        """Columns of a diffusion's end nets, from its left and right edges."""
        nets = strip.nets
        left = [0]
        while left[-1] + 1 < len(nets) and nets[left[-1] + 1] == nets[0]:
            left.append(left[-1] + 1)
        right = [len(nets) - 1]
        while right[0] - 1 >= 0 and nets[right[0] - 1] == nets[-1]:
            right.insert(0, right[0] - 1)
        return left, right

    def clear(self, finger):
        """Whether a gate contact over finger may come down across the grid,
        clear of the risers' connections."""
        low = max((Grid.ends(self.strips[index])[0][-1] for index in self.risers["left"]), default=0)
        high = min((Grid.ends(self.strips[index])[1][0] for index in self.risers["right"]),
                   default=len(self.fingers))
        return low <= finger and finger + 1 <= high

    def reach(self, side):
        count = len(self.risers[side])
        return snap(RISER_GAP + (count - 1) * RISER_PITCH + 0.13) if count else 0.0

    def width(self):
        body = sum(l for _, l, _ in self.fingers) + SOURCE_DRAIN * (len(self.fingers) + 1)
        return snap(body + self.reach("left") + self.reach("right"))

    def runs(self):
        return self.strips[0].runs()

    def contact(self, run):
        return self.strips[0].contact(run)


class Spacer:
    """Room in a row, drawn empty."""

    kind, lvt, w = "gap", False, 0.0

    def __init__(self, size):
        self.size = size

    def width(self):
        return snap(self.size)


def device(kind, lvt, w, l, owner, drain, gate, source, fingers=1):
    """One device of equal fingers, source and drain stripes in turn."""
    nets = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return Diffusion(kind, lvt, w, [(owner, l, gate)] * fingers, nets)


def stack(kind, lvt, w, l, gate, nodes, owners):
    """Devices in series under one gate net, nodes from one end to the other."""
    return Diffusion(kind, lvt, w, [(owner, l, gate) for owner in owners], list(nodes))


def ended(diffusion, rail):
    """The diffusion with a dummy at each end, gate on the rail, shorted to its
    neighbouring stripe."""
    nets = [diffusion.nets[0]] + diffusion.nets + [diffusion.nets[-1]]
    fingers = [(None, DUMMY_L, rail)] + diffusion.fingers + [(None, DUMMY_L, rail)]
    return Diffusion(diffusion.kind, diffusion.lvt, diffusion.w, fingers, nets)


class Mim:
    """A square cap_mim_m3_1, its plates brought out over its top."""

    def __init__(self, name, side, top, bottom):
        self.name, self.side, self.top, self.bottom = name, side, top, bottom

    def width(self):
        return snap(self.side + 2 * MIM_ENCLOSE)


# ============================================================================
# Drawing primitives
# ============================================================================

def li_contact(cell, x, y):
    """li, mcon and met1 landing centred on (x, y)."""
    rect(cell, "li", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "met1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)


def via_landing(cell, x, y):
    """via1 with met1 0.26 wide and met2 0.32 tall."""
    rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, "met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def shared_vias(cell, xs, track):
    """Stubs of one net closer than a via pitch share one via and a met1 bar."""
    cluster = [xs[0]]
    for x in xs[1:] + [None]:
        if x is not None and x - cluster[-1] < 0.6:
            cluster.append(x)
            continue
        track_via(cell, cluster[0], track)
        if len(cluster) > 1:
            rect(cell, "met1", cluster[0] - 0.13, track - 0.16, cluster[-1] + 0.13, track + 0.16)
        cluster = [x]


def track_via(cell, x, y):
    """via1 onto a met2 track, met1 0.26 wide and met2 0.26 tall."""
    rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, "met2", x - 0.16, y - TRACK_HALF, x + 0.16, y + TRACK_HALF)
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2_stack(cell, x, y):
    """met3 down to met1 at (x, y): via2 and via1 on one met2 pad."""
    rect(cell, "met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    via_landing(cell, x, y)


def fingers_from(part, x):
    """Stripe centres and gate spans of a part's fingers from its diffusion's left edge."""
    centres, gates = [], []
    for _, l, _ in part.fingers:
        centres.append(snap(x + SOURCE_DRAIN / 2))
        x = snap(x + SOURCE_DRAIN)
        gates.append((x, snap(x + l)))
        x = snap(x + l)
    centres.append(snap(x + SOURCE_DRAIN / 2))
    return centres, gates, snap(x + SOURCE_DRAIN)


def draw_gates(cell, part, gates, diff_left, diff_right, y0, w, side, descend):
    """Poly fingers over y0..y0+w and their straps on side. Returns the gate
    terminals (net, x, y, reach), reach None where the contact's met1 may
    run over the poly to any height of the row, or else the strap line."""

    def beyond(near, far):
        if side > 0:
            return snap(y0 + w + near), snap(y0 + w + far)
        return snap(y0 - far), snap(y0 - near)

    strap_low, strap_high = beyond(STRAP_GAP, STRAP_GAP + STRAP)
    end_low, end_high = beyond(-w - ENDCAP, STRAP_GAP + STRAP)
    for left, right in gates:
        rect(cell, "poly", left, end_low, right, end_high)
    strap_y = snap((strap_low + strap_high) / 2)
    terminals, spans = [], []
    for run in part.runs():
        left, right = gates[run[0]][0], gates[run[-1]][1]
        where = part.contact(run)
        if where == "left":
            left = snap(diff_left - TAB)
            gate_x = snap(diff_left - 0.4)
        elif where == "right":
            right = snap(diff_right + TAB)
            gate_x = snap(diff_right + 0.4)
        else:
            gate_x = snap((gates[where][0] + gates[where][1]) / 2)
        rect(cell, "poly", left, strap_low, right, strap_high)
        spans.append((left, right))
        if right - left >= 0.33:
            cut_line(cell, "licon", left, strap_low + 0.08, right, strap_high - 0.08, 0.08)
            rect(cell, "li", left, strap_low + 0.08, right, strap_high - 0.08)
        li_contact(cell, gate_x, strap_y)
        down = descend(where) if callable(descend) else descend
        reach = None if down else strap_y
        terminals.append((part.fingers[run[0]][2], gate_x, strap_y, reach))

    # one npc over every strap, for npc.2
    rect(cell, "npc", spans[0][0] - 0.1, strap_low - 0.02, spans[-1][1] + 0.1, strap_high + 0.02)
    return terminals


def stripe(cell, centre, low, high, licon_spans):
    """Source or drain stripe: licon over each diffusion span, li, mcon and met1 over low..high."""
    for bottom, top in licon_spans:
        cut_line(cell, "licon", centre - 0.085, bottom, centre + 0.085, top, 0.08)
    rect(cell, "li", centre - 0.085, low, centre + 0.085, high)
    cut_line(cell, "mcon", centre - 0.085, low, centre + 0.085, high, 0.06)
    rect(cell, "met1", centre - 0.13, low, centre + 0.13, high)


def draw_diffusion(cell, part, x0, y0, side, marks):
    """One diffusion from x0 over y0..y0+w, its straps on side (+1 above,
    -1 below). Returns its terminals [(net, x, y, reach)] on met1 and its x span."""
    w = part.w
    left_tab, _ = part.tabs()
    diff_left = snap(x0 + left_tab)
    centres, gates, diff_right = fingers_from(part, diff_left)
    rect(cell, "diff", diff_left, y0, diff_right, y0 + w)
    if part.lvt:
        marks["lvtn"].append((gates[0][0] - 0.18, y0 - 0.18, gates[-1][1] + 0.18, y0 + w + 0.18))
    terminals = draw_gates(cell, part, gates, diff_left, diff_right, y0, w, side, True)
    for centre, net in zip(centres, part.nets):
        stripe(cell, centre, y0, y0 + w, [(y0, y0 + w)])
        terminals.append((net, centre, snap(y0 + w if side > 0 else y0), None))
    return terminals, (diff_left, diff_right)


def draw_grid(cell, part, x0, y0, side, marks):
    """A grid over y0..y0+w, straps on side, the first diffusion next to them.
    A riser reaches down to the middle of its own diffusion only."""
    w = part.w
    diff_left = snap(x0 + part.reach("left"))
    centres, gates, diff_right = fingers_from(part, diff_left)
    edge = snap(y0 + w if side > 0 else y0)
    spans, offset = [], 0.0
    for strip in part.strips:
        if side > 0:
            spans.append((snap(edge - offset - strip.w), snap(edge - offset)))
        else:
            spans.append((snap(edge + offset), snap(edge + offset + strip.w)))
        offset = snap(offset + strip.w + GRID_GAP)
    for low, high in spans:
        rect(cell, "diff", diff_left, low, diff_right, high)
    if part.lvt:
        marks["lvtn"].append((gates[0][0] - 0.18, y0 - 0.18, gates[-1][1] + 0.18, y0 + w + 0.18))
    terminals = draw_gates(cell, part, gates, diff_left, diff_right, y0, w, side, part.clear)

    # stripes across the grid, and each diffusion's own ends
    for column, centre in enumerate(centres):
        if part.shared[column]:
            stripe(cell, centre, y0, y0 + w, spans)
            terminals.append((part.strips[0].nets[column], centre, edge, None))
    for strip, (low, high) in zip(part.strips, spans):
        left, right = Grid.ends(strip)
        for column in left + right:
            if not part.shared[column]:
                stripe(cell, centres[column], low, high, [(low, high)])

    # risers, the diffusion next to the straps innermost
    for name, sign in (("left", -1), ("right", 1)):
        outer = diff_left if sign < 0 else diff_right
        for rank, index in enumerate(part.risers[name]):
            strip = part.strips[index]
            low, high = spans[index]
            columns = Grid.ends(strip)[0 if sign < 0 else 1]
            inner = centres[columns[-1] if sign < 0 else columns[0]]
            x = snap(outer + sign * (RISER_GAP + rank * RISER_PITCH))
            middle = snap((low + high) / 2)
            rect(cell, "met1", min(inner, x) - 0.13, middle - 0.13, max(inner, x) + 0.13, middle + 0.13)
            rect(cell, "met1", x - 0.13, min(middle - 0.13, edge), x + 0.13, max(middle + 0.13, edge))
            terminals.append((strip.nets[columns[0]], x, edge, middle))
    return terminals, (diff_left, diff_right)


def draw_mim(cell, part, x0, y0):
    """A MIM with its bottom plate's tab on the left and its top plate's on
    the right, both over its top. Returns two terminals."""
    layout = cell.layout()
    unit = mim_unit(layout, f"pura_det_{part.name.lower()}", part.side)
    cx, cy = snap(x0 + MIM_ENCLOSE), snap(y0 + MIM_ENCLOSE)
    place = db.Vector(round(cx / layout.dbu), round(cy / layout.dbu))
    cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(place)))
    top = snap(cy + part.side)
    rect(cell, "met3", x0, y0, x0 + part.width(), top + MIM_ENCLOSE)
    rect(cell, "met3", x0, top, snap(x0 + 1.0), snap(top + 1.6))
    via2_stack(cell, snap(x0 + 0.5), snap(top + 1.1))
    right = snap(x0 + part.width())
    island = snap(top + EXIT)
    rect(cell, "met4", right - 1.2, top - 1.0, right, island + 0.5)
    rect(cell, "met3", right - 1.2, island - 0.5, right, island + 0.5)
    rect(cell, "via3", right - 0.7, island - 0.1, right - 0.5, island + 0.1)
    via2_stack(cell, snap(right - 0.6), island)
    return [(part.bottom, snap(x0 + 0.5), snap(top + 1.1)), (part.top, snap(right - 0.6), island)]


# ============================================================================
# Rows and channels
# ============================================================================

class Row:
    """Parts side by side on one base line, straps toward the channel."""

    def __init__(self, well, parts, side=1):
        self.well, self.parts, self.side = well, parts, side
        self.kind = next((part.kind for part in parts if part.kind != "gap"), "n")
        self.lvt = any(part.lvt for part in parts)

    def height(self):
        return max(part.w + STRAP_GAP + STRAP for part in self.parts)

    def nets(self):
        found = set()
        for part in self.parts:
            if part.kind == "gap":
                continue
            strips = part.strips if isinstance(part, Grid) else [part]
            for strip in strips:
                found |= set(strip.nets) | {gate for _, _, gate in strip.fingers}
        return found


class Band:
    """A row with its straps up, a channel, and an optional row over it with
    its straps down."""

    def __init__(self, lower, upper=None):
        self.lower, self.upper = lower, upper
        if upper is not None:
            upper.side = -1

    def rows(self):
        return [row for row in (self.lower, self.upper) if row is not None]

    def nets(self):
        found = set()
        for row in self.rows():
            found |= row.nets()
        return found


def gap_between(left, right):
    if left.kind == "gap" or right.kind == "gap":
        return 0.0
    return VT_GAP if left.lvt != right.lvt else DEVICE_GAP


def draw_row(cell, row, x0, y0, marks):
    """Parts of a row from x0 with their diffusions' foot on y0. Returns the
    terminals and the row's right end; each part keeps its x span."""
    terminals = []
    x = x0
    previous = None
    for part in row.parts:
        if previous is not None:
            x = snap(x + gap_between(previous, part))
        part.placed = (x, snap(x + part.width()))
        if part.kind != "gap":
            draw = draw_grid if isinstance(part, Grid) else draw_diffusion
            found, span = draw(cell, part, x, y0, row.side, marks)
            terminals += found
            implant = "nsdm" if part.kind == "n" else "psdm"
            marks[implant].append((span[0] - 0.125, y0 - 0.125, span[1] + 0.125, y0 + part.w + 0.125))
        x = snap(x + part.width())
        previous = part
    return terminals, x


class Channel:
    """met2 tracks between two facing rows, or over the terminals below. Each
    net takes one track, shared by nets whose spans do not meet, and a net
    bound elsewhere reaches its trunk."""

    def __init__(self, bottom):
        self.bottom = bottom
        self.terminals = []

    def add(self, terminals):
        self.terminals += terminals

    def plan(self, trunks):
        spans = {}
        for net, x, _ in self.terminals:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in list(spans):
            if net in trunks.x:
                spans[net] = (min(trunks.x[net], spans[net][0]), max(trunks.x[net], spans[net][1]))
            elif sum(1 for other, _, _ in self.terminals if other == net) < 2:
                del spans[net]
        # Nets of the lower row only take the lowest tracks and nets of the
        # upper row only the highest, so their stubs never cross.
        sides = {}
        for net, _, y in self.terminals:
            sides.setdefault(net, set()).add("upper" if y > self.bottom else "lower")
        self.track = {}
        count = 0
        for group in ({"lower"}, {"lower", "upper"}, {"upper"}):
            tracks = []
            for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
                if sides[net] != group:
                    continue
                for index, end in enumerate(tracks):
                    if end + 0.6 <= low + 1e-6:
                        tracks[index] = high
                        self.track[net] = count + index
                        break
                else:
                    tracks.append(high)
                    self.track[net] = count + len(tracks) - 1
            count += len(tracks)
        self.spans = spans
        if not count:
            return snap(self.bottom + 0.31)
        return snap(self.bottom + 0.3 + (count - 1) * TRACK_PITCH + TRACK_HALF + 0.3)

    def y(self, net):
        return snap(self.bottom + 0.3 + self.track[net] * TRACK_PITCH)

    def check(self):
        stubs = [(net, x, min(y, self.y(net)), max(y, self.y(net)))
                 for net, x, y in self.terminals if net in self.track]
        for index, (net, x, low, high) in enumerate(stubs):
            for other, u, lo, hi in stubs[index + 1:]:
                if other != net and abs(x - u) < 0.4 and low < hi + 0.45 and lo < high + 0.45:
                    raise ValueError(f"stubs of {net} and {other} meet at {x:.3f}, {u:.3f} um, y {low:.2f}")

    def draw(self, cell, trunks):
        self.check()
        for net, x, y in self.terminals:
            if net in self.track:
                track = self.y(net)
                rect(cell, "met1", x - 0.13, min(y, track), x + 0.13, max(y, track))

        for net in self.track:
            shared_vias(cell, sorted({x for other, x, _ in self.terminals if other == net}), self.y(net))
        for net, (low, high) in self.spans.items():
            track = self.y(net)
            rect(cell, "met2", low - 0.16, track - TRACK_HALF, high + 0.16, track + TRACK_HALF)
            if net in trunks.x:
                trunks.reach(net, track)
                trunks.seen[net] += [x for other, x, _ in self.terminals if other == net]


def zone_tracks(strap, limit, upward):
    """Track heights over a row from its strap line to limit, the row's far
    side first."""
    count = int(abs(limit - strap) / TRACK_PITCH + 1e-6) + 1
    step = -TRACK_PITCH if upward else TRACK_PITCH
    tracks = [snap(strap + index * step) for index in range(count)]
    return tracks[::-1]


def zone(trunks, terminals, tracks, upward, shared):
    """Tracks over one row for its nets, each net on the first track that all
    its terminals reach. Nets in shared, and those that find no room, are
    left to the channel. Returns [(net, terminals, y)] and the terminals left."""
    by_net = {}
    for terminal in terminals:
        by_net.setdefault(terminal[0], []).append(terminal)
    spans, left = {}, []
    for net, found in by_net.items():
        xs = [x for _, x, _, _ in found]
        if net in shared:
            left += found
            continue
        if net in trunks.x:
            xs.append(trunks.x[net])
        elif len(found) < 2:
            continue
        spans[net] = (min(xs), max(xs))
    ends = [None] * len(tracks)
    placed = []
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1], item[0])):
        found = by_net[net]
        reaches = [reach for *_, reach in found if reach is not None]
        limit = (max(reaches) if upward else min(reaches)) if reaches else tracks[0]
        for index, y in enumerate(tracks):
            if (y < limit - 1e-6) if upward else (y > limit + 1e-6):
                continue
            if ends[index] is None or ends[index] + 0.6 <= low + 1e-6:
                ends[index] = high
                placed.append((net, found, y))
                break
        else:
            left += found
    return placed, left


def draw_zone(cell, trunks, placed, offset=0.0):
    """Stubs, vias and tracks of the nets placed over a row, moved up by offset."""
    for net, found, y in placed:
        y = snap(y + offset)
        xs = sorted({x for _, x, _, _ in found})
        for _, x, ty, _ in found:
            ty = snap(ty + offset)
            if abs(ty - y) > 1e-6:
                rect(cell, "met1", x - 0.13, min(y, ty), x + 0.13, max(y, ty))
        shared_vias(cell, xs, y)
        low, high = xs[0], xs[-1]
        if net in trunks.x:
            low, high = min(low, trunks.x[net]), max(high, trunks.x[net])
            trunks.reach(net, y)
            trunks.seen[net] += xs
        rect(cell, "met2", low - 0.16, y - TRACK_HALF, high + 0.16, y + TRACK_HALF)


class Trunks:
    """Vertical trunks, one for each net bound beyond one row. VDD, SENSE,
    VREF and IDET run on met1 along the west edge, the rest on met3 over the
    rows, where nets whose spans do not meet may share a column."""

    def __init__(self, nets, x0, placed=None):
        self.x = {net: snap(TRUNK_X0 + index * TRUNK_PITCH) for index, net in enumerate(WEST_TRUNKS)}
        self.upper = [net for net in nets if net not in WEST_TRUNKS]
        for index, net in enumerate(self.upper):
            self.x[net] = placed[net] if placed else snap(x0 + M3_PITCH * (index + 1))
        self.ys = {net: [] for net in nets}
        self.seen = {net: [] for net in nets}
        self.anchor = {}

    @staticmethod
    def right():
        return snap(TRUNK_X0 + (len(WEST_TRUNKS) - 1) * TRUNK_PITCH + 0.13)

    def reach(self, net, y):
        self.ys[net].append(y)

    def jump(self, cell, net, x, y, low=None, high=None):
        """met2 from a met1 landing at (x, y) straight to the net's trunk, the
        landing moved toward the trunk within low..high."""
        if low is not None:
            x = snap(min(max(self.x[net], low), high))
        via_landing(cell, x, y)
        self.seen[net].append(x)
        rect(cell, "met2", min(self.x[net], x) - 0.16, y - 0.16, max(self.x[net], x) + 0.16, y + 0.16)
        self.reach(net, y)

    def spans(self):
        return {net: (min(ys), max(ys)) for net, ys in self.ys.items() if ys}

    def draw(self, cell):
        spans = self.spans()
        for net, ys in self.ys.items():
            if not ys:
                raise ValueError(f"trunk {net} joins nothing")
        for net, (low, high) in spans.items():
            for other, (bottom, top) in spans.items():
                apart = high + TRUNK_CLEAR < bottom or top + TRUNK_CLEAR < low
                if other != net and self.x[other] == self.x[net] and not apart:
                    raise ValueError(f"trunks {net} and {other} meet in one column")
        for net, ys in self.ys.items():
            x = self.x[net]
            if net not in self.upper:
                for y in ys:
                    track_via(cell, x, y)
                rect(cell, "met1", x - 0.13, min(ys) - 0.16, x + 0.13, max(ys) + 0.16)
                continue

            # One via2 serves reaches closer than a via pitch, whose met2 pads overlap.
            placed = []
            for y in sorted(ys):
                rect(cell, "met2", x - 0.2, y - 0.14, x + 0.2, y + 0.14)
                if placed and y - placed[-1] < 0.4:
                    if y - placed[-1] > 0.28:
                        rect(cell, "met2", x - 0.2, placed[-1], x + 0.2, y)
                    continue
                rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                placed.append(y)
            rect(cell, "met3", x - M3_HALF, min(ys) - 0.2, x + M3_HALF, max(ys) + 0.2)


def place(spans, seen, x0, x1):
    """x of every met3 trunk: the free column nearest the middle of its
    terminals, the longest trunks first."""
    taken = {}
    found = {}
    count = round((x1 - x0) / M3_PITCH)
    for net in sorted(seen, key=lambda name: (spans[name][0] - spans[name][1], name)):
        xs = sorted(seen[net])
        target = round((xs[len(xs) // 2] - x0) / M3_PITCH)
        low, high = spans[net]
        for offset in sorted(range(-count, count + 1), key=lambda step: (abs(step), step)):
            column = target + offset
            if not 1 <= column < count:
                continue
            if all(top + TRUNK_CLEAR + PACK_MARGIN < low or high + TRUNK_CLEAR + PACK_MARGIN < bottom
                   for bottom, top in taken.get(column, [])):
                taken.setdefault(column, []).append((low, high))
                found[net] = snap(x0 + column * M3_PITCH)
                break
        else:
            raise ValueError(f"no column for the trunk of {net}")
    return found


# ============================================================================
# Circuit
# ============================================================================

def logic(kind, owner, out, gate, rail):
    return device(kind, True, 0.42, 0.5, owner, out, gate, rail)


def pair(owners, gates, drains, tail):
    """Two halves interdigitated as ABBAABBA of 5/10 fingers, dummies at the
    ends shorted to the outer drain."""
    (a, b), (gate_a, gate_b), (drain_a, drain_b) = owners, gates, drains
    fingers = [(a, 10.0, gate_a), (b, 10.0, gate_b), (b, 10.0, gate_b), (a, 10.0, gate_a)] * 2
    core = Diffusion("n", False, 5.0, fingers, [drain_a, tail, drain_b, tail] * 2 + [drain_a])
    return ended(core, "VSS")


def load_grid(prefix, diode, stage, count):
    """The loads of one mirror, diode side next to the straps, each side a
    series chain of count fingers of 2/20 with a dummy at each end."""
    strips = []
    for half, drain in ((prefix + "3", diode), (prefix + "4", stage)):
        nodes = [drain] + [f"{drain}_{index}" for index in range(1, count)] + ["VDD"]
        owners = [half + "abcd"[index] for index in range(count)]
        strips.append(ended(stack("p", True, 2.0, 20.0, diode, nodes, owners), "VDD"))
    return Grid(strips)


def replica(owner, drain, source):
    """Forty fingers of 0.5/10 as ten diffusions of four."""
    return Grid([device("n", False, 0.5, 10.0, owner, drain, drain, source, fingers=4)] * 10)


def reference_grid():
    """The PMOS diode and its two copies, six fingers of 1/20 each, as
    chains of three that meet in the channel."""
    strips = []
    for top, start, prefix in (("XMPR", "ref_mid", "pmos_ref"), ("XMSE", "source_fixed", "pmos_fixed"),
                               ("XMSF", "source_track", "pmos_track")):
        nodes = [start] + [f"{prefix}_{index}" for index in range(1, 6)] + ["VDD"]
        owners = [top + letter for letter in "abcdef"]
        strips.append(stack("p", True, 1.0, 20.0, "ref_mid", nodes[:4], owners[:3]))
        strips.append(stack("p", True, 1.0, 20.0, "ref_mid", nodes[3:][::-1], owners[3:][::-1]))
    return Grid(strips)


def bank_grid():
    """The IDET diode units and the threshold sink, drains at the ends of
    each diffusion around a shared source."""
    strips = []
    for owners, drain in ((("XMB1", "XMB2"), "IDET"), (("XMT1", "XMT2"), "attack_ref"),
                          (("XMB3", "XMB4"), "IDET")):
        core = Diffusion("n", False, 1.0, [(owners[0], 20.0, "IDET"), (owners[1], 20.0, "IDET")],
                         [drain, "VSS", drain])
        strips.append(ended(core, "VSS"))
    return Grid(strips)


def sink_grid():
    """The weak bias chain and the comparators' sinks, two fingers of 0.5/20 each."""
    strips = [stack("n", False, 0.5, 20.0, "IDET", nodes, owners) for nodes, owners in (
        (["pbias", "pbias_1", "pbias_2"], ["XMWa", "XMWb"]),
        (["VSS", "pbias_3", "pbias_2"], ["XMWd", "XMWc"]),
        (["out_attack", "out_attack_1", "VSS"], ["XMCA7a", "XMCA7b"]),
        (["out_release", "out_release_1", "VSS"], ["XMCR7a", "XMCR7b"]))]
    return Grid(strips)


def diode_grid():
    """XMN0 as ten diffusions of fifteen 0.5/4 fingers around their ref_low drains."""
    core = device("n", False, 0.5, 4.0, "XMN0", "ref_low", "ref_low", "VSS", fingers=15)
    return Grid([ended(core, "VSS")] * 10)


def bias_grid():
    """XMPB and XMPN fingers of 1/4 in pairs around their drains, four
    diffusions of twenty."""
    pattern = ["XMPB", "XMPB", "XMPN", "XMPN"] * 5
    drains = {"XMPB": "pbias", "XMPN": "nbias"}
    nets, fingers = ["VDD"], []
    for index, owner in enumerate(pattern):
        fingers.append((owner, 4.0, "pbias"))
        nets.append(drains[owner] if index % 2 == 0 else "VDD")
    return Grid([ended(Diffusion("p", True, 1.0, fingers, nets), "VDD")] * 4)


def plan():
    """Rows of the two isolated wells, and the bands of the substrate and the n-well, bottom up."""
    xmss = device("n", True, 2.0, 0.5, "XMSS", "plate", "selb", "SENSE")
    xmsr = device("n", True, 2.0, 0.5, "XMSR", "plate", "SEL", "VREF")
    xmr = device("n", True, 0.84, 0.15, "XMR", "det", "RST", "summing")
    xmrd = device("n", True, 0.42, 0.15, "XMRD", "summing", "rstb", "summing")
    xme = device("n", False, 0.5, 10.0, "XME", "det", "gate_fixed", "summing")
    xmf = device("n", False, 0.5, 10.0, "XMF", "summing", "gate_track", "det")

    # isolated wells, the VREF hole west of the det hole
    wells = {"vref": ([xmss, xmsr, xmr, xmrd, xme], [replica("XMRE", "gate_fixed", "VREF")]),
             "det": ([xmf], [replica("XMRF", "gate_track", "det")])}

    # substrate
    nlogic = [logic("n", "XMENN", "enb", "EN", "en_auto"), logic("n", "XMAUN", "en_auto", "AUTO", "VSS"),
              logic("n", "XMONN", "enable", "enb", "VSS"), logic("n", "XMSELN", "selb", "SEL", "VSS"),
              logic("n", "XMRSTN", "rstb", "RST", "VSS"), logic("n", "XMPD1", "IDET", "enb", "VSS"),
              logic("n", "XMPD3", "nbias", "enb", "VSS"), logic("n", "XMCA5", "out_attack", "enb", "VSS"),
              logic("n", "XMCAN", "drive_attack", "out_attack", "VSS"),
              logic("n", "XMCA10", "ATT", "drive_attack", "VSS"), logic("n", "XMCA11", "ATT", "enb", "VSS"),
              logic("n", "XMCR5", "out_release", "enb", "VSS"),
              logic("n", "XMCRN", "drive_release", "out_release", "VSS"),
              logic("n", "XMCR10", "REL", "drive_release", "VSS"), logic("n", "XMCR11", "REL", "enb", "VSS")]

    # The tails and the bias diode share one diffusion of 4/2 fingers under nbias.
    tail_owners = ["XMNB"] + ["XMAT"] * 2 + ["XMCAT"] * 4 + ["XMCRT"] * 4
    tail_nets = ["nbias", "VSS", "tail_amp", "VSS"] + ["tail_attack", "VSS"] * 2 + ["tail_release", "VSS"] * 2
    tails = Diffusion("n", True, 4.0, [(owner, 2.0, "nbias") for owner in tail_owners], tail_nets)
    amp = pair(("XMA1", "XMA2"), ("summing", "VREF"), ("mirror_amp", "stage_amp"), "tail_amp")
    attack = pair(("XMCA1", "XMCA2"), ("VREF", "attack_ref"), ("mirror_attack", "stage_attack"), "tail_attack")
    release = pair(("XMCR1", "XMCR2"), ("VREF", "release_ref"), ("mirror_release", "stage_release"), "tail_release")
    sink = device("n", False, 0.5, 20.0, "XMA7", "det", "IDET", "VSS")
    xmn1 = ended(device("n", False, 0.5, 4.0, "XMN1", "ref_mid", "ref_low", "VSS"), "VSS")
    substrate = [
        Band(Row("sub", [amp]), Row("sub", [attack])),
        Band(Row("sub", [release]), Row("sub", nlogic[:7] + [tails, bank_grid()])),
        Band(Row("sub", [xmn1, sink, sink_grid()]), Row("sub", nlogic[7:] + [diode_grid()])),
    ]

    # n-well
    plogic = [logic("p", "XMENP", "enb", "EN", "VDD"), logic("p", "XMAUP", "enb", "AUTO", "VDD"),
              logic("p", "XMONP", "enable", "enb", "VDD"), logic("p", "XMSELP", "selb", "SEL", "VDD"),
              logic("p", "XMRSTP", "rstb", "RST", "VDD"), logic("p", "XMPD2", "pbias", "enable", "VDD"),
              logic("p", "XMCAS", "supply_attack", "enb", "VDD"),
              logic("p", "XMCAP", "drive_attack", "out_attack", "VDD"),
              logic("p", "XMCRS", "supply_release", "enb", "VDD"),
              logic("p", "XMCRP", "drive_release", "out_release", "VDD"),
              Diffusion("p", True, 0.42, [("XMCA8", 0.5, "drive_attack"), ("XMCA9", 0.5, "enb")],
                        ["VDD", "nor_attack", "ATT"]),
              Diffusion("p", True, 0.42, [("XMCR8", 0.5, "drive_release"), ("XMCR9", 0.5, "enb")],
                        ["VDD", "nor_release", "REL"])]
    gain = [device("p", True, 0.5, 10.0, "XMCA6", "out_attack", "stage_attack", "supply_attack"),
            device("p", True, 0.5, 10.0, "XMCR6", "out_release", "stage_release", "supply_release")]
    output = device("p", True, 5.0, 5.0, "XMA6", "det", "stage_amp", "VDD")
    setters = [device("p", True, 0.42, 1.0, "XMSET", "gate_fixed", "ref_mid", "source_fixed"),
               device("p", True, 0.42, 1.0, "XMSFT", "gate_track", "ref_mid", "source_track")]
    xms0 = ended(device("p", True, 1.0, 4.0, "XMS0", "ref_low", "pbias", "VDD"), "VDD")
    well = [
        Band(Row("p", [reference_grid()] + setters + [output, gain[0]]), Row("p", [bias_grid()])),
        Band(Row("p", [load_grid("XMCA", "mirror_attack", "stage_attack", 4), plogic[6]]),
             Row("p", [load_grid("XMCR", "mirror_release", "stage_release", 4), plogic[8]])),
        Band(Row("p", plogic[:6] + plogic[7:8] + plogic[9:] + [load_grid("XMA", "mirror_amp", "stage_amp", 2), xms0,
                                                                 gain[1]])),
    ]
    return wells, substrate, well


# ============================================================================
# Drawing
# ============================================================================

TAP_NET     = {"sub": "VSS", "p": "VDD", "vref": "VREF", "det": "det"}
PORTS       = ("VSS", "VDD", "SENSE", "VREF", "IDET", "EN", "AUTO", "SEL", "RST", "ATT", "REL")
WEST_TRUNKS = ("VDD", "SENSE", "VREF", "IDET")
NORTH       = ("EN", "AUTO", "SEL", "RST", "ATT", "REL")
WEST        = ("SENSE", "VREF", "IDET")


class Block:
    """The cell being drawn, with the implant and well pieces that are merged
    at the end."""

    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("pura_det")
        self.marks = {"nsdm": [], "psdm": [], "nwell": [], "lvtn": []}
        self.bands = []

    def strip(self, trunks, net, x1, x2, y):
        """Tap strip over x1..x2 from y, on met2 to the net's trunk from its point nearest it."""
        y2 = snap(y + STRIP)
        rect(self.cell, "tap", x1, y, x2, y2)
        rect(self.cell, "li", x1, y, x2, y2)
        rect(self.cell, "met1", x1, y, x2, y2)
        cut_line(self.cell, "licon", x1, y, x2, y2, 0.12)
        cut_line(self.cell, "mcon", x1, y, x2, y2, 0.06)
        implant = "nsdm" if net == "VDD" else "psdm"
        self.marks[implant].append((x1 - 0.125, y - 0.125, x2 + 0.125, y2 + 0.125))
        if net == "VDD":
            self.marks["nwell"].append((x1 - 0.3, y - 0.3, x2 + 0.3, y2 + 0.3))
        trunks.jump(self.cell, net, snap(x1 + 0.25), snap(y + STRIP / 2), snap(x1 + 0.25), snap(x2 - 0.25))

    def row(self, row, x0, y0):
        terminals, right = draw_row(self.cell, row, x0, y0, self.marks)
        if row.kind == "p":
            top = max(part.w for part in row.parts)
            self.marks["nwell"].append((x0 - 0.18, y0 - 0.18, right + 0.18, y0 + top + 0.18))
        return terminals, right

    def band(self, trunks, band, x0, y, shared=None, taps=None):
        """A band from y between tap strips, the strip below left out where
        the band beneath drew it. Returns the top of the strip above. Each
        row's nets run on tracks over the row. Nets of both rows without a
        trunk, and those that find no room over their row, take the channel
        between the rows, and then the upper row moves east in small steps
        until no stub of one net crosses another's there. taps [(net, parts)]
        splits the strips by well."""
        net = TAP_NET[band.lower.well]
        strip_y = y if shared is None else shared
        row_y = snap(y + STRIP + TAP_GAP) if shared is None else snap(y + TAP_GAP)
        lower, right = self.row(band.lower, x0, row_y)
        bottom = snap(row_y + band.lower.height())
        lower_tracks = zone_tracks(snap(bottom - STRAP / 2), snap(row_y + TRACK_HALF), True)
        channel = Channel(bottom)
        if band.upper is None:
            placed, left = zone(trunks, lower, lower_tracks, True, set())
            channel.add([terminal[:3] for terminal in left])
            top = channel.plan(trunks)
            draw_zone(self.cell, trunks, placed)
            channel.draw(self.cell, trunks)
            top_y = max(top, bottom)
        else:
            upper_height = max(part.w for part in band.upper.parts)
            upper_nets = band.upper.nets()
            shared_nets = {net_ for net_ in band.lower.nets() & upper_nets if net_ not in trunks.x}
            placed, left = zone(trunks, lower, lower_tracks, True, shared_nets)
            for step in range(12):
                shift = snap(x0 + step * 0.45)
                scratch = self.layout.create_cell("pura_det_scratch")
                far = snap(bottom + 100.0)
                probe, _ = draw_row(scratch, band.upper, shift, far, {name: [] for name in self.marks})
                self.layout.delete_cell(scratch.cell_index())
                upper_tracks = zone_tracks(snap(far - STRAP_GAP - STRAP / 2), snap(far + upper_height - TRACK_HALF),
                                           False)
                upper_placed, upper_left = zone(trunks, probe, upper_tracks, False, shared_nets)
                channel.terminals = [terminal[:3] for terminal in left + upper_left]
                top = channel.plan(trunks)
                upper_y = snap(top + STRAP_GAP + STRAP)
                channel.terminals = [terminal[:3] for terminal in left] + \
                    [(net_, x, snap(ty - far + upper_y)) for net_, x, ty, _ in upper_left]
                try:
                    channel.check()
                except ValueError:
                    continue
                break
            else:
                channel.check()
            upper, upper_right = self.row(band.upper, shift, upper_y)
            right = max(right, upper_right)
            draw_zone(self.cell, trunks, placed)
            draw_zone(self.cell, trunks, upper_placed, snap(upper_y - far))
            channel.draw(self.cell, trunks)
            top_y = snap(upper_y + upper_height)
        top_strip = snap(top_y + TAP_GAP)
        if taps is None:
            self.bands.append((net, x0, right, strip_y, top_strip))
        else:
            for tap_net, parts in taps:
                low = min(part.placed[0] for part in parts)
                high = max(part.placed[1] for part in parts)
                self.bands.append((tap_net, low, high, strip_y, top_strip))
        return snap(top_strip + STRIP)

    def strips(self, trunks):
        """Tap strips of every band, as long as the widest band they touch."""
        drawn = {}
        for net, x0, right, below, above in self.bands:
            for y in (below, above):
                low, high = drawn.get((net, y), (x0, right))
                drawn[(net, y)] = (min(low, x0), max(high, right))
        for (net, y), (low, high) in drawn.items():
            self.strip(trunks, net, low, high, y)

    def finish(self):
        for name, pieces in self.marks.items():
            region = db.Region()
            for piece in pieces:
                region.insert(box(self.layout, *piece))
            grow = 1000 if name == "nwell" else 200
            region = region.merged().sized(grow).sized(-grow).merged()
            if name == "nsdm":
                psdm = db.Region()
                for piece in self.marks["psdm"]:
                    psdm.insert(box(self.layout, *piece))
                region -= psdm
            self.cell.shapes(layer(self.layout, name)).insert(region)


def draw_bands(block, trunks, bands, x0, y):
    """Bands stacked on shared tap strips. Returns the top."""
    shared = None
    for band in bands:
        y = block.band(trunks, band, x0, y, shared)
        shared = snap(y - STRIP)
    return y


def trunk_nets(groups, jumps):
    seen, order = {}, []
    for group in groups:
        for net in sorted(group):
            if net not in seen:
                order.append(net)
            seen[net] = seen.get(net, 0) + 1
    chosen = set(PORTS) | set(jumps) | {net for net, count in seen.items() if count > 1}
    return list(WEST_TRUNKS) + [net for net in order if net in chosen and net not in WEST_TRUNKS] + \
        [net for net in PORTS[5:] if net not in order]


# ============================================================================
# MIM array
# ============================================================================

def met4_exit(cell, x, y_top):
    """Top plate brought over the array's top edge: met4 tab, via3 onto a met3
    island clear of the plates, and the stack down to met1. Returns the landing."""
    y = snap(y_top + EXIT)
    rect(cell, "met4", x - 0.6, y_top - 1.0, x + 0.6, y + 0.5)
    rect(cell, "met3", x - 0.6, y - 0.5, x + 0.6, y + 0.5)
    rect(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    via2_stack(cell, x, y)
    return x, y


def draw_array(cell, x0, y0):
    """Eleven 20 um units, XCC in the free slot. Returns the exit terminals,
    the array's top and its east edge."""
    layout = cell.layout()
    unit = mim_unit(layout, "pura_det_unit", MIM_SIDE)
    cx = [snap(x0 + MIM_ENCLOSE), snap(x0 + MIM_ENCLOSE + MIM_SIDE + MIM_GAP),
          snap(x0 + MIM_ENCLOSE + 2 * MIM_SIDE + MIM_GAP + LANE_GAP)]
    cy = [snap(y0 + MIM_ENCLOSE + r * (MIM_SIDE + MIM_GAP)) for r in range(4)]
    top = snap(cy[3] + MIM_SIDE)
    exit_y = snap(top + EXIT)
    for r, names in enumerate(ARRAY):
        for c, name in enumerate(names):
            if name is not None:
                cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(
                    db.Vector(round(cx[c] / layout.dbu), round(cy[r] / layout.dbu)))))
    e = MIM_ENCLOSE

    # bottom plates: plate units joined along the foot row and the outer columns
    rect(cell, "met3", cx[0] - e, cy[0] - e, cx[2] + MIM_SIDE + e, cy[0] + MIM_SIDE + e)
    for c in (0, 2):
        rect(cell, "met3", cx[c] - e, cy[0] - e, cx[c] + MIM_SIDE + e, top + e)
    for r in (1, 2):
        rect(cell, "met3", cx[1] - e, cy[r] - e, cx[1] + MIM_SIDE + e, cy[r] + MIM_SIDE + e)

    # det lane east of the middle column, from XCF to the top edge
    lane = (snap(cx[1] + MIM_SIDE + (LANE_GAP - LANE) / 2), snap(cx[1] + MIM_SIDE + (LANE_GAP + LANE) / 2))
    rect(cell, "met3", lane[0], cy[1] + 5.0, lane[1], exit_y + 0.5)
    rect(cell, "met3", cx[1] + MIM_SIDE, cy[1] + 5.0, lane[1], cy[1] + 15.0)

    # XC1's strip through the free slot
    strip = (snap(cx[1] + 1.0), snap(cx[1] + 1.0 + LANE))
    rect(cell, "met3", strip[0], cy[2] + MIM_SIDE, strip[1], exit_y + 0.5)

    # XCC in the free slot, its bottom plate on the lane
    xcc = mim_unit(layout, "pura_det_xcc", 11.0)
    xcc_x, xcc_y = snap(cx[1] + MIM_SIDE - 11.0), snap(top - 11.0)
    cell.insert(db.CellInstArray(xcc.cell_index(), db.Trans(
        db.Vector(round(xcc_x / layout.dbu), round(xcc_y / layout.dbu)))))
    rect(cell, "met3", xcc_x - e, xcc_y - e, lane[1], top + e)

    # plate exit over the east column
    plate_x = snap(cx[2] + MIM_SIDE / 2)
    rect(cell, "met3", plate_x - 0.5, top, plate_x + 0.5, exit_y + 0.5)
    exits = []
    for net, x in (("plate", plate_x), ("det", snap((lane[0] + lane[1]) / 2)),
                   ("SENSE", snap((strip[0] + strip[1]) / 2))):
        via2_stack(cell, x, exit_y)
        exits.append((net, x, exit_y))

    # top plates: summing joined by met4 bridges, out over the west column
    units = {(c, r) for r, names in enumerate(ARRAY) for c, name in enumerate(names) if name is not None}
    for c, r in units:
        if (c + 1, r) in units:
            rect(cell, "met4", cx[c] + MIM_SIDE - 1.0, cy[r] + 9.0, cx[c + 1] + 1.0, cy[r] + 11.0)
        if (c, r + 1) in units:
            rect(cell, "met4", cx[c] + 9.0, cy[r] + MIM_SIDE - 1.0, cx[c] + 11.0, cy[r + 1] + 1.0)
    exits.append(("summing",) + met4_exit(cell, snap(cx[0] + MIM_SIDE / 2), top))
    exits.append(("stage_amp",) + met4_exit(cell, snap(xcc_x + 5.5), top))
    return exits, top, snap(cx[2] + MIM_SIDE + e)


# ============================================================================
# String column
# ============================================================================

# Strips west to east, (top head, bottom head), the dummies outermost.
STRING = (("VSS", "VSS"), ("det", "string1"), ("release_ref", "string1"), ("release_ref", "string3"),
          ("string4", "string3"), ("string4", "string5"), ("string6", "string5"), ("string6", "string7"),
          ("attack_ref", "string7"), ("VSS", "VSS"))


def draw_column(block, x0, y0, top):
    """Ten upright strips between two substrate taps, heads of one net
    joined on met1, and XCB over them with its plates out at top. Returns
    the terminals that face the channel over the array."""
    cell = block.cell
    pitch = snap(RES_WIDTH + RES_GAP)
    length = snap(RES_LENGTH + 2 * HEAD)
    x1 = snap(x0 + TAP + RES_TAP_GAP)
    xs = [snap(x1 + index * pitch) for index in range(len(STRING))]
    x2 = snap(xs[-1] + RES_WIDTH + RES_TAP_GAP)
    for x in xs:
        res_strip(cell, x, y0, RES_WIDTH, RES_LENGTH, implants=False)
    res_implants(cell, x1, y0, xs[-1] + RES_WIDTH, y0 + length)
    block.marks["psdm"].append((x0 - 0.125, y0 - 0.125, x2 + TAP + 0.125, y0 + length + 0.125))

    # taps beside the row, on VSS
    head = snap(HEAD + 0.08)
    terminals = []
    for x in (x0, x2):
        rect(cell, "tap", x, y0, x + TAP, y0 + length)
        rect(cell, "li", x, y0, x + TAP, y0 + length)
        rect(cell, "met1", x, y0, x + TAP, y0 + length)
        cuts(cell, "licon", x, y0, x + TAP, y0 + length)
        cuts(cell, "mcon", x, y0, x + TAP, y0 + length)
    terminals.append(("VSS", snap(x0 + TAP / 2), snap(y0 + length)))

    # heads of one net joined, the dummies' to their taps
    rows = ((0, snap(y0 + length - head)), (1, y0))
    for index, bottom in rows:
        for k in range(len(STRING) - 1):
            if STRING[k][index] == STRING[k + 1][index]:
                rect(cell, "met1", xs[k], bottom, xs[k + 1] + RES_WIDTH, bottom + head)
        rect(cell, "met1", x0, bottom, xs[0] + RES_WIDTH, bottom + head)
        rect(cell, "met1", xs[-1], bottom, x2 + TAP, bottom + head)
    for k, (net, _) in enumerate(STRING):
        if net in ("det", "release_ref", "attack_ref") and STRING[k - 1][0] != net:
            terminals.append((net, snap(xs[k] + RES_WIDTH / 2), snap(y0 + length)))

    # XCB between the release_ref and attack_ref stubs, level with the array
    xcb = Mim("XCB", 10.0, "det", "gate_track")
    xcb_x = snap(xs[2] + RES_WIDTH / 2 + 0.7)
    assert xcb_x + xcb.width() + 0.7 < xs[8] + RES_WIDTH / 2
    terminals += draw_mim(cell, xcb, xcb_x, snap(top - MIM_ENCLOSE - xcb.side))

    # VSS pad 2 um clear of the array's met3, on met2 to the east tap
    pad(cell, "VSS", snap(x0 - COLUMN_GAP + 2.1), 0.0)
    via_landing(cell, snap(x0 - COLUMN_GAP + 3.0), 1.0)
    via_landing(cell, snap(x2 + TAP / 2), 1.0)
    rect(cell, "met2", snap(x0 - COLUMN_GAP + 3.0), 0.84, snap(x2 + TAP / 2), 1.16)
    return terminals


# ============================================================================
# Deep n-well
# ============================================================================

def draw_wells(block, trunks, wells, x_ring, y):
    """One deep n-well around two p-well holes side by side, the VREF body
    west of the det body, in one band whose rows cross the n-well strip
    between them. The ring is on VDD through a tap in that strip. Returns
    the top of the ring."""
    (vref_low, vref_high), (det_low, det_high) = wells["vref"], wells["det"]
    hole_x = snap(x_ring + RING_OUTSIDE + HOLE_ENCLOSE)
    x0 = snap(hole_x + HOLE_MARGIN)
    bottom = snap(y + RING_OUTSIDE + HOLE_ENCLOSE)
    between = snap(2 * HOLE_MARGIN + HOLE_GAP)

    # Rows of one hole end where the other's begin whatever the upper row's shift.
    high_width = sum(part.width() for part in vref_high) + DEVICE_GAP * (len(vref_high) - 1)
    low_width = sum(part.width() for part in vref_low) + sum(gap_between(a, b) for a, b in zip(vref_low, vref_low[1:]))
    lower = [Spacer(snap(high_width - low_width))] + vref_low + [Spacer(snap(between + SHIFT_ROOM))] + det_low
    upper = vref_high + [Spacer(between)] + det_high
    band = Band(Row("vref", lower), Row("vref", upper))
    top = block.band(trunks, band, x0, snap(bottom + HOLE_STRIP),
                     taps=[("VREF", vref_low + vref_high), ("det", det_low + det_high)])
    top_hole = snap(top + HOLE_STRIP)
    holes = []
    for parts in (vref_low + vref_high, det_low + det_high):
        low = min(part.placed[0] for part in parts)
        high = max(part.placed[1] for part in parts)
        holes.append((snap(low - HOLE_MARGIN), bottom, snap(high + HOLE_MARGIN), top_hole))
    assert holes[1][0] - holes[0][2] >= HOLE_GAP - 1e-6, "the holes meet"
    dnwell = (snap(holes[0][0] - HOLE_ENCLOSE), snap(bottom - HOLE_ENCLOSE),
              snap(holes[1][2] + HOLE_ENCLOSE), snap(top_hole + HOLE_ENCLOSE))
    rect(block.cell, "dnwell", *dnwell)
    ring = db.Region(box(block.layout, dnwell[0] - RING_OUTSIDE, dnwell[1] - RING_OUTSIDE,
                         dnwell[2] + RING_OUTSIDE, dnwell[3] + RING_OUTSIDE))
    for hole in holes:
        ring -= db.Region(box(block.layout, *hole))
    block.cell.shapes(layer(block.layout, "nwell")).insert(ring)

    # ring tap in the strip, its met2 west over the upper row
    middle = snap((holes[0][2] + holes[1][0]) / 2)
    y1, y2 = snap(bottom + 0.5), snap(top_hole - 0.5)
    rect(block.cell, "tap", middle - 0.25, y1, middle + 0.25, y2)
    rect(block.cell, "nsdm", middle - 0.375, y1 - 0.125, middle + 0.375, y2 + 0.125)
    rect(block.cell, "li", middle - 0.25, y1, middle + 0.25, y2)
    rect(block.cell, "met1", middle - 0.25, y1, middle + 0.25, y2)
    cut_line(block.cell, "licon", middle - 0.25, y1, middle + 0.25, y2, 0.12)
    cut_line(block.cell, "mcon", middle - 0.25, y1, middle + 0.25, y2, 0.06)
    upper_mid = snap(top - STRIP - TAP_GAP - max(part.w for part in upper) / 2)
    trunks.jump(block.cell, "VDD", middle, upper_mid)
    return snap(dnwell[3] + RING_OUTSIDE)


# ============================================================================
# Block
# ============================================================================

def pad(cell, net, x1, y1):
    """met3 port pad with its pin and label, and met2 under it with via2."""
    x2, y2 = snap(x1 + PAD), snap(y1 + PAD)
    rect(cell, "met3", x1, y1, x2, y2)
    rect(cell, "met3_pin", x1, y1, x2, y2)
    rect(cell, "met2", x1, y1, x2, y2)
    cuts(cell, "via2", x1, y1, x2, y2)
    cell.shapes(layer(cell.layout(), "met3_label")).insert(
        db.DText(net, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def draw_det(layout):
    """Drawn until every met3 trunk keeps the place found from the drawing before."""
    placed = None
    for _ in range(8):
        cell, spans, seen = draw_block(new_layout(), placed)
        x0 = snap(Trunks.right() + 0.5)
        found = place(spans, {net: xs for net, xs in seen.items() if net not in WEST_TRUNKS}, x0, WIDTH - 1.0)
        if found == placed:
            break
        placed = found
    cell, _, _ = draw_block(layout, placed)
    width = cell.dbbox().width()
    if width > WIDTH + 1e-6:
        print(f"pura_det is {width:.2f} um wide, over {WIDTH} um")
    return cell


def draw_block(layout, placed):
    block = Block(layout)
    cell = block.cell
    wells, substrate, well = plan()
    x0 = snap(Trunks.right() + 0.5)

    # trunks for every net that leaves its row
    groups = [{"plate", "det", "SENSE", "summing", "stage_amp", "gate_track", "release_ref", "attack_ref", "VSS"}]
    groups.append(Row("vref", wells["vref"][0] + wells["det"][0]).nets())
    groups.append(Row("vref", wells["vref"][1] + wells["det"][1]).nets())
    jumps = {"VSS", "VDD", "VREF", "det"}
    for band in substrate + well:
        groups += [row.nets() for row in band.rows()]
    groups.append(set(NORTH))
    trunks = Trunks(trunk_nets(groups, jumps), x0, placed)

    # array, string column and their channel
    array_x = snap(max(Trunks.right(), PAD) + 2.2)
    exits, array_top, array_right = draw_array(cell, array_x, ARRAY_Y)
    exits += draw_column(block, snap(array_right + COLUMN_GAP), snap(ARRAY_Y + 0.2), array_top)
    channel = Channel(snap(array_top + EXIT + 0.3))
    channel.add(exits)
    y = channel.plan(trunks)
    channel.draw(cell, trunks)

    # Trunks that reach this channel stand over their exits, so its tracks stay short.
    for net in channel.track:
        if net in trunks.upper:
            xs = sorted(x for other, x, _ in channel.terminals if other == net)
            trunks.anchor[net] = xs[len(xs) // 2]

    # isolated wells, substrate and n-well
    # The n-well ring may lie over the channel's metal. Only its tap strips keep clear of the tracks.
    ring_y = snap(y - TRACK_HALF - 0.3 + 0.32 - RING_OUTSIDE - HOLE_ENCLOSE - HOLE_STRIP)
    y = draw_wells(block, trunks, wells, snap(x0 - RING_OUTSIDE - HOLE_ENCLOSE - HOLE_MARGIN), ring_y)
    y = snap(y + RING_GAP)
    y = draw_bands(block, trunks, substrate, x0, y)
    y = snap(y + TYPE_GAP)
    y = draw_bands(block, trunks, well, x0, y)
    block.strips(trunks)

    # north pads, each over its net's trunk
    top = Channel(snap(y + 0.02))
    pads = [(net, snap(x0 + 0.5 + index * PAD_PITCH)) for index, net in enumerate(NORTH)]
    trunks.anchor.update({net: snap(x + PAD / 2) for net, x in pads})
    top.add([(net, snap(x + PAD / 2), 0.0) for net, x in pads])
    north = snap(top.plan(trunks) + PAD_CLEAR + PAD)
    top.terminals = [(net, snap(x + PAD / 2), snap(north - PAD / 2)) for net, x in pads]
    for net, x in pads:
        pad(cell, net, x, snap(north - PAD))
        via_landing(cell, snap(x + PAD / 2), snap(north - PAD / 2))
    top.draw(cell, trunks)

    # VDD pad in the south-west corner, and the west pads
    pad(cell, "VDD", 0.0, 0.0)
    trunks.reach("VDD", 1.0)
    for index, net in enumerate(WEST):
        y1 = snap(8.0 + index * PAD_PITCH)
        pad(cell, net, 0.0, y1)
        trunks.reach(net, snap(y1 + PAD / 2))

    trunks.draw(cell)
    block.finish()
    seen = dict(trunks.seen)
    seen.update({net: [x] for net, x in trunks.anchor.items()})
    return cell, trunks.spans(), seen


def main():
    args = arguments("pura_det")
    layout = new_layout()
    cell = draw_det(layout)
    save(layout, cell, args.gds, args.png)


if __name__ == "__main__":
    main()
