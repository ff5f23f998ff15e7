#!/usr/bin/env python3
"""puncap_input layout"""
from pathlib import Path

import gdstk

# sky130 layers (number, datatype)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
POLY = (66, 20)
NPC = (95, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LABEL = {MET3: (70, 5)}

# cut size and pitch
CUTS = {
    LICON: (0.17, 0.34),
    MCON: (0.17, 0.36),
    VIA1: (0.15, 0.32),
    VIA2: (0.20, 0.40),
    VIA3: (0.20, 0.40),
}

# via stack, with the larger enclosure of each via by its two metals
STACK = [MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4]
ENCLOSURE = {VIA1: 0.085, VIA2: 0.085, VIA3: 0.09}

# devices
FINGER_WIDTH = 5.0
INPUT_LENGTH = 1.0
INPUT_GAP = 0.38
INPUT_ROWS = 8
INPUT_GATES = 224
DUMMY_GATES = 2
CASCODE_LENGTH = 1.0
CASCODE_GAP = 0.38
CASCODE_ROWS = 4
CASCODE_GATES = 200
CAP_SIDE = 30.47
CAP_GAP = 3.0
TOP_CONTACT = 1.2

# row cross-section, from the bottom edge of the diffusion
GATE_BAR = (-1.0, -0.35)
GATE_RAIL = (-1.4, -0.35)
BOTTOM_RAIL = (-2.35, -1.4)
INPUT_TAP = (-2.3, -1.6)
CASCODE_TAP = (-3.45, -2.75)
TOP_RAIL = (5.6, 8.1)
RAIL_GAP = 0.4
INPUT_PITCH = TOP_RAIL[1] + RAIL_GAP - BOTTOM_RAIL[0]
CASCODE_PITCH = TOP_RAIL[1] + RAIL_GAP - CASCODE_TAP[0]

# floorplan
RING_GAP = 1.0
RING_WIDTH = 0.7
TRUNK_WIDTH = 4.0
TRUNK_GAP = 1.0
CAP_CLEARANCE = 2.0


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1):
    """Fills a box with the largest centred array of cuts that fits in it."""
    size, pitch = CUTS[layer]
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            box(cell, layer, x, y, x + size, y + size)


