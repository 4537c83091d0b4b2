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


def write_bank(folder, resonances):
    f = np.linspace(2.0e9, 2.8e9, 801)
    for code, f0 in enumerate(resonances):
        inductance = 3e-9
        capacitance = 1 / ((2 * np.pi * f0) ** 2 * inductance)
        w = 2 * np.pi * f
        z = 1 / (1 / 440 + 1j * w * capacitance + 1 / (1j * w * inductance))
        np.savetxt(folder / f"bank{code}.txt", np.column_stack([f, z.real, z.imag]))


def test_bank_of_known_tanks(tmp_path):
    # evenly 20 MHz apart except one 30 MHz step between codes 6 and 7
    resonances = [2.55e9 - 20e6 * code - 10e6 * (code >= 7) for code in range(16)]
    write_bank(tmp_path, resonances)
    code, values, _ = post("post_bank.py", tmp_path)
    assert code == 0
    assert values["f_high_ghz"] == pytest.approx(2.55, abs=2e-4)
    assert values["f_low_ghz"] == pytest.approx(resonances[-1] / 1e9, abs=2e-4)
    assert values["step_max_mhz"] == pytest.approx(30, abs=0.3)
    assert values["f_code7_ghz"] == pytest.approx(2.40, abs=2e-4)


def test_bank_with_a_missing_code_fails(tmp_path):
    write_bank(tmp_path, [2.5e9 - 20e6 * code for code in range(15)])
    code, _, error = post("post_bank.py", tmp_path)
    assert code != 0 and "bank15" in error


def write_dnl_log(folder, currents, skip=None, text=None):
    lines = [f"dac_code{code}_ua = {value:.6f}" for code, value in enumerate(currents) if code != skip]
    (folder / "run.log").write_text(text if text is not None else "\n".join(lines) + "\n")


def test_dnl_of_a_known_dac(tmp_path):
    currents = 240 + 40 * np.arange(32, dtype=float)
    currents[16:] -= 20  # the 16 unit bit half a unit short: DNL -0.5 at step 16
    write_dnl_log(tmp_path, currents)
    code, values, _ = post("post_dnl.py", tmp_path)
    lsb = (currents[-1] - currents[0]) / 31
    assert code == 0
    assert values["lsb_ua"] == pytest.approx(lsb, rel=1e-4)
    assert values["dnl_max_lsb"] == pytest.approx(abs(20 / lsb - 1), rel=1e-4)
    assert values["dnl_worst_step"] == 16
    assert values["i_code0_ua"] == pytest.approx(240)


def test_dnl_with_a_missing_or_garbled_code_fails(tmp_path):
    write_dnl_log(tmp_path, 240 + 40 * np.arange(32.0), skip=7)
    code, _, error = post("post_dnl.py", tmp_path)
    assert code != 0 and "dac_code7_ua" in error
    write_dnl_log(tmp_path, [], text="dac_code0_ua = x\n")
    assert post("post_dnl.py", tmp_path)[0] != 0
    (tmp_path / "run.log").unlink()
    assert post("post_dnl.py", tmp_path)[0] != 0
