import pytest

from harvester.spice import header, parse_figures, single
from harvester.waveform import MeasurementError


def test_parse_figures_keeps_every_value_in_order():
    text = "noise line\nipk_ma = 5.01\n  ioff_ma = -0.2\nioff_ma = 0.3e0\nx = y = 2\n"
    assert parse_figures(text) == {"ipk_ma": [5.01], "ioff_ma": [-0.2, 0.3]}


def test_parse_figures_refuses_a_garbled_value():
    with pytest.raises(MeasurementError):
        parse_figures("ipk_ma = five\n")


def test_single_needs_exactly_one_value():
    assert single({"a": [1.0]}, "a") == 1.0
    with pytest.raises(MeasurementError):
        single({"a": [1.0, 2.0]}, "a")
    with pytest.raises(MeasurementError):
        single({}, "a")


def test_header_replaces_temperature_and_supply(tmp_path):
    path = tmp_path / "header.sp"
    path.write_text("* run\n.temp 70\n.param vdd=1.95\n.param vin=0.3\n")
    text = header(path, temp=27, vdd=1.8)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text and ".param vin=0.3" in text
    assert header(path) == path.read_text()


def test_header_without_temperature_fails(tmp_path):
    path = tmp_path / "header.sp"
    path.write_text("* run\n.param vdd=1.95\n")
    with pytest.raises(MeasurementError):
        header(path, temp=27)
