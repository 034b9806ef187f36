# ------------------------------------------------------------------------------
# dacref.py    trim DAC reference and steering supply layout
# ------------------------------------------------------------------------------

from shapes import (
    HEAD, RING, SINK_TOP, TOP_STRIP, centred, guard_ring, heads, hwire, label, mtrack, rect,
    res_link, res_row, sink_row, stack, via1, via2, vwire,
)

# ------------------------------------------------------------------------------
# Floorplan (um, x = 0 on the slice axis)
# ------------------------------------------------------------------------------

REFERENCE = 32          # unit sinks, eleven a row between two row-end dummies
SLOTS     = 11
PITCH     = 1.35
ROW_PITCH = 26.0
RING_X    = 9.465

# segment lengths: rbias 199.6, then vdd -> steer 360 and steer -> vss 842
RBIAS     = [49.9] * 4
UPPER     = [60.0] * 6
LOWER     = [70.25] + [70.15] * 10 + [70.25]
SEGMENTS  = RBIAS + UPPER + LOWER
RES_Y     = 3.5
RES_TOP   = RES_Y + max(SEGMENTS) + HEAD + 0.2 + 0.6     # inner edge of the bank ring

CAP_W     = 18.0        # 1.9 pF on steer
CAP_H     = 53.0
CAP_Y     = RES_Y + 2.0
CLEAR     = CAP_Y + CAP_H + 1.8                         # met3 may start here

UNIT_LOW  = RES_TOP + RING + 0.65 + RING
BASE      = UNIT_LOW + 0.65

