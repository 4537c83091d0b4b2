"""ngspice runs of the whole front end for the command benches and the demo."""

import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_DEFAULT = "/opt/pdk"
CELLS = ["srx_bias", "srx_lna", "srx_coil", "srx_core", "srx_aqg", "srx_dsc", "srx_ed", "srx_slicer", "srx_phase",
         "srx_presc"]
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|timestep too small|"
                    r"no such vector|Unable to open|Too (few|many) parameters for subcircuit|unknown subckt", re.M)


class SimulationError(Exception):
    """ngspice failed, so no figure of this run can stand."""


class KitError(SimulationError):
    """The IHP SG13G2 kit is not where PDK_ROOT points."""


def kit(*parts):
    """A path in the kit's ngspice folder. An unset or empty PDK_ROOT takes the default of .ci/run."""
    # Set in the environment, not only read, because the kit's .spiceinit and the mismatch reader in params.py
    # take PDK_ROOT from there too.
    if not os.environ.get("PDK_ROOT"):
        os.environ["PDK_ROOT"] = KIT_DEFAULT
    root = Path(os.environ["PDK_ROOT"])
    path = root.joinpath("ihp-sg13g2", "libs.tech", "ngspice", *parts)
    if not path.exists():
        raise KitError(f"no IHP SG13G2 kit under {root}: {path} is missing (set PDK_ROOT to the kit's folder)")
    return path


def corners():
    """The corners of the specification, by name."""
    with open(ROOT / "signoff" / "srx.limits.toml", "rb") as stream:
        return {entry["name"]: entry for entry in tomllib.load(stream)["corner"]}


def header_text(corner):
    """The kit's model sections, temperature and supply of a corner, as the sign-off header gives them."""
    folder = kit("models")
    process, res, cap, hbt = (corner.get(key, "typ") for key in ("process", "res", "cap", "hbt"))
    sections = [("MOSlv", f"mos_{process}"), ("MOShv", f"mos_{process}"), ("RES", f"res_{res}"), ("CAP", f"cap_{cap}"),
                ("HBT", f"hbt_{hbt}"), ("DIO", f"dio_{process if process in ('ss', 'ff') else 'tt'}")]
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections]
    lines += [f".include {folder}/sg13g2_bondpad.lib", ".option seed=1 reltol=1e-4", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def netlist_of(cell):
    """What a sign-off run simulates for a cell: a drawn block extracted, once make extracted has left its
    netlist (merged where the front end takes it merged), and otherwise its schematic."""
    folder = ROOT / "build" / "extracted"
    if (ROOT / "layout" / f"{cell}.py").is_file():
        for path in (folder / f"{cell}_merged.spice", folder / f"{cell}.spice"):
            if path.is_file():
                return path
    return ROOT / "cells" / f"{cell}.sp"


class Bench:
    """Where a command bench runs: the sign-off run's folder, header and netlist, or our own for a hand run."""

    def __init__(self, corner_name="tt", folder=None):
        given = os.environ.get("SIGNOFF_HEADER")
        kit("models")
        self.folder = Path(os.environ.get("SIGNOFF_DIR") or folder or ROOT / "build" / "runs" / corner_name).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        if given:
            self.corner = os.environ.get("SIGNOFF_CORNER", "unknown")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.header = Path(given)
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.core = "sign-off run's"
        else:
            corner = corners()[corner_name]
            self.corner, self.vdd, self.temp = corner_name, float(corner["vdd"]), float(corner["temp"])
            self.header = self.folder / "header.spice"
            self.header.write_text(header_text(corner))
            sources = [netlist_of(cell) for cell in CELLS]
            self.core = "schematic" if sources[CELLS.index("srx_core")].parent.name == "cells" else "extracted"
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text("".join(path.read_text() for path in sources))
            shutil.copy(kit(".spiceinit"), self.folder / ".spiceinit")
            self.env.pop("SPICE_USERINIT_DIR", None)

    def run(self, name, body):
        """Run a deck of the whole front end and return its output. Any ngspice error raises SimulationError."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* {name} at {self.corner}\n.include {self.header}\n.include {self.netlist}\n"
                        f".include {ROOT / 'cells' / 'srx_top.sp'}\n.include {ROOT / 'benches' / 'board.sp'}\n{body}\n.end\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=self.env, capture_output=True, text=True)
        text = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(text)
        errors = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
        if done.returncode or errors:
            raise SimulationError(f"{name} at {self.corner}: {errors[0] if errors else f'exit code {done.returncode}'}")
        return text


def cpu_seconds():
    """CPU time of this process and the simulators it ran."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_bench(main, name, errors=()):
    """Run a command bench's main. A failed simulation, or one of the bench's own errors, ends it with exit code 1,
    so that its rows can't pass."""
    try:
        sys.exit(main())
    except (SimulationError, *errors) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
