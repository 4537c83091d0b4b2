import math

import pytest

import measure
import offset


def test_error_of_equal_separations_is_zero():
    assert offset.error_db(12e-3, 12e-3) == pytest.approx(0.0, abs=1e-12)


def test_error_is_the_same_either_way_round():
    assert offset.error_db(20e-3, 10e-3) == pytest.approx(20 * math.log10(2), rel=1e-9)
    assert offset.error_db(10e-3, 20e-3) == pytest.approx(20 * math.log10(2), rel=1e-9)


@pytest.mark.parametrize("model, transistors", [(0.0, 5e-3), (5e-3, -1e-3), (-2e-3, -1e-3), (math.nan, 5e-3),
                                                (5e-3, math.inf)])
def test_error_fails_without_two_positive_separations(model, transistors):
    with pytest.raises(measure.MeasureError):
        offset.error_db(model, transistors)


def test_worst_side_in_both_orders():
    assert offset.worst({"plus": 0.4, "minus": 2.1}) == ("minus", 2.1)
    assert offset.worst({"plus": 2.1, "minus": 0.4}) == ("plus", 2.1)


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        offset.worst({})


def test_both_sides_lie_at_the_band_edge():
    assert sorted(offset.SIDES.values()) == [-10e6, 10e6]
    assert offset.PATTERN == [0, 1]
