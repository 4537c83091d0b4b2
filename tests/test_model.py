import math
import subprocess

import numpy as np
import pytest

import critical
import model
import verilated

CODES = 32


def tables(**changes):
    """Round figures of the front end at tt: critical between codes 11 and 12, the first loud code settling
    near 150 mV."""
    codes = np.arange(CODES)
    currents = 0.55e-3 + 30e-6 * codes
    amplitudes = np.array([2e-3, 50e-3, 100e-3, 200e-3, 300e-3])
    comp_i = np.array([0.8e-3, 0.9e-3, 1.0e-3])
    values = {
        "vdd": 1.2, "temp": 27.0, "bank": 7.0,
        "f0": 2.42e9 - 0.1e6 * codes,
        "g_net": 30e-6 - 20e-6 * (codes - 10),
        "c_tank": np.full(CODES, 1.4e-12),
        "i_dac": currents,
        "g_off": 2.3e-3, "c_off": 1.35e-12,
        "comp_i": comp_i, "comp_a": amplitudes,
        "comp_g": np.concatenate([-50e-6 + 1.33e-3 * amplitudes ** 2 for _ in comp_i]),
        "t_dac_on": 1.4e-9, "t_hold": 14.3e-9, "t_sclk": 0.13e-9,
        "ramp_t": np.array([0.0, 100e-9, 114.3e-9]), "ramp_i": np.array([0.0, 22e-6, 25e-6]),
        "lift_i": np.array([0.0, -3e-6, -4e-6]),
        "lna_f": np.array([2.30e9, 2.42e9, 2.55e9]), "lna_gm": np.array([5e-3, 7e-3, 5e-3]),
        "det_a": np.array([0.0, 0.05, 0.1, 0.2, 0.4]), "det_v": np.array([0.0, 0.024, 0.06, 0.14, 0.32]),
        "det_tau_rise": 20e-9, "det_tau_fall": 40e-9,
        "threshold": 0.030, "threshold_sigma": 0.0065,
        "noise_i": 8e-23,
    }
    values.update(changes)
    return values


def synthetic(path, **changes):
    lines = ["# round figures, not a corner"]
    for name, value in tables(**changes).items():
        numbers = np.atleast_1d(np.asarray(value, dtype=float))
        lines.append(f"{name} {numbers.size} " + " ".join(f"{number:.9e}" for number in numbers))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("model")
    verilated.build(path)
    return path


def flat(code, conductance, **changes):
    """One code at a given small-signal conductance and no compression."""
    g_net = tables()["g_net"].copy()
    g_net[code] = conductance
    return dict(g_net=g_net, comp_g=np.zeros(15), **changes)


def test_growth_after_a_known_time(folder):
    code, conductance, capacitance = 12, -5e-6, 1.4e-12
    projection = critical.kick_projection(tables()["f0"][code], capacitance, 2e-6, 1e-9, 100e-12)
    expected = projection * math.exp(conductance / (-2 * capacitance) * 1.05e-6)
    path = synthetic(folder / "growth.txt", **flat(code, conductance))
    peak, _ = verilated.trial(folder, code, path, settle=False)
    assert peak == pytest.approx(expected, rel=0.01)

    # twice the capacitance, or the sign of the conductance swapped, is far off
    doubled = synthetic(folder / "doubled.txt", **flat(code, conductance, c_tank=np.full(CODES, 2.8e-12)))
    assert abs(verilated.trial(folder, code, doubled, settle=False)[0] / expected - 1) > 0.1
    swapped = synthetic(folder / "swapped.txt", **flat(code, -conductance))
    assert abs(verilated.trial(folder, code, swapped, settle=False)[0] / expected - 1) > 0.1


def drive_amps(dbm, gm=6e-3):
    return gm * math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


