"""Supply power by block at a corner from one transient of the whole front end, a zero then a one at -55 dBm."""

import argparse
import sys

import frontend
import measure
import ngspice

# block, instance line of srx_top with its probed pin renamed, and how its current is taken
PROBES = [
    ("srx_bias", "xbias IREF vbl vbd vba vbs vbe vdd_bias VSS srx_bias", "vpbias vdd vdd_bias 0"),
    ("srx_lna", "xlna RFIN vbl len outp VDD vss_lna srx_lna", "vplna vss_lna VSS 0"),
    ("srx_core", "xcore outp outn tail B3 B2 B1 B0 dp dg4 dg3 dg2 dg1 dg0 vbd vss_core srx_core", "vpcore vss_core VSS 0"),
    ("srx_aqg stage", "xaqg ramp tail_aqg vba vbd dp D4 D3 D2 D1 D0 vdd_aqg VSS srx_aqg", "vpstage tail tail_aqg 0"),
    ("srx_aqg sawtooth and balance", None, "vpaqg vdd vdd_aqg 0"),
    ("srx_dsc", "xdsc outp outn rfo vbs vdd_dsc VSS srx_dsc", "vpdsc vdd vdd_dsc 0"),
    ("srx_ed", "xed rfo edo edr vbe vdd_ed VSS srx_ed", "vped vdd vdd_ed 0"),
    ("srx_slicer", "xslicer edo edr sclk DOUT vdd_slicer VSS srx_slicer", "vpslicer vdd vdd_slicer 0"),
    ("srx_phase", "xphase QCLK CAL D4 D3 D2 D1 D0 dp dg4 dg3 dg2 dg1 dg0 ramp sclk len vdd_phase VSS srx_phase",
     "vpphase vdd vdd_phase 0"),
    ("srx_presc", "xpresc outp outn TUNE FDIV vdd_presc VSS srx_presc", "vppresc vdd vdd_presc 0"),
]
PATTERN = [0, 0, 1]
START = frontend.QCLK_START + frontend.PERIOD
STOP = START + 2 * frontend.PERIOD


def probed_top():
    """srx_top with every block's supply, or the pin that carries its tank current, through a 0 V probe."""
    text = (ngspice.ROOT / "cells" / "srx_top.sp").read_text()
    lines = text.replace(".subckt srx_top ", ".subckt srx_top_probed ").replace(".ends srx_top", ".ends srx_top_probed")
    lines = lines.splitlines()
    for _, instance, probe in PROBES:
        if instance is None:
            continue
        name = instance.split()[0]
        matches = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
        if len(matches) != 1:
            raise measure.MeasureError(f"srx_top has {len(matches)} instances named {name}")
        lines[matches[0]] = instance
    probes = [probe.replace(" vdd ", " VDD ") for _, _, probe in PROBES]
    end = lines.index(".ends srx_top_probed")
    return "\n".join(lines[:end] + probes + lines[end:]) + "\n"


def probed(deck):
    """A deck of the whole front end with srx_top swapped for srx_top_probed."""
    if deck.count(" srx_top\n") != 1:
        raise measure.MeasureError("the deck has no single srx_top to probe")
    return probed_top() + deck.replace(" srx_top\n", " srx_top_probed\n")


def power_deck(bank, code, vdd, carrier):
    deck = frontend.ook_deck(bank, code, vdd, carrier, pattern=PATTERN)
    names = [probe.split()[0] for _, _, probe in PROBES]
    body = deck[:deck.index(".options")].replace(" srx_top\n", " srx_top_probed\n")
    means = "\n".join(f"meas tran {name} avg v.xtop.{name}#branch from={START:g} to={STOP:g}" for name in names)
    return f"""{probed_top()}
{body}
.options method=trap
.control
set num_threads=1
save vdd#branch {' '.join(f'v.xtop.{name}#branch' for name in names)}
tran 1n {STOP:g} 0 {frontend.STEP:g}
meas tran total avg vdd#branch from={START:g} to={STOP:g}
{means}
.endc
"""


def table(text, vdd):
    """(block, mW) rows and the total, from the run's averages; the rows must add up to the supply."""
    names = [probe.split()[0] for _, _, probe in PROBES]
    values = measure.parse_values(text, ["total"] + names)
    # every probe is placed so that its block's current reads positive, so a negative one is a swapped probe
    swapped = [name for name in names if values[name] < 0]
    if swapped:
        raise measure.MeasureError(f"the probes {', '.join(swapped)} read negative")
    rows = [(block, values[name] * vdd * 1e3) for (block, _, _), name in zip(PROBES, names)]
    rows[0] = (rows[0][0], rows[0][1] + 10e-6 * vdd * 1e3)
    total = -values["total"] * vdd * 1e3
    if abs(sum(power for _, power in rows) - total) > 0.01 * total:
        raise measure.MeasureError(f"the blocks add up to {sum(p for _, p in rows):.4f} mW, the supply gives {total:.4f}")
    return rows, total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--bank", type=int, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--carrier", type=float, required=True, help="Hz")
    args = parser.parse_args()
    bench = ngspice.Bench(args.corner, ngspice.ROOT / "build" / "power" / args.corner)
    text = bench.run("power", power_deck(args.bank, args.code, bench.vdd, args.carrier))
    rows, total = table(text, bench.vdd)
    for block, power in rows:
        print(f"{block:32s} {power:8.4f} mW")
    print(f"{'total':32s} {total:8.4f} mW")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    ngspice.run_bench(main, "power", (measure.MeasureError,))
