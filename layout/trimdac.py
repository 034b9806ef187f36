# ------------------------------------------------------------------------------
# trimdac.py    trim DAC layout: units, buffers, dividers and filters
# ------------------------------------------------------------------------------

from shapes import (
    CUT, HEAD, LICON, RING, STRAP, TOP_STRIP, centred, cuts, guard_ring, heads, hwire, label,
    mtrack, poly_contact, rect, res_link, res_row, sink_row, stack, via1, via2, vwire,
)

# ------------------------------------------------------------------------------
# Unit array
# ------------------------------------------------------------------------------

# One row a line, its eleven active slots from left to right. A digit is the
# binary group of a unit, "h" and "H" the lower and upper sinks of the half
# unit and "-" a dummy. Every group is symmetric about the array's centre and
# every row about the vertical axis, so the centroids coincide.
ARRAY = (
    "55555555555",
    "54544544545",
    "-342313243-",
    "----h0H----",
    "-342313243-",
    "54544544545",
    "55555555555",
)

COLUMNS   = {"-": "dummy", "h": "lower", "H": "upper"}
PITCH     = 1.35        # sink columns, dummies at both row ends
PAIR      = 1.58        # steering pairs, out strips shared with the neighbour
ROW_PITCH = 33.0
RING_X    = 9.455       # inner edge of every ring in x, 0.27 um clear of an abutted slice's ring

# heights above a row's base
JOG       = 25.85
TRACKS    = {"vss_low": 26.45, "auxp": 26.87, "auxn": 27.29, "vss_high": 27.71}
BAND      = 28.2        # steering pair diffusion, w = 0.42
BAND_MID  = BAND + 0.21
GATE_PAD  = 29.0
SELECT    = 29.6        # first select track
TRACK     = 0.42        # met2 track pitch, 0.28 wide tracks

# vertical met3 lines; a select net that drives switches on auxp runs left
# of the axis and its complement at the mirror position
BUS = {"auxp": -0.35, "auxn": 0.35, "vbn_dac": -7.8, "ibdac": 7.8, "steer": 8.6}
SELECTS = (("bit5", "bit5_bar"), ("bit4", "bit4_bar"), ("bit3", "bit3_bar"), ("bit2", "bit2_bar"),
           ("bit1", "bit1_bar"), ("bit0", "bit0_bar"), ("cal_bar", "cal_true"))
BUS.update({net: side * (1.75 + 0.7 * order)
            for order, pair in enumerate(SELECTS) for side, net in zip((-1, 1), pair)})
SHIELDS = (-1.05, 1.05)

# ------------------------------------------------------------------------------
# Buffers, fan-out and resistors
# ------------------------------------------------------------------------------

