import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import antenna  # noqa: E402

PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>Ant.a</name></category>
  <category><name>Ant.b_Metal1</name></category>
 </categories>
 <cells><cell><name>srx_x</name></cell></cells>
 <items>
{items}
 </items>
</report-database>
"""
ITEM = "  <item><category>'{rule}'</category><cell>srx_x</cell><values><value>polygon: (0,0;0,1;1,1;1,0)</value></values></item>"

# One gate, 0.13 x 0.5 um, on a poly lead that runs to a Metal1 plate of the given side through one contact.
# Ant.b allows 200 times the gate's area of unprotected Metal1, 13 um2 here.
GATE = """
import sys
import klayout.db as db
side = float(sys.argv[2])
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("srx_x")
def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(layer, 0)).insert(db.DBox(x1, y1, x2, y2))
box(1, 0.0, 0.0, 1.0, 0.5)
box(5, 0.435, -0.3, 0.565, 1.5)
box(5, 0.3, 1.2, 0.7, 1.6)
box(6, 0.42, 1.32, 0.58, 1.48)
box(8, 0.3, 1.25, 0.3 + side, 1.25 + side)
layout.write(sys.argv[1])
"""


def items(*rules):
    return REPORT.format(items="\n".join(ITEM.format(rule=rule) for rule in rules))


def test_violations_are_counted_by_rule(tmp_path):
    report = tmp_path / "a.lyrdb"
    report.write_text(items("Ant.b_Metal1", "Ant.a", "Ant.b_Metal1"))
    assert antenna.violations(report) == {"Ant.b_Metal1": 2, "Ant.a": 1}
    report.write_text(items())
    assert antenna.violations(report) == {}


@pytest.mark.parametrize("text", [None, "", "<report-database>", "<other/>",
                                  REPORT.replace("<category><name>Ant.a</name></category>", "")
                                  .replace("<category><name>Ant.b_Metal1</name></category>", "").format(items=""),
                                  items().replace("<items>", "").replace("</items>", ""),
                                  items("").replace("''", "")])
def test_a_missing_or_garbled_report_fails(tmp_path, text):
    report = tmp_path / "a.lyrdb"
    if text is not None:
        report.write_text(text)
    with pytest.raises(antenna.AntennaError):
        antenna.violations(report)


def test_a_missing_tool_or_layout_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="not installed"):
        antenna.check("srx_x", tmp_path / "srx_x.gds", tmp_path, klayout="no-such-klayout")
    with pytest.raises(antenna.AntennaError, match="no layout"):
        antenna.check("srx_x", tmp_path / "srx_x.gds", tmp_path)


def test_the_kit_deck_finds_a_long_lead_on_a_gate(tmp_path):
    results = {}
    for side in (2.0, 10.0):
        gds = tmp_path / f"gate_{side:g}.gds"
        subprocess.run([PYTHON_EXE, "-c", GATE, str(gds), str(side)], check=True)
        results[side] = antenna.check("srx_x", gds, tmp_path / f"run_{side:g}")
    # 4 um2 of Metal1 passes, and 100 um2 breaks Ant.b once on Metal1 and on every metal above, whose ratios
    # the deck takes cumulative
    assert results[2.0] == {}
    assert results[10.0]["Ant.b_Metal1"] == 1
    assert all(rule.startswith("Ant.b_") and count == 1 for rule, count in results[10.0].items())
    assert antenna.main(["srx_x", "--layout", str(tmp_path / "none"), "--out", str(tmp_path)]) == 1
