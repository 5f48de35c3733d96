"""Open-loop chain figures: each output's duty, the sign of the correction, the lock points and their gain."""

import math
import sys
from dataclasses import dataclass

import numpy as np

from moidc import raw as rawfile
from moidc.measure import MeasureError, duty_from_edges, edges

FIN_LOW = 0.8e9
FIN_HIGH = 2e9
# Linear interpolation of 1 ps samples places an edge to about 0.1 ps: 0.02 points of a 2 GHz cycle
SIGN_RESOLUTION_PCT = 0.02
SIGN_STEP_V = 0.1
CURVE_STEP_V = 0.05
LOCK_STEP_V = 0.1
LOCK_TOL_PCT = 0.05
LOCK_REFINE = 6
SLOPE_STEP_V = 0.01
MC_RUNS = 4
MC_MIN_STEP_V = 0.01
MIN_CYCLES = 3
# Last share of the window in which an output that ends at a rail counts as stuck there
STUCK_TAIL = 0.5
# A cycle this far from the input's period has lost a pulse
PERIOD_TOL = 0.1
LOCK_CASES = (
    ("0g8_40", FIN_LOW, 0.40),
    ("0g8_60", FIN_LOW, 0.60),
    ("2g_40", FIN_HIGH, 0.40),
    ("2g_60", FIN_HIGH, 0.60),
)
SIGN_CASES = (0.40, 0.60)
RANGE_VC = (("range_dn_pct", lambda vdd: 0.3), ("range_up_pct", lambda vdd: vdd - 0.25))


class ChainError(Exception):
    """A point, sweep or search that gives no figure."""


@dataclass
class Point:
    """Figures of one chain run; an output that gave no duty leaves it None and says why in error."""

    fin: float
    din: float
    vc: float
    duty_p: float | None
    duty_n: float | None
    stuck_p: bool = False
    stuck_n: bool = False
    high_p: float = math.nan
    high_n: float = math.nan
    vref: float = math.nan
    power_chain_mw: float = math.nan
    power_drv_mw: float = math.nan
    duty_sh_p: float | None = None
    duty_sh_n: float | None = None
    sh_error: str = ""
    error: str = ""

    def label(self):
        return f"{self.fin / 1e9:g} GHz, {self.din * 100:g} % in, VC {self.vc:.4f} V"

    def check(self):
        if self.error:
            raise ChainError(f"{self.label()}: {self.error}")

    @property
    def diff(self):
        """Dp - Dn in points."""
        self.check()
        return self.duty_p - self.duty_n

    @property
    def diff_sh(self):
        """D_p - D_n at the sharpening inverters' outputs, referred to the outputs' polarity (the drivers invert):
        (100 - D(CKP_SH)) - (100 - D(CKN_SH)), in points; None where the record has no SH nodes."""
        self.check()
        if self.duty_sh_p is None or self.duty_sh_n is None:
            return None
        return self.duty_sh_n - self.duty_sh_p

    @property
    def common(self):
        """(Dp + Dn - 100) / 2 in %."""
        self.check()
        return (self.duty_p + self.duty_n - 100.0) / 2.0


def case_name(fin, din):
    """Case label: 0g8_40 for 0.8 GHz, 40 % in."""
    ghz = f"{fin / 1e9:g}"
    return f"{ghz.replace('.', 'g') if '.' in ghz else ghz + 'g'}_{din * 100:.0f}"


