# ------------------------------------------------------------------------------
# latch.py    StrongARM latch, clock buffer and SR latch layout
# ------------------------------------------------------------------------------

from collections import Counter

import klayout.db as db

from shapes import BAR, CUT, ENDCAP, IMPLANT, LICON, LVTN, MCON, RING, centred, cuts, label, poly_contact, rect, snap

# ------------------------------------------------------------------------------
# Dimensions (um)
# ------------------------------------------------------------------------------

VIA         = 0.15
VIA2        = 0.20
LICON_END   = 0.06      # diffusion beyond a strip's end licons
LI_END      = 0.08      # li1 beyond a licon on two opposite sides
MCON_END    = 0.06      # met1 beyond an mcon at a riser's end
VIA_SIDE    = 0.055     # met1 and met2 around a via
VIA_END     = 0.085     # met2 beyond the via at a track's end
SD          = 0.36      # source or drain strip along the channel
GATE_GAP    = 0.20      # diffusion edge to gate bar
PAD_X       = 0.30      # gate contact centre beyond the diffusion end
NPC         = 0.37
PAD_REACH   = PAD_X + NPC / 2
STUB        = 0.32      # met1 riser, wide enough to hold a via
GAP         = 0.30      # between device footprints
RING_FAR    = 0.45      # diffusion or gate contact to ring
RING_BAR    = 0.30      # gate bar to ring
WELL        = 0.18
TRACK       = 0.46      # met2 pitch, leaves room for a via2 pad on any track
CHANNEL     = 0.40      # ring to the outer tracks
SPACE       = 0.14      # met1 and met2
WIDE        = 0.50      # met3 straps and columns
LANDING     = (0.30, 0.38)      # met2 under a via2, across and along the track

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Names follow the schematic's without the x, and ms, mb and mr12 each hold
# two of its devices. The stick string alternates strip and gate nets from
# left to right ("-" is an uncontacted strip), w is per finger, and pads gives
# the side of each distinct gate net's contact (l, r or b for both). mc2p,
# mo1p and mo2p are folded into two fingers to keep the PMOS rows low, and
# LVS merges the fingers back into the schematic's single devices.
#
#   name     kind    w     l     sticks                          pads
DEVICES = [
    ("mi1n", "n",    0.42, 0.15, "xp_b xp vss",                  "r"),
    ("m3",   "n",    1.00, 0.30, "dp xn xp xn dp",               "l"),
    ("m1",   "nlvt", 2.00, 0.30, "tail inp dp inp tail",         "l"),
    ("mt",   "n",    1.00, 0.15, "vss clk_buf tail clk_buf vss", "b"),

    ("mi1p", "p",    0.42, 0.15, "xp_b xp vdd",                  "r"),
    ("mr3",  "p",    0.42, 0.15, "vdd clk_buf dp",               "l"),
    ("m5",   "p",    1.00, 0.15, "vdd xn xp",                    "l"),
    ("mr12", "p",    0.42, 0.15, "xp clk_buf vdd clk_buf xn",    "b"),

    ("mc1n", "n",    0.42, 0.15, "vss clk clk_b",                "l"),
    ("mc2n", "n",    1.00, 0.15, "vss clk_b clk_buf",            "l"),
    ("mi3n", "n",    0.84, 0.15, "vss xp_b set_n",               "r"),
    ("mi4n", "n",    0.84, 0.15, "vss xn_b reset_n",             "l"),
    ("ms",   "n",    0.84, 0.15, "vss set_n - qb q",             "lr"),
    ("mb",   "n",    0.84, 0.15, "qb q - reset_n vss",           "lr"),
    ("mo1n", "n",    0.84, 0.15, "vss qb out",                   "l"),
    ("mo2n", "n",    0.84, 0.15, "vss q outb",                   "r"),

    ("mc1p", "p",    0.84, 0.15, "vdd clk clk_b",                "l"),
    ("mc2p", "p",    1.00, 0.15, "vdd clk_b clk_buf clk_b vdd",  "l"),
    ("mi3p", "p",    0.84, 0.15, "vdd xp_b set_n",               "r"),
    ("mi4p", "p",    0.84, 0.15, "vdd xn_b reset_n",             "l"),
    ("ms1p", "p",    0.84, 0.15, "vdd set_n q",                  "l"),
    ("ms2p", "p",    0.42, 0.15, "q qb vdd",                     "r"),
    ("mb2p", "p",    0.42, 0.15, "vdd q qb",                     "l"),
    ("mb1p", "p",    0.84, 0.15, "qb reset_n vdd",               "r"),
    ("mo1p", "p",    0.84, 0.15, "vdd qb out qb vdd",            "l"),
    ("mo2p", "p",    0.84, 0.15, "vdd q outb q vdd",             "r"),
]

