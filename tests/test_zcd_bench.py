import numpy as np
import pytest

from harvester import packets, zcd_bench
from harvester.waveform import MeasurementError
from harvester.zcd_bench import decision_delays, has_mismatch, ontime_for, trim_search


def trip_and_gate(trip, gate_rise, vdd=1.8, zero_lead=2e-9):
    time = np.arange(0, 400e-9, 0.1e-9)
    a = np.full_like(time, 0.7)
    # b rises above a when mp turns on, then falls through a at the trip
    b = np.where(time < 50e-9, 0.65, 0.8 - 0.1 * (time - 50e-9) / (trip - 50e-9))
    gate = np.where(time < gate_rise, 0.0, np.minimum((time - gate_rise) * 1e9 * vdd / 0.5, vdd))
    zero = np.where(time < gate_rise - zero_lead, 0.0, vdd)
    return {"time": time, "v(xh.zcd_a)": a, "v(xh.zcd_b)": b, "gate": gate, "v(vbat)": np.full_like(time, vdd),
            "v(xh.zero)": zero}


@pytest.mark.parametrize("trip, rise, expected", [(300e-9, 309.75e-9, 10.0), (300e-9, 304.75e-9, 5.0)])
def test_decision_delay(trip, rise, expected):
    columns = trip_and_gate(trip, rise)
    # the gate reaches half VBAT 0.25 ns after it starts to rise
    assert decision_delays(columns, [rise + 0.1e-9]) == pytest.approx([expected], abs=0.05)


def test_decision_delay_ignores_the_swing_after_zero():
    columns = trip_and_gate(300e-9, 309.75e-9)
    # b swings back above a after ZERO and falls through it again just before the gate
    time = columns["time"]
    late = (time > 308.5e-9) & (time < 309.5e-9)
    columns["v(xh.zcd_b)"][late] = np.where(time[late] < 309e-9, 0.75, 0.6)
    assert decision_delays(columns, [309.85e-9]) == pytest.approx([10.0], abs=0.05)


def test_decision_delay_without_a_trip_fails():
    columns = trip_and_gate(300e-9, 310e-9)
    columns["v(xh.zcd_b)"] = np.full_like(columns["time"], 0.8)
    with pytest.raises(MeasurementError):
        decision_delays(columns, [310e-9])


def test_decision_delay_without_zero_fails():
    columns = trip_and_gate(300e-9, 310e-9)
    columns["v(xh.zero)"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasurementError):
        decision_delays(columns, [310e-9])


@pytest.mark.parametrize("text, expected", [(".param MC_MM_SWITCH=0\n.temp 27\n", False),
                                            (".param MC_MM_SWITCH=1\n.temp 27\n", True)])
def test_mismatch_read_from_the_header(tmp_path, text, expected):
    path = tmp_path / "header.spice"
    path.write_text(text)
    assert has_mismatch(str(path)) is expected


@pytest.mark.parametrize("text", [".temp 27\n", ".param MC_MM_SWITCH=0\n.param mc_mm_switch=1\n"])
def test_mismatch_switch_missing_or_repeated_fails(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        has_mismatch(str(path))


def test_trim_search_runs_no_code_twice(monkeypatch):
    runs = []

    def fake(folder, name, header_text, vin, ton_code, zcd_code, **keywords):
        runs.append((ton_code, zcd_code))
        return {"ioff_ma": [1.8 - 0.2 * zcd_code]}

    monkeypatch.setattr(packets, "run_packets", fake)
    code, figure, trials = trim_search({"folder": "."}, "", 13, "trim_code", known={8: 0.2})
    assert code == 8 and figure == pytest.approx(0.2)
    assert (13, 8) not in runs
    assert all(ton == 13 for ton, _ in runs)
    assert len(runs) == len(set(runs)) <= 2


@pytest.mark.parametrize("ipk, code, target, expected", [(5.0, 6, 5.0, 6), (3.72, 6, 5.0, 11), (6.4, 6, 5.0, 3),
                                                          (5.0, 13, 4.25, 11), (2.0, 6, 5.0, 15)])
def test_ontime_prediction(ipk, code, target, expected):
    assert ontime_for(ipk, code, target) == expected


def test_module_names_its_probes():
    assert "v(xh.zero)" in zcd_bench.DETECTOR_PROBES
