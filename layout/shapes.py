# ------------------------------------------------------------------------------
# shapes.py    layer table and drawing primitives of every block
# ------------------------------------------------------------------------------

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and dimensions (um)
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20),  "diff":  (65, 20),  "tap":   (65, 44),  "poly":    (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li1":   (67, 20),  "mcon":    (67, 44),
    "met1":  (68, 20),  "via":   (68, 44),  "met2":  (69, 20),  "via2":    (69, 44),
    "met3":  (70, 20),  "via3":  (70, 44),  "met4":  (71, 20),  "rpm":     (86, 20),
    "capm":  (89, 44),  "nsdm":  (93, 44),  "psdm":  (94, 20),  "npc":     (95, 20),
    "lvtn":  (125, 44), "text0": (67, 5),   "text1": (68, 5),   "text2":   (69, 5),
    "text3": (70, 5),   "text4": (71, 5),   "via4":  (71, 44),  "met5":    (72, 20),
    "text5": (72, 5),
}

GRID       = 0.005
SD         = 0.36      # source or drain strip along the channel
CUT        = 0.17      # licon and mcon
LICON      = 0.34      # licon pitch
MCON       = 0.36      # mcon pitch
STRAP      = 0.26      # met1 strip and met2 track
ENDCAP     = 0.13
BAR        = 0.33      # gate bar, also the poly pad of a gate contact
BAR_GAP    = 0.36      # diffusion to gate bar
IMPLANT    = 0.125
WELL       = 0.18      # n-well beyond the n+ tap
LVTN       = 0.18
RING       = 0.41
RING_GAP   = 0.60      # device to guard ring
RING_SPACE = 0.65      # between two guard rings, clears psdm spacing
HEAD       = 2.16      # res_high_po head
RES_W      = 0.35
RES_PITCH  = 0.70
RPM_GAP    = 0.20      # rpm, psdm and npc beyond the resistor poly
RES_RING   = 0.60      # rpm box to guard ring

# stacked contact levels, cut and pad sizes
LEVELS = ("li1", "met1", "met2", "met3", "met4")
CUTS   = {"li1": ("mcon", 0.17), "met1": ("via", 0.15), "met2": ("via2", 0.20), "met3": ("via3", 0.20)}
PADS   = {"li1": 0.33, "met1": 0.32, "met2": 0.38, "met3": 0.50, "met4": 0.50}

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)


def centred(cell, layer, x, y, width, height=None):
    height = width if height is None else height
    x, y = snap(x), snap(y)
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def cuts(cell, layer, x1, y1, x2, y2, size, pitch):
    """Centres an array of cuts in a box and returns their centres."""
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = snap((x1 + x2) / 2 - (nx - 1) * pitch / 2)
    y0 = snap((y1 + y2) / 2 - (ny - 1) * pitch / 2)
    centres = [(x0 + i * pitch, y0 + j * pitch) for i in range(nx) for j in range(ny)]
    for x, y in centres:
        centred(cell, layer, x, y, size)
    return centres


def stack(cell, x, y, low, high):
    first, last = LEVELS.index(low), LEVELS.index(high)
    for level in LEVELS[first:last + 1]:
        centred(cell, level, x, y, PADS[level])
    for level in LEVELS[first:last]:
        cut, size = CUTS[level]
        centred(cell, cut, x, y, size)


def hwire(cell, layer, y, x1, x2, width=STRAP):
    y = snap(y)
    rect(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width=STRAP):
    x = snap(x)
    rect(cell, layer, x - width / 2, y1, x + width / 2, y2)


def track(cell, y, xs, ends=()):
    """met2 track through xs and ends, with a via down to met1 at each x in xs."""
    hwire(cell, "met2", y, min(list(xs) + list(ends)) - 0.16, max(list(xs) + list(ends)) + 0.16)
    for x in xs:
        centred(cell, "via", x, y, 0.15)


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(db.DText(text, snap(x), snap(y)))


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------


def poly_contact(cell, x, y):
    centred(cell, "poly", x, y, BAR)
    centred(cell, "npc", x, y, 0.37)
    centred(cell, "licon", x, y, CUT)
    centred(cell, "li1", x, y, BAR)


