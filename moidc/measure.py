"""Duty, lock and loop figures."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from moidc import raw as rawfile

VC_START_DELAY = 2e-9


class MeasureError(Exception):
    """A record that cannot give the requested figure."""


def edges(t, v, threshold):
    """Rising and falling threshold crossings, each linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError(f"time and signal differ in shape: {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("NaN or infinite value in the record")
    # A sample exactly at the threshold counts as low.
    high = v > threshold
    rise = np.flatnonzero(~high[:-1] & high[1:])
    fall = np.flatnonzero(high[:-1] & ~high[1:])
    return _cross(t, v, threshold, rise), _cross(t, v, threshold, fall)


def _cross(t, v, threshold, before):
    t0, t1 = t[before], t[before + 1]
    v0, v1 = v[before], v[before + 1]
    return t0 + (t1 - t0) * (threshold - v0) / (v1 - v0)


def duty_from_edges(rising, falling):
    """Per-cycle duty from edge lists; a cycle without exactly one falling edge is NaN."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    starts = rising[:-1]
    ends = rising[1:]
    first = np.searchsorted(falling, starts, side="left")
    count = np.searchsorted(falling, ends, side="left") - first
    duty = np.full(starts.shape, np.nan)
    good = (count == 1) & (ends > starts)
    fall = falling[first[good]]
    duty[good] = 100.0 * (fall - starts[good]) / (ends[good] - starts[good])
    return starts, duty


def cycle_duty(t, v, threshold, name="signal"):
    """Cycle start times and duty in % (NaN marks a glitch cycle)."""
    rising, duty = _cycles(t, v, threshold, name)
    return rising[:-1], duty


def _cycles(t, v, threshold, name):
    rising, falling = edges(t, v, threshold)
    if rising.size == 0 and falling.size == 0:
        raise MeasureError(
            f"no edges: {name} never crosses {threshold:.4f} V "
            f"(min {np.min(v):.4f} V, max {np.max(v):.4f} V)"
        )
    if rising.size < 2:
        raise MeasureError(f"{name}: {rising.size} rising edge(s), a cycle needs 2")
    _, duty = duty_from_edges(rising, falling)
    return rising, duty


def lock_time(starts, duty, t_en, band_pct=1.0):
    """Time from t_en to the first cycle after which every cycle stays in the band."""
    starts = np.asarray(starts, dtype=float)
    duty = np.asarray(duty, dtype=float)
    after = starts >= t_en
    starts, duty = starts[after], duty[after]
    if starts.size == 0:
        return None
    with np.errstate(invalid="ignore"):
        outside = ~(np.abs(duty - 50.0) <= band_pct)
    if outside[-1]:
        return None
    last_out = np.flatnonzero(outside)
    first_in = int(last_out[-1]) + 1 if last_out.size else 0
    return float(starts[first_in] - t_en)


def overshoot(starts, duty, t_en, band_pct=1.0, name="signal"):
    """Largest excursion of the cycle duty beyond 50 % after t_en, in points, on the side opposite its first cycle."""
    starts = np.asarray(starts, dtype=float)
    duty = np.asarray(duty, dtype=float)
    after = duty[(starts >= t_en) & np.isfinite(duty)]
    if after.size == 0:
        raise MeasureError(f"{name}: no complete cycle after EN")
    # count an excursion to either side from a first cycle at exactly 50 %
    side = math.copysign(1.0, 50.0 - after[0]) if after[0] != 50.0 else 0.0
    beyond = side * (after - 50.0) if side else np.abs(after - 50.0)
    if np.max(beyond) < 0 and not np.any(np.abs(after - 50.0) <= band_pct):
        raise MeasureError(
            f"{name}: duty from {after[0]:.4f} % never reaches 50 % nor the 50 +-{band_pct} % band after EN "
            f"(closest {after[np.argmax(beyond)]:.4f} %)"
        )
    return max(0.0, float(np.max(beyond)))


# The loop's time constant from D_p - D_n, fitted where the loop is small-signal: from the first cycle after EN that
# is within the lock band of the final difference or past its crossing, down to the floor, under which the per-cycle
# difference is the window's own scatter
TAU_ENTRY_PCT = 1.0
TAU_FLOOR_PCT = 0.02
TAU_MIN_SAMPLES = 8
TAU_MIN_EXCURSION = 3.0
TAU_MIN_PEAKS = 2


def _ring_peaks(e, least):
    """Index of each excursion's peak in e, in order: an excursion starts where e reaches least with the sign
    opposite to the one before, so that scatter about zero starts none; one still running at the record's end
    counts once it has turned."""
    peaks, sign, top = [], 0.0, None
    for i, value in enumerate(e):
        if abs(value) >= least and math.copysign(1.0, value) != sign:
            if top is not None:
                peaks.append(top)
            sign, top = math.copysign(1.0, value), i
        elif sign and value * sign > abs(e[top]):
            top = i
    if top is not None and top != len(e) - 1:
        peaks.append(top)
    return peaks


def settling_tau(starts, diff, t_en, final=0.0, floor=TAU_FLOOR_PCT, min_samples=TAU_MIN_SAMPLES, name="D_p - D_n"):
    """Time constant (s) of diff (points per cycle) as it settles to final after t_en.

    e = diff - final. The fit starts at the first cycle after EN at which e has crossed zero or is within
    TAU_ENTRY_PCT of it and after which it stays within TAU_ENTRY_PCT. If e crosses zero after that (a response that overshoots), it starts again from the largest
    excursion after that crossing. ln|e| is fitted by a straight line in time until |e| falls to the floor or e
    crosses zero again; the slope gives -1/tau. A response that rings, with TAU_MIN_PEAKS or more excursions of
    alternate sign beyond TAU_MIN_EXCURSION floors after that crossing, is fitted by its envelope instead: ln of each
    excursion's peak against the peak's time. Excursions that do not fall one after another, or by less than a tenth
    in all (a limit cycle), an
    excursion under TAU_MIN_EXCURSION floors, fewer than min_samples cycles, no entry or no decay is an error."""
    starts = np.asarray(starts, dtype=float)
    diff = np.asarray(diff, dtype=float)
    if starts.shape != diff.shape:
        raise MeasureError(f"{name}: {starts.size} cycle starts against {diff.size} values")
    keep = (starts >= t_en) & np.isfinite(diff) & np.isfinite(starts)
    t, e = starts[keep], diff[keep] - final
    if t.size < 2:
        raise MeasureError(f"{name}: {t.size} complete cycle(s) after EN, a fit needs {min_samples}")
    crossed = np.concatenate(([False], np.sign(e[1:]) != np.sign(e[:-1])))
    entered = np.flatnonzero(crossed | (np.abs(e) <= TAU_ENTRY_PCT))
    if entered.size == 0:
        raise MeasureError(
            f"{name}: never within {TAU_ENTRY_PCT:g} points of its final {final:+.4f} points after EN "
            f"(from {e[0] + final:+.4f} to {e[-1] + final:+.4f})"
        )
    first = int(entered[0])
    # a response that leaves the band again after entering it (a slower mode behind a fast approach) is fitted
    # from its last entry
    outside = np.flatnonzero(np.abs(e) > TAU_ENTRY_PCT)
    if outside.size and outside[-1] + 1 > first:
        first = int(outside[-1]) + 1
        if first >= e.size:
            raise MeasureError(f"{name}: still {e[-1] + final:+.4f} points, outside {TAU_ENTRY_PCT:g} points of its "
                               f"final {final:+.4f} points, at the record's end")
    # a crossing after the entry with an excursion beyond it worth fitting: the response overshoots, and the fit
    # starts from that excursion's peak
    sign0 = math.copysign(1.0, e[first])
    crossings = np.flatnonzero(e[first:] * sign0 < 0.0)
    if crossings.size:
        cross = first + int(crossings[0])
        envelope = _ring_peaks(e[cross:], TAU_MIN_EXCURSION * floor)
        sizes = [abs(e[cross + i]) for i in envelope]
        if any(not later < earlier for earlier, later in zip(sizes, sizes[1:])) or (
            len(sizes) >= TAU_MIN_PEAKS and not sizes[-1] < 0.9 * sizes[0]
        ):
            raise MeasureError(
                f"{name}: its excursions after the crossing do not decay ({', '.join(f'{v:.3f}' for v in sizes[:6])} "
                f"points)"
            )
        if len(envelope) >= TAU_MIN_PEAKS:
            at = np.array([t[cross + i] for i in envelope])
            # the peaks fall one after another, so the slope is negative
            slope = float(np.polyfit(at - at[0], np.log(sizes), 1)[0])
            return -1.0 / slope
        peak = cross + int(np.argmax(np.abs(e[cross:])))
        if abs(e[peak]) >= TAU_MIN_EXCURSION * floor:
            first = peak
    size = float(abs(e[first]))
    if not size >= TAU_MIN_EXCURSION * floor:
        raise MeasureError(
            f"{name}: {size:.4f} points from its final value where the fit would start, under "
            f"{TAU_MIN_EXCURSION * floor:g}: no decay to fit"
        )
    tail = e[first:] * math.copysign(1.0, e[first])
    under = np.flatnonzero(~(tail > floor))
    end = int(under[0]) if under.size else tail.size
    if end < min_samples:
        raise MeasureError(
            f"{name}: {end} cycle(s) from {size:.4f} points down to {floor:g}, a fit needs {min_samples}"
        )
    x = t[first:first + end]
    slope = float(np.polyfit(x - x[0], np.log(tail[:end]), 1)[0])
    if not slope < 0.0:
        raise MeasureError(f"{name}: it does not decay (slope {slope:+.4g} per s)")
    return _offset_fit(t[first:] - t[first], e[first:] * math.copysign(1.0, e[first]), -1.0 / slope, name)


def _offset_fit(t, e, guess, name):
    """tau of e = a exp(-t / tau) + c by least squares over the whole tail: c takes up the error of the final value,
    which is the judged window's mean while the difference may still be settling in the window's first cycles. For
    each tau on a grid round the straight-line guess, a and c are linear; the best tau is refined by a parabola."""
    grid = guess * np.geomspace(0.25, 4.0, 241)
    cost = np.empty(grid.size)
    for i, tau in enumerate(grid):
        basis = np.column_stack((np.exp(-t / tau), np.ones_like(t)))
        coeffs, _, _, _ = np.linalg.lstsq(basis, e, rcond=None)
        cost[i] = float(np.sum((basis @ coeffs - e) ** 2))
    best = int(np.argmin(cost))
    if best in (0, grid.size - 1):
        raise MeasureError(f"{name}: no time constant within 0.25 to 4 times {guess * 1e9:.3g} ns fits its tail")
    low, mid, high = cost[best - 1], cost[best], cost[best + 1]
    step = math.log(grid[1] / grid[0])
    bend = low - 2.0 * mid + high
    shift = 0.5 * (low - high) / bend if bend > 0.0 else 0.0
    return float(grid[best] * math.exp(shift * step))


def enable_time(record, vdd, name="v(en)"):
    """First rising crossing of VDD/2 on the enable."""
    rising, _ = edges(record.time, record[name], vdd / 2.0)
    if len(rising) == 0:
        raise MeasureError(f"{name} never rises in the record")
    return float(rising[0])


def later(a, b):
    """The worse (later) of two lock times; None when either never locks."""
    if a is None or b is None:
        return None
    return max(a, b)


@dataclass
class CycleJudgement:
    """Lock and window figures of a pair of per-cycle duty records."""

    locked: bool
    reason: str
    lock_s: float | None
    lock_p_s: float | None
    lock_n_s: float | None
    duty_p_pct: float
    duty_n_pct: float


@dataclass
class LoopResult(CycleJudgement):
    common_pct: float
    window_start: float
    window_end: float
    power_mw: float | None = None
    vc_start: float | None = None
    vbn: float | None = None
    vc_lock: float | None = None
    vc_ripple_mv: float | None = None
    overshoot_pct: float | None = None
    overshoot_reason: str = ""
    tau_s: float | None = None
    tau_reason: str = ""

    def lines(self):
        lines = []
        if self.locked:
            lines += [
                f"duty_pct = {self.duty_p_pct:.4f}",
                f"duty_pct = {self.duty_n_pct:.4f}",
                f"duty_p_pct = {self.duty_p_pct:.4f}",
                f"duty_n_pct = {self.duty_n_pct:.4f}",
                f"common_pct = {self.common_pct:.4f}",
                f"lock_ns = {self.lock_s * 1e9:.3f}",
            ]
        lines.append(f"locked = {int(self.locked)}")
        figures = [
            ("power_mw", self.power_mw, "{:.3f}"),
            ("vc_start", self.vc_start, "{:.4f}"),
            ("vbn", self.vbn, "{:.4f}"),
            ("vc_lock", self.vc_lock, "{:.4f}"),
            ("vc_ripple_mv", self.vc_ripple_mv, "{:.3f}"),
            ("overshoot_pct", self.overshoot_pct, "{:.4f}"),
            ("tau_ns", None if self.tau_s is None else self.tau_s * 1e9, "{:.2f}"),
        ]
        lines += [f"{name} = {form.format(value)}" for name, value, form in figures if value is not None]
        return lines

    def summary(self):
        if self.locked:
            return (
                f"locked in {self.lock_s * 1e9:.3f} ns: duty CKP {self.duty_p_pct:.4f} %, "
                f"CKN {self.duty_n_pct:.4f} %, common {self.common_pct:.4f} %"
            )
        return f"not locked: {self.reason}"


def _vector(raw, name):
    try:
        values = raw[name]
    except KeyError as error:
        raise MeasureError(str(error)) from None
    if np.iscomplexobj(values):
        raise MeasureError(f"{name} is complex: a transient record is needed")
    if not np.all(np.isfinite(values)):
        bad = int(np.flatnonzero(~np.isfinite(values))[0])
        raise MeasureError(f"NaN or infinite value in {name} at point {bad}")
    return values


def mean_over(t, y, a, b):
    """Time-weighted mean of y over [a, b]."""
    inside = (t > a) & (t < b)
    times = np.concatenate(([a], t[inside], [b]))
    values = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.trapezoid(values, times) / (b - a))


def _span(t, y, a, b):
    """Peak-to-peak of y over [a, b], ends interpolated."""
    inside = y[(t > a) & (t < b)]
    values = np.concatenate(([np.interp(a, t, y), np.interp(b, t, y)], inside))
    return float(values.max() - values.min())


def _last_out(starts, duty, t_en, band_pct):
    after = starts >= t_en
    starts, duty = starts[after], duty[after]
    with np.errstate(invalid="ignore"):
        outside = np.flatnonzero(~(np.abs(duty - 50.0) <= band_pct))
    if outside.size == 0:
        return None
    k = int(outside[-1])
    return starts[k], duty[k]


def _output(name, starts, duty, t_en, window_cycles, band_pct):
    """One output's cycles, its window (the last window_cycles) and lock time; a record too short fails."""
    after = np.count_nonzero(starts >= t_en)
    if after < window_cycles:
        raise MeasureError(
            f"record ends before a full window: {name} has {after} complete cycles "
            f"after t_en = {t_en * 1e9:.3f} ns, the window needs {window_cycles}"
        )
    return {
        "name": name,
        "starts": starts,
        "duty": duty,
        "window": slice(len(starts) - window_cycles, len(starts)),
        "lock": lock_time(starts, duty, t_en, band_pct),
    }


def analyse_loop(
    raw,
    vdd,
    t_en,
    p="v(ckp_out)",
    n="v(ckn_out)",
    vc="v(vc)",
    vbn="v(vbn)",
    supply="i(vdd_src)",
    window_cycles=200,
    band_pct=1.0,
    settle_pct=0.05,
    supply_sign=-1.0,
):
    """Lock and window figures of the loop (vc, vbn or supply may be None).

    supply_sign turns the supply current into delivered current: -1 for an
    ngspice voltage-source current, which is negative when it delivers power.
    """
    if not vdd > 0:
        raise MeasureError(f"vdd must be positive, got {vdd}")
    if window_cycles < 4:
        raise MeasureError(f"window of {window_cycles} cycles has no quarters")
    t = _vector(raw, "time")
    threshold = vdd / 2.0
    outputs = {}
    for label, name in (("p", p), ("n", n)):
        rising, duty = _cycles(t, _vector(raw, name), threshold, name)
        outputs[label] = _output(name, rising[:-1], duty, t_en, window_cycles, band_pct)
        outputs[label]["ends"] = rising[1:]
    judged = _judged_fields(outputs, t_en, window_cycles, band_pct, settle_pct)

    ckp = outputs["p"]
    window_start = float(ckp["starts"][ckp["window"]][0])
    window_end = float(ckp["ends"][ckp["window"]][-1])
    result = LoopResult(
        **judged,
        common_pct=(judged["duty_p_pct"] + judged["duty_n_pct"] - 100.0) / 2.0,
        window_start=window_start,
        window_end=window_end,
    )
    try:
        result.overshoot_pct = max(
            overshoot(output["starts"], output["duty"], t_en, band_pct, output["name"]) for output in outputs.values()
        )
    except MeasureError as error:
        result.overshoot_reason = str(error)
    p, n = outputs["p"], outputs["n"]
    with np.errstate(invalid="ignore"):
        diff = p["duty"] - np.interp(p["starts"], n["starts"], n["duty"])
    final = diff[p["window"]]
    final = float(np.mean(final[np.isfinite(final)])) if np.any(np.isfinite(final)) else 0.0
    try:
        result.tau_s = settling_tau(p["starts"], diff, t_en, final)
    except MeasureError as error:
        result.tau_reason = str(error)
    if supply is not None:
        current = mean_over(t, _vector(raw, supply), window_start, window_end)
        result.power_mw = supply_sign * vdd * current * 1e3
    if vc is not None:
        control = _vector(raw, vc)
        start = t_en + VC_START_DELAY
        if t[0] <= start <= t[-1]:
            result.vc_start = float(np.interp(start, t, control))
        result.vc_lock = mean_over(t, control, window_start, window_end)
        cycles = zip(ckp["starts"][ckp["window"]], ckp["ends"][ckp["window"]])
        result.vc_ripple_mv = 1e3 * max(_span(t, control, a, b) for a, b in cycles)
    if vbn is not None:
        result.vbn = mean_over(t, _vector(raw, vbn), window_start, window_end)
    return result


def _judge(outputs, t_en, window_cycles, band_pct, settle_pct):
    """Lock of the pair, the reason it is not locked (empty when locked) and each output's window mean."""
    lock = later(outputs["p"]["lock"], outputs["n"]["lock"])

    # The window of each output must start at or after the lock point of the pair.
    reason = ""
    if lock is None or any(
        output["starts"][output["window"]][0] - t_en < lock for output in outputs.values()
    ):
        reason = _band_reason(outputs, t_en, band_pct, lock)
    means = {}
    for label, output in outputs.items():
        window_duty = output["duty"][output["window"]]
        means[label] = float(np.mean(window_duty))
        quarter = window_cycles // 4
        first = float(np.mean(window_duty[:quarter]))
        last = float(np.mean(window_duty[-quarter:]))
        if not reason and not abs(first - last) <= settle_pct:
            reason = (
                f"{output['name']} window quarters differ by {abs(first - last):.4f} % "
                f"(first {first:.4f} %, last {last:.4f} %, limit {settle_pct} %)"
            )
    return lock, reason, means


def judge_cycles(
    starts_p,
    duty_p,
    starts_n,
    duty_n,
    t_en,
    window_cycles=200,
    band_pct=1.0,
    settle_pct=0.05,
    names=("CKP_OUT", "CKN_OUT"),
):
    """analyse_loop's lock and window rules on per-cycle arrays (cycle starts in s, duty in %, NaN a glitch)."""
    if window_cycles < 4:
        raise MeasureError(f"window of {window_cycles} cycles has no quarters")
    outputs = {}
    for label, name, starts, duty in (("p", names[0], starts_p, duty_p), ("n", names[1], starts_n, duty_n)):
        starts = np.asarray(starts, dtype=float)
        duty = np.asarray(duty, dtype=float)
        if starts.ndim != 1 or starts.shape != duty.shape:
            raise MeasureError(f"{name}: cycle starts and duty differ in shape: {starts.shape} and {duty.shape}")
        if not np.all(np.isfinite(starts)) or np.any(np.diff(starts) <= 0):
            raise MeasureError(f"{name}: cycle starts must be finite and rising")
        outputs[label] = _output(name, starts, duty, t_en, window_cycles, band_pct)
    return CycleJudgement(**_judged_fields(outputs, t_en, window_cycles, band_pct, settle_pct))


def _judged_fields(outputs, t_en, window_cycles, band_pct, settle_pct):
    """The CycleJudgement fields of both outputs' cycles."""
    lock, reason, means = _judge(outputs, t_en, window_cycles, band_pct, settle_pct)
    return {
        "locked": not reason,
        "reason": reason,
        "lock_s": lock,
        "lock_p_s": outputs["p"]["lock"],
        "lock_n_s": outputs["n"]["lock"],
        "duty_p_pct": means["p"],
        "duty_n_pct": means["n"],
    }


def start_figures(raw, t_en, vc="v(vc)", vbn="v(vbn)"):
    """VC at VC_START_DELAY after t_en, and the mean of vbn over the second half of the record after t_en.

    For a record whose outputs lose pulses, so that no lock window can be formed: the start of the loop
    is still judged.
    """
    t = _vector(raw, "time")
    start = t_en + VC_START_DELAY
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"record from {t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns holds no point {start * 1e9:.3f} ns")
    control = _vector(raw, vc)
    reference = _vector(raw, vbn)
    half = t_en + (t[-1] - t_en) / 2.0
    return float(np.interp(start, t, control)), mean_over(t, reference, half, t[-1])


