"""The model's Verilator harness: one build a run folder, runs by plusargs, every printed line read."""

import hashlib
import math
import re
import subprocess
from pathlib import Path

import measure
import params

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "srx_model.sv", ROOT / "rtl" / "srx_search.sv", ROOT / "benches" / "model_tb.sv"]
STEP = 1e-9
PERIOD = 200e-9
PARAMETERS = "model_params.txt"
FLAGS = ["--binary", "--timing", "-j", "1", "-O3", "--x-assign", "fast", "--x-initial", "fast", "-CFLAGS", "-O2",
         "--timescale", "1ps/1ps", "--top-module", "model_tb"]
REQUIRED = {
    "search": ["found_code", "code0_loud", "top_quiet"],
    "trial": ["peak_v"],
    "pattern": ["errors", "ones", "zeros"],
    "ber": ["errors", "ones", "zeros", "false_ones", "missed_ones"],
    "carrier": ["tank_0", "tail_0", "frame_0", "middle_0", "clock_0"],
}
VALUE = re.compile(rf"^(\w+) = ({measure.NUMBER})$")
# Verilator's own closing lines
REPORT = re.compile(r"^- (\S+:\d+: Verilog \$finish|S i m u l a t i o n   R e p o r t: .*|Verilator: .*)$")


class VerilatorError(Exception):
    """The harness did not build, stopped with an error, or printed something that can't be read."""


BUILT = {}


def build(folder, step=STEP):
    """The harness binary in folder/verilated, rebuilt only when a source or the step changes. A process builds
    once a folder, so a source edited during a bench can't mix two models in one run."""
    folder = Path(folder).resolve()
    if (folder, step) in BUILT:
        return BUILT[folder, step]
    target = folder / "verilated"
    missing = [str(path) for path in SOURCES if not path.is_file()]
    if missing:
        raise VerilatorError(f"missing source {', '.join(missing)}")
    digest = hashlib.sha256(repr((FLAGS, step)).encode())
    for path in SOURCES:
        digest.update(path.read_bytes())
    stamp = target / "sources.sha256"
    binary = target / "Vmodel_tb"
    if binary.is_file() and stamp.is_file() and stamp.read_text() == digest.hexdigest():
        BUILT[folder, step] = binary
        return binary
    target.mkdir(parents=True, exist_ok=True)
    stamp.unlink(missing_ok=True)
    command = ["verilator", *FLAGS, f"-GSTEP={step!r}", "-Mdir", str(target), *map(str, SOURCES)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "verilated_build.log").write_text(done.stdout + done.stderr)
    if done.returncode or not binary.is_file():
        errors = [line for line in (done.stdout + done.stderr).splitlines() if line.startswith(("%Error", "%Warning"))]
        raise VerilatorError(f"the harness did not build: {errors[0] if errors else f'exit code {done.returncode}'}")
    stamp.write_text(digest.hexdigest())
    BUILT[folder, step] = binary
    return binary


def plusarg(name, value):
    if isinstance(value, float):
        return f"+{name}={value:.12g}"
    return f"+{name}={value}"


def whole_steps(period, step=STEP):
    """The QCLK period as a count of model steps. A period that is no whole number of steps fails."""
    steps = round(period / step)
    if steps < 1 or abs(steps * step - period) > 1e-6 * step:
        raise VerilatorError(f"a QCLK period of {period:.6g} s is no whole number of {step:g} s model steps")
    return steps


