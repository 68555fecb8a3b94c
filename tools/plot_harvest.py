"""Plot a few packets of a harvest run: vIN, the inductor current and fire.

Usage: python3 tools/plot_harvest.py RUN_FOLDER OUTPUT.png
RUN_FOLDER holds the harvest.txt that the harvest bench writes (build/signoff/.../harvest/tt).
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from harvester import harvest  # noqa: E402
from harvester.waveform import crossings  # noqa: E402


def main(folder, output):
    columns = harvest.read(os.path.join(folder, "harvest.txt"), None)
    time = columns["time"]
    edges = crossings(time, columns["fire"], 0.9)
    start, stop = edges[5] - 2e-6, edges[8] - 2e-6
    inside = (time >= start) & (time <= stop)
    micro = (time[inside] - start) * 1e6

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    axes[0].plot(micro, columns["vin"][inside] * 1e3, color="tab:blue")
    axes[0].axhline(400, color="grey", linewidth=0.8, linestyle="--")
    axes[0].set_ylabel("vIN (mV)")
    axes[1].plot(micro, columns["il"][inside] * 1e3, color="tab:red")
    axes[1].set_ylabel("iL (mA)")
    axes[2].plot(micro, columns["fire"][inside], color="tab:green")
    axes[2].set_ylabel("fire (V)")
    axes[2].set_xlabel("time (us)")
    figure.suptitle("Three packets at 50 uW, tt")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
