"""Bank frequencies from the impedance sweeps that the bank deck wrote."""

import os
import sys
from pathlib import Path

import measure

CODES = 16


def main(folder):
    frequencies = []
    for code in range(CODES):
        table = measure.read_table(Path(folder) / f"bank{code}.txt", ["re", "im"])
        frequencies.append(measure.resonance(table["x"], table["re"] + 1j * table["im"]))
        print(f"f_code{code}_ghz = {frequencies[-1] / 1e9:.5f}")
    print(f"f_low_ghz = {min(frequencies) / 1e9:.5f}")
    print(f"f_high_ghz = {max(frequencies) / 1e9:.5f}")
    print(f"step_max_mhz = {measure.steps_mhz(frequencies):.3f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
