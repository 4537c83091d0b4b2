import numpy as np
import pytest

import frontend
import measure
import model
import power
import verilated
from test_model import Curve, synthetic


def test_strobes_and_reads_follow_the_period():
    assert frontend.strobes(3, 5e-9, period=1e-6) == pytest.approx([105e-9, 1105e-9, 2105e-9])
    assert frontend.strobes(2, 5e-9, period=1e-6 / 3) == pytest.approx([105e-9, 438.333e-9], abs=1e-12)
    assert frontend.read_delay(1e-6) == pytest.approx(900e-9)
    assert frontend.pattern_stop(3, 5e-9, period=1e-6) == pytest.approx(2105e-9 + 900e-9 + 5e-9)


def test_envelope_at_one_megahertz():
    points = frontend.envelope([0, 1, 0], start=5e-9, period=1e-6)
    assert [time for time, _ in points] == pytest.approx([0.0, 105e-9, 106e-9, 1105e-9, 1106e-9, 3010e-9], abs=1e-15)
    assert [level for _, level in points] == [0, 0, 1, 1, 0, 0]


def test_board_keeps_the_high_time_and_stretches_the_low_time():
    assert "pulse(0 {vdd} 5e-09 100p 100p 9.99e-08 1e-06)" in frontend.board("vrf emf 0 dc 0", 5e-9, period=1e-6)
    assert "pulse(0 {vdd} 0 100p 100p 9.99e-08 2e-07)" in frontend.board("vrf emf 0 dc 0", 0)
    for high in (1e-6, 0.0):
        with pytest.raises(ValueError):
            frontend.board("vrf emf 0 dc 0", 0, period=1e-6, high=high)


def test_ook_deck_reads_at_the_next_rise_and_averages_the_probes():
    deck = frontend.ook_deck(7, 11, 1.2, 2.42e9, pattern=[0, 1, 0], period=1e-6, probes=["vplna", "vpcore"])
    assert "meas tran dout1 find v(dout) at=2.005e-06" in deck
    assert "meas tran sep1 find vsep at=1.105e-06" in deck
    assert "tran 1n 3.01e-06 0 1.25e-11" in deck
    assert "meas tran total avg vdd#branch from=1.05e-07 to=2.105e-06" in deck
    assert "meas tran vplna avg v.xtop.vplna#branch from=1.05e-07 to=2.105e-06" in deck
    assert "v.xtop.vpcore#branch" in deck.split("tran 1n")[0]
    # the 5 Mb/s deck has no averages and no probes
    assert "avg" not in frontend.ook_deck(7, 11, 1.2, 2.42e9)


class PatternBench:
    def __init__(self, folder, lines):
        self.folder, self.vdd = folder, 1.2
        self.text = "\n".join(lines)


def test_ook_figures_take_the_period(tmp_path):
    # a one at 1 Mb/s drawn 0.48 mW from 1.2 V over the two periods between the strobes
    strobes = frontend.strobes(3, period=1e-6)
    lines = [f"dout{index} = {level}" for index, level in enumerate((0.0, 1.2, 0.0))]
    lines += [f"sep{index} = {value}" for index, value in enumerate((0.0, 0.1, 0.0))]
    lines += ["charge = -8e-10"]
    t = np.array([0.0, strobes[0], strobes[0] + 1e-12, strobes[1], strobes[1] + 1e-12, strobes[1] + 4e-9,
                  strobes[1] + 4e-9 + 1e-12, strobes[2], strobes[2] + 1e-12, strobes[2] + 6e-9, strobes[2] + 6e-9 + 1e-12])
    sclk = np.array([0, 0, 1.2, 0, 1.2, 1.2, 1.2, 0, 1.2, 1.2, 1.2])
    dout = np.array([0, 0, 0, 0, 0, 0, 1.2, 1.2, 1.2, 1.2, 0])
    np.savetxt(tmp_path / "ook_edges.txt", np.column_stack([t, sclk, dout]))
    bench = PatternBench(tmp_path, lines)
    bits, separations, average, delays = frontend.ook_figures(bench, bench.text, [0, 1, 0], period=1e-6)
    assert bits == [0, 1, 0]
    assert average == pytest.approx(0.48e-3)
    assert [bit for bit, _ in delays] == [1, 2]
    assert [delay for _, delay in delays] == pytest.approx([4e-9, 6e-9], abs=1e-12)
    with pytest.raises(Exception):
        frontend.ook_figures(bench, "\n".join(lines[:-1]), [0, 1, 0], period=1e-6)



