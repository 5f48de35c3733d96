"""Behavioural model of the duty loop."""

import argparse
import csv
import json
import math
import numbers
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import expm

from moidc import measure, stability, trim

# Lock rules of the loop bench (moidc.measure.analyse_loop)
BAND_PCT = 1.0
WINDOW_CYCLES = 200
SETTLE_PCT = 0.05
TAIL_CYCLES = 205

LOCK_CASES = ((0.8e9, 0.40), (0.8e9, 0.60), (2e9, 0.40), (2e9, 0.60))
RANGE_FIN = 0.8e9
# A VC grid must reach this close to 0 and to VDD
COVER_V = 1e-3
# Frequencies within this share of a simulated one use its curves alone
SAME_FIN = 1e-9
# Largest shift of input duty from a simulated curve: a 50 % curve serves 35 to 65 % in
SUPERPOSITION_SPAN = 0.15
TRIM_LIMIT_PCT = 0.75
POINTS_PER_DECADE = 2000
# A unity frequency above the one-pole gain-bandwidth A0 f1 comes from the amplifier's compensation zero; beyond
# twice it the three amplifier figures are taken to disagree
UNITY_OVER_BANDWIDTH = 2.0


class ModelError(Exception):
    """A parameter file or a model run that gives no figure."""


class Params(dict):
    """A parameter set that check_params has validated; chain curves held as arrays."""


# Parameter file


def _where(path, key):
    return f"{path}.{key}" if path else key


def _get(container, key, path):
    if not isinstance(container, dict):
        raise ModelError(f"{path or 'parameters'} must be an object, got {type(container).__name__}")
    if key not in container:
        raise ModelError(f"missing key {_where(path, key)}")
    return container[key]


def _number(container, key, path, low=None, high=None, least=None):
    """A finite number, strictly between low and high where given, and not below least where given."""
    value = _get(container, key, path)
    name = _where(path, key)
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} must be finite, got {value}")
    if (low is not None and not value > low) or (high is not None and not value < high):
        raise ModelError(f"{name} = {value:g} outside ({low}, {high})")
    if least is not None and not value >= least:
        raise ModelError(f"{name} = {value:g} below {least:g}")
    return value


def _text(container, key, path):
    value = _get(container, key, path)
    if not isinstance(value, str):
        raise ModelError(f"{_where(path, key)} must be text, got {value!r}")
    return value


def _series(container, key, path, low=None, high=None):
    values = _get(container, key, path)
    name = _where(path, key)
    if not isinstance(values, list) or len(values) < 2:
        raise ModelError(f"{name} must be a list of at least 2 numbers")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(float(value)):
            raise ModelError(f"{name}[{index}] must be a finite number, got {value!r}")
    array = np.asarray(values, dtype=float)
    if (low is not None and np.any(array < low)) or (high is not None and np.any(array > high)):
        raise ModelError(f"{name} holds a value outside {low} .. {high}")
    return array


def _chain_entry(entry, path, vdd):
    fin = _number(entry, "fin_hz", path, low=0.0)
    din = _number(entry, "din", path, low=0.0, high=1.0)
    vc = _series(entry, "vc_v", path)
    if np.any(np.diff(vc) <= 0):
        first = int(np.flatnonzero(np.diff(vc) <= 0)[0])
        raise ModelError(
            f"{path}.vc_v must rise strictly: {vc[first]:g} V then {vc[first + 1]:g} V at point {first + 1}"
        )
    if vc[0] > COVER_V or vc[-1] < vdd - COVER_V:
        raise ModelError(f"{path}.vc_v covers {vc[0]:g} to {vc[-1]:g} V, not 0 to VDD = {vdd:g} V")
    duty = {}
    for key in ("duty_p_pct", "duty_n_pct"):
        duty[key] = _series(entry, key, path, low=0.0, high=100.0)
        if duty[key].size != vc.size:
            raise ModelError(f"{path}.{key} has {duty[key].size} points, vc_v has {vc.size}")
    return {"fin_hz": fin, "din": din, "vc_v": vc, **duty}


def _two_pole_check(amplifier, path):
    gain = 10.0 ** (amplifier["gain_db"] / 20.0)
    bandwidth = gain * amplifier["pole_hz"]
    if not amplifier["pole_hz"] < amplifier["unity_hz"] <= UNITY_OVER_BANDWIDTH * bandwidth:
        raise ModelError(
            f"{path}: unity_hz {amplifier['unity_hz']:.4g} Hz lies outside pole_hz {amplifier['pole_hz']:.4g} Hz .. "
            f"{UNITY_OVER_BANDWIDTH:g} x the one-pole gain-bandwidth {bandwidth:.4g} Hz (gain_db "
            f"{amplifier['gain_db']:g}): the three figures disagree"
        )


