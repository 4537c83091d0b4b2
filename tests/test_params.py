import math
from pathlib import Path

import numpy as np
import pytest

import measure
import params

F0 = 2.42e9


def driven(conductance, amplitude=0.1, capacitance=1.4e-12, offset=0.9e-3, cycles=10, points=97):
    """A tank voltage with a DC offset and the current into it: conductance, capacitance and a DC current."""
    t = np.linspace(0, cycles / F0, cycles * points + 1)
    v = offset + amplitude * np.sin(2 * np.pi * F0 * t)
    i = 2.4e-4 + conductance * (v - offset) + capacitance * amplitude * 2 * np.pi * F0 * np.cos(2 * np.pi * F0 * t)
    return t, v, i


@pytest.mark.parametrize("conductance", [1 / 440, -48.9e-6, 7.4e-6])
def test_describing_function_of_a_known_conductance(conductance):
    t, v, i = driven(conductance)
    amplitude, found, susceptance = params.describing(t, v, i, F0, 2 / F0, 6)
    assert amplitude == pytest.approx(0.1, rel=1e-3)
    assert found == pytest.approx(conductance, rel=1e-3, abs=1e-8)
    assert susceptance == pytest.approx(2 * np.pi * F0 * 1.4e-12, rel=1e-3)


def test_describing_function_keeps_the_sign_of_a_negative_conductance():
    t, v, i = driven(-1e-3)
    _, found, _ = params.describing(t, v, i, F0, 0, 8)
    assert found < 0


def test_describing_function_fails_outside_the_record_or_on_garbage():
    t, v, i = driven(1e-3)
    with pytest.raises(measure.MeasureError):
        params.describing(t, v, i, F0, 5 / F0, 8)
    v[10] = np.nan
    with pytest.raises(measure.MeasureError):
        params.describing(t, v, i, F0, 0, 4)


def test_conductance_follows_the_swing_to_its_own_resonance():
    # 10 uS more susceptance at 1.4 pF moves the resonance down by 10u / (4 pi 1.4p) = 0.568 MHz
    conductances, shifts = params.at_own_resonance([-40e-6, -20e-6], [0.0, 10e-6], -1.3e-12, 1.4e-12)
    assert shifts == pytest.approx([0.0, -10e-6 / (4 * np.pi * 1.4e-12)])
    assert conductances == pytest.approx([-40e-6, -20e-6 + 1.3e-12 * 10e-6 / (4 * np.pi * 1.4e-12)])
    with pytest.raises(measure.MeasureError):
        params.at_own_resonance([0.0], [0.0], -1e-12, 0.0)


def test_warped_drive_frequency_lands_on_the_resonance_after_trapezoidal_steps():
    step = 10e-12
    drive = params.warped(F0, step)
    assert drive < F0
    assert 2 / step * math.tan(math.pi * drive * step) == pytest.approx(2 * math.pi * F0, rel=1e-12)


def exponential(t, start, first, last, tau):
    return np.where(t < start, first, last + (first - last) * np.exp(-(t - start) / tau))


@pytest.mark.parametrize("tau", [12e-9, 20e-9])
def test_time_constant_of_a_rise_and_a_fall(tau):
    t = np.linspace(0, 200e-9, 20001)
    rise = exponential(t, 10e-9, 0.002, 0.062, tau)
    fall = exponential(t, 10e-9, 0.062, 0.002, tau)
    assert params.time_constant(t, rise, 10e-9, 190e-9) == pytest.approx(tau, rel=2e-3)
    assert params.time_constant(t, fall, 10e-9, 190e-9) == pytest.approx(tau, rel=2e-3)


def test_time_constant_without_a_step_fails():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(measure.MeasureError):
        params.time_constant(t, np.full_like(t, 0.01), 0, 100e-9)


