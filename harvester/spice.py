"""Decks for command benches: the signoff header and netlist, and a fixture."""
import os
import re
import subprocess
import sys

from harvester.waveform import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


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


def run(deck_text, folder, name):
    """Run one deck in ngspice, keeping its log beside it; any error fails."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck_text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise MeasurementError(f"ngspice failed on {path}; see {name}.log")


def command(main, name):
    """Run a command bench; a measurement error ends it with a non-zero status and the reason."""
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"{name}: {error}")
