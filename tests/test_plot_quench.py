import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("plot_quench", Path(__file__).resolve().parent.parent / "doc" / "plots" / "plot_quench.py")
plot_quench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_quench)

TIMES = [0.0, 20e-9, 60e-9, 100e-9, 110e-9, 200e-9]
STAGE = [0.0, 1e-6, 40e-6, 90e-6, 90e-6, 0.0]
LIFT = [0.0, 2e-6, -3e-6, 4e-6, 4e-6, 0.0]


def line(name, values):
    return f"{name} {len(values)} " + " ".join(f"{value:.9e}" for value in values)


def made_up_run(root, drop=None):
    """A signoff run folder whose model bench found code 11 at every corner, each DAC unit 50 uA."""
    entries = {"vdd": [1.2], "temp": [27.0], "bank": [7.0], "i_dac": [(10 + code) * 50e-6 for code in range(32)],
               "t_dac_on": [5e-9], "t_hold": [15e-9], "t_sclk": [0.2e-9], "ramp_t": TIMES, "ramp_i": STAGE,
               "lift_i": LIFT}
    for corner in plot_quench.CORNERS:
        folder = root / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_params.txt").write_text("\n".join(line(name, values) for name, values in entries.items()
                                                           if name != drop) + "\n")
        (folder / "command.log").write_text("bank_code = 7\nfound_code = 11\ncode0_loud = 0\ntop_quiet = 0\n")
    return root


def test_the_dac_runs_at_its_code_through_the_window(tmp_path):
    curve = plot_quench.curves(made_up_run(tmp_path) / "spec")["ss_hot"]
    assert curve["code"] == 11 and curve["bank"] == 7
    assert curve["dac_i"] == pytest.approx([0.0, 1.052e-3, 1.047e-3, 1.054e-3, 1.054e-3, 0.0])
    assert curve["stage_i"] == pytest.approx(STAGE)
    assert curve["strobe"] == pytest.approx(100.2e-9)


def test_the_plot_is_drawn(tmp_path):
    target = tmp_path / "quench.png"
    assert plot_quench.main([str(made_up_run(tmp_path / "run")), "--run", "made-up set", "--out", str(target)]) == 0
    assert target.stat().st_size > 1000


@pytest.mark.parametrize("drop", ["lift_i", "ramp_t"])
def test_a_missing_table_fails(tmp_path, drop, capsys):
    assert plot_quench.main([str(made_up_run(tmp_path, drop)), "--run", "x", "--out", str(tmp_path / "q.png")]) == 1
    assert "plot_quench:" in capsys.readouterr().err
    assert not (tmp_path / "q.png").exists()


def test_a_missing_corner_or_log_fails(tmp_path):
    root = made_up_run(tmp_path)
    (root / "spec" / "model" / "tt" / "command.log").unlink()
    with pytest.raises(plot_quench.measure.MeasureError):
        plot_quench.curves(root / "spec")
    assert plot_quench.main([str(tmp_path / "absent"), "--run", "x", "--out", str(tmp_path / "q.png")]) == 1
