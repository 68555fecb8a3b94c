"""Search of a monotonic trim code for the code whose figure lies nearest a target."""
import csv
import re
import sys
import tomllib

from harvester.waveform import MeasurementError


def nearest_code(measure, target, codes=16, increasing=True):
    """Bisect for the two codes that bracket target, then keep the nearer one.

    measure(code) returns the figure at that code. With increasing None, the direction is
    taken from the two end codes. Returns (code, figure, trials), where trials maps each code
    tried to its figure.
    """
    trials = {}

    def figure(code):
        if code not in trials:
            trials[code] = measure(code)
        return trials[code]

    if increasing is None:
        if figure(codes - 1) == figure(0):
            raise MeasurementError(f"the end codes give the same figure {figure(0):g}")
        increasing = figure(codes - 1) > figure(0)

    def below(code):
        return (figure(code) < target) == increasing

    # the virtual codes -1 and codes bracket every target, so no end is simulated unless needed
    low, high = -1, codes
    while high - low > 1:
        middle = (low + high) // 2
        if below(middle):
            low = middle
        else:
            high = middle
    candidates = [code for code in (low, high) if 0 <= code < codes]
    if len(candidates) == 2 and figure(low) == figure(high):
        raise MeasurementError(f"codes {low} and {high} give the same figure {figure(low):g}")
    best = min(candidates, key=lambda code: abs(figure(code) - target))
    return best, figure(best), trials


def predicted_code(measure, target, step, start=8, codes=16):
    """Trim by prediction from the measured step: start, the predicted code, then one neighbour.

    step is the expected change of the figure for one code, whose sign gives the direction.
    A figure that does not move in that direction between the codes tried is an error.
    Returns (code, figure, trials) as nearest_code does.
    """
    trials = {}

    def figure(code):
        if code not in trials:
            trials[code] = measure(code)
        return trials[code]

    def clamp(code):
        return min(max(code, 0), codes - 1)

    def toward_target(code, slope):
        return 1 if (target - figure(code)) / slope > 0 else -1

    def check(first, second):
        slope = (figure(second) - figure(first)) / (second - first)
        if slope == 0 or (slope > 0) != (step > 0):
            raise MeasurementError(
                f"codes {first} and {second} give {figure(first):g} and {figure(second):g}, "
                f"not a figure that moves by {step:g} a code")
        return slope

    # first prediction from the expected step
    predicted = clamp(start + round((target - figure(start)) / step))
    if predicted == start:
        predicted = clamp(start + toward_target(start, step))
    measured = check(*sorted((start, predicted)))

    # one neighbour of the prediction, on the side of the target
    neighbour = clamp(predicted + toward_target(predicted, measured))
    if neighbour != predicted:
        check(*sorted((predicted, neighbour)))

    best = min(trials, key=lambda code: abs(trials[code] - target))
    return best, trials[best], trials


def window_misses(values_path, row, samples, low, high):
    """Samples of a signoff values file with a value of row outside low to high, or with none.

    Returns (missed, absent): the sample numbers with a value outside, and those with no value.
    """
    found = {}
    try:
        with open(values_path, newline="") as handle:
            for line in csv.DictReader(handle):
                if line["row"] != row:
                    continue
                match = re.search(r"sample (\d+)$", line["where"])
                if not match:
                    raise MeasurementError(f"{values_path}: {line['where']!r} names no sample")
                found.setdefault(int(match[1]), []).append(float(line["value"]))
    except (OSError, KeyError, ValueError) as error:
        raise MeasurementError(f"cannot read {values_path}: {error}") from error
    absent = [number for number in range(1, samples + 1) if number not in found]
    missed = [number for number, values in sorted(found.items())
              if any(not low <= value <= high for value in values)]
    return missed, absent


def row_limits(limits_path, row):
    with open(limits_path, "rb") as handle:
        rows = [entry for entry in tomllib.load(handle).get("spec", []) if entry.get("name") == row]
    if len(rows) != 1 or "min" not in rows[0] or "max" not in rows[0]:
        raise MeasurementError(f"{limits_path} has no single row {row} with min and max")
    return rows[0]["min"], rows[0]["max"]


def main(arguments):
    values_path, limits_path, row, samples = arguments[0], arguments[1], arguments[2], int(arguments[3])
    low, high = row_limits(limits_path, row)
    missed, absent = window_misses(values_path, row, samples, low, high)
    untrimmable = len(missed) + len(absent)
    print(f"{row}: {samples} samples, {len(missed)} outside {low:g} to {high:g}, {len(absent)} without a value")
    print(f"untrimmable_share_pct = {100 * untrimmable / samples:.3g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasurementError, IndexError, ValueError) as error:
        sys.exit(f"trim: {error}")