def via_stack(cell, bottom, top, x0, y0, x1, y1):
    """Joins two metals over a box, with every metal and cut between them."""
    for layer in STACK[STACK.index(bottom):STACK.index(top) + 1]:
        if layer in ENCLOSURE:
            margin = ENCLOSURE[layer]
            cuts(cell, layer, x0 + margin, y0 + margin, x1 - margin, y1 - margin)
        else:
            box(cell, layer, x0, y0, x1, y1)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def tap_strip(cell, x0, y0, x1, y1):
    """Draws a contacted p-tap covered by li and met1."""
    box(cell, TAP, x0, y0, x1, y1)
    box(cell, PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(cell, LICON, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    box(cell, LI, x0, y0, x1, y1)
    cuts(cell, MCON, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
    box(cell, MET1, x0, y0, x1, y1)


def row_width(gates, length, gap, dummies):
    return (gates + 2 * dummies) * (length + gap) + gap


def transistor_row(cell, x0, y0, gates, length, gap, dummies):
    """Draws one row of gate fingers on one continuous diffusion.

    Region i lies left of finger i. Counted from the first active finger, even regions
    are sources and odd ones drains. The dummy fingers at both ends and the regions
    beside them go with the sources. Sources run down to the bottom rail in met1, drains
    run up to the top rail, and the gate bar below the diffusion is taken up to met2 in
    pads between the source strips.
    """
    total = gates + 2 * dummies
    pitch = length + gap
    width = row_width(gates, length, gap, dummies)
    top = y0 + FINGER_WIDTH
    box(cell, DIFF, x0, y0, x0 + width, top)
    box(cell, NSDM, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, top + 0.125)

    # draw the fingers and their gate bars
    def finger_left(index):
        return x0 + index * pitch + gap

    for index in range(total):
        left = finger_left(index)
        box(cell, POLY, left, y0 + GATE_BAR[1], left + length, top + 0.15)
    groups = [(dummies, dummies + gates - 1)]
    if dummies:
        groups += [(0, dummies - 1), (total - dummies, total - 1)]
    for first, last in groups:
        box(cell, POLY, finger_left(first), y0 + GATE_BAR[0], finger_left(last) + length, y0 + GATE_BAR[1])
    box(cell, NPC, x0, y0 + GATE_BAR[0] - 0.1, x0 + width, y0 + GATE_BAR[1] + 0.1)
    bar_bottom, bar_top = y0 + GATE_BAR[0], y0 + GATE_BAR[1]
    bar_middle = (bar_bottom + bar_top) / 2

    # contact the sources and drains
    for region in range(total + 1):
        middle = x0 + region * pitch + gap / 2
        cuts(cell, LICON, middle - 0.085, y0 + 0.12, middle + 0.085, top - 0.12)
        box(cell, LI, middle - 0.085, y0 + 0.125, middle + 0.085, top - 0.125)
        cuts(cell, MCON, middle - 0.085, y0 + 0.2, middle + 0.085, top - 0.2)
        drain = dummies < region < total - dummies and (region - dummies) % 2 == 1
        if drain:
            box(cell, MET1, middle - 0.13, y0 + 0.195, middle + 0.13, y0 + TOP_RAIL[1])
            cuts(cell, VIA1, middle - 0.075, y0 + TOP_RAIL[0] + 0.1, middle + 0.075, y0 + TOP_RAIL[1] - 0.1)
            # take the gate bar up under the drain, between the two source strips
            cuts(cell, MCON, middle - 0.085, bar_middle - 0.085, middle + 0.085, bar_middle + 0.085)
            box(cell, MET1, middle - 0.4, bar_bottom, middle + 0.4, bar_top)
            cuts(cell, VIA1, middle + 0.1, bar_bottom + 0.1, middle + 0.32, bar_top - 0.1)
        else:
            box(cell, MET1, middle - 0.13, y0 + BOTTOM_RAIL[1], middle + 0.13, top - 0.195)
        if 0 < region < dummies or total - dummies < region < total:
            # tie the dummy bar to the source strip between the dummy fingers
            cuts(cell, LICON, middle - 0.085, bar_middle - 0.085, middle + 0.085, bar_middle + 0.085)
            box(cell, LI, middle - 0.17, bar_bottom + 0.155, middle + 0.17, bar_top - 0.155)
            cuts(cell, MCON, middle - 0.085, bar_middle - 0.085, middle + 0.085, bar_middle + 0.085)

    # strap the gate bar in li, contacted all along
    first = finger_left(dummies)
    last = finger_left(dummies + gates - 1) + length
    box(cell, LI, first, bar_bottom + 0.155, last, bar_top - 0.155)
    cuts(cell, LICON, first + 0.1, bar_middle - 0.085, last - 0.1, bar_middle + 0.085)


def mim_column(cell, x0, y0):
    """Draws the four Cf units in a column, and returns the heights of the top plate contacts.

    The bottom plates are joined in met3 at their right ends. The top plates are joined in
    met4 at their left corners only, across every other gap.
    """
    step = CAP_SIDE + CAP_GAP
    for index in range(4):
        bottom = y0 + index * step
        box(cell, CAPM, x0, bottom, x0 + CAP_SIDE, bottom + CAP_SIDE)
        box(cell, MET3, x0 - 0.14, bottom - 0.14, x0 + CAP_SIDE + 0.14, bottom + CAP_SIDE + 0.14)
        if index:
            box(cell, MET3, x0 + CAP_SIDE - CAP_SIDE / 4, bottom - CAP_GAP, x0 + CAP_SIDE + 0.14, bottom)

    # contact the top plates
    # Each top plate is contacted at one corner only, because Magic counts met4 over the
    # bottom plate as coupling to fb (84 aF/um2, or 0.3 pF under a full met4 cover).
    contacts = []
    for index in (1, 3):
        gap_bottom = y0 + index * step - CAP_GAP
        gap_top = gap_bottom + CAP_GAP
        box(cell, MET4, x0 - CAP_GAP / 2, gap_bottom - TOP_CONTACT, x0 + TOP_CONTACT, gap_top + TOP_CONTACT)
        cuts(cell, VIA3, x0 + 0.2, gap_bottom - TOP_CONTACT + 0.2, x0 + TOP_CONTACT - 0.2, gap_bottom - 0.2)
        cuts(cell, VIA3, x0 + 0.2, gap_top + 0.2, x0 + TOP_CONTACT - 0.2, gap_top + TOP_CONTACT - 0.2)
        contacts.append((gap_bottom + gap_top) / 2)
    return contacts


def build():
    library = gdstk.Library("puncap_input")
    cell = library.new_cell("puncap_input")

    # plan the ring and the trunks
    input_width = row_width(INPUT_GATES, INPUT_LENGTH, INPUT_GAP, DUMMY_GATES)
    cascode_width = row_width(CASCODE_GATES, CASCODE_LENGTH, CASCODE_GAP, 0)
    inner = (-RING_GAP, max(input_width, cascode_width) + RING_GAP)
    outer = (inner[0] - RING_WIDTH, inner[1] + RING_WIDTH)
    trunks = {}
    right = outer[0] - TRUNK_GAP
    for net in ("dn", "ncg", "so"):
        trunks[net] = (right - TRUNK_WIDTH, right)
        right -= TRUNK_WIDTH + TRUNK_GAP
    trunks["gate"] = (outer[1] + TRUNK_GAP, outer[1] + TRUNK_GAP + TRUNK_WIDTH)
    trunks["vss"] = (trunks["gate"][1] + TRUNK_GAP, trunks["gate"][1] + TRUNK_GAP + TRUNK_WIDTH)
    cascode_base = INPUT_ROWS * INPUT_PITCH + INPUT_TAP[0] - CASCODE_TAP[0]
    top = cascode_base + (CASCODE_ROWS - 1) * CASCODE_PITCH + TOP_RAIL[1] + RAIL_GAP + RING_WIDTH

    # place the input rows, drains to dn, gates to the gate trunk, sources to vss
    for row in range(INPUT_ROWS):
        y = row * INPUT_PITCH
        transistor_row(cell, 0, y, INPUT_GATES, INPUT_LENGTH, INPUT_GAP, DUMMY_GATES)
        box(cell, MET2, trunks["dn"][0], y + TOP_RAIL[0], input_width, y + TOP_RAIL[1])
        via_stack(cell, MET2, MET3, trunks["dn"][0], y + TOP_RAIL[0], trunks["dn"][1], y + TOP_RAIL[1])
        via_stack(cell, MET2, MET3, 0, y + GATE_BAR[0], input_width, y + GATE_BAR[1])
        box(cell, MET3, 0, y + GATE_RAIL[0], trunks["gate"][1], y + GATE_RAIL[1])
        via_stack(cell, MET1, MET2, inner[0], y + BOTTOM_RAIL[0], inner[1], y + BOTTOM_RAIL[1])
        box(cell, MET2, inner[1], y + BOTTOM_RAIL[0], trunks["vss"][1], y + BOTTOM_RAIL[1])
        via_stack(cell, MET2, MET3, trunks["vss"][0], y + BOTTOM_RAIL[0], trunks["vss"][1], y + BOTTOM_RAIL[1])
        if row:
            tap_strip(cell, inner[0], y + INPUT_TAP[0], inner[1], y + INPUT_TAP[1])

    # place the cascode rows above, drains to so, gates to ncg, sources to dn
    for row in range(CASCODE_ROWS):
        y = cascode_base + row * CASCODE_PITCH
        transistor_row(cell, 0, y, CASCODE_GATES, CASCODE_LENGTH, CASCODE_GAP, 0)
        box(cell, MET2, trunks["so"][0], y + TOP_RAIL[0], cascode_width, y + TOP_RAIL[1])
        via_stack(cell, MET2, MET3, trunks["so"][0], y + TOP_RAIL[0], trunks["so"][1], y + TOP_RAIL[1])
        box(cell, MET2, trunks["ncg"][0], y + GATE_BAR[0], cascode_width, y + GATE_BAR[1])
        via_stack(cell, MET2, MET3, trunks["ncg"][0], y + GATE_BAR[0], trunks["ncg"][1], y + GATE_BAR[1])
        via_stack(cell, MET1, MET2, 0, y + BOTTOM_RAIL[0], cascode_width, y + BOTTOM_RAIL[1])
        box(cell, MET2, trunks["dn"][0], y + BOTTOM_RAIL[0], 0, y + BOTTOM_RAIL[1])
        via_stack(cell, MET2, MET3, trunks["dn"][0], y + BOTTOM_RAIL[0], trunks["dn"][1], y + BOTTOM_RAIL[1])
        tap_strip(cell, inner[0], y + CASCODE_TAP[0], inner[1], y + CASCODE_TAP[1])

    # close the guard ring
    bottom = INPUT_TAP[0]
    tap_strip(cell, outer[0], bottom, outer[1], bottom + RING_WIDTH)
    tap_strip(cell, outer[0], top - RING_WIDTH, outer[1], top)
    tap_strip(cell, outer[0], bottom + RING_WIDTH, inner[0], top - RING_WIDTH)
    tap_strip(cell, inner[1], bottom + RING_WIDTH, outer[1], top - RING_WIDTH)

    # place Cf right of the vss trunk
    cap_left = trunks["vss"][1] + CAP_CLEARANCE
    bridges = mim_column(cell, cap_left, 0)

    # draw and label the trunks
    # dn is labelled too, so that the extracted netlist names it.
    last_input = (INPUT_ROWS - 1) * INPUT_PITCH
    last_cascode = cascode_base + (CASCODE_ROWS - 1) * CASCODE_PITCH
    spans = {
        "dn": (TOP_RAIL[0], last_cascode + BOTTOM_RAIL[1]),
        "ncg": (cascode_base + GATE_BAR[0], last_cascode + GATE_BAR[1]),
        "so": (cascode_base + TOP_RAIL[0], last_cascode + TOP_RAIL[1]),
        "gate": (GATE_RAIL[0], max(last_input + GATE_RAIL[1], bridges[-1] + 0.5)),
        "vss": (BOTTOM_RAIL[0], top),
    }
    for net, (y0, y1) in spans.items():
        box(cell, MET3, trunks[net][0], y0, trunks[net][1], y1)
        label(cell, MET3, net, sum(trunks[net]) / 2, (y0 + y1) / 2)

    # join the gate trunk to the top plates over the vss trunk
    for middle in bridges:
        via_stack(cell, MET3, MET4, trunks["gate"][0], middle - 0.5, trunks["gate"][1], middle + 0.5)
        box(cell, MET4, trunks["gate"][0], middle - 0.5, cap_left, middle + 0.5)

    label(cell, MET3, "fb", cap_left + CAP_SIDE, CAP_SIDE / 2)
    return library


if __name__ == "__main__":
    target = Path("build/gds/puncap_input.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(target)
    print(f"wrote {target}")
