"""Quiet and loud codes of the start-up search, kicked on the whole front end in CAL mode."""

import sys

import frontend
import interim_search as search
import measure
import ngspice


def main():
    bench = ngspice.Bench(sys.argv[1] if len(sys.argv) > 1 else "tt")
    bank, frequencies = frontend.select_bank(bench)
    print(f"bank_code = {bank}")
    print(f"f_bank_ghz = {frequencies[bank] / 1e9:.5f}")
    try:
        found, estimate, tanks, early = frontend.find_code(bench, bank)
    except search.SearchError as error:
        # no figure stands without a found code, so the rows fail as unmeasured
        print(f"search failed: {error}")
        return 0
    print(f"critical_code_ac = {estimate}")
    print(f"predicted_code = {found.start}")
    print(f"found_code = {found.code}")
    print(f"trials = {len(found.trials)}")
    for code, amplitude in sorted(found.trials.items()):
        print(f"amp_code{code}_mv = {amplitude:.6g}")
    _, projection = frontend.predict(tanks)
    print(f"kick_amp_mv = {early[found.code]:.6g}")
    print(f"kick_projection_mv = {projection[found.code] * 1e3:.6g}")
    print(f"amp_found_mv = {found.amp_found_mv:.6g}")
    print(f"amp_next_mv = {found.amp_next_mv:.6g}")
    for label, code in (("found", found.code), ("next", found.code + 1)):
        print(f"g_{label}_us = {tanks[code][1] * 1e6:.4g}")
        print(f"c_{label}_pf = {tanks[code][2] * 1e12:.4g}")
        print(f"pred_{label}_mv = {found.predicted[code]:.4g}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"quiet bench failed: {error}", file=sys.stderr)
        sys.exit(1)
