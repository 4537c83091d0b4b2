"""The OOK pattern on the whole front end at the model's found code, one trapezoidal transient, and the noiseless
model on the same pattern."""

import math
import sys

import critical
import frontend
import measure
import ngspice
import offset
import params
import startup
import verilated

GROUPS = params.GROUPS


def step(text):
    print(f"step: {text}", flush=True)


def main():
    bench = ngspice.Bench(sys.argv[1] if len(sys.argv) > 1 else "tt")
    step(f"the model's parameters at {bench.corner} from block runs, srx_core {bench.core}, then srx_search on the model")
    found = startup.search(bench, GROUPS)
    startup.report(found)
    if found.failed:
        print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
        return 0
    bank, code = int(found.parameters["bank"]), found.code
    carrier = found.parameters["f0"][code]
    print(f"carrier_ghz = {carrier / 1e9:.5f}")
    print(f"drive_ghz = {frontend.prewarp(carrier) / 1e9:.6f}")

    step(f"the pattern {frontend.PATTERN[0]} {''.join(map(str, frontend.PATTERN[1:]))} at {frontend.OOK_DBM:g} dBm on the "
         f"whole front end, bank {bank}, DAC code {code}")
    bits, separations, power, delays = frontend.ook(bench, bank, code, carrier)
    sent = frontend.PATTERN
    print("sent     " + "".join(map(str, sent)))
    print("received " + "".join(map(str, bits)))
    print(f"leading_errors = {measure.bit_errors(sent[:1], bits[:1])}")
    print(f"bit_errors = {measure.bit_errors(sent[1:], bits[1:])}")
    for index, value in enumerate(separations):
        print(f"sep_bit{index}_mv = {value * 1e3:.4g}")
    print(f"power_mw = {power * 1e3:.5g}")
    for index, delay in delays:
        print(f"dout_delay_bit{index}_ns = {delay * 1e9:.4g}")
    if delays:
        print(f"dout_delay_ns = {max(delay for _, delay in delays) * 1e9:.4g}")
    else:
        # the delay row then fails as unmeasured, beside the bit errors
        print("note: DOUT never changes, so dout_delay_ns is not printed")

    # agreement of the noiseless model with the transistors on the detector's one/zero separation
    step("the noiseless model on the same pattern")
    transistors = measure.separation(separations, sent)
    model = verilated.agree(bench.folder, found.path, code, carrier, sent, frontend.OOK_DBM)
    print(f"sep_tran_mv = {transistors * 1e3:.5g}")
    print(f"sep_model_mv = {model * 1e3:.5g}")
    if transistors > 0 and model > 0:
        print(f"sep_err_db = {abs(20 * math.log10(model / transistors)):.4g}")
    else:
        # the agree row then fails as unmeasured, and the pattern's own rows still stand
        print("note: no separation to compare, so sep_err_db is not printed")

    # selectivity against the model on the main lobe, 10 MHz off the channel, at tt and at the corner of the
    # widest band
    if bench.corner in offset.CORNERS:
        step("two short transients with the carrier 10 MHz above and below the channel")
        try:
            offset.sides(bench, found)
        except measure.MeasureError as error:
            # the agree_offset row then fails as unmeasured, and the pattern's own rows still stand
            print(f"note: the offset runs gave no figure: {error}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    ngspice.run_bench(main, "ook", (measure.MeasureError, critical.CriticalError, verilated.VerilatorError))
