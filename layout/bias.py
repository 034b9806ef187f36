# ------------------------------------------------------------------------------
# bias.py    bias layout: NMOS mirrors, PMOS copies, channel
# ------------------------------------------------------------------------------

from shapes import (
    BAR, BAR_GAP, CUT, RING, RING_GAP, SD, guard_ring, label, mos, poly_contact,
    rect, stack, track, vwire, well_ring,
)

# ------------------------------------------------------------------------------
# Devices, left to right, drain strip first so every device faces the same way
# ------------------------------------------------------------------------------

# name: (w, l, strips, gates)
NMOS = (
    ("xm9",  0.7, 2.0, ["vbc", "vss"],          ["vbc"]),
    ("xm1",  6.0, 1.0, ["ibias", "vss"],        ["ibias"]),
    ("xm2",  6.0, 1.0, ["vbp", "vss"],          ["ibias"]),
    ("xm56", 6.0, 1.0, ["vbn", "nref", "vss"],  ["vbc", "vbn"]),
)
PMOS = (
    ("xm8",  2.0,  2.0, ["vbc", "vdd"]),
    ("xm3",  4.0,  2.0, ["vbp", "vdd"]),
    ("xm4",  4.0,  2.0, ["vbn", "vdd"]),
    ("xm7",  0.82, 2.0, ["ibdac", "vdd"]),
)

# ------------------------------------------------------------------------------
# Floorplan (um, x = 0 on the cell's axis, y = 0 on the bottom edge)
# ------------------------------------------------------------------------------

DEVICE_GAP = 0.8
N_W        = 6.0
P_W        = 4.0
N_Y        = RING + RING_GAP + 0.2
N_RING     = (N_Y - RING_GAP, N_Y + N_W + BAR_GAP + BAR + RING_GAP)
N_PAD_Y    = N_Y + N_W + BAR_GAP + BAR / 2

# channel between the rings, one met2 track a net
TRACKS     = {"ibias": 0.9, "vbp": 1.5, "vbc": 2.1, "vbn": 2.7}
CHANNEL    = N_RING[1] + RING
P_Y        = CHANNEL + 3.6 + RING_GAP + BAR + BAR_GAP
P_RING     = (P_Y - BAR_GAP - BAR - RING_GAP, P_Y + P_W + RING_GAP)
P_BAR_Y    = P_Y - BAR_GAP - BAR / 2
TOP        = P_RING[1] + RING + 0.6
RING_X     = 7.6      # inner edge of both rings
IBIAS_X    = RING_X + RING + 1.0


def row_width(devices):
    return sum(len(d[3]) * SD + (len(d[3]) - 1) * d[2] for d in devices) + (len(devices) - 1) * DEVICE_GAP


def track_y(net):
    return CHANNEL + TRACKS[net]


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------


def nmos_row(cell, risers):
    x = -row_width(NMOS) / 2
    for name, w, l, strips, gates in NMOS:
        y = N_Y + N_W - w
        centres, poles, (low, high) = mos(cell, x, y, w, l, strips)
        for net, pole in zip(gates, poles):
            rect(cell, "poly", pole - l / 2, N_Y + N_W, pole + l / 2, N_PAD_Y)
            poly_contact(cell, pole, N_PAD_Y)
            stack(cell, pole, N_PAD_Y, "li1", "met1")
            risers.append((net, pole, N_PAD_Y))
        for net, centre in zip(strips, centres):
            if net == "vss":
                vwire(cell, "li1", centre, N_RING[0] - RING / 2, low, CUT)
            elif net != "nref":
                risers.append((net, centre, high))
        x += len(strips) * SD + (len(strips) - 1) * l + DEVICE_GAP


def pmos_row(cell, risers):
    x = -row_width(PMOS) / 2
    poles = []
    for name, w, l, strips in PMOS:
        centres, (pole,), (low, high) = mos(cell, x, P_Y, w, l, strips, pmos=True)
        rect(cell, "poly", pole - l / 2, P_BAR_Y, pole + l / 2, P_Y)
        poles.append((pole, l))
        vwire(cell, "li1", centres[1], high, P_RING[1] + RING / 2, CUT)
        if strips[0] == "ibdac":
            vwire(cell, "met1", centres[0], low, TOP)
            label(cell, "text1", "ibdac", centres[0], TOP - 0.2)
        else:
            risers.append((strips[0], centres[0], low))
        x += len(strips) * SD + l + DEVICE_GAP

    # one gate bar, contacted under the xm3 diode
    first, last = poles[0], poles[-1]
    rect(cell, "poly", first[0] - first[1] / 2, P_BAR_Y - BAR / 2, last[0] + last[1] / 2, P_BAR_Y + BAR / 2)
    pole = poles[1][0]
    poly_contact(cell, pole, P_BAR_Y)
    stack(cell, pole, P_BAR_Y, "li1", "met1")
    risers.append(("vbp", pole, P_BAR_Y))


# ------------------------------------------------------------------------------
# Channel and ports
# ------------------------------------------------------------------------------


def channel(cell, risers):
    """met1 risers into the channel, one met2 track a net; vbn and vbc leave
    upward on met3."""
    for net, x, y in risers:
        vwire(cell, "met1", x, min(y, track_y(net) - 0.16), max(y, track_y(net) + 0.16))
    for net in TRACKS:
        xs = [x for name, x, _ in risers if name == net]
        ends = [-IBIAS_X] if net == "ibias" else []
        track(cell, track_y(net), xs, ends)

    for net, x in (("vbn", 1.0), ("vbc", -1.0)):
        stack(cell, x, track_y(net), "met2", "met3")
        vwire(cell, "met3", x, track_y(net), TOP, 0.3)
        label(cell, "text3", net, x, TOP - 0.2)
    label(cell, "text2", "ibias", -IBIAS_X, track_y("ibias"))


# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------


def draw(layout):
    cell = layout.create_cell("bias")
    risers = []
    nmos_row(cell, risers)
    pmos_row(cell, risers)
    channel(cell, risers)

    guard_ring(cell, -RING_X, N_RING[0], RING_X, N_RING[1])
    well_ring(cell, -RING_X, P_RING[0], RING_X, P_RING[1])
    label(cell, "text1", "vss", -RING_X - RING / 2, (N_RING[0] + N_RING[1]) / 2)
    label(cell, "text1", "vdd", -RING_X - RING / 2, (P_RING[0] + P_RING[1]) / 2)
    return cell