def output_duty(t, v, threshold, start, period=None, name="output"):
    """Duty in % over the whole cycles after start, and whether the output is stuck at a rail (0 or 100 %)."""
    late = v[t >= start]
    if late.size < 2:
        raise MeasureError(f"{name}: no samples after {start * 1e9:.3f} ns")
    if np.all(late > threshold):
        return 100.0, True
    if np.all(late <= threshold):
        return 0.0, True
    # An output whose pulses die out inside the window has lost them: it counts at the rail it ends on
    tail = v[t >= t[-1] - STUCK_TAIL * (t[-1] - start)]
    if np.all(tail > threshold):
        return 100.0, True
    if np.all(tail <= threshold):
        return 0.0, True
    rising, falling = edges(t, v, threshold)
    rising = rising[rising >= start]
    if rising.size < MIN_CYCLES + 1:
        raise MeasureError(
            f"{name}: {max(rising.size - 1, 0)} whole cycles after {start * 1e9:.3f} ns, {MIN_CYCLES} needed"
        )
    # An output that has not toggled for the last 1.5 periods has lost its pulses: it counts at its final rail
    if period is not None:
        last = max(rising[-1], falling[-1] if falling.size else rising[-1])
        if t[-1] - last > 1.5 * period:
            return (100.0, True) if v[-1] > threshold else (0.0, True)
    starts, duty = duty_from_edges(rising, falling)
    bad = np.flatnonzero(~np.isfinite(duty))
    if bad.size:
        raise MeasureError(f"{name}: glitch in the cycle at {starts[bad[0]] * 1e9:.3f} ns")
    lengths = np.diff(rising)
    if period is not None:
        off = np.flatnonzero(np.abs(lengths / period - 1.0) > PERIOD_TOL)
        if off.size:
            k = int(off[0])
            raise MeasureError(
                f"{name}: the cycle at {starts[k] * 1e9:.3f} ns lasts {lengths[k] * 1e12:.1f} ps, "
                f"not the input's {period * 1e12:.1f} ps (a lost pulse or a glitch)"
            )
    return float(np.sum(duty * lengths) / np.sum(lengths)), False


def high_fraction(t, v, threshold, start):
    """Share of the time after start spent above threshold, in %."""
    keep = t >= start
    times, above = t[keep], (v[keep] > threshold).astype(float)
    return float(100.0 * np.trapezoid(above, times) / (times[-1] - times[0]))


def _vector(record, name):
    values = record[name]
    if np.iscomplexobj(values):
        raise MeasureError(f"{name} is complex: a transient record is needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"NaN or infinite value in {name} at point {int(np.flatnonzero(~np.isfinite(values))[0])}")
    return np.asarray(values, dtype=float)


def _mean(t, y, a, b):
    """Time-weighted mean of y over [a, b]."""
    inside = (t > a) & (t < b)
    times = np.concatenate(([a], t[inside], [b]))
    values = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.trapezoid(values, times) / (b - a))


def analyse(record, vdd, fin, din, vc):
    """One point from a chain record over its second half; a record that cannot be read raises."""
    if not vdd > 0:
        raise MeasureError(f"vdd must be positive, got {vdd}")
    t = _vector(record, "time")
    if t.size < 2 or not t[-1] > t[0]:
        raise MeasureError("record has no time span")
    threshold = vdd / 2.0
    start = t[-1] / 2.0
    found = {}
    errors = []
    for side, node in (("p", "v(ckp_out)"), ("n", "v(ckn_out)")):
        v = _vector(record, node)
        found[f"high_{side}"] = high_fraction(t, v, threshold, start)
        try:
            found[f"duty_{side}"], found[f"stuck_{side}"] = output_duty(t, v, threshold, start, 1.0 / fin, node)
        except MeasureError as error:
            found[f"duty_{side}"] = None
            errors.append(str(error))
    # the sharpening inverters' outputs, where the record has them; a stuck node counts at its rail
    for side, node in (("p", "v(ckp_sh)"), ("n", "v(ckn_sh)")):
        if node in record:
            try:
                found[f"duty_sh_{side}"], _ = output_duty(t, _vector(record, node), threshold, start, 1.0 / fin, node)
            except MeasureError as error:
                # the outputs' figures stand; only the SH figures are left out
                found["sh_error"] = "; ".join(x for x in (found.get("sh_error", ""), str(error)) if x)
    # average over whole input cycles at the end of the record
    end = t[-1]
    cycles = math.floor((end - start) * fin + 1e-6)
    if cycles < 1:
        raise MeasureError(f"second half of the record is shorter than one input cycle of {1e12 / fin:.1f} ps")
    a = end - cycles / fin
    return Point(
        fin=fin,
        din=din,
        vc=vc,
        vref=_mean(t, _vector(record, "v(vref)"), a, end),
        power_chain_mw=-vdd * _mean(t, _vector(record, "i(vddc)"), a, end) * 1e3,
        power_drv_mw=-vdd * _mean(t, _vector(record, "i(vddd)"), a, end) * 1e3,
        error="; ".join(errors),
        **found,
    )


