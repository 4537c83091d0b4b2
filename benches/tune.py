"""Tuning bench: the bank codes' receive and running frequencies at the corner, then srx_cal on the model."""

import argparse
import math
import re

import numpy as np

import critical
import frontend
import measure
import ngspice
import params
import search

ROOT = ngspice.ROOT
BANKS = params.BANKS
D_TUNE = 28
# The pull falls by a factor of about 3.6 from bank code 0 to 15 at tt, so the running tank is run at three bank
# codes and the pull interpolated between them. A tank within RUN_MARGIN_S of critical at code 28 runs too
# slowly to settle in the run, so the runs stay below it and the pull is held beyond the last one.
RUN_MARGIN_S = -80e-6
CASES = ROOT / "tests" / "cases" / "search"
TABLE = ROOT / "rtl" / "srx_tune_table.sv"
SOURCES = [TABLE, ROOT / "rtl" / "srx_tune.sv", ROOT / "rtl" / "srx_search.sv", ROOT / "rtl" / "srx_cal.sv",
           ROOT / "model" / "srx_model.sv", ROOT / "benches" / "tune_tb.sv"]

# CAL mode's AC sweep, wide enough for both ends of the band at every corner
AC_START = 2.1e9
AC_STOP = 2.75e9
AC_POINTS = 66

# The running tank's frequency creeps for a few hundred ns as the bias settles under the swing (a time constant
# of about 145 ns at bank code 0, tt), so it is taken in three equal windows and carried to its final value as a
# one-pole settling. Two windows that already agree within RUN_SETTLED_HZ need no settling, and a creep that is
# no one-pole settling is taken as it stands once the last two windows agree within RUN_CREEP_HZ.
RUN_STEP = 10e-12
RUN_STOP = 180e-9
RUN_WINDOWS = [(60e-9, 100e-9), (100e-9, 140e-9), (140e-9, 180e-9)]
RUN_SETTLED_HZ = 0.05e6
RUN_CREEP_HZ = 0.25e6
START_AMPS = 2e-3

# channels in units of f_QCLK / 4 at 5 MHz, across 2.36 to 2.485 GHz
COUNT_HZ = 1.25e6
CHANNELS = (1888, 1988, 1)


class TuneError(measure.MeasureError):
    """A figure of the tuning bench can't be measured or judged."""


# small signal

def set_lines(bank, code, vdd):
    """The loaded core's bank and DAC lines for one setting."""
    levels = {**{f"b{bit}": bank >> bit & 1 for bit in range(4)}, **{f"dg{bit}": code >> bit & 1 for bit in range(5)}}
    return "\n".join(f"alter vl{name} dc = {value * vdd:g}" for name, value in levels.items())


def ac_deck(settings, vdd):
    """Tank impedance of the loaded core in CAL mode at each (bank, code), one wrdata file each."""
    runs = [f"{set_lines(bank, code, vdd)}\nop\nac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}\n"
            f"let zd = v(outp) - v(outn)\nwrdata ac_{bank}_{code}.txt real(zd) imag(zd)\ndestroy all"
            for bank, code in settings]
    return f"""{frontend.loaded_core(0, 0, vdd)}
iac outn outp dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
{chr(10).join(runs)}
.endc
"""


def measure_ac(bench, name, settings):
    """{(bank, code): (resonance Hz, net conductance S)} for each setting."""
    bench.run(name, ac_deck(settings, bench.vdd))
    found = {}
    for bank, code in settings:
        frequency, conductance, _, _ = params.tank_file(bench.folder, bank, code)
        found[bank, code] = (frequency, conductance)
    return found