# The right half of the StrongARM is drawn as the mirror image of its left
# half, so that xp and xn, dp and dn, and inp and inn see the same shapes.
MIRROR_NETS    = {"xp": "xn", "dp": "dn", "inp": "inn", "xp_b": "xn_b"}
MIRROR_DEVICES = {"mi1n": "mi2n", "m3": "m4", "m1": "m2", "mi1p": "mi2p", "mr3": "mr4", "m5": "m6"}

# Each band is an NMOS row and a PMOS row facing a met2 channel. Slices hold
# an NMOS and a PMOS group aligned on the side facing the axis at x = 0, so
# that inverter pairs share their columns, and run from the axis outward.
#
#   NMOS           PMOS
BANDS = {
    "strongarm": {
        "axis":  ("mt",        "mr12"),
        "left":  [("m1",       "m5"),
                  ("m3",       "mr3"),
                  ("mi1n",     "mi1p")],
        "right": "mirror",
    },
    "logic": {
        "axis":  ("mc1n mc2n", "mc1p mc2p"),
        "left":  [("mi3n",     "mi3p"),
                  ("ms",       "ms1p ms2p"),
                  ("mo1n",     "mo1p")],
        "right": [("mi4n",     "mi4p"),
                  ("mb",       "mb2p mb1p"),
                  ("mo2n",     "mo2p")],
    },
}

# met2 tracks of each channel, counted from the NMOS row. xp and xn lie
# between two vss shields, and every xp and xn riser spans both of their
# tracks, so that clk_buf and tail reach the two nodes alike.
TRACKS = {
    "strongarm": ["dp dn", "tail", "vss", "xp", "xn", "vss", "clk_buf"],
    "logic":     ["out outb", "set_n reset_n", "qb", "q", "xp_b xn_b", "clk_b", "clk_buf", "clk"],
}
PAIRS = {"strongarm": ("xp", "xn"), "logic": None}

# nets carried between the channels on met3
COLUMNS = ["clk_buf", "xp_b", "xn_b"]

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------


def mirrored(device):
    name, kind, w, l, sticks, pads = device
    nets = [MIRROR_NETS.get(net, net) for net in reversed(sticks.split())]
    swap = {"l": "r", "r": "l", "b": "b"}
    return MIRROR_DEVICES[name], kind, w, l, " ".join(nets), "".join(swap[side] for side in reversed(pads))


MIRROR_NETS |= {right: left for left, right in MIRROR_NETS.items()}
ALL_DEVICES = {device[0]: device for device in DEVICES}
ALL_DEVICES |= {mirrored(device)[0]: mirrored(device) for device in DEVICES if device[0] in MIRROR_DEVICES}

# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------


def footprint(device):
    """Left reach, diffusion length and right reach of a device."""
    _, _, _, l, sticks, pads = device
    gates = len(sticks.split()) // 2
    left = PAD_REACH if pads[0] in "lb" else 0
    right = PAD_REACH if pads[-1] in "rb" else 0
    return left, (gates + 1) * SD + gates * l, right


def line(cell, layer, across, start, stop, pitch):
    """A column of cuts centred between start and stop, with their centres."""
    found = cuts(cell, layer, across - CUT / 2, start, across + CUT / 2, stop, CUT, pitch)
    return [y for _, y in found]


