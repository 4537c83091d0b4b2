"""Block benches at the crossings of the specification's ranges, one signoff sim a bench and case, as RST tables."""

import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parent.parent

CONFIG = "benches/crossings.toml"

# corner of benches/crossings.toml: the supplies and temperatures run there
REFERENCE = {
    "tt": ([1.2], [27]),
    "ss_cold": ([1.08], [-40]),
    "ss_hot": ([1.08], [125]),
    "ff_cold": ([1.32], [-40]),
}
CASES = {
    "ff_bcs": ([1.08], [-40, 125]),
    "ss_bcs": ([1.08, 1.32], [-40, 125]),
    "ff_wcs": ([1.08, 1.32], [-40, 125]),
    "ss_wcs": ([1.32], [-40, 125]),
}

# figure, and the limit that it answers to (None where only the plan gives a target)
FIGURES = {
    "s11": [("s11_max_db", "max", -8)],
    "bank": [("f_low_ghz", "max", 2.36), ("f_high_ghz", "min", 2.485), ("step_max_mhz", "max", 28)],
    "dnl": [("dnl_max_lsb", "max", 0.5), ("lsb_ua", None, None)],
    "quench": [("t_dac_on_ns", None, None), ("t_hold_ns", None, None), ("t_sclk_ns", None, None),
               ("saw_half_ns", None, None), ("saw_strobe_ua", None, None), ("sawtooth_ratio", None, None),
               ("lift_lsb", None, None), ("lift_min_lsb", None, None)],
    "detector": [("gain", None, None), ("sep", None, None), ("current", None, None)],
    "slicer": [("vth_mv", None, None), ("vth_max_mv", None, None), ("delay_ns_cm300", None, None),
               ("delay_ns_cm500", None, None)],
    "quiet": [("bank_code", None, None), ("found_code", None, None), ("amp_found_mv", "max", 100),
              ("amp_next_mv", "min", 100), ("g_found_us", None, None), ("g_next_us", None, None)],
}

FOLDER = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>[-\d.]+)_vdd_(?P<vdd>[\d.]+)$")


def run(bench, corner, vdd, temp, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out),
               "--at", f"vdd={vdd}", "--at", f"temp={temp}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(done.stdout + done.stderr)
    return done.returncode


def collect(bench, out):
    """{figure: value} of the one run of a bench and case in its folder."""
    names = [name for name, _, _ in FIGURES[bench]]
    folders = [folder for folder in (out / "spec" / bench).iterdir() if FOLDER.match(folder.name)]
    if len(folders) != 1:
        raise measure.MeasureError(f"{out}: {len(folders)} run folders, one expected")
    text = "".join(path.read_text() for path in (folders[0] / "run.log", folders[0] / "post.log",
                                                 folders[0] / "command.log") if path.exists())
    return measure.parse_values(text, names)


def verdict(value, bound, limit):
    if bound == "max":
        return value <= limit
    if bound == "min":
        return value >= limit
    return True


def table(bench, results):
    figures = FIGURES[bench]
    header = ["corner", "vdd", "temp"] + [name for name, _, _ in figures]
    lines = [f"``{bench}``", "", ".. csv-table::", "   :header: " + ", ".join(header), ""]
    for (corner, vdd, temp), values in sorted(results.items()):
        cells = [corner, f"{vdd:g}", f"{temp:g}"]
        for name, bound, limit in figures:
            mark = "" if verdict(values[name], bound, limit) else " (misses)"
            cells.append(f"{values[name]:.4g}{mark}")
        lines.append("   " + ", ".join(cells))
    limits = [f"{name} {'at most' if bound == 'max' else 'at least'} {limit:g}" for name, bound, limit in figures if bound]
    if limits:
        lines += ["", "Limits: " + ", ".join(limits) + "."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", default=list(FIGURES))
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--reference", action="store_true", help="the sign-off corners too")
    arguments = parser.parse_args()
    chosen = {**(REFERENCE if arguments.reference else {}), **CASES}
    base = ROOT / "build" / "crossings"
    base.mkdir(parents=True, exist_ok=True)
    cases = [(corner, vdd, temp) for corner, (supplies, temperatures) in chosen.items()
             for vdd in supplies for temp in temperatures]
    jobs = [(bench, *case, base / f"{bench}-{case[0]}-{case[1]:g}-{case[2]:g}")
            for bench in arguments.benches for case in cases]
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        codes = list(pool.map(lambda job: run(*job), jobs))
    failed = [f"{bench} at {corner} {vdd:g} V {temp:g} C" for (bench, corner, vdd, temp, _), code in zip(jobs, codes) if code]
    sections = []
    for bench in arguments.benches:
        results = {}
        for job in jobs:
            if job[0] == bench:
                try:
                    results[job[1:4]] = collect(bench, job[4])
                except (OSError, measure.MeasureError) as error:
                    failed.append(f"{bench} at {job[1]} {job[2]:g} V {job[3]:g} C (no figures: {error})")
        sections.append(table(bench, results))
    print("\n".join(sections))
    if failed:
        print("runs that failed: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
