import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import core_netlist  # noqa: E402


def test_committed_core_is_the_generator_output():
    assert (ROOT / "cells" / "srx_core.sp").read_text() == core_netlist.netlist(core_netlist.SIZES)


def test_every_unit_is_its_own_instance():
    text = core_netlist.netlist(core_netlist.SIZES)
    assert " m=" not in text
    assert sum(line.startswith("xdg") for line in text.splitlines()) == 31
    assert sum(line.startswith("xsb") for line in text.splitlines()) == 15


def test_junctions_match_the_kit_for_odd_and_even_fingers():
    assert core_netlist.junctions(2, 1) == (0.68, 0.68, 4.68, 4.68)
    source_area, drain_area, source_perimeter, drain_perimeter = core_netlist.junctions(8, 4)
    assert (round(source_area, 4), round(drain_area, 4)) == (2.12, 1.52)
    assert (round(source_perimeter, 4), round(drain_perimeter, 4)) == (14.12, 9.52)
