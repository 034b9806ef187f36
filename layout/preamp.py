# ------------------------------------------------------------------------------
# preamp.py    preamp layout: pairs, tails, loads and output capacitors
# ------------------------------------------------------------------------------

import klayout.db as db

# ------------------------------------------------------------------------------
# Main pair assignment
# ------------------------------------------------------------------------------

# Slots read left to right, top row first, and each slot is a two-finger
# unit. The drain and the gate strap of a slot follow their own letter.
DRAINS = ("ABBA", "BAAB")
GATES  = ("ABBA", "BAAB")
HALVES = {"A": ("inp", "outn"), "B": ("inn", "outp")}      # gate, drain

# ------------------------------------------------------------------------------
# Layers and dimensions (um)
# ------------------------------------------------------------------------------

LAYERS = {
    "diff":  (65, 20),  "tap":   (65, 44),  "poly":  (66, 20),  "polyres": (66, 13),
    "licon": (66, 44),  "li1":   (67, 20),  "mcon":  (67, 44),  "met1":    (68, 20),
    "via":   (68, 44),  "met2":  (69, 20),  "via2":  (69, 44),  "met3":    (70, 20),
    "via3":  (70, 44),  "met4":  (71, 20),  "rpm":   (86, 20),  "capm":    (89, 44),
    "nsdm":  (93, 44),  "psdm":  (94, 20),  "npc":   (95, 20),  "lvtn":    (125, 44),
    "text1": (68, 5),   "text3": (70, 5),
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

# nets of the left and right halves
SIDES = {
    -1: {"out": "outn", "in": "inp", "aux": "auxp"},
    1:  {"out": "outp", "in": "inn", "aux": "auxn"},
}

# ------------------------------------------------------------------------------
# Floorplan (um, x = 0 on the axis of symmetry, ring edges are inner edges)
# ------------------------------------------------------------------------------

ROW_W       = 2.0       # main and aux finger width
ROW_GAP     = 1.0       # between the two main rows
COL_OUT     = 3.15      # output columns on met3, under the load terminals
COL_IN      = 8.5       # gate columns
AUX_INNER   = 4.95      # inner diffusion edge of an aux device
PAIR_SD     = 0.29      # narrow strips keep the output junctions small
AUX_DRAIN   = AUX_INNER + 1.5 * PAIR_SD + 0.5
INNER_TRACK = 0.35      # inner drain track above the row gap, the aux drains join it
SRC_X       = 8.0       # aux sources down to the degeneration bank
MAIN_RING   = (9.0, 4.6)
SPINE       = MAIN_RING[0] + RING / 2

STACK_Y     = 4.75      # output via stacks, on the main ring
LOAD_L      = 7.985     # five segments a load
LOAD_RING   = MAIN_RING[1] + 2 * RING      # the load ring abuts the main ring
LOAD_Y      = LOAD_RING + RES_RING + RPM_GAP + HEAD
VDD_Y       = LOAD_Y + LOAD_L + HEAD + RPM_GAP + RES_RING / 2
VDD_TOP     = VDD_Y + RES_RING / 2 + RING + 0.6
CAP_X       = 4.75      # inner edge of capm, 1.2 from the output stack
CAP_Y       = STACK_Y - 0.24
CAP_SIDE    = 4.5
VDD_LEG     = 7.6

TAIL_W      = 6.0
AUX_TAIL_W  = 6.6
BIAS_PAD    = 6.2       # bias gate contacts
TAIL_RING   = (BIAS_PAD + 0.185 + RING_GAP + 0.18, -MAIN_RING[1] - 2 * RING - RING_SPACE)
TAIL_Y      = TAIL_RING[1] - 0.38      # tail track
TAIL_TOP    = TAIL_RING[1] - RING_GAP - BAR - BAR_GAP - 0.06
AUX_TAIL_Y  = TAIL_TOP - TAIL_W - 2 * BAR_GAP - BAR - AUX_TAIL_W
TAIL_BOTTOM = AUX_TAIL_Y - BAR_GAP - BAR - RING_GAP

DEGEN_L     = 8.755     # three segments a side
DEGEN_RING  = TAIL_BOTTOM - 2 * RING - RING_SPACE
DEGEN_Y     = DEGEN_RING - RES_RING - RPM_GAP - HEAD - DEGEN_L
DEGEN_LOW   = DEGEN_Y - HEAD - RPM_GAP - RES_RING / 2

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


def mos(cell, x, y, w, l, nets, lvt=False, metal=True, contacts=None, sd=SD):
    """Fingers along x from the diffusion corner (x, y), one strip per net.

    contacts=0 leaves the strips bare. Returns the strip centres, the gate
    centres and the li1 span of a contacted strip."""
    width = len(nets) * sd + (len(nets) - 1) * l
    rect(cell, "diff", x, y, x + width, y + w)
    rect(cell, "nsdm", x - IMPLANT, y - IMPLANT, x + width + IMPLANT, y + w + IMPLANT)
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


def guard_ring(cell, x1, y1, x2, y2):
    """p+ tap ring around the box (x1, y1, x2, y2), met1 on its two sides."""
    for inner, outer, layer in ((0, RING, "tap"), (-IMPLANT, RING + IMPLANT, "psdm")):
        rect(cell, layer, x1 - outer, y1 - outer, x2 + outer, y1 - inner)
        rect(cell, layer, x1 - outer, y2 + inner, x2 + outer, y2 + outer)
        rect(cell, layer, x1 - outer, y1 - outer, x1 - inner, y2 + outer)
        rect(cell, layer, x2 + inner, y1 - outer, x2 + outer, y2 + outer)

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
    xs = {i: (i - (count - 1) / 2) * RES_PITCH for i in range(-1, count + 1)}
    for x in xs.values():
        resistor(cell, x, y, length)
    edge = xs[count] + RES_W / 2 + RPM_GAP
    for layer in ("rpm", "psdm", "npc"):
        rect(cell, layer, -edge, y - HEAD - RPM_GAP, edge, y + length + HEAD + RPM_GAP)

    ring = edge + RES_RING
    guard_ring(cell, -ring, y - HEAD - RPM_GAP - RES_RING, ring, y + length + HEAD + RPM_GAP + RES_RING)
    for side in (-1, 1):
        for head in (y - HEAD / 2, y + length + HEAD / 2):
            hwire(cell, "li1", head, side * xs[count], side * (ring + RING / 2), 0.19)
    return xs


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


def mim(cell, x, y, corner):
    """cap_mim_m3_1 with capm from (x, y), its top plate taken out at corner.

    Magic counts met4 over the bottom plate as wiring, so the top plate
    gets one via3 and a small met4 pad."""
    rect(cell, "capm", x, y, x + CAP_SIDE, y + CAP_SIDE)
    rect(cell, "met3", x - 0.14, y - 0.14, x + CAP_SIDE + 0.14, y + CAP_SIDE + 0.14)
    centred(cell, "via3", *corner, 0.2)
    centred(cell, "met4", *corner, 0.5)


# ------------------------------------------------------------------------------
# Main and aux pairs
# ------------------------------------------------------------------------------


def main_pair(cell):
    slots = len(DRAINS[0])
    active = (2 * slots + 1) * PAIR_SD + 2 * slots * 0.5
    dummy = 2 * PAIR_SD + 0.5
    gate_columns = {"inp": -COL_IN, "inn": COL_IN}
    out_columns = {"outn": -COL_OUT, "outp": COL_OUT}
    reach = {net: [] for net in ("inp", "inn", "outn", "outp")}

    # track heights from the inner diffusion edge of each row
    drain_tracks = ({"outp": 1.6, "outn": INNER_TRACK}, {"outn": 1.6, "outp": INNER_TRACK})
    aux_drains = {"outn": -AUX_DRAIN, "outp": AUX_DRAIN}
    gate_tracks = ({"inp": 1.6, "inn": 1.1}, {"inn": 1.6, "inp": 1.1})

    for row, sign in ((0, 1), (1, -1)):
        inner = sign * ROW_GAP / 2
        far = inner + sign * ROW_W
        bar = far + sign * BAR_GAP
        pad = bar + sign * BAR / 2

        # fingers, sources on li1 strips and each drain on one contact
        nets = ["tail"]
        for letter in DRAINS[row]:
            nets += [HALVES[letter][1], "tail"]
        strips, gates, _ = mos(cell, -active / 2, min(inner, far), ROW_W, 0.5, nets,
                               lvt=True, contacts=0, sd=PAIR_SD)
        for gate in gates:
            rect(cell, "poly", gate - 0.25, far, gate + 0.25, bar + sign * BAR)

        # gate bars and straps
        stubs = {}
        for slot, letter in enumerate(GATES[row]):
            rect(cell, "poly", gates[2 * slot] - 0.25, bar, gates[2 * slot + 1] + 0.25, bar + sign * BAR)
            x = strips[2 * slot + 1]
            poly_contact(cell, x, pad)
            stack(cell, x, pad, "li1", "met1")
            stubs.setdefault(HALVES[letter][0], []).append(x)
        for net, xs in stubs.items():
            y = far + sign * gate_tracks[row][net]
            for x in xs:
                vwire(cell, "met1", x, pad, y + sign * 0.16, PADS["met1"])
            track(cell, y, xs + [gate_columns[net]])
            reach[net].append(y)

        # drain tracks end on the output columns
        for net, offset in drain_tracks[row].items():
            y = inner + sign * offset
            xs = [strips[i] for i, strip in enumerate(nets) if strip == net]
            for x in xs:
                landing(cell, x, y)
            if offset == INNER_TRACK:
                xs.append(aux_drains[net])
            track(cell, y, xs, [out_columns[net]])
            stack(cell, out_columns[net], y, "met2", "met3")
            reach[net].append(y)

        # dummies, tied to the ring on li1
        for side in (-1, 1):
            x = active / 2 + 0.27 if side > 0 else -active / 2 - 0.27 - dummy
            _, (gate,), _ = mos(cell, x, min(inner, far), ROW_W, 0.5, ["vss", "vss"],
                                lvt=True, metal=False, contacts=2, sd=PAIR_SD)
            rect(cell, "poly", gate - 0.25, far, gate + 0.25, bar + sign * BAR)
            poly_contact(cell, gate, pad)
            left, right = x + PAIR_SD / 2 - CUT / 2, x + dummy - PAIR_SD / 2 + CUT / 2
            rect(cell, "li1", left, inner + sign * ROW_W / 2, right, bar + sign * BAR)
            rect(cell, "li1", gate, bar, side * SPINE, bar + sign * BAR)

    # sources join on li1 and met1 in the row gap, and the tail leaves on the axis
    sources = strips[0::2]
    edge = ROW_GAP / 2
    for x in sources:
        for sign in (-1, 1):
            cuts(cell, "licon", x - CUT / 2, sign * (edge + 0.1), x + CUT / 2, sign * (edge + 1.0), CUT, LICON)
        vwire(cell, "li1", x, -edge - 1.06, edge + 1.06, CUT)
        centred(cell, "mcon", x, 0, CUT)
    hwire(cell, "li1", 0, sources[0], sources[-1], CUT)
    hwire(cell, "met1", 0, sources[0] - 0.16, sources[-1] + 0.16)
    vwire(cell, "met1", 0, 0, TAIL_Y - 0.175)

    # gate columns on met1, output columns on met3 up to the output stacks
    low = min(reach["outn"] + reach["outp"]) - 0.25
    for side in (-1, 1):
        gate, drain = SIDES[side]["in"], SIDES[side]["out"]
        vwire(cell, "met1", gate_columns[gate], min(reach[gate]) - 0.16, max(reach[gate]) + 0.16)
        vwire(cell, "met3", out_columns[drain], low, STACK_Y, 0.3)
        label(cell, "text1", gate, gate_columns[gate], 0)
        label(cell, "text3", drain, out_columns[drain], 0)

    guard_ring(cell, -MAIN_RING[0], -MAIN_RING[1], MAIN_RING[0], MAIN_RING[1])

    # one implant box over both pairs, so no implant gap is left between islands
    reach_x = AUX_INNER + 1.0 + 3 * PAIR_SD + LVTN
    rect(cell, "nsdm", -reach_x, -ROW_GAP / 2 - ROW_W - LVTN, reach_x, ROW_GAP / 2 + ROW_W + LVTN)
    rect(cell, "lvtn", -reach_x, -ROW_GAP / 2 - ROW_W - LVTN, reach_x, ROW_GAP / 2 + ROW_W + LVTN)


def aux_pair(cell):
    for side in (-1, 1):
        width = 1.0 + 3 * PAIR_SD
        x = AUX_INNER if side > 0 else -AUX_INNER - width
        strips, gates, _ = mos(cell, x, -ROW_W / 2, ROW_W, 0.5, ["src", "out", "src"],
                               lvt=True, contacts=0, sd=PAIR_SD)
        for source in (strips[0], strips[2]):
            cuts(cell, "licon", source - CUT / 2, -0.5, source + CUT / 2, 0.5, CUT, LICON)
            vwire(cell, "li1", source, -0.565, 0.505, CUT)
        bar = ROW_W / 2 + BAR_GAP
        for gate in gates:
            rect(cell, "poly", gate - 0.25, ROW_W / 2, gate + 0.25, bar + BAR)
        rect(cell, "poly", gates[0] - 0.25, bar, gates[1] + 0.25, bar + BAR)
        poly_contact(cell, strips[1], bar + BAR / 2)
        stack(cell, strips[1], bar + BAR / 2, "li1", "met1")
        label(cell, "text1", SIDES[side]["aux"], strips[1], bar + BAR / 2)

        # xm3 drains into the top row's inner track, xm4 into the bottom row's
        landing(cell, strips[1], -side * (ROW_GAP / 2 + INNER_TRACK))

        # sources joined and taken down the side
        for x in (strips[0], strips[2]):
            stack(cell, x, -0.4, "li1", "met1")
        track(cell, -0.4, [strips[0], strips[2], side * SRC_X])
        vwire(cell, "met1", side * SRC_X, -0.4 + 0.16, DEGEN_LOW - 0.16)


# ------------------------------------------------------------------------------
# Tails
# ------------------------------------------------------------------------------


def tails(cell):
    # cascoded main tail, four fingers each of xm5 (vbc) and xm6 (vbn)
    nets = ["vss", "ntail", "tail", "ntail", "vss", "ntail", "tail", "ntail", "vss"]
    main_y = TAIL_TOP - TAIL_W
    width = len(nets) * SD + (len(nets) - 1) * 1.0
    strips, gates, (_, high) = mos(cell, -width / 2, main_y, TAIL_W, 1.0, nets)
    upper = TAIL_TOP + BAR_GAP
    shared = main_y - BAR_GAP - BAR
    for i, gate in enumerate(gates):
        if "tail" in nets[i:i + 2]:
            rect(cell, "poly", gate - 0.5, TAIL_TOP, gate + 0.5, upper + BAR)
        else:
            rect(cell, "poly", gate - 0.5, shared, gate + 0.5, main_y)
    rect(cell, "poly", -BIAS_PAD, upper, gates[-2] + 0.5, upper + BAR)
    rect(cell, "poly", gates[0] - 0.5, shared, BIAS_PAD, shared + BAR)

    # aux tail, two fingers each of xm7 (vbc) and xm8 (vbn), below the shared vbn bar
    aux_nets = ["vss", "nauxtail", "auxtail", "nauxtail", "vss"]
    aux_top = AUX_TAIL_Y + AUX_TAIL_W
    aux_width = len(aux_nets) * SD + (len(aux_nets) - 1) * 1.0
    aux_strips, aux_gates, (aux_low, _) = mos(cell, -aux_width / 2, AUX_TAIL_Y, AUX_TAIL_W, 1.0, aux_nets)
    lower = AUX_TAIL_Y - BAR_GAP - BAR
    for i, gate in enumerate(aux_gates):
        if "auxtail" in aux_nets[i:i + 2]:
            rect(cell, "poly", gate - 0.5, lower, gate + 0.5, AUX_TAIL_Y)
        else:
            rect(cell, "poly", gate - 0.5, aux_top, gate + 0.5, shared + BAR)
    rect(cell, "poly", -BIAS_PAD, lower, aux_gates[-2] + 0.5, lower + BAR)

    # bias contacts, vbc on the left joins both of its bars
    for x, y in ((-BIAS_PAD, upper + BAR / 2), (-BIAS_PAD, lower + BAR / 2), (BIAS_PAD, shared + BAR / 2)):
        poly_contact(cell, x, y)
        stack(cell, x, y, "li1", "met1")
    vwire(cell, "met1", -BIAS_PAD, lower + BAR / 2, upper + BAR / 2)
    label(cell, "text1", "vbc", -BIAS_PAD, upper + BAR / 2)
    label(cell, "text1", "vbn", BIAS_PAD, shared + BAR / 2)

    # tracks
    track(cell, TAIL_Y, [0, strips[2], strips[6]])
    for i in (2, 6):
        vwire(cell, "met1", strips[i], high, TAIL_Y + 0.16)
    track(cell, main_y + 1.5, strips[1::2])
    track(cell, AUX_TAIL_Y + 2.0, aux_strips[1::2])
    ring = TAIL_RING[0] + RING / 2
    for y, xs in ((main_y + 4.5, strips[0::4]), (AUX_TAIL_Y + 4.6, aux_strips[0::4])):
        track(cell, y, xs + [-SPINE, SPINE, -ring, ring])

    # auxtail down to the degeneration bank
    vwire(cell, "met1", 0, DEGEN_RING - RES_RING / 2, aux_low)

    guard_ring(cell, -TAIL_RING[0], TAIL_BOTTOM, TAIL_RING[0], TAIL_RING[1])


# ------------------------------------------------------------------------------
# Resistors and capacitors
# ------------------------------------------------------------------------------


def loads(cell):
    """xr1 (A, outn) and xr2 (B, outp) interleaved, vdd at the top heads."""
    y, length = LOAD_Y, LOAD_L
    xs = bank(cell, 10, y, length)
    links = (
        (0, 2, "top", "met1"), (2, 4, "bottom", "met2"), (4, 6, "top", "met2"), (6, 8, "bottom", "met1"),
        (9, 7, "top", "met1"), (7, 5, "bottom", "met2"), (5, 3, "top", "met1"), (3, 1, "bottom", "met1"),
    )
    for a, b, end, level in links:
        res_link(cell, xs, a, b, y, length, end, level)

    # outputs down to the stacks, vdd up to the supply bar
    for side, out, supply in ((-1, 0, 8), (1, 9, 1)):
        res_terminal(cell, xs, out, y, length, "bottom", STACK_Y)
        res_terminal(cell, xs, supply, y, length, "top", VDD_Y + 0.16)
    hwire(cell, "met1", VDD_Y, xs[1], xs[8], PADS["met1"])
    vwire(cell, "met1", 0, VDD_Y, VDD_TOP, PADS["met1"])
    stack(cell, 0, VDD_TOP, "met1", "met3")
    hwire(cell, "met3", VDD_TOP, -VDD_LEG - 0.5, VDD_LEG + 0.5, 0.5)
    label(cell, "text1", "vdd", 0, VDD_Y)

    ring = xs[10] + RES_W / 2 + RPM_GAP + RES_RING + RING / 2
    for side in (-1, 1):
        track(cell, y + length / 2, [side * SPINE, side * ring])


def capacitors(cell):
    """xc1 (outn) and xc2 (outp), mirror images, bottom plates on vdd."""
    for side in (-1, 1):
        corner = (side * (CAP_X + 0.24), CAP_Y + 0.24)
        mim(cell, CAP_X if side > 0 else -CAP_X - CAP_SIDE, CAP_Y, corner)

        # top plate to the output stack, bottom plate up to the vdd bar
        stack(cell, side * COL_OUT, STACK_Y, "met1", "met4")
        hwire(cell, "met4", STACK_Y, side * COL_OUT, corner[0], 0.3)
        vwire(cell, "met3", side * VDD_LEG, CAP_Y + CAP_SIDE, VDD_TOP, 1.0)


def degeneration(cell):
    """xr3a (C, srcp) and xr3b (D, srcn) interleaved, auxtail at the top."""
    y, length = DEGEN_Y, DEGEN_L
    xs = bank(cell, 6, y, length)
    links = (
        (0, 2, "top", "met1"), (2, 4, "bottom", "met2"),
        (5, 3, "top", "met1"), (3, 1, "bottom", "met1"),
    )
    for a, b, end, level in links:
        res_link(cell, xs, a, b, y, length, end, level)

    tail = DEGEN_RING - RES_RING / 2
    for position in (1, 4):
        res_terminal(cell, xs, position, y, length, "top", tail + 0.16)
    hwire(cell, "met1", tail, xs[1], xs[4], PADS["met1"])

    # sources come in from the sides on met2, below the bank
    for side, position in ((-1, 0), (1, 5)):
        res_terminal(cell, xs, position, y, length, "bottom", DEGEN_LOW - 0.16)
        stack(cell, xs[position], DEGEN_LOW, "met1", "met2")
        stack(cell, side * SRC_X, DEGEN_LOW, "met1", "met2")
        hwire(cell, "met2", DEGEN_LOW, xs[position], side * SRC_X, PADS["met2"])

    ring = xs[6] + RES_W / 2 + RPM_GAP + RES_RING + RING / 2
    for side in (-1, 1):
        track(cell, y + length / 2, [side * SPINE, side * ring])


# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------


def draw(layout):
    cell = layout.create_cell("preamp")
    main_pair(cell)
    aux_pair(cell)
    tails(cell)
    loads(cell)
    capacitors(cell)
    degeneration(cell)

    # vss spine on the main ring sides, from the degeneration ring to the load ring
    for side in (-1, 1):
        vwire(cell, "met1", side * SPINE, DEGEN_Y + DEGEN_L / 2 - 0.3, LOAD_Y + LOAD_L / 2 + 0.3, RING)
    label(cell, "text1", "vss", -SPINE, 0)
    return cell
