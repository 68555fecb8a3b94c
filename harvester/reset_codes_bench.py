"""Peak current and current at MP turn-off with the serial port's reset codes, at the corner."""
import re

from harvester import ontime_bench, packets, spice
from harvester.waveform import MeasurementError

RESET_PATTERN = re.compile(r"CONTROL_RESET\s*=\s*\{1'b0,\s*4'd(\d+),\s*4'd(\d+)\}")


def reset_codes(path):
    """On-time and detector codes of CONTROL's reset value in the serial port's RTL."""
    with open(path) as handle:
        found = RESET_PATTERN.search(handle.read())
    if not found:
        raise MeasurementError(f"{path} has no CONTROL_RESET of the form {{1'b0, 4'dZCD, 4'dTON}}")
    return int(found.group(2)), int(found.group(1))


def main():
    run = packets.corner()
    ton_code, zcd_code = reset_codes(f"{spice.ROOT}/rtl/serial_port.sv")
    figures = packets.run_packets(run["folder"], "reset_codes", spice.header(run["header"]),
                                  ontime_bench.TRIM_VIN, ton_code, zcd_code)
    print(f"ton_code = {ton_code}")
    print(f"zcd_code = {zcd_code}")
    print(f"ipk_ma = {figures['ipk_ma'][0]:.6g}")
    print(f"ioff_ma = {figures['ioff_ma'][0]:.6g}")


if __name__ == "__main__":
    spice.command(main, "reset_codes")
