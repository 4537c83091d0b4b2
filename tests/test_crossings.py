import importlib.util
from pathlib import Path

import pytest

import measure

SPEC = importlib.util.spec_from_file_location("crossings", Path(__file__).resolve().parent.parent / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)


def run_folder(base, bench, corner, text, log="post.log"):
    folder = base / "spec" / bench / f"{corner}_temp_125.0_vdd_1.08"
    folder.mkdir(parents=True)
    (folder / log).write_text(text)
    return base


def test_figures_of_one_run(tmp_path):
    out = run_folder(tmp_path, "bank", "ss_bcs", "f_low_ghz = 2.385\nf_high_ghz = 2.642\nstep_max_mhz = 20.66\n")
    assert crossings.collect("bank", out) == {"f_low_ghz": 2.385, "f_high_ghz": 2.642, "step_max_mhz": 20.66}


def test_a_missing_figure_or_run_fails(tmp_path):
    out = run_folder(tmp_path, "bank", "ss_bcs", "f_low_ghz = 2.385\nstep_max_mhz = 20.66\n")
    with pytest.raises(measure.MeasureError):
        crossings.collect("bank", out)
    (tmp_path / "spec" / "s11").mkdir(parents=True)
    with pytest.raises(measure.MeasureError, match="0 run folders"):
        crossings.collect("s11", tmp_path)


def test_misses_are_marked_on_the_right_side():
    values = {"f_low_ghz": 2.385, "f_high_ghz": 2.480, "step_max_mhz": 20.0}
    line = crossings.table("bank", {("ss_bcs", 1.08, 125.0): values}).splitlines()[5]
    assert line == "   ss_bcs, 1.08, 125, 2.385 (misses), 2.48 (misses), 20"
    values = {"f_low_ghz": 2.30, "f_high_ghz": 2.50, "step_max_mhz": 28.5}
    line = crossings.table("bank", {("tt", 1.2, 27.0): values}).splitlines()[5]
    assert line == "   tt, 1.2, 27, 2.3, 2.5, 28.5 (misses)"