def detector_record(levels, tau_rise=12e-9, tau_fall=20e-9, rest=0.003):
    """A detector run as detector_deck times it: rest, the step up and down, then the staircase."""
    rise, fall, ends = params.detector_times()
    t = np.linspace(0, ends[-1] + 1e-9, 200001)
    step_level = 0.062
    y = np.full_like(t, rest)
    up = (t >= rise) & (t < fall)
    y[up] = rest + step_level * (1 - np.exp(-(t[up] - rise) / tau_rise))
    top = rest + step_level * (1 - np.exp(-(fall - rise) / tau_rise))
    down = t >= fall
    y[down] = rest + (top - rest) * np.exp(-(t[down] - fall) / tau_fall)
    start = fall + params.DET_FALL
    for level, end in zip(levels[1:], ends):
        inside = (t >= start) & (t <= end + 2e-9)
        y[inside] = rest + level - (level - (y[inside][0] - rest)) * np.exp(-(t[inside] - start) / 2e-9)
        start = end
    return t, y


def test_detector_transfer_and_time_constants_from_a_known_record():
    levels = [0.0, 0.008, 0.029, 0.062, 0.104, 0.142, 0.194, 0.222]
    t, y = detector_record(levels)
    found = params.detector_figures(t, y)
    assert found["det_a"] == params.DET_A
    assert found["det_v"] == pytest.approx(levels, abs=2e-5)
    assert found["det_tau_rise"] == pytest.approx(12e-9, rel=0.02)
    assert found["det_tau_fall"] == pytest.approx(20e-9, rel=0.02)


def test_detector_transfer_that_does_not_rise_fails():
    t, y = detector_record([0.0, 0.008, 0.029, 0.062, 0.05, 0.142, 0.194, 0.222])
    with pytest.raises(measure.MeasureError):
        params.detector_figures(t, y)


LSB = 52e-6
I_CAL = 1.12e-3


def lift(tau, sign=1):
    """A DAC excess with its largest value 3 ns into the window and its smallest at the fall, or the other way."""
    return sign * (6e-6 * np.exp(-tau / 20e-9) - 5e-6 * tau / 98.6e-9)


def sawtooth(phase):
    return 1.2e-4 * phase ** 2 / (phase ** 2 + 50e-9 ** 2)


def quench_record(opens=1.4e-9, closes=14e-9, strobe=0.08e-9, sign=1, stop=None, dip=False, period=200e-9):
    """Two periods with QCLK rising at 0 and at the period, high for 100 ns. The DAC runs at its CAL current plus
    the excess from opens after the rise to closes after the fall, and the sawtooth from the rise to the same
    close."""
    vdd = 1.2
    stop = 2 * period + 2e-9 if stop is None else stop
    t = np.arange(0, stop + 5e-12, 10e-12)
    phase = t % period
    qclk = np.where(phase < 100e-9, vdd, 0.0)
    sclk = np.where(phase >= 100e-9 + strobe, vdd, 0.0)
    run = phase < 100e-9 + closes
    on = run & (phase >= opens)
    dac = np.where(on, I_CAL + lift(phase - opens, sign), 0.0)
    if dip:
        # the pedestal alone, then a dip under half as the bits' gates charge
        dac = np.where(on & (phase < opens + 0.5e-9), 0.6 * I_CAL, dac)
        dac = np.where(on & (phase >= opens + 0.3e-9) & (phase < opens + 0.5e-9), 0.4 * I_CAL, dac)
    stage = np.where(run, sawtooth(phase), 0.0)
    return t, qclk, sclk, dac, stage, vdd


def test_quench_timing_of_a_known_record():
    t, qclk, sclk, dac, stage, vdd = quench_record()
    found, figures = params.quench_timing(t, qclk, sclk, dac, stage, I_CAL, LSB, vdd)
    assert found["t_dac_on"] == pytest.approx(1.4e-9, abs=0.02e-9)
    assert found["t_hold"] == pytest.approx(14e-9, abs=0.02e-9)
    assert found["t_sclk"] == pytest.approx(0.08e-9, abs=0.02e-9)
    times = np.array(found["ramp_t"])
    assert times[0] == 0 and times[-1] == pytest.approx(200e-9) and np.diff(times) == pytest.approx(1e-9)
    saw, excess = np.array(found["ramp_i"]), np.array(found["lift_i"])
    at = {moment: int(np.argmin(abs(times - moment * 1e-9))) for moment in (1, 60, 113, 150)}
    assert saw[at[60]] == pytest.approx(sawtooth(60e-9), rel=1e-3)
    assert saw[at[113]] == pytest.approx(sawtooth(113e-9), rel=1e-3)
    assert saw[at[150]] == 0
    assert excess[at[60]] == pytest.approx(lift(58.6e-9), rel=2e-3)
    assert excess[at[1]] == 0 and excess[at[150]] == 0

    # largest excess 3 ns into the window, smallest at the QCLK fall, each over the LSB
    assert figures["lift_lsb"] == pytest.approx(lift(3e-9) / LSB, rel=2e-3)
    assert figures["lift_min_lsb"] == pytest.approx(lift(98.6e-9) / LSB, rel=2e-3)
    assert figures["sawtooth_ratio"] == pytest.approx(96e-6 / I_CAL, rel=1e-3)
    assert figures["saw_half_ns"] == pytest.approx(np.sqrt(1000 / 0.6), rel=1e-3)
    assert figures["saw_40ns_ua"] == pytest.approx(sawtooth(40e-9) * 1e6, rel=1e-3)


