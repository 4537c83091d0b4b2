import numpy as np
import pytest

import s11_park

BAND = s11_park.BAND


def write_sweep(folder, name, f, zin):
    data = np.column_stack([f, np.real(zin), np.imag(zin)])
    np.savetxt(folder / f"s11_{name}.txt", data)


def flat(zin, points=11, start=BAND[0], stop=BAND[1]):
    return np.linspace(start, stop, points), np.full(points, zin, dtype=complex)


def test_band_points_keep_the_step():
    assert s11_park.band_points(2.36e9, 2.485e9, 0.5e6) == 251
    assert s11_park.band_points(0.0, 1.0, 0.3) == 5
    assert s11_park.band_points(0.0, 1.0, 1.0) == 2


def test_known_impedance_gives_its_s11(tmp_path):
    # 100 ohm from 50: |gamma| = 1/3, -9.54 dB
    write_sweep(tmp_path, "park_b3", *flat(100.0))
    s11, _, name = s11_park.worst_s11(tmp_path, ["park_b3"])
    assert s11 == pytest.approx(-9.542, abs=0.01)
    assert name == "park_b3"


def test_active_input_reads_above_zero(tmp_path):
    # -100 ohm reflects three times the incident wave, +9.54 dB
    write_sweep(tmp_path, "park_b3", *flat(-100.0))
    assert s11_park.worst_s11(tmp_path, ["park_b3"])[0] == pytest.approx(9.542, abs=0.01)


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_worst_is_picked_in_either_order(tmp_path, order):
    f, zin = flat(50.0, points=21)
    peak = zin.copy()
    peak[7] = 150.0
    write_sweep(tmp_path, "a", f, zin * 1.2)
    write_sweep(tmp_path, "b", f, peak)
    s11, at, name = s11_park.worst_s11(tmp_path, order)
    assert name == "b"
    assert at == pytest.approx(f[7])
    assert s11 == pytest.approx(20 * np.log10(0.5), abs=0.01)


def test_points_outside_the_band_are_not_judged(tmp_path):
    f = np.linspace(2.3e9, 2.5e9, 41)
    zin = np.full(f.size, 50.0 * 1.2, dtype=complex)
    zin[0] = zin[-1] = 1000.0
    write_sweep(tmp_path, "park_b0", f, zin)
    assert s11_park.worst_s11(tmp_path, ["park_b0"])[0] == pytest.approx(20 * np.log10(10 / 110), abs=0.01)


def test_sweep_outside_the_band_fails(tmp_path):
    write_sweep(tmp_path, "park_b0", *flat(50.0, start=2.5e9, stop=2.6e9))
    with pytest.raises(s11_park.ParkError):
        s11_park.worst_s11(tmp_path, ["park_b0"])


def test_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(s11_park.measure.MeasureError):
        s11_park.worst_s11(tmp_path, ["park_b0"])
    (tmp_path / "s11_park_b1.txt").write_text("2.4e9 50\n2.41e9 50\n")
    with pytest.raises(s11_park.measure.MeasureError):
        s11_park.worst_s11(tmp_path, ["park_b1"])
    with pytest.raises(s11_park.ParkError):
        s11_park.worst_s11(tmp_path, [])


def test_nan_impedance_fails(tmp_path):
    f, zin = flat(50.0)
    zin[4] = np.nan
    write_sweep(tmp_path, "park_b0", f, zin)
    with pytest.raises(s11_park.ParkError):
        s11_park.worst_s11(tmp_path, ["park_b0"])


def test_parks_in_band_and_their_states():
    parks = {0: (31, 2.30e9, 40e-6), 1: (12, 2.36e9, 3e-6), 2: (9, 2.42e9, 20e-6), 3: (4, 2.49e9, 8e-6)}
    assert s11_park.in_band(parks) == [1, 2]
    assert s11_park.states(parks, [2]) == [("park_b2", 2, 9, 1), ("quench_b2", 2, 0, 0)]


def test_fine_sweep_only_about_a_park_and_inside_the_band():
    parks = {1: (12, 2.361e9, 3e-6)}
    sweeps = s11_park.sweeps_of(parks, s11_park.states(parks, [1]))
    names = [sweep[0] for sweep in sweeps]
    assert names == ["park_b1", "park_b1_fine", "quench_b1"]
    fine = sweeps[1]
    assert fine[4] == BAND[0]
    assert fine[5] == pytest.approx(2.364e9)
    assert (fine[5] - fine[4]) / (fine[6] - 1) <= s11_park.FINE_STEP


def test_deck_drives_the_port_and_sets_each_state():
    deck = s11_park.s11_deck([("park_b5", 5, 17, 1, 2.36e9, 2.485e9, 251)], 1.2)
    assert deck.count("vrf emf 0 dc 0 ac 1") == 1
    assert "alter vldp dc = 1.2" in deck
    assert "alter vlb2 dc = 1.2" in deck and "alter vlb1 dc = 0" in deck
    assert "alter vldg4 dc = 1.2" in deck and "alter vldg3 dc = 0" in deck
    assert "ac lin 251 2.36e+09 2.485e+09" in deck
    assert "wrdata s11_park_b5.txt" in deck