@pytest.mark.parametrize("offset", [0.0, 2e6, -3e6])
def test_parked_tank_answers_an_offset_carrier_as_g_over_2c(folder, offset):
    # in CAL mode at 30 uS and 1.4 pF the envelope settles at i / |G + j 2C dw| within 2.4 us
    code, conductance, capacitance = 12, 30e-6, 1.4e-12
    path = synthetic(folder / "parked.txt", **flat(code, conductance, lna_gm=np.full(3, 6e-3)))
    carrier = tables()["f0"][code] + offset
    found = verilated.carrier(folder, path, code, -70.0, carrier, cal=True, periods=12)
    expected = drive_amps(-70.0) / abs(conductance + 2j * capacitance * 2 * math.pi * offset)
    assert found["tank"][-1] == pytest.approx(expected, rel=2e-3)
    assert found["frame"][-1] == pytest.approx(tables()["f0"][code], abs=1.0)


def chirp(**changes):
    """No loss in the window, and a sawtooth of 6 uA/ns on code 2, whose resonance falls 2 MHz a code (30 uA),
    so the frame falls 0.4 MHz/ns. The pair-off tank loses 0.1 S, so the quench leaves nothing behind."""
    codes = np.arange(CODES)
    values = dict(g_net=np.zeros(CODES), comp_g=np.zeros(15), g_off=0.1, f0=2.42e9 - 2e6 * codes,
                  lna_gm=np.full(3, 6e-3), ramp_t=np.array([0.0, 100e-9, 200e-9]),
                  ramp_i=np.array([0.0, 600e-6, 600e-6]), lift_i=np.zeros(3))
    values.update(changes)
    return values


def resonance(current):
    return 2.42e9 - 2e6 * (current - 0.55e-3) / 30e-6


def test_ramping_tail_moves_the_frame_as_the_tables_say(folder):
    code, capacitance, dbm = 2, 1.4e-12, -70.0
    i_dac = tables()["i_dac"][code]
    path = synthetic(folder / "chirp.txt", **chirp())
    # the carrier meets the frame 50 ns into the high half
    carrier = resonance(i_dac + 300e-6)
    found = verilated.carrier(folder, path, code, dbm, carrier)
    middles, tails, frames = (np.array(found[name]) for name in ("middle", "tail", "frame"))
    window = (middles > 2e-9) & (middles < 99e-9)
    assert window.sum() > 90
    assert tails[window] == pytest.approx(i_dac + 6e3 * middles[window], rel=1e-9)
    assert frames[window] == pytest.approx(resonance(tails[window]), abs=1.0)

    # with no loss the envelope is the drive's integral against the moving frame from the window's opening
    clocks = np.array(found["clock"])
    index = len(clocks) - 1
    assert clocks[index] == pytest.approx(100e-9)
    times = np.linspace(1.4e-9, clocks[index], 200001)
    phase = 2 * np.pi * (carrier - resonance(i_dac + 6e3 * times))
    angle = np.concatenate(([0.0], np.cumsum((phase[1:] + phase[:-1]) / 2 * np.diff(times))))
    turns = np.exp(1j * angle)
    integral = np.sum((turns[1:] + turns[:-1]) / 2 * np.diff(times))
    expected = drive_amps(dbm) / (2 * capacitance) * abs(integral)
    assert found["tank"][index] == pytest.approx(expected, rel=5e-3)
    # a frame held at the code's resonance would leave the carrier 20 MHz off and far less on the tank
    held = drive_amps(dbm) / (2 * capacitance) * 2 / (2 * np.pi * 20e6)
    assert held < 0.5 * expected


def test_tail_follows_the_window_and_its_tables(folder):
    # the DAC from t_dac_on with its own excess, the sawtooth from the rise, both until t_hold after the fall,
    # and the sawtooth's time base and size scaled by the bench
    code = 2
    i_dac = tables()["i_dac"][code]
    lift = np.array([0.0, -30e-6, -40e-6])
    path = synthetic(folder / "window.txt", **chirp(lift_i=lift))
    for scale_time, scale_size in ((1.0, 1.0), (2.0, 1.0), (1.0, 1.5)):
        found = verilated.carrier(folder, path, code, -70.0, 2.42e9, saw_time=scale_time, saw_size=scale_size)
        middles, tails = np.array(found["middle"]), np.array(found["tail"])
        sawtooth = scale_size * np.interp(middles / scale_time, [0.0, 100e-9, 200e-9], [0.0, 600e-6, 600e-6])
        dac = i_dac + np.interp(middles, [0.0, 100e-9, 200e-9], lift)
        before, inside, after = middles < 1.4e-9, (middles > 1.4e-9) & (middles < 114.3e-9), middles > 114.3e-9
        assert tails[before] == pytest.approx(sawtooth[before], abs=1e-12)
        assert tails[inside] == pytest.approx(dac[inside] + sawtooth[inside], rel=1e-9)
        assert np.all(tails[after] == 0)


