"""Whole converter from a 50 uW cell, with the codes that the trim procedure finds for the corner's process."""
import os

from harvester import harvest, ontime_bench, packets, spice, zcd_bench

# halving a 10 ns cap moved efficiency by 0.22 points at fast_hot, and a 5 ns cap is within
# 0.07 points of a 2 ns cap at tt and fast_hot
STEP_NS = 5.0
# 23 rising edges of fire at every corner, the slowest (slow_cold) 17.3 us apart from 26 us on
STOP = 420e-6
# a code one step high gives larger, rarer packets, so its run is longer
LONGER_STOP = 470e-6


def step_ns():
    """The harvest run's step cap, which HARVEST_STEP_NS overrides for the fine-step runs."""
    text = os.environ.get("HARVEST_STEP_NS")
    if text is None:
        return STEP_NS
    try:
        value = float(text)
    except ValueError as error:
        raise spice.MeasurementError(f"HARVEST_STEP_NS is {text!r}, not a number") from error
    if not 0 < value <= STEP_NS:
        raise spice.MeasurementError(f"HARVEST_STEP_NS {value:g} is outside 0 to {STEP_NS:g} ns")
    return value


def code_offset():
    """On-time code steps away from the trimmed code, which HARVEST_TON_STEP sets for the one-step runs."""
    text = os.environ.get("HARVEST_TON_STEP", "0")
    if text not in ("-1", "0", "1"):
        raise spice.MeasurementError(f"HARVEST_TON_STEP is {text!r}, not -1, 0 or 1")
    return int(text)


def deck(header_text, netlist, ton_code, zcd_code, step, stop=STOP):
    vectors = harvest.vector_names()
    return "\n".join([
        f"* harvest at on-time code {ton_code} and detector code {zcd_code}",
        header_text,
        f".include {netlist}",
        spice.fixture("converter.sp"),
        spice.fixture("harvest.sp"),
        f".param ton_code={ton_code} zcd_code={zcd_code}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran {step:g}n {stop * 1e6:g}u",
        f"wrdata harvest.txt {vectors}",
        ".endc",
        ".end",
        "",
    ])


def trim_folder(run, name):
    folder = os.path.join(run["folder"], name)
    os.makedirs(folder, exist_ok=True)
    return {**run, "folder": folder}


def main():
    run = packets.corner()
    netlist = spice.environment("SIGNOFF_NETLIST")
    step = step_ns()
    cap = step * spice.step_scale()

    spice.progress("on-time trim at 27 C and 1.80 V")
    ton_code, ipk = ontime_bench.trim_code(trim_folder(run, "trim_ontime"))
    spice.progress(f"on-time code {ton_code} at {ipk:.3f} mA; detector trim at 27 C and 1.80 V")
    zcd_code, ioff = zcd_bench.trim_code(trim_folder(run, "trim_zcd"), ton_code)
    offset = code_offset()
    ton_code += offset
    stop = LONGER_STOP if offset > 0 else STOP
    spice.progress(f"detector code {zcd_code} at {ioff:.3f} mA; harvest run of {stop * 1e6:g} us at a {cap:g} ns cap")
    print(f"ton_code = {ton_code}")
    print(f"zcd_code = {zcd_code}")
    print(f"step_ns = {cap:g}")

    spice.run(deck(spice.header(run["header"]), netlist, ton_code, zcd_code, step, stop), run["folder"], "harvest")
    spice.progress("harvest figures")
    columns = harvest.read(os.path.join(run["folder"], "harvest.txt"), stop)
    harvest.print_figures(harvest.packet_figures(columns))
    harvest.print_figures(harvest.holdoff_figures(columns))
    harvest.print_figures(harvest.transition_figures(columns))
    harvest.print_figures(harvest.stress_figures(columns, harvest.DEVICES))


if __name__ == "__main__":
    spice.command(main, "harvest")
