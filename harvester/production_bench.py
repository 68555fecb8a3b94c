"""Production trim of one part at 27 C and 1.80 V from LX alone, then its codes across temperature and supply."""
from harvester import packets, production, spice, zcd_bench

VIN = 0.4
PROBES = ("v(lx)", "v(vin)", "v(vbat)")
# long enough for the body-diode pulse of a part that opens MP 1.5 mA early, and LX's fall after it
TAIL = 150e-9
CHECKS = {"cold": (0, 1.6), "trim": (27, 1.8), "hot": (70, 1.95)}


def packet(run, name, header_text, ton_code, zcd_code):
    columns = {}
    figures = packets.run_packets(run["folder"], name, header_text, VIN, ton_code, zcd_code, step=zcd_bench.STEP,
                                  probes=PROBES, columns=columns, stop_delay=TAIL)
    # the tester starts watching once RST_N is released
    return figures, production.observe(columns, after=packets.RELEASE)


def main():
    run = packets.corner()
    trim_header = spice.header(run["header"], temp=packets.TRIM_TEMP, vdd=packets.TRIM_VDD)
    seen = {}

    def peak(code):
        figures, observed = packet(run, f"ontime_code{code}", trim_header, code, production.DETECTOR_START)
        seen[("ontime", code)] = figures
        return observed["peak_ma"]

    ton_code, peaks = production.ontime_code(peak)
    for code, value in sorted(peaks.items()):
        true = seen[("ontime", code)]["ipk_ma"][0]
        print(f"trial on-time code {code}: estimate {value:.4f} mA, peak {true:.4f} mA")
        print(f"peak_estimate_error_ma = {value - true:.4g}")

    def residual(code):
        figures, observed = packet(run, f"detector_code{code}", trim_header, ton_code, code)
        seen[("detector", code)] = figures
        return observed["residual_ma"]

    zcd_code, residuals = production.detector_code(residual)
    for code, value in sorted(residuals.items()):
        true = seen[("detector", code)]["ioff_ma"][0]
        print(f"trial detector code {code}: estimate {value:.4f} mA, current {true:.4f} mA")
        print(f"residual_estimate_error_ma = {value - true:.4g}")
    print(f"ton_code = {ton_code}")
    print(f"zcd_code = {zcd_code}")

    for name, (temp, vdd) in CHECKS.items():
        header_text = spice.header(run["header"], temp=temp, vdd=vdd)
        figures, _ = packet(run, f"check_{name}", header_text, ton_code, zcd_code)
        print(f"ipk_{name}_ma = {figures['ipk_ma'][0]:.6g}")
        print(f"ioff_{name}_ma = {figures['ioff_ma'][0]:.6g}")


if __name__ == "__main__":
    spice.command(main, "production")