def read_point(path, vdd, fin, din, vc):
    """One point from a chain raw file."""
    return analyse(rawfile.read(path), vdd, fin, din, vc)


# Sign of the correction


def sign_grid(vdd, step=SIGN_STEP_V):
    """VC from 0 to VDD in steps, VDD itself last when it is off the grid."""
    count = int(math.floor(vdd / step + 1e-9))
    grid = [round(k * step, 9) for k in range(count + 1)]
    if vdd - grid[-1] > 1e-9:
        grid.append(vdd)
    return grid


def sign_check(grid, diffs, resolution=SIGN_RESOLUTION_PCT):
    """Whether Dp - Dn never falls by more than the resolution along the grid, and its largest fall (>= 0)."""
    if len(grid) < 2:
        raise ChainError(f"sign sweep of {len(grid)} point(s)")
    missing = [vc for vc in grid if vc not in diffs or not math.isfinite(diffs[vc])]
    if missing:
        raise ChainError(f"sign sweep lacks VC = {', '.join(f'{vc:.3f}' for vc in missing)} V")
    values = np.array([diffs[vc] for vc in grid])
    fall = max(0.0, float(np.max(values[:-1] - values[1:])))
    return fall <= resolution, fall


# Lock points


def find_lock(evaluate, start, lo, hi, known=None, tol=LOCK_TOL_PCT, step=LOCK_STEP_V, refine=LOCK_REFINE):
    """(VC, Dp - Dn) where evaluate(VC) = Dp - Dn is within tol of 0.

    Bracketed from known points {VC: Dp - Dn} (the sign change nearest start) or by stepping out from start,
    then refined by the Illinois method, with an inverse quadratic step where one falls inside the bracket.
    """
    found = _known_bracket(known, start, tol) if known else _step_bracket(evaluate, start, lo, hi, step, tol)
    if len(found) == 1:
        return found[0]
    (a, fa), (b, fb) = found
    history = list(found)
    for _ in range(refine):
        c = _inverse_quadratic(history[-3:], a, b)
        if c is None:
            c = b - fb * (b - a) / (fb - fa)
        fc = evaluate(c)
        history.append((c, fc))
        if abs(fc) <= tol:
            return c, fc
        if fc * fb < 0:
            a, fa = b, fb
        else:
            fa /= 2.0
        b, fb = c, fc
    raise ChainError(
        f"|Dp - Dn| still {abs(fb):.3f} points at VC {b:.4f} V after {refine} refinement runs "
        f"(bracket {min(a, b):.4f} to {max(a, b):.4f} V, tolerance {tol})"
    )


def _inverse_quadratic(points, a, b):
    """Zero of the parabola x(f) through three evaluated points, where it falls strictly inside the bracket."""
    if len(points) < 3:
        return None
    (x0, f0), (x1, f1), (x2, f2) = points
    if len({x0, x1, x2}) < 3 or len({f0, f1, f2}) < 3:
        return None
    c = (
        x0 * f1 * f2 / ((f0 - f1) * (f0 - f2))
        + x1 * f0 * f2 / ((f1 - f0) * (f1 - f2))
        + x2 * f0 * f1 / ((f2 - f0) * (f2 - f1))
    )
    return c if min(a, b) < c < max(a, b) else None


def _known_bracket(known, start, tol):
    points = sorted((vc, d) for vc, d in known.items() if math.isfinite(d))
    near = [p for p in points if abs(p[1]) <= tol]
    if near:
        return [min(near, key=lambda p: abs(p[0] - start))]
    pairs = [(p, q) for p, q in zip(points, points[1:]) if p[1] * q[1] < 0]
    if not pairs:
        shown = ", ".join(f"{d:+.2f}" for _, d in points)
        raise ChainError(f"no sign change of Dp - Dn among the sweep's points ({shown} points)")
    return list(min(pairs, key=lambda pq: abs((pq[0][0] + pq[1][0]) / 2.0 - start)))


