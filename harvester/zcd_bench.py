"""Detector bench: code trimmed at 27 C and 1.80 V for each sample, then frozen at the corner.

Each trial is a real energize into drain from idle followed by a packet after a holdoff, so
the detector's bias lines start as they do in use.
"""
from statistics import fmean

from harvester import packets, spice
from harvester.trim import nearest_code

TARGET_MA = 0.2
VIN = 0.4
TON_CODE = 6
MID_SCALE = 8


def turn_off_currents(run, name, header_text, code, ton_code=TON_CODE):
    """The first packet starts from idle, the second follows a holdoff."""
    return packets.run_packets(run["folder"], name, header_text, VIN, ton_code, code, packets=2)["ioff_ma"]


def trim_code(run, ton_code=TON_CODE):
    """The code whose mean current at MP turn-off at 27 C and 1.80 V lies nearest the target."""
    trim_header = spice.header(run["header"], temp=packets.TRIM_TEMP, vdd=packets.TRIM_VDD)

    def current(code):
        spice.progress(f"detector trim, code {code}")
        return fmean(turn_off_currents(run, f"trim_code{code}", trim_header, code, ton_code))

    # a higher code trips later, so the current at turn-off falls with the code
    code, trimmed, trials = nearest_code(current, TARGET_MA, increasing=False)
    for tried, value in sorted(trials.items()):
        print(f"trial code {tried}: {value:.4f} mA")
    return code, trimmed


def main():
    run = packets.corner()
    code, trimmed = trim_code(run)

    corner_header = spice.header(run["header"])
    print(f"zcd_code = {code}")
    print(f"ioff_trim_ma = {trimmed:.6g}")
    for value in turn_off_currents(run, "corner", corner_header, code):
        print(f"ioff_ma = {value:.6g}")
    for value in turn_off_currents(run, "untrimmed", corner_header, MID_SCALE):
        print(f"ioff_untrimmed_ma = {value:.6g}")


if __name__ == "__main__":
    spice.command(main, "zcd")
