# ------------------------------------------------------------------------------
# top.py    column slice, reference tile, whole comparator and array
# ------------------------------------------------------------------------------

import importlib

import klayout.db as db

from shapes import LAYERS, PADS, centred, hwire, label, rect, stack, vwire

BLOCKS = ("inswitch", "preamp", "latch", "trimdac", "dacref", "bias")
CELLS  = ("chukar_slice", "chukar_tile", "chukar", "chukar_array3")

# ------------------------------------------------------------------------------
# Floorplan (um, x = 0 on the axis, y = 0 on the bottom edge of each cell)
# ------------------------------------------------------------------------------

EDGE      = 10.0
PITCH     = 2 * EDGE

# slice, from the bottom: line band, trim DAC, latch (mirrored), preamp, input switches
TRIMDAC_Y = 9.0
LATCH_Y   = 337.405
PREAMP_Y  = 399.28
SWITCH_Y  = 422.865
GAP_LOW   = 329.42     # trim DAC top, first gap up to the latch
GAP_HIGH  = 419.865    # preamp top, last gap up to the input switches

# horizontal lines of the band, met2, pins on both side edges
LINES = {"vss": 1.0, "vdd": 2.0, "vbn": 3.0, "vbc": 4.0, "steer": 5.0, "ibdac": 6.0, "vbn_dac": 7.0}
LINE_W = 0.4
CAL_JOG = 8.0

# trim DAC pins at its bottom edge (met1) and its bias lines (met3)
TRIM_PINS = {"cal": -6.9, "trim0": -4.6, "trim1": -2.3, "trim2": 0.0, "trim3": 2.3, "trim4": 4.6, "trim5": 6.9}
BIAS_LINES = {"vbn_dac": (-7.97, -7.63), "ibdac": (7.63, 7.97), "steer": (8.35, 8.85)}

# met4 tracks, distances from the axis
OUT_X     = 9.7        # out on the right, outb on the left
BIAS_X    = 3.45       # vbn right, vbc left, over the trim DAC and the tile
BIAS_UP_X = 6.2        # the same above the trim DAC, down onto the preamp tail pads
AUX_X     = 4.2        # auxp left, auxn right, from the trim DAC up to the preamp
SHIELDS   = (3.5, 4.9) # vss either side of each aux line
GUARD_X   = 9.04       # vdd between the aux filter capacitors and out/outb
INPUT_X   = 9.55       # inp_i left, inn_i right, over the preamp's top

# met5 tracks
VDD5      = 8.0
CAL5_LOW  = 4.8        # cal over the trim DAC
CAL5_HIGH = 1.6        # cal from the latch up
VSS5      = 1.6        # vss into the tile only
M5        = 1.6

# tile: bias at the bottom, dacref above it, as tall as the drawn reference
DACREF_Y  = 23.0

# whole comparator: a band of pin lines between the tile and the slice
JUNCTION  = 8.0
JUNCTION_LINES = {"cal": 7.0, "trim0": 6.0, "trim1": 5.0, "trim2": 4.0,
                  "trim5": 7.0, "trim4": 6.0, "trim3": 5.0}

# ------------------------------------------------------------------------------
# Vias and tracks
# ------------------------------------------------------------------------------


def via4(cell, x, y):
    """met4 to met5, with met4 and met5 pads."""
    centred(cell, "met4", x, y, 1.18)
    centred(cell, "via4", x, y, 0.8)
    centred(cell, "met5", x, y, M5)


def up_to_met5(cell, x, y, low, via_x=None):
    """Stack from low to met4 at x, then via4 at via_x on the same height."""
    via_x = x if via_x is None else via_x
    stack(cell, x, y, low, "met4")
    hwire(cell, "met4", y, min(x, via_x), max(x, via_x), PADS["met4"])
    via4(cell, via_x, y)


def m4(cell, x, y1, y2, width=0.3):
    vwire(cell, "met4", x, min(y1, y2), max(y1, y2), width)


def m4h(cell, y, x1, x2, width=0.3):
    hwire(cell, "met4", y, min(x1, x2) - width / 2, max(x1, x2) + width / 2, width)


def m5(cell, x, y1, y2):
    vwire(cell, "met5", x, min(y1, y2), max(y1, y2), M5)


def place(cell, block, x, y, mirror=False):
    transform = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
    cell.insert(db.DCellInstArray(block.cell_index(), transform))


def both(name, left, right):
    """Net names of the left and right member of a mirror pair."""
    return {-1: left, 1: right}[name]


