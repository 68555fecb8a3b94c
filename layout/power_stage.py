"""MN and MP of the power stage as finger arrays in guard rings, written as GDS by gdstk."""
import sys

import gdstk

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
BOUNDARY = (235, 4)

FINGER = 10.0
SOURCE_DRAIN = 0.30
RING = 0.6
RING_GAP = 1.0


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, size, space, x0, y0, x1, y1):
    """As many square cuts as fit in the box, centred in it."""
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * pitch, bottom + j * pitch
            box(cell, layer, x, y, x + size, y + size)


def ring(cell, x0, y0, x1, y1, implant):
    """Tap ring with its contacts, li and metal 1, inner edge at the box given."""
    for layer in (TAP, LI, MET1):
        for edge in ((x0 - RING, y0 - RING, x1 + RING, y0), (x0 - RING, y1, x1 + RING, y1 + RING),
                     (x0 - RING, y0, x0, y1), (x1, y0, x1 + RING, y1)):
            box(cell, layer, *edge)
    # no cuts in the corners, so rings that share a side place identical cuts on it
    for edge in ((x0, y0 - RING, x1, y0), (x0, y1, x1, y1 + RING), (x0 - RING, y0, x0, y1), (x1, y0, x1 + RING, y1)):
        cuts(cell, LICON, 0.17, 0.17, edge[0] + 0.2, edge[1] + 0.2, edge[2] - 0.2, edge[3] - 0.2)
        cuts(cell, MCON, 0.17, 0.19, edge[0] + 0.2, edge[1] + 0.2, edge[2] - 0.2, edge[3] - 0.2)
    grow = 0.125
    for edge in ((x0 - RING, y0 - RING, x1 + RING, y0), (x0 - RING, y1, x1 + RING, y1 + RING),
                 (x0 - RING, y0, x0, y1), (x1, y0, x1 + RING, y1)):
        box(cell, implant, edge[0] - grow, edge[1] - grow, edge[2] + grow, edge[3] + grow)


def vias(cell, x0, y0, x1, y1):
    cuts(cell, VIA, 0.15, 0.17, x0, y0, x1, y1)


def finger_array(cell, x0, y0, fingers, length, implant):
    """Fingers of FINGER um at pitch length + SOURCE_DRAIN. Even columns are sources.

    Returns the x centre of every source-drain column and the gate bar's metal 1 box.
    """
    pitch = length + SOURCE_DRAIN
    width = fingers * pitch + SOURCE_DRAIN
    top = y0 + FINGER
    box(cell, DIFF, x0, y0, x0 + width, top)
    box(cell, implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, top + 0.125)

    # gates and their bar
    first = x0 + SOURCE_DRAIN
    last = x0 + SOURCE_DRAIN + (fingers - 1) * pitch + length
    for i in range(fingers):
        gate = x0 + SOURCE_DRAIN + i * pitch
        box(cell, POLY, gate, y0 - 0.13, gate + length, top + 0.4)
    box(cell, POLY, first, top + 0.4, last, top + 0.9)
    cuts(cell, LICON, 0.17, 0.17, first + 0.1, top + 0.565, last - 0.1, top + 0.735)
    box(cell, NPC, first, top + 0.465, last, top + 0.835)
    box(cell, LI, first + 0.02, top + 0.485, last - 0.02, top + 0.815)
    cuts(cell, MCON, 0.17, 0.19, first + 0.1, top + 0.565, last - 0.1, top + 0.735)
    gate_bar = (first + 0.02, top + 0.5, last - 0.02, top + 0.8)
    box(cell, MET1, *gate_bar)

    # source and drain columns
    centres = []
    for j in range(fingers + 1):
        centre = x0 + j * pitch + SOURCE_DRAIN / 2
        centres.append(centre)
        cuts(cell, LICON, 0.17, 0.17, centre - 0.085, y0 + 0.1, centre + 0.085, top - 0.1)
        box(cell, LI, centre - 0.085, y0 + 0.02, centre + 0.085, top - 0.02)
        cuts(cell, MCON, 0.17, 0.19, centre - 0.085, y0 + 0.1, centre + 0.085, top - 0.1)
        box(cell, MET1, centre - 0.13, y0 + 0.02, centre + 0.13, top - 0.02)
        if j % 2 == 0:
            vias(cell, centre - 0.075, y0 + FINGER / 2 + 0.5, centre + 0.075, top - 0.3)
        else:
            vias(cell, centre - 0.075, y0 + 0.3, centre + 0.075, y0 + FINGER / 2 - 0.5)
    return centres, gate_bar


def label(cell, name, x0, y0, x1, y1):
    box(cell, MET2_PIN, x0, y0, x1, y1)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=MET2_LABEL[0],
                         texttype=MET2_LABEL[1]))


