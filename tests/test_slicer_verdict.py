import numpy as np
import pytest

import slicer_verdict
import verilated
from test_model import synthetic, tables

CODES = 32


def test_boundary_of_a_known_step():
    flip = 1.2345e-3
    found = slicer_verdict.boundary_current(lambda current: current >= flip, 1e-3, 2e-3)
    assert found == pytest.approx(flip, abs=1e-3 / 2 ** 13)


@pytest.mark.parametrize("quiet, loud", [(1.3e-3, 2e-3), (1e-3, 1.2e-3), (2e-3, 1e-3)])
def test_a_pair_that_does_not_bracket_fails(quiet, loud):
    with pytest.raises(verilated.VerilatorError):
        slicer_verdict.boundary_current(lambda current: current >= 1.2345e-3, quiet, loud)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("verdict")
    verilated.build(path)
    return path


def searched(folder, name, shift):
    # code 12 grows to about 6 mV in 1 us, code 13 settles near 150 mV, codes from 14 up grow fast
    g_net = tables()["g_net"]
    g_net[14:] = -50e-6 - 200e-6 * (np.arange(14, CODES) - 13)
    return slicer_verdict.search(folder, synthetic(folder / name, g_net=g_net), shift)


def test_slicer_search_follows_its_trip(folder):
    # the nominal trip (30 mV of detector, about 58 mV of tank) splits codes 12 and 13 as 100 mV does; a trip
    # under the detector's answer to code 12 moves the code down, one above code 13's settled tank moves it up
    assert searched(folder, "nominal.txt", 0.0) == (12, False, False)
    low = searched(folder, "low.txt", -4.4)
    high = searched(folder, "high.txt", 30.0)
    assert low[0] < 12 and high[0] > 12
    assert not (low[1] or low[2] or high[1] or high[2])


def test_slicer_decision_at_one_microsecond(folder):
    g_net = tables()["g_net"]
    g_net[14:] = -50e-6 - 200e-6 * (np.arange(14, CODES) - 13)
    path = synthetic(folder / "trial.txt", g_net=g_net)
    currents = tables()["i_dac"]
    assert not slicer_verdict.slicer_loud(folder, path, 12, 0.0)(currents[12])
    assert slicer_verdict.slicer_loud(folder, path, 12, 0.0)(currents[14])


def test_slicer_verdict_needs_the_signal_chain(folder):
    values = {name: value for name, value in tables().items()
              if name not in ("lna_f", "lna_gm", "det_a", "det_v", "det_tau_rise", "det_tau_fall", "threshold",
                              "threshold_sigma", "noise_i")}
    lines = [f"{name} {np.atleast_1d(value).size} " + " ".join(f"{x:.9e}" for x in np.atleast_1d(value))
             for name, value in values.items()]
    path = folder / "cal_only.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(verilated.VerilatorError, match="detector and slicer tables"):
        slicer_verdict.search(folder, path, 0.0)


def test_trials_from_noise_alone(folder):
    # without a kick or noise nothing starts the tank, so every code is quiet; with noise the tank starts at the
    # codes past critical, later than from the kick, so the code found is never lower
    g_net = tables()["g_net"]
    g_net[14:] = -50e-6 - 200e-6 * (np.arange(14, CODES) - 13)
    path = synthetic(folder / "noise_start.txt", g_net=g_net)
    assert verilated.search(folder, path, verdict="slicer", kick=0) == (31, False, True)
    kicked = slicer_verdict.search(folder, path, 0.0)[0]
    assert slicer_verdict.search(folder, path, 0.0, from_noise=True)[0] in (kicked, kicked + 1)
