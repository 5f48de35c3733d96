"""Driver pair: do both outputs follow independent SH-like clocks from both start states of their first nodes
(command bench).

Prints drivers_follow (every grid point follows), the least swing of a following output, the common-error figures
(both inputs at 45 and at 55 %) and the grid table. One ngspice run holds every grid point from both start states.
"""

import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moidc import drvpair, measure, raw, spice  # noqa: E402

DECK = spice.ROOT / "benches" / "drvpair.sp"
FIN = 2e9
DUTIES = (20.0, 35.0, 50.0, 65.0, 80.0)
# equal inputs for the common-error figures, judged with the grid
EQUAL = (45.0, 55.0)
# 12 cycles, the last 4 judged: a pair that follows has settled long before the window (per-cycle duties of the last
# 4 within 1e-6 points of each other in every run at tt, slow and fast); 20 cycles moved no follow flag and no duty
# by more than 1e-4 points (tt)
NCYC = 12
WINDOW = 4
GRID_BEGIN = "* grid:"
GRID_END = "* grid: end"


class BenchError(Exception):
    """A deck that cannot be built."""


def deck_text(template, points, vdd):
    """The template with its grid block and probes replaced by one pair per point."""
    lines = template.splitlines()
    try:
        begin = next(k for k, line in enumerate(lines) if line.startswith(GRID_BEGIN) and line != GRID_END)
        end = lines.index(GRID_END)
    except (StopIteration, ValueError):
        raise BenchError(f"{DECK}: no '{GRID_BEGIN}' ... '{GRID_END}' block") from None
    saves = [k for k, line in enumerate(lines) if line.lower().startswith(".save")]
    if len(saves) != 1 or not end < saves[0]:
        raise BenchError(f"{DECK}: one .save line after the grid block is needed")
    grid = [f"* {len(points)} pairs: Dp and Dn in %, started with DXP high (dxp) or DXN high (dxn)"]
    save = []
    for point in points:
        k = point.index
        high, low = (vdd, 0.0) if point.state == "dxp" else (0.0, vdd)
        grid.append(f"* {point.key}")
        grid.append(f"X{k} ckp_s_{k} ckn_s_{k} ckp_out_{k} ckn_out_{k} dxp_{k} dxn_{k} vdd 0 drvpair_cell "
                    f"dp={point.dp / 100:g} dn={point.dn / 100:g}")
        grid.append(f".ic v(dxp_{k})={high:g} v(dxn_{k})={low:g}")
        save.extend(drvpair.node(name, k) for name in drvpair.NODES)
    probes = [".save " + " ".join(save[i:i + 8]) for i in range(0, len(save), 8)]
    out = lines[:begin] + grid + lines[end + 1:saves[0]] + probes + lines[saves[0] + 1:]
    return "\n".join(out) + "\n"


class Runner:
    """run(): one ngspice run of every grid point."""

    def __init__(self, setup, points, ncyc=NCYC, window=WINDOW, tmax_div=None, tsh=None):
        self.setup = setup
        self.points = points
        self.ncyc = ncyc
        self.window = window
        self.tmax_div = tmax_div
        self.tsh = tsh
        self.template = DECK.read_text()
        self.runs = 0
        self.seconds = 0.0

    def __call__(self):
        began = time.monotonic()
        setup = self.setup
        name = "drvpair"
        overrides = {"fin": f"{FIN:g}", "ncyc": self.ncyc}
        if self.tmax_div:
            overrides["tmax"] = f"{{per/{self.tmax_div:g}}}"
        if self.tsh:
            overrides["tsh"] = f"{self.tsh:g}"
        path = setup.simulate_kept(name, deck_text(self.template, self.points, setup.corner.vdd), "drvpair.raw",
                                   overrides)
        self.runs += 1
        results = drvpair.read(path, setup.corner.vdd, FIN, self.points, self.window)
        seconds = time.monotonic() - began
        self.seconds += seconds
        failed = sum(not r.follow for r in results)
        print(f"drvpair: {len(results) - failed} of {len(results)} pairs follow ({seconds:.1f} s)", file=sys.stderr)
        return results

    def summary(self):
        return f"drvpair: {self.runs} ngspice runs, {self.seconds / 60:.2f} core-minutes of runs"