def _step_bracket(evaluate, start, lo, hi, step, tol):
    x = min(max(start, lo), hi)
    f = evaluate(x)
    if abs(f) <= tol:
        return [(x, f)]
    # step up from a negative difference, down from a positive one: the slope is positive
    up = f < 0
    edge = hi if up else lo
    while x != edge:
        following = min(x + step, hi) if up else max(x - step, lo)
        g = evaluate(following)
        if abs(g) <= tol:
            return [(following, g)]
        if f * g < 0:
            return [(x, f), (following, g)]
        x, f = following, g
    raise ChainError(f"no sign change of Dp - Dn from VC {start:.4f} V to {edge:.4f} V ({f:+.3f} points there)")


def slope(evaluate, vc, step=SLOPE_STEP_V):
    """d(Dp - Dn)/dVC in points per volt from two runs at +-step about vc."""
    return (evaluate(vc + step) - evaluate(vc - step)) / (2.0 * step)


def spread(gains):
    """Largest over smallest of positive gains."""
    values = list(gains)
    if not values or not all(g > 0 for g in values):
        raise ChainError(f"spread needs positive gains, got {', '.join(f'{g:.3f}' for g in values) or 'none'}")
    return max(values) / min(values)


# Bench flows on point(fin, din, vc) -> Point


ERROR_GAIN_STEP = 0.02


def error_gains(point, vref, vc_lock):
    """Gain of the input's duty error through the chains and drivers, d(Dp - Dn)out / d(Dp - Dn)in at 2 GHz (S3, Q4).

    Large-signal at VC = VREF, 40 against 60 % in; small-signal at the 2 GHz, 40 % lock point, 40 against 42 % in at
    that VC; each at the outputs and at SH (referred to the outputs' polarity). A stuck output counts at its rail.
    Returns the figure lines; the row's figure error_gain is the larger of the two at the outputs."""
    def din_diff(din):
        return 100.0 * (2.0 * din - 1.0)

    cases = (("vref", vref, 0.40, 0.60), ("lock", vc_lock, 0.40, 0.40 + ERROR_GAIN_STEP))
    lines, worst = [], None
    for name, vc, a, b in cases:
        pa, pb = point(FIN_HIGH, a, vc), point(FIN_HIGH, b, vc)
        step_in = din_diff(a) - din_diff(b)
        gain_out = (pa.diff - pb.diff) / step_in
        lines.append(f"error_gain_out_{name} = {gain_out:.4f}")
        sh_a, sh_b = pa.diff_sh, pb.diff_sh
        if sh_a is not None and sh_b is not None:
            lines.append(f"error_gain_sh_{name} = {(sh_a - sh_b) / step_in:.4f}")
        elif pa.sh_error or pb.sh_error:
            _note(f"no error gain at SH, {name}: {'; '.join(x for x in (pa.sh_error, pb.sh_error) if x)}")
        worst = gain_out if worst is None else max(worst, gain_out)
    lines.append(f"error_gain = {worst:.4f}")
    return lines


def _note(text):
    """A figure left out without voiding the run: said on stderr, and its row then fails as missing."""
    print(f"chain: {text}", file=sys.stderr)


