import dataclasses

import pytest

from harvester import model, model_bench
from harvester.waveform import MeasurementError

# the architecture's packet at vIN 0.40 V, with round block figures
PARAMETERS = model.Parameters(
    vbat=1.8, ipk=5e-3, ioff=0.0, energize=588e-9, drain=168e-9, rmn=1.0, rmp=4.0, gate_charge=10e-12,
    ontime_charge=2e-12, ontime_runs=2.0, detector_charge=3e-12, idle_current=0.6e-6)


def test_packet_energy():
    # 0.40 V x 5 mA x 756 ns / 2
    assert model.packet(PARAMETERS).energy == pytest.approx(0.756e-9, rel=1e-6)


def test_packet_scales_with_vin():
    each = model.packet(PARAMETERS, 0.3)
    assert each.energize == pytest.approx(784e-9, rel=1e-6)
    assert each.drain == pytest.approx(156.8e-9, rel=1e-6)


def test_residual_current_adds_to_drain_charge():
    residual = dataclasses.replace(PARAMETERS, ioff=1e-3)
    # 0.40 V x 1 mA x 168 ns / 2 more
    assert model.packet(residual).energy - model.packet(PARAMETERS).energy == pytest.approx(33.6e-12, rel=1e-6)


def test_ohmic_loss():
    # 25e-6 / 3 x (5.6 x 756 ns + 1 x 588 ns + 4 x 168 ns)
    each = model.packet(PARAMETERS)
    assert model.ohmic(PARAMETERS, each) == pytest.approx(45.78e-12, rel=1e-3)


def test_ohmic_loss_goes_as_the_square_of_the_peak():
    doubled = dataclasses.replace(PARAMETERS, ipk=10e-3)
    each = model.packet(PARAMETERS)
    assert model.ohmic(doubled, each) / model.ohmic(PARAMETERS, each) == pytest.approx(4.0, rel=1e-9)


def test_gate_drive_loss():
    assert model.gate_drive(PARAMETERS) == pytest.approx(18e-12, rel=1e-9)


def test_controller_loss():
    # (2 pC x 2 on-times + 3 pC) x 1.8 V
    assert model.controller(PARAMETERS) == pytest.approx(12.6e-12, rel=1e-9)


def test_quiescent_loss():
    # 0.6 uA x 1.8 V over 0.756 nJ / 50 uW
    each = model.packet(PARAMETERS)
    assert model.quiescent(PARAMETERS, each, 50e-6) == pytest.approx(16.33e-12, rel=1e-3)
    assert model.quiescent(PARAMETERS, each, 5e-6) == pytest.approx(163.3e-12, rel=1e-3)


def test_efficiency_from_the_split():
    total = 45.78 + 18 + 12.6 + 16.33
    assert model.efficiency(PARAMETERS, 50e-6) == pytest.approx(100 * (1 - total / 756), abs=0.01)


def test_efficiency_falls_at_light_load():
    assert model.efficiency(PARAMETERS, 5e-6) < model.efficiency(PARAMETERS, 50e-6) - 15


def test_packet_rate():
    assert model.packet_rate(PARAMETERS, 50e-6) == pytest.approx(50e-6 / 0.756e-9, rel=1e-6)


def test_echoes_read_once():
    log = "note\nrmn_ohm = 1.02\nrmp_ohm = 4.5e+00\n"
    assert model_bench.spice_echoes(log, ("rmn_ohm", "rmp_ohm")) == {"rmn_ohm": 1.02, "rmp_ohm": 4.5}


@pytest.mark.parametrize("log", ["rmn_ohm = 1.0\n", "rmn_ohm = 1.0\nrmp_ohm = nonsense\n",
                                 "rmn_ohm = 1.0\nrmp_ohm = 2\nrmp_ohm = 3\n"])
def test_echoes_missing_garbled_or_repeated(log):
    with pytest.raises(MeasurementError):
        model_bench.spice_echoes(log, ("rmn_ohm", "rmp_ohm"))


def test_logic_wave_edges():
    line = model_bench.logic_wave("vmn", "mn_on", [(1e-6, 1), (2e-6, 0)])
    assert line == "vmn mn_on 0 pwl(0 0 1e-06 0 1.0002e-06 {vdd} 2e-06 {vdd} 2.0002e-06 0)"


def test_project_deck_takes_the_corner_in_place_of_its_own_models():
    text = model_bench.project_deck("switches.sp", ".temp 70\n.param vdd=1.95", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* power switches")
    assert lines[1:4] == [".temp 70", ".param vdd=1.95", ".include /run/cells.spice"]
    assert not any(line.startswith(".include ../circuits/") for line in lines)
    assert sum(line.startswith(".param vdd") for line in lines) == 1
    assert "echo \"rmn_ohm = $&rmn_ohm\"" in lines


def test_project_deck_fills_in_the_fixtures_it_includes():
    text = model_bench.project_deck("idle.sp", "", "/run/cells.spice")
    assert "$ROOT" not in text
    assert "* converter fixture" in text
    assert "vcell cell 0 0.35" in text
