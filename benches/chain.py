"""Both pulse-width chains and drivers open loop, VC forced: sign, range, lock points, balance (command bench)."""

import argparse
import csv
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moidc import chain, measure, raw, spice  # noqa: E402

DECK = spice.ROOT / "benches" / "chain.sp"
# Cycles per record: the mirror gates settle within about 2 ns of the clock's start, and duty is measured over
# the second half
NCYC = {chain.FIN_LOW: 10, chain.FIN_HIGH: 16}
# largest time step of a staircase, per period
STAIR_STEPS = 100


class Runner:
    """point(fin, din, vc): one run of the chain deck, its record kept under a per-point name."""

    def __init__(self, setup):
        self.setup = setup
        self.deck = DECK.read_text()
        self.points = {}
        self.runs = 0
        self.began = time.monotonic()

    def __call__(self, fin, din, vc):
        vc = round(float(vc), 6)
        key = (fin, din, vc)
        if key in self.points:
            return self.points[key]
        name = f"chain_{chain.case_name(fin, din)}_vc{vc:.6f}"
        began = time.monotonic()
        overrides = {"fin": f"{fin:g}", "din": f"{din:g}", "vc": f"{vc:.6f}", "ncyc": NCYC[fin]}
        path = self.setup.simulate_kept(name, self.deck, "chain.raw", overrides)
        self.runs += 1
        found = chain.read_point(path, self.setup.corner.vdd, fin, din, vc)
        self.points[key] = found
        print(f"chain: {found.label()}: {_shown(found)} ({time.monotonic() - began:.1f} s)", file=sys.stderr)
        return found

    def stair(self, din, levels, fin=chain.FIN_HIGH):
        """One VC staircase at fin and din: each level's duties (chain.stair_steps)."""
        line = "VVC vc 0 {vc}"
        if self.deck.count(line) != 1:
            raise spice.SpiceError(f"{DECK} must hold one '{line}' line for the staircase")
        pwl = " ".join(f"{t:.6e} {v:.6f}" for t, v in chain.stair_pwl(levels, fin))
        deck = self.deck.replace(line, f"VVC vc 0 pwl({pwl})")
        direction = "down" if levels[0] > levels[-1] else "up"
        name = f"chain_stair_{chain.case_name(fin, din)}_{direction}"
        began = time.monotonic()
        overrides = {"fin": f"{fin:g}", "din": f"{din:g}", "vc": f"{levels[0]:.6f}", "ncyc": chain.stair_cycles(levels),
                     "steps": STAIR_STEPS}
        path = self.setup.simulate_kept(name, deck, "chain.raw", overrides)
        self.runs += 1
        record = raw.read(path)
        steps = chain.stair_steps(record["time"], record["v(ckp_out)"], record["v(ckn_out)"],
                                  self.setup.corner.vdd, fin, levels)
        stuck = sum(1 for step in steps if step[3] or step[4])
        print(f"chain: staircase {chain.case_name(fin, din)} {direction}: {len(steps)} levels, {stuck} with an "
              f"output stuck ({time.monotonic() - began:.1f} s)", file=sys.stderr)
        return steps

    def summary(self):
        return f"chain: {self.runs} ngspice runs in {time.monotonic() - self.began:.0f} s"


def _shown(found):
    parts = []
    for side, duty, stuck in (("Dp", found.duty_p, found.stuck_p), ("Dn", found.duty_n, found.stuck_n)):
        if duty is None:
            parts.append(f"{side} none")
        elif stuck:
            parts.append(f"{side} {duty:.0f} % (stuck {'high' if duty else 'low'})")
        else:
            parts.append(f"{side} {duty:.4f} %")
    text = ", ".join(parts)
    return f"{text}: {found.error}" if found.error else text


