import pytest

import measure
import power

NAMES = [probe.split()[0] for _, _, probe in power.PROBES]


def printed(currents, total):
    return "\n".join([f"total = {total:.9e}"] + [f"{name} = {value:.9e}" for name, value in zip(NAMES, currents)])


def test_blocks_add_up_to_the_supply():
    # 1 mA into the core, 0.45 mA into the LNA, 40 uA of bias lines and 10 uA of IREF, 1.5 mA in all
    currents = [40e-6, 0.45e-3, 1e-3] + [0.0] * (len(NAMES) - 3)
    rows, total = power.table(printed(currents, -1.5e-3), 1.2)
    assert total == pytest.approx(1.8)
    assert dict(rows)["srx_core"] == pytest.approx(1.2)
    assert dict(rows)["srx_bias"] == pytest.approx(0.06)


def test_a_supply_twice_the_blocks_fails():
    currents = [40e-6, 0.45e-3, 1e-3] + [0.0] * (len(NAMES) - 3)
    with pytest.raises(measure.MeasureError):
        power.table(printed(currents, -3.0e-3), 1.2)


def test_a_swapped_probe_fails():
    currents = [40e-6, -0.45e-3, 1e-3] + [0.0] * (len(NAMES) - 3)
    with pytest.raises(measure.MeasureError):
        power.table(printed(currents, -0.6e-3), 1.2)


def test_a_missing_probe_fails():
    text = printed([40e-6, 0.45e-3, 1e-3] + [0.0] * (len(NAMES) - 3), -1.5e-3)
    with pytest.raises(measure.MeasureError):
        power.table("\n".join(line for line in text.splitlines() if not line.startswith(NAMES[-1])), 1.2)
