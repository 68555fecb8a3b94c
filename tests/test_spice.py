import pytest

from harvester.spice import header
from harvester.waveform import MeasurementError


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