@pytest.mark.parametrize("period", [1e-6, 1e-6 / 3])
def test_quench_timing_at_a_longer_period(period):
    # the same window, with the tables running over the whole period and empty after the close
    t, qclk, sclk, dac, stage, vdd = quench_record(period=period)
    found, figures = params.quench_timing(t, qclk, sclk, dac, stage, I_CAL, LSB, vdd, period)
    assert found["t_dac_on"] == pytest.approx(1.4e-9, abs=0.02e-9)
    assert found["t_hold"] == pytest.approx(14e-9, abs=0.02e-9)
    times, saw = np.array(found["ramp_t"]), np.array(found["ramp_i"])
    assert times[-1] == pytest.approx(period, abs=1e-9) and np.diff(times) == pytest.approx(1e-9)
    assert saw[60] == pytest.approx(sawtooth(60e-9), rel=1e-3)
    assert np.all(saw[times > 115e-9] == 0) and np.all(np.array(found["lift_i"])[times > 115e-9] == 0)
    assert figures["sawtooth_ratio"] == pytest.approx(96e-6 / I_CAL, rel=1e-3)


def test_quench_record_of_a_longer_period_without_its_second_period_fails():
    t, qclk, sclk, dac, stage, vdd = quench_record(period=1e-6, stop=1.9e-6)
    with pytest.raises(measure.MeasureError):
        params.quench_timing(t, qclk, sclk, dac, stage, I_CAL, LSB, vdd, 1e-6)


def test_quench_excess_in_the_other_order():
    t, qclk, sclk, dac, stage, vdd = quench_record(sign=-1)
    _, figures = params.quench_timing(t, qclk, sclk, dac, stage, I_CAL, LSB, vdd)
    assert figures["lift_lsb"] == pytest.approx(-lift(98.6e-9) / LSB, rel=2e-3)
    assert figures["lift_min_lsb"] == pytest.approx(-lift(3e-9) / LSB, rel=2e-3)


def test_quench_window_that_dips_as_it_opens():
    t, qclk, sclk, dac, stage, vdd = quench_record(dip=True)
    found, _ = params.quench_timing(t, qclk, sclk, dac, stage, I_CAL, LSB, vdd)
    assert found["t_dac_on"] == pytest.approx(1.4e-9, abs=0.02e-9)
    assert found["t_hold"] == pytest.approx(14e-9, abs=0.02e-9)


def test_quench_timing_fails_when_the_window_closes_before_the_fall():
    t, qclk, sclk, dac, stage, vdd = quench_record(closes=-20e-9)
    with pytest.raises(measure.MeasureError):
        params.quench_timing(t, qclk, sclk, dac, stage, I_CAL, LSB, vdd)


@pytest.mark.parametrize("swap", ["qclk", "dac"])
def test_quench_timing_fails_on_a_swapped_edge_or_probe(swap):
    t, qclk, sclk, dac, stage, vdd = quench_record()
    if swap == "qclk":
        qclk = vdd - qclk
    else:
        dac = -dac
    with pytest.raises(measure.MeasureError):
        params.quench_timing(t, qclk, sclk, dac, stage, I_CAL, LSB, vdd)


@pytest.mark.parametrize("i_cal, lsb", [(0.0, LSB), (I_CAL, 0.0), (I_CAL, float("nan"))])
def test_quench_timing_without_a_cal_current_or_lsb_fails(i_cal, lsb):
    t, qclk, sclk, dac, stage, vdd = quench_record()
    with pytest.raises(measure.MeasureError):
        params.quench_timing(t, qclk, sclk, dac, stage, i_cal, lsb, vdd)