def _band_reason(outputs, t_en, band_pct, lock):
    worst = None
    for output in outputs.values():
        found = _last_out(output["starts"], output["duty"], t_en, band_pct)
        if found and (worst is None or found[0] > worst[1]):
            worst = (output, found[0], found[1])
    if worst is None:
        output = outputs["p"]
        return (
            f"window starts at {output['starts'][output['window']][0] * 1e9:.3f} ns, "
            f"before the lock point at {(t_en + lock) * 1e9:.3f} ns"
        )
    output, start, duty = worst
    window_start = output["starts"][output["window"]][0]
    shown = "glitch" if math.isnan(duty) else f"duty {duty:.4f} %"
    return (
        f"{output['name']} left the 50 +-{band_pct} % band last in the cycle at "
        f"{start * 1e9:.3f} ns ({shown}), window starts at {window_start * 1e9:.3f} ns"
    )


def _cycles_after(record, arguments):
    """Cycle starts, ends and duty of one node for cycles starting at or after --from."""
    name = arguments.node
    rising, duty = _cycles(_vector(record, "time"), _vector(record, name), arguments.vdd / 2.0, name)
    keep = rising[:-1] >= arguments.start
    if not np.any(keep):
        raise MeasureError(f"{name}: no complete cycle starts after {arguments.start * 1e9:.3f} ns")
    return rising[:-1][keep], rising[1:][keep], duty[keep]


