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
    """Kicked runs that settle at a known amplitude, one measure left out when garbled."""

    def __init__(self, folder, late, garble=False):
        self.folder, self.vdd, self.late, self.garble = folder, 1.2, late, garble

    def run(self, name, body):
        lines = [f"kick_max = {0.18e-3:g}", f"kick_min = {-0.16e-3:g}", f"late_min = {-self.late * 0.9:g}"]
        if not self.garble:
            lines.append(f"late_max = {self.late * 1.1:g}")
        return "\n".join(lines)


def test_kicked_gives_half_the_peak_to_peak_in_mv(tmp_path):
    late, early = frontend.kicked(FakeBench(tmp_path, 0.4), 8, 12)
    assert late == pytest.approx(400.0)
    assert early == pytest.approx(0.17)


def test_kicked_fails_on_a_garbled_run(tmp_path):
    with pytest.raises(measure.MeasureError):
        frontend.kicked(FakeBench(tmp_path, 0.4, garble=True), 8, 12)


def test_kick_deck_ends_with_the_verdict_window():
    deck = frontend.kick_deck(8, 12, 1.2)
    assert "tran 20p 1.08e-06 0 20p" in deck
    assert "late_max max zd from=1.03e-06 to=1.08e-06" in deck
    assert "pulse(0 2e-06 3e-08 1e-10 1e-10 9e-10 1)" in deck
