import math

import numpy as np
import pytest

import measure


def test_parse_values_reads_the_last_value():
    text = "amp = 1.5\nnoise\nAMP = 2.5e-3 from= 1e-6\nother=4\n"
    assert measure.parse_values(text, ["amp", "other"]) == {"amp": 2.5e-3, "other": 4.0}


def test_parse_values_fails_on_missing_and_failed_measures():
    with pytest.raises(measure.MeasureError, match="late"):
        measure.parse_values("kick = 1\n", ["kick", "late"])
    with pytest.raises(measure.MeasureError, match="late"):
        measure.parse_values(" meas tran late max zd from=1u to=2u failed!\nlate = 3\n", ["late"])
    with pytest.raises(measure.MeasureError):
        measure.parse_values("amp = nan\n", ["amp"])


def test_bits_from_levels():
    assert measure.bits_from_levels([0.02, 1.18, 0.0, 1.2], 1.2) == [0, 1, 0, 1]


def test_bits_from_levels_refuses_a_middle_level():
    with pytest.raises(measure.MeasureError, match="bit 1"):
        measure.bits_from_levels([0.0, 0.6, 1.2], 1.2)
    with pytest.raises(measure.MeasureError):
        measure.bits_from_levels([float("nan")], 1.2)


def test_decode_bits_reads_after_each_strobe():
    # DOUT follows the bit 2 ns after each strobe; read 10 ns later it gives the pattern
    t = np.linspace(0, 1e-6, 10001)
    pattern = [1, 0, 1, 1]
    strobes = [200e-9, 400e-9, 600e-9, 800e-9]
    dout = np.zeros_like(t)
    for strobe, bit in zip(strobes, pattern):
        dout[t >= strobe + 2e-9] = 1.2 * bit
    assert measure.decode_bits(t, dout, strobes, 10e-9, 1.2) == pattern
    # read before the strobe, a swapped edge gives the previous bits
    assert measure.decode_bits(t, dout, strobes, -10e-9, 1.2) == [0, 1, 0, 1]


def test_decode_bits_outside_the_record_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.decode_bits(t, np.zeros(11), [1e-6], 10e-9, 1.2)


def test_bit_errors():
    assert measure.bit_errors([1, 0, 1, 1, 0, 0, 1, 0], [1, 0, 1, 1, 0, 0, 1, 0]) == 0
    assert measure.bit_errors([1, 0, 1, 1, 0, 0, 1, 0], [0, 1, 1, 1, 0, 0, 1, 0]) == 2
    with pytest.raises(measure.MeasureError):
        measure.bit_errors([1, 0], [1])


def test_separation_sign_and_size():
    pattern = [0, 1, 0, 1, 1]
    values = [0.001, 0.050, 0.003, 0.070, 0.060]
    assert measure.separation(values, pattern) == pytest.approx(0.060 - 0.002)
    # swapping ones and zeros swaps the sign
    assert measure.separation(values, [1 - bit for bit in pattern]) == pytest.approx(-0.058)


def test_separation_needs_both_symbols_and_equal_lengths():
    with pytest.raises(measure.MeasureError):
        measure.separation([0.1, 0.2], [1, 1])
    with pytest.raises(measure.MeasureError):
        measure.separation([0.1, 0.2, 0.3], [1, 0])


def test_average_of_a_known_waveform():
    t = np.linspace(0, 1e-6, 1001)
    square = np.where(t < 0.5e-6, 2e-3, 0.0)
    assert measure.average(t, square, 0, 1e-6) == pytest.approx(1e-3, rel=2e-3)
    assert measure.average(t, square, 0, 0.25e-6) == pytest.approx(2e-3)
    with pytest.raises(measure.MeasureError):
        measure.average(t, square, 0.5e-6, 2e-6)


def test_dnl_of_a_known_dac():
    ideal = 550 + 30 * np.arange(32)
    assert measure.dnl_max(ideal) == pytest.approx(0, abs=1e-12)
    # one unit short in the 16 bit: the step from 15 to 16 vanishes, a DNL of -1
    short = ideal - 30 * (np.arange(32) >= 16)
    steps, lsb = measure.dnl(short)
    assert lsb == pytest.approx(900 / 31)
    assert np.argmax(np.abs(steps)) == 15
    assert steps[15] == pytest.approx(-1)
    assert steps[0] == pytest.approx(30 / (900 / 31) - 1)
    assert measure.dnl_max(short) == pytest.approx(1)


def test_dnl_worst_is_found_in_both_orders():
    currents = 30 * np.arange(32, dtype=float)
    currents[5:] += 6  # a step 0.2 LSB wide at 5
    currents[20:] -= 12  # and one 0.4 LSB narrow at 20
    forward = measure.dnl_max(currents)
    backward = measure.dnl_max(currents[::-1] * -1 + currents[-1])
    assert forward == pytest.approx(backward)
    assert 0.35 < forward < 0.45