def figures(point, vdd, stair=None, window_only=False):
    """Every chain figure line at one corner, and the errors that void the run. stair(din, levels), where given,
    runs one VC staircase at 2 GHz (stair_figures). window_only keeps the 2 GHz lock points, the error gains and
    the staircases, for a crossing whose rows are those alone."""
    if window_only:
        return _window_figures(point, vdd, stair)
    lines, errors = [], []

    def line(name, value, form="{:.4f}"):
        lines.append(f"{name} = {form.format(value)}")

    def diff(fin, din):
        return lambda vc: point(fin, din, vc).diff

    # sign of the correction, 2 GHz
    grid = sign_grid(vdd)
    sweeps = {}
    for din in SIGN_CASES:
        found = {}
        for vc in grid:
            try:
                found[vc] = point(FIN_HIGH, din, vc).diff
            except ChainError as error:
                errors.append(f"sign sweep: {error}")
        sweeps[din] = found
        try:
            kept, fall = sign_check(grid, found)
        except ChainError as error:
            errors.append(f"sign, {case_name(FIN_HIGH, din)}: {error}")
            continue
        line("sign_kept", int(kept), "{:d}")
        line("sign_worst_fall_pct", fall)
    # start the searches from v(vref) of the first run
    vref = point(FIN_HIGH, SIGN_CASES[0], grid[0]).vref

    # pulse-width range, 0.8 GHz, 50 % in
    for name, where in RANGE_VC:
        found = point(FIN_LOW, 0.5, where(vdd))
        if found.duty_p is None:
            errors.append(f"{name}: {found.label()}: {found.error}")
        else:
            line(name, found.duty_p)

    # lock points and their gain
    gains, locks = {}, {}
    for case, fin, din in LOCK_CASES:
        try:
            known = sweeps[din] if fin == FIN_HIGH else None
            vc, _ = find_lock(diff(fin, din), vref, 0.0, vdd, known)
            gain = slope(diff(fin, din), vc)
            line(f"vc_lock_{case}", vc)
            line(f"gain_{case}_pct_per_v", gain, "{:.3f}")
            line(f"common_{case}_pct", point(fin, din, vc).common)
            if not gain > 0:
                raise ChainError(f"slope {gain:.3f} points/V is not positive")
            gains[case] = gain
            locks[case] = vc
        except ChainError as error:
            errors.append(f"lock point {case}: {error}")
    if len(gains) == len(LOCK_CASES):
        line("spread", spread(gains.values()))

    # error gain of the path; a point without a duty leaves the figure out (its row then fails) but voids no other
    if "2g_40" not in locks:
        _note("no error gain: the 2 GHz, 40 % lock point was not found")
    else:
        try:
            lines += error_gains(point, vref, locks["2g_40"])
        except ChainError as error:
            _note(f"no error gain: {error}")

    # balance point, 2 GHz, 50 % in, and the power there
    try:
        vc0, _ = find_lock(diff(FIN_HIGH, 0.5), vref, 0.0, vdd)
        found = point(FIN_HIGH, 0.5, vc0)
        line("vc0", vc0)
        line("vref", found.vref)
        line("balance_err_mv", 1e3 * abs(vc0 - found.vref), "{:.3f}")
        line("common_vc0_pct", found.common)
        line("duty_p_vc0_pct", found.duty_p)
        line("duty_n_vc0_pct", found.duty_n)
        line("power_chain_mw", found.power_chain_mw)
        line("power_drv_mw", found.power_drv_mw)
    except ChainError as error:
        errors.append(f"balance point: {error}")

    # the staircases about the 2 GHz lock points, left out as the error gain is
    if stair is not None:
        lines += _stair_lines(stair, vdd, locks)
    return lines, errors


def _stair_lines(stair, vdd, locks):
    """The staircases about both 2 GHz lock points; a missing lock point or staircase leaves the window out."""
    if not all(f"2g_{din * 100:.0f}" in locks for din in SIGN_CASES):
        _note("no window figure: a 2 GHz lock point was not found")
        return []
    try:
        stair_lines, bounded = stair_figures(stair, vdd, {din: locks[f"2g_{din * 100:.0f}"] for din in SIGN_CASES})
    except ChainError as error:
        _note(f"no window figure: {error}")
        return []
    if bounded:
        _note(f"no stuck level past the lock point in {', '.join(bounded)}: the window is at least the distance to "
              f"the staircase's end")
    return stair_lines


def _window_figures(point, vdd, stair):
    """The 2 GHz lock points (searched from VREF over the whole supply), the error gains and the staircases."""
    lines, errors, locks = [], [], {}
    vref = point(FIN_HIGH, SIGN_CASES[0], vdd / 2.0).vref
    for case, fin, din in LOCK_CASES:
        if fin != FIN_HIGH:
            continue
        try:
            vc, _ = find_lock(lambda v, din=din: point(FIN_HIGH, din, v).diff, vref, 0.0, vdd)
            lines.append(f"vc_lock_{case} = {vc:.4f}")
            locks[case] = vc
        except ChainError as error:
            errors.append(f"lock point {case}: {error}")
    if "2g_40" in locks:
        try:
            lines += error_gains(point, vref, locks["2g_40"])
        except ChainError as error:
            _note(f"no error gain: {error}")
    else:
        _note("no error gain: the 2 GHz, 40 % lock point was not found")
    if stair is None:
        _note("no window figure: no staircase runner")
    else:
        lines += _stair_lines(stair, vdd, locks)
    return lines, errors


