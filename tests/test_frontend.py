import numpy as np
import pytest

import frontend
import measure


def test_envelope_follows_the_bits_from_strobe_to_strobe():
    points = frontend.envelope([0, 1, 1, 0])
    expected = [(0.0, 0.0), (200e-9, 0), (201e-9, 1), (600e-9, 1), (601e-9, 0), (frontend.OOK_STOP, 0)]
    assert [level for _, level in points] == [level for _, level in expected]
    assert [time for time, _ in points] == pytest.approx([time for time, _ in expected], abs=1e-15)


def test_envelope_of_the_test_pattern_is_on_only_in_the_ones():
    points = frontend.envelope(frontend.PATTERN)
    times, levels = zip(*points)
    assert list(times) == sorted(times)
    for index, bit in enumerate(frontend.PATTERN):
        middle = (index + 0.5) * frontend.PERIOD
        assert np.interp(middle, times, levels) == bit


def test_pins_set_the_codes_bit_by_bit():
    text = frontend.pins(bank=8, code=10, cal=1, vdd=1.2)
    levels = {line.split()[0]: float(line.split()[-1]) for line in text.splitlines() if line.startswith("v")}
    assert levels == {"vcal": 1.2, "vb0": 0, "vb1": 0, "vb2": 0, "vb3": 1.2,
                      "vd0": 0, "vd1": 1.2, "vd2": 0, "vd3": 1.2, "vd4": 0}
    assert "rd4 d4s d4 1k" in text


def test_tank_of_a_known_impedance(tmp_path):
    f = np.linspace(1.9e9, 2.9e9, 201)
    w = 2 * np.pi * f
    z = 1 / (-1 / 5000 + 1j * w * 1.4e-12 + 1 / (1j * w * 3e-9))
    np.savetxt(tmp_path / "ac_8_12.txt", np.column_stack([f, z.real, z.imag]))
    resonance, conductance, capacitance = frontend.tank(tmp_path, 8, 12)
    assert resonance == pytest.approx(1 / (2 * np.pi * np.sqrt(3e-9 * 1.4e-12)), rel=2e-3)
    assert conductance == pytest.approx(-2e-4, rel=0.02)
    assert capacitance == pytest.approx(1.4e-12, rel=0.02)


class FakeBench:
    """Tank of known conductance at each code, and kicked runs that are loud from one code up."""

    def __init__(self, folder, loud_from, garble=False):
        self.folder, self.vdd, self.loud_from, self.garble, self.kicks = folder, 1.2, loud_from, garble, []

    def run(self, name, body):
        if name.startswith("ac_codes_"):
            bank = int(name.rsplit("_", 1)[1])
            f = np.linspace(1.9e9, 2.9e9, 201)
            w = 2 * np.pi * f
            for code in range(32):
                z = 1 / (100e-6 - 25e-6 * code + 1j * w * 1.4e-12 + 1 / (1j * w * 3e-9))
                np.savetxt(self.folder / f"ac_{bank}_{code}.txt", np.column_stack([f, z.real, z.imag]))
            return ""
        code = int(name.rsplit("_", 1)[1])
        self.kicks.append(code)
        late = 0.4 if code >= self.loud_from else 0.01
        lines = [f"kick_max = {0.18e-3:g}", f"kick_min = {-0.18e-3:g}", f"late_min = {-late:g}"]
        if not self.garble:
            lines.append(f"late_max = {late:g}")
        return "\n".join(lines)


def test_find_code_kicks_where_the_ac_puts_the_boundary(tmp_path):
    # code 4 sits at zero net conductance, and code 5 at -25 uS grows past 100 mV in 1 us
    bench = FakeBench(tmp_path, loud_from=5)
    found, estimate, tanks, early = frontend.find_code(bench, 8)
    assert (bench.kicks, found.code, estimate) == ([4, 5], 4, 3)
    assert (found.amp_found_mv, found.amp_next_mv) == pytest.approx((10.0, 400.0))
    assert found.predicted[4] < 100 < found.predicted[5]
    assert early[4] == pytest.approx(0.18)
    assert tanks[5][1] == pytest.approx(-25e-6, rel=0.02)


def test_find_code_walks_when_the_prediction_is_off(tmp_path):
    bench = FakeBench(tmp_path, loud_from=7)
    found, *_ = frontend.find_code(bench, 8)
    assert (bench.kicks, found.code) == ([4, 5, 6, 7], 6)
    bench = FakeBench(tmp_path, loud_from=3)
    found, *_ = frontend.find_code(bench, 8)
    assert (bench.kicks, found.code) == ([4, 3, 2], 2)


def test_find_code_fails_on_a_garbled_kick(tmp_path):
    with pytest.raises(measure.MeasureError):
        frontend.find_code(FakeBench(tmp_path, loud_from=5, garble=True), 8)


def test_kick_deck_ends_with_the_verdict_window():
    deck = frontend.kick_deck(8, 12, 1.2)
    assert "tran 20p 1.08e-06 0 20p" in deck
    assert "late_max max zd from=1.03e-06 to=1.08e-06" in deck
    assert "pulse(0 2e-06 3e-08 1e-10 1e-10 9e-10 1)" in deck
