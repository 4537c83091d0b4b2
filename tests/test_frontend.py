from pathlib import Path

import numpy as np
import pytest

import frontend
import measure


def test_envelope_follows_the_bits_from_strobe_to_strobe():
    points = frontend.envelope([0, 1, 1, 0], start=100e-9)
    expected = [(0.0, 0), (200e-9, 0), (201e-9, 1), (600e-9, 1), (601e-9, 0), (905e-9, 0)]
    assert [level for _, level in points] == [level for _, level in expected]
    assert [time for time, _ in points] == pytest.approx([time for time, _ in expected], abs=1e-15)


def test_envelope_moves_with_qclk():
    points = frontend.envelope([0, 1, 0], start=5e-9)
    assert [time for time, _ in points] == pytest.approx([0.0, 105e-9, 106e-9, 305e-9, 306e-9, 610e-9], abs=1e-15)
    assert [level for _, level in points] == [0, 0, 1, 1, 0, 0]


def test_envelope_of_a_leading_one_is_on_from_zero():
    points = frontend.envelope([1, 0], start=5e-9)
    assert points[0] == (0.0, 1)
    assert [level for _, level in points] == [1, 1, 0, 0]


def test_envelope_of_the_test_pattern_is_on_only_in_the_ones():
    points = frontend.envelope(frontend.PATTERN)
    times, levels = zip(*points)
    assert list(times) == sorted(times)
    for index, bit in enumerate(frontend.PATTERN):
        middle = frontend.strobes(index + 1)[-1] - frontend.PERIOD / 2
        assert np.interp(middle, times, levels) == bit


def test_strobes_fall_half_a_period_after_each_qclk_rise():
    assert frontend.strobes(3, 5e-9) == pytest.approx([105e-9, 305e-9, 505e-9])
    assert frontend.pattern_stop(9, 100e-9) == pytest.approx(1.905e-6)


def test_prewarp_matches_the_trapezoidal_tank():
    # a lossless LC tank integrated by the trapezoidal rule turns by a fixed angle each step
    frequency, step = 2.42e9, 7.5e-12
    omega = 2 * np.pi * frequency
    system = np.array([[0, 1], [-omega ** 2, 0]])
    identity = np.eye(2)
    update = np.linalg.solve(identity - step / 2 * system, identity + step / 2 * system)
    angle = np.angle(np.linalg.eigvals(update)).max()
    assert angle / (2 * np.pi * step) == pytest.approx(frontend.prewarp(frequency, step), rel=1e-9)


def test_prewarp_moves_the_carrier_down_by_the_known_amount():
    assert frontend.prewarp(2.42e9, 5e-12) - 2.42e9 == pytest.approx(-1.164e6, rel=0.01)
    assert frontend.prewarp(2.42e9, 1e-15) == pytest.approx(2.42e9, rel=1e-9)


def test_ook_deck_drives_the_prewarped_carrier_at_its_step():
    deck = frontend.ook_deck(7, 11, 1.2, 2.42e9, step=7.5e-12)
    assert "tran 1n 1.81e-06 0 7.5e-12" in deck
    assert f"{frontend.prewarp(2.42e9, 7.5e-12):.9g} * time" in deck
    assert "pulse(0 {vdd} 5e-09 " in deck
    assert "meas tran sep0 find vsep at=1.05e-07" in deck
    assert "meas tran dout8 find v(dout) at=1.805e-06" in deck
    assert "integ vdd#branch from=1.05e-07 to=1.705e-06" in deck


def test_offset_deck_ends_just_past_the_last_strobe():
    deck = frontend.offset_deck(7, 11, 1.2, 2.435e9)
    assert "tran 1n 3.06e-07 0 1.25e-11" in deck
    assert "meas tran sep0 find vsep at=1.05e-07" in deck
    assert "meas tran sep1 find vsep at=3.05e-07" in deck
    assert "pwl(0 0 1.05e-07 0 1.06e-07 1 3.06e-07 1)" in deck
    assert "find v(dout)" not in deck


