"""Tank amplitude in the tuning mode at bank codes 0 and 15, at one corner, for the prescaler bench's constant."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure  # noqa: E402
import ngspice  # noqa: E402
import params  # noqa: E402
import tune_osc  # noqa: E402

# the tank settles within about 60 ns at code 28, and the amplitude needs no fine step
STEP = 20e-12
STOP = 200e-9


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    banks = [int(bank) for bank in sys.argv[2:]] or [0, 15]
    bench = params.hand_bench(corner, ngspice.ROOT / "build" / "runs" / f"tune_amplitude_{corner}")
    print(f"netlist = {bench.netlist.name}")
    for bank in banks:
        try:
            run = tune_osc.running(bench, bank, STOP, STEP, name=f"running_{bank}")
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
