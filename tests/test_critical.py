import math

import pytest

import critical


def test_estimate_is_the_last_positive_conductance():
    conductances = {code: 1e-4 - 8e-5 * code / 10 for code in range(32)}
    assert critical.critical_estimate(conductances) == 12
    assert critical.critical_estimate({code: -1e-4 for code in range(32)}) == -1
    assert critical.critical_estimate({code: 1e-4 for code in range(32)}) == 31


def test_estimate_needs_every_code():
    with pytest.raises(critical.CriticalError):
        critical.critical_estimate({0: 1e-4, 2: 1e-4})
    with pytest.raises(critical.CriticalError):
        critical.critical_estimate({})


def test_kick_projection_of_a_known_pulse():
    # half a cycle in the pulse: 2 uA * 2 / (w C) with w = pi * 1e9 and C = 1 pF is 1.273 mV
    assert critical.kick_projection(0.5e9, 1e-12, 2e-6, 1e-9, 0) == pytest.approx(1.2732e-3, rel=1e-3)
    # edges of a tenth of the period take the sinc of pi / 10 off
    edged = critical.kick_projection(0.5e9, 1e-12, 2e-6, 1e-9, 0.2e-9)
    assert edged == pytest.approx(1.2732e-3 * math.sin(math.pi / 10) / (math.pi / 10), rel=1e-3)
    # the 1 ns, 2 uA kick on a 1.42 pF tank at 2.42 GHz, as the quiet bench measures it
    assert critical.kick_projection(2.42e9, 1.42e-12, 2e-6, 1e-9, 100e-12) == pytest.approx(0.163e-3, rel=0.02)


def test_kick_projection_refuses_a_garbled_tank():
    with pytest.raises(critical.CriticalError):
        critical.kick_projection(2.42e9, 0.0, 2e-6, 1e-9, 0)
    with pytest.raises(critical.CriticalError):
        critical.kick_projection(float("nan"), 1e-12, 2e-6, 1e-9, 0)
