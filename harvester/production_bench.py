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


def trimmed(run, header_text, search, name, codes, estimate, simulated, word, error):
    """A production search, one packet a trial, each estimate printed beside the simulated figure.

    codes(code) gives the on-time and detector codes of the trial.
    """
    values = {}

    def measure(code):
        figures, observed = packet(run, f"{name}_code{code}", header_text, *codes(code))
        values[code] = figures[simulated][0]
        return observed[estimate]

    code, trials = search(measure)
    label = name.replace("ontime", "on-time")
    for tried, value in sorted(trials.items()):
        print(f"trial {label} code {tried}: estimate {value:.4f} mA, {word} {values[tried]:.4f} mA")
        print(f"{error} = {value - values[tried]:.4g}")
    return code


def main():
    run = packets.corner()
    trim_header = spice.header(run["header"], temp=packets.TRIM_TEMP, vdd=packets.TRIM_VDD)
    ton_code = trimmed(run, trim_header, production.ontime_code, "ontime",
                       lambda code: (code, production.DETECTOR_START), "peak_ma", "ipk_ma", "peak",
                       "peak_estimate_error_ma")
    zcd_code = trimmed(run, trim_header, production.detector_code, "detector", lambda code: (ton_code, code),
                       "residual_ma", "ioff_ma", "current", "residual_estimate_error_ma")
    print(f"ton_code = {ton_code}")
    print(f"zcd_code = {zcd_code}")

    for name, (temp, vdd) in CHECKS.items():
        header_text = spice.header(run["header"], temp=temp, vdd=vdd)
        figures, _ = packet(run, f"check_{name}", header_text, ton_code, zcd_code)
        print(f"ipk_{name}_ma = {figures['ipk_ma'][0]:.6g}")
        print(f"ioff_{name}_ma = {figures['ioff_ma'][0]:.6g}")


if __name__ == "__main__":
    spice.command(main, "production")
