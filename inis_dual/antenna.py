"""Antenna check of a drawn block with the kit's own KLayout deck.

signoff's DRC runs no antenna rules, so this runs the kit's run_drc.py
with --antenna_only and counts the items of its report database. Any item,
a missing or unreadable report, or a deck that stopped is a failure.
"""

import argparse
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter


class AntennaError(RuntimeError):
    """The antenna deck did not run or its report cannot be read."""


def deck_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AntennaError("PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
    if not os.path.isfile(path):
        raise AntennaError(f"the kit's DRC runner is missing: {path}")
    return path


def count_items(report):
    """Violations by rule in a KLayout report database."""
    if not os.path.isfile(report):
        raise AntennaError(f"missing report {report}")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"{report}: unreadable ({error})") from error
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise AntennaError(f"{report}: not a report database with categories and items")
    counts = Counter()
    for item in root.find("items").iter("item"):
        category = (item.findtext("category") or "").strip().strip("'")
        if not category:
            raise AntennaError(f"{report}: an item without a rule")
        counts[category] += 1
    return counts


def run_deck(gds, cell, folder, python):
    if not os.path.isfile(gds):
        raise AntennaError(f"missing layout {gds}")
    os.makedirs(folder, exist_ok=True)
    report = os.path.join(folder, f"{cell}_{cell}_antenna.lyrdb")
    if os.path.exists(report):
        os.remove(report)
    command = [python, deck_path(), f"--path={gds}", f"--topcell={cell}", "--antenna_only", "--mp=1",
               f"--run_dir={folder}"]
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=900)
    # the runner exits 1 when it found violations, so the report decides; any other code is a stop
    if result.returncode not in (0, 1):
        raise AntennaError(f"the antenna deck stopped with exit code {result.returncode} ({folder}/run.log)")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--run-dir", default="build/antenna")
    parser.add_argument("--python", default=os.environ.get("PYTHON_EXE", "python3"))
    args = parser.parse_args(argv)
    try:
        report = run_deck(args.gds, args.cell, args.run_dir, args.python)
        counts = count_items(report)
    except (AntennaError, OSError, subprocess.TimeoutExpired) as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 1
    for rule, number in sorted(counts.items()):
        print(f"antenna: {rule}: {number}")
    total = sum(counts.values())
    print(f"antenna_violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
