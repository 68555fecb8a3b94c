import os
import re

import numpy as np
import pytest

from harvester.packets import packet_figures
from harvester.waveform import MeasurementError, read_wrdata


def two_packets(second=True):
    time = np.arange(0, 4e-6, 1e-9)
    il = np.zeros_like(time)
    mn_on = np.zeros_like(time)
    gate = np.zeros_like(time)
    for start, peak, ioff in [(0.5e-6, 5e-3, 0.3e-3), (2.5e-6, 4.5e-3, -0.1e-3)][: 2 if second else 1]:
        rise = (time >= start) & (time < start + 0.6e-6)
        il[rise] = peak * (time[rise] - start) / 0.6e-6
        fall = (time >= start + 0.6e-6) & (time < start + 0.8e-6)
        il[fall] = peak + (ioff - peak) * (time[fall] - start - 0.6e-6) / 0.2e-6
        il[(time >= start + 0.8e-6) & (time < start + 0.85e-6)] = ioff
        mn_on[rise] = 1.8
        gate[(time >= start + 0.8e-6) & (time < start + 1.5e-6)] = 1.8
    return {"time": time, "il": il, "mn_on": mn_on, "gate": gate}


def test_peak_and_turn_off_current_of_each_packet():
    figures = packet_figures(two_packets(), 2)
    assert figures["ipk_ma"] == pytest.approx([5.0, 4.5], abs=0.02)
    assert figures["ioff_ma"] == pytest.approx([0.3, -0.1], abs=0.05)


def test_packet_before_the_reset_is_not_measured():
    columns = two_packets()
    columns["mn_on"][(columns["time"] > 1e-9) & (columns["time"] < 12e-9)] = 1.8
    figures = packet_figures(columns, 2)
    assert figures["ipk_ma"] == pytest.approx([5.0, 4.5], abs=0.02)
    assert figures["starts"][0] == pytest.approx(0.5e-6, abs=2e-9)


def test_missing_packet_fails():
    with pytest.raises(MeasurementError):
        packet_figures(two_packets(second=False), 2)


def test_only_the_first_packets_are_measured():
    figures = packet_figures(two_packets(), 1)
    assert figures["ipk_ma"] == pytest.approx([5.0], abs=0.02)
    assert figures["ioff_ma"] == pytest.approx([0.3], abs=0.05)


from harvester.packets import check_names, photocurrent


def test_photocurrent_leaves_125_ua_at_the_target():
    # the junction draws about 0.5 uA at 0.40 V and 27 C
    assert photocurrent(0.4) == pytest.approx(125.5e-6, abs=0.1e-6)
    assert photocurrent(0.5) > photocurrent(0.4) > photocurrent(0.3) > 125e-6


def test_vector_names_are_checked(case):
    path = case("wrdata", "packet_vectors.txt")
    check_names(str(path), ["i(lcoil)", "v(xh.mn_on)", "v(xh.gp)"])
    with pytest.raises(MeasurementError):
        check_names(str(path), ["v(xh.mn_on)", "i(lcoil)", "v(xh.gp)"])
    with pytest.raises(MeasurementError):
        check_names(str(path), ["i(lcoil)", "v(xh.mn_on)"])


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasurementError):
        check_names(str(tmp_path / "packets.txt"), ["i(lcoil)"])


from harvester.packets import STOP_DELAY, packet_deck, turn_off_counter


@pytest.mark.parametrize("count", [1, 2, 3])
def test_run_stops_after_the_last_turn_off(count):
    text = turn_off_counter("v(xh.gp)", count)
    assert "[xh.gp]" in text
    stages = [line for line in text.splitlines() if line.startswith("astop") and "stop_gate null null" in line]
    assert len(stages) == count
    assert stages[-1].endswith("stop_last")
    assert f"clk_delay={STOP_DELAY:g}" in text


def test_deck_stops_on_the_counter():
    deck = packet_deck("* header", "cells.spice", 0.4, 6, 8, 2, "v(xh.gp)")
    lines = deck.splitlines()
    assert "stop when v(stop_flag) > 0.5" in lines
    assert lines.index("stop when v(stop_flag) > 0.5") < next(i for i, line in enumerate(lines) if line.startswith("tran"))
    assert any(line.startswith("save ") and "v(stop_flag)" in line for line in lines)
    assert not any(line.startswith("wrdata") and "stop_flag" in line for line in lines)


PACKET_VECTORS = ["i(lcoil)", "v(xh.mn_on)", "v(xh.gp)"]


def test_recorded_packet_gives_the_bench_figures():
    from conftest import FIXTURES
    path = os.path.join(FIXTURES, "packet_tt_vin300.txt")
    check_names(path, PACKET_VECTORS)
    figures = packet_figures(read_wrdata(path, ["il", "mn_on", "gate"]), 1)
    assert figures["ipk_ma"][0] == pytest.approx(4.88135, abs=1e-4)
    assert -0.4 < figures["ioff_ma"][0] < 0.8
    assert figures["starts"][0] < figures["turn_offs"][0] < figures["starts"][0] + 1.5e-6


def test_recorded_packet_cut_before_turn_off_fails(tmp_path):
    from conftest import FIXTURES
    with open(os.path.join(FIXTURES, "packet_tt_vin300.txt")) as handle:
        lines = handle.readlines()
    cut = tmp_path / "packet.txt"
    cut.write_text("".join(line for line in lines if line.startswith(" time") or float(line.split()[0]) < 0.9e-6))
    with pytest.raises(MeasurementError):
        packet_figures(read_wrdata(cut, ["il", "mn_on", "gate"]), 1)


def test_held_source_replaces_the_cell():
    lines = packet_deck("* header", "cells.spice", 0.5, 12, 8, 3, "v(xh.gp)", held=True).splitlines()
    assert "vheld cell 0 0.5" in lines
    assert "rcell cell vin 1" in lines
    assert not any(line.startswith(("iph", "dcell")) for line in lines)
    cell = packet_deck("* header", "cells.spice", 0.5, 12, 8, 3, "v(xh.gp)").splitlines()
    assert any(line.startswith("iph 0 cell") for line in cell)
    assert "rcell cell vin 20" in cell


def test_enable_lasts_for_every_later_packet():
    def enable_width(count):
        deck = packet_deck("* header", "cells.spice", 0.4, 6, 8, count, "v(xh.gp)")
        return float(re.search(r"en_width=(\S+)", deck).group(1))
    assert enable_width(3) == pytest.approx(2 * enable_width(2))
    assert enable_width(1) < enable_width(2)