def mos(cell, x, toward, device, rail):
    """Draws a device whose diffusion meets y = 0 on the channel side.

    toward is +1 when the channel lies above. Returns the met1 risers it needs
    as (net, x, y of the far end) and its gate contacts as (net, x, y)."""
    _, kind, w, l, sticks, pads = device
    nets = sticks.split()
    strips, gates = nets[0::2], nets[1::2]
    supply = "vdd" if kind == "p" else "vss"
    far = -toward * w
    _, length, _ = footprint(device)
    risers, contacts = [], []

    rect(cell, "diff", x, 0, x + length, far)
    if kind == "nlvt":
        rect(cell, "lvtn", x - LVTN, toward * LVTN, x + length + LVTN, far - toward * LVTN)

    # strips
    fingers = []
    for i, net in enumerate(strips):
        x0 = x + i * (SD + l)
        if i < len(gates):
            fingers.append((x0 + SD, x0 + SD + l, gates[i]))
        if net == "-":
            continue
        centre = x0 + SD / 2
        low, high = min(0, far), max(0, far)
        licons = line(cell, "licon", centre, low + LICON_END, high - LICON_END, LICON)
        low = min(low, licons[0] - CUT / 2 - LI_END)
        high = max(high, licons[-1] + CUT / 2 + LI_END)
        rect(cell, "li1", centre - CUT / 2, low, centre + CUT / 2, high)
        if net == supply:
            rect(cell, "li1", centre - CUT / 2, low if toward > 0 else high, centre + CUT / 2, rail)
            continue
        mcons = line(cell, "mcon", centre, low, high, MCON)
        end = mcons[0] - CUT / 2 - MCON_END if toward > 0 else mcons[-1] + CUT / 2 + MCON_END
        risers.append((net, centre, end))

    # gates
    bar_near, bar_far = toward * GATE_GAP, toward * (GATE_GAP + BAR)
    for low, high, _ in fingers:
        rect(cell, "poly", low, far - toward * ENDCAP, high, bar_far)
    for net, side in zip(dict.fromkeys(gates), pads):
        own = [f for f in fingers if f[2] == net]
        low, high = own[0][0], own[-1][1]
        pad_y = toward * (GATE_GAP + BAR / 2)
        for pad_side, pad_x in (("l", x - PAD_X), ("r", x + length + PAD_X)):
            if side in (pad_side, "b"):
                poly_contact(cell, pad_x, pad_y)
                centred(cell, "mcon", pad_x, pad_y, CUT)
                low, high = min(low, pad_x - BAR / 2), max(high, pad_x + BAR / 2)
                risers.append((net, pad_x, pad_y - toward * (CUT / 2 + MCON_END)))
                contacts.append((net, pad_x, pad_y))
        rect(cell, "poly", low, bar_near, high, bar_far)

    return risers, contacts


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------


def place(band):
    """Returns the NMOS and PMOS rows of a band as (device, x of the diffusion)."""
    plan = BANDS[band]
    rows = ([], [])

    def group(names):
        members = [ALL_DEVICES[name] for name in names.split()]
        return members, sum(sum(footprint(d)) for d in members) + GAP * (len(members) - 1)

    def put(row, members, start):
        for device in members:
            before, length, after = footprint(device)
            row.append((device, snap(start + before)))
            start += before + length + after + GAP

    axis = [group(names) for names in plan["axis"]]
    for row, (members, width) in zip(rows, axis):
        put(row, members, snap(-width / 2))
    half = max(width for _, width in axis) / 2

    right = plan["right"]
    if right == "mirror":
        right = [tuple(" ".join(MIRROR_DEVICES[name] for name in names.split()) for names in pair)
                 for pair in plan["left"]]
    for toward, slices in ((-1, plan["left"]), (1, right)):
        edge = half
        for pair in slices:
            groups = [group(names) for names in pair]
            for row, (members, width) in zip(rows, groups):
                put(row, members, -edge - GAP - width if toward < 0 else edge + GAP)
            edge += GAP + max(width for _, width in groups)
    return rows


def extent(spots):
    lows, highs = [], []
    for device, x in spots:
        before, length, after = footprint(device)
        lows.append(x - before)
        highs.append(x + length + after)
    return min(lows), max(highs)


def ring(cell, x1, y1, x2, y2, implant, rail):
    """Tap ring around a box, with a met1 rail on the side at y = rail."""
    half = RING / 2
    left, bottom, right, top = x1 - half, y1 - half, x2 + half, y2 + half
    for layer, grow in (("tap", half), (implant, half + IMPLANT), ("li1", CUT / 2)):
        rect(cell, layer, left - grow, bottom - grow, right + grow, bottom + grow)
        rect(cell, layer, left - grow, top - grow, right + grow, top + grow)
        rect(cell, layer, left - grow, bottom - grow, left + grow, top + grow)
        rect(cell, layer, right - grow, bottom - grow, right + grow, top + grow)

    # licons clear of the corners, where li1 would enclose them on two adjacent sides only
    inset = LICON - CUT / 2
    for y in (bottom, top):
        cuts(cell, "licon", left + inset, y - CUT / 2, right - inset, y + CUT / 2, CUT, LICON)
    for x in (left, right):
        line(cell, "licon", x, bottom + inset, top - inset, LICON)

    cuts(cell, "mcon", left - CUT / 2, rail - CUT / 2, right + CUT / 2, rail + CUT / 2, CUT, MCON)
    rect(cell, "met1", left - half, rail - half, right + half, rail + half)