def test_kick_projection(folder):
    code = 12
    path = synthetic(folder / "kick.txt", **flat(code, 0.0))
    peak, _ = verilated.trial(folder, code, path, settle=False)
    expected = critical.kick_projection(tables()["f0"][code], 1.4e-12, 2e-6, 1e-9, 100e-12)
    assert expected == pytest.approx(0.18e-3, rel=0.2)
    assert peak == pytest.approx(expected, rel=1e-3)


def test_settles_where_compression_cancels_growth(folder):
    # code 13 at -30 uS small-signal and 0.2 mS/V of compression settles 150 mV above comp_a[0]
    amplitudes = tables()["comp_a"]
    path = synthetic(folder / "settle.txt", comp_g=np.tile(0.2e-3 * amplitudes, 3))
    _, settled = verilated.trial(folder, 13, path)
    assert settled == pytest.approx(amplitudes[0] + 30e-6 / 0.2e-3, rel=1e-3)
    _, quiet = verilated.trial(folder, 11, path)
    assert quiet < 1e-6


def test_bounded_far_above_critical(folder):
    # code 31: -390 uS small-signal and 59.6 uS of compression at the table's end (0.3 V), past which the pair's
    # share of G, g_off less G, falls as 1/A
    amplitudes = tables()["comp_a"]
    path = synthetic(folder / "far.txt", comp_g=np.tile(0.2e-3 * amplitudes, 3))
    at_end = 30e-6 - 20e-6 * 21 + 0.2e-3 * (0.3 - amplitudes[0])
    _, settled = verilated.trial(folder, 31, path)
    assert settled == pytest.approx(0.3 * (2.3e-3 - at_end) / 2.3e-3, rel=1e-3)


def test_search_against_the_model(folder):
    # code 12 grows to 5.8 mV in 1 us and code 13 is loud; code 16, tried first, stays past critical at the
    # compression table's end, and the trial after it must still start from a quenched tank
    g_net = tables()["g_net"]
    g_net[14:] = -50e-6 - 200e-6 * (np.arange(14, CODES) - 13)
    assert verilated.search(folder, synthetic(folder / "search.txt", g_net=g_net)) == (12, False, False)
    loud = synthetic(folder / "all_loud.txt", g_net=np.full(CODES, -100e-6))
    assert verilated.search(folder, loud) == (0, True, False)
    quiet = synthetic(folder / "all_quiet.txt", g_net=np.full(CODES, 100e-6))
    assert verilated.search(folder, quiet) == (31, False, True)


def test_noise_variance(folder):
    code, conductance, capacitance, density = 11, 30e-6, 1.4e-12, 8e-23
    path = synthetic(folder / "noise.txt", **flat(code, conductance))
    found = verilated.run(folder, "trial", path, code=code, noise=1, settle=200e-6, seed=3)
    expected = density / (4 * conductance * capacitance)
    assert found["noise_var_v2"] == pytest.approx(expected, rel=0.15)


def test_ber_counts(folder):
    path = synthetic(folder / "quiet_noise.txt", noise_i=0.0)
    carrier = tables()["f0"][12]
    strong = verilated.ber(folder, path, 12, 200, -50.0, carrier, seed=5)
    assert strong["errors"] == 0 and strong["ones"] > 50 and strong["zeros"] > 50
    off = verilated.ber(folder, path, 12, 200, -250.0, carrier, seed=5)
    assert off["missed_ones"] == off["ones"] == strong["ones"] and off["false_ones"] == 0
    assert off["errors"] == off["ones"]