def draw(points, setup, out):
    """Duty of each output against VC at each frequency: a PNG and a CSV of the same points."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(out)
    table = spice.ROOT / "build" / "plots" / f"{out.stem}.csv"
    table.parent.mkdir(parents=True, exist_ok=True)
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["fin_hz", "din", "vc_v", "duty_p_pct", "duty_n_pct", "stuck_p", "stuck_n",
                         "high_p_pct", "high_n_pct", "error"])
        for p in points:
            writer.writerow([f"{p.fin:g}", f"{p.din:g}", f"{p.vc:.4f}", _cell(p.duty_p), _cell(p.duty_n),
                             int(p.stuck_p), int(p.stuck_n), f"{p.high_p:.4f}", f"{p.high_n:.4f}", p.error])

    vdd = setup.corner.vdd
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    colours = {chain.FIN_LOW: "tab:orange", chain.FIN_HIGH: "tab:blue"}
    for fin in sorted({p.fin for p in points}):
        for side, label, style in (("p", "CKP_OUT", "-"), ("n", "CKN_OUT", "--")):
            rows = [p for p in points if p.fin == fin]
            good = [(p.vc, getattr(p, f"duty_{side}")) for p in rows if getattr(p, f"duty_{side}") is not None]
            stuck = [(p.vc, getattr(p, f"duty_{side}")) for p in rows if getattr(p, f"stuck_{side}")]
            lost = [(p.vc, getattr(p, f"high_{side}")) for p in rows if getattr(p, f"duty_{side}") is None]
            colour = colours.get(fin, "tab:gray")
            if good:
                axes.plot(*zip(*good), style, color=colour, marker=".", label=f"{label}, {fin / 1e9:g} GHz")
            if stuck:
                axes.plot(*zip(*stuck), "s", color=colour, markersize=5)
            if lost:
                axes.plot(*zip(*lost), "o", color=colour, markerfacecolor="none", markersize=6)
    if any(p.stuck_p or p.stuck_n for p in points):
        axes.plot([], [], "s", color="black", markersize=5, label="stuck at a rail")
    if any(p.error for p in points):
        axes.plot([], [], "o", color="black", markerfacecolor="none", label="pulses lost: time above VDD/2")
    axes.axhline(50, color="gray", linewidth=0.6)
    axes.set_xlim(0, vdd)
    axes.set_ylim(-3, 103)
    axes.set_xlabel("VC (V)")
    axes.set_ylabel("duty at VDD/2 (%)")
    corner = setup.corner
    name = corner.name if corner.name == corner.process else f"{corner.name} ({corner.process})"
    axes.set_title(f"Chain duty against VC, 50 % in: {name}, VDD {vdd:g} V, {corner.temp:g} C", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="center right")
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)
    return table


def _cell(value):
    return "" if value is None else f"{value:.4f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/runs/chain-CORNER)")
    parser.add_argument("--seed", type=int, help="mismatch sample (SIGNOFF_SEED under signoff)")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--mc", action="store_true", help="balance point and common error of one mismatch sample")
    mode.add_argument("--curve", metavar="OUT.png", help="duty of each output from VSS to VDD, 50 %% in")
    arguments = parser.parse_args(argv)
    runner = None
    lines, errors = [], []
    try:
        chosen = None if "SIGNOFF_HEADER" in os.environ else spice.corner(arguments.corner)
        kind = "chainmc" if arguments.mc else "chain"
        folder = arguments.dir or spice.ROOT / "build" / "runs" / f"{kind}-{arguments.corner}"
        if arguments.mc and arguments.seed is not None and not arguments.dir:
            folder = Path(f"{folder}-seed{arguments.seed}")
        setup = spice.Setup.detect(chosen, folder, arguments.seed)
        vdd = setup.corner.vdd
        print(f"chain: {setup.corner.name}, VDD {vdd:g} V, {setup.corner.temp:g} C, in {setup.folder}", file=sys.stderr)
        runner = Runner(setup)
        if arguments.curve:
            points = chain.curve_points(runner, vdd)
            table = draw(points, setup, arguments.curve)
            failed = [p for p in points if p.error]
            print(f"chain: curve in {arguments.curve} and {table}; "
                  f"{len(failed)} of {len(points)} points without a duty", file=sys.stderr)
        elif arguments.mc:
            if setup.seed is None:
                raise spice.SpiceError("--mc needs a mismatch sample: SIGNOFF_SEED or --seed")
            lines = chain.mc_figures(runner, vdd)
        else:
            # a row set that reads only the window figures (the hot crossing's) sets window_only = 1 in its at
            only = os.environ.get("SIGNOFF_WINDOW_ONLY", "0")
            try:
                only = float(only)
            except ValueError:
                only = None
            if only not in (0.0, 1.0):
                raise spice.SpiceError(f"SIGNOFF_WINDOW_ONLY must be 0 or 1, not '{os.environ['SIGNOFF_WINDOW_ONLY']}'")
            lines, errors = chain.figures(runner, vdd, runner.stair, window_only=only == 1.0)
    except (spice.SpiceError, chain.ChainError, measure.MeasureError, raw.RawError, OSError) as error:
        print(f"chain: {error}", file=sys.stderr)
        if runner is not None:
            print(runner.summary(), file=sys.stderr)
        return 2
    if lines:
        print("\n".join(lines))
    for error in errors:
        print(f"chain: {error}", file=sys.stderr)
    print(runner.summary(), file=sys.stderr)
    return 2 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
