"""Quiet and loud codes of the start-up search: the search runs on the model, the kicks on the loaded core."""

import sys

import critical
import frontend
import measure
import ngspice
import params
import startup
import verilated

# The search's trials quench in normal mode and kick in CAL mode, so the model needs no signal chain here.
GROUPS = ["tank", "compression", "quench"]


def main():
    bench = ngspice.Bench(sys.argv[1] if len(sys.argv) > 1 else "tt")
    found = startup.search(bench, GROUPS)
    startup.report(found)
    if found.failed:
        print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
        return 0
    values, bank, code = found.parameters, int(found.parameters["bank"]), found.code
    print(f"f_found_ghz = {values['f0'][code] / 1e9:.5f}")
    print(f"critical_code_ac = {critical.critical_estimate(dict(enumerate(values['g_net'])))}")

    # transistors at the found code and the next
    amp_found, kick_found = frontend.kicked(bench, bank, code)
    amp_next, _ = frontend.kicked(bench, bank, code + 1)
    print(f"amp_found_mv = {amp_found:.6g}")
    print(f"amp_next_mv = {amp_next:.6g}")
    print(f"kick_amp_mv = {kick_found:.6g}")
    projection = critical.kick_projection(values["f0"][code], values["c_tank"][code], frontend.KICK_AMPS,
                                          frontend.KICK_WIDTH, frontend.KICK_EDGE)
    print(f"kick_projection_mv = {projection * 1e3:.6g}")

    # the model at the same codes, in the same window
    model_found, _ = verilated.trial(bench.folder, code, found.path)
    model_next, settled_next = verilated.trial(bench.folder, code + 1, found.path)
    print(f"model_found_mv = {model_found * 1e3:.6g}")
    print(f"model_next_mv = {model_next * 1e3:.6g}")
    print(f"model_next_settled_mv = {settled_next * 1e3:.6g}")
    print(f"model_next_err_pct = {(model_next * 1e3 / amp_next - 1) * 100:.4g}")
    for label, index in (("found", code), ("next", code + 1)):
        print(f"g_{label}_us = {values['g_net'][index] * 1e6:.4g}")
        print(f"c_{label}_pf = {values['c_tank'][index] * 1e12:.4g}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    ngspice.run_bench(main, "quiet", (measure.MeasureError, critical.CriticalError, verilated.VerilatorError))
