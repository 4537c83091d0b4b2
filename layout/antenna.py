"""The kit's antenna deck on every drawn block: one KLayout run a block, on one thread, and any violation fails."""

import argparse
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc"
OUTPUT = Path("build/antenna")


class AntennaError(Exception):
    pass


def violations(report):
    """Violations in a KLayout report database, as {category: count}. The report must list the deck's rules."""
    try:
        tree = ElementTree.parse(report)
    except (OSError, ElementTree.ParseError) as error:
        raise AntennaError(f"no readable report {report}: {error}") from None
    root = tree.getroot()
    if root.tag != "report-database":
        raise AntennaError(f"{report} is not a KLayout report database")
    rules = [name.text for name in root.findall("./categories/category/name")]
    if not rules:
        raise AntennaError(f"{report} lists no rules")
    items = root.find("items")
    if items is None:
        raise AntennaError(f"{report} has no items section")
    found = {}
    for item in items.findall("item"):
        category = (item.findtext("category") or "").strip("'")
        if not category:
            raise AntennaError(f"{report} has an item without a rule")
        found[category] = found.get(category, 0) + 1
    return found


def blocks():
    """Every block that a layout script draws."""
    return sorted(path.stem for path in (ROOT / "layout").glob("srx_*.py"))


def check(block, gds, folder, klayout="klayout"):
    """Run the deck on one block's GDS and return its violations."""
    if shutil.which(klayout) is None:
        raise AntennaError(f"{klayout} is not installed")
    deck = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / DECK
    if not deck.is_file():
        raise AntennaError(f"the kit's antenna deck is missing: {deck}")
    if not Path(gds).is_file():
        raise AntennaError(f"no layout for {block}: {gds}")
    # KLayout takes a relative report path from the layout's folder
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{block}.lyrdb"
    report.unlink(missing_ok=True)
    command = [klayout, "-b", "-r", str(deck), "-rd", f"input={Path(gds).resolve()}", "-rd", f"topcell={block}",
               "-rd", f"report={report}", "-rd", "threads=1", "-rd", f"log={folder / (block + '.log')}"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    (folder / f"{block}.out").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise AntennaError(f"KLayout stopped on {block} with exit code {done.returncode}")
    return violations(report)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="*", help="blocks to check (default: every drawn block)")
    parser.add_argument("--layout", default="build/layout", help="folder of the blocks' GDS")
    parser.add_argument("--out", default=str(OUTPUT))
    options = parser.parse_args(argv)
    names = options.blocks or blocks()
    if not names:
        print("antenna: no drawn block", file=sys.stderr)
        return 1
    total = 0
    try:
        for block in names:
            found = check(block, Path(options.layout) / f"{block}.gds", options.out)
            count = sum(found.values())
            total += count
            rules = ", ".join(f"{rule} {number}" for rule, number in sorted(found.items()))
            print(f"{block}: {count} antenna violations" + (f" ({rules})" if rules else ""))
    except (AntennaError, subprocess.TimeoutExpired) as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 1
    print(f"antenna: {total} violations in {len(names)} blocks")
    return 1 if total else 0


if __name__ == "__main__":
    os.chdir(ROOT)
    sys.exit(main())
