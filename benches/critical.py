"""The critical code from the AC of every code, and the kick's projection onto the tank."""

import math

TOP = 31


class CriticalError(Exception):
    """The AC figures or the kick's tank can't be used."""


def check_codes(table):
    codes = sorted(table)
    if not codes or codes != list(range(len(codes))):
        raise CriticalError(f"the AC estimate needs every code from 0, not {codes}")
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
        raise CriticalError(f"no kick projection for f0 {frequency:.4g} Hz, C {capacitance:.4g} F")
    omega = 2 * math.pi * frequency
    spread = math.sin(omega * edge / 2) / (omega * edge / 2) if edge else 1.0
    return amps * abs(2 * math.sin(omega * width / 2) * spread) / (omega * capacitance)
