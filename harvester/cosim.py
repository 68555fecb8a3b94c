"""Checks of the co-simulated logic in an ngspice log, and the hash of the library that ran."""
import hashlib
import os
import re
import sys

from harvester.waveform import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ngspice carries on after each of these with the logic's outputs held at zero or stale
PROBLEMS = [
    r"d_cosim failed to load simulation binary",
    r"Cannot open shared library",
    r"no entry function in",
    r"mismatched XSPICE/co-simulator \w+ counts",
    r"client simulator requested output in the past",
    r"XSPICE time is behind vtime",
    r"Warning simulated event is in the past",
    r"Event queue overflow",
]
PROBLEM = re.compile("|".join(f"(?:{pattern})" for pattern in PROBLEMS), re.I)
MODEL = re.compile(r"(?im)^\s*\.model\s+\S+\s+d_cosim\b.*?\bsimulation\s*=\s*\"?([^\"\s]+)")
HASH_FILE = "cosim_library.txt"


def problems(log_text):
    """Lines of an ngspice log that show a co-simulation that did not run as built."""
    return [line.strip() for line in log_text.splitlines() if PROBLEM.search(line)]


def libraries(deck_text):
    """Paths of the d_cosim libraries that a deck's models name."""
    return MODEL.findall(deck_text)


def digest(path):
    try:
        with open(path, "rb") as handle:
            return hashlib.sha256(handle.read()).hexdigest()
    except OSError as error:
        raise MeasurementError(f"cannot read the co-simulation library {path}: {error}") from error


def record(folder, paths):
    """Write the hash of each library into folder, so that a run shows what it loaded."""
    lines = [f"{digest(path)}  {path}" for path in paths]
    with open(os.path.join(folder, HASH_FILE), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def check(log_text, name):
    found = problems(log_text)
    if found:
        raise MeasurementError(f"{name}: co-simulation failed: {found[0]}")


def post(folder, paths):
    """Check run.log in folder after a plain deck, and record the libraries it named."""
    try:
        with open(os.path.join(folder, "run.log"), errors="replace") as handle:
            log_text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read run.log: {error}") from error
    if not log_text.strip():
        raise MeasurementError("run.log is empty")
    check(log_text, "run.log")
    record(folder, paths)


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set: run this check through signoff")
    if not arguments:
        raise MeasurementError("usage: cosim LIBRARY...")
    post(folder, [path if os.path.isabs(path) else os.path.join(ROOT, path) for path in arguments])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        sys.exit(f"cosim: {error}")