def table(results):
    """name = value lines: each point's two output duties and follow flag."""
    lines = []
    for result in results:
        key = result.point.key
        lines.append(f"{key}_out_p_pct = {result.out_p.mean:.4f}")
        lines.append(f"{key}_out_n_pct = {result.out_n.mean:.4f}")
        lines.append(f"{key}_follow = {int(result.follow)}")
    return lines


def report(results, vdd, out=sys.stderr):
    """A readable grid: per point SH and output duties, cycle spread, least swing and why it does not follow."""
    print(f"{'point':>22} {'SH p':>7} {'SH n':>7} {'OUT p':>8} {'OUT n':>8} {'spread':>7} {'swing':>6}  follow",
          file=out)
    for r in results:
        spread = max(r.out_p.spread, r.out_n.spread)
        swing = min(r.out_p.swing(vdd), r.out_n.swing(vdd))
        print(f"{r.point.key:>22} {r.sh_p.mean:7.2f} {r.sh_n.mean:7.2f} {r.out_p.mean:8.3f} {r.out_n.mean:8.3f} "
              f"{spread:7.3f} {swing:6.1f}  {int(r.follow)} {r.reason}", file=out)


def least_swing(results, vdd):
    """Smallest per-cycle peak-to-peak of either output over the points that follow, in % of VDD (None if none)."""
    swings = [min(r.out_p.swing(vdd), r.out_n.swing(vdd)) for r in results if r.follow]
    return min(swings) if swings else None


def follows(results, keys=None):
    """Every point follows (keys: only the points of those keys)."""
    return all(r.follow for r in results if keys is None or r.point.key in keys)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/runs/drvpair-CORNER)")
    parser.add_argument("--duties", default=",".join(f"{d:g}" for d in DUTIES), help="grid of Dp and Dn, %%")
    parser.add_argument("--ncyc", type=int, default=NCYC, help="cycles per record")
    parser.add_argument("--tmax-div", type=float, help="largest step per/N (deck default N = 200)")
    parser.add_argument("--tsh", type=float, help="0-100 %% ramp of the SH-like clocks in s (deck default 70 ps)")
    arguments = parser.parse_args(argv)
    runner = None
    try:
        duties = [float(x) for x in arguments.duties.split(",") if x.strip()]
        if len(duties) < 5 or not all(20 <= d <= 80 for d in duties):
            raise BenchError(f"grid {duties}: at least 5 duties from 20 to 80 % are needed")
        points = drvpair.grid(duties, EQUAL)
        chosen = None if "SIGNOFF_HEADER" in os.environ else spice.corner(arguments.corner)
        folder = arguments.dir or spice.ROOT / "build" / "runs" / f"drvpair-{arguments.corner}"
        setup = spice.Setup.detect(chosen, folder)
        corner = setup.corner
        print(f"drvpair: {corner.name}, VDD {corner.vdd:g} V, {corner.temp:g} C, {len(points)} pairs, "
              f"in {setup.folder}", file=sys.stderr)
        runner = Runner(setup, points, arguments.ncyc, WINDOW, arguments.tmax_div, arguments.tsh)
        results = runner()
        report(results, corner.vdd)
        common, _ = drvpair.common_figures(results, EQUAL)
        lost = [r.point.key for r in results if not r.follow]
        if lost:
            print(f"drvpair: {len(lost)} of {len(results)} points do not follow: {', '.join(lost)}", file=sys.stderr)
        lines = [f"drivers_follow = {int(follows(results))}", f"grid_points = {len(results)}",
                 f"points_following = {len(results) - len(lost)}"]
        swing = least_swing(results, corner.vdd)
        if swing is not None:
            lines.append(f"least_swing_pct = {swing:.2f}")
        lines += common + table(results)
    except (spice.SpiceError, measure.MeasureError, raw.RawError, BenchError, OSError, ValueError) as error:
        print(f"drvpair: {error}", file=sys.stderr)
        if runner is not None:
            print(runner.summary(), file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(runner.summary(), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