def check_params(params):
    """The parameter set validated: every key there, numbers finite, each VC grid rising from 0 to VDD."""
    if isinstance(params, Params):
        return params
    if not isinstance(params, dict):
        raise ModelError(f"parameters must be an object, got {type(params).__name__}")
    checked = Params()
    checked["source"] = _text(params, "source", "")
    corner = _get(params, "corner", "")
    checked["corner"] = {
        "name": _text(corner, "name", "corner"),
        "process": _text(corner, "process", "corner"),
        "vdd": _number(corner, "vdd", "corner", low=0.0),
        "temp": _number(corner, "temp", "corner"),
    }
    vdd = checked["corner"]["vdd"]
    checked["vref_v"] = _number(params, "vref_v", "", low=0.0, high=vdd)
    integrator = _get(params, "integrator", "")
    checked["integrator"] = {
        key: _number(integrator, key, "integrator", low=0.0) for key in ("rs_ohm", "cf_f", "prefilter_pole_hz")
    }
    # Rz in series with Cf: 0 for a plain integrator, required so that a file from before Rz is not read as one
    checked["integrator"]["rz_ohm"] = _number(integrator, "rz_ohm", "integrator", least=0.0)
    amplifier = _get(params, "amplifier", "")
    checked["amplifier"] = {
        "gain_db": _number(amplifier, "gain_db", "amplifier", low=0.0),
        "pole_hz": _number(amplifier, "pole_hz", "amplifier", low=0.0),
        "unity_hz": _number(amplifier, "unity_hz", "amplifier", low=0.0),
    }
    _two_pole_check(checked["amplifier"], "amplifier")
    checked["dac"] = {"step_pct": _number(_get(params, "dac", ""), "step_pct", "dac", low=0.0)}
    entries = _get(params, "chain", "")
    if not isinstance(entries, list) or not entries:
        raise ModelError("chain must be a non-empty list of curves")
    checked["chain"] = [_chain_entry(entry, f"chain[{index}]", vdd) for index, entry in enumerate(entries)]
    seen = set()
    for index, entry in enumerate(checked["chain"]):
        key = (entry["fin_hz"], entry["din"])
        if key in seen:
            raise ModelError(f"chain[{index}]: a second curve at {key[0]:g} Hz, din {key[1]:g}")
        seen.add(key)
    return checked


def load_params(path):
    """Read and validate one parameter file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    try:
        data = json.loads(text)
    except ValueError as error:
        raise ModelError(f"{path}: not JSON: {error}") from None
    try:
        return check_params(data)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


# Chain


def _curve_at(params, fin, vc, din):
    """Both duties at one simulated frequency, the nearest simulated din shifted to din."""
    entries = [entry for entry in params["chain"] if entry["fin_hz"] == fin]
    nearest = min(abs(entry["din"] - din) for entry in entries)
    if nearest > SUPERPOSITION_SPAN + 1e-9:
        simulated = ", ".join(f"{100 * entry['din']:g}" for entry in entries)
        raise ModelError(
            f"{100 * din:g} % in lies {100 * nearest:g} points from the curves simulated at {fin / 1e9:g} GHz "
            f"({simulated} % in), beyond the superposition span of {100 * SUPERPOSITION_SPAN:g} points"
        )
    chosen = [entry for entry in entries if abs(entry["din"] - din) <= nearest + 1e-12]
    dp = np.zeros_like(vc)
    dn = np.zeros_like(vc)
    for entry in chosen:
        shift = 100.0 * (din - entry["din"])
        dp += np.clip(np.interp(vc, entry["vc_v"], entry["duty_p_pct"]) + shift, 0.0, 100.0)
        dn += np.clip(np.interp(vc, entry["vc_v"], entry["duty_n_pct"]) - shift, 0.0, 100.0)
    return dp / len(chosen), dn / len(chosen)


def chain_duty(params, vc, fin, din):
    """Duty of CKP_OUT and CKN_OUT (%) at control voltage vc, clock frequency fin and input duty din.

    Dp(VC), Dn(VC): the chain bench's curves, linear in VC between its points. Between two simulated frequencies
    f1 < fin < f2, D = w D(f1) + (1 - w) D(f2) with w = (1/fin - 1/f2) / (1/f1 - 1/f2), linear in the period.
    Superposition: for a din not simulated, the nearest simulated din0 at that frequency (the mean of two equally
    near) is shifted by the input's own change, Dp = Dp0 + 100 (din - din0) and Dn = Dn0 - 100 (din - din0),
    since CKN_IN's duty is 1 - din; each is held within 0 .. 100 %. The path's error gain is taken as 1 here, and
    din may lie at most SUPERPOSITION_SPAN from din0.
    """
    params = check_params(params)
    scalar = np.ndim(vc) == 0
    vc = np.atleast_1d(np.asarray(vc, dtype=float))
    if not 0.0 < din < 1.0:
        raise ModelError(f"input duty {din} outside (0, 1)")
    fins = sorted({entry["fin_hz"] for entry in params["chain"]})
    exact = [f for f in fins if abs(f - fin) <= SAME_FIN * f]
    if exact:
        dp, dn = _curve_at(params, exact[0], vc, din)
    elif not fins[0] < fin < fins[-1]:
        shown = ", ".join(f"{f / 1e9:g}" for f in fins)
        raise ModelError(f"{fin / 1e9:g} GHz outside the simulated frequencies ({shown} GHz)")
    else:
        high = next(f for f in fins if f > fin)
        low = max(f for f in fins if f < fin)
        weight = (1.0 / fin - 1.0 / high) / (1.0 / low - 1.0 / high)
        dp_low, dn_low = _curve_at(params, low, vc, din)
        dp_high, dn_high = _curve_at(params, high, vc, din)
        dp = weight * dp_low + (1.0 - weight) * dp_high
        dn = weight * dn_low + (1.0 - weight) * dn_high
    if scalar:
        return float(dp[0]), float(dn[0])
    return dp, dn


# Sense network, amplifier and integrator


def amplifier_poles(params):
    """A0 and the two poles (Hz) of A(s) = A0 / ((1 + s/w1) (1 + s/w2)).

    A0 = 10^(gain_db/20), f1 = pole_hz, and f2 such that |A(j 2 pi f_u)| = 1 at f_u = unity_hz:
    f2 = f_u / sqrt(A0^2 / (1 + (f_u/f1)^2) - 1). Where f_u reaches the one-pole gain-bandwidth A0 f1 or beyond
    (a Miller amplifier whose nulling-resistor zero holds |A| up to f_u), no second pole shows below f_u and
    f2 is infinite: one pole.
    """
    params = check_params(params)
    amplifier = params["amplifier"]
    gain = 10.0 ** (amplifier["gain_db"] / 20.0)
    unity, first = amplifier["unity_hz"], amplifier["pole_hz"]
    excess = gain ** 2 / (1.0 + (unity / first) ** 2) - 1.0
    second = unity / math.sqrt(excess) if excess > 0.0 else math.inf
    return gain, first, second


def amplifier_gain(params, s):
    """A(s) = A0 / ((1 + s/w1) (1 + s/w2)) of moidc_opamp with its load."""
    gain, first, second = amplifier_poles(params)
    return gain / ((1.0 + s / (2 * math.pi * first)) * (1.0 + s / (2 * math.pi * second)))


def prefilter_gain(params, s):
    """P(s) = 1 / (1 + s/wp): the sense strings' middle capacitors Cp, one pole at prefilter_pole_hz."""
    params = check_params(params)
    return 1.0 / (1.0 + s / (2 * math.pi * params["integrator"]["prefilter_pole_hz"]))


