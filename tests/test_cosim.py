import os
import shutil
import subprocess

import pytest

from harvester import cosim, spice
from harvester.waveform import MeasurementError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def deck():
    with open(os.path.join(CASES, "missing_library.sp")) as handle:
        return handle.read().replace("$CASES", CASES)


def test_problem_lines_are_found():
    log = "Instance: alogic   Message: d_cosim failed to load simulation binary /x.so.\nNo. of Data Rows : 232\n"
    assert cosim.problems(log) == ["Instance: alogic   Message: d_cosim failed to load simulation binary /x.so."]
    assert cosim.problems("Warning: mismatched XSPICE/co-simulator output counts: 22/6.") != []
    assert cosim.problems("No. of Data Rows : 232\n") == []


def test_libraries_are_read_from_the_models():
    text = '.model sequencer_cosim d_cosim simulation="/a/b.so" delay={logic_delay}\n.model x d_dff\n'
    assert cosim.libraries(text) == ["/a/b.so"]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed for this test")
def test_ngspice_runs_on_without_its_library(tmp_path):
    path = tmp_path / "missing.sp"
    path.write_text(deck())
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0
    assert cosim.problems(result.stdout + result.stderr)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed for this test")
def test_missing_library_fails_the_run(tmp_path):
    with pytest.raises(MeasurementError, match="co-simulation failed"):
        spice.run(deck(), str(tmp_path), "missing", transient=False)


def test_post_check_fails_on_the_log(tmp_path):
    (tmp_path / "run.log").write_text("Instance: aseq   Message: d_cosim failed to load simulation binary /x.so.\n")
    with pytest.raises(MeasurementError):
        cosim.post(str(tmp_path), [])
    (tmp_path / "run.log").write_text("")
    with pytest.raises(MeasurementError):
        cosim.post(str(tmp_path), [])


def test_post_check_records_the_hash(tmp_path):
    library = tmp_path / "library.so"
    library.write_bytes(b"logic")
    (tmp_path / "run.log").write_text("No. of Data Rows : 232\n")
    cosim.post(str(tmp_path), [str(library)])
    recorded = (tmp_path / cosim.HASH_FILE).read_text()
    assert recorded.startswith("08e4e1c34e288c718c5688a1ad59b4de4e4b92f94074e499d6960ddeba9c672d")
    library.unlink()
    with pytest.raises(MeasurementError):
        cosim.post(str(tmp_path), [str(library)])