def test_a_garbled_quench_record_fails():
    t, qclk, sclk, dac, stage, vdd = quench_record()
    stage[5000] = np.nan
    with pytest.raises(measure.MeasureError):
        params.quench_timing(t, qclk, sclk, dac, stage, I_CAL, LSB, vdd)
    with pytest.raises(measure.MeasureError):
        params.quench_timing(t, qclk, sclk, dac[:-1], stage[:-1], I_CAL, LSB, vdd)


def test_a_quench_record_without_its_second_period_fails():
    for stop in (190e-9, 360e-9):
        t, qclk, sclk, dac, stage, vdd = quench_record(stop=stop)
        with pytest.raises(measure.MeasureError):
            params.quench_timing(t, qclk, sclk, dac, stage, I_CAL, LSB, vdd)


TOP = (Path(params.__file__).parent.parent / "cells" / "srx_top.sp").read_text()
CELLS = "".join(path.read_text() for path in sorted((Path(params.__file__).parent.parent / "cells").glob("srx_*.sp")))


def test_probed_top_is_srx_top_with_its_probes():
    deck = params.probed_top(TOP, CELLS).splitlines()
    body = [line.split() for line in TOP.splitlines()[2:] if line.strip() and not line.startswith(("*", ".ends"))]
    assert len(deck) == len(body) + 2
    assert [fields[0] for fields in body] == [line.split()[0] for line in deck[:-2]]
    assert deck[-2:] == ["vdac vssdac 0 dc 0", "vsaw tail tailaqg dc 0"]
    core = next(line.split() for line in deck if line.startswith("xcore "))
    aqg = next(line.split() for line in deck if line.startswith("xaqg "))
    assert core[-2:] == ["vssdac", "srx_core"] and "0" not in core
    assert aqg[1:3] == ["ramp", "tailaqg"] and aqg[-2] == "0" and aqg[6:11] == ["d4", "d3", "d2", "d1", "d0"]
    assert "xslicer edo edr sclk dout vdd 0 srx_slicer" in deck
    assert "xwt tail 0 cparasitic c=5f" in deck


def test_quench_deck_runs_two_periods_of_the_given_clock():
    deck = params.quench_deck(7, 11, 1.2, TOP, CELLS, period=1e-6)
    assert "pulse(0 {vdd} 0 100p 100p 9.99e-08 1e-06)" in deck
    assert "tran 0.2n 2.002e-06 0 0.2n" in deck
    deck = params.quench_deck(7, 11, 1.2, TOP, CELLS)
    assert "pulse(0 {vdd} 0 100p 100p 9.99e-08 2e-07)" in deck
    assert "tran 0.2n 4.02e-07 0 0.2n" in deck


def test_probed_top_without_a_block_to_probe_fails():
    top = "\n".join(line for line in TOP.splitlines() if not line.startswith("xaqg "))
    with pytest.raises(measure.MeasureError):
        params.probed_top(top, CELLS)
    with pytest.raises(measure.MeasureError):
        params.probed_top(TOP.replace("srx_top", "srx_other"), CELLS)


class RecordedBench:
    """Stands in for a bench whose quench run has left its record in the folder."""

    def __init__(self, folder, vdd, printed="i_cal = 1.120000e-03\n"):
        self.folder, self.vdd, self.printed = folder, vdd, printed
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(CELLS)

    def run(self, name, body):
        assert "vdac vssdac 0 dc 0" in body and "alter vcal dc = 0" in body
        return self.printed


