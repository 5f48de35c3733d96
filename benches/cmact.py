"""Common-error actuator on the open chains, VC at VREF, VCM forced: balance, gains, range, power (command bench)."""

import argparse
import csv
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moidc import chain, cmloop, measure, raw, spice  # noqa: E402

DECK = spice.ROOT / "benches" / "cmact.sp"
ACTUATOR_LINE = "XACT "
# Cycles per record, as the chain bench: duty over the second half
NCYC = {chain.FIN_LOW: 10, chain.FIN_HIGH: 16}
# VCM's swing: the amplifier's output stage keeps 0.2 V from either rail
SWING_MARGIN_V = 0.2
CURVE_STEP_V = 0.1


class Runner:
    """point(vcm): one run of the actuator deck; reference(): the same deck without the actuator."""

    def __init__(self, setup, fin, din=0.5):
        self.setup = setup
        self.fin = fin
        self.din = din
        self.deck = DECK.read_text()
        if self.deck.count("\n" + ACTUATOR_LINE) != 1:
            raise spice.SpiceError(f"{DECK} must hold one '{ACTUATOR_LINE}' line")
        self.points = {}
        self.runs = 0
        self.began = time.monotonic()

    def _run(self, name, deck, vcm):
        began = time.monotonic()
        overrides = {"fin": f"{self.fin:g}", "din": f"{self.din:g}", "vcm": f"{vcm:.6f}", "ncyc": NCYC[self.fin]}
        path = self.setup.simulate_kept(name, deck, "cmact.raw", overrides)
        self.runs += 1
        record = raw.read(path)
        found = chain.analyse(record, self.setup.corner.vdd, self.fin, self.din, vcm)
        found.check()
        t = record["time"]
        start = t[-1] / 2
        extra = 0.0
        if "i(vddx)" in record:
            extra = cmloop.mean_power(t, record["i(vddx)"], self.setup.corner.vdd, start, t[-1]) * 1e3
        print(f"cmact: {name}: Dp {found.duty_p:.4f} %, Dn {found.duty_n:.4f} % "
              f"({time.monotonic() - began:.1f} s)", file=sys.stderr)
        return found, extra

    def __call__(self, vcm):
        vcm = round(float(vcm), 6)
        if vcm not in self.points:
            self.points[vcm] = self._run(f"cmact_{chain.case_name(self.fin, self.din)}_vcm{vcm:.6f}", self.deck, vcm)
        return self.points[vcm]

    def reference(self, vcm):
        lines = [line for line in self.deck.splitlines() if not line.startswith(ACTUATOR_LINE)]
        return self._run(f"cmact_{chain.case_name(self.fin, self.din)}_reference", "\n".join(lines) + "\n", vcm)

    def summary(self):
        return f"cmact: {self.runs} ngspice runs in {time.monotonic() - self.began:.0f} s"


def total_mw(found, extra):
    return found.power_chain_mw + found.power_drv_mw + extra


def figures(point, runner, vdd):
    """The bench's figure lines at one corner."""
    lines = []

    def line(name, value, form="{:.4f}"):
        lines.append(f"{name} = {form.format(value)}")

    def common_sum(vcm):
        found, _ = point(vcm)
        return found.duty_p + found.duty_n - 100.0

    start = 0.475 * vdd
    vcm0, _, history = cmloop.balance(common_sum, start, 0.0, vdd)
    print("cmact: balance search " + ", ".join(f"{v:.4f} V: {s:+.3f}" for v, s in history), file=sys.stderr)
    step = cmloop.SLOPE_STEP_V
    low, _ = point(vcm0 - step)
    high, _ = point(vcm0 + step)
    k_sum, k_diff = cmloop.gains((low.duty_p, low.duty_n), (high.duty_p, high.duty_n), 2 * step)
    share = cmloop.ratio(k_sum, k_diff)
    k, kvdd = cmloop.common_gain(k_sum, vdd)
    at0, extra0 = point(vcm0)
    line("vcm0", vcm0)
    line("k_sum_pct_per_v", k_sum, "{:.3f}")
    line("k_diff_pct_per_v", k_diff, "{:.4f}")
    line("ratio", share)
    line("ratio_kept", int(share < cmloop.RATIO_LIMIT), "{:d}")
    line("k_per_v", k, "{:.5f}")
    line("kvdd", kvdd, "{:.5f}")
    line("diff_vcm0_pct", at0.diff)
    # range inside VCM's swing: c at its ends, as moved from the balance point
    for name, where in (("range_up_pct", SWING_MARGIN_V), ("range_dn_pct", vdd - SWING_MARGIN_V)):
        found, _ = point(where)
        line(name, found.common)
    # the actuator's own power at its balance point: the whole supply against the deck without it
    reference, _ = runner.reference(vcm0)
    line("power_act_uw", 1e3 * (total_mw(at0, extra0) - total_mw(reference, 0.0)), "{:.2f}")
    return lines


