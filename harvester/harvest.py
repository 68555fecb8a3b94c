"""Figures of the whole-converter run, from the vectors that the harvest deck writes."""
import sys

import numpy as np

from harvester.waveform import (MeasurementError, crossings, extremes, mean, read_wrdata, sample, time_above,
                                time_beyond, window)

CELL_RESISTANCE = 20.0
SETTLE_EDGES = 2
WINDOW_EDGES = 20
STRESS_LIMIT = 1.95
# LX above VBAT by more than the drop across MP at 5 mA (27 mV at 5.45 ohm) is the handover overshoot
OVERSHOOT_MARGIN = 0.1
HOLDOFF_RUNS = 3

# column name and the vector that the deck saves, in file order
VECTORS = [
    ("vin", "v(vin)"),
    ("cell", "v(cell)"),
    ("bat", "v(bat)"),
    ("ibat", "i(vbat)"),
    ("il", "i(lcoil)"),
    ("fire", "v(xh.fire_l)"),
    ("done", "v(xh.done_l)"),
    ("start", "v(xh.start)"),
    ("mn_on", "v(xh.mn_on)"),
    ("mp_on", "v(xh.mp_on)"),
    ("lx", "v(lx)"),
    ("vbat", "v(vbat)"),
    ("mn_gate", "v(xh.gn)"),
    ("mp_gate", "v(xh.gp)"),
    ("damp_gate", "v(xh.damp_b)"),
    ("damp_drain", "v(xh.xdrive.damp_mid)"),
    ("zcd_bias", "v(xh.ib_zcd)"),
    ("zcd_a", "v(xh.zcd_a)"),
    ("zcd_b", "v(xh.zcd_b)"),
    ("zcd_s", "v(xh.zcd_s)"),
    ("zcd_r", "v(xh.zcd_r)"),
]

# drain, gate, source and body of each device whose voltages are watched
DEVICES = {
    "mn": ("lx", "mn_gate", "gnd", "gnd"),
    "mp": ("lx", "mp_gate", "vbat", "vbat"),
    "damp": ("damp_drain", "damp_gate", "vin", "gnd"),
    "zcd_ref": ("zcd_a", "zcd_bias", "zcd_r", "vbat"),
    "zcd_pair": ("zcd_b", "zcd_bias", "zcd_s", "vbat"),
    "zcd_sense": ("zcd_s", "mp_gate", "lx", "vbat"),
}


def vector_names():
    return " ".join(vector for _, vector in VECTORS)


def read(path, stop):
    columns = read_wrdata(path, [name for name, _ in VECTORS], [vector for _, vector in VECTORS], stop)
    columns["gnd"] = np.zeros_like(columns["time"])
    return columns


def measurement_window(columns, settle_edges=SETTLE_EDGES, window_edges=WINDOW_EDGES):
    """Rising edges of fire, and the window from the first counted edge to the last."""
    time = columns["time"]
    threshold = float(np.median(columns["bat"])) / 2
    fire_edges = crossings(time, columns["fire"], threshold)
    if len(fire_edges) < settle_edges + window_edges + 1:
        raise MeasurementError(f"{len(fire_edges)} rising edges of fire, need {settle_edges + window_edges + 1}")
    edges = fire_edges[settle_edges:settle_edges + window_edges + 1]
    return threshold, edges


def first_after(edges, moment, what):
    following = edges[edges > moment]
    if len(following) == 0:
        raise MeasurementError(f"no {what} after {moment * 1e6:.3f} us")
    return float(following[0])


def packet_figures(columns, settle_edges=SETTLE_EDGES, window_edges=WINDOW_EDGES):
    time = columns["time"]
    threshold, edges = measurement_window(columns, settle_edges, window_edges)
    start, stop = edges[0], edges[-1]

    packet_edges = crossings(time, columns["mn_on"], threshold)
    packets = packet_edges[(packet_edges >= start) & (packet_edges < stop)]
    per_edge = []
    for first, last in zip(edges[:-1], edges[1:]):
        count = int(np.count_nonzero((packet_edges >= first) & (packet_edges < last)))
        if count == 0:
            raise MeasurementError(f"the rising edge of fire at {first * 1e6:.3f} us started no packet")
        per_edge.append(count)

    cell_current = (columns["cell"] - columns["vin"]) / CELL_RESISTANCE
    pin = mean(time, columns["vin"] * cell_current, start, stop)
    pout = mean(time, columns["bat"] * columns["ibat"], start, stop)
    if pin <= 0:
        raise MeasurementError(f"cell power {pin:g} W is not positive")
    efficiency = 100 * pout / pin
    if efficiency > 100:
        raise MeasurementError(f"efficiency {efficiency:.1f}% is above 100%: check the current columns")
    low, high = extremes(time, columns["vin"], start, stop)

    # each packet ends where MP turns off, so its peak is searched up to that edge only
    turn_offs = crossings(time, columns["mp_on"], threshold, rising=False)
    peaks = []
    currents = []
    for edge in packets:
        end = first_after(turn_offs, edge, "MP turn-off")
        inside = (time >= edge) & (time <= end)
        peaks.append(float(columns["il"][inside].max()) * 1e3)
        currents.append(float(sample(time, columns["il"], end)) * 1e3)

    return {
        "pin_uw": pin * 1e6,
        "pout_uw": pout * 1e6,
        "efficiency_pct": efficiency,
        "vin_mean_v": mean(time, columns["vin"], start, stop),
        "vin_ripple_mv": (high - low) * 1e3,
        "packets": len(packets),
        "fire_edges": window_edges,
        "packets_per_fire_edge": len(packets) / window_edges,
        "packets_per_fire_edge_min": min(per_edge),
        "packets_per_fire_edge_max": max(per_edge),
        "packet_rate_khz": len(packets) / (stop - start) * 1e-3,
        "il_at_mp_off_ma": currents,
        "il_peak_ma": peaks,
        "window_us": [start * 1e6, stop * 1e6],
    }


