# ------------------------------------------------------------------------------
# inswitch.py    input switch layout: mirrored transmission gates
# ------------------------------------------------------------------------------

from shapes import (
    BAR, BAR_GAP, CUT, IMPLANT, LVTN, RING, RING_GAP, WELL, centred, guard_ring,
    hwire, label, mos, poly_contact, rect, stack, track, vwire, well_ring,
)

# nets of the left and right halves
SIDES = {
    -1: {"in": "inp", "out": "inp_i"},
    1:  {"in": "inn", "out": "inn_i"},
}

# ------------------------------------------------------------------------------
# Floorplan (um, x = 0 on the axis of symmetry, y = 0 on the bottom edge)
# ------------------------------------------------------------------------------

EDGE      = 10.0      # half the slice pitch
SWITCH_SD = 0.29      # narrow strips keep the inp_i and inn_i junctions small

P_INNER   = 2.0       # inner diffusion edge of the PMOS rows
P_W       = 3.0
P_L       = 0.35
N_INNER   = 1.8       # inner diffusion edge of the NMOS row
N_W       = 2.5
N_L       = 0.15
N_GAP     = 0.6       # between xmcpn and xmpn
RING_X    = 7.1       # inner edge of both rings

N_Y       = 2.0       # NMOS row
N_RING    = (N_Y - BAR_GAP - BAR - RING_GAP, N_Y + N_W + RING_GAP)
INV_N_Y   = N_RING[1] + RING + RING_GAP
INV_GAP   = 1.4       # inverter NMOS to PMOS, holds the gate pads
INV_P_Y   = INV_N_Y + 1.0 + INV_GAP
P2_Y      = INV_P_Y + 2.0 + RING_GAP + RING + RING_GAP + BAR + BAR_GAP
P1_Y      = P2_Y + P_W + 0.7
P_RING    = (P2_Y - BAR_GAP - BAR - RING_GAP, P1_Y + P_W + BAR_GAP + BAR + RING_GAP)
TOP       = P_RING[1] + RING + 1.2

# horizontal lines on met2
PAD_Y     = INV_N_Y + 1.0 + INV_GAP / 2
CAL_Y     = INV_P_Y + 0.5
VCAL_Y    = INV_P_Y + 1.5
INN_Y     = TOP - 0.6
N_BAR_Y   = N_Y - BAR_GAP - BAR / 2
N_LOW_Y   = N_BAR_Y - 0.6
P2_BAR_Y  = P2_Y - BAR_GAP - BAR / 2
P1_BAR_Y  = P1_Y + P_W + BAR_GAP + BAR / 2
LINE_X    = 6.5       # internal control lines stop inside the rings

# track heights and met3 columns, distances from the axis
N_TRACKS  = {"src": N_Y + 0.85, "out": N_Y + 1.65}
P2_TRACKS = {"src": P2_Y + 0.8, "out": P2_Y + 2.2}
P1_TRACKS = {"out": P1_Y + 0.8, "src": P1_Y + 2.2}
COL_CAL   = 2.4
COL_OUT   = 3.4
COL_IN    = 5.6

# inverter strips, distances from the axis
INV_INNER = 0.6
INV_WIDTH = 2 * 0.36 + 0.15
INV_OUT   = INV_INNER + 0.18
INV_RAIL  = INV_INNER + INV_WIDTH - 0.18


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def half_mos(cell, side, inner, y, w, l, nets, **options):
    """mos() with nets listed from the axis outward; returns strips and gates
    in the same order."""
    width = len(nets) * options.get("sd", 0.36) + (len(nets) - 1) * l
    if side > 0:
        return mos(cell, inner, y, w, l, nets, **options)
    strips, gates, span = mos(cell, -inner - width, y, w, l, nets[::-1], **options)
    return strips[::-1], gates[::-1], span


def gate_bar(cell, gates, l, y1, y2):
    """Poly from the diffusion edge y1 to a bar at y2, across every gate."""
    for gate in gates:
        rect(cell, "poly", gate - l / 2, y1, gate + l / 2, y2)
    low, high = min(gates) - l / 2, max(gates) + l / 2
    rect(cell, "poly", low, y2, high, y2 + (BAR if y2 > y1 else -BAR))