def mos(cell, x, y, w, l, nets, lvt=False, metal=True, contacts=None, sd=SD, pmos=False):
    """Fingers along x from the diffusion corner (x, y), one strip per net.

    contacts=0 leaves the strips bare. A PMOS gets psdm, and its n-well and
    n+ tap are the caller's. Returns the strip centres, the gate centres and
    the li1 span of a contacted strip."""
    width = len(nets) * sd + (len(nets) - 1) * l
    rect(cell, "diff", x, y, x + width, y + w)
    rect(cell, "psdm" if pmos else "nsdm", x - IMPLANT, y - IMPLANT, x + width + IMPLANT, y + w + IMPLANT)
    if lvt:
        rect(cell, "lvtn", x - LVTN, y - LVTN, x + width + LVTN, y + w + LVTN)

    strips = [x + sd / 2 + i * (sd + l) for i in range(len(nets))]
    gates = [x + sd + l / 2 + i * (sd + l) for i in range(len(nets) - 1)]
    for gate in gates:
        rect(cell, "poly", gate - l / 2, y - ENDCAP, gate + l / 2, y + w + ENDCAP)

    # strip contacts, licon margin at least 0.17
    count = int((w - 0.51) / LICON + 1e-6) + 1 if contacts is None else contacts
    margin = (w - (count - 1) * LICON - CUT) / 2
    for strip in strips if count else ():
        cuts(cell, "licon", strip - CUT / 2, y + margin, strip + CUT / 2, y + w - margin, CUT, LICON)
        rect(cell, "li1", strip - CUT / 2, y + margin - 0.08, strip + CUT / 2, y + w - margin + 0.08)
        if metal:
            strip_metal(cell, strip, y + margin - 0.08, y + w - margin + 0.08)
    return strips, gates, (y + margin - 0.08, y + w - margin + 0.08) if count else None


def landing(cell, x, y):
    """Drain contact: one licon under an mcon and a via, li1 and met1 kept small."""
    centred(cell, "licon", x, y, CUT)
    centred(cell, "li1", x, y, CUT, 0.33)
    centred(cell, "mcon", x, y, CUT)
    centred(cell, "met1", x, y, STRAP, 0.32)


def strip_metal(cell, x, y1, y2):
    """mcons between y1 and y2 on a strip's li1, under a met1 strip as long."""
    cuts(cell, "mcon", x - CUT / 2, y1 + 0.06, x + CUT / 2, y2 - 0.06, CUT, MCON)
    vwire(cell, "met1", x, y1, y2)


def guard_ring(cell, x1, y1, x2, y2, well=False):
    """p+ tap ring around the box (x1, y1, x2, y2), met1 on its two sides.
    With well, an n+ tap ring in an n-well that reaches past it."""
    implant = "nsdm" if well else "psdm"
    for inner, outer, layer in ((0, RING, "tap"), (-IMPLANT, RING + IMPLANT, implant)):
        rect(cell, layer, x1 - outer, y1 - outer, x2 + outer, y1 - inner)
        rect(cell, layer, x1 - outer, y2 + inner, x2 + outer, y2 + outer)
        rect(cell, layer, x1 - outer, y1 - outer, x1 - inner, y2 + outer)
        rect(cell, layer, x2 + inner, y1 - outer, x2 + outer, y2 + outer)
    if well:
        reach = RING + WELL
        rect(cell, "nwell", x1 - reach, y1 - reach, x2 + reach, y2 + reach)

    mid = RING / 2
    for y in (y1 - mid, y2 + mid):
        cuts(cell, "licon", x1 + 0.05, y - CUT / 2, x2 - 0.05, y + CUT / 2, CUT, LICON)
        hwire(cell, "li1", y, x1 - mid - CUT / 2, x2 + mid + CUT / 2, CUT)
    for x in (x1 - mid, x2 + mid):
        cuts(cell, "licon", x - CUT / 2, y1, x + CUT / 2, y2, CUT, LICON)
        vwire(cell, "li1", x, y1 - mid - CUT / 2, y2 + mid + CUT / 2, CUT)
        cuts(cell, "mcon", x - CUT / 2, y1 - mid - CUT / 2, x + CUT / 2, y2 + mid + CUT / 2, CUT, MCON)
        vwire(cell, "met1", x, y1 - RING, y2 + RING, RING)