def gate_stub(cell, gate_bar, x, top, name):
    """Gate bar to a metal 2 pin above the rings."""
    box(cell, MET2, x - 0.5, gate_bar[1] - 0.1, x + 0.5, top)
    vias(cell, x - 0.4, gate_bar[1] + 0.075, x + 0.4, gate_bar[3] - 0.075)
    label(cell, name, x - 0.5, top - 1.0, x + 0.5, top)


def build():
    cell = gdstk.Cell("power_stage")

    # mn: 80 fingers of 10 um at l 0.15 in a p+ ring to VSS
    mn_x, mn_y = 0.0, 0.0
    mn_centres, mn_gate = finger_array(cell, mn_x, mn_y, 80, 0.15, NSDM)
    mn_right = mn_centres[-1] + SOURCE_DRAIN / 2
    p_box = (mn_x - RING_GAP, mn_y - RING_GAP, mn_right + RING_GAP, mn_y + FINGER + 0.9 + RING_GAP)
    ring(cell, *p_box, PSDM)

    # n+ ring to VBAT around the p+ ring, and around mp, sharing the middle bar
    n_inner = (p_box[0] - RING - RING_GAP, p_box[1] - RING - RING_GAP,
               p_box[2] + RING + RING_GAP, p_box[3] + RING + RING_GAP)
    mp_x = n_inner[2] + RING + RING_GAP
    mp_y = mn_y
    mp_centres, mp_gate = finger_array(cell, mp_x, mp_y, 90, 0.18, PSDM)
    mp_right = mp_centres[-1] + SOURCE_DRAIN / 2
    mp_inner = (n_inner[2] + RING, n_inner[1], mp_right + RING_GAP, n_inner[3])
    ring(cell, *n_inner, NSDM)
    ring(cell, *mp_inner, NSDM)

    # n-well: mp's compartment and the ring around mn, leaving mn's compartment as substrate
    well = 0.4
    outer = (n_inner[0] - RING - well, n_inner[1] - RING - well, mp_inner[2] + RING + well,
             n_inner[3] + RING + well)
    box(cell, NWELL, outer[0], outer[1], outer[2], n_inner[1] + well)
    box(cell, NWELL, outer[0], n_inner[3] - well, outer[2], outer[3])
    box(cell, NWELL, outer[0], outer[1], n_inner[0] + well, outer[3])
    box(cell, NWELL, n_inner[2] - well, outer[1], outer[2], outer[3])

    # buses: sources in the upper half of the fingers, drains and LX in the lower half
    upper = (mn_y + FINGER / 2 + 0.4, mn_y + FINGER - 0.2)
    lower = (mn_y + 0.2, mn_y + FINGER / 2 - 0.4)
    left_edge = outer[0] - 1.0
    right_edge = outer[2] + 1.0
    box(cell, MET2, left_edge, upper[0], mn_right + 0.2, upper[1])
    vias(cell, p_box[0] - RING + 0.1, upper[0] + 0.1, p_box[0] - 0.1, upper[1] - 0.1)
    label(cell, "VSS", left_edge, upper[0], left_edge + 1.0, upper[1])
    box(cell, MET2, mp_x - 0.2, upper[0], right_edge, upper[1])
    vias(cell, mp_inner[2] + 0.1, upper[0] + 0.1, mp_inner[2] + RING - 0.1, upper[1] - 0.1)
    label(cell, "VBAT", right_edge - 1.0, upper[0], right_edge, upper[1])
    box(cell, MET2, mn_x - 0.2, lower[0], mp_right + 0.2, lower[1])

    # LX leaves between the switches, across the middle bar and the bottom rings
    bottom_edge = outer[1] - 1.0
    middle = (n_inner[2] + n_inner[2] + RING) / 2
    box(cell, MET2, middle - 2.0, bottom_edge, middle + 2.0, lower[1])
    label(cell, "LX", middle - 2.0, bottom_edge, middle + 2.0, bottom_edge + 1.0)

    # gates
    top_edge = outer[3] + 1.0
    gate_stub(cell, mn_gate, (mn_gate[0] + mn_gate[2]) / 2, top_edge, "GN")
    gate_stub(cell, mp_gate, (mp_gate[0] + mp_gate[2]) / 2, top_edge, "GP")

    # kelvin taps for the detector at mp's own middle drain and source columns
    drain = len(mp_centres) // 2 - 2
    drain += 1 - drain % 2
    for column, name in ((drain, "LX"), (drain + 5, "VBAT")):
        centre = mp_centres[column]
        box(cell, MET1, centre - 0.13, mp_y - 0.7, centre + 0.13, mp_y + 0.1)
        box(cell, MET2, centre - 0.2, bottom_edge, centre + 0.2, mp_y - 0.3)
        vias(cell, centre - 0.075, mp_y - 0.65, centre + 0.075, mp_y - 0.35)
        label(cell, name, centre - 0.2, bottom_edge, centre + 0.2, bottom_edge + 1.0)

    box(cell, BOUNDARY, left_edge, bottom_edge, right_edge, top_edge)
    return cell


def main(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(build())
    library.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1])
