"""The OOK pattern on the whole front end: bank and code found first, then one transient at 5 ps."""

import sys

import frontend
import interim_search as search
import measure
import ngspice


def main():
    bench = ngspice.Bench(sys.argv[1] if len(sys.argv) > 1 else "tt")
    bank, frequencies = frontend.select_bank(bench)
    try:
        found, estimate, tanks, _ = frontend.find_code(bench, bank)
    except search.SearchError as error:
        # no figure stands without a found code, so the rows fail as unmeasured
        print(f"search failed: {error}")
        return 0
    carrier = tanks[found.code][0]
    print(f"bank_code = {bank}")
    print(f"critical_code_ac = {estimate}")
    print(f"found_code = {found.code}")
    print(f"carrier_ghz = {carrier / 1e9:.5f}")

    bits, separations, power, delays = frontend.ook(bench, bank, found.code, carrier)
    sent = frontend.PATTERN
    print("sent     " + "".join(map(str, sent)))
    print("received " + "".join(map(str, bits)))
    print(f"leading_errors = {measure.bit_errors(sent[:1], bits[:1])}")
    print(f"bit_errors = {measure.bit_errors(sent[1:], bits[1:])}")
    for index, value in enumerate(separations):
        print(f"sep_bit{index}_mv = {value * 1e3:.4g}")
    print(f"sep_tran_mv = {measure.separation(separations, sent) * 1e3:.5g}")
    print(f"power_mw = {power * 1e3:.5g}")
    for strobe, delay in delays:
        print(f"dout_delay_bit{round(strobe / frontend.PERIOD) - 1}_ns = {delay * 1e9:.4g}")
    print(f"dout_delay_ns = {max(delay for _, delay in delays) * 1e9:.4g}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"ook bench failed: {error}", file=sys.stderr)
        sys.exit(1)
