"""Small GDS cases for the project's own rule scripts (rules/*.drc), written at test time, never committed.

Each case holds one shape pair just inside or just past one bound of one rule, and names the rules that must give
markers on it. Run as a script to write every case into a folder: python3 tests/cases/rule_cases.py OUT_DIR
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}
TOP = "CASE"


@dataclass
class Case:
    name: str
    script: str
    shapes: list
    fires: frozenset

    def write(self, folder):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(TOP)
        for (layer, datatype), (x1, y1, x2, y2) in self.shapes:
            index = layout.layer(layer, datatype)
            cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
        path = Path(folder) / f"{self.name}.gds"
        layout.write(str(path))
        return path


def _tie(x=0.0):
    """Contacted P+ substrate tie, 1 um square, left edge at x"""
    return [(ACTIV, (x, 0, x + 1, 1)), (PSD, (x - 0.2, -0.2, x + 1.2, 1.2)), (CONT, (x + 0.42, 0.42, x + 0.58, 0.58))]


def _nplus(far_edge, inside_well=False):
    """N+ active 1 um square whose far edge sits far_edge um right of the tie's right edge (x = 1)"""
    shapes = [(ACTIV, (1 + far_edge - 1, 0, 1 + far_edge, 1))]
    if inside_well:
        shapes.append((NWELL, (far_edge - 1.5, -1.5, far_edge + 2.5, 2.5)))
    return shapes


def _latchup_cases():
    return [
        Case("lub_near", "latchup", _tie() + _nplus(19.9), frozenset()),
        Case("lub_on", "latchup", _tie() + _nplus(20.0), frozenset()),
        Case("lub_far", "latchup", _tie() + _nplus(20.1), frozenset({"LU.b"})),
        Case("lub_far_in_well", "latchup", _tie() + _nplus(40.0, inside_well=True), frozenset()),
        Case("lub_no_tie", "latchup", _nplus(5.0), frozenset({"LU.b"})),
        Case("lub_tie_without_contact", "latchup", _tie()[:2] + _nplus(5.0), frozenset({"LU.b"})),
    ]


def _pair(layer, wide, space, run, narrow=0.2, length=None):
    """A line `wide` um wide and a parallel line `narrow` um wide above it, `space` apart over `run` um"""
    length = length or run + 4.0
    lower = (layer, (0, 0, length, wide))
    upper = (layer, (2.0, wide + space, 2.0 + run, wide + space + narrow))
    return [lower, upper]


def _wide_cases():
    cases = []
    bounds = [("M1", 0.30, 0.22), ("M2", 0.39, 0.24), ("M3", 0.39, 0.24), ("M4", 0.39, 0.24), ("M5", 0.39, 0.24)]
    for name, width, space in bounds:
        layer, rule, low = METAL[name], f"{name}.e", name.lower()
        narrow = 0.2 if name == "M1" else 0.21
        cases += [
            Case(f"{low}e_pass", "widemetal", _pair(layer, width + 0.01, space, 1.5, narrow), frozenset()),
            Case(f"{low}e_space", "widemetal", _pair(layer, width + 0.01, space - 0.01, 1.5, narrow),
                 frozenset({rule})),
            Case(f"{low}e_width_on", "widemetal", _pair(layer, width, space - 0.01, 1.5, narrow), frozenset()),
            Case(f"{low}e_run_on", "widemetal", _pair(layer, width + 0.01, space - 0.01, 1.0, narrow), frozenset()),
            Case(f"{low}e_run_past", "widemetal", _pair(layer, width + 0.01, space - 0.01, 1.05, narrow),
                 frozenset({rule})),
        ]
        rule_f = f"{name}.f"
        cases += [
            Case(f"{low}f_pass", "widemetal", _pair(layer, 10.05, 0.6, 10.5, narrow), frozenset()),
            Case(f"{low}f_space", "widemetal", _pair(layer, 10.05, 0.59, 10.5, narrow), frozenset({rule_f})),
            Case(f"{low}f_width_on", "widemetal", _pair(layer, 10.0, 0.59, 10.5, narrow), frozenset()),
            Case(f"{low}f_run_on", "widemetal", _pair(layer, 10.05, 0.59, 10.0, narrow), frozenset()),
        ]
    tm2 = METAL["TM2"]
    cases += [
        Case("tm2br_pass", "widemetal", _pair(tm2, 5.1, 5.0, 50.5, 2.0), frozenset()),
        Case("tm2br_space", "widemetal", _pair(tm2, 5.1, 4.9, 50.5, 2.0), frozenset({"TM2.bR"})),
        Case("tm2br_width_on", "widemetal", _pair(tm2, 5.0, 4.9, 50.5, 2.0), frozenset()),
        Case("tm2br_run_on", "widemetal", _pair(tm2, 5.1, 4.9, 50.0, 2.0), frozenset()),
    ]
    return cases


CASES = _latchup_cases() + _wide_cases()


def main(argv):
    if len(argv) != 2:
        print("usage: rule_cases.py OUT_DIR", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for case in CASES:
        print(f"rule_cases: {case.write(folder)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
