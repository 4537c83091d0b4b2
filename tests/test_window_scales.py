import numpy as np
import pytest

import window_scales

TIMES = np.arange(0, 200.5e-9, 1e-9)
RISE = 102e-9


def s_curve(t):
    return 0.12 / (1 + np.exp(-(t - 45e-9) / 9e-9))


def test_fit_gives_back_a_known_stretch_and_size():
    stretch, size, left = window_scales.fit(TIMES, s_curve(TIMES), 0.85 * s_curve(TIMES / 1.15), 100e-9)
    assert stretch == pytest.approx(1.15, abs=2e-3)
    assert size == pytest.approx(0.85, abs=2e-3)
    assert left < 1e-4
    stretch, size, left = window_scales.fit(TIMES, s_curve(TIMES), 1.1 * s_curve(TIMES / 0.9), 100e-9)
    assert stretch == pytest.approx(0.9, abs=2e-3)
    assert size == pytest.approx(1.1, abs=2e-3)


def test_fit_of_a_flat_or_garbled_table_fails():
    flat = np.zeros_like(TIMES)
    with pytest.raises(window_scales.ScaleError):
        window_scales.fit(TIMES, s_curve(TIMES), flat, 100e-9)
    garbled = s_curve(TIMES)
    garbled[50] = np.nan
    with pytest.raises(window_scales.ScaleError):
        window_scales.fit(TIMES, s_curve(TIMES), garbled, 100e-9)
    with pytest.raises(window_scales.ScaleError):
        window_scales.fit(TIMES, s_curve(TIMES), s_curve(TIMES)[:-1], 100e-9)


def write_run(base, corner, vdd, temp, stretch=1.0, size=1.0, i_cal=400e-6, log=True, rows=None):
    folder = base / f"quench-{corner}-{vdd:g}-{temp:g}" / "spec" / "quench" / f"{corner}_temp_{temp:.1f}_vdd_{vdd:g}"
    folder.mkdir(parents=True)
    t = np.arange(0, 402e-9, 0.1e-9)
    qclk = np.where(((t - 2e-9) % 200e-9) < 100e-9, 0.0, vdd)
    since = t - RISE
    stage = np.where((since >= 0) & (since < 150e-9), size * i_cal * s_curve(since / stretch), 0.0)
    np.savetxt(folder / "quench.txt", np.column_stack([t, qclk, qclk, np.full_like(t, i_cal), stage])[:rows])
    if log:
        (folder / "params_quench.log").write_text(f"i_cal = {i_cal:.6e}\ni_cal_stage = 1.0e-06\n")
    return folder


def test_scales_of_the_window_cases(tmp_path):
    write_run(tmp_path, "ss_cold", 1.08, -40)
    write_run(tmp_path, "ss_wcs", 1.32, -40, stretch=0.95, size=0.9, i_cal=600e-6)
    write_run(tmp_path, "ss_hot", 1.08, 125)
    write_run(tmp_path, "ss_bcs", 1.08, 125, stretch=0.8, size=1.2, i_cal=300e-6)
    found = window_scales.scales(tmp_path)
    assert found["window_short"][:2] == pytest.approx((0.95, 0.9), abs=3e-3)
    assert found["window_long"][:2] == pytest.approx((0.8, 1.2), abs=3e-3)


def test_a_missing_or_garbled_run_fails(tmp_path):
    write_run(tmp_path, "ss_cold", 1.08, -40)
    with pytest.raises(window_scales.ScaleError, match="no quench run at ss_wcs"):
        window_scales.scales(tmp_path)
    folder = write_run(tmp_path, "ss_wcs", 1.32, -40, log=False)
    with pytest.raises(window_scales.ScaleError, match="params_quench.log"):
        window_scales.sawtooth(folder)
    (folder / "params_quench.log").write_text("i_cal = 5e-4\n")
    (folder / "quench.txt").write_text("0 1 2\n1e-9 1 2\n")
    with pytest.raises(window_scales.ScaleError, match="columns"):
        window_scales.sawtooth(folder)
    short = write_run(tmp_path, "ss_hot", 1.08, 125, rows=2500)
    with pytest.raises(window_scales.ScaleError, match="before the period"):
        window_scales.sawtooth(short)
    negative = write_run(tmp_path, "ss_bcs", 1.08, 125, i_cal=-1e-4)
    with pytest.raises(window_scales.ScaleError, match="CAL current"):
        window_scales.sawtooth(negative)