def write_quench(folder, *columns):
    rows = np.column_stack(columns)
    (folder / "quench.txt").write_text("\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def test_quench_from_its_probes(tmp_path):
    t, qclk, sclk, dac, stage, vdd = quench_record()
    write_quench(tmp_path, t, qclk, sclk, dac, stage)
    currents = [5e-4 + code * LSB for code in range(32)]
    found, figures = params.measure_quench(RecordedBench(tmp_path, vdd), 7, 11, currents)
    assert found["t_dac_on"] == pytest.approx(1.4e-9, abs=0.02e-9)
    assert figures["quench_i_cal_ua"] == pytest.approx(1120)
    assert figures["lift_lsb"] == pytest.approx(lift(3e-9) / LSB, rel=2e-3)
    # the top code has no step above it, so its LSB is the one below
    _, figures = params.measure_quench(RecordedBench(tmp_path, vdd), 7, 31, currents)
    assert figures["lift_lsb"] == pytest.approx(lift(3e-9) / LSB, rel=2e-3)


def test_quench_record_without_a_probe_or_the_cal_current_fails(tmp_path):
    t, qclk, sclk, dac, stage, vdd = quench_record()
    currents = [5e-4 + code * LSB for code in range(32)]
    write_quench(tmp_path, t, qclk, sclk, dac)
    with pytest.raises(measure.MeasureError):
        params.measure_quench(RecordedBench(tmp_path, vdd), 7, 11, currents)
    write_quench(tmp_path, t, qclk, sclk, dac, stage)
    with pytest.raises(measure.MeasureError):
        params.measure_quench(RecordedBench(tmp_path, vdd, printed="i_cal_stage = 1e-9\n"), 7, 11, currents)


def test_dac_currents_are_supply_currents_less_the_quench():
    text = "\n".join(f"idd_{code} = {2.0e-3 + 5.4e-4 + code * 5e-5:.6e}" for code in range(32)) + "\nidd_off = 2.0e-03\n"
    currents = params.dac_currents(text)
    assert currents[0] == pytest.approx(5.4e-4)
    assert currents[31] == pytest.approx(5.4e-4 + 31 * 5e-5)


def test_dac_currents_that_fall_or_are_missing_fail():
    lines = [f"idd_{code} = {2.0e-3 + 5.4e-4 + code * 5e-5:.6e}" for code in range(32)]
    with pytest.raises(measure.MeasureError):
        params.dac_currents("\n".join(lines))
    lines[20], lines[21] = lines[21].replace("idd_21", "idd_20"), lines[20].replace("idd_20", "idd_21")
    with pytest.raises(measure.MeasureError):
        params.dac_currents("\n".join(lines) + "\nidd_off = 2.0e-03\n")


def test_lna_transfer_is_the_voltage_over_the_impedance():
    f = np.linspace(2.3e9, 2.55e9, 26)
    impedance = 440 / (1 + 1j * 12 * (f / 2.42e9 - 2.42e9 / f))
    gm = 6.3e-3 * (1 - ((f - 2.42e9) / 1e9) ** 2)
    assert params.lna_transfer(f, gm * impedance, f, impedance) == pytest.approx(gm.tolist())
    with pytest.raises(measure.MeasureError):
        params.lna_transfer(f, gm * impedance, f[::-1], impedance)


def slicer_log(rest=0.002, static=(2.50, 2.52, 0.0309, 0.0311), latch=(2.55, 2.57, 0.0329, 0.0331)):
    lines = [f"rest_sep = {rest}"]
    for name in ("xm1", "xm2"):
        for parameter, moved in (("delvto", 0.003), ("factuo", 0.0001), ("w", 0.0), ("l", -0.001)):
            shift = moved if name == "xm1" else -moved
            lines.append(f"rest_{name}_{parameter} = {rest + shift}")
    for name, values in (("static", static), ("xmno", latch)):
        lines += [f"{name}_{end} = {value}" for end, value in zip(("lo_ua", "hi_ua", "sep_lo", "sep_hi"), values)]
    return "\n".join(lines) + "\n"


def slicer_devices():
    detector = {name: ("nmos", 10e-6, 0.13e-6, {}) for name in ("xm1", "xm2")}
    unit = ("pmos", 1e-6, 0.5e-6, {"delvto": 0.0031})
    inputs = {"EDO": {f"xmio{number}": unit for number in range(6)}, "EDR": {"xmir1": unit, "xmir2": unit}}
    latch = {"xmno": ("nmos", 0.5e-6, 0.13e-6, {"delvto": 0.015})}
    return detector, inputs, latch


def test_slicer_threshold_and_its_spread_from_known_shifts():
    detector, inputs, latch = slicer_devices()
    found, shifts = params.slicer_figures(slicer_log(), detector, inputs, latch)
    assert found["threshold"] == pytest.approx(0.029)
    # the latch moved the trip by 2 mV at 50 mV, so 0.6 mV at its 15 mV sigma, and its partner alike
    assert shifts["xmno_delvto"] == pytest.approx(0.0006)
    assert shifts["xmno_partner_delvto"] == pytest.approx(-0.0006)
    assert shifts["xm1_delvto"] == pytest.approx(-0.003)
    # six units of 3.1 mV spread as one device of 1.27 mV, two as one of 2.19 mV
    assert shifts["edo_delvto"] == pytest.approx(0.0031 / math.sqrt(6))
    assert shifts["edr_delvto"] == pytest.approx(0.0031 / math.sqrt(2))
    expected = 2 * (0.003 ** 2 + 0.0001 ** 2 + 0.001 ** 2) + 0.0031 ** 2 / 6 + 0.0031 ** 2 / 2 + 2 * 0.0006 ** 2
    assert found["threshold_sigma"] == pytest.approx(math.sqrt(expected))


def test_slicer_with_a_missing_figure_or_a_trip_at_the_bracket_fails():
    detector, inputs, latch = slicer_devices()
    with pytest.raises(measure.MeasureError):
        params.slicer_figures(slicer_log().replace("rest_xm2_l", "rest_xm2_x"), detector, inputs, latch)
    with pytest.raises(measure.MeasureError):
        params.slicer_figures(slicer_log(static=(0.0, 0.02, 0.0, 0.001)), detector, inputs, latch)


NETLIST = """.subckt srx_ed RFO EDO EDR VBE VDD VSS
xm1 VDD g1 EDO VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xm3 EDO VBE VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc1 EDO VSS cap_cmim w=36u l=36u
.ends srx_ed
.subckt other A B
xm1 A B A A sg13_lv_pmos w=1u l=1u
.ends other
"""
KIT = {("nmos", "delvto"): 0.0039, ("nmos", "factuo"): 0.005, ("nmos", "dw"): 4e-9, ("nmos", "dl"): 2e-9,
       ("pmos", "delvto"): 0.0022, ("pmos", "factuo"): 0.0033, ("pmos", "dw"): 4e-9, ("pmos", "dl"): 2e-9}


def test_devices_read_from_the_netlist_with_the_kits_scaling():
    found = params.devices(NETLIST, "srx_ed", ["xm1", "xm3"], KIT)
    kind, width, length, sigma = found["xm1"]
    assert (kind, width, length) == ("nmos", pytest.approx(10e-6), pytest.approx(0.13e-6))
    assert sigma["delvto"] == pytest.approx(0.0039 / math.sqrt(1.3))
    assert found["xm3"][3]["factuo"] == pytest.approx(0.005 / 2)
    assert found["xm3"][3]["dl"] == 2e-9
    with pytest.raises(measure.MeasureError):
        params.devices(NETLIST, "srx_ed", ["xm1", "xm2"], KIT)
    with pytest.raises(measure.MeasureError):
        params.devices(NETLIST, "srx_ed", ["xc1"], KIT)


SLICER = """.subckt srx_slicer EDO EDR SCLK DOUT VDD VSS
X0 xo__a_1 EDO tail VDD sg13_lv_pmos w=1u l=0.5u
X1 tail EDO xo VDD sg13_lv_pmos w=1u l=0.5u
X2 xr EDR tail VDD sg13_lv_pmos w=1u l=0.5u
X3 xo outr outo VDD sg13_lv_pmos w=1u l=0.13u
X4 outr outo xr VDD sg13_lv_pmos w=1u l=0.13u
X5 VSS outr outo VSS sg13_lv_nmos w=0.5u l=0.13u
X6 outr outo VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X7 setn outr VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends srx_slicer
"""


def test_slicer_devices_found_by_their_nets():
    inputs, latch = params.slicer_devices(SLICER, KIT)
    assert sorted(inputs["EDO"]) == ["X0", "X1"] and sorted(inputs["EDR"]) == ["X2"]
    assert sorted(latch) == ["X3", "X5"]
    assert latch["X5"][0] == "nmos"
    with pytest.raises(measure.MeasureError):
        params.slicer_devices(SLICER.replace("X3 xo outr outo", "X3 xo outo outr"), KIT)
    with pytest.raises(measure.MeasureError):
        params.slicer_devices(SLICER.replace(" EDR tail", " EDO tail"), KIT)


def test_noise_figures_and_the_resistor_check():
    temperature = 27.0
    thermal = 4 * params.BOLTZMANN * 300.15 / 1000.0
    text = f"r_check = 1000.0\ntank_density = 1.5e-22\nrppd_density = {thermal:.6e}\n"
    density, ratio = params.noise_figures(text, temperature)
    assert density == 1.5e-22 and ratio == pytest.approx(1, rel=1e-5)
    with pytest.raises(measure.MeasureError):
        params.noise_figures(text.replace(f"{thermal:.6e}", "0"), temperature)
    with pytest.raises(measure.MeasureError):
        params.noise_figures("r_check = 1000.0\n", temperature)


def complete():
    """A parameter set with every name."""
    codes = range(32)
    return {
        "vdd": 1.2, "temp": 27.0, "bank": 7, "f0": [2.44e9 - code * 1e6 for code in codes],
        "g_net": [7.5e-4 - code * 5e-5 for code in codes], "c_tank": [1.4e-12] * 32,
        "i_dac": [5.4e-4 + code * 5e-5 for code in codes], "g_off": 1.3e-3, "c_off": 0.86e-12,
        "comp_i": [1.1e-3, 1.2e-3], "comp_a": [0.005, 0.1, 0.3], "comp_g": [7e-6, 4e-5, 2e-4, -5e-5, -2e-5, 1.5e-4],
        "t_dac_on": 48e-9, "t_hold": 14e-9, "t_sclk": 0.13e-9, "ramp_t": [0, 1e-9, 2e-9], "ramp_i": [0, 1e-6, 2e-6],
        "lift_i": [0, -2e-6, 1e-6],
        "lna_f": [2.3e9, 2.55e9], "lna_gm": [6.1e-3, 6.2e-3], "det_a": [0, 0.1], "det_v": [0, 0.06],
        "det_tau_rise": 12e-9, "det_tau_fall": 20e-9, "threshold": 0.031, "threshold_sigma": 0.0055, "noise_i": 1.5e-22,
        "tune_f": [2.59e9 - bank * 20e6 for bank in range(12)] + [0.0] * 4,
        "tune_code": [8 + bank for bank in range(12)] + [32] * 4, "tune_start": [1.5e-6] * 12 + [0.0] * 4}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    params.write(path, complete(), ["a corner"])
    text = path.read_text()
    assert text.startswith("# a corner\n")
    assert "\ncomp_g 6 7.000000000e-06 4.000000000e-05 " in text
    assert "\nthreshold 1 3.100000000e-02\n" in text
    found = params.read(path)
    assert list(found) == params.NAMES
    for name, value in complete().items():
        assert found[name] == pytest.approx(np.atleast_1d(value).tolist())


@pytest.mark.parametrize("change", [
    {"comp_g": [1e-6] * 5}, {"f0": [2.4e9] * 31}, {"comp_a": [0.01, 0.1, 0.3]}, {"det_a": [0.01, 0.1]},
    {"comp_i": [1.2e-3, 1.1e-3]}, {"ramp_i": [0, 1e-6]}, {"lift_i": [0, 1e-6]}, {"threshold": float("nan")}, {"noise": 1e-22},
    {"g_off": [1e-3, 2e-3]}])
def test_a_wrong_parameter_set_is_not_written(tmp_path, change):
    with pytest.raises(measure.MeasureError):
        params.write(tmp_path / "params.txt", {**complete(), **change})


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("threshold 1 ", "threshold 2 "),
    lambda text: text.replace("3.100000000e-02", "3.1e-02x"),
    lambda text: text.replace("noise_i 1", "noise_j 1"),
    lambda text: text + "vdd 1 1.2\n",
    lambda text: text + "bank\n",
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("comp_g")),
])
def test_a_garbled_parameter_file_fails(tmp_path, edit):
    path = tmp_path / "params.txt"
    params.write(path, complete())
    path.write_text(edit(path.read_text()))
    with pytest.raises(measure.MeasureError):
        params.read(path)


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        params.read(tmp_path / "none.txt")


