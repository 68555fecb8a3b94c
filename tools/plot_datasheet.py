"""Datasheet plots from one signoff run of signoff/harvester.toml.

Usage: python3 tools/plot_datasheet.py SPEC_FOLDER DOC_FOLDER
SPEC_FOLDER is the run's spec folder (build/signoff/harvester/spec), which holds values.csv and
one folder for each bench and corner.
"""
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from harvester.waveform import MeasurementError  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE = (6.4, 4.0)


def figures(path):
    """Every 'name = number' line of a command log, as lists by name."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"(\w+) = (-?[0-9.eE+-]+)\s*", line)
            if match:
                found.setdefault(match[1], []).append(float(match[2]))
    if not found:
        raise MeasurementError(f"{path} has no figures")
    return found


def values(spec):
    rows = {}
    with open(os.path.join(spec, "values.csv"), newline="") as handle:
        for line in csv.DictReader(handle):
            rows.setdefault(line["row"], []).append((line["where"], float(line["value"])))
    return rows


def efficiency(spec, output):
    plt.figure(figsize=SIZE, dpi=100)
    for corner in CORNERS:
        found = figures(os.path.join(spec, "model", corner, "command.log"))
        powers, curve = [], []
        for name, value in found.items():
            match = re.fullmatch(r"curve_([0-9.]+)uw_400mv_pct", name)
            if match:
                powers.append(float(match[1]))
                curve.append(value[0])
        order = np.argsort(powers)
        plt.plot(np.array(powers)[order], np.array(curve)[order], color=COLOURS[corner], label=f"model, {corner}")
        points = [(50.0, found["transistor_efficiency_pct"][0])]
        for side in (20, 100):
            if f"transistor_{side}uw_efficiency_pct" in found:
                points.append((float(side), found[f"transistor_{side}uw_efficiency_pct"][0]))
        plt.plot(*zip(*points), "o", color=COLOURS[corner], label=f"transistors, {corner}")
    plt.axhline(65, color="grey", linewidth=0.8, linestyle="--")
    plt.xscale("log")
    plt.xlabel("cell power (uW)")
    plt.ylabel("efficiency (%)")
    plt.title("Efficiency at vIN 0.40 V")
    plt.legend(fontsize=7, ncol=2)
    plt.tight_layout()
    plt.savefig(output)
    plt.close()


def peak_current(spec, output):
    found = values(spec)
    rows = found["peak_current"]
    plt.figure(figsize=SIZE, dpi=100)
    for corner in CORNERS:
        points = sorted((float(re.search(r"vin=([0-9.]+)", where)[1]), value)
                        for where, value in rows if where.startswith(corner + " "))
        if len(points) != 3:
            raise MeasurementError(f"{len(points)} peak currents at {corner}")
        plt.plot(*zip(*points), "o-", color=COLOURS[corner], label=corner)
        after = [value for where, value in found["peak_current_back_to_back"] if where.split()[0] == corner]
        if not after:
            raise MeasurementError(f"no back-to-back peak current at {corner}")
        plt.plot([0.5] * len(after), after, "x", color=COLOURS[corner], label=f"{corner}, after a holdoff")
    for limit in (4.25, 5.75):
        plt.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    plt.xlabel("vIN (V)")
    plt.ylabel("peak inductor current (mA)")
    plt.title("Peak current, on-time trimmed at 27 C")
    plt.legend(fontsize=8)
    plt.tight_layout()
    plt.savefig(output)
    plt.close()


def turn_off(spec, output):
    rows = values(spec)
    figure, axes = plt.subplots(1, 3, sharey=True, figsize=(7.2, 3.2), dpi=100)
    bins = np.arange(-1.0, 1.61, 0.1)
    for axis, corner in zip(axes, CORNERS):
        for row, colour, label in (("zero_current_untrimmed", "tab:grey", "code 8"),
                                   ("zero_current", COLOURS[corner], "trimmed")):
            data = [value for where, value in rows[row] if where.startswith(corner + " sample")]
            if not data:
                raise MeasurementError(f"no {row} samples at {corner}")
            axis.hist(data, bins=bins, color=colour, alpha=0.6, label=label)
        for limit in (-0.4, 0.8):
            axis.axvline(limit, color="black", linewidth=0.8, linestyle="--")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("iL at MP turn-off (mA)")
    axes[0].set_ylabel("samples")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(spec, doc):
    efficiency(spec, os.path.join(doc, "efficiency.png"))
    peak_current(spec, os.path.join(doc, "peak_current.png"))
    turn_off(spec, os.path.join(doc, "turn_off.png"))


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (MeasurementError, OSError, KeyError, TypeError) as error:
        sys.exit(f"plot_datasheet: {error}")