def test_pins_set_the_codes_bit_by_bit():
    text = frontend.pins(bank=8, code=10, cal=1, vdd=1.2)
    levels = {line.split()[0]: float(line.split()[-1]) for line in text.splitlines() if line.startswith("v")}
    assert levels == {"vcal": 1.2, "vtune": 0, "vb0": 0, "vb1": 0, "vb2": 0, "vb3": 1.2,
                      "vd0": 0, "vd1": 1.2, "vd2": 0, "vd3": 1.2, "vd4": 0}
    assert "rd4 d4s d4 1k" in text


def test_tune_pin_is_low_unless_asked():
    assert "vtune tunes 0 dc 0\nrtune tunes tune 1k" in frontend.pins(bank=0, code=0, cal=1, vdd=1.2)
    assert "vtune tunes 0 dc 1.2\n" in frontend.pins(bank=0, code=28, cal=1, vdd=1.2, tune=1)
    assert "vltune tunes 0 dc 1.08\n" in frontend.loaded_core(0, 28, 1.08, tune=1)
    assert "vltune tunes 0 dc 0\n" in frontend.loaded_core(0, 28, 1.08)


def test_board_wires_every_srx_top_port():
    top = (Path(frontend.__file__).parent.parent / "cells" / "srx_top.sp").read_text()
    ports = next(line for line in top.splitlines() if line.startswith(".subckt srx_top")).split()[2:]
    instance = next(line for line in frontend.board("vrf emf 0 dc 0").splitlines() if line.startswith("xtop "))
    assert len(instance.split()) == len(ports) + 2
    assert instance.split()[15:17] == ["tune", "fdiv"]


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


class DetectorBench:
    def __init__(self, folder, lines):
        self.folder, self.vdd, self.lines = folder, 1.2, lines

    def run(self, name, body):
        return "\n".join(self.lines)


def test_detector_reads_every_strobe_in_order(tmp_path):
    bench = DetectorBench(tmp_path, ["sep1 = 2.5e-2", "sep0 = 1e-4"])
    assert frontend.detector(bench, "offset_plus", 7, 11, 2.435e9) == [1e-4, 2.5e-2]


def test_detector_fails_on_a_missing_strobe(tmp_path):
    with pytest.raises(measure.MeasureError):
        frontend.detector(DetectorBench(tmp_path, ["sep0 = 1e-4"]), "offset_plus", 7, 11, 2.435e9)


def test_detector_fails_on_a_failed_measure(tmp_path):
    lines = ["sep0 = 1e-4", "meas tran sep1 find vsep at=3.05e-07 failed!"]
    with pytest.raises(measure.MeasureError):
        frontend.detector(DetectorBench(tmp_path, lines), "offset_plus", 7, 11, 2.435e9)


class PatternBench(DetectorBench):
    """An OOK run of two bits whose DOUT rises 4 ns after the second strobe."""

    def run(self, name, body):
        time = np.arange(0, 410e-9, 0.5e-9)
        sclk = np.where(((time - 105e-9) % 200e-9) < 100e-9, 1.2, 0.0) * (time >= 105e-9)
        dout = np.where(time >= 309e-9, 1.2, 0.0)
        np.savetxt(self.folder / "ook_edges.txt", np.column_stack([time, sclk, dout]))
        return "dout0 = 0\ndout1 = 1.2\nsep0 = 1e-4\nsep1 = 3e-2\ncharge = -3.2e-10"


def test_ook_names_each_delay_by_its_bit(tmp_path):
    bits, separations, power, delays = frontend.ook(PatternBench(tmp_path, []), 7, 11, 2.42e9, pattern=[0, 1])
    assert bits == [0, 1]
    assert separations == [1e-4, 3e-2]
    assert power == pytest.approx(3.2e-10 / 200e-9 * 1.2)
    assert len(delays) == 1
    assert delays[0][0] == 1
    assert delays[0][1] == pytest.approx(4e-9, abs=0.3e-9)
