"""Detector front end: common-gate pair, loads, footer and sense switches, written as GDS by gdstk."""
import sys

import gdstk

from power_stage import (BOUNDARY, DIFF, LI, LICON, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, RING,
                         RING_GAP, SOURCE_DRAIN, box, cuts, label, ring, vias)

# device sizes of the schematic
PAIR_FINGER = 2.0
PAIR_LENGTH = 1.0
PAIR_FINGERS = 48
LOAD_WIDTH = 0.5
LOAD_LENGTH = 8.0
MIRROR_UNITS = 8
FOOTER_WIDTH = 2.0
FOOTER_LENGTH = 0.5
SWITCH_WIDTH = 0.9
SWITCH_LENGTH = 0.18

ISLAND_GAP = 0.4
# extra space on each side of b's buses, the high-impedance node of the first stage
B_SPACING = 0.8
SWITCH_GAP = 1.5
BUS = 0.4
BUS_PITCH = 0.8
STRAP = 0.5
STRAP_PITCH = 1.1
WELL = 0.4


def island(columns, gates):
    return {"columns": columns, "gates": gates}


def device_row(cell, x0, y0, islands, width, length, implant):
    """Islands of shared-diffusion fingers left to right, with a contacted poly bar above each run
    of gates on one net.

    Returns the columns as (x centre, net) and the bars as (left, right, net); the bars' metal 1
    lies between top + 0.5 and top + 0.8.
    """
    pitch = length + SOURCE_DRAIN
    top = y0 + width
    columns, gates = [], []
    x = x0
    for item in islands:
        fingers = len(item["gates"])
        right = x + fingers * pitch + SOURCE_DRAIN
        box(cell, DIFF, x, y0, right, top)
        for j, net in enumerate(item["columns"]):
            centre = x + j * pitch + SOURCE_DRAIN / 2
            columns.append((centre, net))
            cuts(cell, LICON, 0.17, 0.17, centre - 0.085, y0 + 0.1, centre + 0.085, top - 0.1)
            box(cell, LI, centre - 0.085, y0 + 0.02, centre + 0.085, top - 0.02)
            cuts(cell, MCON, 0.17, 0.19, centre - 0.085, y0 + 0.1, centre + 0.085, top - 0.1)
            box(cell, MET1, centre - 0.13, y0 + 0.02, centre + 0.13, top - 0.02)
        for j, net in enumerate(item["gates"]):
            gate = x + SOURCE_DRAIN + j * pitch
            box(cell, POLY, gate, y0 - 0.13, gate + length, top + 0.4)
            gates.append((gate, gate + length, net))
        x = right + ISLAND_GAP
    row_right = x - ISLAND_GAP
    box(cell, implant, x0 - 0.125, y0 - 0.125, row_right + 0.125, top + 0.125)

    # bars over each run of gates on one net, at least 0.5 um long so that short gates take a contact
    runs = []
    for gate in gates:
        if runs and runs[-1][2] == gate[2] and gate[0] - runs[-1][1] < 2 * pitch:
            runs[-1] = (runs[-1][0], gate[1], gate[2])
        else:
            runs.append(gate)
    bars = []
    for left, right, net in runs:
        if right - left < 0.5:
            centre = (left + right) / 2
            left, right = centre - 0.25, centre + 0.25
        box(cell, POLY, left, top + 0.4, right, top + 0.9)
        cuts(cell, LICON, 0.17, 0.17, left + 0.1, top + 0.565, right - 0.1, top + 0.735)
        box(cell, LI, left + 0.02, top + 0.485, right - 0.02, top + 0.815)
        cuts(cell, MCON, 0.17, 0.19, left + 0.1, top + 0.565, right - 0.1, top + 0.735)
        box(cell, MET1, left + 0.02, top + 0.5, right - 0.02, top + 0.8)
        box(cell, NPC, left, top + 0.465, right, top + 0.835)
        bars.append((left, right, net))
    return columns, bars, row_right


