import io

import numpy as np
import pytest

from harvester.harvest import packet_figures, print_figures, stress_figures
from harvester.waveform import MeasurementError

PERIOD = 15e-6
SUPPLY = 1.8


def synthetic_run(periods=30, double_at=None, vin_offset=0.0):
    """A converter whose every packet is a 1 us pulse of mn_on 1 us after a fire edge."""
    time = np.arange(0, periods * PERIOD, 10e-9)
    phase = np.mod(time, PERIOD)
    fire = np.where(phase < 2e-6, SUPPLY, 0.0)
    mn_on = np.where((phase > 1e-6) & (phase < 2e-6), SUPPLY, 0.0)
    if double_at is not None:
        second = (time > double_at * PERIOD + 4e-6) & (time < double_at * PERIOD + 5e-6)
        mn_on = np.where(second, SUPPLY, mn_on)
    mp_on = np.where((phase > 2e-6) & (phase < 2.2e-6), SUPPLY, 0.0)
    il = np.where(phase < 2e-6, 5e-3 * np.clip(phase - 1e-6, 0, None) / 1e-6, 0.0)
    vin = 0.4 + vin_offset + 0.01 * np.where(phase < 1e-6, 1, -1)
    # 100 uA from the cell through 20 ohm, 20 uA into the battery
    return {
        "time": time, "vin": vin, "cell": vin + 100e-6 * 20, "bat": np.full_like(time, SUPPLY),
        "ibat": np.full_like(time, 20e-6), "il": il, "fire": fire, "mn_on": mn_on, "mp_on": mp_on,
    }


def test_packet_figures_of_a_known_run():
    figures = packet_figures(synthetic_run(vin_offset=0.005))
    assert figures["pin_uw"] == pytest.approx(0.405 * 100 - 0.01 * 100 * 13 / 15, rel=1e-3)
    assert figures["pout_uw"] == pytest.approx(36, rel=1e-6)
    assert figures["efficiency_pct"] == pytest.approx(100 * figures["pout_uw"] / figures["pin_uw"])
    assert figures["vin_ripple_mv"] == pytest.approx(20, rel=1e-6)
    assert figures["vin_mean_v"] == pytest.approx(0.405 - 0.01 * 13 / 15, rel=1e-4)
    assert figures["packets"] == 20
    assert figures["packets_per_fire_edge"] == 1
    assert figures["packet_rate_khz"] == pytest.approx(1 / PERIOD * 1e-3, rel=1e-3)
    assert figures["il_peak_ma"] == pytest.approx([5.0] * 20, rel=2e-2)
    assert len(figures["il_at_mp_off_ma"]) == 20


def test_a_second_packet_is_counted_against_its_fire_edge():
    figures = packet_figures(synthetic_run(double_at=10))
    assert figures["packets"] == 21
    assert figures["packets_per_fire_edge_max"] == 2
    assert figures["packets_per_fire_edge_min"] == 1


def test_too_few_fire_edges_fail():
    with pytest.raises(MeasurementError):
        packet_figures(synthetic_run(periods=20))


def test_negative_cell_power_fails():
    run = synthetic_run()
    run["cell"] = run["vin"] - 1e-3
    with pytest.raises(MeasurementError):
        packet_figures(run)


@pytest.mark.parametrize("sign", [1, -1])
def test_stress_picks_the_larger_magnitude_in_either_order(sign):
    time = np.linspace(0, 4e-9, 5)
    drain = sign * np.array([0.0, 2.5, 0.0, -1.0, 0.0])
    zeros = np.zeros_like(time)
    columns = {"time": time, "d": drain, "g": -drain / 2, "s": zeros, "b": zeros}
    figures = stress_figures(columns, {"mn": ("d", "g", "s", "b")})
    assert figures["mn_vds_worst_v"] == pytest.approx(2.5 * sign)
    assert figures["mn_vgs_worst_v"] == pytest.approx(-1.25 * sign)
    assert figures["mn_vds_over_ns"] == pytest.approx(2 * 0.55 / 2.5)
    assert figures["mn_vbs_over_ns"] == 0


def test_print_figures_lists_every_value():
    stream = io.StringIO()
    print_figures({"a": 1.5, "b": [1, 2]}, stream)
    assert stream.getvalue() == "a = 1.5\nb = 1\nb = 2\n"