def feedback_impedance(params, s):
    """Z_f(s) = Rz + 1/(s Cf): the integrator's feedback branch from SN- to VC."""
    params = check_params(params)
    integrator = params["integrator"]
    return integrator["rz_ohm"] + 1.0 / (s * integrator["cf_f"])


def integrator_gain(params, s):
    """VC over the sensed V(CKN_OUT) - V(CKP_OUT): H(s) = (Z_f/Rs) / (1 + (1 + Z_f/Rs)/A(s)), Z_f = Rz + 1/(s Cf).

    With A infinite, H = Z_f/Rs = Rz/Rs + 1/(s Rs Cf): a PI integrator, VC' = (V(CKN_OUT) - V(CKP_OUT)) / (Rs Cf)
    plus a proportional step Rz/Rs, its zero at 1/(2 pi Rz Cf). For Rz = 0, H = 1 / (s Rs Cf (1 + 1/A) + 1/A).
    A finite DC gain A0 makes the integrator a leaky one, H(0) = A0 with its pole at 1/(2 pi A0 Rs Cf (1 + 1/A0))
    instead of at 0 Hz: the loop then locks with a residual V(CKN_OUT) - V(CKP_OUT) = (VC - VREF)/A0, that is
    Dp - Dn = -100 (VC - VREF)/(A0 VDD). Near the amplifier's unity frequency 1/A(s) is no longer small and H falls
    below Z_f/Rs with extra phase lag. The level-shift resistors Rls (which multiply 1/A by 1 + Rs/Rls) are not in
    the parameter set.
    """
    params = check_params(params)
    ratio = feedback_impedance(params, s) / params["integrator"]["rs_ohm"]
    return ratio / (1.0 + (1.0 + ratio) / amplifier_gain(params, s))


def integrator_state(params):
    """State equations of the sense network and the integrator, matrices (A, B) of z' = A z + B u.

    States z = (x, q, y, v): x the pre-filtered V(CKN_OUT) - V(CKP_OUT), q = V(CFX) - VC the voltage on Cf, y the
    amplifier's first stage in output volts, v = VC - VREF. Inputs u = (e, w): e the cycle average of
    V(CKN_OUT) - V(CKP_OUT), w the DAC's current times Rs, which enters at SN- after the pre-filter. The current
    through Rs into SN- (and through Rz into Cf) is i = (-(x + w) - q - v) / (Rs + Rz), so that
    SN- = q + v + Rz i = (1 - r) (q + v) - r (x + w) with r = Rz / (Rs + Rz):
        x' = wp (e - x)
        q' = i / Cf = (-(x + w) - (q + v)) / ((Rs + Rz) Cf)
        y' = w1 (-A0 SN- - y)
        v' = w2 (y - v)
    For a one-pole amplifier (w2 infinite) y is v itself and z = (x, q, v). For A0 infinite SN- = 0 and
    v = Rz/Rs (x + w) - q with -q' = (x + w) / (Rs Cf). The transfer from e to v is P(s) H(s).
    """
    params = check_params(params)
    integrator = params["integrator"]
    gain, first, second = amplifier_poles(params)
    wp = 2 * math.pi * integrator["prefilter_pole_hz"]
    w1, w2 = 2 * math.pi * first, 2 * math.pi * second
    series = integrator["rs_ohm"] + integrator["rz_ohm"]
    rate = 1.0 / (series * integrator["cf_f"])
    share = integrator["rz_ohm"] / series
    # -A0 SN- = A0 r (x + w) - A0 (1 - r) (q + v)
    direct, through = gain * share, gain * (1.0 - share)
    if math.isinf(second):
        a = np.array(
            [
                [-wp, 0.0, 0.0],
                [-rate, -rate, -rate],
                [w1 * direct, -w1 * through, -w1 * (through + 1.0)],
            ]
        )
        b = np.array([[wp, 0.0], [0.0, -rate], [0.0, w1 * direct]])
        return a, b
    a = np.array(
        [
            [-wp, 0.0, 0.0, 0.0],
            [-rate, -rate, 0.0, -rate],
            [w1 * direct, -w1 * through, -w1, -w1 * through],
            [0.0, 0.0, w2, -w2],
        ]
    )
    b = np.array([[wp, 0.0], [0.0, -rate], [0.0, w1 * direct], [0.0, 0.0]])
    return a, b


