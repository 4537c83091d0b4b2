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
import presc
import search

ROOT = ngspice.ROOT
BANKS = params.BANKS
TOP = critical.TOP
# The count is taken CODES_ABOVE codes past the lowest code that runs, where start-up is sure and the swing is
# still held by compression, so the pull from the small-signal resonance stays small at every corner.
CODES_ABOVE = 2
CASES = ROOT / "tests" / "cases" / "search"
TABLE = ROOT / "rtl" / "srx_tune_table.sv"
SOURCES = [TABLE, ROOT / "rtl" / "srx_tune.sv", ROOT / "rtl" / "srx_search.sv", ROOT / "rtl" / "srx_cal.sv",
           ROOT / "model" / "srx_model.sv", ROOT / "benches" / "tune_tb.sv"]

# start from noise
# srx_tune waits START_ALLOWED after setting a trial code before it looks at FDIV. A tank grows from its
# thermal noise, sqrt(kT/C), to the prescaler's input level at the rate -G/2C, so a code that runs with less
# negative conductance than that allows is not found, and the next one is.
START_ALLOWED = 24 * 200e-9
PRESCALER_V = 0.1
BOLTZMANN = 1.380649e-23
NOISE_KELVIN = 300.0

# CAL mode's AC sweep, wide enough for both ends of the band at every corner
AC_START = 2.1e9
AC_STOP = 2.75e9
AC_POINTS = 66

# The running tank settles from its start in three equal windows, and its frequency is carried to the final value
# as a one-pole settling. Two windows that already agree within RUN_SETTLED_HZ need no settling, and a creep
# that is no one-pole settling is taken as it stands once the last two windows agree within RUN_CREEP_HZ. The
# step across the tank starts it at about the swing that compression holds near critical.
RUN_STEP = 10e-12
RUN_STOP = 180e-9
RUN_WINDOWS = [(60e-9, 100e-9), (100e-9, 140e-9), (140e-9, 180e-9)]
RUN_SETTLED_HZ = 0.05e6
RUN_CREEP_HZ = 0.25e6
START_AMPS = 1.5e-3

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
    """{(bank, code): (resonance Hz, net conductance S, capacitance F)} for each setting."""
    bench.run(name, ac_deck(settings, bench.vdd))
    found = {}
    for bank, code in settings:
        found[bank, code] = params.tank_file(bench.folder, bank, code)[:3]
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


def critical_table(bench, prefix):
    """bisect_critical of every bank code on AC runs of the loaded core named PREFIX_ac_stepN, and every
    {(bank, code): (resonance Hz, net conductance S, capacitance F)} measured on the way."""
    table = {}
    steps = []

    def measure_codes(codes):
        found = measure_ac(bench, f"{prefix}_ac_step{len(steps)}", sorted(codes.items()))
        steps.append(len(found))
        table.update(found)
        return {bank: found[bank, code][1] for bank, code in codes.items()}

    return bisect_critical(measure_codes, range(BANKS)), table


def start_time(conductance, capacitance):
    """Time for a tank of this net conductance (S, negative) to grow from its thermal noise to PRESCALER_V, or
    infinity where it does not grow."""
    if conductance >= 0:
        return math.inf
    noise = math.sqrt(BOLTZMANN * NOISE_KELVIN / capacitance)
    return 2 * capacitance / -conductance * math.log(PRESCALER_V / noise)


def tuning_codes(critical_code, tanks):
    """The lowest code that starts within START_ALLOWED and the code counted at, from the critical code and
    {code: (resonance, conductance, capacitance)} past it. None where no code starts early enough to leave
    CODES_ABOVE codes above it."""
    for lowest in range(critical_code + 1, TOP + 1):
        if lowest not in tanks:
            raise TuneError(f"code {lowest} was not measured")
        _, conductance, capacitance = tanks[lowest]
        if start_time(conductance, capacitance) <= START_ALLOWED:
            # srx_tune passes over a bank code with no room above its lowest running code
            return (lowest, lowest + CODES_ABOVE) if lowest + CODES_ABOVE <= TOP else None
    return None


