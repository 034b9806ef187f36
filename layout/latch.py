# ------------------------------------------------------------------------------
# latch.py    StrongARM latch, clock buffer and SR latch layout
# ------------------------------------------------------------------------------

from collections import Counter

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and dimensions (um)
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20),  "diff":  (65, 20),  "tap":   (65, 44),  "poly":  (66, 20),
    "licon": (66, 44),  "li1":   (67, 20),  "mcon":  (67, 44),  "met1":  (68, 20),
    "via":   (68, 44),  "met2":  (69, 20),  "nsdm":  (93, 44),  "psdm":  (94, 20),
    "npc":   (95, 20),  "lvtn":  (125, 44), "label": (68, 5),
}

GRID        = 0.005
CUT         = 0.17      # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH  = 0.36
VIA         = 0.15
LICON_END   = 0.06      # diffusion beyond a strip's end licons
LI_END      = 0.08      # li1 beyond a licon on two opposite sides
MCON_END    = 0.06      # met1 beyond an mcon at a riser's end
VIA_SIDE    = 0.055     # met1 and met2 around a via
VIA_END     = 0.085     # met2 beyond the via at a track's end
SD          = 0.36      # source or drain strip along the channel
ENDCAP      = 0.13
BAR_GAP     = 0.20      # diffusion edge to gate bar
BAR         = 0.33      # gate bar, also the poly and li1 pad of a gate contact
PAD_X       = 0.30      # gate contact centre beyond the diffusion end
NPC         = 0.37
PAD_REACH   = PAD_X + NPC / 2
STUB        = 0.32      # met1 riser, wide enough to hold a via
GAP         = 0.30      # between device footprints
RING        = 0.41      # tap ring
RING_FAR    = 0.45      # diffusion or gate contact to ring
RING_BAR    = 0.30      # gate bar to ring
WELL        = 0.18
IMPLANT     = 0.125
LVTN        = 0.18
TRACK       = 0.40      # met2 pitch in the channel
CHANNEL     = 0.40      # ring to the outer tracks
OVERHANG    = 0.10      # riser of an untracked net beyond the ring
SPACE       = 0.14      # met1 and met2

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Names follow the schematic's without the x, and ms, mb and mr12 each hold
# two of its devices. The stick string alternates strip and gate nets from
# left to right ("-" is an uncontacted strip), w is per finger, and pads gives
# the side of each distinct gate net's contact (l, r or b for both). mc2p,
# mo1p and mo2p are folded into two fingers to keep the PMOS row low, and LVS
# merges the fingers back into the schematic's single devices.
#
#   name     kind    w     l     sticks                          pads
DEVICES = [
    ("mc1n", "n",    0.42, 0.15, "vss clk clk_b",                "l"),
    ("mc2n", "n",    1.00, 0.15, "vss clk_b clk_buf",            "l"),
    ("mi3n", "n",    0.84, 0.15, "vss xp_b set_n",               "r"),
    ("mi1n", "n",    0.42, 0.15, "xp_b xp vss",                  "r"),
    ("m3",   "n",    1.00, 0.30, "dp xn xp xn dp",               "l"),
    ("m1",   "nlvt", 2.00, 0.30, "tail inp dp inp tail",         "l"),
    ("mt",   "n",    1.00, 0.15, "vss clk_buf tail clk_buf vss", "b"),
    ("m2",   "nlvt", 2.00, 0.30, "tail inn dn inn tail",         "r"),
    ("m4",   "n",    1.00, 0.30, "dn xp xn xp dn",               "r"),
    ("mi2n", "n",    0.42, 0.15, "vss xn xn_b",                  "l"),
    ("mi4n", "n",    0.84, 0.15, "vss xn_b reset_n",             "l"),
    ("ms",   "n",    0.84, 0.15, "vss set_n - qb q",             "lr"),
    ("mb",   "n",    0.84, 0.15, "qb q - reset_n vss",           "lr"),
    ("mo1n", "n",    0.84, 0.15, "vss qb out",                   "l"),
    ("mo2n", "n",    0.84, 0.15, "vss q outb",                   "l"),

    ("mc1p", "p",    0.84, 0.15, "vdd clk clk_b",                "l"),
    ("mc2p", "p",    1.00, 0.15, "vdd clk_b clk_buf clk_b vdd",  "l"),
    ("mi3p", "p",    0.84, 0.15, "vdd xp_b set_n",               "r"),
    ("mi1p", "p",    0.42, 0.15, "xp_b xp vdd",                  "r"),
    ("mr3",  "p",    0.42, 0.15, "vdd clk_buf dp",               "l"),
    ("m5",   "p",    1.00, 0.15, "vdd xn xp",                    "l"),
    ("mr12", "p",    0.42, 0.15, "xp clk_buf vdd clk_buf xn",    "b"),
    ("m6",   "p",    1.00, 0.15, "xn xp vdd",                    "r"),
    ("mr4",  "p",    0.42, 0.15, "dn clk_buf vdd",               "r"),
    ("mi2p", "p",    0.42, 0.15, "vdd xn xn_b",                  "l"),
    ("mi4p", "p",    0.84, 0.15, "vdd xn_b reset_n",             "l"),
    ("ms1p", "p",    0.84, 0.15, "vdd set_n q",                  "l"),
    ("ms2p", "p",    0.42, 0.15, "q qb vdd",                     "r"),
    ("mb2p", "p",    0.42, 0.15, "vdd q qb",                     "l"),
    ("mb1p", "p",    0.84, 0.15, "qb reset_n vdd",               "r"),
    ("mo1p", "p",    0.84, 0.15, "vdd qb out qb vdd",            "l"),
    ("mo2p", "p",    0.84, 0.15, "vdd q outb q vdd",             "l"),
]

