"""Driver-pair figures: each output's per-cycle duty and toggling, and whether a cross-coupled pair follows its inputs.

A cycle here is one input period of the judged window (the record's last few periods, moved back by less than a
period so that no crossing sits on a boundary): an output toggles in it when it crosses VDD/2 exactly once upwards
and once downwards, and its duty is its time above VDD/2 over T. Whole periods of a settled clock give the same
duty wherever they start. Each driver inverts (moidc_drv: x1, x2 and x4 are three inverters from IN to OUT), so
the output whose input is high longer must be high shorter.
"""

import math
from dataclasses import dataclass

import numpy as np

from moidc import raw as rawfile
from moidc.measure import MeasureError, edges

# Equal inputs: the two outputs' duties may differ by less than this in every judged cycle. The pair is symmetric
# under a shift of T/2, so a pair that follows gives the same duty to both outputs (under 1e-6 points apart in
# every run at tt, slow and fast, drvpair bench); a pair whose first nodes latch in one state gives them tens
# of points apart, and one output stuck at a rail 100
EQUAL_BOUND_PCT = 1.0
# An SH clock whose measured duty is this far from its grid value is not the input the point claims
INPUT_TOL_PCT = 1.0
WINDOW_CYCLES = 4
STATES = ("dxp", "dxn")
NODES = ("ckp_s", "ckn_s", "ckp_out", "ckn_out")


@dataclass
class Cycles:
    """One node's judged cycles: start times, crossings up and down, duty (%) and lowest and highest sample in each."""

    name: str
    starts: np.ndarray
    rises: np.ndarray
    falls: np.ndarray
    duty: np.ndarray
    low: np.ndarray | None = None
    high: np.ndarray | None = None

    @property
    def toggles(self):
        """Every cycle crosses VDD/2 once up and once down."""
        return bool(np.all(self.rises == 1) and np.all(self.falls == 1))

    @property
    def mean(self):
        return float(np.mean(self.duty))

    @property
    def spread(self):
        """Largest less smallest cycle duty, in points."""
        return float(np.max(self.duty) - np.min(self.duty))

    def swing(self, vdd):
        """Smallest peak-to-peak of a cycle as a share of vdd, in %: a runt that only just crosses VDD/2 reads near 0."""
        if self.low is None or self.high is None:
            raise MeasureError(f"{self.name}: no cycle levels recorded")
        return float(100.0 * np.min(self.high - self.low) / vdd)

    def first_bad(self):
        """Index of the first cycle that does not toggle, or None."""
        bad = np.flatnonzero((self.rises != 1) | (self.falls != 1))
        return int(bad[0]) if bad.size else None


def _series(t, v, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"{name}: time and signal differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError(f"{name}: fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{name}: NaN or infinite value in the record")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{name}: time does not rise")
    return t, v


def period_cycles(t, v, threshold, period, start, count, name="signal"):
    """Crossings and duty of count whole periods from start; a window outside the record fails."""
    t, v = _series(t, v, name)
    if not (period > 0 and count >= 1):
        raise MeasureError(f"{name}: period {period} and count {count} give no window")
    end = start + count * period
    # a relative margin, so that a window ending at the record's last sample still fits
    slack = 1e-9 * period
    if start < t[0] - slack or end > t[-1] + slack:
        raise MeasureError(
            f"{name}: window {start * 1e9:.3f} to {end * 1e9:.3f} ns is outside the record "
            f"({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns)"
        )
    rising, falling = edges(t, v, threshold)
    events = sorted([(x, 1) for x in rising] + [(x, 0) for x in falling])
    times = np.array([x for x, _ in events])
    kinds = np.array([k for _, k in events], dtype=int)
    shift = _shift(times, period, start, count, t[0])
    starts = start - shift + period * np.arange(count)
    rises = np.zeros(count, dtype=int)
    falls = np.zeros(count, dtype=int)
    duty = np.zeros(count)
    low = np.zeros(count)
    high_level = np.zeros(count)
    for k, a in enumerate(starts):
        b = a + period
        levels = np.concatenate(([np.interp(a, t, v), np.interp(b, t, v)], v[(t > a) & (t < b)]))
        low[k], high_level[k] = float(np.min(levels)), float(np.max(levels))
        inside = (times >= a) & (times < b)
        rises[k] = int(np.count_nonzero(kinds[inside] == 1))
        falls[k] = int(np.count_nonzero(kinds[inside] == 0))
        high = float(np.interp(a, t, v)) > threshold
        cursor, total = a, 0.0
        for x, kind in zip(times[inside], kinds[inside]):
            if high:
                total += x - cursor
            cursor, high = x, bool(kind)
        if high:
            total += b - cursor
        duty[k] = 100.0 * total / period
    return Cycles(name=name, starts=starts, rises=rises, falls=falls, duty=duty, low=low, high=high_level)


