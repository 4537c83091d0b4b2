import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge_extracted  # noqa: E402

NETLIST = """* test cell
.subckt srx_core A B VSS
X0 A__1 G B VSS__1 sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=6u l=1u pre_layout=0
X1 B G A__2 VSS__2 sg13_lv_nmos ad=1p pd=5u as=3p ps=7u
+ w=6u l=1u pre_layout=0
X2 B G A__1 VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=6u l=0.5u pre_layout=0
X3 VSS__1 VSS__2 VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=6u l=1u pre_layout=0
X4 A B cap_cmim l=5.7u w=5.7u
R0 A__1 A 1.5
R1 A__2 A 2.5
R2 VSS__1 VSS 0.5
R3 VSS__2 VSS__1 0.5
C0 A__2 B 3f
C1 G VSS__2 2f
.ends srx_core
"""


def test_parallel_units_merge_and_dummies_drop():
    text, summary = merge_extracted.merge(NETLIST)
    assert summary == {"mos_in": 4, "mos_out": 2, "dummies": 1, "mim": 1, "capacitors": 2, "resistors": 4}
    lines = text.splitlines()
    units = [line for line in lines if "l=1u" in line and "sg13_lv_nmos" in line]
    assert len(units) == 1
    # X0 and X1 are one source-drain pair once A's pieces are joined, with D and S swapped
    assert units[0].split()[1:5] == ["A", "G", "B", "VSS"]
    assert "m=2" in units[0] and "w=6u" in units[0]
    # Magic's pre_layout=0 stays, or the model adds its own overlap to what the extraction holds
    assert all(line.endswith("pre_layout=0") for line in lines if "sg13_lv_nmos" in line)
    # the shorter unit stays its own device
    assert any("l=0.5u" in line and "m=1" in line for line in lines)
    assert "C0 A B 3f" in lines and "C1 G VSS 2f" in lines
    assert "XP0 A B cap_cmim l=5.7u w=5.7u" in lines


def test_areas_keep_their_total():
    text, _ = merge_extracted.merge(NETLIST)
    unit = next(line for line in text.splitlines() if "m=2" in line)
    values = dict(word.split("=") for word in unit.split()[6:])
    # X1 is drawn with drain and source swapped against X0, so its areas swap too
    assert float(values["ad"]) * 2 == pytest.approx(5e-12)
    assert float(values["as"]) * 2 == pytest.approx(2e-12)
    assert float(values["pd"]) * 2 == pytest.approx(17e-6)
    assert float(values["ps"]) * 2 == pytest.approx(10e-6)


def test_two_ports_on_one_net_fail():
    shorted = NETLIST.replace("R1 A__2 A 2.5", "R1 A__2 A 2.5\nR9 A B 1")
    with pytest.raises(merge_extracted.NetlistError, match="one net"):
        merge_extracted.merge(shorted)


def test_garbled_or_missing_netlists_fail(tmp_path):
    with pytest.raises(merge_extracted.NetlistError, match="unexpected"):
        merge_extracted.merge(NETLIST.replace("C0 A__2 B 3f", "Q0 A B G npn"))
    with pytest.raises(merge_extracted.NetlistError):
        merge_extracted.merge(NETLIST.replace(".ends srx_core", ""))
    script = ROOT / "layout" / "merge_extracted.py"
    done = subprocess.run([sys.executable, str(script), "srx_core", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "out.spice").exists()


def test_resistors_diodes_and_a_floating_tie_are_kept_as_devices():
    netlist = """.subckt srx_lna RFIN VBL LEN OUTP VSS
X0 OUTP gate VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=1u l=0.2u
X1 VSS gate OUTP VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=1u l=0.2u
X53 VBL gate__1 VSS rppd l=3.6u w=1u b=0
X46 VSS__1 LEN dantenna l=0.78u w=0.78u
R1 VSS__1 VSS 0.2
R0 gate__1 gate 0.8
Rfloat0 net_n6 0 1e15
C0 net_n6 VSS 0.5f
.ends srx_lna
"""
    text, summary = merge_extracted.merge(netlist)
    lines = text.splitlines()
    assert "XP0 VBL gate VSS rppd l=3.6u w=1u b=0" in lines
    assert "XP1 VSS LEN dantenna l=0.78u w=0.78u" in lines
    assert "Rfloat0 net_n6 0 1e15" in lines and "C0 net_n6 VSS 0.5f" in lines
    assert summary["mos_out"] == 1 and summary["resistors"] == 2 and summary["mim"] == 0
    assert lines[-1] == ".ends srx_lna"
