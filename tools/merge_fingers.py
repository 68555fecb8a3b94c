"""Magic's extracted netlist with the parallel fingers of each device merged into one instance.

Fingers that share their nets, model and sizes become one kit device with m=N and mult=N, so the
switch arrays simulate as a few devices and the wiring capacitance is kept as extracted.
"""
import re
import sys
from collections import OrderedDict


def merge(lines):
    devices = OrderedDict()
    other = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and len(fields) >= 6 and "=" not in fields[5]:
            drain, gate, source, body, model = fields[1:6]
            parameters = " ".join(fields[6:])
            if re.search(r"\b(m|mult)=", parameters):
                raise SystemExit(f"merge_fingers: {fields[0]} already carries m or mult")
            key = (tuple(sorted((drain, source))), gate, body, model, parameters)
            if key in devices:
                devices[key][1] += 1
            else:
                devices[key] = [(fields[0], drain, gate, source, body, model, parameters), 1]
                other.append(key)
        else:
            other.append(line)
    merged = []
    for item in other:
        if isinstance(item, tuple):
            (name, drain, gate, source, body, model, parameters), count = devices[item]
            multiple = f" m={count} mult={count}" if count > 1 else ""
            merged.append(f"{name} {drain} {gate} {source} {body} {model} {parameters}{multiple}\n")
        else:
            merged.append(item)
    return merged


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"merge_fingers: {source} holds no subcircuit")
    with open(target, "w") as handle:
        handle.writelines(merge(lines))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