PHASES = 64


def _shift(times, period, start, count, t0):
    """How far back to start the window so that no crossing sits on a cycle boundary.

    Crossings and time above VDD/2 of whole periods do not depend on where the periods start, but a crossing on a
    boundary could be counted in either cycle: of PHASES shifts within one period back from start (as far as the
    record reaches), the one farthest from every crossing of the window is taken, the least shift on a tie."""
    reach = min(period, start - t0)
    best, shift = -1.0, 0.0
    for j in range(PHASES):
        delta = period * j / PHASES
        if delta > reach:
            break
        a = start - delta
        near = times[(times >= a - period) & (times <= a + (count + 1) * period)]
        if near.size == 0:
            return 0.0
        phase = np.mod(near - a, period)
        gap = float(np.min(np.minimum(phase, period - phase)))
        if gap > best + 1e-18:
            best, shift = gap, delta
    return shift


def last_window(t_end, period, count):
    """Start of the last count whole periods (from t = 0) that end by t_end."""
    whole = math.floor(t_end / period + 1e-6)
    if whole < count:
        raise MeasureError(f"record of {t_end * 1e9:.3f} ns holds {whole} whole periods, the window needs {count}")
    return (whole - count) * period


def judge(dp, dn, out_p, out_n, equal_bound=EQUAL_BOUND_PCT):
    """Whether the outputs follow inputs high for dp and dn (%), and why not: (follow, reason)."""
    for value, label in ((dp, "Dp"), (dn, "Dn")):
        if not (isinstance(value, (int, float)) and 0 < value < 100):
            raise MeasureError(f"{label} = {value!r} is not a duty between 0 and 100 %")
    if out_p.duty.shape != out_n.duty.shape:
        raise MeasureError(f"{out_p.name} and {out_n.name} have different cycle counts")
    for out in (out_p, out_n):
        k = out.first_bad()
        if k is not None:
            return False, (
                f"{out.name} does not toggle: {out.rises[k]} up and {out.falls[k]} down in the cycle at "
                f"{out.starts[k] * 1e9:.3f} ns (duty {out.duty[k]:.2f} %)"
            )
    gap = out_p.duty - out_n.duty
    if dp == dn:
        worst = int(np.argmax(np.abs(gap)))
        if not abs(gap[worst]) < equal_bound:
            return False, (
                f"equal inputs, outputs {abs(gap[worst]):.3f} points apart in the cycle at "
                f"{out_p.starts[worst] * 1e9:.3f} ns ({out_p.duty[worst]:.2f} and {out_n.duty[worst]:.2f} %), "
                f"bound {equal_bound:g}"
            )
        return True, ""
    # inverting drivers: the output whose input is high longer is high shorter
    expected = -1.0 if dp > dn else 1.0
    wrong = np.flatnonzero(~(np.sign(gap) == expected))
    if wrong.size:
        k = int(wrong[0])
        return False, (
            f"order wrong: Dp {dp:g} %, Dn {dn:g} % in, outputs {out_p.duty[k]:.2f} and {out_n.duty[k]:.2f} % "
            f"in the cycle at {out_p.starts[k] * 1e9:.3f} ns"
        )
    return True, ""


@dataclass
class GridPoint:
    """One pair of the deck: its index (node suffix), input duties in % and its first nodes' start state."""

    index: int
    dp: float
    dn: float
    state: str

    @property
    def key(self):
        return f"dp{self.dp:g}_dn{self.dn:g}_{self.state}".replace(".", "p")


