import math

import numpy as np
import pytest

import search
import tune
import tune_table


# critical codes

def conductance(bank, code):
    # bank code b passes critical between codes 5 + b and 6 + b
    return (5.5 + bank - code) * 1e-5


def test_bisect_critical_known():
    calls = []

    def measure_codes(codes):
        calls.append(dict(codes))
        return {bank: conductance(bank, code) for bank, code in codes.items()}

    found = tune.bisect_critical(measure_codes, range(16))
    assert found == {bank: 5 + bank for bank in range(16)}
    assert len(calls) <= 6


def test_bisect_critical_top_and_bottom():
    # bank code 1 is still lossy at code 31, and code 0 is past critical at bank code 2
    def measure_codes(codes):
        edges = {0: 20.5, 1: 40.0, 2: -0.5}
        return {bank: (edges[bank] - code) * 1e-5 for bank, code in codes.items()}

    with pytest.raises(tune.TuneError):
        tune.bisect_critical(measure_codes, range(3))

    def measure_two(codes):
        return {bank: ({0: 20.5, 1: 40.0}[bank] - code) * 1e-5 for bank, code in codes.items()}

    assert tune.bisect_critical(measure_two, range(2)) == {0: 20, 1: None}


# start and the codes of each bank code

def test_start_time_known():
    # 1.45 pF at -10 uS grows 1/290 ns, from about 53 uV to 100 mV in 7.5 of those
    assert tune.start_time(-10e-6, 1.45e-12) == pytest.approx(2.19e-6, rel=0.01)
    assert tune.start_time(-20e-6, 1.45e-12) == pytest.approx(tune.start_time(-10e-6, 1.45e-12) / 2)
    assert tune.start_time(0.0, 1.45e-12) == math.inf
    assert tune.start_time(5e-6, 1.45e-12) == math.inf


def test_tuning_codes_skip_a_slow_start():
    # code 13 is only 2 uS past critical and starts in about 11 us, so code 14 is the lowest
    codes = {13: (2.4e9, -2e-6, 1.45e-12), 14: (2.399e9, -45e-6, 1.45e-12), 15: (2.398e9, -90e-6, 1.45e-12),
             16: (2.397e9, -135e-6, 1.45e-12)}
    assert tune.tuning_codes(12, codes) == (14, 16)
    codes[13] = (2.4e9, -20e-6, 1.45e-12)
    assert tune.tuning_codes(12, codes) == (13, 15)


def test_tuning_codes_top_and_missing():
    top = {29: (2.34e9, -30e-6, 1.45e-12), 30: (2.34e9, -40e-6, 1.45e-12), 31: (2.34e9, -60e-6, 1.45e-12)}
    assert tune.tuning_codes(28, top) == (29, 31)
    # a tank that first runs at code 30 leaves no two codes above it, so the bank code is passed over
    assert tune.tuning_codes(29, top) is None
    assert tune.tuning_codes(30, {31: (2.34e9, -1e-6, 1.45e-12)}) is None
    with pytest.raises(tune.TuneError):
        tune.tuning_codes(20, {22: (2.4e9, -50e-6, 1.45e-12)})


def tanks(lowest, counted=None):
    counted = counted or [None if code is None else code + 2 for code in lowest]
    return {bank: None if code is None else {"f_ac": 2.55e9 - 18e6 * bank, "lowest": code, "counted": counted[bank]}
            for bank, code in enumerate(lowest)}


def test_run_banks_picks_ends_and_middle():
    assert tune.run_banks(tanks([8 + bank for bank in range(16)])) == [0, 7, 15]
    # at ss_hot the high bank codes do not run, and one is counted at the top code
    lowest = [20 + bank for bank in range(11)] + [None] * 5
    counted = [min(code + 2, 31) for code in lowest[:11]] + [None] * 5
    assert tune.run_banks(tanks(lowest, counted)) == [0, 4, 9]


def test_run_banks_too_few():
    with pytest.raises(tune.TuneError):
        tune.run_banks(tanks([29, 30] + [None] * 14, [31, 31] + [None] * 14))


# running tank

def test_unwarped_inverts_the_rule():
    step = 10e-12
    rung = math.atan(math.pi * 2.42e9 * step) / (math.pi * step)
    assert rung < 2.42e9 - 4e6
    assert tune.unwarped(rung, step) == pytest.approx(2.42e9, rel=1e-12)
    with pytest.raises(tune.TuneError):
        tune.unwarped(60e9, step)


def test_crossing_frequency_known():
    t = np.arange(0, 40e-9, 1e-12)
    v = np.sin(2 * math.pi * 2.4e9 * t + 0.3)
    assert tune.crossing_frequency(t, v, 5e-9, 35e-9) == pytest.approx(2.4e9, rel=1e-5)
    with pytest.raises(tune.TuneError):
        tune.crossing_frequency(t, v, 5e-9, 5.5e-9)