# Slices hold an NMOS and a PMOS group, aligned on the side facing the
# StrongARM's axis at x = 0, so that inverter pairs share their columns.
#
#   NMOS     PMOS
FLOORPLAN = {
    "left": [
        ("mc1n", "mc1p"),
        ("mc2n", "mc2p"),
        ("mi3n", "mi3p"),
        ("mi1n", "mi1p"),
        ("m3",   "mr3"),
        ("m1",   "m5"),
    ],
    "axis": ("mt", "mr12"),
    "right": [
        ("m2",   "m6"),
        ("m4",   "mr4"),
        ("mi2n", "mi2p"),
        ("mi4n", "mi4p"),
        ("ms",   "ms1p ms2p"),
        ("mb",   "mb2p mb1p"),
        ("mo1n", "mo1p"),
        ("mo2n", "mo2p"),
    ],
}

# met2 tracks in the channel, from the NMOS side up. set_n, quiet while the
# StrongARM decides, lies between xp and xn, and neither qb nor q reaches over
# the StrongARM, so xp and xn see no neighbour on their outer sides there.
# clk_buf must lie above both, which leaves it closer to xn.
TRACKS = [
    "clk clk_b xp_b dp dn xn_b reset_n out outb",
    "tail",
    "qb",
    "xp",
    "set_n",
    "xn",
    "q",
    "clk_buf",
]

PORTS = ["vdd", "vss", "inp", "inn", "clk", "out", "outb"]

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts(cell, layer, across, start, stop, pitch, along_x=False):
    """Centres a line of cuts between start and stop and returns their centres."""
    count = int((stop - start - CUT) / pitch + 1e-6) + 1
    first = snap((start + stop) / 2 - (count - 1) * pitch / 2)
    centres = [first + i * pitch for i in range(count)]
    for centre in centres:
        if along_x:
            square(cell, layer, centre, across, CUT)
        else:
            square(cell, layer, across, centre, CUT)
    return centres


def label(cell, text, x, y):
    cell.shapes(cell.layout().layer(*LAYERS["label"])).insert(db.DText(text, snap(x), snap(y)))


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


def gate_contact(cell, x, y):
    square(cell, "poly", x, y, BAR)
    square(cell, "npc", x, y, NPC)
    square(cell, "licon", x, y, CUT)
    square(cell, "li1", x, y, BAR)
    square(cell, "mcon", x, y, CUT)