def draw(points, setup, fin, out):
    """Dp, Dn and c against VCM from rail to rail: a PNG and a CSV of the same points."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(out)
    table = setup.folder / f"{out.stem}.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vcm_v", "duty_p_pct", "duty_n_pct", "common_pct", "diff_pct"])
        for vcm, found in points:
            writer.writerow([f"{vcm:.4f}", f"{found.duty_p:.4f}", f"{found.duty_n:.4f}", f"{found.common:.4f}",
                             f"{found.diff:.4f}"])
    vcm = [v for v, _ in points]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 6), dpi=100, sharex=True)
    upper.plot(vcm, [f.duty_p for _, f in points], "-", marker=".", label="CKP_OUT")
    upper.plot(vcm, [f.duty_n for _, f in points], "--", marker=".", label="CKN_OUT")
    upper.set_ylabel("duty at VDD/2 (%)")
    upper.legend(fontsize=8)
    upper.grid(True, linewidth=0.4)
    lower.plot(vcm, [f.common for _, f in points], "-", marker=".", label="c = (Dp + Dn)/2 - 50")
    lower.plot(vcm, [f.diff for _, f in points], "--", marker=".", label="Dp - Dn")
    lower.axhline(0, color="gray", linewidth=0.6)
    for edge in (SWING_MARGIN_V, setup.corner.vdd - SWING_MARGIN_V):
        lower.axvline(edge, color="gray", linewidth=0.6, linestyle=":")
    lower.set_xlabel("VCM (V)")
    lower.set_ylabel("points of duty")
    lower.legend(fontsize=8)
    lower.grid(True, linewidth=0.4)
    corner = setup.corner
    upper.set_title(f"Actuator: duty against VCM, VC at VREF, 50 % in, {fin / 1e9:g} GHz: {corner.name}, "
                    f"VDD {corner.vdd:g} V, {corner.temp:g} C", fontsize=9)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fin", type=float, default=float(os.environ.get("SIGNOFF_FIN", chain.FIN_HIGH)))
    parser.add_argument("--dir", help="run folder (default build/runs/cmact-CORNER)")
    parser.add_argument("--curve", metavar="OUT.png", help="duty of each output against VCM from VSS to VDD")
    arguments = parser.parse_args(argv)
    runner = None
    try:
        if arguments.fin not in NCYC:
            raise spice.SpiceError(f"--fin must be one of {', '.join(f'{f:g}' for f in NCYC)}")
        chosen = None if "SIGNOFF_HEADER" in os.environ else spice.corner(arguments.corner)
        folder = arguments.dir or spice.ROOT / "build" / "runs" / f"cmact-{arguments.corner}"
        setup = spice.Setup.detect(chosen, folder)
        vdd = setup.corner.vdd
        print(f"cmact: {setup.corner.name}, VDD {vdd:g} V, {setup.corner.temp:g} C, {arguments.fin / 1e9:g} GHz, "
              f"in {setup.folder}", file=sys.stderr)
        runner = Runner(setup, arguments.fin)

        def point(vcm):
            return runner(vcm)

        if arguments.curve:
            grid = chain.sign_grid(vdd, CURVE_STEP_V)
            points = [(vcm, point(vcm)[0]) for vcm in grid]
            table = draw(points, setup, arguments.fin, arguments.curve)
            print(f"cmact: curve in {arguments.curve} and {table}", file=sys.stderr)
            lines = []
        else:
            lines = figures(point, runner, vdd)
    except (spice.SpiceError, chain.ChainError, cmloop.CmError, measure.MeasureError, raw.RawError, OSError) as error:
        print(f"cmact: {error}", file=sys.stderr)
        if runner is not None:
            print(runner.summary(), file=sys.stderr)
        return 2
    if lines:
        print("\n".join(lines))
    print(runner.summary(), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