def _command_loop(arguments):
    record = rawfile.read(arguments.raw)
    optional = [None if name.lower() == "none" else name for name in (arguments.vc, arguments.vbn, arguments.supply)]
    result = analyse_loop(
        record,
        arguments.vdd,
        arguments.t_en,
        p=arguments.p,
        n=arguments.n,
        vc=optional[0],
        vbn=optional[1],
        supply=optional[2],
        window_cycles=arguments.window,
        band_pct=arguments.band,
        settle_pct=arguments.settle,
        supply_sign=arguments.supply_sign,
    )
    print("\n".join(result.lines()))
    print(result.summary(), file=sys.stderr)
    return 0 if result.locked else 3


def _finite(values, node):
    """Values of the cycles that are not glitches; none is an error."""
    valid = values[np.isfinite(values)]
    if valid.size == 0:
        raise MeasureError(f"{node}: every cycle is a glitch")
    return valid


def _command_duty(arguments):
    record = rawfile.read(arguments.raw)
    _, _, duty = _cycles_after(record, arguments)
    valid = _finite(duty, arguments.node)
    print(f"duty_mean_pct = {np.mean(valid):.4f}")
    print(f"duty_min_pct = {np.min(valid):.4f}")
    print(f"duty_max_pct = {np.max(valid):.4f}")
    print(f"cycles = {duty.size}")
    print(f"glitch_cycles = {duty.size - valid.size}")
    print(f"{arguments.node}: duty {np.mean(valid):.4f} % over {duty.size} cycles", file=sys.stderr)
    return 0