def cycle_step(params, period):
    """(Ad, Bd): the state equations over one clock period with the inputs held (zero-order hold)."""
    a, b = integrator_state(params)
    order, inputs = a.shape[0], b.shape[1]
    block = np.zeros((order + inputs, order + inputs))
    block[:order, :order] = a * period
    block[:order, order:] = b * period
    step = expm(block)
    return step[:order, :order], step[:order, order:]


# DAC


def dac_input(params, code):
    """The DAC's input w in volts: w = 2 c step_pct VDD / 100.

    A positive code raises VC (moidc.trim, the DC bench), so the loop nulls at Dp - Dn = 2 c step_pct: each
    output moves by c x step_pct.
    """
    params = check_params(params)
    try:
        trim.code_bits(code)
    except trim.TrimError as error:
        raise ModelError(str(error)) from None
    return 2.0 * code * params["dac"]["step_pct"] * params["corner"]["vdd"] / 100.0


def dc_sign(offset_pct, code, step_pct):
    """Sign of VC - VREF on the DC bench with both sense ends at VDD/2: sign(offset + c step_pct).

    The offset is the duty at which VC crosses VREF with code 0 (untrimmed_pct of the trim bench); a positive
    code raises VC, moving that crossing by +step_pct per code.
    """
    value = offset_pct + code * step_pct
    if value == 0.0:
        raise ModelError(f"offset {offset_pct} % with code {code} leaves VC at VREF exactly: sign undecided")
    return 1 if value > 0 else -1


# Loop


def sweep_cycles(fin):
    """Cycles after EN in a sweep outside CI: the loop bench's longer record (600 ns + 205 periods) at every fin.

    The loop bench shortens its record above 1.4 GHz to what the 2 GHz cases need; between 1.4 and 2 GHz the loop's
    gain is lower than at 2 GHz, so a sweep there judges from the longer record, by the same window and band rules.
    """
    return int(math.floor(fin * 600e-9 + 1e-6)) + TAIL_CYCLES - 1


def judged_cycles(fin):
    """Cycles after EN judged by the model: tjudge + 205 periods, tjudge 600 ns below 1.4 GHz (longer than the loop
    bench's 330 ns, since the model's tail is slower than the transistors'), else 192 ns as the loop bench."""
    judge = 600e-9 if fin < 1.4e9 else 192e-9
    return int(math.floor(fin * judge + 1e-6)) + TAIL_CYCLES - 1


@dataclass
class LoopRun:
    """Per-cycle record of the loop from EN and its lock figures (duties None when not locked)."""

    fin: float
    din: float
    code: int
    t_s: np.ndarray
    duty_p_pct: np.ndarray
    duty_n_pct: np.ndarray
    vc_v: np.ndarray
    locked: bool
    reason: str
    lock_ns: float | None
    duty_p: float | None
    duty_n: float | None
    overshoot_pct: float | None = None

    def summary(self):
        case = f"{self.fin / 1e9:g} GHz, {100 * self.din:g} % in, code {self.code:+d}"
        if self.locked:
            return f"{case}: locked in {self.lock_ns:.1f} ns, CKP_OUT {self.duty_p:.3f} %, CKN_OUT {self.duty_n:.3f} %"
        return f"{case}: no lock: {self.reason}"


def run_loop(params, fin, din, code=0, cycles=None):
    """The loop stepped once per clock cycle from EN, VC starting at VREF.

    Cycle k starts at t_k = k T (T = 1/fin, EN at 0) with VC_k; its duties are Dp_k, Dn_k = chain_duty(VC_k),
    and e_k = VDD (Dn_k - Dp_k) / 100 is held over the cycle: z_{k+1} = Ad z_k + Bd (e_k, w). The pre-filter
    starts settled on the uncorrected clock (x_0 = e_0), Cf and the amplifier at rest, VC held within 0 .. VDD.
    Lock, window and duty follow moidc.measure's rules for the loop bench (judge_cycles).
    """
    params = check_params(params)
    if not fin > 0:
        raise ModelError(f"clock frequency must be positive, got {fin}")
    vdd, vref = params["corner"]["vdd"], params["vref_v"]
    count = judged_cycles(fin) if cycles is None else int(cycles)
    if count < 1:
        raise ModelError(f"a loop run needs at least one cycle, got {count}")
    period = 1.0 / fin
    step_a, step_b = cycle_step(params, period)
    drive = np.array([0.0, dac_input(params, code)])
    low, high = -vref, vdd - vref

    duty_p = np.empty(count)
    duty_n = np.empty(count)
    vc = np.empty(count)
    state = np.zeros(step_a.shape[0])
    for k in range(count):
        vc[k] = vref + state[-1]
        duty_p[k], duty_n[k] = chain_duty(params, vc[k], fin, din)
        drive[0] = vdd * (duty_n[k] - duty_p[k]) / 100.0
        # Start the pre-filter settled on the uncorrected clock
        if k == 0:
            state[0] = drive[0]
        state = step_a @ state + step_b @ drive
        # Hold the amplifier's output and its first stage at the rails
        state[2:] = np.clip(state[2:], low, high)

    starts = period * np.arange(count)
    try:
        judged = measure.judge_cycles(starts, duty_p, starts, duty_n, 0.0, WINDOW_CYCLES, BAND_PCT, SETTLE_PCT)
    except measure.MeasureError as error:
        raise ModelError(f"{fin / 1e9:g} GHz, {100 * din:g} % in: {error}") from None
    run = LoopRun(
        fin=fin,
        din=din,
        code=code,
        t_s=starts,
        duty_p_pct=duty_p,
        duty_n_pct=duty_n,
        vc_v=vc,
        locked=judged.locked,
        reason=judged.reason,
        lock_ns=judged.lock_s * 1e9 if judged.locked else None,
        duty_p=judged.duty_p_pct if judged.locked else None,
        duty_n=judged.duty_n_pct if judged.locked else None,
    )
    try:
        run.overshoot_pct = max(
            measure.overshoot(starts, duty, 0.0, BAND_PCT, name)
            for duty, name in ((duty_p, "CKP_OUT"), (duty_n, "CKN_OUT"))
        )
    except measure.MeasureError:
        run.overshoot_pct = None
    return run