def edge_fill(cell, block, y, mirror):
    """Carries a block's wells and implants out to the side edges, so that
    abutted slices join them rather than leave a gap under their spacing."""
    layout = cell.layout()
    for name in ("nwell", "nsdm", "psdm"):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        region = db.Region(block.begin_shapes_rec(index)).merged()
        for polygon in region.each():
            box = polygon.bbox().to_dtype(layout.dbu)
            for side, outer in ((1, box.right), (-1, -box.left)):
                if EDGE - 0.2 < outer < EDGE:
                    rect(cell, name, side * outer, y + box.bottom, side * EDGE, y + box.top)


# ------------------------------------------------------------------------------
# Column slice
# ------------------------------------------------------------------------------


def band(cell):
    """Lines across the bottom, the trim DAC pins down to the edge, and the
    supply, bias and cal stacks onto the lines."""
    for net, y in LINES.items():
        hwire(cell, "met2", y, -EDGE, EDGE, LINE_W)
        for side in (-1, 1):
            label(cell, "text2", net, side * (EDGE - 0.2), y)

    for net, x in TRIM_PINS.items():
        vwire(cell, "met1", x, 0, TRIMDAC_Y + 0.5)
        label(cell, "text1", net, x, 0.2)
    for net, (x1, x2) in BIAS_LINES.items():
        rect(cell, "met3", x1, 0, x2, TRIMDAC_Y + 0.5)
        stack(cell, (x1 + x2) / 2, LINES[net], "met2", "met3")
        label(cell, "text3", net, (x1 + x2) / 2, 0.2)

    for side in (-1, 1):
        # vss from the trim DAC's ring, vdd up to its met5 line
        rect(cell, "met1", side * 9.455, LINES["vss"] - 0.2, side * 9.865, TRIMDAC_Y + 1.0)
        stack(cell, side * 9.66, LINES["vss"], "met1", "met2")
        up_to_met5(cell, side * 7.0, LINES["vdd"], "met2", side * VDD5)
        up_to_met5(cell, side * VSS5, LINES["vss"], "met2")
        m5(cell, side * VSS5, 0, LINES["vss"] + 1.6)
        m5(cell, side * VDD5, 0, SWITCH_Y + 21.3)
        label(cell, "text5", "vss", side * VSS5, 0.4)
        label(cell, "text5", "vdd", side * VDD5, 0.4)

    # vbn and vbc up to their met4 tracks
    for side, net in ((1, "vbn"), (-1, "vbc")):
        stack(cell, side * BIAS_X, LINES[net], "met2", "met4")
        label(cell, "text4", net, side * BIAS_X, 0.2)

    # cal joins its met5 pair through a bar under the trim DAC
    x = TRIM_PINS["cal"]
    stack(cell, x, CAL_JOG, "met1", "met2")
    hwire(cell, "met2", CAL_JOG, x, -5.3, PADS["met2"])
    stack(cell, -5.3, CAL_JOG, "met2", "met4")
    rect(cell, "met4", -5.55, CAL_JOG - 0.25, -CAL5_LOW + 0.59, CAL_JOG + 1.99)
    via4(cell, -CAL5_LOW, CAL_JOG + 1.4)
    rect(cell, "met5", -CAL5_LOW - M5 / 2, CAL_JOG + 0.6, CAL5_LOW + M5 / 2, CAL_JOG + 2.2)


def trim_region(cell):
    top = GAP_LOW
    for side in (-1, 1):
        # out and outb, vbn and vbc, cal on met5 over the trim DAC
        m4(cell, side * OUT_X, 0, 333.65)
        m4(cell, side * BIAS_X, 0, 330.35)
        m5(cell, side * CAL5_LOW, CAL_JOG + 0.6, 331.6)

        # vdd from the divider's met3 plane, and vdd guards between the aux
        # filter capacitors and out/outb along the capacitors
        up_to_met5(cell, side * 6.0, TRIMDAC_Y + 280.0, "met3", side * VDD5)
        m4(cell, side * GUARD_X, TRIMDAC_Y + 279.7, top, 0.34)
        rect(cell, "met4", side * 8.5, TRIMDAC_Y + 279.41, side * (GUARD_X + 0.17), TRIMDAC_Y + 280.59)


