"""S11 over the band from the port impedance that the s11 deck wrote."""

import os
import sys
from pathlib import Path

import measure


def main(folder):
    table = measure.read_table(Path(folder) / "s11_zin.txt", ["re", "im"])
    if table["x"][0] > 2.36e9 or table["x"][-1] < 2.485e9:
        raise measure.MeasureError("the sweep does not span 2.36 to 2.485 GHz")
    zin = table["re"] + 1j * table["im"]
    s11 = measure.s11_db(zin)
    centre = measure.sample(table["x"], s11, 2.42e9)
    print(f"s11_max_db = {max(s11):.4f}")
    print(f"s11_center_db = {centre:.4f}")
    print(f"zin_re_ohm = {measure.sample(table['x'], zin.real, 2.42e9):.3f}")
    print(f"zin_im_ohm = {measure.sample(table['x'], zin.imag, 2.42e9):.3f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