def draw_row(layout, name, spots, toward, span):
    """Draws a row of devices in its ring. Returns the cell, its risers, its
    gate contacts, the rail's y and the y of the ring's outer edge on the
    channel side."""
    cell = layout.create_cell(name)
    pmos = spots[0][0][1] == "p"
    w_max = max(device[2] for device, _ in spots)
    far = -toward * (w_max + RING_FAR)
    near = toward * (GATE_GAP + BAR + RING_BAR)
    rail = far - toward * RING / 2

    risers, contacts = [], []
    for device, x in spots:
        found = mos(cell, x, toward, device, rail)
        risers += found[0]
        contacts += found[1]

    first = min(x for _, x in spots)
    last = max(x + footprint(device)[1] for device, x in spots)
    rect(cell, "psdm" if pmos else "nsdm", first - IMPLANT, toward * IMPLANT,
         last + IMPLANT, -toward * (w_max + IMPLANT))

    x1, x2 = span[0] - RING_FAR, span[1] + RING_FAR
    ring(cell, x1, min(far, near), x2, max(far, near), "nsdm" if pmos else "psdm", rail)
    if pmos:
        reach = RING + WELL
        rect(cell, "nwell", x1 - reach, min(far, near) - reach, x2 + reach, max(far, near) + reach)
    return cell, risers, contacts, rail, near + toward * RING


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------


def depth(band):
    return 2 * CHANNEL + (len(TRACKS[band]) - 1) * TRACK


class Channel:
    """met2 tracks between an NMOS row edge and a PMOS row edge.

    Levels count from the NMOS edge, and sign is the direction from the
    NMOS row into the channel."""

    def __init__(self, band, n_edge, sign):
        self.band, self.n_edge, self.sign = band, n_edge, sign
        self.levels = {}
        for level, nets in enumerate(TRACKS[band]):
            for net in nets.split():
                self.levels.setdefault(net, level)
        self.p_edge = n_edge + sign * depth(band)

    def y(self, net):
        return self.n_edge + self.sign * (CHANNEL + self.levels[net] * TRACK)

    def reach(self, net, row):
        """Level that a riser of net from row runs to, both tracks of the pair
        for its nets."""
        pair = PAIRS[self.band]
        if pair and net in pair:
            levels = [self.levels[name] for name in pair]
            return max(levels) if row == "n" else min(levels)
        return self.levels[net]

    def plan(self, risers, ends):
        """Spans of the tracked nets from their risers and the other points
        (ends) that they must reach, after checking TRACKS against them."""
        points = [(net, x) for row in "np" for net, x, _ in risers[row]] + ends
        count = Counter(net for net, _ in points)
        reach = VIA / 2 + VIA_END
        spans = {}
        for net, x in points:
            if count[net] > 1:
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x - reach), max(high, x + reach))

        straight = self.straight(risers, ends)
        wanted = set(spans) - set(straight)
        listed = set(self.levels) - {"vss"}
        if wanted != listed:
            raise RuntimeError(f"latch: TRACKS of {self.band} must list exactly {sorted(wanted)}")
        for level, nets in enumerate(TRACKS[self.band]):
            ordered = sorted((net for net in nets.split() if net != "vss"), key=lambda net: spans[net][0])
            for left, right in zip(ordered, ordered[1:]):
                if spans[left][1] + SPACE > spans[right][0]:
                    raise RuntimeError(f"latch: {left} and {right} overlap on track {level}")

        # a PMOS riser ends beyond an NMOS riser of another net in its column
        routed = wanted | set(straight)
        for upper, x_upper, _ in risers["p"]:
            for lower, x_lower, _ in risers["n"]:
                if abs(x_upper - x_lower) >= STUB + SPACE or upper == lower:
                    continue
                if upper not in routed or lower not in routed:
                    continue
                if upper in straight or lower in straight:
                    raise RuntimeError(f"latch: {upper} and {lower} share the column at x = {x_upper:.3f}")
                if self.reach(upper, "p") <= self.reach(lower, "n"):
                    raise RuntimeError(f"latch: {upper} must lie beyond {lower} at x = {x_upper:.3f}")
        self.spans = {net: spans[net] for net in wanted}
        self.straight_nets = straight
        return self.spans

    @staticmethod
    def straight(risers, ends):
        """Nets with one NMOS and one PMOS riser in one column and nothing
        else, which join on met1 across the channel."""
        found = []
        others = {net for net, _ in ends}
        for net, x, _ in risers["n"]:
            mates = [other for name, other, _ in risers["p"] if name == net]
            alone = [name for name, _, _ in risers["n"]].count(net) == 1
            if alone and len(mates) == 1 and abs(mates[0] - x) < 1e-6 and net not in others:
                found.append(net)
        return found

    def draw(self, cell, risers, shield):
        """Draws the tracks, the shields from x = -shield to shield, and the
        risers."""
        enclosure = VIA / 2 + VIA_SIDE
        for net, (low, high) in self.spans.items():
            y = self.y(net)
            rect(cell, "met2", low, y - enclosure, high, y + enclosure)
        for level, nets in enumerate(TRACKS[self.band]):
            if nets == "vss":
                y = self.n_edge + self.sign * (CHANNEL + level * TRACK)
                reach = shield + VIA / 2 + VIA_END
                rect(cell, "met2", -reach, y - enclosure, reach, y + enclosure)
                for x in (-shield, shield):
                    centred(cell, "via", x, y, VIA)

        for row, toward in (("n", self.sign), ("p", -self.sign)):
            for net, x, end in risers[row]:
                if net in self.straight_nets:
                    if row == "n":
                        rect(cell, "met1", x - STUB / 2, end, x + STUB / 2,
                             next(e for name, _, e in risers["p"] if name == net))
                    continue
                if net not in self.spans:
                    continue
                y = self.y(net)
                stop = self.n_edge + self.sign * (CHANNEL + self.reach(net, row) * TRACK) + toward * enclosure
                rect(cell, "met1", x - STUB / 2, end, x + STUB / 2, stop)

                # a PMOS riser close to an NMOS riser of its own net joins it on met1
                twin = [other for name, other, _ in risers["n"] if name == net and abs(other - x) < STUB + SPACE]
                if row == "p" and twin:
                    low, high = sorted((x, twin[0]))
                    rect(cell, "met1", low - STUB / 2, y - enclosure, high + STUB / 2, y + enclosure)
                else:
                    centred(cell, "via", x, y, VIA)


