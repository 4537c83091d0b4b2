"""Interim start-up search: an AC estimate of the critical code, checked by kicked transistor runs."""

import dataclasses

TOP = 31


class SearchError(Exception):
    """The search ended without a quiet code under a loud one."""


@dataclasses.dataclass
class Found:
    code: int
    amp_found_mv: float
    amp_next_mv: float
    trials: dict


def critical_estimate(conductances):
    """The highest code whose net tank conductance is still positive, or -1 when code 0 is already past critical."""
    codes = sorted(conductances)
    if codes != list(range(len(codes))) or not codes:
        raise SearchError(f"the AC estimate needs every code from 0, not {codes}")
    below = [code for code in codes if conductances[code] > 0]
    return max(below, default=-1)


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
                return Found(code, amplitude, above, amplitudes)
            code += 1
        else:
            if code == 0:
                raise SearchError(f"code 0 is loud ({amplitude:.3g} mV), so the pedestal alone is past critical")
            below = amplitudes.get(code - 1)
            if below is not None and below < quiet_mv:
                return Found(code - 1, below, amplitude, amplitudes)
            code -= 1
    raise SearchError(f"no quiet and loud pair after {limit} trials: {amplitudes}")