def gap_low(cell):
    """Between the trim DAC and the latch: aux, bias and out jogs, cal's met5
    jog, and vss from the divider ring to the latch's bottom rail."""
    for side in (-1, 1):
        # aux from the trim DAC's met4 pair out to its tracks
        inner, outer = sorted((side * 0.18, side * 1.09))
        rect(cell, "met4", inner, GAP_LOW - 0.1, outer, 331.35)
        rect(cell, "met4", min(side * 0.18, side * (AUX_X + 0.15)), 331.05,
             max(side * 0.18, side * (AUX_X + 0.15)), 331.35)
        m4(cell, side * AUX_X, 331.05, PREAMP_Y + 1.525 + 0.15)

        # vbn and vbc out to the preamp pads
        m4h(cell, 330.2, side * BIAS_X, side * BIAS_UP_X)
        m4(cell, side * BIAS_UP_X, 330.05, PREAMP_Y - (13.945 if side > 0 else 7.0))

        # cal moves in toward the axis above the trim DAC
        rect(cell, "met5", side * (CAL5_HIGH - M5 / 2), 330.0, side * (CAL5_LOW + M5 / 2), 331.6)
        m5(cell, side * CAL5_HIGH, 330.0, SWITCH_Y + 9.01 + 0.8)

        # vss: divider ring to the latch rail
        rect(cell, "met1", side * 7.625, GAP_LOW - 1.0, side * 8.035, LATCH_Y - 1.45)

    # out (right, the mirrored latch's) and outb down to their tracks
    for x, side, width in ((7.46, 1, (7.045, 7.875)), (-7.715, -1, (-7.875, -7.555))):
        rect(cell, "met2", width[0], 333.2, width[1], LATCH_Y)
        stack(cell, x, 333.5, "met2", "met4")
        m4h(cell, 333.5, x, side * OUT_X)


def latch_region(cell):
    for side in (-1, 1):
        # aux shields, tied to the latch's full-width vss track
        for x in SHIELDS:
            m4(cell, side * x, 331.8, PREAMP_Y + 0.6, 0.34)
            y = LATCH_Y + 11.92
            centred(cell, "met2", side * x, y, 0.4, 0.28)
            centred(cell, "via2", side * x, y, 0.2)
            centred(cell, "met3", side * x, y, 0.5)
            centred(cell, "via3", side * x, y, 0.2)

        # vdd bar up to met5 beside the rail, clk out to the edges
        up_to_met5(cell, side * 8.7, LATCH_Y + 8.155, "met1", side * VDD5)
        rect(cell, "met2", side * 9.93, LATCH_Y + 4.73, side * EDGE, LATCH_Y + 4.99)
        label(cell, "text2", "clk", side * (EDGE - 0.05), LATCH_Y + 4.86)


def gap_mid(cell):
    """Between the latch and the preamp: outputs down to the latch inputs,
    vss from the latch's top rail to the preamp's spine."""
    for side in (-1, 1):
        rect(cell, "met2", side * 3.325, LATCH_Y + 18.6, side * 3.585, 358.2)
        stack(cell, side * 3.455, 358.0, "met2", "met3")
        rect(cell, "met3", side * 3.0, 357.75, side * 3.705, 358.25)
        rect(cell, "met3", side * 3.0, 357.75, side * 3.3, PREAMP_Y - 2.2)
        rect(cell, "met1", side * 9.0, LATCH_Y + 17.0, side * 9.41, PREAMP_Y - 31.0)


def preamp_region(cell):
    for side in (-1, 1):
        # bias, aux and input pads
        if side > 0:
            stack(cell, BIAS_UP_X, PREAMP_Y - 13.945, "met1", "met4")
        else:
            stack(cell, -BIAS_UP_X, PREAMP_Y - 7.0, "met1", "met4")
        y = PREAMP_Y + 1.525
        m4h(cell, y, side * AUX_X, side * 5.885)
        stack(cell, side * 5.885, y, "met1", "met4")
        stack(cell, side * 4.9, PREAMP_Y - 9.0, "met2", "met4")

        # low enough to clear the output capacitors' plates
        y = PREAMP_Y + 2.4
        stack(cell, side * 8.5, y, "met1", "met4")
        m4h(cell, y, side * 8.5, side * INPUT_X)
        m4(cell, side * INPUT_X, y - 0.15, 421.55)

        # vdd from the capacitor legs, vss on up from the spine
        up_to_met5(cell, side * 7.6, PREAMP_Y + 15.0, "met3", side * VDD5)
        rect(cell, "met1", side * 9.0, PREAMP_Y + 12.0, side * 9.41, 422.0)


def gap_high(cell):
    """Between the preamp and the input switches: inputs over to the switch
    outputs, vss across to the switches' ring."""
    for side in (-1, 1):
        m4h(cell, 421.4, side * INPUT_X, side * 3.4)
        m4(cell, side * 3.4, 421.25, SWITCH_Y + 1.25)
        centred(cell, "via3", side * 3.4, SWITCH_Y + 1.0, 0.2)
        centred(cell, "met3", side * 3.4, SWITCH_Y + 1.0, 0.32, 0.5)
        centred(cell, "met4", side * 3.4, SWITCH_Y + 1.0, 0.5)
        rect(cell, "met1", side * 7.1, 421.6, side * 9.41, 422.0)
        rect(cell, "met1", side * 7.1, 421.6, side * 7.51, SWITCH_Y + 1.0)