def landing(cell, x, y, low="met2"):
    """via2 from a met2 track, or from met1 through a via, up to met3."""
    if low == "met1":
        centred(cell, "via", x, y, VIA)
        centred(cell, "met1", x, y, STUB, LANDING[1])
    centred(cell, "met2", x, y, *LANDING)
    centred(cell, "via2", x, y, VIA2)
    centred(cell, "met3", x, y, WIDE)


def rail_stack(cell, x, y):
    """met1 rail up to met3."""
    centred(cell, "via", x, y, VIA)
    centred(cell, "met2", x, y, LANDING[1])
    centred(cell, "via2", x, y, VIA2)
    centred(cell, "met3", x, y, WIDE)


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------


def draw(layout):
    top = layout.create_cell("latch")
    rows = {band: place(band) for band in BANDS}
    spots = [spot for band in rows.values() for row in band for spot in row]
    span = extent(spots)
    span = (min(span[0], -span[1]), max(span[1], -span[0]))

    # logic band at the bottom: NMOS row, channel, PMOS row
    n_cell, n_risers, _, n_rail, n_edge = draw_row(layout, "latch_logic_nmos", rows["logic"][0], 1, span)
    p_cell, p_risers, _, p_rail, p_edge = draw_row(layout, "latch_logic_pmos", rows["logic"][1], -1, span)
    logic = Channel("logic", n_edge, 1)
    p_shift = snap(logic.p_edge - p_edge)
    top.insert(db.DCellInstArray(n_cell.cell_index(), db.DTrans(0, 0)))
    top.insert(db.DCellInstArray(p_cell.cell_index(), db.DTrans(0, p_shift)))
    logic_risers = {"n": n_risers, "p": [(net, x, end + p_shift) for net, x, end in p_risers]}
    vdd_rail = p_rail + p_shift

    # StrongARM band above, its PMOS ring sharing the vdd rail side
    sa_p_cell, sa_p_risers, _, sa_p_rail, sa_p_edge = draw_row(
        layout, "latch_strongarm_pmos", rows["strongarm"][1], 1, span)
    sa_shift = snap(vdd_rail - sa_p_rail)
    sa_n_cell, sa_n_risers, sa_contacts, sa_n_rail, sa_n_edge = draw_row(
        layout, "latch_strongarm_nmos", rows["strongarm"][0], -1, span)
    strongarm = Channel("strongarm", snap(sa_p_edge + sa_shift + depth("strongarm")), -1)
    n_shift = snap(strongarm.n_edge - sa_n_edge)
    top.insert(db.DCellInstArray(sa_p_cell.cell_index(), db.DTrans(0, sa_shift)))
    top.insert(db.DCellInstArray(sa_n_cell.cell_index(), db.DTrans(0, n_shift)))
    sa_risers = {"n": [(net, x, end + n_shift) for net, x, end in sa_n_risers],
                 "p": [(net, x, end + sa_shift) for net, x, end in sa_p_risers]}
    top_rail = sa_n_rail + n_shift

    # met3 columns between the channels: clk_buf on the axis, xp_b and xn_b
    # from the straight columns of the buffer inverters
    columns = {"clk_buf": 0.0}
    for net in ("xp_b", "xn_b"):
        columns[net] = next(x for name, x, _ in sa_risers["n"] if name == net)
    sa_ends = [("clk_buf", columns["clk_buf"])]
    logic_ends = [(net, x) for net, x in columns.items()]

    # clk crosses the slice, out and outb leave at the bottom
    edge = span[1] + RING_FAR + RING + WELL
    inside = edge - VIA / 2 - VIA_END
    logic_ends += [("clk", -inside), ("clk", inside)]
    exits = {net: next(x for name, x, _ in logic_risers["n"] if name == net) for net in ("out", "outb")}
    logic_ends += list(exits.items())

    strongarm.plan(sa_risers, sa_ends)
    logic.plan(logic_risers, logic_ends)
    ring_side = span[1] + RING_FAR + RING / 2
    strongarm.draw(top, sa_risers, ring_side)
    logic.draw(top, logic_risers, ring_side)

    # columns
    for net, x in columns.items():
        low = "met1" if net in strongarm.straight_nets else "met2"
        y_top = strongarm.y("clk_buf")
        landing(top, x, y_top, low)
        landing(top, x, logic.y(net))
        rect(top, "met3", x - WIDE / 2, logic.y(net), x + WIDE / 2, y_top)
    enclosure = VIA / 2 + VIA_SIDE

    # vss shields reach the StrongARM ring sides on met1
    lowest = min(strongarm.n_edge + strongarm.sign * (CHANNEL + level * TRACK)
                 for level, nets in enumerate(TRACKS["strongarm"]) if nets == "vss")
    for x in (-ring_side, ring_side):
        rect(top, "met1", x - RING / 2, lowest - enclosure, x + RING / 2, top_rail)
        line(top, "mcon", x, strongarm.n_edge + RING, top_rail - RING, MCON)

    # both vss rails joined on met3 at the sides
    for x in (-ring_side, ring_side):
        for y in (n_rail, top_rail):
            rail_stack(top, x, y)
        rect(top, "met3", x - WIDE / 2, n_rail, x + WIDE / 2, top_rail)

    # inputs up to the top edge, outputs down to the bottom edge
    top_edge = top_rail + RING / 2
    bottom_edge = n_rail - RING / 2
    for net in ("inp", "inn"):
        _, x, y = next(contact for contact in sa_contacts if contact[0] == net)
        y += n_shift
        centred(top, "via", x, y, VIA)
        centred(top, "met1", x, y, STUB, VIA + 2 * VIA_END)
        rect(top, "met2", x - 0.13, y - VIA / 2 - VIA_END, x + 0.13, top_edge)
        label(top, "text2", net, x, top_edge - 0.13)
    for net, x in exits.items():
        rect(top, "met2", x - 0.13, bottom_edge, x + 0.13, logic.y(net))
        label(top, "text2", net, x, bottom_edge + 0.13)

    # ports
    label(top, "text1", "vss", 0, top_rail)
    label(top, "text1", "vss", 0, n_rail)
    label(top, "text1", "vdd", 0, vdd_rail)
    label(top, "text2", "clk", -edge + 0.13, logic.y("clk"))
    label(top, "text2", "clk", edge - 0.13, logic.y("clk"))
    return top
