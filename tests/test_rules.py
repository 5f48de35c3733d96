"""The project's own rule scripts (rules/latchup.drc, rules/widemetal.drc) on cases just inside and past each bound."""

import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import rule_cases  # noqa: E402

KLAYOUT = shutil.which("klayout")


def markers(script, gds, folder):
    """{rule: count} of the markers that rules/SCRIPT.drc writes on one GDS"""
    report = folder / f"{gds.stem}.{script}.lyrdb"
    command = [KLAYOUT, "-b", "-r", str(ROOT / "rules" / f"{script}.drc"),
               "-rd", f"input={gds}", "-rd", f"top_cell={rule_cases.TOP}", "-rd", f"report={report}"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    counts = {}
    for item in ElementTree.parse(report).getroot().iter("item"):
        rule = item.findtext("category").strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    if KLAYOUT is None:
        pytest.fail("klayout is not on PATH: the rule scripts cannot run")
    return tmp_path_factory.mktemp("rules")


@pytest.fixture(scope="module")
def found(folder):
    """Markers of every case, four KLayout runs at a time"""
    def run(case):
        return case.name, markers(case.script, case.write(folder), folder)

    with ThreadPoolExecutor(4) as pool:
        return dict(pool.map(run, rule_cases.CASES))


@pytest.mark.parametrize("case", rule_cases.CASES, ids=lambda case: case.name)
def test_rule_case(case, found):
    counts = found[case.name]
    assert set(counts) == set(case.fires), f"{case.name}: markers {counts}, expected on {sorted(case.fires)}"


def test_every_rule_has_a_failing_case():
    fired = set().union(*(case.fires for case in rule_cases.CASES))
    wanted = {"LU.b", "TM2.bR"} | {f"M{n}.{r}" for n in range(1, 6) for r in "ef"}
    assert fired == wanted


def test_missing_input_fails(folder):
    report = folder / "missing.lyrdb"
    command = [KLAYOUT, "-b", "-r", str(ROOT / "rules" / "latchup.drc"), "-rd", f"input={folder / 'none.gds'}",
               "-rd", f"top_cell={rule_cases.TOP}", "-rd", f"report={report}"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0


def test_garbled_input_fails(folder):
    garbled = folder / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    report = folder / "garbled.lyrdb"
    command = [KLAYOUT, "-b", "-r", str(ROOT / "rules" / "widemetal.drc"), "-rd", f"input={garbled}",
               "-rd", f"top_cell={rule_cases.TOP}", "-rd", f"report={report}"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
