"""Figures of the whole-converter run, from the vectors that the harvest deck writes."""
import os
import sys

import numpy as np

from harvester.waveform import MeasurementError, crossings, extremes, mean, read_wrdata, sample, time_beyond

CELL_RESISTANCE = 20.0
SETTLE_EDGES = 3
WINDOW_EDGES = 20
STRESS_LIMIT = 1.95

VECTORS = ["vin", "cell", "bat", "ibat", "il", "fire", "mn_on", "mp_on",
           "lx", "vbat", "mn_gate", "mp_gate", "damp_gate", "damp_drain", "zcd_bias", "zcd_a", "zcd_b"]

# drain, gate, source and body of each device whose voltages are watched
DEVICES = {
    "mn": ("lx", "mn_gate", "gnd", "gnd"),
    "mp": ("lx", "mp_gate", "vbat", "vbat"),
    "damp": ("damp_drain", "damp_gate", "vin", "gnd"),
    "zcd_ref": ("zcd_a", "zcd_bias", "vbat", "vbat"),
    "zcd_sense": ("zcd_b", "zcd_bias", "lx", "vbat"),
}


def packet_figures(columns, settle_edges=SETTLE_EDGES, window_edges=WINDOW_EDGES):
    time = columns["time"]
    supply = float(np.median(columns["bat"]))
    threshold = supply / 2
    fire_edges = crossings(time, columns["fire"], threshold)
    if len(fire_edges) < settle_edges + window_edges + 1:
        raise MeasurementError(f"{len(fire_edges)} rising edges of fire, need {settle_edges + window_edges + 1}")
    start, stop = fire_edges[settle_edges], fire_edges[settle_edges + window_edges]

    packet_edges = crossings(time, columns["mn_on"], threshold)
    packets = packet_edges[(packet_edges >= start) & (packet_edges < stop)]
    per_edge = []
    for first, last in zip(fire_edges[settle_edges:settle_edges + window_edges],
                           fire_edges[settle_edges + 1:settle_edges + window_edges + 1]):
        per_edge.append(int(np.count_nonzero((packet_edges >= first) & (packet_edges < last))))

    cell_current = (columns["cell"] - columns["vin"]) / CELL_RESISTANCE
    pin = mean(time, columns["vin"] * cell_current, start, stop)
    pout = mean(time, columns["bat"] * columns["ibat"], start, stop)
    if pin <= 0:
        raise MeasurementError(f"cell power {pin:g} W is not positive")
    low, high = extremes(time, columns["vin"], start, stop)

    turn_offs = crossings(time, columns["mp_on"], threshold, rising=False)
    turn_offs = turn_offs[(turn_offs >= start) & (turn_offs < stop)]
    peaks = []
    for edge in packets:
        following = turn_offs[turn_offs > edge]
        end = following[0] if len(following) else stop
        inside = (time >= edge) & (time <= end)
        peaks.append(float(columns["il"][inside].max()) if np.any(inside) else float("nan"))

    return {
        "pin_uw": pin * 1e6,
        "pout_uw": pout * 1e6,
        "efficiency_pct": 100 * pout / pin,
        "vin_mean_v": mean(time, columns["vin"], start, stop),
        "vin_ripple_mv": (high - low) * 1e3,
        "packets": len(packets),
        "fire_edges": window_edges,
        "packets_per_fire_edge": len(packets) / window_edges,
        "packets_per_fire_edge_min": min(per_edge),
        "packets_per_fire_edge_max": max(per_edge),
        "packet_rate_khz": len(packets) / (stop - start) * 1e-3,
        "il_at_mp_off_ma": [float(value) * 1e3 for value in sample(time, columns["il"], turn_offs)],
        "il_peak_ma": [value * 1e3 for value in peaks],
        "window_us": [start * 1e6, stop * 1e6],
    }


def stress_figures(columns, devices, limit=STRESS_LIMIT):
    """Worst terminal voltages of each device, and how long each exceeds the limit."""
    time = columns["time"]
    figures = {}
    for device, (drain, gate, source, body) in devices.items():
        pairs = {"vds": (drain, source), "vgs": (gate, source), "vbs": (body, source)}
        for name, (high, low) in pairs.items():
            difference = columns[high] - columns[low]
            worst = difference[np.argmax(np.abs(difference))]
            figures[f"{device}_{name}_worst_v"] = float(worst)
            figures[f"{device}_{name}_over_ns"] = time_beyond(time, difference, limit) * 1e9
    return figures


def print_figures(figures, stream=sys.stdout):
    for name, value in figures.items():
        values = value if isinstance(value, list) else [value]
        for item in values:
            stream.write(f"{name} = {item:.6g}\n")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    columns = read_wrdata(os.path.join(folder, "harvest.txt"), VECTORS)
    columns["gnd"] = columns["time"] * 0
    print_figures(packet_figures(columns))
    print_figures(stress_figures(columns, DEVICES))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"harvest: {error}")
