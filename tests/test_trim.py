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