def resistor(cell, x, y, length):
    """res_high_po segment, body from y to y + length."""
    vwire(cell, "poly", x, y - HEAD, y + length + HEAD, RES_W)
    vwire(cell, "polyres", x, y, y + length, RES_W)
    for low, high in ((y - HEAD, y), (y + length, y + length + HEAD)):
        vwire(cell, "licon", x, low + 0.08, high - 0.08, 0.19)
        vwire(cell, "li1", x, low, high, 0.19)


def bank(cell, count, y, length):
    """Row of segments with a dummy at each end; returns x of each position.

    Positions run from -1 (left dummy) to count (right dummy)."""
    return res_row(cell, [length] * count, y)


def heads(y, length, end):
    """Inner and outer contact heights of a bank's top or bottom heads."""
    if end == "top":
        return y + length + 0.3, y + length + 1.8
    return y - 0.3, y - 1.8


def res_link(cell, xs, a, b, y, length, end, level):
    """Joins two heads: on met1 near the body, or on met2 at the far end."""
    inner, outer = heads(y, length, end)
    at = inner if level == "met1" else outer
    for position in (a, b):
        stack(cell, xs[position], at, "li1", level)
    hwire(cell, level, at, xs[a], xs[b], PADS[level])


def res_terminal(cell, xs, position, y, length, end, reach):
    """Contacts a head at its far end and runs met1 out to y = reach."""
    _, outer = heads(y, length, end)
    stack(cell, xs[position], outer, "li1", "met1")
    vwire(cell, "met1", xs[position], outer, reach, PADS["met1"])