def bisect_critical(measure_codes, banks):
    """The highest code of each bank code whose net conductance is positive, or None where even code 31 is, with
    every (bank, code) measured on the way. measure_codes takes {bank: code} and gives {bank: conductance}, and
    the conductance falls as the code rises."""
    low = {bank: -1 for bank in banks}
    high = {bank: critical.TOP + 1 for bank in banks}
    while any(high[bank] - low[bank] > 1 for bank in banks):
        middle = {bank: (low[bank] + high[bank]) // 2 for bank in banks if high[bank] - low[bank] > 1}
        conductances = measure_codes(middle)
        for bank, code in middle.items():
            if conductances[bank] > 0:
                low[bank] = code
            else:
                high[bank] = code
    if min(low.values()) < 0:
        raise TuneError(f"code 0 is already past critical at bank codes {[b for b in low if low[b] < 0]}")
    return {bank: code if code < critical.TOP else None for bank, code in low.items()}


def small_signal(bench, log=print):
    """For every bank code: the resonance and net conductance at code 28, the code parked near critical and
    its resonance (None where no code reaches critical)."""
    table = measure_ac(bench, "tune_ac_28", [(bank, D_TUNE) for bank in range(BANKS)])
    steps = []

    def measure_codes(codes):
        found = measure_ac(bench, f"tune_ac_step{len(steps)}", sorted(codes.items()))
        steps.append(len(found))
        table.update(found)
        return {bank: found[bank, code][1] for bank, code in codes.items()}

    critical_codes = bisect_critical(measure_codes, range(BANKS))
    log(f"ac_settings = {len(table)}")
    return {bank: {"f28": table[bank, D_TUNE][0], "g28": table[bank, D_TUNE][1], "code": critical_codes[bank],
                   "frx": None if critical_codes[bank] is None else table[bank, critical_codes[bank]][0]}
            for bank in range(BANKS)}


def run_banks(tanks, margin=RUN_MARGIN_S):
    """The bank codes to run: the lowest and the highest whose conductance at code 28 lies below margin, and the
    one midway between them."""
    strong = [bank for bank in sorted(tanks) if tanks[bank]["g28"] < margin]
    if len(strong) < 3:
        raise TuneError(f"only bank codes {strong} run at code {D_TUNE} with {-margin * 1e6:g} uS to spare")
    first, last = strong[0], strong[-1]
    middle = min(strong, key=lambda bank: (abs(2 * bank - first - last), bank))
    return [first, middle, last]


# running tank

def unwarped(frequency, step):
    """The frequency whose tank a trapezoidal run at a fixed step rings at frequency: the inverse of the
    atan(pi f h) / (pi h) that the rule maps a resonance to."""
    if not (0 < math.pi * frequency * step < math.pi / 2):
        raise TuneError(f"no trapezoidal resonance rings at {frequency:.4g} Hz with a {step:.3g} s step")
    return math.tan(math.pi * frequency * step) / (math.pi * step)


def crossing_frequency(t, v, start, stop):
    """Mean frequency of v over its rising zero crossings from start to stop."""
    found = measure.crossings(t, v, 0.0, rising=True)
    found = found[(found >= start) & (found <= stop)]
    if found.size < 3:
        raise TuneError(f"only {found.size} rising zero crossings from {start:.4g} to {stop:.4g} s")
    return (found.size - 1) / (found[-1] - found[0])


def run_deck(bank, vdd):
    """The loaded core in tuning mode, started by a current step across the tank."""
    start = f"istart outn outp dc 0 pulse(0 {START_AMPS:g} 1n 100p 100p 0.9n 1)"
    return f"""{frontend.loaded_core(bank, D_TUNE, vdd)}
{start}
.options method=trap
.control
set num_threads=1
set wr_singlescale
save v(outp) v(outn)
tran {RUN_STEP:g} {RUN_STOP:g} 0 {RUN_STEP:g}
wrdata tune_run_{bank}.txt v(outp) v(outn)
.endc
"""


def running_figures(t, v, step=RUN_STEP, windows=RUN_WINDOWS):
    """Final running frequency (Hz), corrected for the trapezoidal rule, and the amplitude (V, half the
    peak-to-peak) in the last window."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    frequencies = [unwarped(crossing_frequency(t, v, *window), step) for window in windows]
    if abs(frequencies[-1] - frequencies[-2]) <= RUN_SETTLED_HZ:
        final = frequencies[-1]
    else:
        try:
            final, _ = params.settling([sum(window) / 2 for window in windows], frequencies)
        except params.ParamsError:
            if abs(frequencies[-1] - frequencies[-2]) > RUN_CREEP_HZ:
                raise
            final = frequencies[-1]
    inside = (t >= windows[-1][0]) & (t <= windows[-1][1])
    return final, float(np.ptp(v[inside]) / 2)


def measure_running(bench, bank):
    bench.run(f"tune_run_{bank}", run_deck(bank, bench.vdd))
    table = measure.read_table(bench.folder / f"tune_run_{bank}.txt", ["outp", "outn"])
    return running_figures(table["x"], table["outp"] - table["outn"])


def running_estimates(tanks, pulls):
    """Each bank code's running frequency: its AC resonance at code 28 plus the pull, interpolated in that
    resonance by a polynomial through the bank codes that were run and held beyond them. A bank code whose
    conductance at code 28 is not negative does not run and gets 0."""
    x = [tanks[bank]["f28"] / 1e9 for bank in pulls]
    if len(set(x)) != len(x):
        raise TuneError("the bank codes that were run share a resonance")
    fit = np.polyfit(x, [pulls[bank] for bank in pulls], len(x) - 1)
    estimates = {}
    for bank, tank in tanks.items():
        place = min(max(tank["f28"] / 1e9, min(x)), max(x))
        estimates[bank] = tank["f28"] + float(np.polyval(fit, place)) if tank["g28"] < 0 else 0.0
    return estimates


# correction table

def read_table(text):
    """Each bank code's correction (Hz) and the budget's two corner terms (Hz) from the generated package."""
    corrections = {}
    for match in re.finditer(r"^\s*4'd(\d+): correction = (-?)10'sd(\d+);", text, re.M):
        bank, sign, quarters = int(match[1]), match[2], int(match[3])
        if bank in corrections:
            raise TuneError(f"bank code {bank} has two corrections")
        corrections[bank] = (-1 if sign else 1) * quarters * COUNT_HZ / 4
    if sorted(corrections) != list(range(BANKS)):
        raise TuneError(f"the correction table has bank codes {sorted(corrections)}, not 0 to {BANKS - 1}")
    budget = re.search(r"^// budget: spread_mhz=(\d+\.?\d*) pull_mhz=(\d+\.?\d*)$", text, re.M)
    if not budget:
        raise TuneError("the correction table has no budget line")
    return corrections, float(budget[1]) * 1e6, float(budget[2]) * 1e6


# judging

def ranked(receive, channel):
    """Bank codes from the nearest receive frequency to the channel to the farthest, lower code first on a tie."""
    return sorted(receive, key=lambda bank: (abs(receive[bank] - channel), bank))


def judge(receive, channel, chosen, budget):
    """Whether the chosen bank code passes: the nearest by the receive frequencies, or the next nearest where the
    channel lies within budget of the midpoint between the two. Also the chosen code's excess distance (Hz) over
    the nearest one's."""
    if chosen not in receive:
        raise TuneError(f"bank code {chosen} is no bank code")
    nearest, following = ranked(receive, channel)[:2]
    excess = abs(receive[chosen] - channel) - abs(receive[nearest] - channel)
    if chosen == nearest:
        return True, excess
    middle = (receive[nearest] + receive[following]) / 2
    return chosen == following and abs(channel - middle) <= budget, excess


def channel_results(text, channels):
    """{channel: (bank, done, no_fdiv)} from the testbench's output, every channel present once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(bank|code|done|no_fdiv|periods)_(\d+) = (\d+)", line.strip())
        if match:
            found.setdefault(int(match[2]), {})[match[1]] = int(match[3])
        elif line.strip() and not line.startswith("- "):
            raise TuneError(f"the testbench printed a line that can't be read: {line!r}")
    if sorted(found) != list(channels):
        raise TuneError(f"the testbench reported channels {sorted(found)[:5]}..., not {list(channels)[:5]}...")
    results = {}
    for channel, values in found.items():
        if sorted(values) != ["bank", "code", "done", "no_fdiv", "periods"]:
            raise TuneError(f"channel {channel} lacks some of its results: {values}")
        results[channel] = (values["bank"], bool(values["done"]), bool(values["no_fdiv"]))
    return results


# logic on the model

def model_parameters(folder, corner, running):
    """The search case of the corner with this run's tune_f. Its tank, compression and quench tables only serve
    the search after the tuning."""
    base = CASES / f"corner_{corner}.txt"
    values = params.read(base)
    values["tune_f"] = [running[bank] for bank in range(BANKS)]
    path = folder / "tune_params.txt"
    params.write(path, values, [f"{base.relative_to(ROOT)} with tune_f from the tuning bench at {corner}"])
    return path


def calibrate(folder, parameters, channels=CHANNELS):
    """srx_cal on the model for every channel: {channel: (bank, done, no_fdiv)}."""
    objects = folder / "tune_obj"
    search.run(["verilator", "--binary", "--timing", "-j", "1", "-O3", "-Wno-fatal", "--timescale", "1ps/1ps",
         "--top-module", "tune_tb", "-Mdir", str(objects), "-o", "tune_tb", *map(str, SOURCES)], folder)
    first, last, stride = channels
    text = search.run([str(objects / "tune_tb"), f"+params={parameters}", f"+first={first}", f"+last={last}",
                f"+stride={stride}"], folder)
    (folder / "tune_tb.log").write_text(text)
    return channel_results(text, range(first, last + 1, stride))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--all-banks", action="store_true",
                        help="run the running tank at every bank code as well, for the correction table")
    options = parser.parse_args()
    bench = params.hand_bench(options.corner)
    clock = ngspice.cpu_seconds()

    tanks = small_signal(bench)
    for bank, tank in tanks.items():
        print(f"critical_code_b{bank} = {-1 if tank['code'] is None else tank['code']}")
        print(f"g28_us_b{bank} = {tank['g28'] * 1e6:.2f}")
        print(f"f28_mhz_b{bank} = {tank['f28'] / 1e6:.3f}")
        if tank["frx"] is not None:
            print(f"frx_mhz_b{bank} = {tank['frx'] / 1e6:.3f}")
    print(f"cpu_ac_s = {ngspice.cpu_seconds() - clock:.1f}")
    clock = ngspice.cpu_seconds()

    pulls = {}
    for bank in run_banks(tanks):
        frequency, amplitude = measure_running(bench, bank)
        pulls[bank] = frequency - tanks[bank]["f28"]
        print(f"run_mhz_b{bank} = {frequency / 1e6:.3f}")
        print(f"run_amplitude_v_b{bank} = {amplitude:.4g}")
        print(f"pull_mhz_b{bank} = {pulls[bank] / 1e6:.3f}")
    running = running_estimates(tanks, pulls)
    for bank in range(BANKS):
        print(f"tune_f_mhz_b{bank} = {running[bank] / 1e6:.3f}")
    if options.all_banks:
        for bank in [bank for bank in range(BANKS) if tanks[bank]["g28"] < RUN_MARGIN_S]:
            own = measure_running(bench, bank)[0] if bank not in pulls else tanks[bank]["f28"] + pulls[bank]
            print(f"own_run_mhz_b{bank} = {own / 1e6:.3f}")
            print(f"own_pull_mhz_b{bank} = {(own - tanks[bank]['f28']) / 1e6:.3f}")
    print(f"cpu_run_s = {ngspice.cpu_seconds() - clock:.1f}")
    clock = ngspice.cpu_seconds()

    corrections, spread, pull_spread = read_table(TABLE.read_text())
    budget = COUNT_HZ + spread + pull_spread
    receive = {bank: tank["frx"] for bank, tank in tanks.items() if tank["frx"] is not None}
    for bank in receive:
        if running[bank] > 0:
            error = running[bank] + corrections[bank] - receive[bank]
            print(f"estimate_error_mhz_b{bank} = {error / 1e6:.3f}")
    results = calibrate(bench.folder, model_parameters(bench.folder, bench.corner, running))
    failures, worst_excess, worst_offset = 0, 0.0, 0.0
    for channel, (bank, done, lost) in results.items():
        frequency = channel * COUNT_HZ
        passed, excess = judge(receive, frequency, bank, budget)
        if not (passed and done and not lost):
            failures += 1
            print(f"note: channel {channel} ({frequency / 1e6:.2f} MHz): bank code {bank}, done {int(done)}, "
                  f"no_fdiv {int(lost)}, nearest {ranked(receive, frequency)[:2]}")
        worst_excess = max(worst_excess, excess)
        worst_offset = max(worst_offset, abs(receive[bank] - frequency))
    print(f"channels = {len(results)}")
    print(f"failures = {failures}")
    print(f"worst_excess_mhz = {worst_excess / 1e6:.3f}")
    print(f"worst_offset_mhz = {worst_offset / 1e6:.3f}")
    print(f"budget_mhz = {budget / 1e6:.3f}")
    print(f"budget_count_mhz = {COUNT_HZ / 1e6:.3f}")
    print(f"budget_spread_mhz = {spread / 1e6:.3f}")
    print(f"budget_pull_mhz = {pull_spread / 1e6:.3f}")
    print(f"cpu_logic_s = {ngspice.cpu_seconds() - clock:.1f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    ngspice.run_bench(main, "tune", (measure.MeasureError, critical.CriticalError, search.BenchError))
