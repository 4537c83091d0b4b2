"""Figures computed from simulation output: bits, separation, power, amplitude, DNL, S11 and resonances."""

import math
import re

import numpy as np


class MeasureError(Exception):
    """The data can't give the figure: missing, garbled or out of range."""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_values(text, names):
    """The last 'name = number' line of each name. A missing name or a failed measure is an error."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", line)
        if match:
            found[match[1].lower()] = float(match[2])
        failed = re.match(r"\s*\.?meas\w*\s+\w+\s+(\w+).*failed", line, re.I) or re.match(r"\s*Error: measure\s+(\w+)", line)
        if failed:
            raise MeasureError(f"the measure {failed[1]} found nothing")
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"no value printed for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def read_table(path, columns):
    """A wrdata file written with wr_singlescale as {name: array}: the x column, then one column a vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if data.shape[1] != 1 + len(columns) or data.shape[0] < 2:
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, not {1 + len(columns)} columns")
    table = {"x": data[:, 0]}
    table.update({name: data[:, index + 1] for index, name in enumerate(columns)})
    return table


def sample(t, y, when):
    """y at time when, by linear interpolation. A time outside the record is an error."""
    t, y = np.asarray(t), np.asarray(y)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the record ({t[0]:.4g} to {t[-1]:.4g} s)")
    return float(np.interp(when, t, y))


def bits_from_levels(levels, vdd):
    """DOUT levels as 0 or 1. A level between 30% and 70% of VDD is no bit."""
    bits = []
    for index, level in enumerate(levels):
        share = level / vdd
        if 0.3 < share < 0.7 or not math.isfinite(share):
            raise MeasureError(f"DOUT of bit {index} is at {share:.0%} of VDD")
        bits.append(int(share >= 0.7))
    return bits


def decode_bits(t, dout, strobes, delay, vdd):
    """DOUT read delay after each strobe, as 0 or 1."""
    return bits_from_levels([sample(t, dout, strobe + delay) for strobe in strobes], vdd)


def bit_errors(sent, received):
    if len(sent) != len(received):
        raise MeasureError(f"{len(received)} bits received for {len(sent)} sent")
    return sum(a != b for a, b in zip(sent, received))


def separation(values, pattern):
    """Mean detector difference of the ones less that of the zeros."""
    if len(values) != len(pattern):
        raise MeasureError(f"{len(values)} detector samples for {len(pattern)} bits")
    ones = [value for value, bit in zip(values, pattern) if bit]
    zeros = [value for value, bit in zip(values, pattern) if not bit]
    if not ones or not zeros:
        raise MeasureError("the pattern needs both ones and zeros")
    return float(np.mean(ones) - np.mean(zeros))


def average(t, y, start, stop):
    """Time average of y over [start, stop], trapezoidal."""
    t, y = np.asarray(t), np.asarray(y)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not inside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([sample(t, y, start)], y[inside], [sample(t, y, stop)]))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (stop - start))


def amplitude(highest, lowest):
    """Peak of an oscillation from the extremes of a window, free of its DC offset. The LNA's current in one
    coil half alone puts about 0.9 mV of DC across the tank."""
    if not (math.isfinite(highest) and math.isfinite(lowest)) or highest < lowest:
        raise MeasureError(f"the window's maximum {highest:.4g} lies below its minimum {lowest:.4g}")
    return (highest - lowest) / 2


def dnl(currents):
    """End-point DNL of each code step, in LSB, and the LSB."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 3 or not np.all(np.isfinite(currents)):
        raise MeasureError("DNL needs three or more finite currents")
    lsb = (currents[-1] - currents[0]) / (currents.size - 1)
    if lsb <= 0:
        raise MeasureError(f"the DAC is not increasing end to end (LSB {lsb:.3g})")
    return np.diff(currents) / lsb - 1, float(lsb)


def dnl_max(currents):
    steps, _ = dnl(currents)
    return float(np.max(np.abs(steps)))


def s11_db(zin, reference=50.0):
    """|S11| in dB of each complex input impedance."""
    zin = np.asarray(zin, dtype=complex)
    gamma = (zin - reference) / (zin + reference)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(gamma))


def resonance(f, z):
    """Frequency of the largest |Z|, refined by a parabola through the three points around it."""
    f, magnitude = np.asarray(f, dtype=float), np.abs(np.asarray(z))
    peak = int(np.argmax(magnitude))
    if peak in (0, len(f) - 1):
        raise MeasureError(f"|Z| peaks at the edge of the sweep ({f[peak] / 1e9:.4g} GHz)")
    y0, y1, y2 = magnitude[peak - 1:peak + 2]
    shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    step = (f[peak + 1] - f[peak - 1]) / 2
    return float(f[peak] + shift * step)


def steps_mhz(frequencies):
    """Largest distance between adjacent codes, in MHz."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size < 2:
        raise MeasureError("the bank needs two or more codes")
    return float(np.max(np.abs(np.diff(frequencies))) / 1e6)


def dbm_to_emf(dbm, resistance=50.0):
    """Peak EMF of a source that delivers this power into a matched load."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (dbm / 10))


def crossings(t, y, level, rising):
    """Times at which y crosses level upwards (rising) or downwards, by linear interpolation."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if t.shape != y.shape or t.size < 2 or not np.all(np.isfinite(y)):
        raise MeasureError("a crossing needs two or more finite samples of equal length")
    above = y >= level
    if rising:
        found = np.flatnonzero(~above[:-1] & above[1:])
    else:
        found = np.flatnonzero(above[:-1] & ~above[1:])
    share = (level - y[found]) / (y[found + 1] - y[found])
    return t[found] + share * (t[found + 1] - t[found])


def dout_delays(t, sclk, dout, vdd, start=0.0):
    """Delay from each SCLK rising edge to the DOUT edge that follows it, for every strobe whose bit changes.
    Both at mid-supply. DOUT may change only once between one strobe and the next. A DOUT that never
    changes gives no delay, and its bits are counted apart."""
    half = vdd / 2
    strobes = crossings(t, sclk, half, rising=True)
    strobes = strobes[strobes >= start]
    if strobes.size == 0:
        raise MeasureError("SCLK has no rising edge")
    edges = np.sort(np.concatenate([crossings(t, dout, half, True), crossings(t, dout, half, False)]))
    edges = edges[edges >= start]
    if edges.size and edges[0] < strobes[0]:
        raise MeasureError(f"DOUT changes at {edges[0]:.4g} s, before the first SCLK rising edge")
    delays = []
    for index, strobe in enumerate(strobes):
        end = strobes[index + 1] if index + 1 < strobes.size else np.inf
        inside = edges[(edges >= strobe) & (edges < end)]
        if inside.size > 1:
            raise MeasureError(f"DOUT changes {inside.size} times after the strobe at {strobe:.4g} s")
        if inside.size:
            delays.append((float(strobe), float(inside[0] - strobe)))
    return delays
