import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("datasheet_table", Path(__file__).resolve().parent.parent / "doc" / "plots" / "datasheet_table.py")
datasheet_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet_table)

CEILING = {"name": "dnl", "max": 0.5}
FLOOR = {"name": "loud_next", "min": 100}
WINDOW = {"name": "threshold_mean", "min": 20, "max": 40}


@pytest.mark.parametrize("numbers", [[0.2, 0.3], [0.3, 0.2]])
def test_worst_against_a_max_is_the_highest(numbers):
    assert datasheet_table.worst(CEILING, numbers) == 0.3


@pytest.mark.parametrize("numbers", [[114.9, 183.7], [183.7, 114.9]])
def test_worst_against_a_min_is_the_lowest(numbers):
    assert datasheet_table.worst(FLOOR, numbers) == 114.9


@pytest.mark.parametrize("numbers", [[23.7, 35.8], [35.8, 23.7]])
def test_worst_in_a_window_is_the_nearest_limit(numbers):
    assert datasheet_table.worst(WINDOW, numbers) == 23.7


def test_margin_is_positive_when_met_and_negative_when_missed():
    assert datasheet_table.margin(CEILING, 0.2) == pytest.approx(0.3)
    assert datasheet_table.margin(FLOOR, 90) == pytest.approx(-10)
    assert datasheet_table.margin(WINDOW, 23.7) == pytest.approx(3.7)


def test_samples_gather_under_their_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndnl,tt sample 1,0.1,LSB,x\ndnl,tt sample 2,0.4,LSB,x\n"
                    "threshold_mean,\"ss_cold, mean of 30 samples\",23.7,mV,x\n")
    values = datasheet_table.read_values(path)
    assert values["dnl"]["tt"] == [0.1, 0.4]
    assert values["threshold_mean"]["ss_cold"] == [23.7]


def test_a_garbled_or_missing_values_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndnl,tt,not-a-number,LSB,x\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(path)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(tmp_path / "absent.csv")