def mim(cell, x, y, side, corner):
    """cap_mim_m3_1, capm square of side from (x, y), top plate out at corner.

    Magic counts met4 over the bottom plate as wiring, so the top plate
    gets one via3 and a small met4 pad."""
    rect(cell, "capm", x, y, x + side, y + side)
    rect(cell, "met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    centred(cell, "via3", *corner, 0.2)
    centred(cell, "met4", *corner, 0.5)


# ------------------------------------------------------------------------------
# N-well rings
# ------------------------------------------------------------------------------


def well_ring(cell, x1, y1, x2, y2):
    """n+ tap ring around the box (x1, y1, x2, y2) in an n-well, met1 on its two sides."""
    guard_ring(cell, x1, y1, x2, y2, well=True)


# ------------------------------------------------------------------------------
# Cascoded sink rows
# ------------------------------------------------------------------------------

# Each column is a w=1 l=20 sink under a w=0.42 l=4 cascode in one diffusion,
# channels along y. One poly sheet holds every sink gate of a row and another
# every cascode gate, contacted at the row's left and right ends.
SINK_W     = 1.0
SINK_L     = 20.0
CASC_W     = 0.42
CASC_L     = 4.0
TAIL       = 0.5
SINK_GATE  = SD                        # heights above the row's base
CASC_GATE  = SD + SINK_L + TAIL
SINK_TOP   = CASC_GATE + CASC_L + SD   # top of a full column
LOW_STRIP  = SD / 2
TAIL_STRIP = SINK_GATE + SINK_L + TAIL / 2
TOP_STRIP  = SINK_TOP - SD / 2
SHEET_PAD  = 0.35                      # gate sheet contact beyond the outer diffusion edge


def sink_strip(cell, x, y, metal):
    """Two licons across a sink's 1 um diffusion, li1 over them."""
    cuts(cell, "licon", x - 0.255, y - CUT / 2, x + 0.255, y + CUT / 2, CUT, LICON)
    hwire(cell, "li1", y, x - 0.335, x + 0.335, CUT)
    if metal:
        centred(cell, "mcon", x, y, CUT)
        centred(cell, "met1", x, y, STRAP, 0.37)


def sink_row(cell, y, xs, kinds, rail):
    """Row of sink columns from its base y; returns the two sheet contacts.

    kinds: "unit" (drain out at the top), "dummy" (every strip on the vss
    rail), "lower" (sink only, drain contacted below the cascode sheet) and
    "upper" (source off the rail, for a sink stacked on a lower one). rail
    gives the x span of the li1 vss rail through the source strips."""
    gaps = []
    for x, kind in zip(xs, kinds):
        if kind == "lower":
            rect(cell, "diff", x - SINK_W / 2, y, x + SINK_W / 2, y + CASC_GATE - 0.1)
            sink_strip(cell, x, y + TAIL_STRIP - 0.05, True)
        elif kind == "dummy":
            rect(cell, "diff", x - SINK_W / 2, y, x + SINK_W / 2, y + SINK_TOP)
            for strip in (TAIL_STRIP, TOP_STRIP):
                sink_strip(cell, x, y + strip, False)
            vwire(cell, "li1", x, y + LOW_STRIP, y + TOP_STRIP, CUT)
        else:
            rect(cell, "diff", x - SINK_W / 2, y, x + SINK_W / 2, y + TAIL_STRIP)
            rect(cell, "diff", x - CASC_W / 2, y + TAIL_STRIP, x + CASC_W / 2, y + SINK_TOP)
            centred(cell, "licon", x, y + TOP_STRIP, CUT)
            centred(cell, "li1", x, y + TOP_STRIP, 0.33, CUT)
            centred(cell, "mcon", x, y + TOP_STRIP, CUT)
            centred(cell, "met1", x, y + TOP_STRIP, STRAP, 0.37)
        sink_strip(cell, x, y + LOW_STRIP, kind == "upper")
        if kind == "upper":
            gaps.append(x)

    # vss rail, broken around any source that is not on it
    edges = [rail[0]] + [v for x in gaps for v in (x - 0.505, x + 0.505)] + [rail[1]]
    for left, right in zip(edges[0::2], edges[1::2]):
        hwire(cell, "li1", y + LOW_STRIP, left, right, CUT)

    lo = min(xs) - SINK_W / 2
    hi = max(xs) + SINK_W / 2
    rect(cell, "nsdm", lo - IMPLANT, y - IMPLANT, hi + IMPLANT, y + SINK_TOP + IMPLANT)

    # gate sheets and their end contacts
    sink = (lo - SHEET_PAD, y + SINK_GATE + SINK_L / 2)
    casc = (hi + SHEET_PAD, y + CASC_GATE + CASC_L / 2)
    rect(cell, "poly", sink[0] - 0.165, y + SINK_GATE, hi + ENDCAP, y + SINK_GATE + SINK_L)
    rect(cell, "poly", lo - ENDCAP, y + CASC_GATE, casc[0] + 0.165, y + CASC_GATE + CASC_L)
    for x, yc in (sink, casc):
        for offset in (-0.34, 0, 0.34):
            centred(cell, "licon", x, yc + offset, CUT)
        centred(cell, "npc", x, yc, 0.37, 1.05)
        centred(cell, "li1", x, yc, 0.33, 1.01)
        for offset in (-0.18, 0.18):
            centred(cell, "mcon", x, yc + offset, CUT)
        centred(cell, "met1", x, yc, STRAP, 0.71)
    return sink, casc


# ------------------------------------------------------------------------------
# Resistor rows of mixed length
# ------------------------------------------------------------------------------


def res_row(cell, lengths, y):
    """Row of segments, each with its own length, bodies from y up, and a
    dummy at each end, in one implant box and guard ring.

    The dummies take the longest length. Returns x of each position, -1 and
    len(lengths) being the dummies."""
    count = len(lengths)
    longest = max(lengths)
    xs = {i: (i - (count - 1) / 2) * RES_PITCH for i in range(-1, count + 1)}
    for i, x in xs.items():
        resistor(cell, x, y, lengths[i] if 0 <= i < count else longest)
    edge = xs[count] + RES_W / 2 + RPM_GAP
    for layer in ("rpm", "psdm", "npc"):
        rect(cell, layer, -edge, y - HEAD - RPM_GAP, edge, y + longest + HEAD + RPM_GAP)

    ring = edge + RES_RING
    guard_ring(cell, -ring, y - HEAD - RPM_GAP - RES_RING, ring, y + longest + HEAD + RPM_GAP + RES_RING)
    for side in (-1, 1):
        for head in (y - HEAD / 2, y + longest + HEAD / 2):
            hwire(cell, "li1", head, side * xs[count], side * (ring + RING / 2), 0.19)
    return xs


# ------------------------------------------------------------------------------
# Vias and tracks
# ------------------------------------------------------------------------------


def via1(cell, x, y):
    centred(cell, "via", x, y, 0.15)


def via2(cell, x, y):
    centred(cell, "via2", x, y, 0.2)


def mtrack(cell, y, x1, x2):
    """met2 track, 0.28 wide so that a via2 fits its width."""
    hwire(cell, "met2", y, min(x1, x2) - 0.2, max(x1, x2) + 0.2, 0.28)
