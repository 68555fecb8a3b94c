"""Peak-current bench: on-time code trimmed at 27 C for the corner's process, then packets at the corner."""
from harvester import packets, spice
from harvester.trim import nearest_code

TARGET_MA = 5.0
TRIM_VIN = 0.4
ZCD_CODE = 8


def trim_code(run):
    """The code whose peak current at 27 C, 1.80 V and vIN 0.40 V lies nearest 5 mA.

    run is packets.corner(). Returns (code, ipk_ma) and prints each code tried.
    """
    trim_header = spice.header(run["header"], temp=packets.TRIM_TEMP, vdd=packets.TRIM_VDD)

    def peak(code):
        spice.progress(f"on-time trim, code {code}")
        figures = packets.run_packets(run["folder"], f"trim_code{code}", trim_header, TRIM_VIN, code, ZCD_CODE)
        return figures["ipk_ma"][0]

    code, trimmed, trials = nearest_code(peak, TARGET_MA)
    for tried, value in sorted(trials.items()):
        print(f"trial code {tried}: {value:.4f} mA")
    return code, trimmed


def main():
    vin = spice.at_value("vin")
    run = packets.corner()
    code, trimmed = trim_code(run)
    figures = packets.run_packets(run["folder"], "corner", spice.header(run["header"]), vin, code, ZCD_CODE)
    print(f"ton_code = {code}")
    print(f"ipk_trim_ma = {trimmed:.6g}")
    print(f"ipk_ma = {figures['ipk_ma'][0]:.6g}")


if __name__ == "__main__":
    spice.command(main, "ontime")
