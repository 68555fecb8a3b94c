import numpy as np
import pytest

from harvester.waveform import MeasurementError, crossings, integral, mean, read_wrdata, time_above, time_beyond, window


def test_crossings_find_each_direction():
    time = np.linspace(0, 4, 4001)
    wave = np.sin(2 * np.pi * time)
    assert crossings(time, wave, 0.5) == pytest.approx([1 / 12, 1 + 1 / 12, 2 + 1 / 12, 3 + 1 / 12], abs=1e-4)
    assert crossings(time, wave, 0.5, rising=False) == pytest.approx([5 / 12, 1 + 5 / 12, 2 + 5 / 12, 3 + 5 / 12],
                                                                      abs=1e-4)


def test_crossing_is_interpolated_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    assert crossings(time, np.array([0.0, 0.0, 4.0]), 1.0) == pytest.approx([1.25])
    assert len(crossings(time, np.array([0.0, 0.0, 4.0]), 1.0, rising=False)) == 0


def test_mean_of_ramp_and_partial_window():
    time = np.linspace(0, 10, 11)
    assert mean(time, 2 * time, 0, 10) == pytest.approx(10)
    assert mean(time, 2 * time, 2.5, 7.5) == pytest.approx(10)
    assert integral(time, np.full_like(time, 3.0), 1, 3) == pytest.approx(6)


def test_window_outside_run_fails():
    time = np.linspace(0, 1, 5)
    with pytest.raises(MeasurementError):
        integral(time, time, 0.5, 2)


def test_time_beyond_counts_both_signs():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 0.0, -4.0, 0.0])
    # above 1 from 0.5 to 1.5, below -1 from 2.25 to 3.75
    assert time_beyond(time, values, 1.0) == pytest.approx(1.0 + 1.5)
    assert time_beyond(time, -values, 1.0) == pytest.approx(2.5)


def test_read_wrdata(case):
    path = case("wrdata", "two_columns.txt")
    columns = read_wrdata(path, ["a", "b"])
    assert list(columns["b"]) == [2, 4, 6]
    assert list(columns["time"]) == [0, 1, 2]


@pytest.mark.parametrize("name", ["short_row", "missing_column", "not_a_number", "letter", "header_only",
                                  "time_backwards"])
def test_read_wrdata_refuses_garbled_files(case, name):
    with pytest.raises(MeasurementError):
        read_wrdata(case("wrdata", f"{name}.txt"), ["a", "b"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt", ["a"])


def test_read_wrdata_checks_vector_names_in_order(case):
    path = case("wrdata", "currents.txt")
    columns = read_wrdata(path, ["ibat", "il"], ["i(vbat)", "i(lcoil)"])
    assert list(columns["il"]) == [2, 4]
    with pytest.raises(MeasurementError, match="i\\(vbat\\) for i\\(lcoil\\)"):
        read_wrdata(path, ["il", "ibat"], ["i(lcoil)", "i(vbat)"])


def test_read_wrdata_needs_a_name_for_each_vector(case):
    path = case("wrdata", "two_rows.txt")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["a", "b"], ["v(a)"])


def test_read_wrdata_checks_the_run_length(case):
    path = case("wrdata", "two_microseconds.txt")
    assert len(read_wrdata(path, ["a"], ["v(a)"], stop=2e-6)["a"]) == 3
    with pytest.raises(MeasurementError, match="before"):
        read_wrdata(path, ["a"], ["v(a)"], stop=3e-6)


def test_time_above_counts_one_sign_only():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 0.0, -4.0, 0.0])
    assert time_above(time, values, 1.0) == pytest.approx(1.0)
    assert time_above(time, -values, 1.0) == pytest.approx(1.5)
    assert time_above(time, values, 5.0) == 0


def test_window_interpolates_both_ends():
    time = np.array([0.0, 1.0, 2.0])
    t, v = window(time, np.array([0.0, 2.0, 4.0]), 0.5, 1.5)
    assert list(t) == [0.5, 1.0, 1.5]
    assert list(v) == pytest.approx([1.0, 2.0, 3.0])
    with pytest.raises(MeasurementError):
        window(time, time, 1.5, 2.5)
