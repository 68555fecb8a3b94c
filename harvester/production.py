"""Production trim: codes found from what a tester sees on LX and the pins, at 27 C and 1.80 V.

The tester forces VIN and VBAT through its own supplies, connects its 47 uH inductor, and
digitizes LX. It cannot see the inductor current, so both figures are
estimated from LX:

* the peak current from the time that LX sits low (MN conducting) and the mean VIN over it,
  through the inductor's known series resistance and a typical RMN;
* the current left when MP opens from the volt-seconds that LX holds above VIN afterwards.
  The inductor's current then runs down to zero, through the damping switch or MP's body
  diode, and its voltage integrates to L times that current whatever path it takes. A part
  that opens MP late swings LX below VIN, and its estimate is negative.
"""
import csv
import math
import re
import sys
import tomllib

import numpy as np

from harvester.waveform import MeasurementError, crossings, integral, mean

INDUCTANCE = 47e-6
# inductor series resistance and a typical RMN, both known to the tester
SERIES_RESISTANCE = 5.6 + 1.0
# LX's departure from VBAT that marks MP's turn-off, and the handover overshoot it must skip
TURN_OFF_STEP = 0.05
HANDOVER_GUARD = 20e-9
# the inductor's current has decayed through the damping switch (L/R about 16 ns) by then
SETTLE = 120e-9

PEAK_TARGET_MA = 5.0
RESIDUAL_TARGET_MA = 0.2
ONTIME_START = 6
DETECTOR_START = 8
# expected change of each estimate for one code
ONTIME_STEP_MA = 0.36
DETECTOR_STEP_MA = -0.16
CODES = 16


def peak_estimate(low_time, vin):
    """Peak current after low_time seconds of vin across L and the series resistance, in A."""
    if low_time <= 0 or vin <= 0:
        raise MeasurementError(f"LX low for {low_time:g} s at vIN {vin:g} V")
    return vin / SERIES_RESISTANCE * (1 - math.exp(-low_time * SERIES_RESISTANCE / INDUCTANCE))


def residual_estimate(area):
    """Current at MP turn-off from the volt-seconds of LX above VIN that follow it, in A.

    The inductor's own resistance takes about 5.6 ohm times 16 ns of that area, under 1%.
    """
    return area / INDUCTANCE


def lx_low(time, lx, vin, vbat, after=0.0):
    """First interval after a moment in which LX is held low by MN: from LX below vIN/2 to LX above VBAT/2."""
    falls = crossings(time, lx, float(np.median(vin)) / 2, rising=False)
    falls = falls[falls > after]
    if len(falls) == 0:
        raise MeasurementError("LX never falls: no packet")
    rises = crossings(time, lx, float(np.median(vbat)) / 2)
    rises = rises[rises > falls[0]]
    if len(rises) == 0:
        raise MeasurementError("LX never rises after MN turns on")
    return float(falls[0]), float(rises[0])


def tail_area(time, lx, vin, vbat, drain_start):
    """Volt-seconds of LX above VIN from MP's turn-off to the end of the record.

    MP's turn-off is where LX first leaves VBAT by more than TURN_OFF_STEP, once the handover
    that opens the drain is HANDOVER_GUARD behind.
    """
    away = np.abs(lx - vbat) > TURN_OFF_STEP
    after = np.nonzero(away & (time > drain_start + HANDOVER_GUARD))[0]
    if len(after) == 0:
        raise MeasurementError("LX never leaves VBAT after the drain")
    turn_off = float(time[after[0] - 1])
    if time[-1] - turn_off < SETTLE:
        raise MeasurementError(f"the record ends {(time[-1] - turn_off) * 1e9:.0f} ns after MP's turn-off")
    return integral(time, lx - vin, turn_off, float(time[-1])), turn_off


def observe(columns, after=0.0):
    """Peak and residual estimates in mA from LX, VIN and VBAT of the first packet after a moment."""
    time, lx, vin, vbat = columns["time"], columns["v(lx)"], columns["v(vin)"], columns["v(vbat)"]
    low_start, drain_start = lx_low(time, lx, vin, vbat, after)
    vin_mean = mean(time, vin, low_start, drain_start)
    peak = peak_estimate(drain_start - low_start, vin_mean)
    area, turn_off = tail_area(time, lx, vin, vbat, drain_start)
    return {"peak_ma": peak * 1e3, "residual_ma": residual_estimate(area) * 1e3,
            "drain_ns": (turn_off - drain_start) * 1e9}


def clamp(code):
    return min(max(code, 0), CODES - 1)


def nearest(trials, target):
    return min(trials, key=lambda code: (abs(trials[code] - target), code))


def search(measure, start, step, target):
    """Code whose figure lies nearest target, for a figure that moves by about step a code.

    The start and its prediction are measured, then codes one at a time from the nearer of the
    two toward the target, until the target is passed or the range ends. Returns (code, trials).
    """
    trials = {}

    def figure(code):
        if code not in trials:
            trials[code] = measure(code)
        return trials[code]

    figure(clamp(start + round((target - figure(start)) / step)))
    code = nearest(trials, target)
    direction = 1 if (target - trials[code]) / step > 0 else -1
    while 0 <= code + direction < CODES:
        code += direction
        if (target - figure(code)) / step * direction <= 0:
            break
    return nearest(trials, target), trials


def ontime_code(measure):
    """On-time code whose estimated peak lies nearest 5 mA."""
    return search(measure, ONTIME_START, ONTIME_STEP_MA, PEAK_TARGET_MA)


def detector_code(measure):
    """Detector code whose estimated residual current lies nearest +0.2 mA."""
    return search(measure, DETECTOR_START, DETECTOR_STEP_MA, RESIDUAL_TARGET_MA)


def shares(values_path, limits, corners):
    """Per corner: samples with a value of every row, and those with all of them inside their limits.

    limits maps each row to (low, high). A sample that lacks a row's value counts as outside.
    """
    found = {}
    try:
        with open(values_path, newline="") as handle:
            for line in csv.DictReader(handle):
                if line["row"] not in limits:
                    continue
                match = re.fullmatch(r"(\S+) sample (\d+)", line["where"])
                if not match:
                    raise MeasurementError(f"{values_path}: {line['where']!r} names no sample")
                found.setdefault((match[1], int(match[2])), {}).setdefault(line["row"], []).append(
                    float(line["value"]))
    except (OSError, KeyError, ValueError) as error:
        raise MeasurementError(f"cannot read {values_path}: {error}") from error
    result = {}
    for corner in corners:
        samples = sorted(number for where, number in found if where == corner)
        if not samples:
            raise MeasurementError(f"{values_path} has no sample at {corner}")
        inside = 0
        for number in samples:
            values = found[(corner, number)]
            inside += all(row in values and all(low <= value <= high for value in values[row])
                          for row, (low, high) in limits.items())
        result[corner] = (len(samples), inside)
    return result


def main(arguments):
    values_path, config_path = arguments[0], arguments[1]
    corners = arguments[2:]
    with open(config_path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    limits = {row["name"]: (row["min"], row["max"]) for row in rows if row["name"].startswith("production_")}
    if not limits:
        raise MeasurementError(f"{config_path} has no production rows")
    for corner, (samples, inside) in shares(values_path, limits, corners).items():
        print(f"{corner}: {inside} of {samples} parts inside every window ({100 * inside / samples:.0f}%)")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasurementError, IndexError) as error:
        sys.exit(f"production: {error}")