def mc_figures(point, vdd, runs=MC_RUNS, tol=LOCK_TOL_PCT):
    """Balance point of one mismatch sample at 2 GHz, 50 % in, by secant from v(vref) of a first run."""
    x, found = vdd / 2.0, point(FIN_HIGH, 0.5, vdd / 2.0)
    f = found.diff
    following = found.vref
    if abs(following - x) < MC_MIN_STEP_V:
        following = x + (2 * MC_MIN_STEP_V if f < 0 else -2 * MC_MIN_STEP_V)
    history = [(x, f)]
    while not abs(f) <= tol:
        if len(history) >= runs:
            raise ChainError(f"|Dp - Dn| still {abs(f):.3f} points at VC {x:.4f} V after {runs} runs")
        previous, fp = x, f
        x = min(max(following, 0.0), vdd)
        if x == previous:
            raise ChainError(f"secant leaves 0 to {vdd:g} V at {following:.4f} V ({f:+.3f} points at {x:.4f} V)")
        found = point(FIN_HIGH, 0.5, x)
        f = found.diff
        history.append((x, f))
        if f == fp:
            raise ChainError(f"Dp - Dn is {f:+.3f} points at both {previous:.4f} and {x:.4f} V")
        # step by inverse quadratic interpolation of the last three points, else by the secant
        span = [vc for vc, _ in history[-3:]]
        following = _inverse_quadratic(history[-3:], min(span), max(span))
        if following is None:
            following = x - f * (x - previous) / (f - fp)
    return [f"common_pct = {found.common:.4f}", f"vc0 = {x:.4f}", f"vref = {found.vref:.4f}"]


def curve_points(point, vdd, step=CURVE_STEP_V, cases=((FIN_LOW, 0.5), (FIN_HIGH, 0.5))):
    """Points from VSS to VDD for each (fin, din)."""
    return [point(fin, din, vc) for fin, din in cases for vc in sign_grid(vdd, step)]


# VC staircase: the window between each lock point and the nearest stuck output (S1, S4)

STAIR_STEP_V = 0.03
# levels 30 mV apart within STAIR_NEAR_V of the staircase's lock point, STAIR_FAR_STEP_V apart beyond it: the
# chain_window row's 100 mV is read on the fine grid, and a window past 120 mV only to the next far level
STAIR_NEAR_V = 0.12
STAIR_FAR_STEP_V = 0.09
STAIR_LO_V = 0.3
STAIR_HI_MARGIN_V = 0.25
# cycles before the first level, and on each level: the first settle, the rest are measured. A 30 mV step of VC
# reaches 90 % of its foot current in 8.3 ns at tt and 11 ns at slow (converter bench in transient): 22 cycles at
# 2 GHz gave the same windows as 36, where 6 read each one a level wider (chain bench staircases, tt)
STAIR_START_CYCLES = 16
STAIR_SETTLE_CYCLES = 22
STAIR_MEASURE_CYCLES = 4
STAIR_EDGE_S = 20e-12
# cycles after the last level, so that its window ends inside the record
STAIR_TAIL_CYCLES = 2


def stair_levels(vdd, vc_lock=None, down=True, step=STAIR_STEP_V, far_step=STAIR_FAR_STEP_V, near=STAIR_NEAR_V):
    """VC levels from VDD - 0.25 V to 0.3 V (down) or back (up), both ends included: step apart within near of
    vc_lock (everywhere when vc_lock is None), far_step apart beyond."""
    hi, lo = vdd - STAIR_HI_MARGIN_V, STAIR_LO_V
    if not hi > lo:
        raise ChainError(f"VDD {vdd:g} V leaves no staircase between {lo:g} and VDD - {STAIR_HI_MARGIN_V:g} V")
    levels, vc = [], hi
    while vc > lo + 1e-9:
        levels.append(round(vc, 6))
        close = vc_lock is None or abs(vc - vc_lock) <= near + 1e-9
        following = vc - (step if close else far_step)
        # land on the fine grid where the step would jump into the near zone
        if vc_lock is not None and not close and vc > vc_lock and following < vc_lock + near:
            following = max(following, vc_lock + near)
        vc = following
    levels.append(lo)
    return levels if down else levels[::-1]


