"""Detector bench: code trimmed at 27 C and 1.80 V for each sample, then frozen at the corner.

Every run is a real energize into drain from idle. The trim trials use the first packet alone,
and the corner run adds a packet after a full holdoff, so the detector's bias lines also start
as they do back to back.
"""
import re

from harvester import packets, spice
from harvester.trim import predicted_code
from harvester.waveform import MeasurementError, crossings, sample

TARGET_MA = 0.2
VIN = 0.4
MID_SCALE = 8
NOMINAL_TON_CODE = 6
TARGET_IPK_MA = 5.0
SHORT_IPK_MA = 4.25

# a higher code trips later: about 0.16 mA less at turn-off for each code (fast_hot)
STEP_MA = -0.16

# At the 2 ns cap of the other packet benches, halving the step moved the current at turn-off
# by up to 0.06 mA and the decision delay by up to 1.9 ns. At 1 ns the current moves by at most
# 0.03 mA, and the delay, measured in the runs without mismatch alone, needs 0.5 ns.
STEP = 1e-9
DECISION_STEP = 0.5e-9

# relative change of the peak current for one on-time code
ONTIME_STEP = 0.071

# The decision delay runs from b falling through a, the last time before ZERO rises, to MP's gate
# at half VBAT. With mismatch the second stage's own offset moves that crossing, so the figure is
# printed only from runs without mismatch.
DETECTOR_PROBES = ("v(xh.zcd_a)", "v(xh.zcd_b)", "v(vbat)", "v(xh.zero)")
# the trip is looked for this long before each turn-off
DECISION_WINDOW = 60e-9


def detector_packets(folder, name, header_text, ton_code, zcd_code, step=STEP, **options):
    """Packets at vIN 0.4 V at this bench's step cap."""
    return packets.run_packets(folder, name, header_text, VIN, ton_code, zcd_code, step=step, **options)


def ontime_for(ipk_ma, ton_code, target_ma):
    """On-time code predicted to move a measured peak current to target_ma."""
    return min(max(ton_code + round((target_ma / ipk_ma - 1) / ONTIME_STEP), 0), 15)


def decision_delays(columns, turn_offs):
    """Time from the first stage's trip (b falling through a) to MP's gate at half VBAT, in ns.

    The trip is the last one before ZERO rises, so that the first stage's swing back after MP
    opens is never taken for it.
    """
    time = columns["time"]
    difference = columns["v(xh.zcd_b)"] - columns["v(xh.zcd_a)"]
    delays = []
    for turn_off in turn_offs:
        inside = (time > turn_off - DECISION_WINDOW) & (time < turn_off + 5e-9)
        half = float(sample(time, columns["v(vbat)"], turn_off)) / 2
        gate = crossings(time[inside], columns["gate"][inside], half)
        zero = crossings(time[inside], columns["v(xh.zero)"][inside], half)
        trips = crossings(time[inside], difference[inside], 0.0, rising=False)
        if len(gate) == 0:
            raise MeasurementError(f"MP's gate does not cross {half:.3f} V near {turn_off:g} s")
        if len(zero) == 0 or zero[0] > gate[0]:
            raise MeasurementError(f"ZERO does not rise before MP's gate near {turn_off:g} s")
        trips = trips[trips < zero[0]]
        if len(trips) == 0:
            raise MeasurementError(f"the first stage does not trip within {DECISION_WINDOW:g} s of {gate[0]:g} s")
        delays.append((gate[0] - trips[-1]) * 1e9)
    return delays


def has_mismatch(header_path):
    """Whether the signoff header draws a mismatch sample."""
    with open(header_path) as handle:
        found = re.findall(r"(?im)^\.param\s+mc_mm_switch\s*=\s*(\d+)", handle.read())
    if len(found) != 1:
        raise MeasurementError(f"{header_path} does not set MC_MM_SWITCH once")
    return found[0] != "0"


def trim_search(run, trim_header, ton_code, name, known=None):
    """Predicted trim from single packets at the held on-time code; known holds figures already run."""
    trials = dict(known or {})

    def current(code):
        if code not in trials:
            trials[code] = detector_packets(run["folder"], f"{name}{code}", trim_header, ton_code,
                                            code)["ioff_ma"][0]
        return trials[code]

    return predicted_code(current, TARGET_MA, STEP_MA, start=MID_SCALE)


def main():
    run = packets.corner()
    trim_header = spice.header(run["header"], temp=packets.TRIM_TEMP, vdd=packets.TRIM_VDD)
    corner_header = spice.header(run["header"])

    # on-time code for this sample from one packet at the nominal code, held for every run below
    probe = detector_packets(run["folder"], "ontime_probe", trim_header, NOMINAL_TON_CODE, MID_SCALE)
    ton_code = ontime_for(probe["ipk_ma"][0], NOMINAL_TON_CODE, TARGET_IPK_MA)

    # the probe is the first trial when the on-time code stays at its nominal value
    known = {MID_SCALE: probe["ioff_ma"][0]} if ton_code == NOMINAL_TON_CODE else {}
    code, trimmed, trials = trim_search(run, trim_header, ton_code, "trim_code", known)
    for tried, value in sorted(trials.items()):
        print(f"trial code {tried}: {value:.4f} mA")
    print(f"ton_code = {ton_code}")
    print(f"ipk_ton{NOMINAL_TON_CODE}_ma = {probe['ipk_ma'][0]:.6g}")
    print(f"zcd_code = {code}")
    print(f"ioff_trim_ma = {trimmed:.6g}")
    print(f"zcd_trials = {len(trials)}")

    nominal = not has_mismatch(run["header"])
    columns = {}
    figures = detector_packets(run["folder"], "corner", corner_header, ton_code, code,
                               step=DECISION_STEP if nominal else STEP, packets=2,
                               probes=DETECTOR_PROBES, columns=columns)
    for value in figures["ioff_ma"]:
        print(f"ioff_ma = {value:.6g}")
    for value in figures["ipk_ma"]:
        print(f"ipk_ma = {value:.6g}")
    if nominal:
        for value in decision_delays(columns, figures["turn_offs"]):
            print(f"decision_delay_ns = {value:.4g}")

    # shortest dead time: the lowest peak current that the on-time trim allows
    short_code = ontime_for(figures["ipk_ma"][0], ton_code, SHORT_IPK_MA)
    short = detector_packets(run["folder"], "short_dead_time", corner_header, short_code, code)
    print(f"ton_code_short = {short_code}")
    print(f"ipk_short_ma = {short['ipk_ma'][0]:.6g}")
    print(f"ioff_ma = {short['ioff_ma'][0]:.6g}")

    untrimmed = detector_packets(run["folder"], "untrimmed", corner_header, ton_code, MID_SCALE)
    print(f"ioff_untrimmed_ma = {untrimmed['ioff_ma'][0]:.6g}")


def trim_code(run, ton_code):
    """Detector code trimmed at 27 C and 1.80 V, and the current at MP turn-off there."""
    trim_header = spice.header(run["header"], temp=packets.TRIM_TEMP, vdd=packets.TRIM_VDD)
    code, trimmed, _ = trim_search(run, trim_header, ton_code, "zcd_trim_code")
    return code, trimmed


if __name__ == "__main__":
    spice.command(main, "zcd")
