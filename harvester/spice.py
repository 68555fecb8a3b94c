"""Decks for command benches: the signoff header and netlist, and a fixture."""
import os
import re
import subprocess
import sys

from harvester import cosim
from harvester.waveform import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set: run this bench through signoff")
    return value


def at_value(name):
    """A row's at value, which signoff passes as SIGNOFF_<NAME>; a bench never supplies its own."""
    text = environment(f"SIGNOFF_{name.upper()}")
    try:
        return float(text)
    except ValueError as error:
        raise MeasurementError(f"SIGNOFF_{name.upper()} is {text!r}, not a number") from error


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


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(text):
    """A SPICE time such as 2n or 1.5u, in seconds."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise MeasurementError(f"{text!r} is not a time")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def step_scale():
    """The factor on every step cap, which SPICE_STEP_SCALE sets for the convergence runs."""
    text = os.environ.get("SPICE_STEP_SCALE")
    if text is None:
        return 1.0
    try:
        value = float(text)
    except ValueError as error:
        raise MeasurementError(f"SPICE_STEP_SCALE is {text!r}, not a number") from error
    if not 0 < value <= 1:
        raise MeasurementError(f"SPICE_STEP_SCALE {value:g} is outside 0 to 1")
    return value


def scale_steps(deck_text, scale):
    """The deck with the step of each tran line multiplied by scale."""
    def scaled(match):
        return f"{match.group(1)}{seconds(match.group(2)) * scale * 1e9:.6g}n"
    if scale == 1.0:
        return deck_text
    text, count = re.subn(r"(?im)^(\s*tran\s+)(\S+)", scaled, deck_text)
    if count == 0:
        raise MeasurementError("the deck has no tran line to scale")
    return text


def outputs(deck_text):
    """Files that the deck's control block writes with wrdata."""
    return re.findall(r"(?im)^\s*wrdata\s+(\S+)", deck_text)


def progress(message):
    sys.stderr.write(message + "\n")
    sys.stderr.flush()


def run(deck_text, folder, name, transient=True):
    """Run one deck in ngspice, keeping its log beside it; any error fails.

    Every file that the deck writes is removed first, so a run that dies early leaves no
    earlier run's vectors behind to be read as its own. A transient deck has its step scaled,
    and a deck of operating points alone has none to scale. A co-simulation that did not run
    fails the run, and the hash of each library that the deck names is kept beside it.
    """
    if transient:
        deck_text = scale_steps(deck_text, step_scale())
    for output in outputs(deck_text):
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck_text)
    libraries = cosim.libraries(deck_text)
    missing = [library for library in libraries if not os.path.exists(library)]
    if not missing:
        cosim.record(folder, libraries)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise MeasurementError(f"ngspice failed on {path}; see {name}.log")
    # ngspice runs on with the logic's outputs at zero when its library does not load
    cosim.check(log, f"{name}.log")
    if missing:
        raise MeasurementError(f"no co-simulation library {missing[0]}")
    for output in outputs(deck_text):
        if not os.path.exists(os.path.join(folder, output)):
            raise MeasurementError(f"{path} wrote no {output}")


def command(main, name):
    """Run a command bench; a measurement error ends it with a non-zero status and the reason."""
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"{name}: {error}")
