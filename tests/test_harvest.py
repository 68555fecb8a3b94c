import io

import numpy as np
import pytest

from harvester import harvest, harvest_bench
from harvester.harvest import holdoff_figures, packet_figures, print_figures, stress_figures, transition_figures
from harvester.waveform import MeasurementError

PERIOD = 15e-6
SUPPLY = 1.8
STEP = 10e-9
US = 1e-6
EDGE = 0.01 * US

# packet timing inside each period, in seconds from the period's start
MN_ON, MN_OFF = 1.0 * US, 2.0 * US
DONE_FALL = 2.05 * US
MP_ON, MP_OFF = 2.02 * US, 2.2 * US
IOFF = 0.2e-3


def rise(at, high=SUPPLY):
    return [(at - EDGE, 0.0), (at + EDGE, high)]


def fall(at, high=SUPPLY):
    return [(at - EDGE, high), (at + EDGE, 0.0)]


def periodic(time, points, periods):
    """A waveform built from each period's breakpoints, linear between them."""
    moments, values = [], []
    for index in range(periods):
        for moment, value in points(index):
            moments.append(index * PERIOD + moment)
            values.append(value)
    return np.interp(time, moments, values)


def synthetic_run(periods=30, double_at=None, vin_offset=0.0, peaks=None, fire_falls=None, overshoots=None,
                  packets=True):
    """A converter whose every packet is a 1 us pulse of mn_on 1 us after a fire edge.

    peaks (A), fire_falls (s from the period's start) and overshoots (s of LX at 2.5 V after
    MN opens) may be given for each period.
    """
    time = np.arange(0, periods * PERIOD + STEP / 2, STEP)
    peaks = peaks if peaks is not None else [5e-3] * periods
    fire_falls = fire_falls if fire_falls is not None else [2.0 * US] * periods
    overshoots = overshoots if overshoots is not None else [0.0] * periods
    phase = np.mod(time, PERIOD)

    fire = periodic(time, lambda n: [(0, 0.0)] + rise(0.02 * US) + fall(fire_falls[n]), periods)
    mn_on = periodic(time, lambda n: [(0, 0.0)] + rise(MN_ON) + fall(MN_OFF), periods)
    if double_at is not None:
        second = (time > double_at * PERIOD + 4e-6) & (time < double_at * PERIOD + 5e-6)
        mn_on = np.where(second, SUPPLY, mn_on)
    if not packets:
        mn_on = np.zeros_like(time)
    done = periodic(time, lambda n: [(0, 0.0)] + rise(MN_OFF) + fall(DONE_FALL), periods)
    mp_on = periodic(time, lambda n: [(0, 0.0)] + rise(MP_ON) + fall(MP_OFF), periods)
    il = periodic(time, lambda n: [(0, 0.0), (MN_ON, 0.0), (MN_OFF, peaks[n]), (MP_OFF, IOFF),
                                   (MP_OFF + STEP, 0.0)], periods)
    lx = periodic(time, lambda n: [(0, 0.4), (MN_ON - EDGE, 0.4), (MN_ON + EDGE, 0.0), (MN_OFF, 0.0),
                                   (MN_OFF + EDGE, 2.5), (MN_OFF + EDGE + overshoots[n], 2.5),
                                   (MN_OFF + 2 * EDGE + overshoots[n], 1.82), (MP_OFF, 1.82),
                                   (MP_OFF + EDGE, 0.4)], periods)
    vin = 0.4 + vin_offset + 0.01 * np.where(phase < 1e-6, 1, -1)
    # 100 uA from the cell through 20 ohm, 20 uA into the battery
    return {
        "time": time, "vin": vin, "cell": vin + 100e-6 * 20, "bat": np.full_like(time, SUPPLY), "vbat": np.full_like(time, SUPPLY),
        "ibat": np.full_like(time, 20e-6), "il": il, "fire": fire, "done": done, "start": mn_on, "mn_on": mn_on,
        "mp_on": mp_on, "lx": lx, "gnd": np.zeros_like(time),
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
    assert figures["il_peak_ma"] == pytest.approx([5.0] * 20, rel=1e-6)


def test_current_at_mp_turn_off_is_taken_on_the_falling_edge():
    # the rising edge of mp_on would give 4.52 mA, 20 ns after the peak
    figures = packet_figures(synthetic_run())
    assert figures["il_at_mp_off_ma"] == pytest.approx([IOFF * 1e3] * 20, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_each_peak_is_its_own_packet_in_either_order(order):
    peaks = [(4.0 + 0.05 * index) * 1e-3 for index in range(30)][::order]
    figures = packet_figures(synthetic_run(peaks=peaks))
    first = harvest.SETTLE_EDGES
    assert figures["il_peak_ma"] == pytest.approx([value * 1e3 for value in peaks[first:first + 20]], rel=1e-6)


@pytest.mark.parametrize("double_at", [2, 10, 21])
def test_a_second_packet_is_counted_against_its_fire_edge(double_at):
    figures = packet_figures(synthetic_run(double_at=double_at))
    assert figures["packets"] == 21
    assert figures["packets_per_fire_edge_max"] == 2
    assert figures["packets_per_fire_edge_min"] == 1


@pytest.mark.parametrize("low, high", [(2, 21), (21, 2)])
def test_ripple_spans_the_lowest_and_highest_vin_in_either_order(low, high):
    run = synthetic_run()
    phase = np.mod(run["time"], PERIOD)
    run["vin"] = run["vin"] - 0.006 * ((run["time"] // PERIOD == low) & (phase > 3e-6))
    run["vin"] = run["vin"] + 0.004 * ((run["time"] // PERIOD == high) & (phase < 1e-6))
    assert packet_figures(run)["vin_ripple_mv"] == pytest.approx(30, rel=1e-6)


def test_too_few_fire_edges_fail():
    with pytest.raises(MeasurementError):
        packet_figures(synthetic_run(periods=20))


def test_run_without_packets_fails():
    with pytest.raises(MeasurementError, match="no packet"):
        packet_figures(synthetic_run(packets=False))


def test_fire_edge_without_packet_fails():
    run = synthetic_run()
    run["mn_on"][(run["time"] > 10 * PERIOD) & (run["time"] < 11 * PERIOD)] = 0.0
    with pytest.raises(MeasurementError, match="no packet"):
        packet_figures(run)


def test_swapped_battery_and_inductor_currents_fail():
    run = synthetic_run()
    run["ibat"], run["il"] = run["il"], run["ibat"]
    with pytest.raises(MeasurementError, match="100%"):
        packet_figures(run)


def test_negative_cell_power_fails():
    run = synthetic_run()
    run["cell"] = run["vin"] - 1e-3
    with pytest.raises(MeasurementError):
        packet_figures(run)


def test_holdoff_margin_of_a_known_run():
    # the holdoff ends 0.18 + 3 x 1.0 + 2 x 0.05 us after the packet's turn-off at 2.2 us
    figures = holdoff_figures(synthetic_run())
    end = MP_OFF + 3 * (MN_OFF - MN_ON) + 2 * (DONE_FALL - MN_OFF)
    assert figures["holdoff_margin_ns"] == pytest.approx([(end - 2.0 * US) * 1e9] * 20, rel=1e-6)
    assert figures["holdoff_margin_ratio_min"] == pytest.approx((end - 2.0 * US) / (2.0 * US - MN_ON), rel=1e-6)


@pytest.mark.parametrize("late", [2, 21])
def test_holdoff_margin_takes_the_latest_fall_in_either_order(late):
    falls = [2.0 * US] * 30
    falls[late] = 4.0 * US
    figures = holdoff_figures(synthetic_run(fire_falls=falls))
    end = MP_OFF + 3 * (MN_OFF - MN_ON) + 2 * (DONE_FALL - MN_OFF)
    assert figures["holdoff_margin_ratio_min"] == pytest.approx((end - 4.0 * US) / (4.0 * US - MN_ON), rel=1e-6)
    assert min(figures["holdoff_margin_ns"]) == pytest.approx((end - 4.0 * US) * 1e9, rel=1e-6)


def test_fire_falling_after_the_holdoff_gives_a_negative_margin():
    figures = holdoff_figures(synthetic_run(fire_falls=[6.0 * US] * 30))
    assert figures["holdoff_margin_ratio_min"] < 0


@pytest.mark.parametrize("order", [1, -1])
def test_mn_overvoltage_of_each_transition(order):
    overshoots = [0.01 * US * (index % 4) for index in range(30)][::order]
    figures = transition_figures(synthetic_run(overshoots=overshoots))
    # LX rises through 1.95 V on a 10 ns edge to 2.5 V and falls on a 10 ns edge to 1.82 V
    edges = EDGE * (1 - 1.95 / 2.5) + EDGE * (2.5 - 1.95) / (2.5 - 1.82)
    first = harvest.SETTLE_EDGES
    expected = [(edges + value) * 1e9 for value in overshoots[first:first + 20]]
    assert figures["mn_vds_over_ns"] == pytest.approx(expected, rel=1e-6)
    assert figures["mn_vds_overshoot_ns"] == pytest.approx(expected, rel=1e-6)


def test_mn_overshoot_leaves_out_the_drain_phase_at_a_high_battery():
    run = synthetic_run()
    # a 1.95 V battery: the drain plateau at VBAT plus 20 mV is above 1.95 V but no overshoot
    run["vbat"] = np.full_like(run["time"], 1.95)
    run["lx"] = np.where(run["lx"] > 1.8, run["lx"] + 0.15, run["lx"])
    figures = transition_figures(run)
    assert min(figures["mn_vds_over_ns"]) > 100
    assert max(figures["mn_vds_overshoot_ns"]) < 25


@pytest.mark.parametrize("sign", [1, -1])
def test_stress_picks_the_larger_magnitude_in_either_order(sign):
    time = np.linspace(0, 4e-9, 5)
    drain = sign * np.array([0.0, 2.5, 0.0, -1.0, 0.0])
    zeros = np.zeros_like(time)
    columns = {"time": time, "d": drain, "g": -drain / 2, "s": zeros, "b": zeros}
    figures = stress_figures(columns, {"mn": ("d", "g", "s", "b")})
    assert figures["mn_vds_worst_v"] == pytest.approx(2.5 * sign)
    assert figures["mn_vgs_worst_v"] == pytest.approx(-1.25 * sign)
    assert figures["mn_vds_over_total_ns"] == pytest.approx(2 * 0.55 / 2.5)
    assert figures["mn_vbs_over_total_ns"] == 0


def test_print_figures_lists_every_value():
    stream = io.StringIO()
    print_figures({"a": 1.5, "b": [1, 2]}, stream)
    assert stream.getvalue() == "a = 1.5\nb = 1\nb = 2\n"


def write_run(path, columns, vectors, rows=None):
    names = [name for name, _ in harvest.VECTORS]
    data = np.column_stack([columns["time"]] + [columns.get(name, columns["time"] * 0) for name in names])
    if rows is not None:
        data = data[:rows]
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(vectors) + "\n")
        np.savetxt(handle, data, fmt="%.10e")


def test_read_gives_the_columns_of_a_whole_run(tmp_path):
    run = synthetic_run()
    path = tmp_path / "harvest.txt"
    write_run(path, run, [vector for _, vector in harvest.VECTORS])
    columns = harvest.read(path, run["time"][-1])
    assert packet_figures(columns)["packets"] == 20


def test_read_refuses_swapped_columns(tmp_path):
    run = synthetic_run()
    vectors = [vector for _, vector in harvest.VECTORS]
    first, second = vectors.index("i(vbat)"), vectors.index("i(lcoil)")
    vectors[first], vectors[second] = vectors[second], vectors[first]
    path = tmp_path / "harvest.txt"
    write_run(path, run, vectors)
    with pytest.raises(MeasurementError, match="i\\(lcoil\\) for i\\(vbat\\)"):
        harvest.read(path, run["time"][-1])


def test_read_refuses_a_run_cut_short(tmp_path):
    run = synthetic_run()
    path = tmp_path / "harvest.txt"
    write_run(path, run, [vector for _, vector in harvest.VECTORS], rows=len(run["time"]) * 2 // 3)
    with pytest.raises(MeasurementError, match="before"):
        harvest.read(path, run["time"][-1])


def test_deck_saves_and_writes_exactly_the_vectors_read():
    text = harvest_bench.deck("* header", "cells.spice", 7, 9, 10.0)
    vectors = harvest.vector_names()
    assert f"save {vectors}\n" in text
    assert f"wrdata harvest.txt {vectors}\n" in text
    assert ".param ton_code=7 zcd_code=9\n" in text
    assert f"tran 10n {harvest_bench.STOP * 1e6:g}u\n" in text


@pytest.mark.parametrize("text, expected", [(None, harvest_bench.STEP_NS), ("5", 5.0), ("2", 2.0)])
def test_step_cap(monkeypatch, text, expected):
    if text is None:
        monkeypatch.delenv("HARVEST_STEP_NS", raising=False)
    else:
        monkeypatch.setenv("HARVEST_STEP_NS", text)
    assert harvest_bench.step_ns() == expected


@pytest.mark.parametrize("text", ["", "5n", "0", "-1", "20"])
def test_bad_step_cap_fails(monkeypatch, text):
    monkeypatch.setenv("HARVEST_STEP_NS", text)
    with pytest.raises(MeasurementError):
        harvest_bench.step_ns()