def test_pattern_separation(folder):
    path = synthetic(folder / "pattern.txt")
    separations, bits = verilated.pattern(folder, path, 12, [0, 1, 0, 1, 1, 0, 0, 1, 0], -55.0, tables()["f0"][12])
    assert bits == [0, 1, 0, 1, 1, 0, 0, 1, 0]
    assert verilated.agree(folder, path, 12, tables()["f0"][12], [0, 1, 0, 1, 1, 0, 0, 1, 0], -55.0) == pytest.approx(
        np.mean([separations[k] for k in (1, 3, 4, 7)]) - np.mean([separations[k] for k in (0, 2, 5, 6, 8)]))


@pytest.mark.parametrize("damage", ["missing", "unknown", "count", "value", "absent"])
def test_bad_parameter_file_fails(folder, damage):
    path = synthetic(folder / f"bad_{damage}.txt")
    text = path.read_text()
    if damage == "missing":
        path = folder / "no_such_file.txt"
    elif damage == "unknown":
        path.write_text(text + "g_extra 1 1.0e-3\n")
    elif damage == "count":
        path.write_text(text.replace("g_off 1 ", "g_off 2 "))
    elif damage == "value":
        path.write_text(text.replace("threshold 1 3.000000000e-02", "threshold 1 3.0e-0x2"))
    else:
        path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("noise_i")) + "\n")
    with pytest.raises(verilated.VerilatorError):
        verilated.trial(folder, 12, path, settle=False)