def small_signal(bench, log=print):
    """For every bank code: the parked code (the highest whose net conductance is positive) and its resonance,
    the lowest code that starts in time, its start time, and the resonance and conductance of the code counted
    at. A bank code that no code tunes gets None."""
    critical_codes, table = critical_table(bench, "tune")
    wanted = sorted({(bank, code) for bank, parked in critical_codes.items() if parked is not None
                     for code in range(parked + 1, min(parked + 3 + CODES_ABOVE, TOP + 1))} - set(table))
    table.update(measure_ac(bench, "tune_ac_past", wanted))
    log(f"ac_settings = {len(table)}")

    tanks = {}
    for bank, parked in critical_codes.items():
        codes = {code: table[key] for key in table if key[0] == bank for code in [key[1]]}
        found = None if parked is None else tuning_codes(parked, codes)
        if found is None:
            tanks[bank] = None
            continue
        lowest, counted = found
        tanks[bank] = {"parked": parked, "frx": codes[parked][0], "lowest": lowest, "counted": counted,
                       "start": start_time(codes[lowest][1], codes[lowest][2]),
                       "f_ac": codes[counted][0], "g_ac": codes[counted][1]}
    return tanks


def run_banks(tanks):
    """The bank codes to run: the lowest and the highest that are counted CODES_ABOVE codes past their lowest
    code, and the one midway between them. A bank code counted at the top code sits nearer critical, and its
    pull is held from its neighbours."""
    tuned = [bank for bank in sorted(tanks)
             if tanks[bank] is not None and tanks[bank]["counted"] == tanks[bank]["lowest"] + CODES_ABOVE]
    if len(tuned) < 3:
        raise TuneError(f"only bank codes {tuned} tune {CODES_ABOVE} codes past their lowest running code")
    first, last = tuned[0], tuned[-1]
    middle = min(tuned, key=lambda bank: (abs(2 * bank - first - last), bank))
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


