import numpy as np
import pytest

import measure
import presc
import tune_osc

VDD = 1.2
F_IN = 2.5e9


def record(periods_out, f_in=F_IN, low=0.0, high=VDD, points=40):
    """A tank sine at f_in and an FDIV square wave whose rising edges fall a quarter input period after the
    tank's rising zero crossings, each output period spanning the given number of input periods."""
    total = sum(periods_out) + 2
    t = np.arange(0, total * points + 1) / (points * f_in)
    tank = 0.3 * np.sin(2 * np.pi * f_in * t)
    rises = np.cumsum([0] + list(periods_out)) + 0.25
    fdiv = np.full(t.size, low)
    for first, last in zip(rises, rises[1:]):
        middle = (first + last) / 2
        fdiv[(t * f_in >= first) & (t * f_in < middle)] = high
    return t, tank, fdiv


def test_division_by_16_is_correct():
    t, tank, fdiv = record([16] * 12)
    correct, counts = presc.division(t, tank, fdiv, VDD)
    assert correct
    assert counts == [16] * 8


@pytest.mark.parametrize("ratio", [8, 32])
def test_division_by_8_or_32_is_wrong(ratio):
    t, tank, fdiv = record([ratio] * 12)
    correct, counts = presc.division(t, tank, fdiv, VDD)
    assert not correct
    assert counts[0] == ratio


@pytest.mark.parametrize("position", [0, 3, 7])
def test_one_period_of_15_is_wrong(position):
    periods = [16] * 12
    periods[presc.SETTLE_PERIODS + position] = 15
    t, tank, fdiv = record(periods)
    correct, counts = presc.division(t, tank, fdiv, VDD)
    assert not correct
    assert counts.count(15) == 1


def test_a_wrong_period_in_the_settling_time_is_skipped():
    periods = [16] * 12
    periods[0] = 13
    assert presc.division(*record(periods), VDD)[0]


def test_fdiv_that_stops_or_stays_small_is_wrong():
    t, tank, fdiv = record([16] * 12)
    assert presc.division(t, tank, np.zeros_like(fdiv), VDD) == (False, [])
    assert presc.division(*record([16] * 5), VDD) == (False, [])
    assert not presc.division(*record([16] * 12, low=0.3 * VDD), VDD)[0]
    assert not presc.division(*record([16] * 12, high=0.8 * VDD), VDD)[0]


def test_garbled_or_missing_input_fails():
    t, tank, fdiv = record([16] * 12)
    bad = tank.copy()
    bad[100] = np.nan
    with pytest.raises(presc.PrescalerError):
        presc.division(t, bad, fdiv, VDD)
    with pytest.raises(presc.PrescalerError):
        presc.division(t, tank[:-1], fdiv, VDD)
    with pytest.raises(presc.PrescalerError):
        presc.division(t, np.zeros_like(tank), fdiv, VDD)
    with pytest.raises(presc.PrescalerError):
        presc.division(t[::-1], tank, fdiv, VDD)
    with pytest.raises(presc.PrescalerError):
        presc.division([], [], [], VDD)


def test_edge_walks_out_while_passing_and_in_until_passing():
    def below(limit):
        return lambda frequency: frequency <= limit

    assert presc.edge(below(3.0e9), 2.82e9, [3.1e9, 3.4e9], [2.7e9, 2.6e9]) == 2.82e9
    assert presc.edge(below(3.5e9), 2.82e9, [3.1e9, 3.4e9], [2.7e9, 2.6e9]) == 3.4e9
    assert presc.edge(below(3.2e9), 2.82e9, [3.1e9, 3.4e9], [2.7e9, 2.6e9]) == 3.1e9
    assert presc.edge(below(2.65e9), 2.82e9, [3.1e9, 3.4e9], [2.7e9, 2.6e9]) == 2.6e9
    assert presc.edge(below(2.0e9), 2.82e9, [3.1e9, 3.4e9], [2.7e9, 2.6e9]) is None
    assert presc.edge(lambda frequency: frequency >= 1.9e9, 2.24e9, [2.0e9, 1.8e9], [2.3e9]) == 2.0e9
    assert presc.edge(lambda frequency: frequency >= 2.3e9, 2.24e9, [2.0e9, 1.8e9], [2.3e9]) == 2.3e9