def run(folder, mode, parameters, step=STEP, **options):
    """Run the harness in one mode and return every printed 'name = value' as a float. period (s) sets QCLK's
    period, 200 ns unless given."""
    folder = Path(folder)
    parameters = Path(parameters)
    if not parameters.is_file():
        raise VerilatorError(f"no parameter file {parameters}")
    if "period" in options:
        whole_steps(options["period"], step)
    binary = build(folder, step)
    command = [str(binary), f"+mode={mode}", f"+params={parameters}"]
    command += [plusarg(name, value) for name, value in options.items()]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    if done.returncode:
        lines = [line for line in text.splitlines() if "Fatal" in line or "Error" in line]
        raise VerilatorError(f"{mode} run failed: {lines[0] if lines else f'exit code {done.returncode}'}")
    found = {}
    for line in done.stdout.splitlines():
        match = VALUE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
        elif line.strip() and not REPORT.match(line.strip()):
            raise VerilatorError(f"{mode} run printed a line that can't be read: {line!r}")
    missing = [name for name in REQUIRED[mode] if name not in found]
    if missing:
        raise VerilatorError(f"{mode} run printed no {', '.join(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise VerilatorError(f"{mode} run printed a value that is not finite")
    return found


def read_parameters(path):
    """The parameter file as {name: float or list}, read as the model reads it."""
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise VerilatorError(f"can't read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            count = int(fields[1])
            numbers = [float(field) for field in fields[2:]]
        except (IndexError, ValueError):
            raise VerilatorError(f"{path} line {number} can't be read") from None
        if count != len(numbers) or count < 1 or not all(math.isfinite(value) for value in numbers):
            raise VerilatorError(f"{path} line {number}: {fields[0]} has {len(numbers)} values for a count of {count}")
        values[fields[0]] = numbers[0] if count == 1 else numbers
    return values


def parameter_file(folder, parameters):
    """A path stays as given, and a dict is written into the folder by the parameter bench."""
    if isinstance(parameters, (str, Path)):
        return Path(parameters)
    path = Path(folder) / PARAMETERS
    params.write(path, parameters)
    return path


def search(folder, parameters, **options):
    """srx_search against the model: (found code, code 0 loud, code 31 quiet)."""
    found = run(folder, "search", parameter_file(folder, parameters), **options)
    return int(found["found_code"]), bool(found["code0_loud"]), bool(found["top_quiet"])


def trial(folder, code, parameters=None, settle=True, **options):
    """One kicked trial: the model's tank amplitude (V) in the verdict window, 1.00 to 1.05 us after the kick,
    and where it settles (None when settle is off)."""
    path = parameter_file(folder, parameters) if parameters is not None else Path(folder) / PARAMETERS
    if not settle:
        options["settle"] = 0
    found = run(folder, "trial", path, code=code, **options)
    if settle and "settled_v" not in found:
        raise VerilatorError("trial run printed no settled_v")
    return found["peak_v"], found.get("settled_v")


def pattern(folder, parameters, code, bits, dbm, carrier, **options):
    """The noiseless model on a bit pattern: EDO minus EDR at each strobe (V) and the decided bits."""
    text = "".join(str(bit) for bit in bits)
    found = run(folder, "pattern", parameter_file(folder, parameters), code=code, bits=text, dbm=float(dbm),
                hz=float(carrier), **options)
    names = [f"sep{index}" for index in range(len(text))] + [f"bit{index}" for index in range(len(text))]
    missing = [name for name in names if name not in found]
    if missing:
        raise VerilatorError(f"pattern run printed no {', '.join(missing[:3])}")
    separations = [found[f"sep{index}"] for index in range(len(text))]
    return separations, [int(found[f"bit{index}"]) for index in range(len(text))]


def ber(folder, parameters, code, count, dbm, carrier, seed=1, **options):
    """Random bits with noise on: the counts of errors, ones, zeros, false ones and missed ones."""
    found = run(folder, "ber", parameter_file(folder, parameters), code=code, bits=int(count), dbm=float(dbm),
                hz=float(carrier), seed=int(seed), **options)
    counts = {name: int(found[name]) for name in REQUIRED["ber"]}
    if counts["ones"] + counts["zeros"] != count or counts["errors"] != counts["false_ones"] + counts["missed_ones"]:
        raise VerilatorError(f"ber run counts do not add up: {counts} for {count} bits")
    return counts


def carrier(folder, parameters, code, dbm, hz, cal=False, periods=2, period=PERIOD, **options):
    """The noiseless model with the carrier on throughout: the tank (V) at the end of every step of the last
    period, with the tail current (A) and frame (Hz) of the step's last stretch, that stretch's middle and the
    step's end (s from the model's QCLK rise), as {name: list} in step order."""
    found = run(folder, "carrier", parameter_file(folder, parameters), code=code, dbm=float(dbm), hz=float(hz),
                cal=int(cal), periods=int(periods), period=float(period), **options)
    count = whole_steps(period)
    names = ("tank", "tail", "frame", "middle", "clock")
    missing = [f"{name}_{index}" for name in names for index in range(count) if f"{name}_{index}" not in found]
    if missing:
        raise VerilatorError(f"carrier run printed no {', '.join(missing[:3])}")
    return {name: [found[f"{name}_{index}"] for index in range(count)] for name in names}


def agree(bench_folder, parameters, code, carrier, pattern_bits, dbm):
    """The noiseless model's detector separation on a pattern, as the transistor bench measures its own."""
    separations, _ = pattern(bench_folder, parameters, code, pattern_bits, dbm, carrier)
    return measure.separation(separations, list(pattern_bits))
