import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def post(script, folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script), str(folder)], capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return done.returncode, values, done.stderr


def write_zin(folder, f, zin):
    np.savetxt(folder / "s11_zin.txt", np.column_stack([f, zin.real, zin.imag]))


def test_s11_of_a_known_port(tmp_path):
    # 25 ohm at the band edges and 50 ohm at 2.42 GHz: the worst is -9.54 dB
    f = np.linspace(2.36e9, 2.485e9, 26)
    zin = 50 - 25 * np.abs(f - 2.42e9) / 0.065e9 + 0j
    write_zin(tmp_path, f, zin)
    code, values, _ = post("post_s11.py", tmp_path)
    assert code == 0
    assert values["s11_max_db"] == pytest.approx(20 * np.log10(25 / 75), abs=0.05)
    assert values["s11_center_db"] < -30
    assert values["zin_re_ohm"] == pytest.approx(50, abs=0.5)


def test_s11_needs_the_whole_band(tmp_path):
    f = np.linspace(2.40e9, 2.485e9, 26)
    write_zin(tmp_path, f, np.full(26, 50 + 0j))
    code, _, error = post("post_s11.py", tmp_path)
    assert code != 0 and "2.36" in error


def test_s11_without_data_fails(tmp_path):
    code, _, _ = post("post_s11.py", tmp_path)
    assert code != 0
