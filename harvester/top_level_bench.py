"""The IP's top level through its pins: serial writes, harvest from a 50 uW cell, and the count read back."""
import os

from harvester import spice, top_level
from harvester.waveform import MeasurementError, read_wrdata, sample

# the on-time and detector codes that the trims find at tt
TON_CODE = 6
ZCD_CODE = 8

# The trims find CONTROL's reset codes at tt, so a first write with every trim bit inverted and
# EN low shows that each bit follows the port before the codes of record are written.
PROBE_TON_CODE = TON_CODE ^ 0xF
PROBE_ZCD_CODE = ZCD_CODE ^ 0xF

# the logic may start a packet before the reset edge at 10 ns, so packets are counted after it
RESET = 20e-9
RELEASE = 1e-6
PROBE_WRITE = 1.5e-6
PROBE_READ = 4.5e-6
WRITE = 7.5e-6
READ_CONTROL = 10.5e-6
STOP_ENABLE = 96e-6
READ_COUNT = 103e-6
STOP = 106e-6
STEP_NS = 5.0

VECTORS = [
    ("mn_on", "v(xtop.mn_on)"),
    ("sdo", "v(sdo)"),
    ("ton3", "v(xtop.ton_trim3_b)"),
    ("ton2", "v(xtop.ton_trim2_b)"),
    ("ton1", "v(xtop.ton_trim1_b)"),
    ("ton0", "v(xtop.ton_trim0_b)"),
    ("zcd3", "v(xtop.zcd_trim3_b)"),
    ("zcd2", "v(xtop.zcd_trim2_b)"),
    ("zcd1", "v(xtop.zcd_trim1_b)"),
    ("zcd0", "v(xtop.zcd_trim0_b)"),
]


def control_word(enable, ton_code=TON_CODE, zcd_code=ZCD_CODE):
    return (top_level.EN if enable else 0) | (zcd_code << 4) | ton_code


def frames():
    return [
        (PROBE_WRITE, top_level.frame_word(True, top_level.CONTROL, control_word(False, PROBE_TON_CODE, PROBE_ZCD_CODE))),
        (PROBE_READ, top_level.frame_word(False, top_level.CONTROL, 0)),
        (WRITE, top_level.frame_word(True, top_level.CONTROL, control_word(True))),
        (READ_CONTROL, top_level.frame_word(False, top_level.CONTROL, 0)),
        (STOP_ENABLE, top_level.frame_word(True, top_level.CONTROL, control_word(False))),
        (READ_COUNT, top_level.frame_word(False, top_level.PACKETS, 0)),
    ]


def deck(header_text, netlist, step=STEP_NS):
    pins = top_level.pins(frames(), STOP)
    vectors = " ".join(vector for _, vector in VECTORS)
    return "\n".join([
        "* top level: serial writes, harvest from a 50 uW cell, and the packet count read back",
        header_text,
        f".include {netlist}",
        f".include {spice.ROOT}/circuits/harvester_top.sp",
        f".include {spice.ROOT}/tables/logic_delay.sp",
        f".model harvester_logic_cosim d_cosim delay={{logic_delay}} "
        f"simulation=\"{spice.ROOT}/build/rtl/harvester_logic.so\"",
        "vbat_source bat 0 {vdd}",
        "rbat bat vbat 0.5",
        "cbat vbat 0 1u",
        "iph 0 cell 125.5u",
        "dcell cell 0 pv_junction",
        ".model pv_junction d(is=2.2e-10 n=2 xti=0 eg=0.6)",
        "rcell cell vin 20",
        "cin vin 0 100n",
        "lcoil vin lmid 47u",
        "rcoil lmid lx 5.6",
        "vref_source vref_ext 0 0.4",
        "rref vref_ext vref 10k",
        # RST_N starts high and falls at 10 ns, so the logic sees a reset edge inside the run
        f"vrst_source rst_ext 0 pwl(0 {{vdd}} 10n {{vdd}} 11n 0 {RELEASE:g} 0 {RELEASE + 1e-9:g} {{vdd}})",
        "rrst rst_ext rst_n 1k",
        f"vsclk_source sclk_ext 0 {top_level.pwl(pins['sclk'])}",
        "rsclk sclk_ext sclk 1k",
        f"vsdi_source sdi_ext 0 {top_level.pwl(pins['sdi'])}",
        "rsdi sdi_ext sdi 1k",
        f"vcs_source cs_ext 0 {top_level.pwl(pins['cs_n'])}",
        "rcs cs_ext cs_n 1k",
        "* host input and trace on SDO",
        "csdo sdo 0 2p",
        "xtop vbat 0 vin lx vref rst_n sclk sdi cs_n sdo harvester_top",
        ".ic v(vin)=0.4",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran {step:g}n {STOP * 1e6:g}u",
        f"wrdata top_level.txt {vectors}",
        ".endc",
        ".end",
        "",
    ])


def code(columns, names, moment, vdd):
    value = 0
    for name in names:
        level = float(sample(columns["time"], columns[name], moment))
        if 0.1 * vdd < level < 0.9 * vdd:
            raise MeasurementError(f"{name} at {level:.3f} V, between the rails")
        value = (value << 1) | int(level > vdd / 2)
    return value


def trims(columns, moment, vdd):
    """On-time and detector codes on the trim nets at moment."""
    return (code(columns, ["ton3", "ton2", "ton1", "ton0"], moment, vdd),
            code(columns, ["zcd3", "zcd2", "zcd1", "zcd0"], moment, vdd))


def figures(columns, vdd):
    time = columns["time"]
    if time[-1] < STOP * 0.999:
        raise MeasurementError(f"the run ended at {time[-1]:g} s, before {STOP:g} s")
    probe = top_level.reply(time, columns["sdo"], PROBE_READ, vdd)
    control = top_level.reply(time, columns["sdo"], READ_CONTROL, vdd)
    count = top_level.reply(time, columns["sdo"], READ_COUNT, vdd)
    packets = top_level.packets(time, columns["mn_on"], vdd, RELEASE, READ_COUNT)
    early = top_level.packets(time, columns["mn_on"], vdd, RESET, top_level.frame_end(WRITE))
    probe_trims = trims(columns, (PROBE_READ + WRITE) / 2, vdd)
    written_trims = trims(columns, (READ_CONTROL + STOP_ENABLE) / 2, vdd)
    probe_error = probe != control_word(False, PROBE_TON_CODE, PROBE_ZCD_CODE) or \
        probe_trims != (PROBE_TON_CODE, PROBE_ZCD_CODE)
    written_error = control != control_word(True) or written_trims != (TON_CODE, ZCD_CODE)
    return {
        "control_read": control,
        "control_error": int(probe_error) + int(written_error),
        "packets": packets,
        "packets_before_enable": early,
        "count_read": count,
        "count_error": abs(count - packets),
    }


def main():
    folder = spice.environment("SIGNOFF_DIR")
    header = spice.header(spice.environment("SIGNOFF_HEADER"))
    netlist = spice.environment("SIGNOFF_NETLIST")
    vdd = float(spice.environment("SIGNOFF_VDD"))
    spice.run(deck(header, netlist), folder, "top_level")
    path = os.path.join(folder, "top_level.txt")
    columns = read_wrdata(path, [name for name, _ in VECTORS], [vector for _, vector in VECTORS], STOP)
    for name, value in figures(columns, vdd).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    spice.command(main, "top_level")