def mos(cell, x, toward, device, rail):
    """Draws a device whose diffusion meets y = 0 on the channel side.

    toward is +1 when the channel lies above. Returns the met1 risers it needs
    as (net, x, y of the far end)."""
    _, kind, w, l, sticks, pads = device
    nets = sticks.split()
    strips, gates = nets[0::2], nets[1::2]
    supply = "vdd" if kind == "p" else "vss"
    far = -toward * w
    _, length, _ = footprint(device)
    risers = []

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
        licons = cuts(cell, "licon", centre, low + LICON_END, high - LICON_END, LICON_PITCH)
        low = min(low, licons[0] - CUT / 2 - LI_END)
        high = max(high, licons[-1] + CUT / 2 + LI_END)
        rect(cell, "li1", centre - CUT / 2, low, centre + CUT / 2, high)
        if net == supply:
            rect(cell, "li1", centre - CUT / 2, low if toward > 0 else high, centre + CUT / 2, rail)
            continue
        mcons = cuts(cell, "mcon", centre, low, high, MCON_PITCH)
        end = mcons[0] - CUT / 2 - MCON_END if toward > 0 else mcons[-1] + CUT / 2 + MCON_END
        risers.append((net, centre, end))

    # gates
    bar_near, bar_far = toward * BAR_GAP, toward * (BAR_GAP + BAR)
    for low, high, _ in fingers:
        rect(cell, "poly", low, far - toward * ENDCAP, high, bar_far)
    for net, side in zip(dict.fromkeys(gates), pads):
        own = [f for f in fingers if f[2] == net]
        low, high = own[0][0], own[-1][1]
        pad_y = toward * (BAR_GAP + BAR / 2)
        for pad_side, pad_x in (("l", x - PAD_X), ("r", x + length + PAD_X)):
            if side in (pad_side, "b"):
                gate_contact(cell, pad_x, pad_y)
                low, high = min(low, pad_x - BAR / 2), max(high, pad_x + BAR / 2)
                risers.append((net, pad_x, pad_y - toward * (CUT / 2 + MCON_END)))
        rect(cell, "poly", low, bar_near, high, bar_far)

    return risers


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------


def place():
    """Returns the NMOS and PMOS rows as (device, x of the diffusion)."""
    devices = {device[0]: device for device in DEVICES}
    rows = ([], [])

    def group(names):
        members = [devices[name] for name in names.split()]
        return members, sum(sum(footprint(d)) for d in members) + GAP * (len(members) - 1)

    def put(row, members, start):
        for device in members:
            before, length, after = footprint(device)
            row.append((device, start + before))
            start += before + length + after + GAP

    axis = [group(names) for names in FLOORPLAN["axis"]]
    for row, (members, width) in zip(rows, axis):
        put(row, members, snap(-width / 2))
    half = max(width for _, width in axis) / 2

    for side, toward in (("left", -1), ("right", 1)):
        slices = FLOORPLAN[side][::-1] if toward < 0 else FLOORPLAN[side]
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
    inset = LICON_PITCH - CUT / 2
    for y in (bottom, top):
        cuts(cell, "licon", y, left + inset, right - inset, LICON_PITCH, along_x=True)
    for x in (left, right):
        cuts(cell, "licon", x, bottom + inset, top - inset, LICON_PITCH)

    cuts(cell, "mcon", rail, left - CUT / 2, right + CUT / 2, MCON_PITCH, along_x=True)
    rect(cell, "met1", left - half, rail - half, right + half, rail + half)


def draw_row(layout, name, spots, toward, span):
    """Draws a row of devices in its ring. Returns the cell, its risers, the
    rail's y and the y of the ring's outer edge on the channel side."""
    cell = layout.create_cell(name)
    pmos = toward < 0
    w_max = max(device[2] for device, _ in spots)
    far = -toward * (w_max + RING_FAR)
    near = toward * (BAR_GAP + BAR + RING_BAR)
    rail = far - toward * RING / 2

    risers = []
    for device, x in spots:
        risers += mos(cell, x, toward, device, rail)

    first = min(x for _, x in spots)
    last = max(x + footprint(device)[1] for device, x in spots)
    rect(cell, "psdm" if pmos else "nsdm", first - IMPLANT, toward * IMPLANT,
         last + IMPLANT, -toward * (w_max + IMPLANT))

    x1, x2 = span[0] - RING_FAR, span[1] + RING_FAR
    ring(cell, x1, min(far, near), x2, max(far, near), "nsdm" if pmos else "psdm", rail)
    if pmos:
        reach = RING + WELL
        rect(cell, "nwell", x1 - reach, near - reach, x2 + reach, far + reach)
    return cell, risers, rail, near + toward * RING


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------


