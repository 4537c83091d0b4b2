"""Tank amplitude in the tuning mode at chosen bank codes and one corner, for the prescaler bench's constant."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import frontend  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402
import params  # noqa: E402
import tune_osc  # noqa: E402

# The tank settles within about 60 ns at code 28 at the band's ends, and the amplitude needs no fine step. The
# running frequency does: at 20 ps the unwarped figure still lies up to 10 MHz above that of a 5 ps run.
STEP = 20e-12
STOP = 200e-9


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("banks", nargs="*", type=int, default=[0, 15])
    parser.add_argument("--stop", type=float, default=STOP, help="run length (s)")
    parser.add_argument("--step", type=float, default=STEP, help="trapezoidal step (s); 5e-12 for frequencies")
    parser.add_argument("--ac", action="store_true", help="also the AC of every bank code at code 28")
    options = parser.parse_args()
    bench = params.hand_bench(options.corner, ngspice.ROOT / "build" / "runs" / f"tune_amplitude_{options.corner}")
    print(f"netlist = {bench.netlist.name}")
    if options.ac:
        settings = [(bank, tune_osc.CODE) for bank in range(16)]
        bench.run("ac_code28", frontend.ac_deck(settings, bench.vdd))
        for bank, code in settings:
            f0, conductance, _ = frontend.tank(bench.folder, bank, code)
            print(f"g28_{bank}_us = {conductance * 1e6:.4g}")
            print(f"f28_{bank}_ghz = {f0 / 1e9:.5f}")
    for bank in options.banks:
        try:
            run = tune_osc.running(bench, bank, options.stop, options.step, name=f"running_{bank}")
        except measure.MeasureError as error:
            print(f"bank {bank}: no steady oscillation ({error})")
            continue
        print(f"amp_{bank}_mv = {run['amplitude'] * 1e3:.4g}")
        print(f"f_{bank}_ghz = {run['f_tank'] / 1e9:.5f}")
        print(f"divides_{bank} = {int(run['divides'])}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    ngspice.run_bench(main, "tune_amplitude", (measure.MeasureError,))