INPUTS    = ("cal", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5")
OUTPUTS   = {"cal": ("cal_true", "cal_bar")}
OUTPUTS.update({f"trim{k}": (f"bit{k}", f"bit{k}_bar") for k in range(6)})
TILE      = 2.3         # buffer pitch
RING_LOW  = 1.0         # inner bottom edge of the buffer ring
NMOS1     = 2.0         # in -> bar NMOS; PMOS and the bar -> true NMOS above it
PMOS      = NMOS1 + 1.0
NMOS2     = NMOS1 + 2.8
RING_HIGH = NMOS2 + 0.42 + 0.55
FAN       = RING_HIGH + RING + 0.45
ARRAY_LOW = FAN + 13 * TRACK + 0.75
BASE      = ARRAY_LOW + 0.65
ARRAY_TOP = BASE + (len(ARRAY) - 1) * ROW_PITCH + SELECT + 7 * TRACK + 0.74

# each divider side holds vdd -> rp (two segments) -> aux -> rcm (seven) -> vss
RP_L      = 67.25       # 134.5 um in two segments
RCM_L     = 66.9        # 468.3 um in seven
SEGMENTS  = [RP_L, RP_L] + [RCM_L] * 7
RES_Y     = ARRAY_TOP + RING + 0.65 + RING + 0.6 + 0.2 + HEAD
CAP_W     = 8.6         # capm, 90.3 um2 each
CAP_H     = 10.5
CAP_X     = 0.6         # inner capm edge
CAP_Y     = RES_Y + 55.0


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def column_x(slot):
    return (slot - 5) * PITCH


def pair_x(slot):
    return (slot - 5) * PAIR


# ------------------------------------------------------------------------------
# Unit rows
# ------------------------------------------------------------------------------


def gate_net(kind, drain):
    """Select of the switch whose drain is the aux strip given."""
    if kind in "hH":
        return "cal_bar" if drain == "auxp" else "cal_true"
    return f"bit{kind}" if drain == "auxp" else f"bit{kind}_bar"


def unit_row(cell, row, pattern, reach):
    base = BASE + row * ROW_PITCH
    kinds = ["dummy"] + [COLUMNS.get(c, "unit") for c in pattern] + ["dummy"]
    xs = [column_x(slot) for slot in range(-1, 12)]
    sink, casc = sink_row(cell, base, xs, kinds, (-RING_X - RING / 2, RING_X + RING / 2))

    # gate sheets to the bias lines
    for (x, y), net in ((sink, "vbn_dac"), (casc, "ibdac")):
        via1(cell, x, y)
        mtrack(cell, y, x, BUS[net])
        via2(cell, BUS[net], y)

    # steering pairs and their drains
    gates = {}
    out_strips = {}
    for slot, kind in enumerate(pattern):
        if kind in "-h":
            continue
        x, mid = column_x(slot), pair_x(slot)
        vwire(cell, "met1", x, base + TOP_STRIP, base + JOG + 0.13)
        hwire(cell, "met1", base + JOG, min(x, mid) - 0.13, max(x, mid) + 0.13)
        vwire(cell, "met1", mid, base + JOG - 0.13, base + BAND_MID + 0.145)
        band_strip(cell, mid, base)
        for side in (-1, 1):
            strip = slot + (side + 1) // 2
            drain = "auxp" if strip % 2 == 0 else "auxn"
            out_strips[strip] = drain
            gates[mid + side * 0.395] = gate_net(kind, drain)

    # band diffusion, shared out strips and gates
    low, high = min(out_strips), max(out_strips)
    left, right = (low - 5.5) * PAIR - 0.145, (high - 5.5) * PAIR + 0.145
    rect(cell, "diff", left, base + BAND, right, base + BAND + 0.42)
    rect(cell, "nsdm", left - 0.125, base + BAND - 0.125, right + 0.125, base + BAND + 0.545)
    rect(cell, "lvtn", left - 0.18, base + BAND - 0.18, right + 0.18, base + BAND + 0.6)
    for strip, drain in out_strips.items():
        x = (strip - 5.5) * PAIR
        band_strip(cell, x, base)
        vwire(cell, "met1", x, base + TRACKS[drain] - 0.16, base + BAND_MID + 0.145)
        via1(cell, x, base + TRACKS[drain])
    for x in gates:
        rect(cell, "poly", x - 0.25, base + BAND - 0.13, x + 0.25, base + GATE_PAD + 0.165)
        poly_contact(cell, x, base + GATE_PAD)
        centred(cell, "mcon", x, base + GATE_PAD, CUT)

    # aux tracks between vss shields
    for name, y in TRACKS.items():
        if name.startswith("vss"):
            mtrack(cell, base + y, -RING_X - RING / 2, RING_X + RING / 2)
            for x in (-RING_X - RING / 2, RING_X + RING / 2):
                via1(cell, x, base + y)
            for x in SHIELDS:
                via2(cell, x, base + y)
        else:
            xs_net = [(s - 5.5) * PAIR for s, d in out_strips.items() if d == name]
            mtrack(cell, base + y, min(xs_net + [BUS[name]]), max(xs_net + [BUS[name]]))
            via2(cell, BUS[name], base + y)

    # select tracks, true before complement
    nets = sorted(set(gates.values()), key=lambda net: (abs(BUS[net]), BUS[net]))
    for track, net in enumerate(nets):
        y = base + SELECT + track * TRACK
        xs_net = [x for x, n in gates.items() if n == net]
        mtrack(cell, y, min(xs_net + [BUS[net]]), max(xs_net + [BUS[net]]))
        via2(cell, BUS[net], y)
        reach[net] = max(reach.get(net, 0), y)
        for x in xs_net:
            vwire(cell, "met1", x, base + GATE_PAD - 0.145, y + 0.16)
            via1(cell, x, y)

    # half unit: lower drain to the upper source under the row
    if "h" in pattern:
        lower, upper = column_x(pattern.index("h")), column_x(pattern.index("H"))
        y = base + 0.6
        vwire(cell, "met1", lower, y - 0.16, base + 20.56)
        vwire(cell, "met1", upper, base + 0.18, y + 0.16)
        for x in (lower, upper):
            via1(cell, x, y)
        mtrack(cell, y, lower, upper)


def band_strip(cell, x, base):
    centred(cell, "licon", x, base + BAND_MID, CUT)
    centred(cell, "li1", x, base + BAND_MID, CUT, 0.33)
    centred(cell, "mcon", x, base + BAND_MID, CUT)


def array(cell):
    reach = {}
    for row, pattern in enumerate(ARRAY):
        unit_row(cell, row, pattern, reach)
    guard_ring(cell, -RING_X, ARRAY_LOW, RING_X, ARRAY_TOP)

    # vertical lines
    top = BASE + (len(ARRAY) - 1) * ROW_PITCH
    for net in ("vbn_dac", "ibdac"):
        vwire(cell, "met3", BUS[net], 0, top + 22.86 + 0.2, 0.34)
    for x in SHIELDS:
        vwire(cell, "met3", x, BASE + TRACKS["vss_low"] - 0.2, top + TRACKS["vss_high"] + 0.2, 0.34)
    return reach


# ------------------------------------------------------------------------------
# Input buffers
# ------------------------------------------------------------------------------


def buffer(cell, x0):
    """in -> bar and bar -> true inverters; returns the in, bar and true points."""
    # devices
    rect(cell, "diff", x0, NMOS1, x0 + 1.72, NMOS1 + 0.42)
    rect(cell, "diff", x0, PMOS, x0 + 1.72, PMOS + 0.84)
    rect(cell, "diff", x0, NMOS2, x0 + 1.72, NMOS2 + 0.42)
    rect(cell, "poly", x0 + 0.36, NMOS1 - 0.615, x0 + 1.36, NMOS1 + 0.55)
    rect(cell, "poly", x0 + 0.36, NMOS1 + 0.55, x0 + 0.51, PMOS + 0.97)
    rect(cell, "poly", x0 + 1.21, PMOS - 0.13, x0 + 1.36, NMOS1 + 2.22)
    rect(cell, "poly", x0 + 0.36, NMOS1 + 2.22, x0 + 1.36, NMOS2 + 0.55)
    poly_contact(cell, x0 + 0.86, NMOS1 - 0.45)
    poly_contact(cell, x0 + 0.86, NMOS1 + 2.45)

    # strip contacts
    for x, y in ((0.18, NMOS1), (1.54, NMOS1), (0.18, NMOS2), (1.54, NMOS2)):
        centred(cell, "licon", x0 + x, y + 0.21, CUT)
    for x in (0.18, 0.86, 1.54):
        for y in (PMOS + 0.25, PMOS + 0.59):
            centred(cell, "licon", x0 + x, y, CUT)

    # li1: bar, true, steer and both vss strips
    vwire(cell, "li1", x0 + 0.18, NMOS1 + 0.045, NMOS1 + 2.535, CUT)
    hwire(cell, "li1", NMOS1 + 2.45, x0 + 0.18, x0 + 0.86, CUT)
    vwire(cell, "li1", x0 + 1.54, PMOS + 0.085, NMOS2 + 0.375, CUT)
    vwire(cell, "li1", x0 + 0.86, PMOS + 0.085, PMOS + 0.755, CUT)
    vwire(cell, "li1", x0 + 1.54, RING_LOW - RING / 2, NMOS1 + 0.375, CUT)
    vwire(cell, "li1", x0 + 0.18, NMOS2 + 0.045, RING_HIGH + RING / 2, CUT)

    # metal taps
    points = {"in": (x0 + 0.86, NMOS1 - 0.45), "bar": (x0 + 0.18, NMOS1 + 2.42),
              "true": (x0 + 1.54, NMOS2 + 0.21), "steer": (x0 + 0.86, PMOS + 0.42)}
    for x, y in points.values():
        centred(cell, "mcon", x, y, CUT)
    centred(cell, "met1", *points["steer"], STRAP, 0.37)
    return points


def buffers(cell):
    lows = [(k - 3) * TILE - 0.86 for k in range(len(INPUTS))]
    left, right = lows[0], lows[-1] + 1.72
    for y in (NMOS1, NMOS2):
        rect(cell, "nsdm", left - 0.125, y - 0.125, right + 0.125, y + 0.545)
    rect(cell, "psdm", left - 0.125, PMOS - 0.125, right + 0.125, PMOS + 0.965)

    # n-well with a tap at each end, steer along it
    tap = right + 0.48
    rect(cell, "nwell", -tap - 0.59, PMOS - 0.18, tap + 0.59, PMOS + 1.02)
    for side in (-1, 1):
        x = side * (tap + 0.205)
        rect(cell, "tap", x - 0.205, PMOS, x + 0.205, PMOS + 0.84)
        rect(cell, "nsdm", x - 0.33, PMOS - 0.125, x + 0.33, PMOS + 0.965)
        cuts(cell, "licon", x - CUT / 2, PMOS + 0.08, x + CUT / 2, PMOS + 0.76, CUT, LICON)
        vwire(cell, "li1", x, PMOS + 0.085, PMOS + 0.755, CUT)
        centred(cell, "mcon", x, PMOS + 0.42, CUT)
    hwire(cell, "met1", PMOS + 0.42, -tap - 0.41, BUS["steer"] + 0.16)
    stack(cell, BUS["steer"], PMOS + 0.42, "met1", "met3")
    vwire(cell, "met3", BUS["steer"], 0, PMOS + 0.42, 0.34)

    guard_ring(cell, -RING_X, RING_LOW, RING_X, RING_HIGH)

    # inputs up from the bottom edge, outputs up to the fan
    track = 0
    for name, x0 in zip(INPUTS, lows):
        points = buffer(cell, x0)
        x, y = points["in"]
        vwire(cell, "met1", x, 0, y + 0.145)
        label(cell, "text1", name, x, 0.2)
        for point, net in zip(("true", "bar"), OUTPUTS[name]):
            x, y = points[point]
            fan = FAN + track * TRACK
            vwire(cell, "met1", x, y - 0.145, fan + 0.16)
            via1(cell, x, fan)
            mtrack(cell, fan, x, BUS[net])
            via2(cell, BUS[net], fan)
            track += 1
            yield net, fan


# ------------------------------------------------------------------------------
# Dividers and filter capacitors
# ------------------------------------------------------------------------------


def dividers(cell):
    count = 2 * len(SEGMENTS)
    lengths = SEGMENTS + SEGMENTS[::-1]
    xs = res_row(cell, lengths, RES_Y)
    top = RES_Y + RP_L + HEAD + 0.2 + 0.6

    for side, aux in ((-1, "auxp"), (1, "auxn")):
        at = (lambda i: i) if side < 0 else (lambda i: count - 1 - i)

        # series links, rp then rcm
        for a, b in ((0, 1), (2, 3), (4, 5), (6, 7)):
            res_link(cell, xs, at(a), at(b), RES_Y, SEGMENTS[a], "top", "met1")
        for a, b in ((1, 2), (3, 4), (5, 6), (7, 8)):
            res_link(cell, xs, at(a), at(b), RES_Y, SEGMENTS[a], "bottom", "met1")

        # rcm to vss at the ring above
        x = xs[at(8)]
        vwire(cell, "li1", x, RES_Y + RCM_L + HEAD - 0.2, top + RING / 2, 0.19)

        # rp from vdd, on a met3 strip up to the capacitor plate
        _, outer = heads(RES_Y, RP_L, "bottom")
        stack(cell, xs[at(0)], outer, "li1", "met3")
        vwire(cell, "met3", xs[at(0)], outer - 0.25, CAP_Y, 1.0)

        # junction to the aux line, which turns to met4 here
        inner, _ = heads(RES_Y, RP_L, "bottom")
        x, y = xs[at(2)], RES_Y - 1.0
        vwire(cell, "met1", x, y - 0.16, inner)
        via1(cell, x, y)
        mtrack(cell, y, x, BUS[aux])
        via2(cell, BUS[aux], y)
        centred(cell, "via3", BUS[aux], y, 0.2)
        vwire(cell, "met3", BUS[aux], BASE + TRACKS["auxp"] - 0.2, y + 0.2, 0.34)
        edge = capacitor(cell, side, aux)
        vwire(cell, "met4", BUS[aux], y - 0.2, edge, 0.34)
        label(cell, "text4", aux, BUS[aux], edge - 0.2)


def capacitor(cell, side, aux):
    """xcp or xcn, bottom plate on vdd shared by both; returns the top edge."""
    x1 = CAP_X if side > 0 else -CAP_X - CAP_W
    rect(cell, "capm", x1, CAP_Y, x1 + CAP_W, CAP_Y + CAP_H)
    corner = (side * (CAP_X + 0.24), CAP_Y + 0.24)
    centred(cell, "via3", *corner, 0.2)
    centred(cell, "met4", *corner, 0.5)
    hwire(cell, "met4", corner[1], min(corner[0], BUS[aux]), max(corner[0], BUS[aux]), 0.5)
    return RES_Y + RP_L + HEAD + 0.2 + 0.6 + RING + 0.6


# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------


def draw(layout):
    cell = layout.create_cell("trimdac")

    reach = array(cell)
    for net, fan in buffers(cell):
        vwire(cell, "met3", BUS[net], fan - 0.2, reach[net] + 0.2, 0.34)

    dividers(cell)
    plate = CAP_W + CAP_X + 0.14
    rect(cell, "met3", -plate, CAP_Y - 0.14, plate, CAP_Y + CAP_H + 0.14)

    # vss from the buffer ring up to the array ring, and across to the divider ring
    bank_ring = RES_Y - HEAD - 0.2 - 0.6
    for side in (-1, 1):
        vwire(cell, "met1", side * (RING_X + RING / 2), RING_HIGH, ARRAY_LOW, RING)
        rect(cell, "met1", side * 7.625, ARRAY_TOP, side * (RING_X + RING), bank_ring)

    # bottom-edge pins
    for net in ("vbn_dac", "ibdac", "steer"):
        label(cell, "text3", net, BUS[net], 0.2)
    label(cell, "text1", "vss", -RING_X - RING / 2, BASE + 10)
    label(cell, "text3", "vdd", 0, CAP_Y + CAP_H / 2)
    return cell
