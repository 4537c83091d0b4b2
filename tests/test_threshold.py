import importlib.util
from pathlib import Path

import pytest

import measure

SPEC = importlib.util.spec_from_file_location("threshold", Path(__file__).resolve().parent.parent / "benches" / "threshold.py")
threshold = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(threshold)


def sample_log(rest=0.002, static=(2.5, 2.52, 0.0309, 0.0311), falling=(2.55, 2.57, 0.0329, 0.0331)):
    lines = [f"rest_sep = {rest}", "rest_edo = 0.5"]
    for name, values in (("static", static), ("falling", falling)):
        for end, value in zip(("lo_ua", "hi_ua", "sep_lo", "sep_hi"), values):
            lines.append(f"{name}_{end} = {value}")
    return "\n".join(lines) + "\n"


def transfer_log(rises_mv=(0, 10, 25, 45, 70, 110, 150, 230), rest=0.002):
    return "\n".join(f"sep{index} = {rest + rise * 1e-3}" for index, rise in enumerate(rises_mv)) + "\n"


def test_figures_of_a_known_sample():
    found = threshold.figures(sample_log())
    assert found["offset_mv"] == pytest.approx(2)
    assert found["slicer_trip_mv"] == pytest.approx(31)
    assert found["threshold_mv"] == pytest.approx(29)
    assert "tank_mv" not in found and "r1_cost_mv" not in found


def test_figures_of_the_nominal_run():
    found = threshold.figures(sample_log(), transfer_log())
    assert found["threshold_mv"] == pytest.approx(29)
    assert found["r1_cost_mv"] == pytest.approx(2)
    assert found["threshold_falling_mv"] == pytest.approx(31)
    # 31 mV of rise lies between 25 mV (50 mV of tank) and 45 mV (70 mV of tank)
    assert found["tank_mv"] == pytest.approx(56)
    assert found["tank_per_mv"] == pytest.approx(1.0)
    assert found["rise_at_100mv_mv"] == pytest.approx(70)


def test_a_detector_offset_moves_the_threshold_the_other_way():
    # a rest level 4 mV higher needs 4 mV less signal to reach the same trip
    assert threshold.figures(sample_log(rest=0.006))["threshold_mv"] == pytest.approx(25)
    assert threshold.figures(sample_log(rest=0.006), transfer_log(rest=0.006))["threshold_falling_mv"] == pytest.approx(27)


def test_a_trip_at_the_end_of_the_range_fails():
    with pytest.raises(measure.MeasureError, match="static"):
        threshold.figures(sample_log(static=(5.98, 6.0, 0.07, 0.071)))
    with pytest.raises(measure.MeasureError, match="static"):
        threshold.figures(sample_log(static=(0.0, 0.02, 0.001, 0.0011)), transfer_log())
    with pytest.raises(measure.MeasureError, match="falling"):
        threshold.figures(sample_log(falling=(2.0, 2.04, 0.02, 0.021)), transfer_log())


def test_garbled_or_missing_output_fails():
    with pytest.raises(measure.MeasureError):
        threshold.figures(sample_log().replace("static_hi_ua", "static_hi"))
    with pytest.raises(measure.MeasureError):
        threshold.figures(sample_log().replace("falling_sep_lo", "falling_sep"), transfer_log())
    with pytest.raises(measure.MeasureError):
        threshold.figures(sample_log() + " meas tran tck when v(sclk)=0.6 rise=1 failed!\n", transfer_log())
    with pytest.raises(measure.MeasureError):
        threshold.figures(sample_log(), transfer_log().replace("sep3 = ", "sep3 = x"))
    with pytest.raises(measure.MeasureError):
        threshold.figures("")


def test_a_transfer_that_does_not_rise_fails():
    with pytest.raises(measure.MeasureError, match="does not rise"):
        threshold.figures(sample_log(), transfer_log(rises_mv=(0, 10, 25, 25, 70, 110, 150, 230)))
    # a threshold beyond the largest tank amplitude of the transfer
    with pytest.raises(measure.MeasureError, match="outside"):
        threshold.figures(sample_log(), transfer_log(rises_mv=(0, 5, 10, 15, 20, 25, 27, 29)))