def test_a_pattern_with_dout_held_low_counts_its_ones_as_errors(tmp_path):
    # a rejected carrier: every one of the pattern is missed, and only the delay goes unmeasured
    pattern = [0, 1, 1, 0, 1]
    strobes = np.array(frontend.strobes(len(pattern)))
    lines = [f"dout{index} = 0.0" for index in range(len(pattern))]
    lines += [f"sep{index} = 0.001" for index in range(len(pattern))] + ["charge = -1.2e-9"]
    t = np.sort(np.concatenate([[0.0], strobes, strobes + 1e-12, strobes + 50e-9]))
    sclk = np.array([1.2 if any(0 < time - strobe <= 50e-9 for strobe in strobes) else 0.0 for time in t])
    np.savetxt(tmp_path / "ook_edges.txt", np.column_stack([t, sclk, np.zeros_like(t)]))
    bench = PatternBench(tmp_path, lines)
    bits, separations, average, delays = frontend.ook_figures(bench, bench.text, pattern)
    assert bits == [0] * len(pattern)
    assert measure.bit_errors(pattern[1:], bits[1:]) == 3
    assert delays == []

def test_power_table_reads_the_modes_averages():
    names = [probe.split()[0] for _, _, probe in power.PROBES]
    currents = [20e-6, 450e-6, 300e-6, 20e-6, 60e-6, 160e-6, 10e-6, 1e-6, 5e-6, 0.5e-9]
    assert len(currents) == len(names)
    text = "\n".join([f"total = {-(sum(currents) + 10e-6)}"] + [f"{name} = {value}" for name, value in zip(names, currents)])
    rows, total = power.table(text, 1.2)
    assert total == pytest.approx((sum(currents) + 10e-6) * 1.2e3)
    assert rows[1][1] == pytest.approx(0.54)


# sensitivity in a bracket about that of 5 Mb/s

def known(at):
    # a decade of BER a dB, 1e-3 at the given power
    return Curve(lambda dbm, offset: min(0.5, 10 ** (-3 - (dbm - at))))


@pytest.mark.parametrize("centre", [-70.0, -68.4, -72.9, -66.0, -74.5])
def test_mode_sensitivity_of_a_known_curve(centre):
    dbm, ends = model.mode_sensitivity(known(-70.3), centre)
    assert dbm == pytest.approx(-70.3, abs=0.1)
    assert ends["failing"][0] < -70.3 < ends["passing"][0]
    assert ends["passing"][0] - ends["failing"][0] == pytest.approx(2 * model.MODE_HALF_DB / 2 ** model.MODE_HALVINGS)


def test_mode_sensitivity_costs_few_bits():
    curve = known(-70.3)
    model.mode_sensitivity(curve, -70.0)
    assert curve.bits <= (2 + model.MODE_HALVINGS) * model.MODE_BITS


def test_mode_sensitivity_without_a_crossing():
    dbm, reason = model.mode_sensitivity(Curve(lambda dbm, offset: 0.01), -70.0)
    assert dbm is None and "no BER crossing" in reason
    dbm, reason = model.mode_sensitivity(known(-90.0), -70.0)
    assert dbm is None and "no BER crossing" in reason


def test_crossing_of_two_counted_ends():
    assert model.crossing((-71.0, 100, 10000), (-70.0, 1, 10000)) == pytest.approx(-70.5)
    assert model.crossing((-71.0, 100, 10000), (-70.0, 0, 10000)) == -70.0


# the harness's period

def test_whole_steps_of_a_period():
    assert verilated.whole_steps(1e-6) == 1000
    assert verilated.whole_steps(333e-9) == 333
    assert verilated.whole_steps(200e-9) == 200
    for period in (1e-6 / 3, 200.5e-9, 0.0):
        with pytest.raises(verilated.VerilatorError, match="no whole number"):
            verilated.whole_steps(period)


def test_a_period_off_the_model_steps_fails_before_the_run(tmp_path, monkeypatch):
    def never(*args, **kwargs):
        raise AssertionError("the harness was built")
    monkeypatch.setattr(verilated, "build", never)
    path = synthetic(tmp_path / "params.txt")
    with pytest.raises(verilated.VerilatorError, match="no whole number"):
        verilated.ber(tmp_path, path, 12, 100, -70.0, 2.42e9, period=1e-6 / 3)
