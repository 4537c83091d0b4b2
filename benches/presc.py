"""Prescaler bench: srx_presc alone, driven from the tank's source impedance, loaded by a standard-cell input."""

import sys

import numpy as np

import frontend
import measure
import ngspice

RATIO = 16
OUTPUT_PERIODS = 8
SETTLE_PERIODS = 2
SOURCE_OHMS = 275.0
STEP = 5e-12
TUNE_RISE = 0.5e-9
# the range to divide: the corner's lowest bank frequency to 10% above its highest
HIGH_SHARE = 1.1
# grid steps from each end, outward while it divides, inward until it does
OUTWARD = [0.03e9, 0.1e9, 0.3e9, 0.6e9, 0.9e9]
INWARD = [0.05e9, 0.1e9, 0.2e9, 0.3e9]
# amplitude bisected from 0.1 to 1 of the tuning amplitude, to 0.9 / 64
SHARE_LOW = 0.1
SHARE_STEPS = 6

# Smallest tank amplitude in the tuning mode (V, peak differential: half the peak-to-peak of OUTP less OUTN over
# the last 40 ns), at ss_hot bank code 9, counted at code 30, over every bank code that srx_tune counts at the four
# corners (python3 benches/tune.py CORNER --all-banks at commit e8fd349: loaded core with the prescaler running,
# extracted core). The other corners' smallest are 0.183 to 0.196 V. ss_hot's bank code 10 first runs at code
# 30, so srx_tune passes it over and its 76 mV never reaches the prescaler's count.
TUNING_AMPLITUDE = 0.1451


class PrescalerError(measure.MeasureError):
    """The prescaler's record can't give a verdict."""


def division(t, tank, fdiv, vdd, ratio=RATIO, periods=OUTPUT_PERIODS, skip=SETTLE_PERIODS):
    """Whether every one of the first periods output periods, after skip, spans exactly ratio input periods, and
    the input periods counted in each. Input periods run between rising zero crossings of the differential tank,
    output periods between rising crossings of FDIV at mid-supply. An FDIV that stops toggling or never reaches
    both rails divides wrongly; a tank that never crosses zero is no input and fails."""
    t, tank, fdiv = (np.asarray(x, dtype=float) for x in (t, tank, fdiv))
    if not (t.shape == tank.shape == fdiv.shape) or t.size < 2 or not np.all(np.isfinite([tank, fdiv])):
        raise PrescalerError("the prescaler's record is garbled")
    if not np.all(np.diff(t) >= 0):
        raise PrescalerError("the prescaler's record does not run forward in time")
    # ngspice writes a time point twice at some breakpoints; the later sample stands
    kept = np.append(np.diff(t) > 0, True)
    t, tank, fdiv = t[kept], tank[kept], fdiv[kept]
    inputs = measure.crossings(t, tank, 0.0, rising=True)
    if inputs.size < 2:
        raise PrescalerError("the tank input never oscillates")
    outputs = measure.crossings(t, fdiv, vdd / 2, rising=True)
    outputs = outputs[skip:skip + periods + 1]
    if outputs.size < periods + 1 or outputs[-1] > inputs[-1]:
        return False, []
    counts = [int(np.count_nonzero((inputs >= first) & (inputs < last))) for first, last in zip(outputs, outputs[1:])]
    window = (t >= outputs[0]) & (t <= outputs[-1])
    swing = fdiv[window].min() < 0.1 * vdd and fdiv[window].max() > 0.9 * vdd
    return swing and all(count == ratio for count in counts), counts


def deck(frequency, amplitude, tune, vdd, stop):
    """srx_presc between two 275 ohm halves of a differential sine about VDD, FDIV into a standard-cell input
    (sg13g2_inv_1) with its wire, TUNE through 1 kohm from its source. The supply current is averaged over the
    last whole input periods of the second half."""
    half = amplitude / 2
    periods = int(stop * frequency / 2)
    return f"""vdd vdd 0 {vdd:g}
{tune_source(tune, vdd)}
rtune tunes tune 1k
vsp emfp 0 dc {vdd:g} sin({vdd:g} {half:g} {frequency:.6g} 0 0 0)
vsn emfn 0 dc {vdd:g} sin({vdd:g} {-half:g} {frequency:.6g} 0 0 0)
rsp emfp outp {SOURCE_OHMS:g}
rsn emfn outn {SOURCE_OHMS:g}
xpresc outp outn tune fdiv vdd 0 srx_presc
xloadn load fdiv 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xloadp load fdiv vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xwload fdiv 0 cparasitic c=4f
.options method=gear
.control
set num_threads=1
set wr_singlescale
save v(outp) v(outn) v(fdiv) vdd#branch
tran {STEP:g} {stop:.6g} 0 {STEP:g}
let tank = v(outp) - v(outn)
wrdata presc.txt tank v(fdiv)
meas tran idd avg vdd#branch from={stop - periods / frequency:.6g} to={stop:.6g}
.endc
"""


def tune_source(tune, vdd, name="vtune"):
    """TUNE's source. A high TUNE rises 0.5 ns into the run: at ss_cold the operating point of the running
    prescaler does not converge (its latches and dynamic nodes), while the one with TUNE low does."""
    if tune:
        return f"{name} tunes 0 pwl(0 0 {TUNE_RISE:g} 0 {TUNE_RISE + 100e-12:g} {vdd:g})"
    return f"{name} tunes 0 dc 0"


