"""Draws doc/quench.png, the tail current in one bit at the four corners, from the model bench's folders of a
signoff run of signoff/srx.toml."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import frontend  # noqa: E402
import measure  # noqa: E402
import params  # noqa: E402
import verilated  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
HALF_PERIOD = frontend.PERIOD / 2


def corner_curves(folder):
    """The DAC's and the stage's current in one bit, in A against s from the QCLK rise, at the found code."""
    try:
        log = (folder / "command.log").read_text()
    except OSError as error:
        raise measure.MeasureError(f"can't read the model bench's log: {error}") from None
    found = measure.parse_values(log, ["bank_code", "found_code"])
    values = params.read(folder / verilated.PARAMETERS)
    for name in ("i_dac", "t_dac_on", "t_hold", "t_sclk", "ramp_t", "ramp_i", "lift_i"):
        if name not in values:
            raise params.ParamsError(f"{folder / verilated.PARAMETERS} has no {name}")
    code = found["found_code"]
    if code != int(code) or not 0 <= code < len(values["i_dac"]):
        raise measure.MeasureError(f"{folder / 'command.log'}: found_code {code:g} is not a DAC code")
    code = int(code)

    # the DAC runs at its CAL current from its opening to the hold-off's end, plus its own excess
    opens, closes = values["t_dac_on"][0], HALF_PERIOD + values["t_hold"][0]
    lift_t = np.asarray(values["ramp_t"])
    window = (lift_t >= opens) & (lift_t < closes)
    dac = np.where(window, values["i_dac"][code], 0.0) + np.asarray(values["lift_i"])
    return {"bank": int(found["bank_code"]), "code": code, "i_dac": values["i_dac"][code],
            "strobe": HALF_PERIOD + values["t_sclk"][0], "dac_t": lift_t, "dac_i": dac,
            "stage_t": np.asarray(values["ramp_t"]), "stage_i": np.asarray(values["ramp_i"])}


def curves(spec):
    return {corner: corner_curves(spec / "model" / corner) for corner in CORNERS}


def draw(found, run, target):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    for corner, curve in found.items():
        label = f"{corner} (bank {curve['bank']}, code {curve['code']})"
        line, = top.plot(curve["dac_t"] * 1e9, curve["dac_i"] * 1e3, label=label)
        bottom.plot(curve["stage_t"] * 1e9, curve["stage_i"] * 1e6, color=line.get_color(), label=label)
        for axis in (top, bottom):
            axis.axvline(curve["strobe"] * 1e9, color=line.get_color(), linestyle=":", linewidth=0.8)
    for axis in (top, bottom):
        axis.axvline(HALF_PERIOD * 1e9, color="grey", linewidth=0.5)
    top.set_ylabel("DAC (mA)")
    top.legend(loc="upper right", fontsize=8)
    bottom.set_ylabel("sawtooth stage (uA)")
    bottom.set_xlabel("time from the QCLK rising edge (ns), QCLK falls at 100 ns, strobes dotted")
    figure.suptitle(f"Tail current in one bit: the model's quench tables measured on the extracted core, {run}",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a signoff run folder of signoff/srx.toml, such as build/signoff/srx")
    parser.add_argument("--run", required=True, help="the run's name for the title, such as 'CI run of 0cd118e'")
    parser.add_argument("--out", default="doc/quench.png")
    arguments = parser.parse_args(arguments)
    try:
        found = curves(Path(arguments.folder) / "spec")
    except (measure.MeasureError, params.ParamsError) as error:
        print(f"plot_quench: {error}", file=sys.stderr)
        return 1
    draw(found, arguments.run, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
