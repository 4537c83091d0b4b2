"""The oscillator in the tuning mode: the loaded core running two codes past its lowest running code, prescaler on."""

import sys

import critical
import measure
import ngspice
import presc
import tune

# mid-band at tt, where the search chose bank code 7 in the CI run of 24279fc
BANK = 7
STEP = tune.RUN_STEP
STOP = 200e-9
STEADY = 100e-9


def running_deck(bank, code, vdd, stop=STOP, step=STEP):
    """The loaded core in the tuning mode at one bank and DAC code, started as the tune bench starts it and run at
    a fixed trapezoidal step, with the tank and FDIV written out and the tank's swing over the last 50 ns
    measured."""
    start = f"istart outn outp dc 0 pulse(0 {tune.START_AMPS:g} 1n 100p 100p 0.9n 1)"
    return f"""{presc.tuning_core(bank, code, vdd)}
{start}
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


def running(bench, bank, code, stop=STOP, step=STEP, name="running"):
    """Tank frequency (unwarped) and FDIV frequency times 16 from STEADY on, the tank amplitude in V at the end,
    the supply current, and whether every counted FDIV period spans 16 tank periods."""
    text = bench.run(name, running_deck(bank, code, bench.vdd, stop, step))
    values = measure.parse_values(text, ["late_max", "late_min", "idd"])
    record = measure.read_table(bench.folder / "running.txt", ["tank", "fdiv"])
    t = record["x"]
    f_tank = frequency(t, record["tank"], 0.0, STEADY)
    f_fdiv = frequency(t, record["fdiv"], bench.vdd / 2, STEADY)
    steady = t >= STEADY
    periods = int(f_fdiv * (t[-1] - STEADY)) - 1
    divides, _ = presc.division(t[steady], record["tank"][steady], record["fdiv"][steady], bench.vdd,
                                periods=periods, skip=0)
    return {"f_tank": tune.unwarped(f_tank, step), "f_fdiv16": tune.unwarped(presc.RATIO * f_fdiv, step),
            "amplitude": measure.amplitude(values["late_max"], values["late_min"]), "idd": -values["idd"],
            "divides": divides, "periods": periods}


def main():
    bench = ngspice.Bench(sys.argv[1] if len(sys.argv) > 1 else "tt")
    # one corner holds the agreement, and the divider's range at every corner is the presc bench's
    if bench.corner != "tt":
        print(f"tune_osc runs at tt only, not at {bench.corner}")
        return 0

    # the tuning codes as srx_tune finds them
    tanks = tune.measure_ac(bench, "tune_osc_ac", [(BANK, code) for code in range(tune.TOP + 1)])
    codes = {code: tanks[BANK, code] for code in range(tune.TOP + 1)}
    parked = critical.critical_estimate({code: codes[code][1] for code in codes})
    if parked < 0:
        raise measure.MeasureError(f"bank code {BANK} is past critical at DAC code 0")
    found = tune.tuning_codes(parked, codes)
    if found is None:
        raise measure.MeasureError(f"no code of bank code {BANK} starts within the tuning wait")
    lowest, counted = found

    run = running(bench, BANK, counted)
    print(f"bank_code = {BANK}")
    print(f"parked_code = {parked}")
    print(f"lowest_code = {lowest}")
    print(f"counted_code = {counted}")
    print(f"f_tank_ghz = {run['f_tank'] / 1e9:.6f}")
    print(f"f_fdiv16_ghz = {run['f_fdiv16'] / 1e9:.6f}")
    print(f"fdiv_err_pct = {(run['f_fdiv16'] / run['f_tank'] - 1) * 100:.4g}")
    print(f"fdiv_periods = {run['periods']}")
    print(f"divides = {int(run['divides'])}")
    print(f"amp_tank_mv = {run['amplitude'] * 1e3:.5g}")
    print(f"idd_ma = {run['idd'] * 1e3:.5g}")
    print(f"f_ac_counted_ghz = {codes[counted][0] / 1e9:.6f}")
    print(f"f_ac_parked_ghz = {codes[parked][0] / 1e9:.6f}")
    print(f"pull_mhz = {(run['f_tank'] - codes[counted][0]) / 1e6:.4g}")
    print(f"pull_parked_mhz = {(run['f_tank'] - codes[parked][0]) / 1e6:.4g}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    ngspice.run_bench(main, "tune_osc", (measure.MeasureError, critical.CriticalError))
