"""Decks for command benches: the signoff header and netlist, a fixture, and figures read back."""
import os
import re
import subprocess
import sys

from harvester.waveform import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set: run this bench through signoff")
    return value


def header(path, temp=None, vdd=None):
    """The signoff header, with its temperature and supply replaced where asked."""
    with open(path) as handle:
        text = handle.read()
    if temp is not None:
        text, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp}", text)
        if count == 0:
            raise MeasurementError(f"{path} sets no .temp")
    if vdd is not None:
        text, count = re.subn(r"(?im)^(\.param\s+vdd\s*=\s*)\S+", rf"\g<1>{vdd}", text)
        if count == 0:
            raise MeasurementError(f"{path} sets no vdd")
    return text


def fixture(name):
    with open(os.path.join(ROOT, "benches", name)) as handle:
        return handle.read().replace("$ROOT", ROOT)


def parse_figures(text):
    """Every 'name = number' line, in order; a line with that form but no number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures.setdefault(name, []).append(float(value))
        except ValueError as error:
            raise MeasurementError(f"unreadable figure: {line.strip()}") from error
    return figures


def run(deck_text, folder, name):
    """Run one deck in ngspice and return its figures and its log."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck_text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise MeasurementError(f"ngspice failed on {path}; see {name}.log")
    return parse_figures(result.stdout)


def single(figures, name):
    values = figures.get(name)
    if not values or len(values) != 1:
        raise MeasurementError(f"expected one value of {name}, got {values}")
    return values[0]


def command(main, name):
    """Run a command bench; a measurement error ends it with a non-zero status and the reason."""
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"{name}: {error}")