def switch_region(cell):
    for side in (-1, 1):
        # cal from its met5 pair down to the switches' line
        y = SWITCH_Y + 9.01
        stack(cell, side * 4.5, y, "met2", "met4")
        hwire(cell, "met4", y, side * CAL5_HIGH, side * 4.5, PADS["met4"])
        via4(cell, side * CAL5_HIGH, y)

        # vdd ring up to met5
        up_to_met5(cell, side * 7.3, SWITCH_Y + 20.5, "met1", side * VDD5)

    for net, y in (("cal", 9.01), ("vcal", 10.01), ("inn", 21.81)):
        for side in (-1, 1):
            label(cell, "text2", net, side * (EDGE - 0.05), SWITCH_Y + y)
    label(cell, "text3", "inp", -5.6, SWITCH_Y + 22.21)


def slice_cell(layout, blocks):
    cell = layout.create_cell("chukar_slice")
    place(cell, blocks["trimdac"], 0, TRIMDAC_Y)
    place(cell, blocks["latch"], 0, LATCH_Y, mirror=True)
    place(cell, blocks["preamp"], 0, PREAMP_Y)
    place(cell, blocks["inswitch"], 0, SWITCH_Y)
    edge_fill(cell, blocks["trimdac"], TRIMDAC_Y, False)
    edge_fill(cell, blocks["latch"], LATCH_Y, True)

    band(cell)
    trim_region(cell)
    gap_low(cell)
    latch_region(cell)
    gap_mid(cell)
    preamp_region(cell)
    gap_high(cell)
    switch_region(cell)

    for side, net in ((1, "out"), (-1, "outb")):
        label(cell, "text4", net, side * OUT_X, 0.2)
    return cell


# ------------------------------------------------------------------------------
# Reference tile
# ------------------------------------------------------------------------------


def tile_height(dacref):
    return DACREF_Y + dacref.dbbox().top


def tile_cell(layout, blocks, tile_h):
    cell = layout.create_cell("chukar_tile")
    place(cell, blocks["bias"], 0, 0)
    place(cell, blocks["dacref"], 0, DACREF_Y)

    for side, net in ((1, "vbn"), (-1, "vbc")):
        # bias outputs up over the reference to the top edge
        rect(cell, "met3", side * 0.75, 19.0, side * 1.25, 21.75)
        stack(cell, side * 1.0, 21.5, "met3", "met4")
        m4h(cell, 21.5, side * 1.0, side * BIAS_X)
        m4(cell, side * BIAS_X, 21.35, tile_h)
        label(cell, "text4", net, side * BIAS_X, tile_h - 0.2)

        # supplies: both vdd lines meet on the bias ring, and so do both vss
        stack(cell, side * 7.805, 15.455, "met1", "met4")
        via4(cell, side * VDD5, 15.455)
        m5(cell, side * VDD5, 14.655, tile_h)
        stack(cell, side * 7.805, 4.555, "met1", "met4")
        via4(cell, side * VDD5, 4.555)
        rect(cell, "met5", side * (VSS5 - M5 / 2), 3.755, side * (VDD5 + M5 / 2), 5.355)
        m5(cell, side * VSS5, 3.755, tile_h)
        label(cell, "text5", "vdd", side * VDD5, tile_h - 0.4)
        label(cell, "text5", "vss", side * VSS5, tile_h - 0.4)

        # the reference's vss ring down the side edge to the bias ring
        rect(cell, "met1", side * 9.6, 4.35, side * 9.875, DACREF_Y + 100.0)
        rect(cell, "met1", side * 7.6, 4.35, side * 9.875, 4.75)

    # ibdac from the bias over to the reference's line
    vwire(cell, "met1", 4.1, 19.0, 20.5)
    stack(cell, 4.1, 20.2, "met1", "met4")
    m4h(cell, 20.2, 4.1, 5.5)
    m4(cell, 5.5, 20.05, DACREF_Y + 70.15)
    m4h(cell, DACREF_Y + 70.0, 5.5, 7.8)
    centred(cell, "via3", 7.8, DACREF_Y + 70.0, 0.2)
    centred(cell, "met4", 7.8, DACREF_Y + 70.0, 0.5)

    # the reference's vdd over to the left vdd line
    stack(cell, -4.55, DACREF_Y + 65.3, "met1", "met4")
    hwire(cell, "met4", DACREF_Y + 65.3, -VDD5, -4.55, PADS["met4"])
    via4(cell, -VDD5, DACREF_Y + 65.3)

    # ibias in from the left edge
    rect(cell, "met2", -EDGE, 9.68, -9.0, 9.94)
    label(cell, "text2", "ibias", -EDGE + 0.2, 9.81)
    for net, (x1, x2) in BIAS_LINES.items():
        label(cell, "text3", net, (x1 + x2) / 2, tile_h - 0.2)
    return cell


