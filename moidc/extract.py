"""Model parameters from the block benches: chain curves, integrator, sense string, amplifier."""

import math

import numpy as np

from moidc import raw as rawfile

# The integrator's 1/(s T) is read where the amplifier's leak (below about 3 kHz at tt) and its bandwidth (tens of
# MHz) are both far: T from Im(1/H)/w, which a first-order leak leaves exact, within this band
FIT_BAND_HZ = (10e3, 200e3)
FIT_MIN_POINTS = 5
# Largest spread of T over the band: a response that is not one integrator there fails
FIT_SPREAD = 0.02
# Band in which the sense string is a plain resistor: well below its pre-filter pole (about 80 MHz at tt)
STRING_BAND_HZ = (1.0, 10e3)
STRING_SPREAD = 0.005
STRING_PHASE_DEG = 2.0
# Feedback branch Z_f = Rz + 1/(s Cf): Rz = Re(Z_f) and Cf = -1/(w Im(Z_f)) within this band, around the branch's zero
# (about 52 MHz at tt) and the outer loop's crossover (a few MHz), below the strings' own distributed capacitance
BRANCH_BAND_HZ = (1e6, 100e6)
BRANCH_SPREAD = 0.01
# Amplifier: its DC gain is the level of the first two points, which must agree
PLATEAU_DB = 0.1
# VC of the operating point against VREF, as the pm bench holds it
VC_TOLERANCE_V = 0.010
# v(vref) moves with VC by microvolts in the chain bench; more than this is a broken reference
VREF_SPREAD_V = 0.002
GRID_DIGITS = 4


class ExtractError(Exception):
    """A bench record that gives no parameter."""


