"""Interim start-up search: the kicked amplitude at 1 us predicted from AC, checked by kicked transistor runs."""

import dataclasses
import math

TOP = 31


class SearchError(Exception):
    """The search ended without a quiet code under a loud one, or its AC input can't be used."""


@dataclasses.dataclass
class Found:
    code: int
    amp_found_mv: float
    amp_next_mv: float
    trials: dict
    start: int = -1
    predicted: dict = dataclasses.field(default_factory=dict)


def check_codes(table):
    codes = sorted(table)
    if not codes or codes != list(range(len(codes))):
        raise SearchError(f"the AC estimate needs every code from 0, not {codes}")
    return codes


def critical_estimate(conductances):
    """The highest code whose net tank conductance is still positive, or -1 when code 0 is already past critical."""
    codes = check_codes(conductances)
    below = [code for code in codes if conductances[code] > 0]
    return max(below, default=-1)


def kick_projection(frequency, capacitance, amps, width, edge):
    """Peak tank voltage that a trapezoidal current pulse leaves at the resonance: its spectrum at f0 over C.
    width runs from the middle of the rising edge to the middle of the falling one."""
    if not (frequency > 0 and capacitance > 0 and amps > 0 and width > 0 and edge >= 0):
        raise SearchError(f"no kick projection for f0 {frequency:.4g} Hz, C {capacitance:.4g} F")
    omega = 2 * math.pi * frequency
    spread = math.sin(omega * edge / 2) / (omega * edge / 2) if edge else 1.0
    return amps * abs(2 * math.sin(omega * width / 2) * spread) / (omega * capacitance)


def predicted_amplitudes(tanks, kick_v, window):
    """Tank amplitude in mV over the verdict window of each code, grown or decayed at the small-signal rate
    G_net / 2C from kick_v. tanks is {code: (f0, G_net, C)}, window (start, stop) in s after the kick."""
    codes = check_codes(tanks)
    values = [tanks[code] for code in codes]
    if not all(math.isfinite(number) for value in values for number in value) or min(value[2] for value in values) <= 0:
        raise SearchError("the AC estimate has a missing or non-positive figure")
    if any(values[index + 1][1] > values[index][1] for index in range(len(values) - 1)):
        raise SearchError("the net tank conductance does not fall with the code, so the DAC or the AC is broken")
    amplitudes = {}
    for code, (_, conductance, capacitance) in zip(codes, values):
        rate = -conductance / (2 * capacitance)
        exponent = min(max(rate * window[0], rate * window[1]), 600.0)
        amplitudes[code] = kick_v * math.exp(exponent) * 1e3
    return amplitudes


def predicted_code(amplitudes, quiet_mv=100.0):
    """The highest code predicted quiet, or -1 when code 0 is already predicted loud."""
    codes = check_codes(amplitudes)
    return max((code for code in codes if amplitudes[code] < quiet_mv), default=-1)


def search(start, trial, quiet_mv=100.0, limit=8):
    """Move by one code from start until a quiet code lies under a loud one. trial(code) gives the kicked amplitude in mV."""
    amplitudes = {}
    code = min(max(start, 0), TOP)
    for _ in range(limit):
        amplitudes[code] = amplitude = trial(code)
        if amplitude < quiet_mv:
            if code == TOP:
                raise SearchError(f"code {TOP} is quiet ({amplitude:.3g} mV), so the DAC can't reach critical")
            above = amplitudes.get(code + 1)
            if above is not None and above >= quiet_mv:
                return Found(code, amplitude, above, amplitudes, start)
            code += 1
        else:
            if code == 0:
                raise SearchError(f"code 0 is loud ({amplitude:.3g} mV), so the pedestal alone is past critical")
            below = amplitudes.get(code - 1)
            if below is not None and below < quiet_mv:
                return Found(code - 1, below, amplitude, amplitudes, start)
            code -= 1
    raise SearchError(f"no quiet and loud pair after {limit} trials: {amplitudes}")