def drop(cell, centre, bottom, top, via_at=None):
    """Metal 1 from a column down to bottom, with a via to metal 2 at via_at."""
    box(cell, MET1, centre - 0.13, bottom, centre + 0.13, top)
    if via_at is not None:
        vias(cell, centre - 0.075, via_at - 0.075, centre + 0.075, via_at + 0.075)


def bus(cell, left, right, y):
    box(cell, MET2, left, y - BUS / 2, right, y + BUS / 2)


def strap_via(cell, x, y):
    vias(cell, x - 0.15, y - 0.075, x + 0.15, y + 0.075)


def pair_islands():
    """A B B A repeated in two-finger units with the bias diode at the centre, merged into islands."""
    half = "ABBA" * (PAIR_FINGERS // 8)
    units = half + "0" + half
    nets = {"A": ("R", "A"), "B": ("S", "B")}
    islands = [island(["VBAT"] * 3, ["VBAT"] * 2)]
    i = 0
    while i < len(units):
        letter = units[i]
        count = 1
        while i + count < len(units) and units[i + count] == letter:
            count += 1
        if letter == "0":
            islands.append(island(["VBAT", "IBIAS_MID", "IBIAS"], ["IBIAS"] * 2))
        else:
            source, drain = nets[letter]
            columns = [source if j % 2 == 0 else drain for j in range(2 * count + 1)]
            islands.append(island(columns, ["IBIAS"] * (2 * count)))
        i += count
    islands.append(island(["VBAT"] * 3, ["VBAT"] * 2))
    return islands


def load_islands():
    """Load units in drain-sharing pairs, B A A B repeated, with the b diode next to the centre."""
    order = "BAAB" * (MIRROR_UNITS // 4)
    units = 2 * MIRROR_UNITS
    columns = ["ns" if j % 2 == 0 else order[j // 2] for j in range(units + 1)]
    gates = ["B" if j == MIRROR_UNITS else "A" for j in range(units)]
    dummy = island(["VSS", "VSS"], ["VSS"])
    return [dummy, island(columns, gates), dummy]


def build():
    cell = gdstk.Cell("zcd")
    x0 = 0.0

    # pair row, with b's bus nearest the fingers and a's farthest
    pair_y = 0.0
    pair_top = pair_y + PAIR_FINGER
    pair_columns, pair_bars, pair_right = device_row(cell, x0, pair_y, pair_islands(), PAIR_FINGER, PAIR_LENGTH,
                                                     PSDM)
    pair_order = ["B", "S", "R", "A"]
    pair_bus = {net: pair_y - 0.6 - i * BUS_PITCH - (B_SPACING if i else 0) for i, net in enumerate(pair_order)}
    n_box = (x0 - RING_GAP, pair_bus[pair_order[-1]] - BUS / 2 - RING_GAP, pair_right + RING_GAP,
             pair_top + 0.9 + RING_GAP)
    p_top = n_box[3] + RING + RING_GAP
    p_bottom = n_box[1] - RING - RING_GAP

    # loads row and footer under a ring that shares its top side with the pair's p+ ring
    load_top_inner = p_bottom - RING
    load_y = load_top_inner - RING_GAP - 0.9 - FOOTER_WIDTH
    load_top = load_y + LOAD_WIDTH
    load_columns, load_bars, load_right = device_row(cell, x0, load_y, load_islands(), LOAD_WIDTH, LOAD_LENGTH, NSDM)
    footer_x = load_right + ISLAND_GAP
    footer_columns, footer_bars, footer_right = device_row(
        cell, footer_x, load_y, [island(["ns", "VSS"], ["EN"])], FOOTER_WIDTH, FOOTER_LENGTH, NSDM)
    box(cell, NSDM, load_right, load_y - 0.125, footer_x, load_top + 0.125)
    load_order = ["A", "ns", "B"]
    load_bus = {net: load_y - 0.6 - i * BUS_PITCH - (B_SPACING if net == "B" else 0)
                for i, net in enumerate(load_order)}
    load_bottom_inner = load_bus[load_order[-1]] - BUS / 2 - RING_GAP
    right = max(pair_right, footer_right) + RING_GAP + RING + RING_GAP
    left = x0 - RING_GAP - RING - RING_GAP

    # rings: n+ to VBAT in the pair's well, p+ to VSS around it and around the loads
    ring(cell, *n_box, NSDM)
    ring(cell, left, p_bottom, right, p_top, PSDM)
    ring(cell, left, load_bottom_inner, right, load_top_inner, PSDM)
    box(cell, NWELL, n_box[0] - RING - WELL, n_box[1] - RING - WELL, n_box[2] + RING + WELL, n_box[3] + RING + WELL)

    # channel of straps left of the rings
    outer_left = left - RING
    strap_nets = ["A", "R", "S", "B", "VBAT", "VSS"]
    strap_x = {net: outer_left - 0.8 - STRAP / 2 - i * STRAP_PITCH for i, net in enumerate(strap_nets)}
    strap_span = {net: [] for net in strap_nets}

    def tie(net, y, start, end=None):
        """Metal 2 between start and the net's strap (or end), with the via on the strap."""
        x = strap_x[net]
        low, high = sorted((start, x - 0.3 if end is None and start > x else x + 0.3 if end is None else end))
        bus(cell, low, high, y)
        strap_via(cell, x, y)
        strap_span[net].append(y)

    # pair: drains and sources to the buses, diode drain to the bar, dummies to the top of the ring
    pair_bus_right = {}
    for centre, net in pair_columns:
        if net in pair_bus:
            drop(cell, centre, pair_bus[net] - 0.175, pair_top - 0.02, pair_bus[net])
            pair_bus_right[net] = centre + 0.3
        elif net == "VBAT":
            dummy = any(bar[2] == "VBAT" and bar[0] - 0.5 < centre < bar[1] + 0.5 for bar in pair_bars)
            if dummy:
                drop(cell, centre, pair_y + 0.02, n_box[3] + 0.1)
            else:
                drop(cell, centre, n_box[1] - 0.1, pair_top - 0.02)
        elif net == "IBIAS":
            drop(cell, centre, pair_y + 0.02, pair_top + 0.7)
    for bar in pair_bars:
        if bar[2] == "VBAT":
            inside = [c for c, _ in pair_columns if bar[0] - 0.5 < c < bar[1] + 0.5]
            box(cell, MET1, min(inside) - 0.13, pair_top + 0.5, max(inside) + 0.13, pair_top + 0.8)
    for net, y in pair_bus.items():
        tie(net, y, pair_bus_right[net])
        label(cell, net, strap_x[net] - 0.3, y - BUS / 2, strap_x[net] + 0.7, y + BUS / 2)

    # bias line out of the top through both rings
    edge_top = p_top + RING + 1.0
    bias_x = next(c for c, net in pair_columns if net == "IBIAS")
    box(cell, MET2, bias_x - 0.5, pair_top + 0.4, bias_x + 0.5, edge_top)
    vias(cell, bias_x - 0.4, pair_top + 0.575, bias_x + 0.4, pair_top + 0.725)
    label(cell, "IBIAS", bias_x - 0.5, edge_top - 1.0, bias_x + 0.5, edge_top)

    # loads: drains and sources to the buses below, dummies to the top of the ring
    load_bus_right = {}
    for centre, net in load_columns:
        if net in load_bus:
            drop(cell, centre, load_bus[net] - 0.175, load_top - 0.02, load_bus[net])
            load_bus_right[net] = centre + 0.3
        else:
            drop(cell, centre, load_y + 0.02, load_top_inner + 0.1)
    for bar in load_bars:
        if bar[2] == "VSS":
            box(cell, MET1, bar[0] - 0.28, load_top + 0.5, bar[1] + 0.28, load_top + 0.8)

    # Each gate bar reaches its bus through metal 1 over the middle of one of its own gates, which keeps
    # a and b free of long gate lines.
    for left_bar, right_bar, net in load_bars:
        if net in ("A", "B"):
            pitch = LOAD_LENGTH + SOURCE_DRAIN
            gates = round((right_bar - left_bar + SOURCE_DRAIN) / pitch)
            centre = left_bar + gates // 2 * pitch + LOAD_LENGTH / 2
            drop(cell, centre, load_bus[net] - 0.175, load_top + 0.8, load_bus[net])

    # footer: drain on ns, source to the ring below, EN out to the right
    for centre, net in footer_columns:
        if net == "ns":
            drop(cell, centre, load_bus["ns"] - 0.175, load_y + FOOTER_WIDTH - 0.02, load_bus["ns"])
            load_bus_right["ns"] = centre + 0.3
        else:
            drop(cell, centre, load_bottom_inner - 0.1, load_y + FOOTER_WIDTH - 0.02)
    bus(cell, load_columns[0][0] - 0.3, load_bus_right["ns"], load_bus["ns"])
    tie("A", load_bus["A"], load_bus_right["A"])
    tie("B", load_bus["B"], load_bus_right["B"])
    edge_right = right + RING + 1.0
    footer_bar = footer_bars[0]
    en_y = load_y + FOOTER_WIDTH + 0.65
    box(cell, MET2, footer_bar[0], en_y - 0.2, edge_right, en_y + 0.2)
    vias(cell, footer_bar[0] + 0.05, en_y - 0.075, footer_bar[1] - 0.05, en_y + 0.075)
    label(cell, "EN", edge_right - 1.0, en_y - 0.2, edge_right, en_y + 0.2)

    # sense, hold and reference switches in their own guarded well, left of the channel
    switches = [island(["VBAT", "S"], ["GP_B"]), island(["LX", "S"], ["GP"]), island(["VBAT", "R"], ["VSS"])]
    switch_span = len(switches) * (SWITCH_LENGTH + 2 * SOURCE_DRAIN) + (len(switches) - 1) * SWITCH_GAP
    sense_outer_right = strap_x["VSS"] - STRAP / 2 - 1.0
    sense_x = sense_outer_right - 2 * (RING_GAP + RING) - switch_span
    sense_y = load_bottom_inner + RING_GAP + RING + RING_GAP + 0.2 + 0.6 + 2 * BUS_PITCH
    sense_top = sense_y + SWITCH_WIDTH
    sense_columns, sense_bars = [], []
    x = sense_x
    for item in switches:
        columns, bars, x_right = device_row(cell, x, sense_y, [item], SWITCH_WIDTH, SWITCH_LENGTH, PSDM)
        sense_columns += columns
        sense_bars += bars
        x = x_right + SWITCH_GAP
    sense_right = x - SWITCH_GAP
    sense_bus = {"S": sense_y - 0.6, "R": sense_y - 0.6 - BUS_PITCH}
    lx_y = sense_y - 0.6 - 2 * BUS_PITCH
    sense_n = (sense_x - RING_GAP, lx_y - 0.2 - RING_GAP, sense_right + RING_GAP, sense_top + 0.9 + RING_GAP)
    sense_p = (sense_n[0] - RING - RING_GAP, sense_n[1] - RING - RING_GAP, sense_n[2] + RING + RING_GAP,
               sense_n[3] + RING + RING_GAP)
    ring(cell, *sense_n, NSDM)
    ring(cell, *sense_p, PSDM)
    box(cell, NWELL, sense_n[0] - RING - WELL, sense_n[1] - RING - WELL, sense_n[2] + RING + WELL,
        sense_n[3] + RING + WELL)
    edge_left = sense_p[0] - RING - 1.0
    edge_bottom = min(sense_p[1], load_bottom_inner) - RING - 1.0
    for centre, net in sense_columns:
        if net in sense_bus:
            drop(cell, centre, sense_bus[net] - 0.175, sense_top - 0.02, sense_bus[net])
        elif net == "VBAT":
            drop(cell, centre, sense_n[1] - 0.1, sense_top - 0.02)
        else:
            drop(cell, centre, lx_y - 0.2, sense_top - 0.02, lx_y)
            box(cell, MET2, centre - 0.3, edge_bottom, centre + 0.3, lx_y + 0.2)
            label(cell, "LX", centre - 0.3, edge_bottom, centre + 0.3, edge_bottom + 1.0)
    for net in ("S", "R"):
        first = min(c for c, n in sense_columns if n == net)
        tie(net, sense_bus[net], first - 0.3)

    # switch gates: GP and GP_B straight up to the top, the reference gate to the p+ ring
    for left_bar, right_bar, net in sense_bars:
        centre = (left_bar + right_bar) / 2
        bar_y = sense_top + 0.65
        vias(cell, centre - 0.075, bar_y - 0.075, centre + 0.075, bar_y + 0.075)
        if net == "VSS":
            ring_y = sense_p[3] + RING / 2
            box(cell, MET2, centre - 0.3, bar_y - 0.2, centre + 0.3, ring_y + 0.2)
            vias(cell, centre - 0.15, ring_y - 0.075, centre + 0.15, ring_y + 0.075)
        else:
            box(cell, MET2, centre - 0.3, bar_y - 0.2, centre + 0.3, edge_top)
            label(cell, net, centre - 0.3, edge_top - 1.0, centre + 0.3, edge_top)

    # battery: the channel strap joins both n+ rings, and the pin leaves the sense ring at the bottom
    vbat_pair = pair_y + PAIR_FINGER / 2
    tie("VBAT", vbat_pair, n_box[0] - 0.1)
    vias(cell, n_box[0] - RING + 0.1, vbat_pair - 0.075, n_box[0] - 0.1, vbat_pair + 0.075)
    vbat_sense = sense_y + SWITCH_WIDTH / 2
    tie("VBAT", vbat_sense, sense_n[2] + 0.1)
    vias(cell, sense_n[2] + 0.1, vbat_sense - 0.075, sense_n[2] + RING - 0.1, vbat_sense + 0.075)
    vbat_x = sense_n[2] - 1.0
    ring_y = sense_n[1] - RING / 2
    box(cell, MET2, vbat_x - 0.3, edge_bottom, vbat_x + 0.3, ring_y + 0.2)
    vias(cell, vbat_x - 0.15, ring_y - 0.075, vbat_x + 0.15, ring_y + 0.075)
    label(cell, "VBAT", vbat_x - 0.3, edge_bottom, vbat_x + 0.3, edge_bottom + 1.0)

    # ground: one line from the sense ring across the channel to the load ring
    vss_y = (sense_p[1] + sense_n[1] - RING) / 2
    assert load_bottom_inner < vss_y < load_top_inner
    bus(cell, sense_p[2] + 0.1, left - 0.1, vss_y)
    vias(cell, sense_p[2] + 0.1, vss_y - 0.075, sense_p[2] + RING - 0.1, vss_y + 0.075)
    vias(cell, left - RING + 0.1, vss_y - 0.075, left - 0.1, vss_y + 0.075)
    strap_via(cell, strap_x["VSS"], vss_y)
    x = strap_x["VSS"]
    label(cell, "VSS", x - 0.5, vss_y - BUS / 2, x + 0.5, vss_y + BUS / 2)
    strap_span["VSS"] = [vss_y]

    for net, ys in strap_span.items():
        x = strap_x[net]
        if len(ys) > 1:
            box(cell, MET1, x - STRAP / 2, min(ys) - 0.3, x + STRAP / 2, max(ys) + 0.3)
        else:
            box(cell, MET1, x - STRAP / 2, ys[0] - 0.3, x + STRAP / 2, ys[0] + 0.3)

    box(cell, BOUNDARY, edge_left, edge_bottom, edge_right, edge_top)
    return cell


def main(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(build())
    library.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1])
