import math

import numpy as np
import pytest

from harvester import production
from harvester.waveform import MeasurementError

VBAT = 1.8
VIN = 0.4


def test_peak_estimate():
    # 588 ns at 0.40 V: 5.0 mA without resistance, 4.8 mA through 6.6 ohm
    assert production.peak_estimate(588e-9, VIN) == pytest.approx(
        VIN / 6.6 * (1 - math.exp(-588e-9 * 6.6 / 47e-6)), rel=1e-9)
    assert 4.75e-3 < production.peak_estimate(588e-9, VIN) < 4.9e-3


def test_residual_estimate():
    # 9.4 nV s over 47 uH is 0.2 mA
    assert production.residual_estimate(9.4e-9) == pytest.approx(0.2e-3, rel=1e-9)


def test_bad_inputs_fail():
    with pytest.raises(MeasurementError):
        production.peak_estimate(0.0, VIN)


DAMPING = 2.9e3


def packet_lx(residual, low_ns=600.0, overshoot_ns=1.0, tail_ns=300.0):
    """LX of one packet: idle at vIN, low while MN conducts, VBAT while draining, then the
    residual current decaying through the damping resistor."""
    time = np.arange(0, (370.0 + low_ns + tail_ns) * 1e-9, 0.1e-9)
    lx = np.full_like(time, VIN)
    on = 200e-9
    handover = on + low_ns * 1e-9
    end = handover + 170e-9
    lx[(time >= on) & (time < handover)] = 0.005
    lx[(time >= handover) & (time < end)] = VBAT + 0.02
    lx[(time >= handover) & (time < handover + overshoot_ns * 1e-9)] = VBAT + 0.7
    after = time >= end
    lx[after] = VIN + residual * DAMPING * np.exp(-(time[after] - end) * DAMPING / 47e-6)
    return {"time": time, "v(lx)": lx, "v(vin)": np.full_like(time, VIN), "v(vbat)": np.full_like(time, VBAT)}


@pytest.mark.parametrize("residual", [0.2e-3, 0.6e-3, -0.3e-3])
def test_observe_reads_low_time_and_tail_area(residual):
    observed = production.observe(packet_lx(residual))
    assert observed["peak_ma"] == pytest.approx(production.peak_estimate(600e-9, VIN) * 1e3, rel=2e-3)
    assert observed["residual_ma"] == pytest.approx(residual * 1e3, abs=0.01)
    assert observed["drain_ns"] == pytest.approx(170, abs=0.5)


def test_handover_overshoot_is_not_the_turn_off():
    observed = production.observe(packet_lx(0.2e-3, overshoot_ns=3.0))
    assert observed["drain_ns"] == pytest.approx(170, abs=0.5)


def test_short_record_fails():
    with pytest.raises(MeasurementError):
        production.observe(packet_lx(0.2e-3, tail_ns=50.0))


def test_only_packets_after_the_moment_are_observed():
    columns = packet_lx(0.2e-3)
    early = columns["time"] < 20e-9
    columns["v(lx)"][early & (columns["time"] > 5e-9)] = 0.005
    assert production.observe(columns, after=100e-9)["peak_ma"] == pytest.approx(
        production.peak_estimate(600e-9, VIN) * 1e3, rel=2e-3)
    assert production.observe(columns)["peak_ma"] > 5.5


def test_packet_without_lx_low_fails():
    columns = packet_lx(0.2e-3)
    columns["v(lx)"] = np.full_like(columns["time"], VIN)
    with pytest.raises(MeasurementError):
        production.observe(columns)


def linear(at_code, value_at, step):
    def measure(code):
        return value_at + step * (code - at_code)
    return measure


@pytest.mark.parametrize("centre", [2, 6, 13])
@pytest.mark.parametrize("step", [0.24, 0.155, 0.4])
def test_ontime_code_finds_the_nearest(centre, step):
    code, trials = production.ontime_code(linear(centre, 5.0, step))
    assert code == centre
    assert len(trials) <= 8


@pytest.mark.parametrize("centre", [2, 8, 13])
@pytest.mark.parametrize("step", [-0.16, -0.1, -0.3])
def test_detector_code_finds_the_nearest(centre, step):
    # a higher code opens MP later and leaves less current
    code, trials = production.detector_code(linear(centre, 0.2, step))
    assert code == centre
    assert len(trials) <= 8


def test_search_stops_at_the_end_of_the_range():
    # a part whose peak stays below 5 mA at the top code
    code, trials = production.ontime_code(linear(20, 5.0, 0.155))
    assert code == 15
    assert 15 in trials


def test_search_between_two_codes_keeps_the_nearer():
    def measure(code):
        return 4.0 + 0.3 * code
    code, _ = production.ontime_code(measure)
    # codes 3 and 4 give 4.9 and 5.2 mA
    assert code == 3


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},mA,schematic\n"
                                                               for row, where, value in lines))


def test_shares_count_parts_inside_every_window(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, [
        ("production_peak_hot", "tt sample 1", 5.0), ("production_zero_hot", "tt sample 1", 0.2),
        ("production_peak_hot", "tt sample 2", 5.9), ("production_zero_hot", "tt sample 2", 0.2),
        ("production_peak_hot", "fast_hot sample 1", 5.0), ("production_zero_hot", "fast_hot sample 1", 0.9),
        ("production_peak_hot", "fast_hot sample 2", 5.0),
    ])
    limits = {"production_peak_hot": (4.25, 5.75), "production_zero_hot": (-0.4, 0.8)}
    assert production.shares(values, limits, ["tt", "fast_hot"]) == {"tt": (2, 1), "fast_hot": (2, 0)}


def test_shares_without_samples_fail(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, [("production_peak_hot", "tt sample 1", 5.0)])
    with pytest.raises(MeasurementError):
        production.shares(values, {"production_peak_hot": (4.25, 5.75)}, ["slow_cold"])
    with pytest.raises(MeasurementError):
        production.shares(tmp_path / "missing.csv", {"production_peak_hot": (4.25, 5.75)}, ["tt"])
