"""The project's own rule scripts (rules/latchup.drc, rules/widemetal.drc) on cases just inside and past each bound."""

import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import rule_cases  # noqa: E402

sys.path.insert(0, str(ROOT / "rules"))

import check  # noqa: E402

KLAYOUT = shutil.which("klayout")
CHECK = ROOT / "rules" / "check.py"


def markers(script, gds, folder):
    """{rule: count} of the markers that rules/SCRIPT.drc writes on one GDS"""
    return check.markers(script, gds, rule_cases.TOP, folder / f"{gds.stem}.{script}.lyrdb")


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


def _run_check(gds, folder):
    return subprocess.run([sys.executable, str(CHECK), str(gds), rule_cases.TOP, str(folder)],
                          capture_output=True, text=True, timeout=300)


def test_check_passes_a_clean_layout(folder):
    case = next(case for case in rule_cases.CASES if case.name == "m1e_pass")
    done = _run_check(case.write(folder), folder / "check_pass")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "latchup on CASE: no marker" in done.stdout


def test_check_fails_a_layout_with_markers(folder):
    case = next(case for case in rule_cases.CASES if case.name == "lub_far")
    done = _run_check(case.write(folder), folder / "check_fail")
    assert done.returncode == 1, done.stdout + done.stderr
    assert "own/latchup/LU.b: 1 markers" in done.stdout


def test_check_stops_on_a_missing_gds(folder):
    done = _run_check(folder / "absent.gds", folder / "check_missing")
    assert done.returncode == 2
    assert "no such GDS" in done.stderr