class Curve:
    """A counter whose BER follows a known curve of power and carrier offset, counted exactly."""

    def __init__(self, rate_at, carrier=2.42e9):
        self.rate_at, self.carrier, self.bits = rate_at, carrier, 0

    def rate(self, dbm, bits, carrier=None, seed=1):
        errors = round(self.rate_at(dbm, (carrier or self.carrier) - self.carrier) * bits)
        self.bits += bits
        self.last = (dbm, {"false_ones": errors, "zeros": bits // 2, "missed_ones": 0, "ones": bits // 2})
        return errors / bits, errors

    def counted(self, dbm):
        return self.rate(dbm, 100000)[1], 100000


def test_sensitivity_of_a_known_curve():
    # a decade of BER for every dB, 1e-3 at -67.3 dBm
    curve = Curve(lambda dbm, offset: min(0.5, 10 ** (-3 - (dbm + 67.3))))
    dbm, ends = model.sensitivity(curve)
    assert dbm == pytest.approx(-67.3, abs=0.05)
    assert ends["failing"][0] < dbm < ends["passing"][0] and ends["failing"][1] >= 100
    # the same curve 10 dB higher, reached from the other side of the starting point
    dbm, _ = model.sensitivity(Curve(lambda dbm, offset: min(0.5, 10 ** (-3 - (dbm + 57.3)))))
    assert dbm == pytest.approx(-57.3, abs=0.05)


def test_sensitivity_without_a_crossing():
    dbm, reason = model.sensitivity(Curve(lambda dbm, offset: 0.01))
    assert dbm is None and "no BER crossing" in reason


def test_band_edges_of_a_known_window():
    # BER under 1e-3 from 6 MHz below the carrier to 11 MHz above it
    curve = Curve(lambda dbm, offset: 0.0 if -6e6 < offset < 11e6 else 0.1)
    assert model.band_edge(curve, 1, 100e6) == pytest.approx(11e6, abs=0.6e6)
    assert model.band_edge(curve, -1, 100e6) == pytest.approx(6e6, abs=0.6e6)
    assert model.band_edge(curve, 1, 8e6) is None


def test_harness_failures(tmp_path, monkeypatch):
    # a source that does not compile
    broken = tmp_path / "broken.sv"
    broken.write_text("module model_tb; this is not verilog endmodule\n")
    monkeypatch.setattr(verilated, "SOURCES", [broken])
    with pytest.raises(verilated.VerilatorError, match="did not build"):
        verilated.build(tmp_path / "broken")

    # a run that prints a line nobody reads, or leaves out a figure
    params = synthetic(tmp_path / "params.txt")
    fake = tmp_path / "fake"
    monkeypatch.setattr(verilated, "build", lambda folder, step=verilated.STEP: fake)
    fake.write_text("#!/bin/sh\necho 'peak_v = 1e-3'\necho 'something else'\n")
    fake.chmod(0o755)
    with pytest.raises(verilated.VerilatorError, match="can't be read"):
        verilated.run(tmp_path, "trial", params, code=3)
    fake.write_text("#!/bin/sh\necho 'settled_v = 1e-3'\n")
    with pytest.raises(verilated.VerilatorError, match="no peak_v"):
        verilated.run(tmp_path, "trial", params, code=3)
    fake.write_text("#!/bin/sh\necho 'peak_v = 1e-3'\nexit 3\n")
    with pytest.raises(verilated.VerilatorError, match="exit code 3"):
        verilated.run(tmp_path, "trial", params, code=3)


RF_TABLES = ["lna_f", "lna_gm", "det_a", "det_v", "det_tau_rise", "det_tau_fall", "threshold", "threshold_sigma",
             "noise_i"]


def without_rf(path):
    text = path.read_text()
    path.write_text("\n".join(line for line in text.splitlines() if line.split()[:1] not in [[name] for name in RF_TABLES]) + "\n")
    return path


def test_cal_mode_runs_without_the_signal_chain(folder):
    full = synthetic(folder / "with_rf.txt")
    bare = without_rf(synthetic(folder / "without_rf.txt"))
    assert verilated.trial(folder, 12, bare, settle=False)[0] == pytest.approx(verilated.trial(folder, 12, full, settle=False)[0], rel=1e-9)
    assert verilated.search(folder, bare) == verilated.search(folder, full)


def test_a_carrier_without_the_signal_chain_fails(folder):
    bare = without_rf(synthetic(folder / "carrier_without_rf.txt"))
    with pytest.raises(verilated.VerilatorError):
        verilated.pattern(folder, bare, 12, [0, 1], -55.0, tables()["f0"][12])


def test_a_longer_period_keeps_the_high_time_and_its_window(folder):
    # 400 ns of QCLK: 300 ns low, then the same 100 ns high and the window until t_hold after the fall
    code = 2
    path = synthetic(folder / "long_period.txt", **chirp())
    found = verilated.carrier(folder, path, code, -70.0, 2.42e9, period=400e-9)
    clocks, middles, tails = (np.array(found[name]) for name in ("clock", "middle", "tail"))
    assert len(clocks) == 400
    assert clocks[-1] == pytest.approx(100e-9)
    rise = int(np.argmin(clocks))
    assert rise == 300 and clocks[rise - 1] == pytest.approx(400e-9)
    running = tails > 0
    assert running[rise:].all() and running[:14].all() and not running[15:rise].any()
    inside = (middles > 2e-9) & (middles < 99e-9)
    assert tails[inside] == pytest.approx(tables()["i_dac"][code] + 6e3 * middles[inside], rel=1e-9)


def test_a_one_after_a_zero_is_the_same_at_every_rate(folder):
    # the long quench leaves the tank and detector where the short one does, so the separations agree
    path = synthetic(folder / "rates.txt")
    carrier = tables()["f0"][12]
    fast, fast_bits = verilated.pattern(folder, path, 12, [0, 1, 0], -60.0, carrier)
    slow, slow_bits = verilated.pattern(folder, path, 12, [0, 1, 0], -60.0, carrier, period=1e-6)
    assert fast_bits == slow_bits == [0, 1, 0]
    assert slow[1] == pytest.approx(fast[1], rel=1e-3) and slow[1] > 2 * tables()["threshold"]


@pytest.mark.parametrize("period", ["333.5e-9", "150e-9", "abc"])
def test_the_harness_refuses_a_period_it_cannot_step(folder, period):
    path = synthetic(folder / "refused.txt")
    binary = verilated.build(folder)
    done = subprocess.run([str(binary), "+mode=pattern", f"+params={path}", "+code=12", "+bits=01", "+dbm=-60",
                           "+hz=2.42e9", f"+period={period}"], cwd=folder, capture_output=True, text=True)
    assert done.returncode != 0 and "period" in done.stdout + done.stderr
