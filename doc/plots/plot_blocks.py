"""Draws the datasheet's bank, DAC and S11 plots from the run folders of a signoff run of signoff/srx.toml."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
BAND = (2.36, 2.485)


def folders(spec, bench, corner):
    """The nominal folder of a corner, or its mismatch samples in order."""
    nominal = spec / bench / corner
    if nominal.is_dir():
        return [nominal]
    samples = sorted(spec.glob(f"{bench}/{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise measure.MeasureError(f"no {bench} folder for {corner} under {spec}")
    return samples


def bank(spec, run, target):
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        folder = folders(spec, "bank", corner)[0]
        frequencies = []
        for code in range(16):
            table = measure.read_table(folder / f"bank{code}.txt", ["re", "im"])
            frequencies.append(measure.resonance(table["x"], table["re"] + 1j * table["im"]) / 1e9)
        axis.plot(range(16), frequencies, marker="o", markersize=3, label=corner)
    axis.axhspan(*BAND, color="grey", alpha=0.15, label="band")
    axis.set_xlabel("bank code B[3:0]")
    axis.set_ylabel("tank frequency (GHz)")
    axis.legend(fontsize=8, ncol=2)
    axis.set_title(f"Bank, {run}, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def dac(spec, run, target):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4))
    for corner in CORNERS:
        currents = []
        for folder in folders(spec, "dnl", corner):
            values = measure.parse_values((folder / "run.log").read_text(), [f"dac_code{code}_ua" for code in range(32)])
            currents.append([values[f"dac_code{code}_ua"] for code in range(32)])
        currents = np.array(currents)
        left.plot(range(32), currents.mean(axis=0), label=corner)
        if corner == "tt":
            for sample in currents:
                right.plot(range(1, 32), measure.dnl(sample)[0], color="tab:blue", linewidth=0.5, alpha=0.5)
            count = len(currents)
    left.set_xlabel("DAC code D[4:0]")
    left.set_ylabel("DAC current, mean of samples (uA)")
    left.legend(fontsize=8)
    right.axhline(0.5, color="grey", linestyle="--", linewidth=0.8)
    right.axhline(-0.5, color="grey", linestyle="--", linewidth=0.8)
    right.set_xlabel("code step")
    right.set_ylabel("DNL at tt (LSB)")
    right.set_title(f"{count} mismatch samples", fontsize=9)
    figure.suptitle(f"DAC, {run}, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def s11(spec, run, target):
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        table = measure.read_table(folders(spec, "s11", corner)[0] / "s11_zin.txt", ["re", "im"])
        axis.plot(table["x"] / 1e9, measure.s11_db(table["re"] + 1j * table["im"]), label=corner)
    axis.axvspan(*BAND, color="grey", alpha=0.15)
    axis.axhline(-8, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    axis.legend(fontsize=8)
    axis.set_title(f"Input match, {run}, LNA loaded by the extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a signoff run folder of signoff/srx.toml, such as build/signoff/srx")
    parser.add_argument("--run", required=True, help="the run's name for the titles, such as 'CI run of 0cd118e'")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    spec, out = Path(arguments.folder) / "spec", Path(arguments.out)
    bank(spec, arguments.run, out / "bank.png")
    dac(spec, arguments.run, out / "dac.png")
    s11(spec, arguments.run, out / "s11.png")


if __name__ == "__main__":
    main()