def plan_channel(risers):
    """Returns the track of every net with two or more risers as
    {net: (level, span)}, after checking TRACKS against the risers."""
    everything = risers["n"] + risers["p"]
    count = Counter(net for net, _, _ in everything)
    reach = VIA / 2 + VIA_END
    spans = {}
    for net, x, _ in everything:
        if count[net] > 1:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x - reach), max(high, x + reach))

    levels = {net: k for k, nets in enumerate(TRACKS) for net in nets.split()}
    if set(levels) != set(spans):
        raise RuntimeError(f"latch: TRACKS must list exactly {sorted(spans)}")
    for k, nets in enumerate(TRACKS):
        ordered = sorted(nets.split(), key=lambda net: spans[net][0])
        for left, right in zip(ordered, ordered[1:]):
            if spans[left][1] + SPACE > spans[right][0]:
                raise RuntimeError(f"latch: {left} and {right} overlap on track {k}")

    # a PMOS riser ends above an NMOS riser of another net in its column
    for upper, x_upper, _ in risers["p"]:
        for lower, x_lower, _ in risers["n"]:
            apart = abs(x_upper - x_lower)
            if apart >= STUB + SPACE or upper not in spans or lower not in spans:
                continue
            if upper != lower and levels[upper] <= levels[lower]:
                raise RuntimeError(f"latch: {upper} must lie above {lower} at x = {x_upper:.3f}")
    return {net: (levels[net], spans[net]) for net in spans}


def route(cell, risers, tracks, edges):
    """Draws the tracks, counted up from the NMOS ring's edge, and the risers."""
    enclosure = VIA / 2 + VIA_SIDE
    for net, (level, (low, high)) in tracks.items():
        y = edges["n"] + CHANNEL + level * TRACK
        rect(cell, "met2", low, y - enclosure, high, y + enclosure)

    for row, toward in (("n", 1), ("p", -1)):
        for net, x, end in risers[row]:
            if net not in tracks:
                rect(cell, "met1", x - STUB / 2, end, x + STUB / 2, edges[row] + toward * OVERHANG)
                continue
            y = edges["n"] + CHANNEL + tracks[net][0] * TRACK
            rect(cell, "met1", x - STUB / 2, end, x + STUB / 2, y + toward * enclosure)

            # a PMOS riser close to an NMOS riser of its own net joins it on met1
            twin = [other for name, other, _ in risers["n"] if name == net and abs(other - x) < STUB + SPACE]
            if row == "p" and twin:
                low, high = sorted((x, twin[0]))
                rect(cell, "met1", low - STUB / 2, y - enclosure, high + STUB / 2, y + enclosure)
            else:
                square(cell, "via", x, y, VIA)


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------


def draw(layout):
    top = layout.create_cell("latch")
    n_spots, p_spots = place()
    n_low, n_high = extent(n_spots)
    p_low, p_high = extent(p_spots)
    span = (min(n_low, p_low), max(n_high, p_high))

    n_cell, n_risers, n_rail, n_edge = draw_row(layout, "latch_nmos", n_spots, 1, span)
    p_cell, p_risers, p_rail, p_edge = draw_row(layout, "latch_pmos", p_spots, -1, span)
    risers = {"n": n_risers, "p": p_risers}
    tracks = plan_channel(risers)
    edges = {"n": n_edge, "p": n_edge + 2 * CHANNEL + (len(TRACKS) - 1) * TRACK}
    shift = snap(edges["p"] - p_edge)
    risers["p"] = [(net, x, end + shift) for net, x, end in p_risers]

    top.insert(db.DCellInstArray(n_cell.cell_index(), db.DTrans(0, 0)))
    top.insert(db.DCellInstArray(p_cell.cell_index(), db.DTrans(0, shift)))
    route(top, risers, tracks, edges)

    # ports
    label(top, "vss", 0, n_rail)
    label(top, "vdd", 0, p_rail + shift)
    for name in PORTS[2:]:
        row, x = next((row, x) for row in "np" for net, x, _ in risers[row] if net == name)
        label(top, name, x, edges[row])
