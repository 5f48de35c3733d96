"""Common-error loop figures: the actuator's gains, the loop's time constant and its settling."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from moidc import raw as rawfile
from moidc.measure import MeasureError, cycle_duty

# Balance search: Dp + Dn within this many points of 100
BALANCE_TOL_PCT = 0.02
BALANCE_RUNS = 6
SLOPE_STEP_V = 0.025
# Gains: |d(Dp - Dn)/dVCM| must stay under this share of |d(Dp + Dn)/dVCM| (the cmact row)
RATIO_LIMIT = 0.05
# Settling: the per-cycle common error within this band (points of duty) of its final value
SETTLE_BAND_PCT = 0.02
FINAL_CYCLES = 20


class CmError(Exception):
    """A search, record or sweep that gives no common-loop figure."""


# ---------------------------------------------------------------------------------------------------------------------
# Actuator: balance point and gains


def balance(evaluate, start, lo, hi, tol=BALANCE_TOL_PCT, runs=BALANCE_RUNS, first_step=0.05):
    """VCM at which evaluate(VCM) = Dp + Dn - 100 (points) is within tol of 0, by secant from start.

    Returns (vcm, value, history). The sum falls as VCM rises, so a first value above 0 steps up."""
    x = min(max(start, lo), hi)
    f = evaluate(x)
    history = [(x, f)]
    if abs(f) <= tol:
        return x, f, history
    following = x + (first_step if f > 0 else -first_step)
    while True:
        if len(history) >= runs:
            shown = ", ".join(f"{v:.4f} V: {s:+.3f}" for v, s in history)
            raise CmError(f"Dp + Dn - 100 not within {tol} points after {runs} runs ({shown})")
        previous, fp = x, f
        x = min(max(following, lo), hi)
        if x == previous:
            raise CmError(f"balance search leaves {lo:g} to {hi:g} V at {following:.4f} V "
                          f"(Dp + Dn - 100 = {f:+.3f} points at {x:.4f} V)")
        f = evaluate(x)
        history.append((x, f))
        if abs(f) <= tol:
            return x, f, history
        if f == fp:
            raise CmError(f"Dp + Dn - 100 is {f:+.3f} points at both {previous:.4f} and {x:.4f} V: no slope")
        following = x - f * (x - previous) / (f - fp)


def gains(low, high, step):
    """d(Dp + Dn)/dVCM and d(Dp - Dn)/dVCM in points per volt from two points (Dp, Dn) a step apart."""
    if not step > 0:
        raise CmError(f"VCM step must be positive, got {step}")
    (p0, n0), (p1, n1) = low, high
    return ((p1 + n1) - (p0 + n0)) / step, ((p1 - n1) - (p0 - n0)) / step


def ratio(k_sum, k_diff):
    """|d(Dp - Dn)| over |d(Dp + Dn)|; an actuator that does not move the sum fails."""
    if not math.isfinite(k_sum) or not math.isfinite(k_diff):
        raise CmError(f"gains not finite: sum {k_sum}, difference {k_diff}")
    if k_sum == 0:
        raise CmError("d(Dp + Dn)/dVCM is zero: the actuator does not move the common error")
    return abs(k_diff) / abs(k_sum)


def common_gain(k_sum, vdd):
    """K = dc/dVCM (per volt, c as a fraction) and K VDD, the drivers' gain from VCM to the outputs' average over VDD."""
    k = k_sum / 200.0
    return k, k * vdd


# ---------------------------------------------------------------------------------------------------------------------
# Loop: time constant from the error-rejection run of the cmpm bench


@dataclass
class Rejection:
    tau_ns: float
    corner_hz: float
    peak: float


def rejection(frequency, error):
    """tau from the frequency where |E| = 1/sqrt(2), E the closed loop's error per unit of the paths' own error.

    For a first-order loop E = s tau / (1 + s tau); peak is the largest |E| (sensitivity peak)."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(error))
    if frequency.size < 2 or frequency.size != magnitude.size or not np.all(np.isfinite(magnitude)):
        raise CmError("error-rejection run needs finite values, one per frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise CmError("frequencies must be positive and rising")
    level = 1.0 / math.sqrt(2.0)
    above = np.flatnonzero(magnitude >= level)
    if magnitude[0] >= level or above.size == 0:
        raise CmError(f"|E| does not rise through {level:.3f} between {frequency[0]:.3g} and {frequency[-1]:.3g} Hz "
                      f"(from {magnitude[0]:.3g} to {magnitude[-1]:.3g}): no loop gain, or none left")
    k = int(above[0])
    corner = math.exp(np.interp(math.log(level), np.log(magnitude[k - 1:k + 1]), np.log(frequency[k - 1:k + 1])))
    return Rejection(tau_ns=1e9 / (2 * math.pi * corner), corner_hz=corner, peak=float(magnitude.max()))


def read_rejection(path, node="v(drv)"):
    plot = rawfile.read(path)
    if not plot.complex:
        raise CmError(f"{path}: the error-rejection plot is not an AC run")
    if node not in plot:
        raise CmError(f"{path}: no {node}")
    return rejection(plot.frequency, plot[node])


# ---------------------------------------------------------------------------------------------------------------------
# Closed loop in transient: per-cycle common error from EN


@dataclass
class Settling:
    starts: np.ndarray
    duty_p: np.ndarray
    duty_n: np.ndarray
    common: np.ndarray
    final_pct: float
    settle_ns: float
    tau_ns: float
    peak_pct: float


def common_series(t, v_p, v_n, vdd):
    """Cycle starts of CKP_OUT and per-cycle duties of both outputs, paired cycle by cycle, and c in %."""
    starts_p, duty_p = cycle_duty(t, v_p, vdd / 2, "v(ckp_out)")
    starts_n, duty_n = cycle_duty(t, v_n, vdd / 2, "v(ckn_out)")
    if starts_p.size < 2 or starts_n.size < 2:
        raise CmError("fewer than two cycles on an output")
    # each CKP cycle takes the CKN cycle that starts within it
    index = np.searchsorted(starts_n, starts_p)
    keep = index < starts_n.size
    starts_p, duty_p, index = starts_p[keep], duty_p[keep], index[keep]
    period = np.median(np.diff(starts_p))
    inside = starts_n[index] - starts_p < period
    starts, dp, dn = starts_p[inside], duty_p[inside], duty_n[index[inside]]
    if np.any(~np.isfinite(dp)) or np.any(~np.isfinite(dn)):
        bad = starts[~(np.isfinite(dp) & np.isfinite(dn))][0]
        raise CmError(f"glitch in the cycle at {bad * 1e9:.3f} ns")
    return starts, dp, dn, (dp + dn - 100.0) / 2.0


def settling(starts, common, t_en, band=SETTLE_BAND_PCT, final_cycles=FINAL_CYCLES):
    """Final common error (mean of the last cycles), the time from t_en to the last cycle outside the band about it,
    the time constant of the approach (log-linear fit where the error is 3 to 30 bands from the final value) and the
    largest excursion from the final value after t_en."""
    starts = np.asarray(starts, dtype=float)
    common = np.asarray(common, dtype=float)
    after = starts >= t_en
    starts, common = starts[after], common[after]
    if starts.size < final_cycles + 3:
        raise CmError(f"{starts.size} cycles after EN, at least {final_cycles + 3} needed")
    final = float(np.mean(common[-final_cycles:]))
    # settled: the last quarter of the record after EN (at least final_cycles) stays within the band
    tail = max(final_cycles, starts.size // 4)
    spread = float(np.max(np.abs(common[-tail:] - final)))
    if spread > band:
        raise CmError(f"the common error still moves by {spread:.4f} points over the last {tail} cycles "
                      f"(band {band}): not settled in the record")
    error = np.abs(common - final)
    outside = np.flatnonzero(error > band)
    settle = 0.0 if outside.size == 0 else float(starts[min(outside[-1] + 1, starts.size - 1)] - t_en)
    fit = (error > 3 * band) & (error < 30 * band)
    # the approach only: from the largest excursion on
    fit &= np.arange(error.size) >= int(np.argmax(error))
    tau = math.nan
    if np.count_nonzero(fit) >= 4:
        slope = np.polyfit(starts[fit], np.log(error[fit]), 1)[0]
        if slope < 0:
            tau = -1e9 / slope
    return final, settle * 1e9, tau, float(np.max(error))


def analyse_chain(record, vdd, t_en, band=SETTLE_BAND_PCT):
    t = _real(record, "time")
    starts, dp, dn, common = common_series(t, _real(record, "v(ckp_out)"), _real(record, "v(ckn_out)"), vdd)
    final, settle, tau, peak = settling(starts, common, t_en, band)
    return Settling(starts, dp, dn, common, final, settle, tau, peak)


def _real(record, name):
    if name not in record:
        raise CmError(f"{record.path}: no {name}")
    values = record[name]
    if np.iscomplexobj(values):
        raise CmError(f"{name} is complex: a transient record is needed")
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise CmError(f"{name} holds a value that is not finite")
    return values


def mean_power(t, current, vdd, a, b):
    """Power drawn from a supply of voltage vdd over [a, b] (ngspice's source current is negative when it delivers)."""
    inside = (t >= a) & (t <= b)
    if np.count_nonzero(inside) < 2:
        raise CmError(f"no samples between {a * 1e9:.2f} and {b * 1e9:.2f} ns")
    return -vdd * float(np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


# ---------------------------------------------------------------------------------------------------------------------
# Commands: posts of the cmpm and cmchain benches


def _command_tau(arguments):
    found = read_rejection(arguments.raw)
    print(f"error rejection: |E| = 0.707 at {found.corner_hz / 1e6:.3f} MHz, peak |E| {found.peak:.3f}",
          file=sys.stderr)
    print(f"tau_ns = {found.tau_ns:.2f}")
    print(f"ms = {found.peak:.4f}")


def _command_chain(arguments):
    record = rawfile.read(arguments.raw)
    found = analyse_chain(record, arguments.vdd, arguments.ten, arguments.band)
    t = _real(record, "time")
    vcm = _real(record, "v(vcm)")
    end = t[-1]
    a = end - arguments.window
    print(f"cmchain: c from {found.common[found.starts >= arguments.ten][0]:+.3f} % at EN to {found.final_pct:+.4f} %,"
          f" largest excursion {found.peak_pct:.3f} points", file=sys.stderr)
    print(f"common_pct = {found.final_pct:.4f}")
    print(f"duty_p_pct = {float(np.mean(found.duty_p[-FINAL_CYCLES:])):.4f}")
    print(f"duty_n_pct = {float(np.mean(found.duty_n[-FINAL_CYCLES:])):.4f}")
    print(f"settle_ns = {found.settle_ns:.1f}")
    print(f"tau_ns = {found.tau_ns:.1f}")
    print(f"vcm_final = {float(np.mean(vcm[t >= a])):.4f}")
    for name, label in (("i(vddm)", "power_loop_uw"), ("i(vddx)", "power_act_supply_uw")):
        if name in record:
            print(f"{label} = {1e6 * mean_power(t, _real(record, name), arguments.vdd, a, end):.2f}")


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A number as SPICE writes it: 20n, 1.2, 2e9, 3meg."""
    text = str(text).strip().lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if text.endswith(suffix):
            head = text[: -len(suffix)]
            try:
                return float(head) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: '{text}'") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moidc.cmloop", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    tau = commands.add_parser("tau", help="tau_ns and ms from the cmpm bench's error-rejection run")
    tau.add_argument("raw", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cmtau.raw"))
    chain = commands.add_parser("chain", help="settled common error, settle_ns and tau_ns of the cmchain bench")
    chain.add_argument("raw", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cmchain.raw"))
    chain.add_argument("--vdd", type=spice_number, default=os.environ.get("SIGNOFF_VDD", "1.2"))
    chain.add_argument("--ten", type=spice_number, default=os.environ.get("SIGNOFF_TEN", "20n"))
    chain.add_argument("--band", type=float, default=SETTLE_BAND_PCT)
    chain.add_argument("--window", type=spice_number, default="10n", help="averaging window of the power")
    arguments = parser.parse_args(argv)
    try:
        {"tau": _command_tau, "chain": _command_chain}[arguments.command](arguments)
    except (CmError, MeasureError, rawfile.RawError) as error:
        print(f"error: {error}")
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