# Lock points and the outer loop's margin


def _grid(params):
    vdd = params["corner"]["vdd"]
    points = np.unique(np.concatenate([entry["vc_v"] for entry in params["chain"]]))
    return np.unique(np.clip(points, 0.0, vdd))


def lock_points(params):
    """VC and kc at each lock point (0.8 and 2 GHz, 40 and 60 % in, code 0).

    The lock point is where Dp - Dn rises through 0 on the curve (the one nearest VREF where there are several);
    kc = d(Dp - Dn)/dVC / 100 per volt there, the slope of the curve's segment.
    """
    params = check_params(params)
    vref = params["vref_v"]
    grid = _grid(params)
    found = []
    for fin, din in LOCK_CASES:
        dp, dn = chain_duty(params, grid, fin, din)
        difference = dp - dn
        rising = np.flatnonzero((difference[:-1] < 0.0) & (difference[1:] >= 0.0))
        if rising.size == 0:
            raise ModelError(
                f"{fin / 1e9:g} GHz, {100 * din:g} % in: Dp - Dn never rises through 0 over 0 .. VDD "
                f"(from {difference[0]:+.2f} to {difference[-1]:+.2f} points): no lock point"
            )
        crossings = []
        for i in rising:
            slope = (difference[i + 1] - difference[i]) / (grid[i + 1] - grid[i])
            crossings.append((grid[i] - difference[i] / slope, slope))
        vc, slope = min(crossings, key=lambda item: abs(item[0] - vref))
        found.append({"fin": fin, "din": din, "vc": float(vc), "kc": float(slope / 100.0)})
    return found


def outer_loop_gain(params, point, frequency):
    """L(s) = kc VDD H(s) P(s) exp(-s T) of the outer loop at one lock point, T = 1/fin the sampling delay."""
    params = check_params(params)
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    delay = np.exp(-s / point["fin"])
    return point["kc"] * params["corner"]["vdd"] * integrator_gain(params, s) * prefilter_gain(params, s) * delay


def pm_outer(params):
    """Phase margin of the outer loop at each lock point, at the last falling 0 dB crossing of L(j 2 pi f).

    The sweep runs from below the leaky integrator's pole to 1000 times the ideal crossover kc VDD/(2 pi Rs Cf),
    with the continuous phase of moidc.stability.
    """
    params = check_params(params)
    gain = amplifier_poles(params)[0]
    rc = params["integrator"]["rs_ohm"] * params["integrator"]["cf_f"]
    vdd = params["corner"]["vdd"]
    margins = []
    for point in lock_points(params):
        leak = 1.0 / (2 * math.pi * gain * rc)
        ideal = point["kc"] * vdd / (2 * math.pi * rc)
        low, high = min(1.0, leak / 10.0), 1000.0 * ideal
        count = int(math.ceil(POINTS_PER_DECADE * math.log10(high / low))) + 1
        frequency = np.logspace(math.log10(low), math.log10(high), count)
        try:
            margin = stability.phase_margin(frequency, outer_loop_gain(params, point, frequency))
        except stability.StabilityError as error:
            raise ModelError(f"{point['fin'] / 1e9:g} GHz, {100 * point['din']:g} % in: {error}") from None
        margins.append({"fin": point["fin"], "din": point["din"], "pm_deg": float(margin.pm_deg),
                        "crossover_hz": float(margin.crossover_hz)})
    return margins


def range_ends(params, fin=RANGE_FIN, step=0.01):
    """Both ends of the corrected range, each as (input duty in %, why the stepping stopped there)."""
    params = check_params(params)
    if not 0.0 < step < 0.5:
        raise ModelError(f"range step {step} outside (0, 0.5)")

    def passes(din):
        run = run_loop(params, fin, din)
        return run.locked and all(abs(duty - 50.0) <= BAND_PCT for duty in (run.duty_p, run.duty_n))

    def served(din):
        try:
            chain_duty(params, params["vref_v"], fin, din)
        except ModelError:
            return False
        return True

    if not passes(0.5):
        raise ModelError(f"{fin / 1e9:g} GHz: the loop does not lock at 50 % in")
    ends = []
    for direction in (-1, 1):
        count = 0
        while True:
            din = 0.5 + direction * (count + 1) * step
            if not 0.0 < din < 1.0:
                why = "input duty range ends"
                break
            if not served(din):
                why = f"superposition span ends (next {100 * din:g} % in): the range is at least this wide"
                break
            if not passes(din):
                why = f"{100 * din:g} % in does not lock within 50 +-{BAND_PCT:g} %"
                break
            count += 1
        ends.append((100.0 * (0.5 + direction * count * step), why))
    return ends


def corrected_range(params, fin=RANGE_FIN, step=0.01):
    """Lowest and highest input duty (%) whose loop locks with both outputs in 50 +-1 %, from 50 % outward by step.

    The stepping also stops where no simulated curve lies within SUPERPOSITION_SPAN (range_ends says which).
    """
    (low, _), (high, _) = range_ends(params, fin, step)
    return low, high


