import os
import subprocess
import sys
from pathlib import Path

import pytest

import ngspice

ROOT = Path(__file__).resolve().parent.parent


def fake_kit(root):
    models = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    return models


@pytest.mark.parametrize("unset", [None, ""])
def test_an_unset_kit_root_takes_the_ci_default(tmp_path, monkeypatch, unset):
    models = fake_kit(tmp_path)
    monkeypatch.setattr(ngspice, "KIT_DEFAULT", str(tmp_path))
    if unset is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", unset)
    assert ngspice.kit("models") == models
    assert os.environ["PDK_ROOT"] == str(tmp_path)


def test_a_missing_kit_ends_a_bench_in_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(ngspice, "KIT_DEFAULT", str(tmp_path / "absent"))
    with pytest.raises(SystemExit) as stop:
        ngspice.run_bench(lambda: ngspice.Bench("tt", tmp_path / "run"), "ook")
    assert stop.value.code == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    assert "no IHP SG13G2 kit under" in lines[0] and "absent" in lines[0]


def test_the_demo_names_the_missing_kit_without_a_traceback(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "absent"), SIGNOFF_DIR=str(tmp_path / "run"))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        environment.pop(name, None)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "ook.py"), "tt"], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "Traceback" not in done.stderr
    assert done.stderr.strip().splitlines() == [done.stderr.strip()]
    assert "no IHP SG13G2 kit under" in done.stderr
