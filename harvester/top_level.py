"""Serial frames for the top level's pins, and the reply and packets read back from its run."""
import numpy as np

from harvester.waveform import MeasurementError, crossings, sample

FRAME_BITS = 24
COMMAND_BITS = 8
CONTROL = 0x00
PACKETS = 0x01
EN = 0x100

# host side: mode 0 at 10 MHz, with 2 ns edges
PERIOD = 100e-9
EDGE = 2e-9
# the host reads SDO this long before the rising edge of SCLK
SETUP = 5e-9


def frame_word(write, address, data):
    if not 0 <= address < 128 or not 0 <= data < 65536:
        raise MeasurementError(f"address {address} or data {data} out of range")
    return (int(bool(write)) << 23) | (address << 16) | data


def frame_end(start):
    """Time at which CS_N has risen after a frame that starts at start."""
    return start + (FRAME_BITS + 0.5) * PERIOD + EDGE


def sclk_rises(start):
    """Rising edges of SCLK in a frame, the first half a period after CS_N falls."""
    return start + (np.arange(FRAME_BITS) + 0.5) * PERIOD


def pins(frames, stop):
    """PWL points of SCLK, SDI and CS_N, as levels 0 and 1, for frames given as (start, word).

    SDI changes with the falling edge of SCLK, and CS_N falls half a period before the first
    rising edge and rises half a period after the last falling edge.
    """
    sclk, sdi, cs_n = [(0.0, 0)], [(0.0, 0)], [(0.0, 1)]
    last = 0.0
    for start, word in sorted(frames):
        if start < last + PERIOD:
            raise MeasurementError(f"frame at {start:g} s overlaps the one before")
        cs_n += [(start, 1), (start + EDGE, 0)]
        level = sdi[-1][1]
        for index in range(FRAME_BITS):
            bit = (word >> (FRAME_BITS - 1 - index)) & 1
            moment = start + index * PERIOD
            if bit != level:
                sdi += [(moment, level), (moment + EDGE, bit)]
                level = bit
            rise = moment + PERIOD / 2
            sclk += [(rise, 0), (rise + EDGE, 1), (rise + PERIOD / 2, 1), (rise + PERIOD / 2 + EDGE, 0)]
        end = start + FRAME_BITS * PERIOD
        if level:
            sdi += [(end, 1), (end + EDGE, 0)]
        cs_n += [(end + PERIOD / 2, 0), (end + PERIOD / 2 + EDGE, 1)]
        last = frame_end(start)
    if last > stop:
        raise MeasurementError(f"the last frame ends at {last:g} s, after the run's {stop:g} s")
    return {"sclk": sclk, "sdi": sdi, "cs_n": cs_n}


def pwl(points, high="{vdd}"):
    return "pwl(" + " ".join(f"{moment:.10g} {high if level else 0}" for moment, level in points) + ")"


def reply(time, sdo, start, vdd):
    """The 16-bit reply of the frame that starts at start, read from SDO before each rising edge.

    Every bit must lie within 10% of VBAT of a rail, so a slow or floating SDO fails.
    """
    moments = sclk_rises(start)[COMMAND_BITS:] - SETUP
    if moments[-1] > time[-1]:
        raise MeasurementError(f"the run ends before the frame at {start:g} s")
    levels = sample(time, sdo, moments)
    if np.any((levels > 0.1 * vdd) & (levels < 0.9 * vdd)):
        raise MeasurementError(f"SDO between the rails in the frame at {start:g} s: {levels.min():.3f} to {levels.max():.3f} V")
    value = 0
    for level in levels:
        value = (value << 1) | int(level > vdd / 2)
    return value


def packets(time, mn_on, vdd, start, stop):
    """Rising edges of mn_on from start to stop."""
    edges = crossings(time, mn_on, vdd / 2)
    return int(np.count_nonzero((edges > start) & (edges < stop)))