# Trim yield


def trim_offsets(offsets, steps, reference="tt"):
    """Each offset trimmed by moidc.trim.search on dc_sign at the reference step; residual = offset + code x step
    at each step of steps (the same code)."""
    if reference not in steps:
        raise ModelError(f"steps hold no {reference} step")
    codes = np.empty(len(offsets), dtype=int)
    saturated = 0
    for index, offset in enumerate(offsets):
        try:
            result = trim.search(lambda code: dc_sign(offset, code, steps[reference]))
        except trim.TrimError as error:
            raise ModelError(f"sample {index}: {error}") from None
        codes[index] = result.code
        saturated += int(result.saturated)
    residuals = {name: np.asarray(offsets) + codes * step for name, step in steps.items()}
    return codes, residuals, saturated


# Commands


def _range(text, step):
    """'a:b' (inclusive, by step) or one value."""
    try:
        if ":" in text:
            first, last = (float(part) for part in text.split(":"))
            count = int(round((last - first) / step))
            if count < 0 or abs(first + count * step - last) > 1e-9:
                raise ValueError
            return [round(first + k * step, 10) for k in range(count + 1)]
        return [float(text)]
    except ValueError:
        raise ModelError(f"input duty range '{text}' is not a value or first:last in steps of {step}") from None


def _list(text, what):
    try:
        values = [float(part) for part in text.split(",") if part.strip()]
    except ValueError:
        raise ModelError(f"{what} '{text}' is not a comma-separated list of numbers") from None
    if not values:
        raise ModelError(f"{what} is empty")
    return values


def _csv_rows(path):
    """Rows of a CSV file with a header line, as dicts."""
    try:
        with open(path, newline="") as handle:
            return list(csv.DictReader(handle))
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None


def read_points(path):
    """Transistor loop figures: corner, fin_hz, din, duty_p_pct, duty_n_pct and the run that made them."""
    columns = ("corner", "fin_hz", "din", "duty_p_pct", "duty_n_pct", "run")
    rows = _csv_rows(path)
    points = []
    for number, row in enumerate(rows, 2):
        if any(row.get(column) in (None, "") for column in columns):
            raise ModelError(f"{path}, line {number}: needs {', '.join(columns)}")
        try:
            values = {key: float(row[key]) for key in columns[1:5]}
        except ValueError:
            raise ModelError(f"{path}, line {number}: a figure is not a number") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise ModelError(f"{path}, line {number}: a figure is not finite")
        points.append({"corner": row["corner"], "run": row["run"], **values})
    if not points:
        raise ModelError(f"{path}: no points")
    return points


def _duty_axes(axes):
    """The 50 +-1 % band, the duty scale, grid and legend of a locked-duty plot."""
    for level in (49.0, 51.0):
        axes.axhline(level, color="gray", linewidth=0.6, linestyle=":")
    axes.set_ylim(48.5, 51.5)
    axes.set_ylabel("locked output duty (%)")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, loc="lower center", ncol=2)


def _save(figure, out):
    """Write a figure to out, making its folder, and close it."""
    import matplotlib.pyplot as plt

    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)


