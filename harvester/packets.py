"""Single and back-to-back packets of the whole converter from idle, for the trim benches."""
import os

from harvester import spice
from harvester.waveform import MeasurementError, crossings, read_wrdata, sample

TRIM_TEMP = 27
TRIM_VDD = 1.8
RELEASE = 2e-6
ENABLE = 2.5e-6
LOGIC_THRESHOLD = 0.8


def packet_deck(header_text, netlist, vin, ton_code, zcd_code, packets, gate):
    """A deck that fires one packet, or a packet and one more after a holdoff, with fire held high.

    EN is high only long enough to start the packets asked for, and EN low lets the last one
    finish. A slow sample may fit a third packet into the window, which is not measured.
    """
    enable_width = 0.2e-6 if packets == 1 else 3.0e-6
    stop = ENABLE + 3e-6 * packets + 1.5e-6
    return "\n".join([
        f"* packets at vIN {vin} V, on-time code {ton_code}, detector code {zcd_code}",
        header_text,
        f".include {netlist}",
        spice.fixture("converter.sp"),
        f".param ton_code={ton_code} zcd_code={zcd_code} vref={vin - 0.05:.4f} en_start={ENABLE} "
        f"en_width={enable_width}",
        f"vcell cell 0 {vin}",
        "rcell cell vin 20",
        f"vrst_source rst_ext 0 pwl(0 0 {RELEASE} 0 {RELEASE + 1e-9} {{vdd}})",
        "rrst rst_ext rst_n 1k",
        f".ic v(vin)={vin}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save i(lcoil) v(xh.mn_on) {gate}",
        f"tran 2n {stop}",
        f"wrdata packets.txt i(lcoil) v(xh.mn_on) {gate}",
        ".endc",
        ".end",
        "",
    ])


def packet_figures(columns, packets):
    """Peak current and current at MP turn-off of the first packets, at least as many as asked for."""
    time = columns["time"]
    starts = crossings(time, columns["mn_on"], LOGIC_THRESHOLD)
    if len(starts) < packets:
        raise MeasurementError(f"{len(starts)} packets, expected {packets}")
    starts = starts[:packets]
    turn_offs = crossings(time, columns["gate"], LOGIC_THRESHOLD)
    turn_offs = turn_offs[turn_offs > starts[0]]
    if len(turn_offs) < packets:
        raise MeasurementError(f"MP turned off {len(turn_offs)} times in {packets} packets")
    peaks = []
    for index, start in enumerate(starts):
        inside = (time >= start) & (time <= turn_offs[index])
        peaks.append(float(columns["il"][inside].max()) * 1e3)
    return {
        "ipk_ma": peaks,
        "ioff_ma": [float(value) * 1e3 for value in sample(time, columns["il"], turn_offs[:packets])],
    }


def run_packets(folder, name, header_text, vin, ton_code, zcd_code, packets=1, gate="v(xh.gp)"):
    netlist = spice.environment("SIGNOFF_NETLIST")
    deck = packet_deck(header_text, netlist, vin, ton_code, zcd_code, packets, gate)
    spice.run(deck, folder, name)
    columns = read_wrdata(os.path.join(folder, "packets.txt"), ["il", "mn_on", "gate"])
    os.replace(os.path.join(folder, "packets.txt"), os.path.join(folder, f"{name}.txt"))
    return packet_figures(columns, packets)


def corner():
    return {
        "folder": spice.environment("SIGNOFF_DIR"),
        "header": spice.environment("SIGNOFF_HEADER"),
    }