def _command_hightime(arguments):
    record = rawfile.read(arguments.raw)
    starts, ends, duty = _cycles_after(record, arguments)
    high = duty / 100.0 * (ends - starts)
    valid = _finite(high, arguments.node)
    print(f"hightime_ps = {np.mean(valid) * 1e12:.3f}")
    print(f"cycles = {high.size}")
    print(f"glitch_cycles = {high.size - valid.size}")
    print(f"{arguments.node}: high time {np.mean(valid) * 1e12:.3f} ps over {high.size} cycles", file=sys.stderr)
    return 0


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m moidc.measure", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    loop = commands.add_parser("loop", help="lock, window duty and loop figures")
    loop.add_argument("raw")
    loop.add_argument("--vdd", type=float, required=True)
    loop.add_argument("--t-en", type=float, required=True, dest="t_en")
    loop.add_argument("--window", type=int, default=200)
    loop.add_argument("--band", type=float, default=1.0)
    loop.add_argument("--settle", type=float, default=0.05)
    loop.add_argument("--p", default="v(ckp_out)")
    loop.add_argument("--n", default="v(ckn_out)")
    loop.add_argument("--vc", default="v(vc)", help="'none' to skip")
    loop.add_argument("--vbn", default="v(vbn)", help="'none' to skip")
    loop.add_argument("--supply", default="i(vdd_src)", help="'none' to skip")
    loop.add_argument("--supply-sign", type=float, default=-1.0, dest="supply_sign")
    loop.set_defaults(run=_command_loop)

    for name, text, run in (
        ("duty", "per-cycle duty summary of one node", _command_duty),
        ("hightime", "mean high time of one node", _command_hightime),
    ):
        node = commands.add_parser(name, help=text)
        node.add_argument("raw")
        node.add_argument("--vdd", type=float, required=True)
        node.add_argument("--node", required=True)
        node.add_argument("--from", type=float, default=0.0, dest="start")
        node.set_defaults(run=run)
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except (rawfile.RawError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
