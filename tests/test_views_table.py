import importlib.util
import sys
from pathlib import Path

import pytest

PLOTS = Path(__file__).resolve().parent.parent / "doc" / "plots"
sys.path.insert(0, str(PLOTS))
SPEC = importlib.util.spec_from_file_location("views_table", PLOTS / "views_table.py")
views_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(views_table)


def run(folder, s11, threshold_samples, separation):
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"s11,{corner},{value},dB,x" for corner, value in s11.items()]
    lines += [f"threshold,tt sample {number},{value},mV,x" for number, value in enumerate(threshold_samples, 1)]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    if separation is not None:
        log = folder / "spec" / "ook" / "tt" / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"sep_bit1_mv = 3\nsep_tran_mv = {separation}\n")


def cell(text, row, corner):
    lines = text.splitlines()
    start = lines.index(f"   * - {row}")
    return lines[start + 3 + views_table.sheet.CORNERS.index(corner)].removeprefix("     - ")


def test_each_cell_gives_the_schematic_then_the_extracted_worst(tmp_path):
    run(tmp_path / "sch", {"tt": -15.8, "ff_cold": -16.9}, [24.0, 11.5], 118.0)
    run(tmp_path / "ext", {"tt": -14.1, "ff_cold": -15.0}, [12.5, 30.0], 109.5)
    text = views_table.table(tmp_path / "sch", tmp_path / "ext", "run A", "run B")
    assert cell(text, "s11", "tt") == "-15.8 / -14.1"
    assert cell(text, "s11", "ff_cold") == "-16.9 / -15"
    assert cell(text, "s11", "ss_hot") == "-- / --"
    # the lowest sample against a floor, in either order
    assert cell(text, "threshold", "tt") == "11.5 / 12.5"
    assert cell(text, "ook separation", "tt") == "118 / 109.5"
    assert "run A (schematic) and the run B (extracted)" in text.splitlines()[0]


def test_a_missing_values_file_or_separation_fails(tmp_path):
    run(tmp_path / "sch", {"tt": -15.8}, [24.0], 118.0)
    with pytest.raises(views_table.sheet.TableError):
        views_table.table(tmp_path / "sch", tmp_path / "none", "run A", "run B")
    run(tmp_path / "ext", {"tt": -14.1}, [24.0], None)
    log = tmp_path / "ext" / "spec" / "ook" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("sep_bit1_mv = 3\n")
    with pytest.raises(views_table.sheet.TableError):
        views_table.table(tmp_path / "sch", tmp_path / "ext", "run A", "run B")


def test_the_markdown_table_keeps_every_cell(tmp_path):
    run(tmp_path / "sch", {"tt": -15.8}, [24.0, 11.5], 118.0)
    run(tmp_path / "ext", {"tt": -14.1}, [12.5, 30.0], 109.5)
    lines = views_table.markdown(views_table.table(tmp_path / "sch", tmp_path / "ext", "run A", "run B")).splitlines()
    assert lines[0] == "| row | limit | unit | tt | ss_cold | ss_hot | ff_cold |"
    assert "| s11 | at most -8 | dB | -15.8 / -14.1 | -- / -- | -- / -- | -- / -- |" in lines
    assert lines[-1] == "| ook separation |  | mV | 118 / 109.5 |  |  |  |"


def test_a_failed_ook_run_leaves_its_corner_unmeasured(tmp_path):
    run(tmp_path / "sch", {"tt": -15.8}, [24.0], 118.0)
    run(tmp_path / "ext", {"tt": -14.1}, [24.0], None)
    log = tmp_path / "ext" / "spec" / "ook" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("cpu_bank_s = 27.6\nook bench failed: parameters: the DAC currents do not rise\n")
    assert cell(views_table.table(tmp_path / "sch", tmp_path / "ext", "run A", "run B"), "ook separation", "tt") == "118 / --"
