"""Start-up search against the model on the parameter sets of tests/cases/search, and the reset test of the search
and of the calibration top."""

import os
import re
import subprocess
from pathlib import Path

import ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "search"
RTL = ROOT / "rtl" / "srx_search.sv"
CAL_RTL = [ROOT / "rtl" / name for name in ("srx_tune_table.sv", "srx_tune.sv", "srx_cal.sv")]
MODEL = ROOT / "model" / "srx_model.sv"
TESTBENCH = ROOT / "benches" / "search_tb.sv"


class BenchError(Exception):
    """A build or run failed, or its output can't be read."""


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.returncode:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-20:])
        raise BenchError(f"{Path(command[0]).name} stopped with status {result.returncode}:\n{tail}")
    return result.stdout


def case_settings(text):
    """expect (the highest quiet code the set was made for, -2 for none) and trip_mv (0 for none) from the
    '# search case' comment line of a parameter set."""
    for line in text.splitlines():
        if line.startswith("# search case:"):
            settings = dict(re.findall(r"(\w+)=(\S+)", line))
            try:
                return int(settings["expect"]), float(settings["trip_mv"])
            except (KeyError, ValueError) as error:
                raise BenchError(f"unreadable search case line: {line!r}") from error
    raise BenchError("the parameter set has no '# search case:' line")


def reset_unknowns(output, prefix=""):
    """Unknown output bits counted by the reset test, in reset and after clocks, of the search or, with the
    prefix cal_, of the calibration top."""
    counts = re.findall(rf"^{prefix}reset_unknowns = (\d+)$", output, re.MULTILINE)
    if len(counts) != 1:
        raise BenchError(f"the reset test did not report the unknown bits of {prefix or 'search_'}")
    return int(counts[0])


def case_result(output, name):
    """Failed checks and the summary line of one case from the testbench's output."""
    summaries = re.findall(rf"^case {re.escape(name)}: (.*\bfailures (\d+))$", output, re.MULTILINE)
    if len(summaries) != 1:
        raise BenchError(f"case {name} gave no summary line")
    listed = len(re.findall(rf"^check {re.escape(name)}: FAIL ", output, re.MULTILINE))
    counted = int(summaries[0][1])
    if listed != counted:
        raise BenchError(f"case {name} counts {counted} failures but lists {listed}")
    return counted, summaries[0][0]


def build(work):
    obj = work / "obj"
    run(["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ns/1ps", "-Wno-fatal",
         "--top-module", "search_tb", "-Mdir", str(obj), "-o", "search_tb",
         str(RTL), str(MODEL), str(TESTBENCH)], work)
    return obj / "search_tb"


def reset_test(work):
    image = work / "reset.vvp"
    run(["iverilog", "-g2012", "-s", "search_reset_tb", "-o", str(image), *map(str, [*CAL_RTL[:2], RTL, CAL_RTL[2]]),
         str(TESTBENCH)], work)
    output = run(["vvp", "-n", str(image)], work)
    (work / "reset.log").write_text(output)
    return reset_unknowns(output), reset_unknowns(output, "cal_")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "search")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    unknowns, cal_unknowns = reset_test(work)
    print(f"reset_unknowns = {unknowns}")
    print(f"cal_reset_unknowns = {cal_unknowns}")

    cases = sorted(CASES.glob("*.txt"))
    if not cases:
        raise BenchError(f"no parameter sets in {CASES}")
    binary = build(work)

    failures = 0
    for path in cases:
        name = path.stem
        expect, trip_mv = case_settings(path.read_text())
        output = run([str(binary), f"+params={path}", f"+case={name}", f"+expect={expect}",
                      f"+trip_mv={trip_mv:.6g}"], work)
        (work / f"{name}.log").write_text(output)
        count, summary = case_result(output, name)
        failures += count
        print(f"case {name}: {summary}")
        for line in output.splitlines():
            if line.startswith(f"check {name}: FAIL"):
                print(line)

    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    ngspice.run_bench(main, "search", (BenchError,))