def test_compression_codes_straddle_the_critical_code():
    assert params.compression_codes([1.05e-4 - code * 1e-5 for code in range(32)]) == [10, 11, 12]
    assert params.compression_codes([-1e-5 - code * 1e-5 for code in range(32)]) == [0, 1, 2]
    assert params.compression_codes([1e-3 - code * 1e-6 for code in range(32)]) == [29, 30, 31]


def test_unknown_group_fails():
    with pytest.raises(measure.MeasureError):
        params.measure(None, ["tank", "bias"])


def tank_sweep(conductance, f0=2.4213e9, capacitance=1.417e-12, slope=-1.3e-12, step=5e6):
    f = np.arange(1.9e9, 2.9e9 + step / 2, step)
    inductance = 1 / ((2 * np.pi * f0) ** 2 * capacitance)
    admittance = conductance + slope * (f - f0) + 1j * (2 * np.pi * f * capacitance - 1 / (2 * np.pi * f * inductance))
    return f, 1 / admittance


@pytest.mark.parametrize("conductance", [-39.9e-6, 7.4e-6, 1.3e-3])
def test_resonance_is_where_the_susceptance_crosses_zero(conductance):
    f, z = tank_sweep(conductance)
    frequency, found, capacitance, slope = params.resonance(f, z)
    assert frequency == pytest.approx(2.4213e9, abs=20e3)
    assert found == pytest.approx(conductance, abs=0.05e-6)
    assert capacitance == pytest.approx(1.417e-12, rel=2e-3)
    assert slope == pytest.approx(-1.3e-12, rel=1e-3)


