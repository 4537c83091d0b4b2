"""The 1 and 3 Mb/s modes on transistors: the start-up search with QCLK at 5 MHz, then a short pattern on the
whole front end with QCLK at the mode's rate, its bit errors and the supply power of each block."""

import argparse

import critical
import frontend
import measure
import ngspice
import params
import power
import startup
import verilated

PATTERN = [0, 1, 0, 0, 1, 1, 0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--rate", type=int, choices=sorted(frontend.PERIODS), required=True, help="Mb/s")
    parser.add_argument("--found", type=float, nargs=3, metavar=("BANK", "CODE", "CARRIER"),
                        help="bank code, DAC code and carrier (Hz) of an earlier search, for a quick run")
    parser.add_argument("--bits", type=int, default=len(PATTERN), help="the first BITS of the pattern")
    parser.add_argument("--step", type=float, default=frontend.STEP)
    options = parser.parse_args()
    period = frontend.PERIODS[options.rate]
    pattern = PATTERN[:options.bits]
    folder = ngspice.ROOT / "build" / "modes" / f"{options.corner}_{options.rate}mbps"
    bench = ngspice.Bench(options.corner, folder)
    print(f"note: srx_core is the {bench.core} core")

    if options.found:
        bank, code, carrier = int(options.found[0]), int(options.found[1]), options.found[2]
    else:
        found = startup.search(bench, params.GROUPS)
        startup.report(found)
        if found.failed:
            return 1
        bank, code = int(found.parameters["bank"]), found.code
        carrier = found.parameters["f0"][code]
    print(f"carrier_ghz = {carrier / 1e9:.5f}")
    print(f"qclk_period_ns = {period * 1e9:.4f}")
    search_cpu = ngspice.cpu_seconds()
    print(f"cpu_search_s = {search_cpu:.1f}")

    # the pattern with every block's supply through a probe
    probes = [probe.split()[0] for _, _, probe in power.PROBES]
    deck = frontend.ook_deck(bank, code, bench.vdd, carrier, pattern=pattern, step=options.step, period=period,
                             probes=probes)
    text = bench.run(f"modes_{options.rate}mbps", power.probed(deck))
    bits, separations, average, delays = frontend.ook_figures(bench, text, pattern, period=period)
    print("sent     " + "".join(map(str, pattern)))
    print("received " + "".join(map(str, bits)))
    print(f"bit_errors = {measure.bit_errors(pattern[1:], bits[1:])}")
    for index, value in enumerate(separations):
        print(f"sep_bit{index}_mv = {value * 1e3:.4g}")
    for index, delay in delays:
        print(f"dout_delay_bit{index}_ns = {delay * 1e9:.4g}")
    print(f"power_mw = {average * 1e3:.5g}")
    rows, total = power.table(text, bench.vdd)
    for (block, milliwatts), name in zip(rows, probes):
        print(f"power_{name[2:]}_mw = {milliwatts:.4f}  # {block}")
    print(f"power_total_mw = {total:.5g}")
    print(f"cpu_pattern_s = {ngspice.cpu_seconds() - search_cpu:.1f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    ngspice.run_bench(main, "modes", (measure.MeasureError, critical.CriticalError, verilated.VerilatorError))