@dataclass
class PairResult:
    point: GridPoint
    sh_p: Cycles
    sh_n: Cycles
    out_p: Cycles
    out_n: Cycles
    follow: bool
    reason: str


def grid(duties, equal=(), states=STATES):
    """Pairs for every (Dp, Dn) of duties x duties, then Dp = Dn for each of equal, each from every start state."""
    cases = [(dp, dn) for dp in duties for dn in duties] + [(d, d) for d in equal]
    points = []
    for dp, dn in cases:
        for state in states:
            points.append(GridPoint(len(points) + 1, float(dp), float(dn), state))
    return points


def node(name, index):
    return f"v({name}_{index})"


def analyse(record, vdd, fin, points, window=WINDOW_CYCLES, equal_bound=EQUAL_BOUND_PCT, input_tol=INPUT_TOL_PCT):
    """Each point's cycles over the record's last window periods, and its follow flag.

    An input (SH) node that is missing, garbled, does not toggle or is off its grid duty raises: the deck is not the
    bench it claims to be."""
    if not vdd > 0:
        raise MeasureError(f"vdd must be positive, got {vdd}")
    if not points:
        raise MeasureError("no grid points")
    try:
        t = np.asarray(record["time"].real, dtype=float)
    except KeyError as error:
        raise MeasureError(str(error)) from None
    period = 1.0 / fin
    start = last_window(t[-1], period, window)
    results = []
    for point in points:
        found = {}
        for name in NODES:
            vector = node(name, point.index)
            try:
                values = record[vector]
            except KeyError as error:
                raise MeasureError(str(error)) from None
            if np.iscomplexobj(values):
                raise MeasureError(f"{vector} is complex: a transient record is needed")
            found[name] = period_cycles(t, values, vdd / 2.0, period, start, window, f"{vector} ({point.key})")
        for name, wanted in (("ckp_s", point.dp), ("ckn_s", point.dn)):
            cycles = found[name]
            if not cycles.toggles:
                k = cycles.first_bad()
                raise MeasureError(
                    f"input {cycles.name} does not toggle: {cycles.rises[k]} up and {cycles.falls[k]} down in the "
                    f"cycle at {cycles.starts[k] * 1e9:.3f} ns"
                )
            off = np.max(np.abs(cycles.duty - wanted))
            if not off <= input_tol:
                raise MeasureError(f"input {cycles.name} is {cycles.mean:.3f} % high, not the grid's {wanted:g} %")
        follow, reason = judge(point.dp, point.dn, found["ckp_out"], found["ckn_out"], equal_bound)
        results.append(PairResult(point, found["ckp_s"], found["ckn_s"], found["ckp_out"], found["ckn_out"],
                                  follow, reason))
    return results


def read(path, vdd, fin, points, window=WINDOW_CYCLES, equal_bound=EQUAL_BOUND_PCT):
    return analyse(rawfile.read(path), vdd, fin, points, window, equal_bound)


def common_figures(results, duties=(45.0, 55.0), state=STATES[0]):
    """Output duties at Dp = Dn = each of duties (start state given), and the slope of the outputs' mean against the
    input duty: -1 where the drivers pass a common error unchanged, nearer 0 the more they divide it."""
    chosen = {}
    for result in results:
        point = result.point
        if point.dp == point.dn and point.state == state and point.dp in duties:
            chosen[point.dp] = result
    missing = [d for d in duties if d not in chosen]
    if missing:
        raise MeasureError(f"no equal-input point at {', '.join(f'{d:g}' for d in missing)} % from state {state}")
    lines = []
    for d in duties:
        result = chosen[d]
        tag = f"{d:g}".replace(".", "p")
        lines.append(f"cm{tag}_out_p_pct = {result.out_p.mean:.4f}")
        lines.append(f"cm{tag}_out_n_pct = {result.out_n.mean:.4f}")
    low, high = chosen[min(duties)], chosen[max(duties)]
    mean = lambda r: (r.out_p.mean + r.out_n.mean) / 2.0  # noqa: E731
    slope = (mean(high) - mean(low)) / (max(duties) - min(duties))
    lines.append(f"cm_slope = {slope:.4f}")
    return lines, slope