def test_resonance_without_a_zero_susceptance_fails():
    f, z = tank_sweep(1e-3, f0=3.2e9)
    with pytest.raises(measure.MeasureError):
        params.resonance(f, z)


@pytest.mark.parametrize("first, final", [(0.9e-6, 2.1e-6), (2.1e-6, 0.9e-6)])
def test_settling_of_three_samples(first, final):
    times = [12.5e-9, 25e-9, 37.5e-9]
    values = [final + (first - final) * math.exp(-(time - 10e-9) / 50e-9) for time in times]
    found, tau = params.settling(times, values)
    assert found == pytest.approx(final, rel=1e-9)
    assert tau == pytest.approx(50e-9, rel=1e-9)


@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0], [1.0, 1.0, 1.0], [1.0, 2.0, 1.5]])
def test_settling_that_is_not_one_pole_fails(values):
    with pytest.raises(measure.MeasureError):
        params.settling([0.0, 1.0, 2.0], values)


def test_drift_follows_the_square_of_the_amplitude_through_the_steps():
    rate, tau = 1.5e-6 / 0.04, 42e-9
    steps = [(0.0, 0.2), (40e-9, 0.1)]
    at_dwell_end = 1.5e-6 * (1 - math.exp(-40 / 42))
    later = 0.375e-6 + (at_dwell_end - 0.375e-6) * math.exp(-20 / 42)
    found = params.drift(steps, rate, tau, [40e-9, 60e-9, 1e-3])
    assert found == pytest.approx([at_dwell_end, later, 0.375e-6], rel=1e-9)