def test_smallest_bisects_to_the_edge():
    assert presc.smallest(lambda share: share >= 0.3, 0.1, 1.0, 6) == pytest.approx(0.3, abs=0.9 / 64)
    assert presc.smallest(lambda share: share >= 0.3, 0.1, 1.0, 6) >= 0.3
    assert presc.smallest(lambda share: share >= 0.7, 0.1, 1.0, 6) == pytest.approx(0.7, abs=0.9 / 64)
    assert presc.smallest(lambda share: True, 0.1, 1.0, 6) == pytest.approx(0.1 + 0.9 / 64)
    assert presc.smallest(lambda share: False, 0.1, 1.0, 6) is None
    assert presc.smallest(lambda share: share < 1.0, 0.1, 1.0, 6) is None


def test_smallest_asks_no_share_below_a_failure():
    asked = []

    def passes(share):
        asked.append(share)
        return share >= 0.45

    presc.smallest(passes, 0.1, 1.0, 6)
    assert asked[:3] == [1.0, 0.55, 0.325]
    assert all(share > 0.325 for share in asked[3:])


def test_tuning_core_runs_the_prescaler_at_the_codes():
    deck = presc.tuning_core(5, 19, VDD)
    assert "vltune tunes 0 pwl(0 0 5e-10 0 6e-10 1.2)" in deck
    assert "vltune tunes 0 dc 0" not in deck
    assert "vlb2 b2s 0 dc 1.2" in deck and "vlb1 b1s 0 dc 0" in deck and "vlb0 b0s 0 dc 1.2" in deck
    assert "vldg4 dg4s 0 dc 1.2" in deck and "vldg1 dg1s 0 dc 1.2" in deck and "vldg2 dg2s 0 dc 0" in deck
    assert "xpresc outp outn tune fdiv vdd 0 srx_presc" in deck


def test_deck_drives_both_sides_in_antiphase_through_the_source_resistance():
    deck = presc.deck(2.82e9, 0.4, 1, VDD, 70e-9)
    assert "vsp emfp 0 dc 1.2 sin(1.2 0.2 2.82e+09 0 0 0)" in deck
    assert "vsn emfn 0 dc 1.2 sin(1.2 -0.2 2.82e+09 0 0 0)" in deck
    assert "rsp emfp outp 275" in deck and "rsn emfn outn 275" in deck
    assert "vtune tunes 0 pwl(0 0 5e-10 0 6e-10 1.2)" in deck
    assert "vtune tunes 0 dc 0\n" in presc.deck(2.82e9, 0.4, 0, VDD, 70e-9)


def test_frequency_from_rising_crossings():
    t = np.linspace(0, 20e-9, 20001)
    y = np.sin(2 * np.pi * 2.4e9 * t + 0.3)
    assert tune_osc.frequency(t, y, 0.0, 2e-9) == pytest.approx(2.4e9, rel=1e-5)
    square = np.where(np.sin(2 * np.pi * 0.15e9 * t) > 0, VDD, 0.0)
    assert tune_osc.frequency(t, square, VDD / 2, 0.0) == pytest.approx(0.15e9, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        tune_osc.frequency(t, y, 0.0, 19.5e-9)
    with pytest.raises(measure.MeasureError):
        tune_osc.frequency(t, np.full_like(t, np.nan), 0.0, 0.0)


def test_margins_past_both_ends_of_the_range():
    # divides from 2.1 to 3.1 GHz over a range of 2.3 to 2.8 GHz; swapped ends would turn both signs
    low, high = presc.margins(2.1e9, 3.1e9, 2.3e9, 2.8e9)
    assert low == pytest.approx(0.2e9) and high == pytest.approx(0.3e9)
    low, high = presc.margins(2.4e9, 2.7e9, 2.3e9, 2.8e9)
    assert low == pytest.approx(-0.1e9) and high == pytest.approx(-0.1e9)
    assert presc.margins(None, 3.1e9, 2.3e9, 2.8e9) == (None, pytest.approx(0.3e9))


def test_a_repeated_time_point_is_no_garble():
    # ngspice writes some breakpoints twice; the record still divides by 16, and a wrong ratio still shows
    t, tank, fdiv = record([16] * 12)
    repeat = lambda x: np.insert(x, 500, x[500])
    assert presc.division(repeat(t), repeat(tank), repeat(fdiv), VDD)[0]
    t, tank, fdiv = record([16] * 5 + [15] + [16] * 6)
    assert not presc.division(repeat(t), repeat(tank), repeat(fdiv), VDD)[0]
