"""Cell types of the synthesized logic with their input levels in the reset state.

Writes tables/logic_cells.csv and benches/logic_leakage.sp, which benches/idle.sp includes.
Run with `make logic_leakage` after any change to the RTL.

Fill, tap and decap cells are placed by the flow, not by synthesis, and are not counted. In the
kit's SPICE netlist the fill and tap cells hold no devices, and the decap cells draw below 1e-16 A
at ff, 70 C and 1.95 V, because gate leakage is not modelled.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["sequencer.sv", "packet_counter.sv", "serial_port.sv", "harvester_logic.sv"]
TOP = "harvester_logic"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = CELLS / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SPICE = CELLS / "spice/sky130_fd_sc_hd.spice"
TABLE = ROOT / "tables/logic_cells.csv"
DECK = ROOT / "benches/logic_leakage.sp"

# pins of the logic while the converter idles: RST_N released, no packet, serial port quiet
IDLE_INPUTS = {"fire": 0, "done": 0, "zero": 0, "rst_n": 1, "sclk": 0, "sdi": 0, "cs_n": 1}

SUPPLY_PINS = {"VPWR": "supply", "VPB": "supply", "VGND": "ground", "VNB": "ground"}


class LogicError(Exception):
    pass


def synthesize(folder):
    """Yosys synthesis as the flow does it (slang front end, kit cells, ties), as a JSON netlist."""
    netlist = Path(folder) / "netlist.json"
    sources = " ".join(str(ROOT / "rtl" / name) for name in SOURCES)
    dont_use = "-dont_use *lpflow* -dont_use *probe*"
    script = "; ".join([
        f"read_slang {sources} --top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {LIBERTY} {dont_use}",
        f"abc -liberty {LIBERTY} {dont_use}",
        "setundef -zero",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "opt_clean -purge",
        f"write_json {netlist}",
    ])
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if result.returncode != 0 or not netlist.exists():
        raise LogicError(f"yosys failed:\n{result.stdout}{result.stderr}")
    return json.loads(netlist.read_text())


def group_end(text, start):
    """Index just past the brace that closes the group whose body starts at start."""
    depth, position = 1, start
    while depth:
        closing = text.find("}", position)
        opening = text.find("{", position)
        if closing < 0:
            raise LogicError("unbalanced braces in the Liberty file")
        if 0 <= opening < closing:
            depth, position = depth + 1, opening + 1
        else:
            depth, position = depth - 1, closing + 1
    return position


def own_attributes(body):
    """Simple attributes of a group, leaving out those of the groups inside it."""
    flat, position = [], 0
    for opening in re.finditer(r"\{", body):
        if opening.start() < position:
            continue
        flat.append(body[position:opening.start()])
        position = group_end(body, opening.end())
    flat.append(body[position:])
    return dict(re.findall(r'(\w+)\s*:\s*"?([^";\n]*)"?\s*;', "".join(flat)))


def liberty_cells(text):
    """Pins, functions and flip-flop groups of each cell in a Liberty file."""
    cells = {}
    for match in re.finditer(r'\bcell\s*\(\s*"?(\w+)"?\s*\)\s*\{', text):
        body = text[match.end():group_end(text, match.end())]
        pins, flop = {}, None
        for group in re.finditer(r'\b(pin|ff)\s*\(\s*"?(\w+)"?\s*(?:,\s*"?(\w+)"?\s*)?\)\s*\{', body):
            attributes = own_attributes(body[group.end():group_end(body, group.end())])
            if group.group(1) == "pin":
                pins[group.group(2)] = {"direction": attributes.get("direction"),
                                        "function": attributes.get("function")}
            else:
                flop = {"names": (group.group(2), group.group(3)), "clear": attributes.get("clear"),
                        "preset": attributes.get("preset")}
        cells[match.group(1)] = {"pins": pins, "flop": flop}
    return cells


def evaluate(expression, values):
    """Value of a Liberty function, with ! and ' for not, & * or a space for and, | + for or, ^ xor."""
    tokens = re.findall(r"[A-Za-z_]\w*|[01]|[!'&*|+^()]", expression)
    if "".join(tokens) != re.sub(r"\s+", "", expression):
        raise LogicError(f"cannot read the function {expression!r}")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise LogicError(f"the function {expression!r} ends early")
        position += 1
        return tokens[position - 1]

    def primary():
        token = take()
        if token == "!":
            value = 1 - primary()
        elif token == "(":
            value = either()
            if take() != ")":
                raise LogicError(f"unbalanced parentheses in {expression!r}")
        elif token in ("0", "1"):
            value = int(token)
        elif token in values:
            value = values[token]
        else:
            raise LogicError(f"no value for {token!r} in {expression!r}")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def both():
        value = primary()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", "^", ")")):
            if peek() in ("&", "*"):
                take()
            value &= primary()
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value |= exclusive()
        return value

    value = either()
    if position != len(tokens):
        raise LogicError(f"trailing tokens in {expression!r}")
    return value


def reset_state(flop):
    """Stored bit of a flip-flop after its asynchronous clear or preset."""
    if flop["clear"] and not flop["preset"]:
        return 0
    if flop["preset"] and not flop["clear"]:
        return 1
    raise LogicError("a flip-flop without exactly one of clear and preset has no known reset state")


