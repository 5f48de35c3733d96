"""Run the project's own rule scripts on a GDS and count their markers.

Usage: python3 rules/check.py GDS TOP_CELL [REPORT_DIR]
Exit 0 with no marker, 1 with markers, 2 when a script cannot run or its report cannot be read.
"""

import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

RULES = Path(__file__).resolve().parent
SCRIPTS = ("latchup", "widemetal")


class RuleError(Exception):
    """A rule script that did not run to its report."""


def markers(script, gds, top, report):
    """{rule: count} of the markers that rules/SCRIPT.drc writes on one GDS"""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise RuleError("klayout is not on PATH")
    if not Path(gds).is_file():
        raise RuleError(f"{gds}: no such GDS")
    gds, report = Path(gds).resolve(), Path(report).resolve()
    report.unlink(missing_ok=True)
    command = [klayout, "-b", "-r", str(RULES / f"{script}.drc"),
               "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", f"report={report}"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise RuleError(f"{script}: klayout exited with {done.returncode}: {(done.stdout + done.stderr)[-500:]}")
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"{script}: report {report} unreadable: {error}") from None
    counts = {}
    for item in root.iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    gds, top = argv[1], argv[2]
    folder = Path(argv[3] if len(argv) == 4 else Path(gds).parent)
    folder.mkdir(parents=True, exist_ok=True)
    failed = False
    for script in SCRIPTS:
        try:
            counts = markers(script, gds, top, folder / f"{top}.{script}.lyrdb")
        except RuleError as error:
            print(f"rules: {error}", file=sys.stderr)
            return 2
        for rule, count in sorted(counts.items()):
            print(f"rules: own/{script}/{rule}: {count} markers")
        print(f"rules: {script} on {top}: {'no marker' if not counts else 'FAIL'}")
        failed = failed or bool(counts)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
