"""Single and back-to-back packets of the whole converter from idle, for the trim benches."""
import math
import os

from harvester import spice
from harvester.waveform import MeasurementError, crossings, read_wrdata, sample

TRIM_TEMP = 27
TRIM_VDD = 1.8
RELEASE = 0.3e-6
ENABLE = 0.5e-6
LOGIC_THRESHOLD = 0.8

# halving 2 ns moved iL at mp turn-off by at most 0.05 mA (tt and fast_hot)
STEP = 2e-9

# The holdoff lasts up to three on-times, so EN must stay high this long for each packet after
# the first, even at slow_cold with on-time code 2 (tE near 0.75 us).
ENABLE_PER_PACKET = 4.0e-6
SINGLE_ENABLE = 0.2e-6
TAIL = 1.2e-6

# cell as in the harvest bench: photocurrent, junction and 20 ohm, lit for 125 uA at the target
PHOTOCURRENT = 125e-6
JUNCTION_IS = 2.2e-10
JUNCTION_N = 2

GATE = "v(xh.gp)"

# the logic's outputs and ZERO, kept so that a lost command can be traced
COMMANDS = "v(xh.mn_on) v(xh.mp_on) v(xh.start) v(xh.zcd_en) v(xh.zcd_arm) v(xh.damp) v(xh.zero)"

# the run stops this long after the last turn-off that is measured
STOP_DELAY = 20e-9


def photocurrent(vin):
    """Photocurrent that leaves 125 uA for the converter with the cell at vin (27 C)."""
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    return PHOTOCURRENT + JUNCTION_IS * math.expm1(vin / (JUNCTION_N * thermal))


def turn_off_counter(gate, packets, stop_delay=STOP_DELAY):
    """Bench logic that stops the run stop_delay after MP's gate has risen packets times.

    A chain of flip-flops clocked by the gate shifts a one in, so the last stage rises at the
    turn-off that ends the last packet measured.
    """
    node = gate[2:-1] if gate.startswith("v(") and gate.endswith(")") else gate
    lines = [
        f"astop_in [{node}] [stop_gate] stop_in",
        f".model stop_in adc_bridge(in_low={LOGIC_THRESHOLD} in_high={LOGIC_THRESHOLD} rise_delay=1p fall_delay=1p)",
        "astop_one stop_q0 stop_one",
        ".model stop_one d_pullup",
    ]
    for index in range(1, packets + 1):
        model = "stop_last" if index == packets else "stop_stage"
        lines.append(f"astop{index} stop_q{index - 1} stop_gate null null stop_q{index} stop_n{index} {model}")
    lines += [
        ".model stop_stage d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0)",
        f".model stop_last d_dff(clk_delay={stop_delay:g} set_delay=1p reset_delay=1p ic=0)",
        f"astop_out [stop_q{packets}] [stop_flag] stop_out",
        ".model stop_out dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)",
    ]
    return "\n".join(lines)


def source_lines(vin, held):
    """The bench cell at vin, or with held a stiff source at vin through 1 ohm, as in strong light."""
    if held:
        return [f"vheld cell 0 {vin}", "rcell cell vin 1"]
    return [
        f"iph 0 cell {photocurrent(vin):.6g}",
        "dcell cell 0 pv_junction",
        f".model pv_junction d(is={JUNCTION_IS} n={JUNCTION_N} xti=0 eg=0.6)",
        "rcell cell vin 20",
    ]


def packet_deck(header_text, netlist, vin, ton_code, zcd_code, packets, gate, step=STEP, probes=(),
                stop_delay=STOP_DELAY, held=False):
    """A deck that fires one packet, or a packet and more after each holdoff, with fire held high.

    EN low lets the packet in flight finish. The run ends shortly after the last packet asked
    for, or at the full length if that packet never ends.
    """
    enable_width = SINGLE_ENABLE if packets == 1 else ENABLE_PER_PACKET * (packets - 1)
    stop = ENABLE + enable_width + TAIL
    vectors = " ".join(["i(lcoil)", "v(xh.mn_on)", gate, *probes])
    return "\n".join([
        f"* packets at vIN {vin} V, on-time code {ton_code}, detector code {zcd_code}",
        header_text,
        f".include {netlist}",
        spice.fixture("converter.sp"),
        f".param ton_code={ton_code} zcd_code={zcd_code} vref={vin - 0.05:.4f} en_start={ENABLE} "
        f"en_width={enable_width}",
        *source_lines(vin, held),
        # RST_N starts high and falls at 10 ns, so the sequencer sees a reset edge inside the run
        f"vrst_source rst_ext 0 pwl(0 {{vdd}} 10n {{vdd}} 11n 0 {RELEASE} 0 {RELEASE + 1e-9} {{vdd}})",
        "rrst rst_ext rst_n 1k",
        f".ic v(vin)={vin} v(cell)={vin}",
        turn_off_counter(gate, packets, stop_delay),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors} {COMMANDS} v(stop_flag)",
        "stop when v(stop_flag) > 0.5",
        f"tran {step:.4g} {stop:.6g}",
        f"wrdata packets.txt {vectors}",
        f"wrdata commands.txt {COMMANDS}",
        ".endc",
        ".end",
        "",
    ])


def check_names(path, vectors):
    """The header of a wrdata file must name exactly the vectors asked for, in order."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    expected = ["time", *vectors]
    if [name.lower() for name in header] != [name.lower() for name in expected]:
        raise MeasurementError(f"{path} holds {' '.join(header)}, expected {' '.join(expected)}")


def packet_figures(columns, packets):
    """Peak current and current at MP turn-off of the first packets, at least as many as asked for."""
    time = columns["time"]
    # The co-simulated sequencer may start a packet before the reset edge at 10 ns, and the
    # reset ends it, so only packets that start after RST_N is released are measured.
    starts = crossings(time, columns["mn_on"], LOGIC_THRESHOLD)
    starts = starts[starts > RELEASE]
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
        "starts": [float(value) for value in starts],
        "turn_offs": [float(value) for value in turn_offs[:packets]],
    }


def run_packets(folder, name, header_text, vin, ton_code, zcd_code, packets=1, gate=GATE,
                step=STEP, probes=(), columns=None, stop_delay=STOP_DELAY, held=False):
    """Run one deck and measure its first packets.

    probes are extra vectors to save, and columns, when given, is a dict that receives every
    column read back, named by vector. The run ends stop_delay after the last turn-off.
    """
    netlist = spice.environment("SIGNOFF_NETLIST")
    output = os.path.join(folder, "packets.txt")
    kept = os.path.join(folder, f"{name}.txt")
    for path in (output, kept):
        if os.path.exists(path):
            os.remove(path)
    deck = packet_deck(header_text, netlist, vin, ton_code, zcd_code, packets, gate, step, probes, stop_delay,
                       held)
    spice.run(deck, folder, name)
    vectors = ["i(lcoil)", "v(xh.mn_on)", gate, *probes]
    check_names(output, vectors)
    read = read_wrdata(output, ["il", "mn_on", "gate", *probes])
    os.replace(output, kept)
    if columns is not None:
        columns.update(read)
    return packet_figures(read, packets)


def corner():
    return {
        "folder": spice.environment("SIGNOFF_DIR"),
        "header": spice.environment("SIGNOFF_HEADER"),
    }