def _plot_sweep(results, points, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, all_axes = plt.subplots(1, len(results), figsize=(6.5 * len(results), 4.8), dpi=100, squeeze=False)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for axes, (path, params, runs) in zip(all_axes[0], results):
        corner = params["corner"]
        fins = sorted({run.fin for run in runs})
        for number, fin in enumerate(fins):
            colour = colours[number % len(colours)]
            chosen = [run for run in runs if run.fin == fin]
            din = [100 * run.din for run in chosen]
            for side, style, label in (("duty_p", "-", "CKP_OUT"), ("duty_n", "--", "CKN_OUT")):
                values = [getattr(run, side) if run.locked else math.nan for run in chosen]
                axes.plot(din, values, style, color=colour, label=f"model {label}, {fin / 1e9:g} GHz")
            for point in points:
                if point["corner"] == corner["name"] and abs(point["fin_hz"] - fin) <= SAME_FIN * fin:
                    axes.plot(100 * point["din"], point["duty_p_pct"], "o", color=colour, markerfacecolor="none")
                    axes.plot(100 * point["din"], point["duty_n_pct"], "x", color=colour)
        runs_named = sorted({point["run"] for point in points if point["corner"] == corner["name"]})
        for run in runs_named:
            axes.plot([], [], "o", color="black", markerfacecolor="none", label=f"CKP_OUT, transistors: {run}")
            axes.plot([], [], "x", color="black", label=f"CKN_OUT, transistors: {run}")
        axes.set_xlabel("input duty (%)")
        axes.set_title(
            f"Locked duty, model on {path} (block benches)\n{corner['name']}, VDD {corner['vdd']:g} V, "
            f"{corner['temp']:g} C, with the transistor loop's points",
            fontsize=9,
        )
        _duty_axes(axes)
    _save(figure, out)


def frequency_sweep(params, dins=(0.40, 0.60), step=0.1e9):
    """Loop runs from the lowest to the highest simulated frequency in steps, at each input duty."""
    fins = sorted({entry["fin_hz"] for entry in check_params(params)["chain"]})
    grid = np.arange(fins[0], fins[-1] + step / 2, step)
    return [run_loop(params, float(fin), din, cycles=sweep_cycles(float(fin))) for din in dins for fin in grid]


def _plot_frequency(results, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, all_axes = plt.subplots(1, len(results), figsize=(6.5 * len(results), 4.8), dpi=100, squeeze=False)
    colours = {0.40: "tab:blue", 0.60: "tab:orange"}
    for axes, (path, params, runs) in zip(all_axes[0], results):
        corner = params["corner"]
        for din in sorted({run.din for run in runs}):
            chosen = [run for run in runs if run.din == din]
            fin = [run.fin / 1e9 for run in chosen]
            for side, style, label in (("duty_p", "-", "CKP_OUT"), ("duty_n", "--", "CKN_OUT")):
                values = [getattr(run, side) if run.locked else math.nan for run in chosen]
                axes.plot(fin, values, style, marker=".", color=colours.get(din, "tab:gray"),
                          label=f"model {label}, {100 * din:g} % in")
            missed = [run.fin / 1e9 for run in chosen if not run.locked]
            if missed:
                axes.plot(missed, [48.7] * len(missed), "v", color=colours.get(din, "tab:gray"))
        if any(not run.locked for run in runs):
            axes.plot([], [], "v", color="black", label="no lock (600 ns + 205 cycles from EN)")
        axes.set_xlabel("clock frequency (GHz)")
        axes.set_title(f"Locked duty against frequency, model on {path} (block benches)\n{corner['name']}, "
                       f"VDD {corner['vdd']:g} V, {corner['temp']:g} C", fontsize=9)
        _duty_axes(axes)
    _save(figure, out)


def _command_sweep(arguments):
    fins = _list(arguments.fin, "--fin")
    dins = _range(arguments.din, arguments.step)
    if any(not 0.0 < din < 1.0 for din in dins):
        raise ModelError(f"input duty outside (0, 1) in {arguments.din}")
    points = read_points(arguments.points) if arguments.points else []
    results = []
    for path in arguments.params:
        params = load_params(path)
        corner = params["corner"]
        print(f"model: {path}: {corner['name']}, VDD {corner['vdd']:g} V, {corner['temp']:g} C; "
              f"source: {params['source']}")
        print(f"{'fin GHz':>8} {'din %':>6} {'CKP_OUT %':>10} {'CKN_OUT %':>10} {'lock ns':>8}")
        runs = []
        for fin in fins:
            for din in dins:
                run = run_loop(params, fin, din, cycles=sweep_cycles(fin))
                runs.append(run)
                if run.locked:
                    print(f"{fin / 1e9:8.3g} {100 * din:6.1f} {run.duty_p:10.3f} {run.duty_n:10.3f} {run.lock_ns:8.1f}")
                else:
                    print(f"{fin / 1e9:8.3g} {100 * din:6.1f} {'no lock':>10} {'':>10} {'':>8}  {run.reason}")
        ends = range_ends(params)
        print(f"model: corrected range at {RANGE_FIN / 1e9:g} GHz: {ends[0][0]:.0f} to {ends[1][0]:.0f} % in "
              f"(low end: {ends[0][1]}; high end: {ends[1][1]})")
        for point, margin in zip(lock_points(params), pm_outer(params)):
            tau = params["integrator"]["rs_ohm"] * params["integrator"]["cf_f"] / (point["kc"] * corner["vdd"])
            print(f"model: lock point {point['fin'] / 1e9:g} GHz, {100 * point['din']:g} % in: VC {point['vc']:.4f} V, "
                  f"kc {point['kc']:.3f} /V, tau {tau * 1e9:.1f} ns, pm_outer {margin['pm_deg']:.1f} deg at "
                  f"{margin['crossover_hz'] / 1e6:.2f} MHz")
        results.append((path, params, runs))
    if arguments.plot:
        _plot_sweep(results, points, arguments.plot)
        print(f"model: plot in {arguments.plot}", file=sys.stderr)
    if arguments.plot_fin:
        swept = [(path, params, frequency_sweep(params)) for path, params, _ in results]
        for path, _, runs in swept:
            for run in runs:
                print(f"model: {path}: {run.summary()}")
        _plot_frequency(swept, arguments.plot_fin)
        print(f"model: frequency plot in {arguments.plot_fin}", file=sys.stderr)
    return 0


def _read_untrimmed(path):
    rows = _csv_rows(path)
    values = []
    for number, row in enumerate(rows, 2):
        try:
            value = float(row["untrimmed_pct"])
        except (KeyError, TypeError, ValueError):
            raise ModelError(f"{path}, line {number}: no untrimmed_pct number") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}, line {number}: untrimmed_pct is not finite")
        values.append(value)
    if len(values) < 2:
        raise ModelError(f"{path}: {len(values)} untrimmed offsets, a spread needs 2 or more")
    return np.asarray(values)


def _steps(text):
    steps = {}
    for part in text.split(","):
        name, _, value = part.partition("=")
        try:
            steps[name.strip()] = float(value)
        except ValueError:
            raise ModelError(f"step '{part}' is not NAME=number") from None
        if not steps[name.strip()] > 0:
            raise ModelError(f"step {part} must be positive")
    return steps


def _histogram(values, edges):
    counts, _ = np.histogram(values, edges)
    width = max(1, int(counts.max()))
    lines = []
    for low, high, count in zip(edges[:-1], edges[1:], counts):
        bar = "#" * int(round(50 * count / width))
        lines.append(f"  {low:+.3f} .. {high:+.3f} % {count:5d} {bar}")
    return lines


def _plot_trim(residuals, steps, edges, out, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    for name, values in residuals.items():
        axes.hist(values, bins=edges, histtype="step", linewidth=1.4, label=f"{name}, step {steps[name]:g} %")
    for level in (-TRIM_LIMIT_PCT, TRIM_LIMIT_PCT):
        axes.axvline(level, color="gray", linestyle=":", linewidth=1)
    axes.plot([], [], color="gray", linestyle=":", label=f"limit +-{TRIM_LIMIT_PCT} %")
    axes.set_xlabel("residual duty offset after trim (%)")
    axes.set_ylabel("samples")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    _save(figure, out)


def _command_trim_yield(arguments):
    measured = _read_untrimmed(arguments.untrimmed)
    steps = _steps(arguments.steps)
    if arguments.samples < 1:
        raise ModelError("--samples must be 1 or more")
    mean, sigma = float(np.mean(measured)), float(np.std(measured, ddof=1))
    print("trim-yield: these records use the model, because they are too long for the transistors")
    print(f"trim-yield: {measured.size} untrimmed offsets from {arguments.untrimmed} (trim bench, transistors, tt): "
          f"mean {mean:+.4f} %, sigma {sigma:.4f} %")
    print(f"untrimmed_mean_pct = {mean:.4f}")
    print(f"untrimmed_sigma_pct = {sigma:.4f}")
    offsets = np.random.default_rng(arguments.seed).normal(mean, sigma, arguments.samples)
    codes, residuals, saturated = trim_offsets(offsets, steps)
    print(f"trim-yield: {arguments.samples} offsets drawn (numpy default_rng, seed {arguments.seed}), each trimmed by "
          f"the sign search at the tt step {steps['tt']:g} %; codes {codes.min():+d} to {codes.max():+d}, "
          f"{saturated} at full scale")
    low = min(float(values.min()) for values in residuals.values())
    high = max(float(values.max()) for values in residuals.values())
    width = 0.02
    edges = np.arange(math.floor(low / width) * width, high + width, width)
    for name, values in residuals.items():
        inside = np.abs(values) <= TRIM_LIMIT_PCT
        print(f"trim-yield: residual at the {name} step ({steps[name]:g} %), same code: "
              f"{values.min():+.4f} to {values.max():+.4f} %")
        print("\n".join(_histogram(values, edges)))
        print(f"yield_{name}_pct = {100.0 * np.mean(inside):.2f}")
        print(f"residual_{name}_max_pct = {float(np.max(np.abs(values))):.4f}")
    if arguments.plot:
        title = (f"Residual after trim, model: {arguments.samples} offsets drawn from {measured.size} trim-bench\n"
                 f"samples (transistors, tt, mean {mean:+.3f} %, sigma {sigma:.3f} %), trimmed at tt, same code at each step")
        _plot_trim(residuals, steps, edges, arguments.plot, title)
        print(f"trim-yield: histogram in {arguments.plot}", file=sys.stderr)
    return 0


def _command_untrimmed(arguments):
    rows = []
    for path in arguments.outputs:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise ModelError(f"cannot read {path}: {error}") from None
        found = {}
        for line in text.splitlines():
            name, separator, value = line.partition(" = ")
            if separator and name in ("code", "untrimmed_pct", "residual_pct"):
                if name in found:
                    raise ModelError(f"{path}: {name} printed twice")
                found[name] = value.strip()
        if set(found) != {"code", "untrimmed_pct", "residual_pct"}:
            raise ModelError(f"{path}: trim bench output lacks {sorted({'code', 'untrimmed_pct', 'residual_pct'} - set(found))}")
        try:
            values = (int(found["code"]), float(found["untrimmed_pct"]), float(found["residual_pct"]))
        except ValueError:
            raise ModelError(f"{path}: a trim figure is not a number") from None
        if not all(math.isfinite(value) for value in values[1:]):
            raise ModelError(f"{path}: a trim figure is not finite")
        rows.append((str(path), *values))
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    with open(arguments.out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "code", "untrimmed_pct", "residual_pct"])
        writer.writerows(rows)
    print(f"untrimmed: {len(rows)} samples into {arguments.out}", file=sys.stderr)
    return 0


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m moidc.model", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    sweep = commands.add_parser("sweep", help="locked duty and lock time over input duty and frequency")
    sweep.add_argument("--params", nargs="+", required=True, help="parameter files, one per corner")
    sweep.add_argument("--din", required=True, help="input duty, first:last or one value (fraction)")
    sweep.add_argument("--step", type=float, default=0.01)
    sweep.add_argument("--fin", default="0.8e9,1.2e9,1.6e9,2e9")
    sweep.add_argument("--plot", help="PNG of locked duty against input duty")
    sweep.add_argument("--points", help="CSV of transistor loop figures drawn on the plot")
    sweep.add_argument("--plot-fin", help="PNG of locked duty against frequency, 40 and 60 %% in, 0.1 GHz steps")
    sweep.set_defaults(run=_command_sweep)

    yields = commands.add_parser("trim-yield", help="residual after trim over offsets drawn from the trim bench's")
    yields.add_argument("--untrimmed", required=True, help="CSV with an untrimmed_pct column")
    yields.add_argument("--steps", required=True, help="NAME=step_pct,..., tt among them")
    yields.add_argument("--samples", type=int, default=1000)
    yields.add_argument("--seed", type=int, default=1)
    yields.add_argument("--plot", help="PNG of the residual histogram")
    yields.set_defaults(run=_command_trim_yield)

    collect = commands.add_parser("untrimmed", help="the trim bench's printed figures into one CSV")
    collect.add_argument("outputs", nargs="+", help="standard output of benches/trim.py, one file per sample")
    collect.add_argument("--out", required=True)
    collect.set_defaults(run=_command_untrimmed)
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
