"""Loss model from block runs at the corner, against the whole converter at 20, 50 and 100 uW."""
import os
import re

import numpy as np

from harvester import harvest, harvest_bench, model, ontime_bench, packets, spice, zcd_bench
from harvester.waveform import MeasurementError, crossings, integral, mean, read_wrdata

TARGET_UW = 50.0
LIGHT_UW = 5.0
CURVE_UW = (5.0, 10.0, 20.0, 50.0, 100.0)
CURVE_VIN = (0.3, 0.4, 0.5)

# transistor points beside the curve, and the fire edges that each is measured over
# They run at typical alone: at 20 uW each corner would add about 170 CPU seconds to CI.
SIDE_UW = (20.0, 100.0)
SIDE_CORNERS = ("tt",)
SIDE_EDGES = 8
SIDE_STOP = {20.0: 420e-6, 100.0: 120e-6}

# cell as in the harvest bench
JUNCTION_UA = 0.5
HARVEST_CELL_LINE = "iph 0 cell 125.5u"

# block runs: the bias settles after the 10 us ramp, then each block gets its own window
RAMP = 10e-6
IDLE_WINDOW = (26e-6, 29.5e-6)
ONTIME_AT = 30e-6
DETECTOR_AT = 34e-6
HOLD_UNTIL = 40e-6
BLOCK_STOP = 70e-6
BLOCK_STEP = 5e-9
EDGE = 0.2e-9

CHAIN_START = 1e-6
CHAIN_STEP = 0.5e-9
CHAIN_TAIL = 0.5e-6



def logic_wave(name, node, edges, high="{vdd}"):
    """A logic source from a list of (time, level) steps with EDGE-wide transitions."""
    points = ["0 0"]
    level = 0
    for moment, new in edges:
        points.append(f"{moment:.6g} {high if level else 0}")
        points.append(f"{moment + EDGE:.6g} {high if new else 0}")
        level = new
    return f"{name} {node} 0 pwl({' '.join(points)})"