def _arrays(frequency, response, name):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != response.shape:
        raise ExtractError(f"{name}: needs at least two points and one frequency per point")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ExtractError(f"{name}: a value is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ExtractError(f"{name}: frequencies must be positive and rising")
    return frequency, response


def _band(frequency, band, name, minimum=FIT_MIN_POINTS):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < minimum:
        raise ExtractError(
            f"{name}: {np.count_nonzero(inside)} points between {band[0]:.3g} and {band[1]:.3g} Hz, {minimum} needed"
        )
    return inside


def integrator_time_constant(frequency, response, band=FIT_BAND_HZ, spread=FIT_SPREAD):
    """T of VC = (V(CKN_OUT) - V(CKP_OUT)) / (s T) from response = VC / (V(SENSEN) - V(SENSEP)).

    Im(1/H) / w over the band: 1/H = s T + 1/K for a leaky integrator of DC gain K, so the leak drops out.
    A wrong sign (VC falling as CKN_OUT's duty rises) or a T that moves over the band fails.
    """
    frequency, response = _arrays(frequency, response, "integrator")
    if np.any(response == 0):
        raise ExtractError("integrator: response is zero at some frequency")
    inside = _band(frequency, band, "integrator")
    omega = 2.0 * np.pi * frequency[inside]
    values = np.imag(1.0 / response[inside]) / omega
    if not np.all(values > 0):
        raise ExtractError(
            "integrator: VC does not integrate V(SENSEN) - V(SENSEP) with a positive sign "
            f"(Im(1/H)/w from {values.min():.4g} to {values.max():.4g} s over the band)"
        )
    t = float(np.median(values))
    moved = float((values.max() - values.min()) / t)
    # A pole in the band leaves Im(1/H) alone but bends |H| off 1/(w T) where the leak no longer counts
    upper = frequency[inside] >= band[1] / 4.0
    bent = float(np.max(np.abs(omega[upper] * np.abs(response[inside][upper]) * t - 1.0)))
    if moved > spread or bent > spread:
        raise ExtractError(
            f"integrator: Rs Cf moves by {100 * moved:.2f} % over {band[0]:.3g} to {band[1]:.3g} Hz "
            f"({values.min() * 1e9:.3f} to {values.max() * 1e9:.3f} ns) and |H| w T is off 1 by up to "
            f"{100 * bent:.2f} % above {band[1] / 4.0:.3g} Hz: not one integrator there"
        )
    return t


def string_resistance(frequency, admittance, band=STRING_BAND_HZ, spread=STRING_SPREAD):
    """Rs = 1/|Y| of the sense string at low frequency, Y = I(summing node held) / V(sense end)."""
    frequency, admittance = _arrays(frequency, admittance, "sense string")
    inside = _band(frequency, band, "sense string", minimum=2)
    y = admittance[inside]
    phase = np.degrees(np.angle(y))
    if not np.all(np.abs(phase) <= STRING_PHASE_DEG):
        worst = phase[np.argmax(np.abs(phase))]
        raise ExtractError(
            f"sense string: current not in phase with the drive at low frequency ({worst:.1f} deg): "
            "a reversed probe or not a resistor"
        )
    resistance = 1.0 / np.abs(y)
    rs = float(np.median(resistance))
    if (resistance.max() - resistance.min()) / rs > spread:
        raise ExtractError(
            f"sense string: 1/|Y| moves from {resistance.min():.1f} to {resistance.max():.1f} ohm below "
            f"{band[1]:.3g} Hz"
        )
    return rs


def feedback_branch(frequency, impedance, band=BRANCH_BAND_HZ, spread=BRANCH_SPREAD):
    """(Rz, Cf) of the integrator's feedback branch from impedance = Z_f = V(VC) / I(Cf branch into SN-).

    Z_f = Rz + 1/(s Cf): Rz = Re(Z_f) and Cf = -1/(w Im(Z_f)), each the median over the band. A negative or
    zero Rz, an Im(Z_f) that is not capacitive, or either figure moving by more than spread over the band fails.
    """
    frequency, impedance = _arrays(frequency, impedance, "feedback branch")
    inside = _band(frequency, band, "feedback branch")
    z = impedance[inside]
    real = np.real(z)
    if not np.all(real > 0):
        raise ExtractError(
            f"feedback branch: Re(Z_f) from {real.min():.4g} to {real.max():.4g} ohm over {band[0]:.3g} to "
            f"{band[1]:.3g} Hz: not a positive series resistance (a reversed probe or no Rz)"
        )
    if not np.all(np.imag(z) < 0):
        raise ExtractError(
            f"feedback branch: Im(Z_f) is not negative over {band[0]:.3g} to {band[1]:.3g} Hz: not a capacitor "
            "(a reversed probe)"
        )
    rz = float(np.median(real))
    capacitance = -1.0 / (2.0 * np.pi * frequency[inside] * np.imag(z))
    cf = float(np.median(capacitance))
    for name, values, middle, unit in (("Re(Z_f)", real, rz, "ohm"), ("Cf from Im(Z_f)", capacitance, cf, "F")):
        moved = float((values.max() - values.min()) / middle)
        if moved > spread:
            raise ExtractError(
                f"feedback branch: {name} moves by {100 * moved:.2f} % over {band[0]:.3g} to {band[1]:.3g} Hz "
                f"({values.min():.4g} to {values.max():.4g} {unit}): not Rz in series with Cf there"
            )
    return rz, cf


def falling_crossing(frequency, magnitude, level, name="response"):
    """First frequency at which magnitude falls through level, interpolated in log frequency and log magnitude."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size != magnitude.size or frequency.size < 2:
        raise ExtractError(f"{name}: needs at least two points")
    if not np.all(magnitude > 0) or not level > 0:
        raise ExtractError(f"{name}: magnitudes and level must be positive")
    if magnitude[0] < level:
        raise ExtractError(f"{name}: starts below {level:.4g} at {frequency[0]:.3g} Hz")
    below = np.flatnonzero((magnitude[:-1] >= level) & (magnitude[1:] < level))
    if below.size == 0:
        raise ExtractError(
            f"{name}: never falls below {level:.4g} between {frequency[0]:.3g} and {frequency[-1]:.3g} Hz"
        )
    k = int(below[0])
    a, b = math.log(magnitude[k]), math.log(magnitude[k + 1])
    fraction = (a - math.log(level)) / (a - b)
    return float(10.0 ** (math.log10(frequency[k]) + fraction * (math.log10(frequency[k + 1]) - math.log10(frequency[k]))))


def prefilter_pole(frequency, admittance, rs):
    """Where the string's current, and so the integrator with an ideal amplifier, falls 3 dB below 1/(s Rs Cf)."""
    frequency, admittance = _arrays(frequency, admittance, "sense string")
    if not rs > 0:
        raise ExtractError(f"sense string: Rs must be positive, got {rs}")
    return falling_crossing(frequency, np.abs(admittance) * rs, 1.0 / math.sqrt(2.0), "sense string")


def amplifier_figures(frequency, gain):
    """DC gain (dB), dominant pole (Hz: 3 dB below DC) and unity-gain frequency (Hz: first fall through 0 dB)."""
    frequency, gain = _arrays(frequency, gain, "amplifier")
    magnitude = np.abs(gain)
    if not np.all(magnitude > 0):
        raise ExtractError("amplifier: gain is zero at some frequency")
    db = 20.0 * np.log10(magnitude)
    if abs(db[1] - db[0]) > PLATEAU_DB:
        raise ExtractError(
            f"amplifier: no DC level at the sweep's start ({db[0]:.2f} dB at {frequency[0]:.3g} Hz, "
            f"{db[1]:.2f} dB at {frequency[1]:.3g} Hz)"
        )
    if abs(np.degrees(np.angle(gain[0]))) > 5.0:
        raise ExtractError(
            f"amplifier: gain at {frequency[0]:.3g} Hz has phase {np.degrees(np.angle(gain[0])):.1f} deg, "
            "not 0: inverted or not at DC"
        )
    if not db[0] > 0:
        raise ExtractError(f"amplifier: DC gain {db[0]:.2f} dB is no gain")
    pole = falling_crossing(frequency, magnitude, magnitude[0] / math.sqrt(2.0), "amplifier pole")
    unity = falling_crossing(frequency, magnitude, 1.0, "amplifier unity gain")
    return float(db[0]), pole, unity


def integ_record(path):
    """Operating point and AC run of the integ bench (benches/integ.sp): the plots in order, checked."""
    plots = rawfile.read_all(path)
    if len(plots) != 2:
        raise ExtractError(f"{path}: {len(plots)} plots, expected an operating point and one AC run")
    operating, ac = plots
    if not operating.plotname.lower().startswith("operating point"):
        raise ExtractError(f"{path}: first plot is {operating.plotname!r}, not an operating point")
    if not ac.complex:
        raise ExtractError(f"{path}: second plot is {ac.plotname!r}, not an AC run")
    return operating, ac


def _on_target(operating, output, reference, what):
    vc = float(np.real(operating[output][0]))
    vref = float(np.real(operating[reference][0]))
    if not abs(vc - vref) <= VC_TOLERANCE_V:
        raise ExtractError(
            f"integ bench: {what} {vc:.4f} V is {1e3 * abs(vc - vref):.1f} mV from VREF {vref:.4f} V: the servo missed"
        )
    return vc


def integ_parameters(operating, ac):
    """Integrator, string and amplifier parameters from the integ bench's plots.

    cf_f and rz_ohm are the feedback branch's own Cf and Rz (the third sense network), since the model carries the
    amplifier's finite gain and poles in its own term. T = Rs Cf from the integrator's slope holds that finite
    gain-bandwidth as well, (1 + Rs/Rls) / (2 pi A0 f1) (about 14 ns at tt); T / Rs is returned beside the
    parameters as cf_slope_f, and the model does not use it, since it would count the amplifier twice (at tt the
    model's lock came out 101 ns against the transistors' 71 ns with it).
    """
    vc = _on_target(operating, "v(vc)", "v(vref)", "VC")
    _on_target(operating, "v(vca)", "v(vrefa)", "the open amplifier's output")
    frequency = ac.frequency
    t = integrator_time_constant(frequency, ac["v(vc)"] / (ac["v(sensen)"] - ac["v(sensep)"]))
    admittance = ac["i(vhm)"] / ac["v(sensep2)"]
    rs = string_resistance(frequency, admittance)
    gain_db, pole_hz, unity_hz = amplifier_figures(frequency, ac["v(vca)"] / (ac["v(inp)"] - ac["v(inm)"]))
    rz, cf_branch = feedback_branch(frequency, ac["v(vcz)"] / ac["i(vzcf)"])
    return {
        "integrator": {"rs_ohm": rs, "cf_f": cf_branch, "prefilter_pole_hz": prefilter_pole(frequency, admittance, rs),
                       "rz_ohm": rz},
        "amplifier": {"gain_db": gain_db, "pole_hz": pole_hz, "unity_hz": unity_hz},
        "rs_cf_s": t,
        "cf_slope_f": t / rs,
        "vc_op_v": vc,
    }


# Chain curves


def chain_grid(offsets, vref, vdd, digits=GRID_DIGITS):
    """Both rails and VREF + each offset inside them, ascending, each VC once."""
    if not (vdd > 0 and 0 < vref < vdd):
        raise ExtractError(f"grid: VREF {vref} V must lie inside 0 to {vdd} V")
    inside = [round(vref + offset, digits) for offset in offsets]
    return sorted({0.0, round(vdd, digits), *(vc for vc in inside if 0 < vc < vdd)})


def reference_voltage(values, spread=VREF_SPREAD_V):
    """VREF from the chain runs' v(vref): their mean, when they agree."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ExtractError("VREF: no finite v(vref) from the chain runs")
    if values.max() - values.min() > spread:
        raise ExtractError(
            f"VREF: v(vref) moves from {values.min():.4f} to {values.max():.4f} V across the chain runs"
        )
    return float(values.mean())


def curve_entry(points, fin, din, vdd):
    """One chain entry of the parameter file from Point objects of one (fin, din): VC ascending, duties never null."""
    rows = sorted((p for p in points if p.fin == fin and p.din == din), key=lambda p: p.vc)
    if len(rows) < 2:
        raise ExtractError(f"chain {fin:g} Hz, {din:g} in: {len(rows)} point(s)")
    vcs = [p.vc for p in rows]
    if len(set(vcs)) != len(vcs):
        raise ExtractError(f"chain {fin:g} Hz, {din:g} in: a VC appears twice")
    if vcs[0] != 0.0 or abs(vcs[-1] - vdd) > 1e-9:
        raise ExtractError(f"chain {fin:g} Hz, {din:g} in: VC from {vcs[0]} to {vcs[-1]} V, not 0 to {vdd} V")
    for p in rows:
        if p.duty_p is None or p.duty_n is None or p.error:
            raise ExtractError(f"chain: {p.label()}: no duty ({p.error or 'missing'})")
        if not (0.0 <= p.duty_p <= 100.0 and 0.0 <= p.duty_n <= 100.0):
            raise ExtractError(f"chain: {p.label()}: duty outside 0 to 100 %")
    return {
        "fin_hz": float(fin),
        "din": float(din),
        "vc_v": [float(p.vc) for p in rows],
        "duty_p_pct": [float(p.duty_p) for p in rows],
        "duty_n_pct": [float(p.duty_n) for p in rows],
    }


# Figures from the model and the transistors


def lock_error_pct(model_ns, loop_ns):
    """100 |model - transistors| / transistors."""
    for name, value in (("model", model_ns), ("transistor", loop_ns)):
        if value is None or not math.isfinite(value) or not value > 0:
            raise ExtractError(f"{name} lock time {value!r} is not a positive time")
    return 100.0 * abs(model_ns - loop_ns) / loop_ns


def least_margin(margins):
    """The lock point with the least phase margin: margins is a list of dicts with pm_deg."""
    margins = list(margins)
    if not margins:
        raise ExtractError("no lock point margin")
    for entry in margins:
        value = entry.get("pm_deg")
        if value is None or not math.isfinite(value):
            raise ExtractError(f"lock point {entry}: phase margin is not a number")
    return min(margins, key=lambda entry: entry["pm_deg"])