def holdoff_figures(columns, settle_edges=SETTLE_EDGES, window_edges=WINDOW_EDGES):
    """Margin of fire's fall before the end of a full holdoff, for each packet of the window.

    The holdoff is entered when MP turns off and lasts three on-times with a reset gap between
    each two. Fire's fall ends it early in normal operation, so its full length is built from the
    packet's own on-time (START to DONE) and reset gap (DONE high) instead of being observed.
    """
    time = columns["time"]
    threshold, edges = measurement_window(columns, settle_edges, window_edges)
    start, stop = edges[0], edges[-1]
    packet_edges = crossings(time, columns["mn_on"], threshold)
    packets = packet_edges[(packet_edges >= start) & (packet_edges < stop)]
    start_rises = crossings(time, columns["start"], threshold)
    done_rises = crossings(time, columns["done"], threshold)
    done_falls = crossings(time, columns["done"], threshold, rising=False)
    turn_offs = crossings(time, columns["mp_on"], threshold, rising=False)
    fire_falls = crossings(time, columns["fire"], threshold, rising=False)

    margins = []
    ratios = []
    for edge in packets:
        # START and mn_on leave the sequencer together, so either may cross first
        ramp_start = first_after(start_rises, edge - 5e-9, "rise of START")
        done_rise = first_after(done_rises, ramp_start, "rise of DONE")
        gap = first_after(done_falls, done_rise, "fall of DONE") - done_rise
        entry = first_after(turn_offs, edge, "MP turn-off")
        end = entry + HOLDOFF_RUNS * (done_rise - ramp_start) + (HOLDOFF_RUNS - 1) * gap
        fall = first_after(fire_falls, edge, "fall of fire")
        margins.append((end - fall) * 1e9)
        ratios.append((end - fall) / (fall - edge))
    if not margins:
        raise MeasurementError("no packet in the window")
    return {"holdoff_margin_ns": margins, "holdoff_margin_ratio_min": min(ratios)}


def transition_figures(columns, settle_edges=SETTLE_EDGES, window_edges=WINDOW_EDGES, limit=STRESS_LIMIT):
    """Time for which MN's drain-source voltage exceeds the limit, once for each packet.

    mn_vds_over_ns counts every moment above the limit, which at a 1.95 V battery includes the
    whole drain phase. mn_vds_overshoot_ns counts only the handover, where LX also stands more
    than OVERSHOOT_MARGIN above VBAT.
    """
    time = columns["time"]
    threshold, edges = measurement_window(columns, settle_edges, window_edges)
    start, stop = edges[0], edges[-1]
    packet_edges = crossings(time, columns["mn_on"], threshold)
    packets = packet_edges[(packet_edges >= start) & (packet_edges < stop)]
    if len(packets) == 0:
        raise MeasurementError("no packet in the window")
    bounds = list(packets) + [stop]
    over = []
    overshoot = []
    excess = columns["lx"] - columns["gnd"] - np.maximum(limit, columns["vbat"] + OVERSHOOT_MARGIN)
    for first, last in zip(bounds[:-1], bounds[1:]):
        t, drain = window(time, columns["lx"] - columns["gnd"], first, last)
        over.append(time_above(t, drain, limit) * 1e9)
        t, beyond = window(time, excess, first, last)
        overshoot.append(time_above(t, beyond, 0.0) * 1e9)
    return {"mn_vds_over_ns": over, "mn_vds_overshoot_ns": overshoot}


def stress_figures(columns, devices, limit=STRESS_LIMIT):
    """Worst terminal voltages of each device over the run, and how long each exceeds the limit."""
    time = columns["time"]
    figures = {}
    for device, (drain, gate, source, body) in devices.items():
        pairs = {"vds": (drain, source), "vgs": (gate, source), "vbs": (body, source)}
        for name, (high, low) in pairs.items():
            difference = columns[high] - columns[low]
            worst = difference[np.argmax(np.abs(difference))]
            figures[f"{device}_{name}_worst_v"] = float(worst)
            figures[f"{device}_{name}_over_total_ns"] = time_beyond(time, difference, limit) * 1e9
    return figures


def print_figures(figures, stream=sys.stdout):
    for name, value in figures.items():
        values = value if isinstance(value, list) else [value]
        for item in values:
            stream.write(f"{name} = {item:.6g}\n")
    stream.flush()