def implants(cell, side, inner, outer, y1, y2, select):
    """One select and lvtn box per half, so no implant gap is left between rows."""
    x1, x2 = sorted((side * inner, side * outer))
    rect(cell, select, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    rect(cell, "lvtn", x1 - LVTN, y1 - LVTN, x2 + LVTN, y2 + LVTN)


# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------


def pmos_rows(cell, side):
    nets = SIDES[side]
    width = 7 * SWITCH_SD + 6 * P_L
    options = dict(lvt=True, pmos=True, sd=SWITCH_SD)

    # xmpp above xmcpp, both gate bars outside the pair of rows
    rows = ((P1_Y, nets["in"], P1_TRACKS, P1_Y + P_W, P1_BAR_Y), (P2_Y, "vcal", P2_TRACKS, P2_Y, P2_BAR_Y))
    for y, source, tracks, edge, line in rows:
        strips, gates, _ = half_mos(cell, side, P_INNER, y, P_W, P_L, [source, "out"] * 3 + [source], **options)
        outward = 1 if edge > y else -1
        gate_bar(cell, gates, P_L, edge, edge + outward * BAR_GAP)
        for x in strips[1::2]:
            poly_contact(cell, x, line)
            stack(cell, x, line, "li1", "met2")
        track(cell, tracks["src"], strips[0::2])
        track(cell, tracks["out"], strips[1::2])

    implants(cell, side, P_INNER, P_INNER + width, P2_Y, P1_Y + P_W, "psdm")


def nmos_row(cell, side):
    nets = SIDES[side]
    width = 5 * SWITCH_SD + 4 * N_L
    options = dict(lvt=True, sd=SWITCH_SD)

    # xmcpn next to the axis, xmpn outside it, gate bars below
    cal, _, _ = half_mos(cell, side, N_INNER, N_Y, N_W, N_L, ["vcal", "out"] * 2 + ["vcal"], **options)
    outer = N_INNER + width + N_GAP
    switch, _, _ = half_mos(cell, side, outer, N_Y, N_W, N_L, [nets["in"], "out"] * 2 + [nets["in"]], **options)
    for strips in (cal, switch):
        gates = [(a + b) / 2 for a, b in zip(strips, strips[1:])]
        gate_bar(cell, gates, N_L, N_Y, N_Y - BAR_GAP)
        for x in strips[1::2]:
            poly_contact(cell, x, N_BAR_Y)

    # xmpn on cal_b at the bar, xmcpn down to cal_buf below it
    for x in switch[1::2]:
        stack(cell, x, N_BAR_Y, "li1", "met2")
    for x in cal[1::2]:
        stack(cell, x, N_BAR_Y, "li1", "met1")
        vwire(cell, "met1", x, N_LOW_Y, N_BAR_Y)
        stack(cell, x, N_LOW_Y, "met1", "met2")

    track(cell, N_TRACKS["src"], cal[0::2])
    track(cell, N_TRACKS["src"], switch[0::2])
    track(cell, N_TRACKS["out"], cal[1::2] + switch[1::2])
    implants(cell, side, N_INNER, outer + width, N_Y, N_Y + N_W, "nsdm")


def columns(cell, side):
    """met3 columns of one half: input from the top, vcal, and the output
    leaving at the bottom edge."""
    nets = SIDES[side]
    x_in, x_cal, x_out = side * COL_IN, side * COL_CAL, side * COL_OUT

    top = TOP if side < 0 else INN_Y
    vwire(cell, "met3", x_in, N_TRACKS["src"], top, 0.3)
    for y in (N_TRACKS["src"], P1_TRACKS["src"]) + ((INN_Y,) if side > 0 else ()):
        stack(cell, x_in, y, "met2", "met3")

    vwire(cell, "met3", x_cal, N_TRACKS["src"], P2_TRACKS["src"], 0.3)
    for y in (N_TRACKS["src"], VCAL_Y, P2_TRACKS["src"]):
        stack(cell, x_cal, y, "met2", "met3")

    vwire(cell, "met3", x_out, 0, P1_TRACKS["out"], 0.3)
    for y in (N_TRACKS["out"], P2_TRACKS["out"], P1_TRACKS["out"]):
        stack(cell, x_out, y, "met2", "met3")

    label(cell, "text3", nets["out"], x_out, 0.2)
    if side < 0:
        label(cell, "text3", nets["in"], x_in, TOP - 0.2)


# ------------------------------------------------------------------------------
# Control inverters
# ------------------------------------------------------------------------------


def inverters(cell):
    """cal to cal_b on the left, cal_b to cal_buf on the right, between the
    rings on the axis."""
    for side, out in ((-1, "cal_b"), (1, "cal_buf")):
        x = INV_INNER if side > 0 else -INV_INNER - INV_WIDTH
        nets = [out, "rail"] if side > 0 else ["rail", out]
        _, (poly,), (n_low, n_high) = mos(cell, x, INV_N_Y, 1.0, 0.15, nets, metal=False)
        _, _, (p_low, p_high) = mos(cell, x, INV_P_Y, 2.0, 0.15, nets, metal=False, pmos=True)

        # one gate through both devices, contacted beside the output
        rect(cell, "poly", poly - 0.075, INV_N_Y + 1.0, poly + 0.075, INV_P_Y)
        rect(cell, "poly", min(poly, side * INV_RAIL) - 0.075, PAD_Y - BAR / 2,
             max(poly, side * INV_RAIL) + 0.075, PAD_Y + BAR / 2)
        poly_contact(cell, side * INV_RAIL, PAD_Y)

        # drains joined on li1, sources to the rings
        vwire(cell, "li1", side * INV_OUT, n_high, p_low, CUT)
        vwire(cell, "li1", side * INV_RAIL, p_high, P_RING[0] - RING / 2, CUT)
        vwire(cell, "li1", side * INV_RAIL, N_RING[1] + RING / 2, n_low, CUT)

    # cal comes down from its line, cal_b crosses on met2 to the second gate
    stack(cell, -INV_RAIL, PAD_Y, "li1", "met1")
    vwire(cell, "met1", -INV_RAIL, PAD_Y, CAL_Y + 0.16)
    centred(cell, "via", -INV_RAIL, CAL_Y, 0.15)
    stack(cell, -INV_OUT, PAD_Y, "li1", "met2")
    stack(cell, INV_RAIL, PAD_Y, "li1", "met2")
    hwire(cell, "met2", PAD_Y, -INV_OUT, INV_RAIL)
    stack(cell, 0, PAD_Y, "met2", "met3")

    # cal_buf joins its met1 riser on the axis
    stack(cell, INV_OUT, INV_N_Y + 0.5, "li1", "met1")
    hwire(cell, "met1", INV_N_Y + 0.5, 0, INV_OUT)

    reach = RING_X + RING + WELL
    rect(cell, "nwell", -reach, INV_P_Y - WELL, reach, P_RING[0])


# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------


def draw(layout):
    cell = layout.create_cell("inswitch")
    for side in (-1, 1):
        pmos_rows(cell, side)
        nmos_row(cell, side)
        columns(cell, side)
    inverters(cell)

    # Both control risers run on the axis (cal_b on met3, cal_buf on met1), so
    # the control lines couple equally into inp_i and inn_i.
    for y in (N_BAR_Y, N_LOW_Y, P2_BAR_Y, P1_BAR_Y):
        hwire(cell, "met2", y, -LINE_X, LINE_X)
    vwire(cell, "met3", 0, N_BAR_Y, P2_BAR_Y, 0.3)
    for y in (N_BAR_Y, P2_BAR_Y):
        stack(cell, 0, y, "met2", "met3")
    vwire(cell, "met1", 0, N_LOW_Y, P1_BAR_Y)
    for y in (N_LOW_Y, P1_BAR_Y):
        stack(cell, 0, y, "met1", "met2")

    # lines that cross the slice
    for net, y in (("cal", CAL_Y), ("vcal", VCAL_Y), ("inn", INN_Y)):
        hwire(cell, "met2", y, -EDGE, EDGE)
        label(cell, "text2", net, EDGE - 0.2 if net == "inn" else -EDGE + 0.2, y)

    well_ring(cell, -RING_X, P_RING[0], RING_X, P_RING[1])
    guard_ring(cell, -RING_X, N_RING[0], RING_X, N_RING[1])
    label(cell, "text1", "vdd", -RING_X - RING / 2, (P_RING[0] + P_RING[1]) / 2)
    label(cell, "text1", "vss", -RING_X - RING / 2, (N_RING[0] + N_RING[1]) / 2)
    return cell
