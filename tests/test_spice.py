import os

import pytest

from harvester import ontime_bench, spice
from harvester.spice import header, outputs
from harvester.waveform import MeasurementError


def test_header_replaces_temperature_and_supply(case):
    path = case("headers", "fast_hot.sp")
    text = header(path, temp=27, vdd=1.8)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text and ".param vin=0.3" in text
    with open(path) as handle:
        assert header(path) == handle.read()


def test_header_without_temperature_fails(case):
    path = case("headers", "no_temperature.sp")
    with pytest.raises(MeasurementError):
        header(path, temp=27)


def test_outputs_lists_each_wrdata_file():
    text = "* deck\n.control\ntran 1n 1u\nwrdata run.txt v(a)\n  wrdata other.txt v(b)\n.endc\n"
    assert outputs(text) == ["run.txt", "other.txt"]


class Result:
    def __init__(self, returncode=0, stdout="", stderr=""):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


DECK = "* deck\n.control\nwrdata run.txt v(a)\n.endc\n.end\n"


def test_stale_output_is_removed_before_the_run(tmp_path, monkeypatch):
    stale = tmp_path / "run.txt"
    stale.write_text(" time v(a)\n 0 1\n 1 1\n")
    seen = []

    def fake_ngspice(command, cwd, **options):
        seen.append(os.path.exists(os.path.join(cwd, "run.txt")))
        return Result(stdout="ngspice quits early without writing\n")

    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice)
    with pytest.raises(MeasurementError, match="wrote no run.txt"):
        spice.run(DECK, str(tmp_path), "run")
    assert seen == [False]
    assert not stale.exists()


def test_failed_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.subprocess, "run", lambda command, cwd, **options: Result(1, "", "fatal\n"))
    with pytest.raises(MeasurementError):
        spice.run(DECK, str(tmp_path), "run")


def test_error_line_fails_a_run_with_a_zero_status(tmp_path, monkeypatch):
    def fake_ngspice(command, cwd, **options):
        (tmp_path / "run.txt").write_text(" time v(a)\n 0 1\n 1 1\n")
        return Result(0, "Error: unknown subckt\n", "")

    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice)
    with pytest.raises(MeasurementError):
        spice.run(DECK, str(tmp_path), "run")


def test_at_value_is_read(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VIN", "0.3")
    assert spice.at_value("vin") == 0.3


@pytest.mark.parametrize("text", [None, "", "0.3v"])
def test_unset_or_garbled_at_value_fails(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_VIN", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VIN", text)
    with pytest.raises(MeasurementError):
        spice.at_value("vin")


def test_ontime_bench_refuses_an_unset_vin(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.delenv("SIGNOFF_VIN", raising=False)
    monkeypatch.setattr(spice.subprocess, "run", lambda *arguments, **options: pytest.fail("simulated"))
    with pytest.raises(MeasurementError, match="SIGNOFF_VIN"):
        ontime_bench.main()


@pytest.mark.parametrize("text, value", [("2n", 2e-9), ("10n", 1e-8), ("1.5u", 1.5e-6), ("5e-9", 5e-9),
                                         ("0.5ns", 5e-10)])
def test_seconds(text, value):
    assert spice.seconds(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "2x", "n2", "fast"])
def test_garbled_time_fails(text):
    with pytest.raises(MeasurementError):
        spice.seconds(text)


def test_steps_are_scaled_on_every_tran_line():
    text = "* deck\n.control\ntran 10n 390u\n  tran 2n 7u\n.endc\n"
    assert spice.scale_steps(text, 0.5) == "* deck\n.control\ntran 5n 390u\n  tran 1n 7u\n.endc\n"
    assert spice.scale_steps(text, 1.0) == text
    with pytest.raises(MeasurementError):
        spice.scale_steps("* deck\n.control\nop\n.endc\n", 0.5)


@pytest.mark.parametrize("text, expected", [(None, 1.0), ("0.5", 0.5), ("1", 1.0)])
def test_step_scale(monkeypatch, text, expected):
    if text is None:
        monkeypatch.delenv("SPICE_STEP_SCALE", raising=False)
    else:
        monkeypatch.setenv("SPICE_STEP_SCALE", text)
    assert spice.step_scale() == expected


@pytest.mark.parametrize("text", ["", "half", "0", "-0.5", "2"])
def test_bad_step_scale_fails(monkeypatch, text):
    monkeypatch.setenv("SPICE_STEP_SCALE", text)
    with pytest.raises(MeasurementError):
        spice.step_scale()


def test_scaled_deck_is_the_one_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_STEP_SCALE", "0.5")
    decks = []

    def fake_ngspice(command, cwd, **options):
        decks.append(open(command[-1]).read())
        (tmp_path / "run.txt").write_text(" time v(a)\n 0 1\n 1 1\n")
        return Result()

    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice)
    spice.run("* deck\n.control\ntran 10n 1u\nwrdata run.txt v(a)\n.endc\n.end\n", str(tmp_path), "run")
    assert "tran 5n 1u\n" in decks[0]


def test_reset_codes_are_read_from_the_port(tmp_path):
    from harvester.reset_codes_bench import reset_codes
    assert reset_codes(os.path.join(spice.ROOT, "rtl", "serial_port.sv"))[0] in range(16)
    port = tmp_path / "port.sv"
    port.write_text("localparam logic [8:0] CONTROL_RESET = {1'b0, 4'd9, 4'd3};\n")
    assert reset_codes(port) == (3, 9)
    port.write_text("localparam logic [8:0] CONTROL_RESET = 9'h086;\n")
    with pytest.raises(MeasurementError):
        reset_codes(port)