def stair_cycles(levels):
    return STAIR_START_CYCLES + len(levels) * (STAIR_SETTLE_CYCLES + STAIR_MEASURE_CYCLES) + STAIR_TAIL_CYCLES


def stair_pwl(levels, fin):
    """The staircase source as (time, VC) points: VC holds the first level from t = 0 through the start cycles, then
    each level for its settle and measure cycles."""
    per = 1.0 / fin
    hold = (STAIR_SETTLE_CYCLES + STAIR_MEASURE_CYCLES) * per
    points = [(0.0, levels[0])]
    t = STAIR_START_CYCLES * per
    for k, level in enumerate(levels):
        if k:
            points.append((t + STAIR_EDGE_S, level))
        t += hold
        points.append((t, level))
    return points


def stair_steps(t, vp, vn, vdd, fin, levels):
    """Each level's (VC, Dp, Dn, stuck_p, stuck_n) over its measured cycles; a stuck output at its rail."""
    t = np.asarray(t, dtype=float)
    per = 1.0 / fin
    threshold = vdd / 2.0
    steps = []
    for k, level in enumerate(levels):
        begin = (STAIR_START_CYCLES + k * (STAIR_SETTLE_CYCLES + STAIR_MEASURE_CYCLES) + STAIR_SETTLE_CYCLES) * per
        end = begin + STAIR_MEASURE_CYCLES * per
        if t[-1] < end - 1e-15:
            raise ChainError(f"the staircase record ends at {t[-1] * 1e9:.3f} ns, before level {level:.3f} V ends")
        keep = t <= end
        found = []
        for name, v in (("v(ckp_out)", vp), ("v(ckn_out)", vn)):
            v = np.asarray(v, dtype=float)[keep]
            try:
                found.append(output_duty(t[keep], v, threshold, begin, per, name))
            except MeasureError:
                # pulses lost on this level (too few cycles, or one of the wrong length): it has stopped toggling,
                # and counts at the rail it spends most of the level on
                found.append((100.0 if high_fraction(t[keep], v, threshold, begin) > 50.0 else 0.0, True))
        (dp, sp), (dn, sn) = found
        steps.append((level, dp, dn, sp, sn))
    return steps


def stair_sign(steps):
    """Whether Dp - Dn never falls by more than the sign resolution as VC rises, over one staircase."""
    ordered = sorted(steps, key=lambda step: step[0])
    grid = [step[0] for step in ordered]
    return sign_check(grid, {step[0]: step[1] - step[2] for step in ordered})


def stair_window(steps, vc_lock, down):
    """Distance (V) from the lock point to the first level past it, in the staircase's direction, where either
    output is stuck; past the staircase's end with none stuck, the distance to that end and bounded = True."""
    past = [step for step in steps if (step[0] < vc_lock if down else step[0] > vc_lock)]
    if not past:
        raise ChainError(f"no level of the staircase lies {'below' if down else 'above'} the lock point "
                         f"{vc_lock:.4f} V")
    for vc, _, _, stuck_p, stuck_n in past:
        if stuck_p or stuck_n:
            return abs(vc - vc_lock), False
    return abs(past[-1][0] - vc_lock), True


def stair_figures(run_stair, vdd, locks):
    """Figure lines of the staircases: run_stair(din, levels) gives the steps of one staircase; locks maps din to
    the 2 GHz lock point. window_mv is the least distance over both lock points and both directions."""
    lines, worst, bounded = [], None, []
    for din, vc_lock in sorted(locks.items()):
        for down in (True, False):
            levels = stair_levels(vdd, vc_lock, down=down)
            steps = run_stair(din, levels)
            kept, fall = stair_sign(steps)
            name = f"{din * 100:.0f}_{'down' if down else 'up'}"
            lines.append(f"stair_sign_kept_{name} = {int(kept)}")
            distance, edge = stair_window(steps, vc_lock, down)
            lines.append(f"window_mv_{name} = {distance * 1e3:.1f}")
            if edge:
                bounded.append(name)
            worst = distance if worst is None else min(worst, distance)
    lines.append(f"window_mv = {worst * 1e3:.1f}")
    return lines, bounded
