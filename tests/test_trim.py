import pytest

from harvester.trim import nearest_code
from harvester.waveform import MeasurementError


def linear(slope, offset):
    return lambda code: offset + slope * code


@pytest.mark.parametrize("target, expected", [(5.0, 6), (5.11, 6), (5.14, 7), (3.0, 0), (8.0, 15)])
def test_increasing_code(target, expected):
    # 4.5% steps with code 6 at 5 mA
    code, figure, trials = nearest_code(linear(0.225, 5.0 - 6 * 0.225), target)
    assert code == expected
    assert figure == pytest.approx(5.0 - 6 * 0.225 + 0.225 * expected)
    assert len(trials) <= 6


@pytest.mark.parametrize("increasing", [False, None])
def test_decreasing_code(increasing):
    code, figure, _ = nearest_code(linear(-0.2, 1.8), 0.2, increasing=increasing)
    assert code == 8
    assert figure == pytest.approx(0.2)


def test_direction_inferred_both_ways():
    assert nearest_code(linear(0.2, -1.4), 0.2, increasing=None)[0] == 8
    assert nearest_code(linear(-0.2, 1.4), 0.2, increasing=None)[0] == 6


def test_wrong_direction_ends_at_a_range_end():
    code, _, _ = nearest_code(linear(-0.2, 1.8), 0.2, increasing=True)
    assert code in (0, 15)


def test_flat_figure_fails():
    with pytest.raises(MeasurementError):
        nearest_code(lambda code: 1.0, 0.2, increasing=None)


from harvester.trim import predicted_code


def counted(function):
    calls = []

    def measure(code):
        calls.append(code)
        return function(code)

    return measure, calls


@pytest.mark.parametrize("target, expected", [(0.2, 8), (0.5, 6), (-0.3, 10), (1.9, 0), (-1.5, 15), (0.29, 8), (0.31, 7)])
def test_predicted_code_linear(target, expected):
    # 0.2 mA a code, falling with the code, 0.2 mA at code 8
    measure, calls = counted(linear(-0.2, 1.8))
    code, figure, trials = predicted_code(measure, target, step=-0.2)
    assert code == expected
    assert figure == pytest.approx(1.8 - 0.2 * expected)
    assert len(calls) == len(set(calls)) <= 3


def test_predicted_code_with_a_step_unlike_the_expected_one():
    # the real step is 0.3 mA and the expected one 0.2 mA: code 6 (0.4 mA) is nearest 0.45 mA
    measure, calls = counted(linear(-0.3, 2.2))
    code, figure, _ = predicted_code(measure, 0.45, step=-0.2)
    assert code == 6
    assert figure == pytest.approx(0.4)
    assert len(calls) <= 3


def test_predicted_code_rising_figure():
    code, _, _ = predicted_code(linear(0.225, 5.0 - 6 * 0.225), 5.0, step=0.225, start=8)
    assert code == 6


def test_predicted_code_flat_figure_fails():
    with pytest.raises(MeasurementError):
        predicted_code(lambda code: 0.7, 0.2, step=-0.2)


def test_predicted_code_wrong_direction_fails():
    with pytest.raises(MeasurementError):
        predicted_code(linear(0.2, -1.4), 0.5, step=-0.2)


def test_predicted_code_non_monotonic_figure_fails():
    # falls from 8 to the prediction, then turns back up at the neighbour
    figures = {8: 1.0, 12: 0.3, 13: 0.6}
    with pytest.raises(MeasurementError):
        predicted_code(figures.__getitem__, 0.2, step=-0.2)


from harvester.trim import row_limits, window_misses


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line},mA,schematic\n" for line in lines))
    return str(path)


def test_window_misses_counts_each_sample_once(tmp_path):
    path = values_file(tmp_path, ["zero_current,fast_hot sample 1,0.2", "zero_current,fast_hot sample 1,0.9",
                                  "zero_current,fast_hot sample 2,0.1", "zero_current,fast_hot sample 2,0.7",
                                  "zero_current_untrimmed,fast_hot sample 3,2.0",
                                  "zero_current,fast_hot sample 3,-0.41"])
    assert window_misses(path, "zero_current", 3, -0.4, 0.8) == ([1, 3], [])


def test_sample_without_a_value_is_reported(tmp_path):
    path = values_file(tmp_path, ["zero_current,fast_hot sample 1,0.2"])
    assert window_misses(path, "zero_current", 3, -0.4, 0.8) == ([], [2, 3])


def test_unreadable_values_fail(tmp_path):
    with pytest.raises(MeasurementError):
        window_misses(str(tmp_path / "missing.csv"), "zero_current", 3, -0.4, 0.8)
    path = values_file(tmp_path, ["zero_current,fast_hot,0.2"])
    with pytest.raises(MeasurementError):
        window_misses(path, "zero_current", 1, -0.4, 0.8)


def test_limits_read_from_the_configuration(case):
    path = case("limits.toml")
    assert row_limits(str(path), "zero_current") == (-0.4, 0.8)
    with pytest.raises(MeasurementError):
        row_limits(str(path), "other")
