import math

import pytest

import interim_search as search


def boundary(loud_from):
    return lambda code: 500.0 if code >= loud_from else 0.2


def tanks_with(conductances, f0=2.42e9, capacitance=1.4e-12):
    return {code: (f0, conductance, capacitance) for code, conductance in enumerate(conductances)}


def test_estimate_is_the_last_positive_conductance():
    conductances = {code: 1e-4 - 8e-5 * code / 10 for code in range(32)}
    assert search.critical_estimate(conductances) == 12
    assert search.critical_estimate({code: -1e-4 for code in range(32)}) == -1
    assert search.critical_estimate({code: 1e-4 for code in range(32)}) == 31


def test_estimate_needs_every_code():
    with pytest.raises(search.SearchError):
        search.critical_estimate({0: 1e-4, 2: 1e-4})
    with pytest.raises(search.SearchError):
        search.critical_estimate({})


def test_kick_projection_of_a_known_pulse():
    # half a cycle in the pulse: 2 uA * 2 / (w C) with w = pi * 1e9 and C = 1 pF is 1.273 mV
    assert search.kick_projection(0.5e9, 1e-12, 2e-6, 1e-9, 0) == pytest.approx(1.2732e-3, rel=1e-3)
    # edges of a tenth of the period take the sinc of pi / 10 off
    edged = search.kick_projection(0.5e9, 1e-12, 2e-6, 1e-9, 0.2e-9)
    assert edged == pytest.approx(1.2732e-3 * math.sin(math.pi / 10) / (math.pi / 10), rel=1e-3)
    # the 1 ns, 2 uA kick on a 1.42 pF tank at 2.42 GHz, as the quiet bench measures it
    assert search.kick_projection(2.42e9, 1.42e-12, 2e-6, 1e-9, 100e-12) == pytest.approx(0.163e-3, rel=0.02)


def test_kick_projection_refuses_a_garbled_tank():
    with pytest.raises(search.SearchError):
        search.kick_projection(2.42e9, 0.0, 2e-6, 1e-9, 0)
    with pytest.raises(search.SearchError):
        search.kick_projection(float("nan"), 1e-12, 2e-6, 1e-9, 0)


def test_prediction_grows_and_decays_at_g_over_2c():
    amplitudes = search.predicted_amplitudes(tanks_with([20e-6, 0.0, -20e-6]), 0.18e-3, (1e-6, 1.05e-6))
    # a decaying code peaks at the start of the window, a growing one at its end
    assert amplitudes[0] == pytest.approx(0.18 * math.exp(-20e-6 * 1e-6 / 2.8e-12), rel=1e-6)
    assert amplitudes[1] == pytest.approx(0.18, rel=1e-6)
    assert amplitudes[2] == pytest.approx(0.18 * math.exp(20e-6 * 1.05e-6 / 2.8e-12), rel=1e-6)
    assert 320 < amplitudes[2] < 330


def test_predicted_code_is_the_highest_predicted_quiet():
    conductances = [100e-6 - 25e-6 * code for code in range(32)]
    amplitudes = search.predicted_amplitudes(tanks_with(conductances), 0.18e-3, (1e-6, 1.05e-6))
    # code 4 is at 0, code 5 at -25 uS grows past 100 mV in 1 us
    assert search.predicted_code(amplitudes) == 4
    assert search.predicted_code(dict(reversed(list(amplitudes.items())))) == 4
    assert search.predicted_code({code: 0.01 for code in range(32)}) == 31
    assert search.predicted_code({code: 500.0 for code in range(32)}) == -1


def test_prediction_refuses_garbled_ac():
    good = [100e-6 - 25e-6 * code for code in range(32)]
    with pytest.raises(search.SearchError, match="does not fall"):
        search.predicted_amplitudes(tanks_with(good[:10] + [good[12]] + good[11:]), 0.18e-3, (1e-6, 1.05e-6))
    with pytest.raises(search.SearchError, match="non-positive"):
        search.predicted_amplitudes(tanks_with(good, capacitance=0.0), 0.18e-3, (1e-6, 1.05e-6))
    with pytest.raises(search.SearchError, match="non-positive"):
        search.predicted_amplitudes(tanks_with(good[:5] + [float("nan")] + good[6:]), 0.18e-3, (1e-6, 1.05e-6))
    with pytest.raises(search.SearchError, match="every code"):
        search.predicted_amplitudes({1: (2.42e9, 0.0, 1.4e-12)}, 0.18e-3, (1e-6, 1.05e-6))


@pytest.mark.parametrize("start", [0, 5, 13, 14, 20, 31])
def test_search_finds_the_highest_quiet_code_from_either_side(start):
    found = search.search(start, boundary(14), limit=40)
    assert (found.code, found.amp_found_mv, found.amp_next_mv) == (13, 0.2, 500.0)


def test_search_moves_one_code_a_trial():
    tried = []
    search.search(12, lambda code: tried.append(code) or boundary(14)(code))
    assert tried == [12, 13, 14]
    tried.clear()
    search.search(16, lambda code: tried.append(code) or boundary(14)(code))
    assert tried == [16, 15, 14, 13]


def test_a_right_prediction_takes_two_trials_from_either_side():
    tried = []
    found = search.search(13, lambda code: tried.append(code) or boundary(14)(code))
    assert (tried, found.code, found.start) == ([13, 14], 13, 13)
    tried.clear()
    found = search.search(14, lambda code: tried.append(code) or boundary(14)(code))
    assert (tried, found.code) == ([14, 13], 13)


def test_amplitude_at_the_limit_is_loud():
    found = search.search(3, lambda code: 100.0 if code >= 4 else 99.9)
    assert (found.code, found.amp_next_mv) == (3, 100.0)


def test_code_0_loud_and_code_31_quiet_fail():
    with pytest.raises(search.SearchError, match="code 0 is loud"):
        search.search(2, boundary(0))
    with pytest.raises(search.SearchError, match="code 31 is quiet"):
        search.search(29, boundary(40))


def test_search_gives_up_after_its_count():
    with pytest.raises(search.SearchError, match="no quiet and loud pair"):
        search.search(0, boundary(20), limit=5)
