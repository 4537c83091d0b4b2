"""Writes the search bench's parameter sets (tests/cases/search) from the parameter files of a named run."""

import argparse
import bisect
import functools
import math
import sys
from pathlib import Path

import critical

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
BOUNDARIES = (0, 1, 3, 7, 15, 16, 30)
KICK_AMPS = 2e-6
KICK_WIDTH = 1e-9
KICK_EDGE = 100e-12
VERDICT_S = 1e-6
SETTLED_S = 3e-6
LOUD_MV = 100.0
STEPS = 1000
BISECTIONS = 60
OUT = Path(__file__).resolve().parent.parent / "tests" / "cases" / "search"


class CaseError(Exception):
    """A parameter file can't be read, or no shift gives the case asked for."""


def read_params(text):
    """Parameters in file order as [(name, [values])], comments dropped."""
    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            count = int(fields[1])
            values = [float(field) for field in fields[2:]]
        except (IndexError, ValueError) as error:
            raise CaseError(f"line {number} is not 'name count values': {line!r}") from error
        if count != len(values) or not all(math.isfinite(value) for value in values):
            raise CaseError(f"line {number} of {fields[0]} has {len(values)} values for a count of {count}")
        entries.append((fields[0], values))
    return entries


def write_params(entries):
    return "".join(f"{name} {len(values)} " + " ".join(f"{value:.9e}" for value in values) + "\n"
                   for name, values in entries)


def interpolate(x, xs, ys):
    """Linear in a rising table, held at both ends."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    index = bisect.bisect_left(xs, x)
    fraction = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
    return ys[index - 1] + fraction * (ys[index] - ys[index - 1])


def check_rising(*tables):
    for table in tables:
        if len(table) != len(set(table)) or list(table) != sorted(table):
            raise CaseError("a table that must rise does not")


class Tank:
    """The kicked tank of one parameter set in CAL mode: the model's envelope equation without noise."""

    def __init__(self, entries):
        params = dict(entries)
        try:
            self.g_net = params["g_net"]
            self.c_tank = params["c_tank"]
            self.f0 = params["f0"]
            self.i_dac = params["i_dac"]
            self.comp_i = params["comp_i"]
            self.comp_a = params["comp_a"]
            self.comp_g = params["comp_g"]
        except KeyError as error:
            raise CaseError(f"no parameter {error}") from error
        self.params = params
        if len(self.comp_g) != len(self.comp_i) * len(self.comp_a) or len(self.g_net) != 32:
            raise CaseError("g_net or comp_g has the wrong count")
        check_rising(self.comp_i, self.comp_a)

    @functools.lru_cache(maxsize=None)
    def compression(self, code):
        """comp_g(I, A) - comp_g(I, comp_a[0]) at the code's DAC current, against comp_a (bilinear, held)."""
        columns = len(self.comp_a)
        at_current = [interpolate(self.i_dac[code], self.comp_i, self.comp_g[column::columns])
                      for column in range(columns)]
        return [value - at_current[0] for value in at_current]

    def amplitude_mv(self, code, shift, seconds=VERDICT_S):
        """Tank amplitude after the kick, g_net shifted by shift (S)."""
        capacitance = self.c_tank[code]
        amplitude = critical.kick_projection(self.f0[code], capacitance, KICK_AMPS, KICK_WIDTH, KICK_EDGE)
        step = seconds / STEPS
        compression = self.compression(code)
        for _ in range(STEPS):
            conductance = self.g_net[code] + shift + interpolate(amplitude, self.comp_a, compression)
            amplitude *= math.exp(min(-conductance * step / (2 * capacitance), 50.0))
        return amplitude * 1e3

    def trip_mv(self):
        """Tank amplitude at which the detector reaches the slicer's nominal threshold."""
        try:
            det_a, det_v, threshold = self.params["det_a"], self.params["det_v"], self.params["threshold"][0]
        except KeyError as error:
            raise CaseError(f"no parameter {error}") from error
        check_rising(det_a, det_v)
        if not det_v[0] < threshold < det_v[-1]:
            raise CaseError("the threshold lies outside the detector table")
        return interpolate(threshold, det_v, det_a) * 1e3

    def shift_for(self, code, target_mv):
        """g_net shift at which code reaches target_mv at the verdict; more shift, more loss, less amplitude."""
        low, high = -1e-5, 1e-5
        for _ in range(40):
            if self.amplitude_mv(code, low) > target_mv:
                break
            low *= 2
        for _ in range(40):
            if self.amplitude_mv(code, high) < target_mv:
                break
            high *= 2
        if not self.amplitude_mv(code, low) > target_mv > self.amplitude_mv(code, high):
            raise CaseError(f"no shift brings code {code} to {target_mv:.4g} mV")
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            if self.amplitude_mv(code, middle) > target_mv:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    @functools.lru_cache(maxsize=None)
    def marginal(self, code):
        return self.shift_for(code, LOUD_MV)

    def highest_quiet(self, shift):
        quiet = [code for code in range(32) if self.amplitude_mv(code, shift) < LOUD_MV]
        return max(quiet, default=-1)