def settling_wave(final, start, tau, step=10e-12, stop=180e-9, amplitude=0.7):
    """A tone whose frequency settles from start to final with time constant tau, as a trapezoidal run at step
    rings it."""
    t = np.arange(0, stop, step)
    frequency = final + (start - final) * np.exp(-t / tau)
    rung = np.arctan(math.pi * frequency * step) / (math.pi * step)
    phase = 2 * math.pi * np.cumsum(rung) * step
    return t, amplitude * np.sin(phase)


def test_running_figures_settled():
    t, v = settling_wave(2.42e9, 2.42e9, 50e-9)
    frequency, amplitude = tune.running_figures(t, v)
    assert frequency == pytest.approx(2.42e9, abs=20e3)
    assert amplitude == pytest.approx(0.7, rel=1e-3)


def test_running_figures_carried_to_final():
    t, v = settling_wave(2.5963e9, 2.585e9, 145e-9)
    frequency, _ = tune.running_figures(t, v)
    assert frequency == pytest.approx(2.5963e9, abs=0.15e6)


def test_running_figures_creep_and_runaway():
    # a creep that speeds up is no settling: taken as it stands while it is slow, refused when it is not
    t, v = settling_wave(2.4492e9, 2.4485e9, -400e-9)
    frequency, _ = tune.running_figures(t, v)
    assert frequency == pytest.approx(2.4492e9 - 0.7e6 * math.exp(0.4), abs=0.15e6)
    t, v = settling_wave(2.4492e9, 2.4402e9, -400e-9)
    with pytest.raises(Exception):
        tune.running_figures(t, v)


def test_running_figures_garbled():
    t, v = settling_wave(2.42e9, 2.42e9, 50e-9)
    with pytest.raises(Exception):
        tune.running_figures(t[:1000], v[:1000])
    with pytest.raises(Exception):
        tune.running_figures(t, np.full_like(t, np.nan))


def test_running_estimates_interpolate_and_hold():
    found = tanks([8 + bank for bank in range(14)] + [None, None])
    pull = {bank: 5e6 - 0.25e6 * bank for bank in range(16)}
    runs = {bank: pull[bank] for bank in (0, 6, 12)}
    estimates = tune.running_estimates(found, runs)
    for bank in range(13):
        assert estimates[bank] == pytest.approx(found[bank]["f_ac"] + pull[bank], abs=1e3)
    # held beyond the last run, and nothing where no code tunes
    assert estimates[13] == pytest.approx(found[13]["f_ac"] + pull[12], abs=1e3)
    assert estimates[14] == estimates[15] == 0.0


# correction table

def test_table_round_trip():
    quarters = {bank: 40 - 9 * bank for bank in range(16)}
    text = tune_table.package(quarters, 2.5e6, 1.25e6, "a run")
    corrections, spread, pull = tune.read_table(text)
    assert corrections[0] == pytest.approx(40 * 312.5e3)
    assert corrections[15] == pytest.approx(-95 * 312.5e3)
    assert (spread, pull) == (2.5e6, 1.25e6)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("      4'd7: correction", "      4'd6: correction"),
    lambda text: text.replace("// budget:", "// totals:"),
    lambda text: text.replace("      4'd3: correction = 10'sd13;\n", ""),
    lambda text: "",
])
def test_table_garbled_fails(edit):
    text = tune_table.package({bank: 40 - 9 * bank for bank in range(16)}, 2.5e6, 1.25e6, "a run")
    with pytest.raises(tune.TuneError):
        tune.read_table(edit(text))


def corner_log(receive, running, estimate, banks=range(16)):
    lines = []
    for bank in banks:
        lines += [f"frx_mhz_b{bank} = {receive(bank):.3f}", f"own_run_mhz_b{bank} = {running(bank):.3f}",
                  f"tune_f_mhz_b{bank} = {estimate(bank):.3f}"]
    return "\n".join(lines) + "\n"


def test_table_mid_range_and_terms():
    # receive less running is -20 MHz at one corner and -10 MHz at the other, in either order
    logs = [corner_log(lambda b: 2400.0, lambda b: 2420.0, lambda b: 2420.5),
            corner_log(lambda b: 2400.0, lambda b: 2410.0, lambda b: 2409.0)]
    for order in (logs, logs[::-1]):
        corners = {f"c{index}": tune_table.corner_figures(text) for index, text in enumerate(order)}
        quarters, spread, pull = tune_table.table(corners)
        assert quarters == {bank: -48 for bank in range(16)}
        assert spread == pytest.approx(5e6)
        assert pull == pytest.approx(1e6)


def test_table_bank_nowhere_fails():
    text = corner_log(lambda b: 2400.0, lambda b: 2420.0, lambda b: 2420.0, banks=range(15))
    with pytest.raises(tune.TuneError):
        tune_table.table({"c0": tune_table.corner_figures(text)})
    with pytest.raises(tune.TuneError):
        tune_table.corner_figures("frx_mhz_b0 = 2400\n")


# judging

RECEIVE = {0: 2400e6, 1: 2420e6, 2: 2440e6}


def test_judge_nearest():
    assert tune.judge(RECEIVE, 2423e6, 1, 2e6) == (True, 0.0)
    assert tune.ranked(RECEIVE, 2423e6)[:2] == [1, 2]