def deck(title, header_text, netlist, body, vectors, stop, step, name):
    return "\n".join([
        f"* {title}",
        header_text,
        f".include {netlist}",
        body,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(vectors)}",
        f"tran {step:.4g} {stop:.9g}",
        f"wrdata {name}.txt {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ])


def run_deck(folder, name, text, vectors, stop=None):
    spice.run(text, folder, name)
    return read_wrdata(os.path.join(folder, f"{name}.txt"), list(vectors), list(vectors), stop)


def project_deck(name, header_text, netlist):
    """One of the project's plain decks under benches/, with the corner's header and netlist in
    place of the models, cells and supply that the deck names for itself."""
    lines = spice.fixture(name).splitlines()
    own = re.compile(r"(?i)^\s*(\.include\s+\.\./circuits/|\.lib\s|\.param\s+vdd\s*=)")
    fixture = re.compile(r"(?i)^\s*\.include\s+" + re.escape(spice.ROOT) + r"/benches/(\S+)\s*$")
    body = []
    for line in lines[1:]:
        if own.match(line):
            continue
        # a fixture's own $ROOT paths are filled in, since the command's ngspice has no ROOT
        found = fixture.match(line)
        body.append(spice.fixture(found[1]) if found else line)
    return "\n".join([lines[0], header_text, f".include {netlist}", *body, ""])


def switch_resistances(folder, header_text, netlist):
    """RMN and RMP at 5 mA with the gates at the rails, from the switches deck's operating point."""
    spice.run(project_deck("switches.sp", header_text, netlist), folder, "switches", transient=False)
    with open(os.path.join(folder, "switches.log")) as handle:
        return spice_echoes(handle.read(), ("rmn_ohm", "rmp_ohm"))


def spice_echoes(log, names):
    """Values that a deck echoed as 'name = number'; each must appear once and be a number."""
    values = {}
    for name in names:
        found = [line.split("=", 1)[1].strip() for line in log.splitlines()
                 if line.strip().startswith(f"{name} =")]
        if len(found) != 1:
            raise MeasurementError(f"{len(found)} lines give {name}")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise MeasurementError(f"{name} is {found[0]!r}") from error
    return values


def single_packet(run, header_text, ton_code, zcd_code):
    """iPK, tE, tD and iOFF of one packet at vIN 0.40 V, and the commands' timing."""
    columns = {}
    probes = ("v(xh.mp_on)", "v(xh.start)", "v(xh.done_l)", "v(vbat)", "v(lx)")
    figures = packets.run_packets(run["folder"], "packet", header_text, model.REFERENCE_VIN, ton_code, zcd_code,
                                  probes=probes, columns=columns)
    time = columns["time"]
    half = float(np.median(columns["v(vbat)"])) / 2
    start = figures["starts"][0]
    turn_off = figures["turn_offs"][0]
    inside = (time >= start) & (time <= turn_off)
    peak_time = float(time[inside][np.argmax(columns["il"][inside])])
    done = crossings(time, columns["v(xh.done_l)"], half)
    done = done[done > start]
    mp_on = crossings(time, columns["v(xh.mp_on)"], half)
    mp_on = mp_on[mp_on > start]
    mp_off = crossings(time, columns["v(xh.mp_on)"], half, rising=False)
    mp_off = mp_off[mp_off > start]
    if len(done) == 0 or len(mp_on) == 0 or len(mp_off) == 0:
        raise MeasurementError("the packet run has no DONE rise or no MP command")
    return {
        "ipk": figures["ipk_ma"][0] * 1e-3,
        "ioff": figures["ioff_ma"][0] * 1e-3,
        "energize": peak_time - start,
        "drain": turn_off - peak_time,
        "ontime": float(done[0]) - start,
        "drain_command": float(mp_off[0] - mp_on[0]),
        "vbat": float(np.median(columns["v(vbat)"])),
    }


def chain_charge(folder, header_text, netlist, timing):
    """Charge that both chains draw from their supply in one packet, above their leakage.

    The chains drive the power stage into the inductor from a 0.40 V source, so the gates see
    the packet's own drain swings. The logic commands follow the sequencer's timing.
    """
    on = CHAIN_START
    handover = on + timing["ontime"]
    off = handover + timing["drain_command"]
    stop = off + CHAIN_TAIL
    body = "\n".join([
        "vdrive drive 0 {vdd}",
        "vlogic logic 0 {vdd}",
        "vbat bat 0 {vdd}",
        "rbat bat vbat 0.5",
        "cbat vbat 0 1u",
        f"vin_source vin 0 {model.REFERENCE_VIN}",
        f"lcoil vin lmid {model.INDUCTANCE}",
        f"rcoil lmid lx {model.INDUCTOR_RESISTANCE}",
        "xdrive lx vin drive 0 mn_on_b mp_on_b 0 damp_b gn gp power_driver",
        "xstage lx vbat 0 gn gp power_stage",
        logic_wave("vmn", "mn_on", [(on, 1), (handover, 0)]),
        logic_wave("vmp", "mp_on", [(handover, 1), (off, 0)]),
        logic_wave("vdamp", "damp", [(EDGE, 1), (on, 0), (off, 1)]),
        "xbuf_mn mn_on 0 0 logic logic mn_on_b sky130_fd_sc_hd__buf_2",
        "xbuf_mp mp_on 0 0 logic logic mp_on_b sky130_fd_sc_hd__buf_2",
        "xbuf_damp damp 0 0 logic logic damp_b sky130_fd_sc_hd__buf_2",
    ])
    vectors = ("i(vdrive)", "i(lcoil)")
    columns = run_deck(folder, "chains", deck("both chains through one packet", header_text, netlist, body,
                                              vectors, stop, CHAIN_STEP, "chains"), vectors, stop)
    time, current = columns["time"], -columns["i(vdrive)"]
    leakage = mean(time, current, on - 0.4e-6, on - 0.05e-6)
    first, last = on - 0.05e-6, off + CHAIN_TAIL * 0.8
    return integral(time, current, first, last) - leakage * (last - first)


def analog_blocks(draw):
    """Bias, comparator, one-shot and detector from a ramped VBAT, with the cell on vIN.

    draw is the bench's stand-in for the converter's pull on vIN after HOLD_UNTIL, as
    (time, current) points.
    """
    photocurrent = TARGET_UW / model.REFERENCE_VIN + JUNCTION_UA
    points = [(0, photocurrent), (HOLD_UNTIL, photocurrent), (HOLD_UNTIL + 1e-9, 0.0), *draw]
    pwl = " ".join(f"{moment:.9g} {current:.6g}u" for moment, current in points)
    return "\n".join([
        f"vbat vbat 0 pwl(0 0 {RAMP:g} {{vdd}})",
        "xbias vbat 0 ib_hyst ib_ontime ib_zcd bias",
        f"iph 0 cell {photocurrent:.6g}u",
        "dcell cell 0 pv_junction",
        ".model pv_junction d(is=2.2e-10 n=2 xti=0 eg=0.6)",
        "rcell cell vin 20",
        "cin vin 0 100n",
        f"idraw vin 0 pwl({pwl})",
        ".ic v(vin)=0.394",
        "vref_source vref_ext 0 0.4",
        "rref vref_ext vref 10k",
        "xhyst vin vref vbat 0 ib_hyst zcd_en_b start_b fire hysteretic",
        "xfire fire 0 0 vbat vbat fire_l sky130_fd_sc_hd__buf_2",
        "xontime vin vbat 0 ib_ontime start_b done ton3 ton2 ton1 ton0 ontime",
        "xdone done 0 0 vbat vbat done_l sky130_fd_sc_hd__buf_2",
        "xzcd lx vbat 0 ib_zcd zcd_en_b gp zcd_gp_b zcd_a zcd_b zcd_s zcd_r zcd",
        "xzcd_decision vbat 0 ib_zcd zcd_arm_b zero zcd3 zcd2 zcd1 zcd0 gp zcd_gp_b zcd_a zcd_b zcd_s zcd_r "
        "zcd_decision",
        "xzero zero 0 0 vbat vbat zero_l sky130_fd_sc_hd__buf_2",
        "vlogic logic 0 {vdd}",
        "xbuf_start start 0 0 logic logic start_b sky130_fd_sc_hd__buf_2",
        "xbuf_en zcd_en 0 0 logic logic zcd_en_b sky130_fd_sc_hd__buf_2",
        "xbuf_arm zcd_arm 0 0 logic logic zcd_arm_b sky130_fd_sc_hd__buf_2",
    ])


def code_sources(prefix, code):
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {{vdd * {(code >> bit) & 1}}}" for bit in range(4))


def controller_charges(folder, header_text, netlist, timing, ton_code, zcd_code, vbat):
    """Charge above idle of one on-time, and of the detector through one energize and drain.

    The detector's LX follows the packet: near VSS while MN conducts, then above VBAT by the
    drop across MP, falling through zero as the drain ends, with MP's gate low meanwhile.
    """
    on = ONTIME_AT
    energize = DETECTOR_AT
    drain = energize + timing["ontime"]
    off = drain + timing["drain_command"]
    drop = timing["ipk"] * timing["rmp"]
    lx = (f"vlx lx 0 pwl(0 {vbat:.4g} {energize:.6g} {vbat:.4g} {energize + 5e-9:.6g} 0.02 "
          f"{drain:.6g} 0.05 {drain + 3e-9:.6g} {vbat + drop:.4g} {off:.6g} {vbat - 0.2 * drop:.4g} "
          f"{off + 5e-9:.6g} {vbat:.4g})")
    body = "\n".join([
        analog_blocks([]),
        code_sources("ton", ton_code),
        code_sources("zcd", zcd_code),
        logic_wave("vstart", "start", [(on, 1), (on + timing["ontime"], 0)]),
        logic_wave("ven", "zcd_en", [(energize, 1), (off, 0)]),
        logic_wave("varm", "zcd_arm", [(drain, 1), (off, 0)]),
        f"vgp gp 0 pwl(0 0 {RAMP:g} {{vdd}} {drain:.6g} {{vdd}} {drain + 1e-9:.6g} 0 {off + 8e-9:.6g} 0 "
        f"{off + 9e-9:.6g} {{vdd}})",
        lx,
    ])
    vectors = ("i(vbat)", "v(done_l)")
    stop = DETECTOR_AT + 4e-6
    columns = run_deck(folder, "controller", deck("one-shot and detector above idle", header_text, netlist, body,
                                                  vectors, stop, BLOCK_STEP, "controller"), vectors, stop)
    time, current = columns["time"], -columns["i(vbat)"]
    idle = mean(time, current, *IDLE_WINDOW)
    done = crossings(time, columns["v(done_l)"], vbat / 2)
    done = done[(done > on) & (done < energize)]
    if len(done) != 1:
        raise MeasurementError(f"the one-shot gave {len(done)} DONE edges, expected one")
    ontime_window = (on - 0.05e-6, energize - 0.2e-6)
    detector_window = (energize - 0.05e-6, stop - 0.2e-6)
    ontime = integral(time, current, *ontime_window) - idle * (ontime_window[1] - ontime_window[0])
    detector = integral(time, current, *detector_window) - idle * (detector_window[1] - detector_window[0])
    return {"ontime_charge": ontime, "detector_charge": detector, "ontime_measured": float(done[0]) - on}


def fire_fall_delay(folder, header_text, netlist, timing):
    """Fall of fire after a packet's start, with the packet drawn from the cell's vIN.

    The first run finds when fire rises as the cell lifts vIN, and the second draws the
    packet's triangle from vIN at that moment.
    """
    stop = BLOCK_STOP
    vectors = ("v(fire_l)", "v(vbat)")

    def fire_deck(draw, name, start_edges=(), enable_edges=()):
        body = "\n".join([analog_blocks(draw), code_sources("ton", 6), code_sources("zcd", 8),
                          logic_wave("vstart", "start", start_edges) if start_edges else "vstart start 0 0",
                          logic_wave("ven", "zcd_en", enable_edges) if enable_edges else "ven zcd_en 0 0",
                          "varm zcd_arm 0 0", "vgp gp 0 {vdd}", "vlx lx 0 {vdd}"])
        return deck("comparator through one packet", header_text, netlist, body, vectors, stop, BLOCK_STEP, name)

    columns = run_deck(folder, "fire_rise", fire_deck([], "fire_rise"), vectors, stop)
    half = float(columns["v(vbat)"][-1]) / 2
    rises = crossings(columns["time"], columns["v(fire_l)"], half)
    rises = rises[rises > HOLD_UNTIL]
    if len(rises) == 0:
        raise MeasurementError("fire never rose as the cell lifted vIN")
    start = float(rises[0])
    peak = start + timing["energize"]
    end = peak + timing["drain"]
    draw = [(start, 0.0), (peak, timing["ipk"] * 1e6), (end, timing["ioff"] * 1e6), (end + 1e-9, 0.0)]
    # ZCD_EN through the packet and START through energize and a holdoff of three on-times raise
    # the comparator's tail as the sequencer does
    start_edges = [(start, 1), (peak, 0), (end, 1), (end + 3 * timing["ontime"], 0)]
    enable_edges = [(start, 1), (end, 0)]
    columns = run_deck(folder, "fire_fall", fire_deck(draw, "fire_fall", start_edges, enable_edges), vectors, stop)
    falls = crossings(columns["time"], columns["v(fire_l)"], half, rising=False)
    falls = falls[falls > start]
    if len(falls) == 0:
        raise MeasurementError("fire did not fall after the packet")
    return float(falls[0]) - start


def idle_current(folder, header_text, netlist):
    """VBAT current of the whole converter with vIN held below target, from the idle deck's transient."""
    spice.run(project_deck("idle.sp", header_text, netlist), folder, "idle")
    with open(os.path.join(folder, "idle.log")) as handle:
        figures = spice_echoes(handle.read(), ("ibat_ua", "packets_seen"))
    if figures["packets_seen"] != 0:
        raise MeasurementError("a packet started in the idle run")
    return figures["ibat_ua"] * 1e-6


def whole_converter(run, netlist, ton_code, zcd_code, cell_uw, stop, edges):
    """Efficiency, cell power and mean vIN of the whole converter at one cell power."""
    photocurrent = cell_uw / model.REFERENCE_VIN + JUNCTION_UA
    text = harvest_bench.deck(spice.header(run["header"]), netlist, ton_code, zcd_code, harvest_bench.STEP_NS, stop)
    if text.count(HARVEST_CELL_LINE) != 1:
        raise MeasurementError(f"the harvest fixture has no single line {HARVEST_CELL_LINE!r}")
    text = text.replace(HARVEST_CELL_LINE, f"iph 0 cell {photocurrent:.6g}u")
    text = text.replace("wrdata harvest.txt", f"wrdata harvest_{cell_uw:g}uw.txt")
    name = f"harvest_{cell_uw:g}uw"
    spice.run(text, run["folder"], name)
    columns = harvest.read(os.path.join(run["folder"], f"{name}.txt"), stop)
    return harvest.packet_figures(columns, window_edges=edges)


def parameters_at_corner(run, netlist, ton_code, zcd_code):
    header_text = spice.header(run["header"])
    folder = run["folder"]
    spice.progress("single packet at the corner")
    timing = single_packet(run, header_text, ton_code, zcd_code)
    spice.progress("switch resistances")
    resistances = switch_resistances(folder, header_text, netlist)
    timing["rmp"] = resistances["rmp_ohm"]
    spice.progress("chains through one packet")
    gate = chain_charge(folder, header_text, netlist, timing)
    spice.progress("one-shot and detector")
    charges = controller_charges(folder, header_text, netlist, timing, ton_code, zcd_code, timing["vbat"])
    spice.progress("comparator fall after a packet")
    fall = fire_fall_delay(folder, header_text, netlist, timing)
    spice.progress("idle current")
    idle = idle_current(folder, header_text, netlist)

    # the holdoff runs the one-shot from MP's turn-off until fire falls, at most three on-times
    packet_length = timing["energize"] + timing["drain"]
    holdoff = min(max(fall - packet_length, 0.0), 3 * timing["ontime"])
    runs = 1 + holdoff / timing["ontime"]
    found = {
        "fire_fall_delay_us": fall * 1e6,
        "ontime_ns": timing["ontime"] * 1e9,
        "ontime_block_ns": charges["ontime_measured"] * 1e9,
    }
    return model.Parameters(
        vbat=timing["vbat"], ipk=timing["ipk"], ioff=timing["ioff"], energize=timing["energize"],
        drain=timing["drain"], rmn=resistances["rmn_ohm"], rmp=resistances["rmp_ohm"], gate_charge=gate,
        ontime_charge=charges["ontime_charge"], ontime_runs=runs, detector_charge=charges["detector_charge"],
        idle_current=idle), found


def print_parameters(parameters, found):
    lines = {
        "model_vbat_v": parameters.vbat,
        "model_ipk_ma": parameters.ipk * 1e3,
        "model_ioff_ma": parameters.ioff * 1e3,
        "model_energize_ns": parameters.energize * 1e9,
        "model_drain_ns": parameters.drain * 1e9,
        "model_rmn_ohm": parameters.rmn,
        "model_rmp_ohm": parameters.rmp,
        "model_gate_charge_pc": parameters.gate_charge * 1e12,
        "model_ontime_charge_pc": parameters.ontime_charge * 1e12,
        "model_ontime_runs": parameters.ontime_runs,
        "model_detector_charge_pc": parameters.detector_charge * 1e12,
        "model_idle_ua": parameters.idle_current * 1e6,
        **{f"model_{name}": value for name, value in found.items()},
    }
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")


def main():
    run = packets.corner()
    netlist = spice.environment("SIGNOFF_NETLIST")

    spice.progress("on-time trim at 27 C and 1.80 V")
    ton_code, _ = ontime_bench.trim_code(harvest_bench.trim_folder(run, "trim_ontime"))
    spice.progress("detector trim at 27 C and 1.80 V")
    zcd_code, _ = zcd_bench.trim_code(harvest_bench.trim_folder(run, "trim_zcd"), ton_code)
    print(f"ton_code = {ton_code}")
    print(f"zcd_code = {zcd_code}")

    parameters, found = parameters_at_corner(run, netlist, ton_code, zcd_code)
    print_parameters(parameters, found)

    spice.progress("whole converter at 50 uW")
    measured = whole_converter(run, netlist, ton_code, zcd_code, TARGET_UW, harvest_bench.STOP,
                               harvest.WINDOW_EDGES)
    cell_power = measured["pin_uw"] * 1e-6
    vin = measured["vin_mean_v"]
    predicted = model.efficiency(parameters, cell_power, vin)
    split = model.losses(parameters, cell_power, vin)
    print(f"transistor_efficiency_pct = {measured['efficiency_pct']:.6g}")
    print(f"transistor_pin_uw = {measured['pin_uw']:.6g}")
    print(f"model_efficiency_pct = {predicted:.6g}")
    print(f"efficiency_error_pts = {abs(predicted - measured['efficiency_pct']):.4g}")
    print(f"packet_energy_pj = {model.packet(parameters, vin).energy * 1e12:.6g}")
    for part in ("ohmic", "gate", "controller", "quiescent"):
        print(f"loss_{part}_pj = {getattr(split, part) * 1e12:.6g}")
    print(f"efficiency_5uw_pct = {model.efficiency(parameters, LIGHT_UW * 1e-6):.4g}")

    for cell_uw in CURVE_UW:
        for each_vin in CURVE_VIN:
            value = model.efficiency(parameters, cell_uw * 1e-6, each_vin)
            print(f"curve_{cell_uw:g}uw_{each_vin * 1e3:.0f}mv_pct = {value:.4g}")

    if os.environ.get("SIGNOFF_CORNER") not in SIDE_CORNERS:
        return
    for cell_uw in SIDE_UW:
        spice.progress(f"whole converter at {cell_uw:g} uW")
        side = whole_converter(run, netlist, ton_code, zcd_code, cell_uw, SIDE_STOP[cell_uw], SIDE_EDGES)
        power = side["pin_uw"] * 1e-6
        print(f"transistor_{cell_uw:g}uw_pin_uw = {side['pin_uw']:.6g}")
        print(f"transistor_{cell_uw:g}uw_efficiency_pct = {side['efficiency_pct']:.6g}")
        print(f"model_{cell_uw:g}uw_efficiency_pct = {model.efficiency(parameters, power, side['vin_mean_v']):.6g}")


if __name__ == "__main__":
    spice.command(main, "model")