def test_compression_schedule_starts_with_the_dwell():
    drive, steps, records, stop = params.compression_schedule(2.42e9)
    assert steps[0] == (0.0, params.DWELL_A)
    assert [amplitude for _, amplitude in steps[1:]] == params.COMP_A
    assert records[0] == pytest.approx(params.DWELL + params.COMP_SETTLE)
    assert stop == pytest.approx(params.DWELL + len(params.COMP_A) * (params.COMP_SETTLE + params.COMP_CYCLES / drive))
    assert max(params.DWELL_WINDOWS) + params.COMP_CYCLES / drive <= params.DWELL


def test_a_truncated_detector_record_fails():
    t, y = detector_record([0.0, 0.008, 0.029, 0.062, 0.104, 0.142, 0.194, 0.222])
    keep = t < t[-1] - 50e-9
    with pytest.raises(measure.MeasureError):
        params.detector_figures(t[keep], y[keep])


@pytest.mark.parametrize("name, values", [
    ("tune_f", [2.4e9] * 15), ("tune_f", [2.4e9] * 15 + [-1.0]), ("tune_code", [12] * 17),
    ("tune_start", [1e-6] * 15 + [-1e-6]),
])
def test_tuning_tables_count_and_sign(tmp_path, name, values):
    with pytest.raises(params.ParamsError):
        params.write(tmp_path / "params.txt", dict(complete(), **{name: values}))