def run_deck(bank, code, vdd):
    """The loaded core in tuning mode at one bank and DAC code, the prescaler running, started by a current step
    across the tank."""
    start = f"istart outn outp dc 0 pulse(0 {START_AMPS:g} 1n 100p 100p 0.9n 1)"
    return f"""{presc.tuning_core(bank, code, vdd)}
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


def measure_running(bench, bank, code):
    bench.run(f"tune_run_{bank}", run_deck(bank, code, bench.vdd))
    table = measure.read_table(bench.folder / f"tune_run_{bank}.txt", ["outp", "outn"])
    return running_figures(table["x"], table["outp"] - table["outn"])


def running_estimates(tanks, pulls):
    """Each bank code's running frequency at its counted code: the AC resonance there plus the pull,
    interpolated in that resonance by a polynomial through the bank codes that were run and held beyond them.
    A bank code that does not tune gets 0."""
    x = [tanks[bank]["f_ac"] / 1e9 for bank in pulls]
    if len(set(x)) != len(x):
        raise TuneError("the bank codes that were run share a resonance")
    fit = np.polyfit(x, [pulls[bank] for bank in pulls], len(x) - 1)
    estimates = {}
    for bank, tank in tanks.items():
        if tank is None:
            estimates[bank] = 0.0
            continue
        place = min(max(tank["f_ac"] / 1e9, min(x)), max(x))
        estimates[bank] = tank["f_ac"] + float(np.polyval(fit, place))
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
    """{channel: (bank, done, no_fdiv)} from the testbench's output, every channel present once, and {bank: DAC
    code of its count window, -1 where none}."""
    found, counted = {}, {}
    for line in text.splitlines():
        match = re.fullmatch(r"(bank|code|done|no_fdiv|periods)_(\d+) = (\d+)", line.strip())
        window = re.fullmatch(r"counted_b(\d+) = (-?\d+)", line.strip())
        if match:
            found.setdefault(int(match[2]), {})[match[1]] = int(match[3])
        elif window:
            counted[int(window[1])] = int(window[2])
        elif line.strip() and not line.startswith("- "):
            raise TuneError(f"the testbench printed a line that can't be read: {line!r}")
    if sorted(found) != list(channels):
        raise TuneError(f"the testbench reported channels {sorted(found)[:5]}..., not {list(channels)[:5]}...")
    if sorted(counted) != list(range(BANKS)):
        raise TuneError(f"the testbench reported the count's code for bank codes {sorted(counted)}")
    results = {}
    for channel, values in found.items():
        if sorted(values) != ["bank", "code", "done", "no_fdiv", "periods"]:
            raise TuneError(f"channel {channel} lacks some of its results: {values}")
        results[channel] = (values["bank"], bool(values["done"]), bool(values["no_fdiv"]))
    return results, counted


# logic on the model

def model_parameters(folder, corner, tanks, running):
    """The search case of the corner with this run's tuning tables. Its tank, compression and quench tables only
    serve the search after the tuning."""
    base = CASES / f"corner_{corner}.txt"
    values = params.read(base)
    values["tune_code"] = [TOP + 1 if tanks[bank] is None else tanks[bank]["lowest"] for bank in range(BANKS)]
    values["tune_start"] = [0.0 if tanks[bank] is None else tanks[bank]["start"] for bank in range(BANKS)]
    values["tune_f"] = [running[bank] for bank in range(BANKS)]
    path = folder / "tune_params.txt"
    params.write(path, values, [f"{base.relative_to(ROOT)} with the tuning tables from the tuning bench at {corner}"])
    return path


def calibrate(folder, parameters, channels=CHANNELS):
    """srx_cal on the model for every channel: {channel: (bank, done, no_fdiv)}, and each bank code's counted
    DAC code."""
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
    bench = ngspice.Bench(options.corner, ROOT / "build" / "runs" / f"tune_{options.corner}")
    clock = ngspice.cpu_seconds()

    tanks = small_signal(bench)
    for bank, tank in tanks.items():
        if tank is None:
            print(f"lowest_code_b{bank} = {TOP + 1}")
            continue
        print(f"parked_code_b{bank} = {tank['parked']}")
        print(f"frx_mhz_b{bank} = {tank['frx'] / 1e6:.3f}")
        print(f"lowest_code_b{bank} = {tank['lowest']}")
        print(f"start_us_b{bank} = {tank['start'] * 1e6:.3f}")
        print(f"counted_code_b{bank} = {tank['counted']}")
        print(f"g_counted_us_b{bank} = {tank['g_ac'] * 1e6:.2f}")
        print(f"f_counted_mhz_b{bank} = {tank['f_ac'] / 1e6:.3f}")
    tuned = [bank for bank in range(BANKS) if tanks[bank] is not None]
    print(f"start_worst_us = {max(tanks[bank]['start'] for bank in tuned) * 1e6:.3f}")
    print(f"cpu_ac_s = {ngspice.cpu_seconds() - clock:.1f}")
    clock = ngspice.cpu_seconds()

    pulls, amplitudes = {}, {}
    for bank in run_banks(tanks):
        frequency, amplitudes[bank] = measure_running(bench, bank, tanks[bank]["counted"])
        pulls[bank] = frequency - tanks[bank]["f_ac"]
        print(f"run_mhz_b{bank} = {frequency / 1e6:.3f}")
        print(f"run_amplitude_v_b{bank} = {amplitudes[bank]:.4g}")
        print(f"pull_mhz_b{bank} = {pulls[bank] / 1e6:.3f}")
    running = running_estimates(tanks, pulls)
    for bank in range(BANKS):
        print(f"tune_f_mhz_b{bank} = {running[bank] / 1e6:.3f}")
    if options.all_banks:
        for bank in tuned:
            if bank not in pulls:
                frequency, amplitudes[bank] = measure_running(bench, bank, tanks[bank]["counted"])
            else:
                frequency = tanks[bank]["f_ac"] + pulls[bank]
            print(f"own_run_mhz_b{bank} = {frequency / 1e6:.3f}")
            print(f"own_pull_mhz_b{bank} = {(frequency - tanks[bank]['f_ac']) / 1e6:.3f}")
            print(f"own_amplitude_v_b{bank} = {amplitudes[bank]:.4g}")
    print(f"run_amplitude_min_v = {min(amplitudes.values()):.4g}")
    print(f"cpu_run_s = {ngspice.cpu_seconds() - clock:.1f}")
    clock = ngspice.cpu_seconds()

    corrections, spread, pull_spread = read_table(TABLE.read_text())
    budget = COUNT_HZ + spread + pull_spread
    receive = {bank: tanks[bank]["frx"] for bank in tuned}
    for bank in tuned:
        error = running[bank] + corrections[bank] - receive[bank]
        print(f"estimate_error_mhz_b{bank} = {error / 1e6:.3f}")
    results, counted = calibrate(bench.folder, model_parameters(bench.folder, bench.corner, tanks, running))
    failures, worst_excess, worst_offset = 0, 0.0, 0.0
    for bank in range(BANKS):
        wanted = -1 if tanks[bank] is None else tanks[bank]["counted"]
        if counted[bank] != wanted:
            failures += 1
            print(f"note: bank code {bank} was counted at code {counted[bank]}, not {wanted}")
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