def test_dnl_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.dnl([1.0, float("nan"), 3.0])
    with pytest.raises(measure.MeasureError):
        measure.dnl([3.0, 2.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.dnl([1.0])


def test_s11_of_known_loads():
    assert measure.s11_db([50])[0] < -100
    # 100 ohm and 25 ohm both reflect a third: -9.54 dB
    assert measure.s11_db([100, 25]) == pytest.approx([20 * math.log10(1 / 3)] * 2)
    # a reactive part makes it worse, whatever its sign
    assert measure.s11_db([50 + 20j])[0] == pytest.approx(measure.s11_db([50 - 20j])[0])
    assert measure.s11_db([50 + 20j])[0] > -20


def test_resonance_of_a_parallel_tank():
    f = np.linspace(2.0e9, 2.8e9, 161)
    w = 2 * np.pi * f
    z = 1 / (1 / 440 + 1j * w * 1.44e-12 + 1 / (1j * w * 3e-9))
    expected = 1 / (2 * np.pi * math.sqrt(3e-9 * 1.44e-12))
    assert measure.resonance(f, z) == pytest.approx(expected, rel=1e-4)


def test_resonance_at_the_edge_fails():
    f = np.linspace(2.0e9, 2.2e9, 21)
    with pytest.raises(measure.MeasureError, match="edge"):
        measure.resonance(f, f)


def test_steps_in_both_orders():
    frequencies = [2.50e9, 2.48e9, 2.45e9, 2.44e9]
    assert measure.steps_mhz(frequencies) == pytest.approx(30)
    assert measure.steps_mhz(frequencies[::-1]) == pytest.approx(30)
    with pytest.raises(measure.MeasureError):
        measure.steps_mhz([2.4e9])


def test_emf_of_minus_55_dbm():
    # 3.16 nW into 50 ohm is 0.562 mV peak at the load, twice that as EMF
    assert measure.dbm_to_emf(-55) == pytest.approx(1.125e-3, rel=1e-3)
    assert measure.dbm_to_emf(-49) == pytest.approx(10 ** (6 / 20) * measure.dbm_to_emf(-55))


def test_read_table(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1 2 3\n2 4 5\n")
    table = measure.read_table(path, ["re", "im"])
    assert list(table["x"]) == [1, 2] and list(table["im"]) == [3, 5]
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["re"])
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "missing.txt", ["re", "im"])
    (tmp_path / "bad.txt").write_text("1 2 x\n2 3 4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "bad.txt", ["re", "im"])


def test_amplitude_ignores_the_offset():
    assert measure.amplitude(0.1009, -0.0991) == pytest.approx(0.1)
    assert measure.amplitude(-0.0005, -0.0009) == pytest.approx(0.0002)
    with pytest.raises(measure.MeasureError):
        measure.amplitude(-0.1, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.amplitude(float("nan"), 0.0)


def strobed(delays, vdd=1.2, edge=0.2e-9):
    """SCLK rising every 200 ns from 200 ns, high for 100 ns; DOUT toggles the given delay after each strobe
    (None keeps it)."""
    t = np.arange(0, 1.3e-6, 0.05e-9)
    sclk = np.zeros_like(t)
    dout = np.zeros_like(t)
    level = 0.0
    for index, delay in enumerate(delays):
        strobe = (index + 1) * 200e-9
        sclk = np.where((t >= strobe) & (t < strobe + 100e-9), vdd, sclk)
        if delay is not None:
            level = vdd - level
            dout = np.where(t >= strobe + delay, level, dout)
    sclk = np.convolve(sclk, np.ones(4) / 4, mode="same")
    return t, sclk, dout


def test_dout_delays_of_known_edges():
    t, sclk, dout = strobed([3e-9, None, 11e-9, 5e-9, None])
    found = measure.dout_delays(t, sclk, dout, 1.2, start=100e-9)
    assert [strobe for strobe, _ in found] == pytest.approx([200e-9, 600e-9, 800e-9], abs=0.2e-9)
    assert [delay for _, delay in found] == pytest.approx([3e-9, 11e-9, 5e-9], abs=0.1e-9)
    # the worst is the same whichever order the bits come in
    t, sclk, dout = strobed([11e-9, 3e-9, None, 5e-9])
    assert max(delay for _, delay in measure.dout_delays(t, sclk, dout, 1.2)) == pytest.approx(11e-9, abs=0.1e-9)


def test_dout_delays_catch_a_swapped_edge():
    # timed from SCLK's falling edge, the first DOUT edge comes before any strobe
    t, sclk, dout = strobed([3e-9, 7e-9])
    with pytest.raises(measure.MeasureError, match="before the first"):
        measure.dout_delays(t, 1.2 - sclk, dout, 1.2, start=150e-9)
    # SCLK and DOUT given in the wrong order
    with pytest.raises(measure.MeasureError):
        measure.dout_delays(t, dout, sclk, 1.2)


def test_dout_held_gives_no_delay():
    t, sclk, dout = strobed([None, None, None])
    assert measure.dout_delays(t, sclk, dout, 1.2) == []
    assert measure.dout_delays(t, sclk, np.full_like(t, 1.2), 1.2) == []


def test_dout_delays_without_edges_fail():
    t, sclk, dout = strobed([None, None, None])
    with pytest.raises(measure.MeasureError, match="no rising"):
        measure.dout_delays(t, np.zeros_like(t), dout, 1.2)
    with pytest.raises(measure.MeasureError):
        measure.dout_delays(t[:1], sclk[:1], dout[:1], 1.2)
    # a glitch, two DOUT edges after one strobe
    t, sclk, dout = strobed([3e-9])
    dout = np.where((t > 250e-9) & (t < 260e-9), 0.0, dout)
    with pytest.raises(measure.MeasureError, match="3 times"):
        measure.dout_delays(t, sclk, dout, 1.2)