# ------------------------------------------------------------------------------
# Whole comparator and array
# ------------------------------------------------------------------------------


def top_cell(layout, slice_, tile, tile_h):
    cell = layout.create_cell("chukar")
    base = tile_h + JUNCTION
    place(cell, tile, 0, 0)
    place(cell, slice_, 0, base)

    # lines through the junction
    for net, (x1, x2) in BIAS_LINES.items():
        rect(cell, "met3", x1, tile_h - 0.3, x2, base + 0.3)
    for side in (-1, 1):
        m4(cell, side * BIAS_X, tile_h - 0.3, base + 0.3)
        m5(cell, side * VDD5, tile_h - 0.3, base + 0.3)
        m5(cell, side * VSS5, tile_h - 0.3, base + 0.3)

    # trim and cal lines out to the side edges, out and outb beside them
    for net, x in TRIM_PINS.items():
        y = tile_h + JUNCTION_LINES[net]
        side = -1 if x <= 0 else 1
        vwire(cell, "met1", x, y - 0.2, base + 0.3)
        stack(cell, x, y, "met1", "met2")
        hwire(cell, "met2", y, min(x, side * EDGE), max(x, side * EDGE), LINE_W)
        label(cell, "text2", net, side * (EDGE - 0.2), y)
    for side, net in ((1, "out"), (-1, "outb")):
        y = tile_h + 1.0
        m4(cell, side * OUT_X, y - 0.15, base + 0.3)
        rect(cell, "met4", side * (OUT_X - 0.15), y - 0.15, side * EDGE, y + 0.15)
        label(cell, "text4", net, side * (EDGE - 0.1), y)

    # ports of the slice and the tile
    for net, y in (("vss", LINES["vss"]), ("vdd", LINES["vdd"])):
        label(cell, "text2", net, -(EDGE - 0.2), base + y)
    for net, y in (("cal", 9.01), ("vcal", 10.01), ("inn", 21.81)):
        label(cell, "text2", net, -(EDGE - 0.05), base + SWITCH_Y + y)
    label(cell, "text2", "clk", -(EDGE - 0.05), base + LATCH_Y + 4.86)
    label(cell, "text3", "inp", -5.6, base + SWITCH_Y + 22.21)
    label(cell, "text2", "ibias", -EDGE + 0.2, 9.81)
    return cell


def array_cell(layout, slice_, count=3):
    cell = layout.create_cell(f"chukar_array{count}")
    left = -(count - 1) * EDGE
    for column in range(count):
        x = left + column * PITCH
        place(cell, slice_, x, 0)
        for net, y in [(name, 0.2) for name in TRIM_PINS if name != "cal"]:
            label(cell, "text1", f"c{column}_{net}", x + TRIM_PINS[net], y)
        label(cell, "text4", f"c{column}_out", x + OUT_X, 0.2)
        label(cell, "text4", f"c{column}_outb", x - OUT_X, 0.2)
        label(cell, "text3", f"c{column}_inp", x - 5.6, SWITCH_Y + 22.21)

    # shared lines at the array's side edges
    outer = left - EDGE
    for net, y in LINES.items():
        label(cell, "text2", net, outer + 0.2, y)
    for net, y in (("cal", 9.01), ("vcal", 10.01), ("inn", 21.81)):
        label(cell, "text2", net, outer + 0.05, SWITCH_Y + y)
    label(cell, "text2", "clk", outer + 0.05, LATCH_Y + 4.86)
    return cell


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------


def draw_all(layout):
    """Draws every block and every top cell into one layout; returns the
    top cells by name."""
    blocks = {name: importlib.import_module(name).draw(layout) for name in BLOCKS}
    slice_ = slice_cell(layout, blocks)
    tile_h = tile_height(blocks["dacref"])
    tile = tile_cell(layout, blocks, tile_h)
    return {"chukar_slice": slice_, "chukar_tile": tile, "chukar": top_cell(layout, slice_, tile, tile_h),
            "chukar_array3": array_cell(layout, slice_)}
