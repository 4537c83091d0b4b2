"""Quench bench of the crossings: the DAC window, the sawtooth and the DAC's excess at the corner's critical code."""

import sys

import critical
import measure
import ngspice
import params


def main():
    bench = ngspice.Bench(sys.argv[1] if len(sys.argv) > 1 else "tt")
    found = params.measure(bench, ["quench"])
    for name in ("t_dac_on", "t_hold", "t_sclk"):
        print(f"{name}_ns = {found[name] * 1e9:.4g}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    ngspice.run_bench(main, "quench", (measure.MeasureError, critical.CriticalError))
