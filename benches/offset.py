"""Selectivity of the model against the transistors: the detector's one/zero separation with the carrier off the
channel on both sides, one short transient of the whole front end a side and the noiseless model on the same bits.
The ook bench runs it at tt and ff_cold after its pattern, on its own parameters and search."""

import math
import sys

import critical
import frontend
import measure
import ngspice
import params
import startup
import verilated

GROUPS = params.GROUPS
# On the main lobe of the tank's response, about 5 dB down at tt and a little inside the band's edge there.
# Further out the response nears its first null, about one over the time that the tank integrates, where the
# beat's phase at the crossing of critical decides the figure and a few MHz of frame error swing it by 10 dB.
OFFSET = 10e6
PATTERN = [0, 1]
CORNERS = ("tt", "ff_cold")
SIDES = {"plus": OFFSET, "minus": -OFFSET}


def error_db(model, transistors):
    """Distance in dB between two separations. Either one at or below zero gives no figure."""
    if not (math.isfinite(model) and math.isfinite(transistors)):
        raise measure.MeasureError("a separation is not finite")
    if model <= 0 or transistors <= 0:
        raise measure.MeasureError(f"no separation to compare (model {model * 1e3:.4g} mV, transistors "
                                   f"{transistors * 1e3:.4g} mV)")
    return abs(20 * math.log10(model / transistors))


def worst(errors):
    """The side with the larger error, as (side, dB)."""
    if not errors:
        raise measure.MeasureError("no side was measured")
    side = max(errors, key=errors.get)
    return side, errors[side]


def sides(bench, found):
    """Both sides' separations and errors at the found code, printed; the larger error is offset_err_db."""
    bank, code = int(found.parameters["bank"]), found.code
    f0 = found.parameters["f0"][code]
    print(f"f0_ghz = {f0 / 1e9:.5f}")
    print(f"offset_mhz = {OFFSET / 1e6:g}")
    errors = {}
    for side, offset in SIDES.items():
        carrier = f0 + offset
        samples = frontend.detector(bench, f"offset_{side}", bank, code, carrier, frontend.OOK_DBM, PATTERN)
        transistors = measure.separation(samples, PATTERN)
        model = verilated.agree(bench.folder, found.path, code, carrier, PATTERN, frontend.OOK_DBM)
        print(f"sep_{side}_tran_mv = {transistors * 1e3:.5g}")
        print(f"sep_{side}_model_mv = {model * 1e3:.5g}")
        errors[side] = error_db(model, transistors)
        print(f"offset_{side}_err_db = {errors[side]:.4g}")
    side, value = worst(errors)
    print(f"offset_err_db = {value:.4g}")
    print(f"worst side: {side}")


def main():
    bench = ngspice.Bench(sys.argv[1] if len(sys.argv) > 1 else "tt")
    found = startup.search(bench, GROUPS)
    startup.report(found)
    if not found.failed:
        sides(bench, found)
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    ngspice.run_bench(main, "offset", (measure.MeasureError, critical.CriticalError, verilated.VerilatorError))
