"""BER against input power and against carrier offset on the model at the corners, outside the sign-off run
(make ber). Each corner measures its own parameters and runs the search, as the model bench does."""

import argparse
import concurrent.futures
import csv
import sys
from pathlib import Path

import measure
import ngspice
import params
import startup
import verilated

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
POWERS_DBM = [-80 + step for step in range(27)]
OFFSETS_MHZ = [-120, -80, -60, -40, -30, -20, -15, -10, -7.5, -5, -2.5, 0, 2.5, 5, 7.5, 10, 15, 20, 30, 40, 60, 80, 120]
OFFSET_DBM = -55.0
BITS = 20000
SEED = 11


def sweep(corner, out):
    """Both curves at one corner, written as CSV: kind, x, errors, bits, false ones, missed ones."""
    bench = ngspice.Bench(corner, out / corner)
    found = startup.search(bench, params.GROUPS)
    if found.failed:
        raise verilated.VerilatorError(f"{corner}: the search set a status, so there is no code to sweep")
    carrier = found.parameters["f0"][found.code]
    low, high = found.parameters["lna_f"][0], found.parameters["lna_f"][-1]
    rows = []
    for dbm in POWERS_DBM:
        counts = verilated.ber(bench.folder, found.path, found.code, BITS, dbm, carrier, seed=SEED)
        rows.append(("power_dbm", dbm, counts))
    for offset in OFFSETS_MHZ:
        frequency = carrier + offset * 1e6
        if low <= frequency <= high:
            counts = verilated.ber(bench.folder, found.path, found.code, BITS, OFFSET_DBM, frequency, seed=SEED)
            rows.append(("offset_mhz", offset, counts))
    target = out / f"ber_{corner}.csv"
    with open(target, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow([f"# model BER at {corner}, found code {found.code}, carrier {carrier / 1e9:.5f} GHz, "
                         f"offsets at {OFFSET_DBM:g} dBm, noise an estimate from .noise of the LNA and tank"])
        writer.writerow(["kind", "x", "errors", "bits", "false_ones", "missed_ones"])
        for kind, x, counts in rows:
            writer.writerow([kind, x, counts["errors"], BITS, counts["false_ones"], counts["missed_ones"]])
    return target


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=CORNERS)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(ngspice.ROOT / "build" / "ber"))
    options = parser.parse_args()
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = 0
    with concurrent.futures.ProcessPoolExecutor(options.jobs) as pool:
        jobs = {pool.submit(sweep, corner, out): corner for corner in options.corners}
        for job in concurrent.futures.as_completed(jobs):
            try:
                print(f"{jobs[job]}: {job.result()}")
            except (ngspice.SimulationError, measure.MeasureError, params.ParamsError, verilated.VerilatorError) as error:
                print(f"{jobs[job]}: failed: {error}", file=sys.stderr)
                failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
