"""Draws doc/ook_tt.png from the waveforms of an ook bench run: detector, replica and DOUT against the bits."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import frontend  # noqa: E402
import measure  # noqa: E402


def main(folder, target, run):
    table = measure.read_table(Path(folder) / "ook_wave.txt", ["dout", "edo", "edr"])
    time = table["x"] * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), height_ratios=(2, 1))
    top.plot(time, table["edo"] * 1e3, label="EDO")
    top.plot(time, table["edr"] * 1e3, label="EDR")
    top.set_ylabel("detector (mV)")
    top.legend(loc="upper left", fontsize=8)
    bottom.plot(time, table["dout"], color="black")
    bottom.set_ylabel("DOUT (V)")
    bottom.set_xlabel("time (ns)")
    for bit, strobe in zip(frontend.PATTERN, frontend.strobes(len(frontend.PATTERN))):
        strobe *= 1e9
        for axis in (top, bottom):
            axis.axvline(strobe, color="grey", linewidth=0.5)
        top.text(strobe - frontend.PERIOD * 0.5e9, top.get_ylim()[1], str(bit), ha="center", va="bottom", fontsize=9)
    figure.suptitle(f"OOK at -55 dBm, {Path(folder).name}, extracted core, {run}", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_ook.py RUN_FOLDER TARGET_PNG RUN_NAME")
    main(*sys.argv[1:4])