def levels(module, library, inputs):
    """Level of every net bit with the flip-flops at their reset values and the ports at inputs."""
    bits = {}
    for name, port in module["ports"].items():
        if port["direction"] == "input":
            if name not in inputs:
                raise LogicError(f"no idle level for input {name}")
            for bit in port["bits"]:
                bits[bit] = inputs[name]
    cells = list(module["cells"].values())
    for cell in cells:
        if cell["type"] not in library:
            raise LogicError(f"cell {cell['type']} is not in the Liberty file")
    for _ in range(len(cells) + 1):
        changed = False
        for cell in cells:
            kind = library[cell["type"]]
            state = {}
            if kind["flop"]:
                stored = reset_state(kind["flop"])
                state = dict(zip(kind["flop"]["names"], (stored, 1 - stored)))
            known = dict(state)
            for pin, connection in cell["connections"].items():
                bit = connection[0]
                if kind["pins"][pin]["direction"] == "input":
                    value = int(bit) if bit in ("0", "1") else bits.get(bit)
                    if value is not None:
                        known[pin] = value
            for pin, connection in cell["connections"].items():
                if kind["pins"][pin]["direction"] != "output":
                    continue
                function = kind["pins"].get(pin, {}).get("function")
                if function is None:
                    raise LogicError(f"output {pin} of {cell['type']} has no function")
                try:
                    value = evaluate(function, known)
                except LogicError as error:
                    if "no value" in str(error):
                        continue
                    raise
                if bits.get(connection[0]) != value:
                    bits[connection[0]] = value
                    changed = True
        if not changed:
            break
    else:
        raise LogicError("the logic did not settle; it holds a combinational loop")
    return bits


def cell_patterns(module, library, inputs):
    """Count of each cell type with each pattern of input levels, as (type, ((pin, level), ...))."""
    bits = levels(module, library, inputs)
    patterns = Counter()
    for cell in module["cells"].values():
        pattern = []
        for pin, connection in sorted(cell["connections"].items()):
            if library[cell["type"]]["pins"][pin]["direction"] != "input":
                continue
            bit = connection[0]
            value = int(bit) if bit in ("0", "1") else bits.get(bit)
            if value is None:
                raise LogicError(f"input {pin} of a {cell['type']} has no level in the reset state")
            pattern.append((pin, value))
        patterns[(cell["type"], tuple(pattern))] += 1
    return patterns


def subcircuit_pins(text, names):
    """Port order of each named subcircuit in the kit's SPICE netlist."""
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] in names:
            pins[fields[1]] = fields[2:]
    missing = set(names) - set(pins)
    if missing:
        raise LogicError(f"not in the kit's SPICE netlist: {', '.join(sorted(missing))}")
    return pins


def write_table(patterns, path):
    lines = [f"# generated by tools/logic_leakage.py from the synthesized {TOP}, reset state; do not edit",
             "cell,count,inputs"]
    for (kind, pattern), count in sorted(patterns.items()):
        levels_text = " ".join(f"{pin}={value}" for pin, value in pattern)
        lines.append(f"{kind},{count},{levels_text}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_deck(patterns, library, pins, path):
    """One cell of each type and pattern on its own supply, with count times its current summed."""
    lines = [f"* generated by tools/logic_leakage.py from the synthesized {TOP}, reset state; do not edit",
             "* The current of each cell's supply, times the cell's count, flows into rlogic_leak, so",
             "* v(logic_leak) in volts is the logic's leakage in amperes.",
             "vlogic_release logic_release 0 pwl(0 0 1u 0 1.01u {vdd})",
             "rlogic_leak logic_leak 0 1"]
    for index, ((kind, pattern), count) in enumerate(sorted(patterns.items())):
        supply = f"logic_supply{index}"
        level = dict(pattern)
        flop = library[kind]["flop"]
        resets = set()
        if flop:
            for condition in (flop["clear"], flop["preset"]):
                if condition:
                    resets |= set(re.findall(r"[A-Za-z_]\w*", condition))
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(supply if SUPPLY_PINS[pin] == "supply" else "0")
            elif pin in resets:
                if level.get(pin) != 1:
                    raise LogicError(f"{kind} is held in reset while the converter idles")
                nodes.append("logic_release")
            elif pin in level:
                nodes.append(supply if level[pin] else "0")
            else:
                nodes.append(f"logic_out{index}_{pin.lower()}")
        lines.append(f"vlogic_supply{index} {supply} 0 {{vdd}}")
        lines.append(f"xlogic{index} {' '.join(nodes)} {kind}")
        lines.append(f"flogic{index} logic_leak 0 vlogic_supply{index} {count}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--deck", default=DECK)
    arguments = parser.parse_args(argv)
    library = liberty_cells(LIBERTY.read_text())
    with tempfile.TemporaryDirectory() as folder:
        netlist = synthesize(folder)
    module = netlist["modules"][TOP]
    patterns = cell_patterns(module, library, IDLE_INPUTS)
    pins = subcircuit_pins(SPICE.read_text(), {kind for kind, _ in patterns})
    write_table(patterns, arguments.table)
    write_deck(patterns, library, pins, arguments.deck)
    cells = sum(patterns.values())
    print(f"{cells} cells, {len({kind for kind, _ in patterns})} types, {len(patterns)} patterns")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        sys.exit(f"logic_leakage: {error}")
