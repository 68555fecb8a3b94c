"""Event-to-switch delays of the routed logic from its SDF, and the table that the decks read."""
import math
import os
import re
import sys

from harvester.waveform import MeasurementError

EVENTS = ("fire", "done", "zero", "rst_n")
SWITCHES = ("mn_on", "mp_on", "start", "zcd_en", "zcd_arm", "damp")

# pins whose arcs to Q pass through the flip-flop's state
SEQUENTIAL_INPUTS = {"CLK", "CLK_N", "GATE", "GATE_N", "RESET_B", "SET_B"}

# Liberty corners of each analog corner, and whether its figure is the slower or the faster
CORNERS = {
    "slow": (("ss_n40C_1v60", "ss_100C_1v60"), max),
    "typical": (("tt_025C_1v80",), max),
    "fast": (("ff_n40C_1v95", "ff_100C_1v95"), min),
}
LIBERTY_CORNERS = [name for names, _ in CORNERS.values() for name in names]

# supply limits of the selection in the table
SLOW_BELOW_V = 1.7
FAST_ABOVE_V = 1.9

TABLE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tables", "logic_delay.sp")

NUMBER = r"-?[0-9.]+(?:e[-+]?[0-9]+)?"
TRIPLE = re.compile(rf"\(\s*(?:({NUMBER})?(?::({NUMBER})?:({NUMBER})?)?)\s*\)")
CELL = re.compile(r"\(CELL\s*\(CELLTYPE\s+\"([^\"]+)\"\)\s*\(INSTANCE\s*([^)\s]*)\s*\)", re.S)
IOPATH = re.compile(r"\(IOPATH\s+(\S+)\s+(\S+)\s+((?:\([^()]*\)\s*)+)\)")
INTERCONNECT = re.compile(r"\(INTERCONNECT\s+(\S+)\s+(\S+)\s+((?:\([^()]*\)\s*)+)\)")


def delays(text):
    """Shortest and longest value of an SDF delay list such as (0.1:0.2:0.3) (0.1::0.2) ()."""
    values_min, values_max = [], []
    for triple in TRIPLE.finditer(text):
        low, typical, high = triple.groups()
        if typical is None and high is None:
            typical = high = low
        found = [float(value) for value in (low, typical, high) if value is not None]
        if found:
            values_min.append(found[0] if low is not None else min(found))
            values_max.append(float(high) if high is not None else max(found))
    if not values_max:
        return None
    return min(values_min), max(values_max)


def parse_sdf(text):
    """Arcs of an SDF file as {from: [(to, shortest, longest, sequential)]}, pins named INSTANCE.PIN."""
    arcs = {}
    count = 0
    starts = [match.start() for match in CELL.finditer(text)] + [len(text)]
    for index, match in enumerate(CELL.finditer(text)):
        cell_type, instance = match.groups()
        body = text[match.end():starts[index + 1]]
        for arc in INTERCONNECT.finditer(body):
            values = delays(arc.group(3))
            if values is not None:
                arcs.setdefault(arc.group(1), []).append((arc.group(2), *values, False))
                count += 1
        if not instance:
            continue
        for arc in IOPATH.finditer(body):
            values = delays(arc.group(3))
            if values is None:
                continue
            source, target = arc.group(1), arc.group(2)
            sequential = source in SEQUENTIAL_INPUTS
            arcs.setdefault(f"{instance}.{source}", []).append((f"{instance}.{target}", *values, sequential))
            count += 1
    if count == 0:
        raise MeasurementError("the SDF holds no delay arcs")
    return arcs


