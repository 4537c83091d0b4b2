"""Draws doc/ber.png from the model's BER sweeps (make ber): BER against power and against carrier offset."""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def read(path):
    """{kind: [(x, errors, bits)]} from one corner's sweep."""
    curves = {}
    with open(path, newline="") as stream:
        rows = [row for row in csv.reader(stream) if row and not row[0].startswith("#")]
    if not rows or rows[0][:4] != ["kind", "x", "errors", "bits"]:
        raise ValueError(f"{path} is not a BER sweep")
    for row in rows[1:]:
        curves.setdefault(row[0], []).append((float(row[1]), int(row[2]), int(row[3])))
    return curves


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the folder of make ber, such as build/ber")
    parser.add_argument("--run", required=True, help="the run's name for the title")
    parser.add_argument("--out", default="doc/ber.png")
    options = parser.parse_args()
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.5, 3.4), sharey=True)
    for corner in CORNERS:
        curves = read(Path(options.folder) / f"ber_{corner}.csv")
        for axis, kind in ((left, "power_dbm"), (right, "offset_mhz")):
            points = curves.get(kind, [])
            # a point without errors is drawn at half a count, as a bound
            x = [point[0] for point in points]
            y = [max(point[1], 0.5) / point[2] for point in points]
            line, = axis.semilogy(x, y, label=corner)
            empty = [(a, b) for a, b, point in zip(x, y, points) if point[1] == 0]
            if empty:
                axis.plot(*zip(*empty), "v", color=line.get_color(), markersize=3)
    for axis in (left, right):
        axis.axhline(1e-3, color="grey", linestyle="--", linewidth=0.8)
        axis.grid(True, which="both", linewidth=0.3)
    left.axvline(-60, color="grey", linewidth=0.8)
    left.set_xlabel("input power (dBm)")
    left.set_ylabel("BER")
    right.set_xlabel("carrier offset at -55 dBm (MHz)")
    left.legend(fontsize=8)
    figure.suptitle(f"BER on the model, noise an estimate from .noise, {options.run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(options.out, dpi=90)


if __name__ == "__main__":
    main()
