"""The oscillator in the tuning mode: the loaded core running at DAC code 28 with the prescaler on."""

import math
import sys

import numpy as np

import critical
import frontend
import measure
import ngspice
import params
import presc

CODE = 28
# mid-band at tt, where the search chose bank code 7 in the CI run of 24279fc
BANK = 7
STEP = 5e-12
STOP = 250e-9
STEADY = 100e-9


def running_deck(bank, vdd, stop=STOP, step=STEP):
    """The loaded core in the tuning mode (CAL = 1, code 28, TUNE rising at the start), started by the
    specification's kick and run at a fixed trapezoidal step, with the tank and FDIV written out and the tank's
    swing over the last 50 ns measured."""
    kick = (f"ikick outn outp dc 0 pulse(0 {frontend.KICK_AMPS:g} 5n {frontend.KICK_EDGE:g} {frontend.KICK_EDGE:g} "
            f"{frontend.KICK_WIDTH - frontend.KICK_EDGE:g} 1)")
    core = frontend.loaded_core(bank, CODE, vdd, cal=1)
    static = "vltune tunes 0 dc 0\n"
    if static not in core:
        raise measure.MeasureError("the loaded core has no TUNE source to replace")
    return f"""{core.replace(static, presc.tune_source(1, vdd, "vltune") + chr(10))}
{kick}
.options method=trap
.control
set num_threads=1
set wr_singlescale
save v(outp) v(outn) v(fdiv) vdd#branch
tran {step:g} {stop:g} 0 {step:g}
let zd = v(outp) - v(outn)
meas tran late_max max zd from={stop - 50e-9:g} to={stop:g}
meas tran late_min min zd from={stop - 50e-9:g} to={stop:g}
meas tran idd avg vdd#branch from={stop - 50e-9:g} to={stop:g}
wrdata running.txt zd v(fdiv)
.endc
"""


def frequency(t, y, level, start):
    """Mean frequency of y from its rising crossings of level after start, over whole periods."""
    times = measure.crossings(t, y, level, rising=True)
    times = times[times >= start]
    if times.size < 3:
        raise measure.MeasureError(f"only {times.size} rising crossings of {level:.4g} after {start:.4g} s")
    return (times.size - 1) / (times[-1] - times[0])


def unwarped(value, step):
    """The frequency of the circuit whose trapezoidal run at this step oscillates at value. The rule maps the
    circuit's resonance f onto atan(pi f h) / (pi h), so the run rings low by about (pi f h)^2 / 3."""
    if not (0 < value * step < 0.5):
        raise measure.MeasureError(f"{value:.4g} Hz can't be unwarped at a {step:.3g} s step")
    return math.tan(math.pi * value * step) / (math.pi * step)


def running(bench, bank, stop=STOP, step=STEP, name="running"):
    """Tank frequency (unwarped) and FDIV frequency times 16 from STEADY on, the tank amplitude in V at the end,
    the supply current, and whether every counted FDIV period spans 16 tank periods."""
    text = bench.run(name, running_deck(bank, bench.vdd, stop, step))
    values = measure.parse_values(text, ["late_max", "late_min", "idd"])
    record = measure.read_table(bench.folder / "running.txt", ["tank", "fdiv"])
    t = record["x"]
    f_tank = frequency(t, record["tank"], 0.0, STEADY)
    f_fdiv = frequency(t, record["fdiv"], bench.vdd / 2, STEADY)
    steady = t >= STEADY
    periods = int(frequency(t, record["fdiv"], bench.vdd / 2, STEADY) * (t[-1] - STEADY)) - 1
    divides, _ = presc.division(t[steady], record["tank"][steady], record["fdiv"][steady], bench.vdd,
                                periods=periods, skip=0)
    return {"f_tank": unwarped(f_tank, step), "f_fdiv16": unwarped(presc.RATIO * f_fdiv, step),
            "amplitude": measure.amplitude(values["late_max"], values["late_min"]), "idd": -values["idd"],
            "divides": divides, "periods": periods}


def main():
    bench = params.hand_bench(sys.argv[1] if len(sys.argv) > 1 else "tt")
    # the running run and the AC of the 32 codes take about 3 CPU-minutes, and one corner holds the agreement
    if bench.corner != "tt":
        print(f"tune_osc runs at tt only, not at {bench.corner}")
        return 0
    tank = params.measure_tank(bench, BANK)
    near = critical.critical_estimate(dict(enumerate(tank["g_net"])))
    if near < 0:
        raise measure.MeasureError(f"bank code {BANK} is past critical at DAC code 0")
    run = running(bench, BANK)
    print(f"bank_code = {BANK}")
    print(f"f_tank_ghz = {run['f_tank'] / 1e9:.6f}")
    print(f"f_fdiv16_ghz = {run['f_fdiv16'] / 1e9:.6f}")
    print(f"fdiv_err_pct = {(run['f_fdiv16'] / run['f_tank'] - 1) * 100:.4g}")
    print(f"fdiv_periods = {run['periods']}")
    print(f"divides = {int(run['divides'])}")
    print(f"amp_tank_mv = {run['amplitude'] * 1e3:.5g}")
    print(f"idd_ma = {run['idd'] * 1e3:.5g}")
    print(f"f_ac28_ghz = {tank['f0'][CODE] / 1e9:.6f}")
    print(f"critical_code_ac = {near}")
    print(f"f_ac_critical_ghz = {tank['f0'][near] / 1e9:.6f}")
    print(f"pull28_mhz = {(run['f_tank'] - tank['f0'][CODE]) / 1e6:.4g}")
    print(f"pull_critical_mhz = {(run['f_tank'] - tank['f0'][near]) / 1e6:.4g}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    ngspice.run_bench(main, "tune_osc", (measure.MeasureError, critical.CriticalError))