# pins face the trim DAC above, on met3
BUS = {"vbn_dac": -7.8, "ibdac": 7.8, "steer": 8.6}


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def rows():
    """Slot patterns, "u" a reference unit and "-" a filler dummy.

    Fillers go to the centre slot of the middle rows, so the reference's
    centroid stays at the array's centre."""
    count = -(-REFERENCE // SLOTS)
    patterns = [["u"] * SLOTS for _ in range(count)]
    spare = count * SLOTS - REFERENCE
    middle = sorted(range(count), key=lambda row: abs(row - (count - 1) / 2))
    for row in middle[:spare]:
        patterns[row][SLOTS // 2] = "-"
    return patterns


# ------------------------------------------------------------------------------
# Reference units
# ------------------------------------------------------------------------------


def units(cell):
    patterns = rows()
    xs = [(slot - SLOTS // 2) * PITCH for slot in range(-1, SLOTS + 1)]
    for row, pattern in enumerate(patterns):
        base = BASE + row * ROW_PITCH
        kinds = ["dummy"] + ["unit" if c == "u" else "dummy" for c in pattern] + ["dummy"]
        sink, casc = sink_row(cell, base, xs, kinds, (-RING_X - RING / 2, RING_X + RING / 2))

        # drains and sink gates on vbn_dac, cascode gates on ibdac
        rail = base + TOP_STRIP
        vwire(cell, "met1", sink[0], sink[1], rail + 0.13)
        hwire(cell, "met1", rail, sink[0] - 0.13, xs[-2] + 0.13)
        stack(cell, BUS["vbn_dac"], rail, "met1", "met3")
        via1(cell, *casc)
        mtrack(cell, casc[1], casc[0], BUS["ibdac"])
        via2(cell, BUS["ibdac"], casc[1])

    top = BASE + (len(patterns) - 1) * ROW_PITCH + SINK_TOP + 0.6
    guard_ring(cell, -RING_X, UNIT_LOW, RING_X, top)
    return top + RING + 0.125


# ------------------------------------------------------------------------------
# Resistors and capacitor
# ------------------------------------------------------------------------------


def resistors(cell):
    xs = res_row(cell, SEGMENTS, RES_Y)
    last = len(SEGMENTS) - 1

    # series links, each pair of equal length
    bottoms = [(0, 1), (2, 3)] + [(i, i + 1) for i in range(4, 9, 2)] + [(i, i + 1) for i in range(10, last, 2)]
    tops = [(1, 2)] + [(i, i + 1) for i in range(5, 8, 2)] + [(i, i + 1) for i in range(11, last - 1, 2)]
    for a, b in bottoms:
        res_link(cell, xs, a, b, RES_Y, SEGMENTS[a], "bottom", "met1")
    for a, b in tops:
        res_link(cell, xs, a, b, RES_Y, SEGMENTS[a], "top", "met1")

    # rbias ends up to their lines, clear of the capacitor plate
    _, outer = heads(RES_Y, RBIAS[0], "top")
    for position in (0, 3):
        stack(cell, xs[position], outer, "li1", "met1")
    vwire(cell, "met1", xs[0], outer, CLEAR + 0.16)
    stack(cell, xs[0], CLEAR, "met1", "met3")
    hwire(cell, "met3", CLEAR, BUS["vbn_dac"], xs[0], 0.5)
    vwire(cell, "met1", xs[3], outer, CLEAR + 0.76)
    via1(cell, xs[3], CLEAR + 0.6)
    mtrack(cell, CLEAR + 0.6, xs[3], BUS["ibdac"])
    via2(cell, BUS["ibdac"], CLEAR + 0.6)

    # vdd on the first upper segment
    _, outer = heads(RES_Y, UPPER[0], "top")
    stack(cell, xs[4], outer, "li1", "met1")
    label(cell, "text1", "vdd", xs[4], outer)

    # steer junction, upper (60) to lower (70.25)
    _, junction = heads(RES_Y, LOWER[0], "top")
    stack(cell, xs[9], outer, "li1", "met1")
    stack(cell, xs[10], junction, "li1", "met2")
    vwire(cell, "met1", xs[9], outer, junction + 0.16)
    hwire(cell, "met1", junction, xs[9], xs[10])
    mtrack(cell, junction, xs[10], BUS["steer"])
    via2(cell, BUS["steer"], junction)

    # lower end to the ring above
    vwire(cell, "li1", xs[last], RES_Y + LOWER[-1] + HEAD - 0.2, RES_TOP + RING / 2, 0.19)


def capacitor(cell):
    """xcsteer, top plate on steer and bottom plate on vss."""
    x1 = -CAP_W / 2
    rect(cell, "capm", x1, CAP_Y, x1 + CAP_W, CAP_Y + CAP_H)
    rect(cell, "met3", x1 - 0.14, CAP_Y - 0.14, x1 + CAP_W + 0.14, CAP_Y + CAP_H + 0.14)
    corner = (BUS["steer"], CAP_Y + CAP_H - 0.3)
    centred(cell, "via3", *corner, 0.2)
    vwire(cell, "met4", BUS["steer"], corner[1] - 0.25, CLEAR + 0.25, 0.5)
    centred(cell, "via3", BUS["steer"], CLEAR, 0.2)

    # bottom plate down to the bank ring at both sides, vias clear of capm
    for side in (-1, 1):
        stack(cell, side * 9.2, CAP_Y - 0.6, "met1", "met3")
        rect(cell, "met3", side * 8.6, CAP_Y - 0.85, side * 9.45, CAP_Y - 0.14)
    label(cell, "text3", "vss", 0, CAP_Y + CAP_H / 2)


# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------


def draw(layout):
    cell = layout.create_cell("dacref")
    resistors(cell)
    capacitor(cell)
    top = units(cell)

    # lines up to the top edge
    vwire(cell, "met3", BUS["vbn_dac"], CLEAR - 0.25, top, 0.34)
    vwire(cell, "met3", BUS["ibdac"], CLEAR + 0.4, top, 0.34)
    vwire(cell, "met3", BUS["steer"], CLEAR - 0.2, top, 0.34)
    for net, x in BUS.items():
        label(cell, "text3", net, x, top - 0.2)

    # the bank ring joins the unit ring on met1
    for side in (-1, 1):
        rect(cell, "met1", side * 9.025, RES_TOP, side * (RING_X + RING), UNIT_LOW)
    return cell