@pytest.mark.parametrize("channel, chosen, passed", [
    (2428.5e6, 2, True),    # next nearest, 1.5 MHz under the midpoint at 2430
    (2431.5e6, 1, True),    # the same above it
    (2427.5e6, 2, False),   # 2.5 MHz under it, outside the budget
    (2432.5e6, 1, False),
    (2428.5e6, 0, False),   # neither of the two nearest
])
def test_judge_next_nearest_both_sides(channel, chosen, passed):
    ok, excess = tune.judge(RECEIVE, channel, chosen, 2e6)
    assert ok is passed
    assert excess == pytest.approx(abs(RECEIVE[chosen] - channel) - min(abs(f - channel) for f in RECEIVE.values()))


def test_judge_unknown_code_fails():
    with pytest.raises(tune.TuneError):
        tune.judge(RECEIVE, 2420e6, 5, 2e6)


def results_text(channels, skip=(), counted=True):
    lines = []
    for channel in channels:
        for name, value in (("bank", 7), ("code", 11), ("done", 1), ("no_fdiv", 0), ("periods", 4171)):
            if (channel, name) not in skip:
                lines.append(f"{name}_{channel} = {value}")
        if counted and channel == channels[0]:
            lines += [f"counted_b{bank} = {-1 if bank > 10 else 10 + bank}" for bank in range(16)]
    return "\n".join(lines) + "\n- tune_tb.sv:128: Verilog $finish\n"


def test_channel_results_known():
    results, counted = tune.channel_results(results_text([1888, 1889]), range(1888, 1890))
    assert results == {1888: (7, True, False), 1889: (7, True, False)}
    assert counted[0] == 10 and counted[10] == 20 and counted[11] == -1


@pytest.mark.parametrize("text", [
    results_text([1888]),
    results_text([1888, 1889], skip=[(1889, "done")]),
    results_text([1888, 1889]) + "garbage\n",
    results_text([1888, 1889], counted=False),
    results_text([1888, 1889]).replace("counted_b5 = 15\n", ""),
    "",
])
def test_channel_results_missing_or_garbled(text):
    with pytest.raises(tune.TuneError):
        tune.channel_results(text, range(1888, 1890))


# srx_cal on the model

def synthetic_tanks(starts=None):
    starts = starts or {}
    return {bank: None if bank >= 12 else {"lowest": 8 + bank, "counted": 10 + bank, "start": starts.get(bank, 2e-6)}
            for bank in range(16)}


def synthetic_running():
    return {bank: 0.0 if bank >= 12 else 2.55e9 - 18e6 * bank for bank in range(16)}


def test_calibration_on_the_model(tmp_path):
    # channels at bank codes 4 and 9, above the top and below the lowest that runs; 12 to 15 never run
    parameters = tune.model_parameters(tmp_path, "tt", synthetic_tanks({3: 4.5e-6}), synthetic_running())
    results, counted = tune.calibrate(tmp_path, parameters, channels=(1982, 2054, 72))
    assert counted == {bank: 10 + bank if bank < 12 else -1 for bank in range(16)}
    assert results[1982] == (4, True, False)
    assert results[2054] == (0, True, False)
    results, _ = tune.calibrate(tmp_path, parameters, channels=(1910, 1910, 1))
    assert results[1910] == (9, True, False)
    results, _ = tune.calibrate(tmp_path, parameters, channels=(1700, 1700, 1))
    assert results[1700] == (11, True, False)


def test_calibration_passes_over_a_slow_start(tmp_path):
    # bank code 4 starts later than srx_tune waits, so it gives no count and its channel goes to a neighbour
    parameters = tune.model_parameters(tmp_path, "tt", synthetic_tanks({4: 6e-6}), synthetic_running())
    results, counted = tune.calibrate(tmp_path, parameters, channels=(1982, 1982, 1))
    assert counted[4] == -1 and counted[5] == 15
    assert results[1982][0] in (3, 5)


def test_calibration_without_tuning_tables_fails(tmp_path):
    parameters = tune.model_parameters(tmp_path, "tt", synthetic_tanks(), synthetic_running())
    text = "".join(line for line in parameters.read_text().splitlines(keepends=True)
                   if not line.startswith("tune_code"))
    parameters.write_text(text)
    with pytest.raises(search.BenchError, match="tune_code"):
        tune.calibrate(tmp_path, parameters, channels=(1982, 1982, 1))


def test_running_tank_runs_with_the_prescaler_on():
    deck = tune.run_deck(9, 21, 1.08)
    assert "vltune tunes 0 pwl(0 0 5e-10 0 6e-10 1.08)" in deck
    assert "vltune tunes 0 dc 0" not in deck
    assert "vldg4 dg4s 0 dc 1.08" in deck and "vldg2 dg2s 0 dc 1.08" in deck and "vldg1 dg1s 0 dc 0" in deck
    assert "vlb3 b3s 0 dc 1.08" in deck and "vlb0 b0s 0 dc 1.08" in deck and "vlb1 b1s 0 dc 0" in deck
    assert f"pulse(0 {tune.START_AMPS:g} 1n" in deck