def event_paths(arcs, sources, sinks):
    """Shortest and longest delay from any source to any sink through at most one flip-flop.

    An event's own response is its path through the flip-flops that it clocks or resets and
    the gates after them. A path through a second flip-flop would be a later event.
    """
    sinks = set(sinks)
    memo = {}
    active = set()

    def walk(node, used):
        key = (node, used)
        if key in memo:
            return memo[key]
        if key in active:
            raise MeasurementError(f"combinational loop through {node}")
        active.add(key)
        shortest, longest = math.inf, -math.inf
        if node in sinks:
            shortest, longest = 0.0, 0.0
        for target, low, high, sequential in arcs.get(node, ()):
            if sequential and used:
                continue
            below, above = walk(target, used or sequential)
            if above > -math.inf:
                shortest = min(shortest, low + below)
                longest = max(longest, high + above)
        active.discard(key)
        memo[key] = (shortest, longest)
        return memo[key]

    shortest, longest = math.inf, -math.inf
    for source in sources:
        if source not in arcs:
            raise MeasurementError(f"no arc leaves {source}")
        below, above = walk(source, False)
        shortest, longest = min(shortest, below), max(longest, above)
    if longest == -math.inf:
        raise MeasurementError("no path from an event to a switch command")
    return shortest, longest


def corner_delays(sdf_path, enable_source):
    """Shortest and longest event-to-switch delay in ns of one SDF file."""
    try:
        with open(sdf_path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {sdf_path}: {error}") from error
    if not re.search(r"\(TIMESCALE\s+1\s*ns\s*\)", text):
        raise MeasurementError(f"{sdf_path} is not in ns")
    return event_paths(parse_sdf(text), [*EVENTS, enable_source], SWITCHES)


def analog_corners(longest):
    """The d_cosim delay of each analog corner from the longest paths of the Liberty corners."""
    missing = [name for name in LIBERTY_CORNERS if name not in longest]
    if missing:
        raise MeasurementError(f"no delay at {', '.join(missing)}")
    return {corner: pick(longest[name] for name in names) for corner, (names, pick) in CORNERS.items()}


def write_table(values, path=TABLE):
    lines = [
        "* generated by harvester/logic_delay.py from the routed logic's SDF (make logic_delay)",
        "* longest event-to-switch path of the logic, in seconds, as the co-simulation delay",
        f".param logic_delay_slow={values['slow'] * 1e-9:.4g}",
        f".param logic_delay_typical={values['typical'] * 1e-9:.4g}",
        f".param logic_delay_fast={values['fast'] * 1e-9:.4g}",
        "* The slow value is taken at and below 1.7 V and the fast one at and above 1.9 V. A fast",
        "* process at a low supply is given the slow value, which is the longer delay.",
        f".param logic_delay={{vdd <= {SLOW_BELOW_V} ? logic_delay_slow : "
        f"(vdd >= {FAST_ABOVE_V} ? logic_delay_fast : logic_delay_typical)}}",
        "",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def read_table(path=TABLE):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    values = {}
    for corner in CORNERS:
        match = re.search(rf"(?m)^\.param\s+logic_delay_{corner}\s*=\s*({NUMBER})\s*$", text)
        if not match:
            raise MeasurementError(f"{path} has no logic_delay_{corner}")
        values[corner] = float(match.group(1)) * 1e9
    return values


def measure(folder, enable_source):
    """Delays at every Liberty corner from folder/NAME.sdf, and the analog corners' values."""
    shortest, longest = {}, {}
    for name in LIBERTY_CORNERS:
        shortest[name], longest[name] = corner_delays(os.path.join(folder, f"{name}.sdf"), enable_source)
    return shortest, longest, analog_corners(longest)


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in ("figures", "table"):
        raise MeasurementError("usage: logic_delay figures|table SDF_FOLDER ENABLE_PIN")
    command, folder, enable_source = arguments
    shortest, longest, values = measure(folder, enable_source)
    if command == "table":
        write_table(values)
        return
    for name in LIBERTY_CORNERS:
        print(f"logic_delay_max_{name}_ns = {longest[name]:.4f}")
        print(f"logic_delay_min_{name}_ns = {shortest[name]:.4f}")
    table = read_table()
    error = max(abs(table[corner] - values[corner]) for corner in CORNERS)
    print(f"logic_delay_table_error_ns = {error:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        sys.exit(f"logic_delay: {error}")