def shifted(entries, shift):
    return [(name, [value + shift for value in values] if name == "g_net" else values) for name, values in entries]


def make_cases(folder, label=""):
    """{name: (first comment line, settings line, note, entries)} for every case."""
    def origin(corner):
        return f"{folder}/params-{corner}.txt" + (f" ({label})" if label else "")

    sets = {}
    for corner in CORNERS:
        path = folder / f"params-{corner}.txt"
        try:
            sets[corner] = read_params(path.read_text())
        except OSError as error:
            raise CaseError(f"no parameter file {path}") from error

    cases = {}
    for corner in CORNERS:
        cases[f"corner_{corner}"] = (f"from {origin(corner)}", "expect=-2 trip_mv=0", None, sets[corner])

    # F6: boundaries halfway in g_net between the codes' own marginal shifts
    tank = Tank(sets["tt"])
    marginal = tank.marginal

    def boundary_case(name, shift, expect, trip_mv=0.0):
        found = tank.highest_quiet(shift)
        if found != expect:
            raise CaseError(f"{name}: a shift of {shift:.4g} S gives highest quiet code {found}, not {expect}")
        shown = [code for code in (expect, expect + 1) if 0 <= code <= 31]
        note = ", ".join(f"code {code} {tank.amplitude_mv(code, shift):.4g} mV" for code in shown)
        cases[name] = (f"from {origin('tt')}, g_net shifted by {shift:.6e} S", f"expect={expect} "
                       f"trip_mv={trip_mv:.6g}", f"predicted at 1 us: {note}", shifted(sets["tt"], shift))

    boundary_case("f6_all_loud", marginal(0) - (marginal(1) - marginal(0)) / 2, -1)
    boundary_case("f6_all_quiet", marginal(31) + (marginal(31) - marginal(30)) / 2, 31)
    for code in BOUNDARIES:
        boundary_case(f"f6_boundary_{code:02d}", (marginal(code) + marginal(code + 1)) / 2, code)

    # F1: the tt set's own boundary code brought between the slicer's trip and 100 mV
    trip = tank.trip_mv()
    code = tank.highest_quiet(0.0)
    if not 0 <= code < 31:
        code = 15
    shift = tank.shift_for(code, (trip + LOUD_MV) / 2)
    boundary_case("f1_slicer_trip", shift, code, trip)
    settled = tank.amplitude_mv(code, shift, SETTLED_S)
    if not trip < settled < LOUD_MV:
        raise CaseError(f"f1_slicer_trip: code {code} settles at {settled:.4g} mV, outside the trip and 100 mV")
    source, settings, note, entries = cases["f1_slicer_trip"]
    cases["f1_slicer_trip"] = (source, settings, f"{note}, code {code} {settled:.4g} mV at 3 us", entries)
    return cases


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="folder with params-CORNER.txt of one run")
    parser.add_argument("--label", default="", help="the run's name, kept with the source")
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args()
    try:
        cases = make_cases(arguments.folder, arguments.label)
    except CaseError as error:
        print(f"search cases: {error}", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)
    for stale in arguments.out.glob("*.txt"):
        stale.unlink()
    for name, (source, settings, note, entries) in cases.items():
        header = f"# {source}\n# search case: {settings}\n" + (f"# {note}\n" if note else "")
        (arguments.out / f"{name}.txt").write_text(header + write_params(entries))
        print(f"{name}: {settings}" + (f", {note}" if note else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
