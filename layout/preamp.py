# ------------------------------------------------------------------------------
# preamp.py    preamp layout: pairs, tails, loads and output capacitors
# ------------------------------------------------------------------------------

from shapes import (
    BAR, BAR_GAP, CUT, HEAD, LICON, LVTN, PADS, RES_RING, RES_W, RING, RING_GAP,
    RING_SPACE, RPM_GAP, SD, bank, centred, cuts, guard_ring, hwire, label, landing,
    mim, mos, poly_contact, rect, res_link, res_terminal, stack, track, vwire,
)

# ------------------------------------------------------------------------------
# Main pair assignment
# ------------------------------------------------------------------------------

# Slots read left to right, top row first, and each slot is a two-finger
# unit. The drain and the gate strap of a slot follow their own letter.
DRAINS = ("ABBA", "BAAB")
GATES  = ("ABBA", "BAAB")
HALVES = {"A": ("inp", "outn"), "B": ("inn", "outp")}      # gate, drain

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
        mim(cell, CAP_X if side > 0 else -CAP_X - CAP_SIDE, CAP_Y, CAP_SIDE, corner)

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
