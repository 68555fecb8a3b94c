import numpy as np
import pytest

from harvester.waveform import MeasurementError
from harvester.zcd_bench import decision_delays, ontime_for


def trip_and_gate(trip, gate_rise, vdd=1.8):
    time = np.arange(0, 400e-9, 0.1e-9)
    a = np.full_like(time, 0.7)
    # b rises above a when mp turns on, then falls through a at the trip
    b = np.where(time < 50e-9, 0.65, 0.8 - 0.1 * (time - 50e-9) / (trip - 50e-9))
    gate = np.where(time < gate_rise, 0.0, np.minimum((time - gate_rise) * 1e9 * vdd / 0.5, vdd))
    return {"time": time, "v(xh.zcd_a)": a, "v(xh.zcd_b)": b, "gate": gate, "v(vbat)": np.full_like(time, vdd)}


@pytest.mark.parametrize("trip, rise, expected", [(300e-9, 309.75e-9, 10.0), (300e-9, 304.75e-9, 5.0)])
def test_decision_delay(trip, rise, expected):
    columns = trip_and_gate(trip, rise)
    # the gate reaches half VBAT 0.25 ns after it starts to rise
    assert decision_delays(columns, [rise + 0.1e-9]) == pytest.approx([expected], abs=0.05)


def test_decision_delay_without_a_trip_fails():
    columns = trip_and_gate(300e-9, 310e-9)
    columns["v(xh.zcd_b)"] = np.full_like(columns["time"], 0.8)
    with pytest.raises(MeasurementError):
        decision_delays(columns, [310e-9])


@pytest.mark.parametrize("ipk, code, target, expected", [(5.0, 6, 5.0, 6), (3.72, 6, 5.0, 13), (6.4, 6, 5.0, 1),
                                                          (5.0, 13, 4.25, 10), (2.0, 6, 5.0, 15)])
def test_ontime_prediction(ipk, code, target, expected):
    assert ontime_for(ipk, code, target) == expected
