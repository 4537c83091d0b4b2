"""End-point DNL of the DAC from the code currents that the dnl deck printed."""

import os
import sys
from pathlib import Path

import measure

CODES = 32


def main(folder):
    log = Path(folder) / "run.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise measure.MeasureError(f"no log of the dnl deck: {error}") from None
    names = [f"dac_code{code}_ua" for code in range(CODES)]
    values = measure.parse_values(text, names)
    currents = [values[name] for name in names]
    steps, lsb = measure.dnl(currents)
    print(f"dnl_max_lsb = {max(abs(steps)):.5f}")
    print(f"dnl_worst_step = {int(abs(steps).argmax()) + 1}")
    print(f"lsb_ua = {lsb:.4f}")
    print(f"i_code0_ua = {currents[0]:.3f}")
    print(f"i_code31_ua = {currents[-1]:.3f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