def tuning_core(bank, code, vdd):
    """The loaded core in the tuning mode: CAL mode at the bank and DAC code with TUNE rising at the start, so the
    prescaler runs and loads the tank as it does while counting."""
    core = frontend.loaded_core(bank, code, vdd, cal=1)
    static = "vltune tunes 0 dc 0\n"
    if static not in core:
        raise PrescalerError("the loaded core has no TUNE source to replace")
    return core.replace(static, tune_source(1, vdd, "vltune") + "\n")


def stop_time(frequency):
    """Long enough for the settling periods, the counted ones and one more."""
    return (SETTLE_PERIODS + OUTPUT_PERIODS + 2) * RATIO / frequency


def trial(bench, frequency, amplitude):
    """(divides correctly, supply current in A) at one frequency and differential amplitude."""
    stop = stop_time(frequency)
    text = bench.run(f"presc_{frequency / 1e6:.0f}_{amplitude * 1e3:.0f}", deck(frequency, amplitude, 1, bench.vdd, stop))
    record = measure.read_table(bench.folder / "presc.txt", ["tank", "fdiv"])
    correct, _ = division(record["x"], record["tank"], record["fdiv"], bench.vdd)
    return correct, -measure.parse_values(text, ["idd"])["idd"]


def bank_range(bench):
    """The frequencies that the prescaler must divide at the bench's corner (Hz): the lowest bank frequency and 10%
    above the highest, from the bank's AC at DAC code 16."""
    _, frequencies = frontend.select_bank(bench)
    return min(frequencies.values()), HIGH_SHARE * max(frequencies.values())


def margins(low, high, f_low, f_high):
    """Margins (Hz) of the lowest and highest frequencies divided past the ends of the range, negative where the
    prescaler stops inside it; None where it divides at no frequency tried from that end."""
    return (None if low is None else f_low - low), (None if high is None else high - f_high)


def edge(passes, start, outward, inward):
    """The last frequency that divides, walking outward from start while it passes, or inward from it until it
    does. None when even the last inward step fails."""
    if passes(start):
        found = start
        for frequency in outward:
            if not passes(frequency):
                break
            found = frequency
        return found
    for frequency in inward:
        if passes(frequency):
            return frequency
    return None


def smallest(passes, low, high, steps):
    """The smallest share from low to high that divides, bisected to (high - low) / 2**steps; None when high
    fails. Division is taken to hold at every share above one that divides, as it does at one frequency on a
    divider's sensitivity curve."""
    if not passes(high):
        return None
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def off(bench, frequency, amplitude):
    """Supply current (A) and the largest |FDIV| (V) with TUNE low and the tank driven."""
    stop = 20 / frequency
    text = bench.run("presc_off", deck(frequency, amplitude, 0, bench.vdd, stop))
    record = measure.read_table(bench.folder / "presc.txt", ["tank", "fdiv"])
    return -measure.parse_values(text, ["idd"])["idd"], float(np.max(np.abs(record["fdiv"])))


def main():
    bench = ngspice.Bench(sys.argv[1] if len(sys.argv) > 1 else "tt")
    amplitude = TUNING_AMPLITUDE
    currents, divided = {}, {}

    def at_amplitude(frequency):
        divided[frequency], currents[frequency] = trial(bench, frequency, amplitude)
        return divided[frequency]

    f_low, f_high = bank_range(bench)
    print(f"range_low_ghz = {f_low / 1e9:.4f}")
    print(f"range_high_ghz = {f_high / 1e9:.4f}")

    def at_share(share):
        if share == 1.0 and f_high in divided:
            return divided[f_high]
        return trial(bench, f_high, share * amplitude)[0]

    high = edge(at_amplitude, f_high, [f_high + step for step in OUTWARD], [f_high - step for step in INWARD])
    low = edge(at_amplitude, f_low, [f_low - step for step in OUTWARD], [f_low + step for step in INWARD])
    least = smallest(at_share, SHARE_LOW, 1.0, SHARE_STEPS)
    print(f"tuning_amp_mv = {amplitude * 1e3:.4g}")
    low_margin, high_margin = margins(low, high, f_low, f_high)
    if high is not None:
        print(f"f_high_ghz = {high / 1e9:.4g}")
        print(f"f_high_margin_mhz = {high_margin / 1e6:.4g}")
    if low is not None:
        print(f"f_low_ghz = {low / 1e9:.4g}")
        print(f"f_low_margin_mhz = {low_margin / 1e6:.4g}")
    if least is not None:
        print(f"amp_least_mv = {least * amplitude * 1e3:.4g}")
        print(f"amp_ratio = {least:.4f}")
    print(f"i_run_ua = {currents[f_high] * 1e6:.4g}")
    current, level = off(bench, f_high, amplitude)
    print(f"i_off_ua = {current * 1e6:.4g}")
    print(f"fdiv_off_mv = {level * 1e3:.4g}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    ngspice.run_bench(main, "presc", (measure.MeasureError,))
