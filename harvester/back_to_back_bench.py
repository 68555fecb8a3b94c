"""Back-to-back bench: packets that follow a holdoff at once, with vIN held above the target."""
from harvester import packets, spice
from harvester.ontime_bench import ZCD_CODE, trim_code

# strong light: the source holds vIN above VREF, so fire stays high and every packet after the
# first starts as the holdoff's last on-time ends
VIN = 0.5
PACKETS = 3


def main():
    run = packets.corner()
    code, trimmed = trim_code(run)
    figures = packets.run_packets(run["folder"], "back_to_back", spice.header(run["header"]), VIN, code, ZCD_CODE,
                                  packets=PACKETS, held=True)
    print(f"ton_code = {code}")
    print(f"ipk_trim_ma = {trimmed:.6g}")
    print(f"ipk_first_ma = {figures['ipk_ma'][0]:.6g}")
    for value in figures["ipk_ma"][1:]:
        print(f"ipk_ma = {value:.6g}")


if __name__ == "__main__":
    spice.command(main, "back_to_back")
