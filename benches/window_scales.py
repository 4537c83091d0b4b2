"""Sawtooth scales of the model bench's window cases, fitted to the crossings' quench runs."""

import argparse
import sys
from pathlib import Path

import numpy as np

import crossings
import frontend
import measure
import params

ROOT = Path(__file__).resolve().parent.parent

# window case: the crossing, and the sign-off corner whose model runs it
CASES = {
    "window_short": (("ss_wcs", 1.32, -40), ("ss_cold", 1.08, -40)),
    "window_long": (("ss_bcs", 1.08, 125), ("ss_hot", 1.08, 125)),
}

STEP = 1e-9
STRETCHES = np.arange(0.5, 2.0, 1e-3)


class ScaleError(Exception):
    """A run can't give its sawtooth, or the fit has nothing to hold on to."""


def run_folder(base, corner, vdd, temp):
    """The one run folder of the quench bench under the folder that benches/crossings.py gives the case."""
    spec = base / f"quench-{corner}-{vdd:g}-{temp:g}" / "spec" / "quench"
    try:
        folders = [folder for folder in spec.iterdir() if crossings.FOLDER.match(folder.name)]
    except OSError as error:
        raise ScaleError(f"no quench run at {corner} {vdd:g} V {temp:g} C: {error}") from None
    if len(folders) != 1:
        raise ScaleError(f"{spec}: {len(folders)} run folders, one expected")
    return folders[0]


def sawtooth(folder, period=frontend.PERIOD):
    """The stage's current over the DAC's CAL current against the time from the QCLK rise of the second period,
    over the whole period, and the length of its high half."""
    match = crossings.FOLDER.match(folder.name)
    if not match:
        raise ScaleError(f"{folder} is not a run folder of a corner, supply and temperature")
    vdd = float(match["vdd"])
    try:
        i_cal = measure.parse_values((folder / "params_quench.log").read_text(), ["i_cal"])["i_cal"]
        record = measure.read_table(folder / "quench.txt", ["qclk", "sclk", "dac", "stage"])
    except (OSError, measure.MeasureError) as error:
        raise ScaleError(f"{folder}: {error}") from None
    t, qclk, stage = record["x"], record["qclk"], record["stage"]
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(qclk)) and np.all(np.isfinite(stage))):
        raise ScaleError(f"{folder}: the quench record is garbled")
    if not i_cal > 0:
        raise ScaleError(f"{folder}: CAL current of {i_cal:.4g} A")
    try:
        rise = params.first_crossing(t, qclk, vdd / 2, True, period / 2)
        fall = params.first_crossing(t, qclk, vdd / 2, False, rise)
    except params.ParamsError as error:
        raise ScaleError(f"{folder}: {error}") from None
    if rise + period > t[-1]:
        raise ScaleError(f"{folder}: the record ends at {t[-1]:.4g} s, before the period from {rise:.4g} s")
    times = np.arange(0, period + STEP / 2, STEP)
    return times, np.interp(times + rise, t, stage) / i_cal, fall - rise


def fit(times, corner, crossing, high):
    """Time stretch and size scale that bring the corner's table onto the crossing's over the high half, in the
    least-squares sense: crossing(t) = size * corner(t / stretch). The RMS of what is left comes third."""
    times, corner, crossing = (np.asarray(x, dtype=float) for x in (times, corner, crossing))
    if not (times.shape == corner.shape == crossing.shape and times.size > 2 and np.all(np.diff(times) > 0)):
        raise ScaleError("the two tables must share one rising time base")
    if not (np.all(np.isfinite(corner)) and np.all(np.isfinite(crossing))):
        raise ScaleError("a table is garbled")
    inside = times <= high
    target = crossing[inside]
    if inside.sum() < 3 or np.ptp(target) <= 0 or np.ptp(corner[inside]) <= 0:
        raise ScaleError("no sawtooth in the high half to fit")

    def solve(stretch):
        shape = np.interp(times[inside] / stretch, times, corner)
        power = shape @ shape
        size = (shape @ target) / power if power > 0 else 0.0
        return float(np.sum((target - size * shape) ** 2)), size

    errors = [solve(stretch)[0] for stretch in STRETCHES]
    best = int(np.argmin(errors))
    if best in (0, len(STRETCHES) - 1):
        raise ScaleError(f"the best stretch lies at the end of the search, {STRETCHES[best]:.3g}")

    # golden section between the grid's neighbours
    low, high_end = STRETCHES[best - 1], STRETCHES[best + 1]
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(40):
        left, right = high_end - ratio * (high_end - low), low + ratio * (high_end - low)
        if solve(left)[0] < solve(right)[0]:
            high_end = right
        else:
            low = left
    stretch = (low + high_end) / 2
    error, size = solve(stretch)
    return stretch, size, float(np.sqrt(error / target.size))


def scales(base):
    """{window case: (saw_time, saw_size, RMS left)} from the quench runs under base."""
    found = {}
    for label, (crossing, corner) in CASES.items():
        times, reference, _ = sawtooth(run_folder(base, *corner))
        times_crossing, shifted, high = sawtooth(run_folder(base, *crossing))
        if not np.array_equal(times, times_crossing):
            raise ScaleError(f"{label}: the two tables have different time bases")
        found[label] = fit(times, reference, shifted, high)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("base", nargs="?", type=Path, default=ROOT / "build" / "crossings",
                        help="the folder of benches/crossings.py's runs")
    arguments = parser.parse_args()
    try:
        found = scales(arguments.base)
    except ScaleError as error:
        print(f"window scales failed: {error}", file=sys.stderr)
        return 1
    for label, (stretch, size, left) in found.items():
        print(f"{label}_saw_time = {stretch:.4g}")
        print(f"{label}_saw_size = {size:.4g}")
        print(f"{label}_rms_left = {left:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
