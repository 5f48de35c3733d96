"""Behavioural model of the duty loop."""

import copy
import csv
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from moidc import model

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import model_cases as cases  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RC = cases.RS * cases.CF


def ideal(slope, **options):
    """Straight curves, an ideal amplifier and no pre-filter: a first-order loop of tau = Rs Cf / (kc VDD)."""
    chain_options = {key: options.pop(key) for key in ("fins", "dins", "common") if key in options}
    return cases.params(cases.straight(slope, **chain_options), **options)


def tau_of(slope, rc=RC):
    return rc / (slope / 100.0 * cases.VDD)


# Integrator and first-order loop


@pytest.mark.parametrize("slope", [200.0, 400.0])
def test_error_decays_with_the_closed_form_tau(slope):
    run = model.run_loop(ideal(slope), 2e9, 0.40)
    error = run.duty_p_pct - run.duty_n_pct
    tau = tau_of(slope)
    period = 0.5e-9
    # Compare each cycle's decay with the per-cycle update, then with the continuous exponential
    k = np.arange(error.size)
    ratio = error[1:] / error[:-1]
    assert np.allclose(ratio, 1.0 - period / tau, rtol=1e-4)
    fit = k[np.abs(error) > 1e-3]
    rate = np.polyfit(run.t_s[fit], np.log(np.abs(error[fit])), 1)[0]
    assert -1.0 / rate == pytest.approx(tau, rel=0.01)


def test_vc_slews_at_the_integrator_rate():
    # VC' = (V(CKN_OUT) - V(CKP_OUT)) / (Rs Cf) on the first cycle, from 40 % in at VREF
    run = model.run_loop(ideal(200.0), 2e9, 0.40, cycles=220)
    slew = (run.vc_v[1] - run.vc_v[0]) / 0.5e-9
    assert slew == pytest.approx(cases.VDD * (60.0 - 40.0) / 100.0 / RC, rel=1e-3)


@pytest.mark.parametrize("fin,din", [(2e9, 0.40), (2e9, 0.60), (0.8e9, 0.40)])
def test_straight_curve_locks_in_the_closed_form_time(fin, din):
    slope = 400.0
    run = model.run_loop(ideal(slope), fin, din)
    tau = tau_of(slope)
    # Each output starts 10 points from 50 % and locks when within 1 point
    expected = tau * math.log(10.0 / 1.0)
    assert run.locked, run.reason
    assert run.lock_ns * 1e-9 == pytest.approx(expected, rel=0.02, abs=1.0 / fin)
    assert run.duty_p == pytest.approx(50.0, abs=5e-3)
    assert run.duty_n == pytest.approx(50.0, abs=5e-3)
    assert run.t_s[0] == 0.0 and run.vc_v[0] == cases.VREF


def test_record_length_follows_the_loop_bench():
    assert model.judged_cycles(2e9) == 384 + 204
    assert model.judged_cycles(0.8e9) == 480 + 204
    assert model.run_loop(ideal(200.0), 2e9, 0.4).t_s.size == 588


def test_finite_gain_leaves_the_leaky_integrator_error():
    # A0 = 100: the loop locks where Dp - Dn = -100 (VC - VREF) / (A0 VDD)
    amplifier = {"gain_db": 40.0, "pole_hz": 1e7, "unity_hz": 9.5e8}
    slope = 400.0
    run = model.run_loop(ideal(slope, amplifier=amplifier), 2e9, 0.40)
    assert run.locked, run.reason
    vc = 20.0 / (slope + 100.0 / (100.0 * cases.VDD))
    expected = -100.0 * vc / (100.0 * cases.VDD)
    assert run.vc_v[-1] - cases.VREF == pytest.approx(vc, rel=1e-3)
    assert run.duty_p_pct[-1] - run.duty_n_pct[-1] == pytest.approx(expected, rel=0.01)
    assert run.duty_p - run.duty_n == pytest.approx(expected, abs=0.005)


# Feedback branch Rz + 1/(s Cf)


AMPLIFIERS = {
    "ideal": None,
    "one pole": {"gain_db": 63.08, "pole_hz": 1.618e4, "unity_hz": 2.911e7},
    "two poles": {"gain_db": 58.0, "pole_hz": 5.5e4, "unity_hz": 1.5e7},
}


def state_transfer(params, s):
    """v over e and over w of the state equations: C (s I - A)^-1 B, C picking v."""
    a, b = model.integrator_state(params)
    identity = np.eye(a.shape[0])
    return np.array([np.linalg.solve(value * identity - a, b)[-1] for value in s])


@pytest.mark.parametrize("rz", [0.0, 1.2e3, 5e3])
@pytest.mark.parametrize("amplifier", list(AMPLIFIERS))
def test_state_model_has_the_transfer_of_integrator_gain(rz, amplifier):
    params = model.check_params(cases.params(cases.straight(300.0), prefilter=9e7, amplifier=AMPLIFIERS[amplifier],
                                             rz=rz))
    s = 2j * math.pi * np.array([1e3, 1e5, 1e6, 5e6, 2.6e7, 1e8])
    transfer = state_transfer(params, s)
    gain = model.integrator_gain(params, s)
    # e passes the pre-filter, w enters after it
    assert np.allclose(transfer[:, 0], gain * model.prefilter_gain(params, s), rtol=1e-9, atol=0.0)
    assert np.allclose(transfer[:, 1], gain, rtol=1e-9, atol=0.0)


def test_integrator_gain_with_rz_is_a_pi_integrator():
    # Ideal amplifier: H = Rz/Rs + 1/(s Rs Cf), its zero at 1/(2 pi Rz Cf) where the phase is -45 degrees
    # (within 1e-3: the "ideal" amplifier's 1 THz of bandwidth shows at 10 times the zero)
    rz = 1.2e3
    params = cases.params(cases.straight(300.0), rz=rz)
    zero = 1.0 / (2 * math.pi * rz * cases.CF)
    frequency = np.array([zero / 100.0, zero, 10.0 * zero])
    gain = model.integrator_gain(params, 2j * math.pi * frequency)
    assert np.allclose(gain, rz / cases.RS + 1.0 / (2j * math.pi * frequency * RC), rtol=1e-3)
    assert math.degrees(np.angle(gain[1])) == pytest.approx(-45.0, abs=0.1)
    assert abs(gain[2]) == pytest.approx(rz / cases.RS * math.hypot(1.0, 0.1), rel=1e-3)
    # Rz = 0 leaves the plain integrator's formula
    plain = cases.params(cases.straight(300.0), amplifier=AMPLIFIERS["two poles"])
    s = 2j * math.pi * frequency
    inverse = 1.0 / model.amplifier_gain(plain, s)
    assert np.allclose(model.integrator_gain(plain, s), 1.0 / (s * RC * (1.0 + inverse) + inverse), rtol=1e-12)


def test_loop_with_rz_follows_its_sampled_recursion():
    # Ideal amplifier, straight curves: v_k = Rz/Rs e_(k-1) - q_k with -q' = e/(Rs Cf), e = -VDD d/100 of the error
    # d = Dp - Dn, so d_(k+1) = (1 - g (a + r)) d_k + g r d_(k-1), g = kc VDD, a = T/(Rs Cf), r = Rz/Rs, d_(-1) = 0
    slope, rz, period = 400.0, 1.2e3, 0.5e-9
    run = model.run_loop(ideal(slope, rz=rz), 2e9, 0.40)
    error = run.duty_p_pct - run.duty_n_pct
    g, a, r = slope / 100.0 * cases.VDD, period / RC, rz / cases.RS
    expected = (1.0 - g * (a + r)) * error[1:-1] + g * r * error[:-2]
    # within 1e-4: the "ideal" amplifier (1 THz of bandwidth) lags VC's ramp by a fraction of a picosecond
    assert error[1] == pytest.approx((1.0 - g * (a + r)) * error[0], rel=1e-4)
    assert np.allclose(error[2:60], expected[:58], rtol=1e-4, atol=1e-6)
    # The first cycle's step holds the proportional part: VC moves by (Rz/Rs + T/(Rs Cf)) e_0
    e0 = cases.VDD * (60.0 - 40.0) / 100.0
    assert run.vc_v[1] - run.vc_v[0] == pytest.approx(e0 * (r + a), rel=1e-4)
    assert run.locked, run.reason


def test_prefilter_pole_makes_the_loop_overshoot():
    # A first-order loop never overshoots; a pre-filter pole below its crossover makes it ring
    plain = model.run_loop(ideal(400.0), 2e9, 0.40)
    filtered = model.run_loop(ideal(400.0, prefilter=2e6), 2e9, 0.40)
    assert plain.overshoot_pct == pytest.approx(0.0, abs=1e-6)
    assert filtered.overshoot_pct > 1.0


# DAC


@pytest.mark.parametrize("code", [3, -3, 7])
def test_code_shifts_each_output_by_its_steps(code):
    step = 0.103
    run = model.run_loop(ideal(400.0, step=step), 2e9, 0.40, code=code)
    assert run.locked, run.reason
    assert run.duty_p == pytest.approx(50.0 + code * step, abs=5e-3)
    assert run.duty_n == pytest.approx(50.0 - code * step, abs=5e-3)


def test_positive_code_raises_vc():
    params = model.check_params(ideal(200.0))
    assert model.dac_input(params, 2) > 0 > model.dac_input(params, -2)
    assert model.dac_input(params, 0) == 0.0


def test_code_out_of_range_fails():
    with pytest.raises(model.ModelError):
        model.run_loop(ideal(200.0), 2e9, 0.4, code=16)


# Runs that must not lock


def test_swapped_sign_does_not_lock():
    run = model.run_loop(ideal(-200.0), 2e9, 0.40)
    assert not run.locked
    assert run.reason
    assert run.duty_p is None and run.duty_n is None and run.lock_ns is None
    assert run.vc_v[-1] == pytest.approx(cases.VDD)


def test_common_error_outside_the_band_does_not_lock():
    # Dp - Dn nulls, but both outputs sit 5 points low
    run = model.run_loop(ideal(200.0, common=-5.0), 2e9, 0.40)
    assert not run.locked
    assert "band" in run.reason
    assert run.duty_p is None and run.duty_n is None


def test_curve_without_a_null_gives_no_lock_point():
    vc = cases.grid()
    chain = [{"fin_hz": fin, "din": din, "vc_v": vc, "duty_p_pct": [70.0] * len(vc), "duty_n_pct": [30.0] * len(vc)}
             for fin in (0.8e9, 2e9) for din in (0.4, 0.6)]
    params = cases.params(chain)
    run = model.run_loop(params, 2e9, 0.40)
    assert not run.locked and run.duty_p is None
    with pytest.raises(model.ModelError, match="no lock point"):
        model.lock_points(params)
    with pytest.raises(model.ModelError):
        model.pm_outer(params)


def test_window_shorter_than_200_cycles_fails():
    with pytest.raises(model.ModelError, match="full window"):
        model.run_loop(ideal(200.0), 2e9, 0.4, cycles=150)


# Chain curves


def test_interpolation_is_linear_in_the_period():
    vc = cases.grid()
    chain = [{"fin_hz": fin, "din": 0.5, "vc_v": vc, "duty_p_pct": [value] * len(vc), "duty_n_pct": [100 - value] * len(vc)}
             for fin, value in ((1e9, 40.0), (2e9, 60.0))]
    params = cases.params(chain)
    dp, dn = model.chain_duty(params, 0.6, 1.5e9, 0.5)
    weight = (1 / 1.5 - 1 / 2) / (1 / 1 - 1 / 2)
    assert dp == pytest.approx(weight * 40 + (1 - weight) * 60, abs=1e-9)
    assert dn == pytest.approx(100 - dp, abs=1e-9)
    for fin in (0.9e9, 2.1e9):
        with pytest.raises(model.ModelError, match="outside the simulated"):
            model.chain_duty(params, 0.6, fin, 0.5)


def test_input_duty_shifts_each_output_its_way():
    params = ideal(200.0, dins=(0.40,))
    dp, dn = model.chain_duty(params, cases.VREF, 2e9, 0.43)
    assert dp == pytest.approx(43.0)
    assert dn == pytest.approx(57.0)


def test_nearest_din_is_used():
    params = cases.params(cases.straight(200.0, dins=(0.40,)) + cases.straight(100.0, dins=(0.60,)))
    # At 0.42 the 40 % curve holds, at 0.58 the 60 % curve: their slopes tell them apart
    for din, slope in ((0.42, 200.0), (0.58, 100.0)):
        low, _ = model.chain_duty(params, cases.VREF, 2e9, din)
        high, _ = model.chain_duty(params, cases.VREF + 0.1, 2e9, din)
        assert (high - low) / 0.1 == pytest.approx(slope / 2)


def test_lock_points_and_their_slopes():
    params = cases.params(cases.straight(200.0, fins=(0.8e9,)) + cases.straight(400.0, fins=(2e9,)))
    points = model.lock_points(params)
    assert [(p["fin"], p["din"]) for p in points] == list(model.LOCK_CASES)
    for point in points:
        slope = 200.0 if point["fin"] == 0.8e9 else 400.0
        assert point["kc"] == pytest.approx(slope / 100.0, rel=1e-6)
        assert point["vc"] == pytest.approx(cases.VREF + (100.0 - 200.0 * point["din"]) / slope, abs=1e-9)


# Outer loop's phase margin


def margin_closed_form(kc, prefilter_hz, fin, rz=0.0):
    """L = K (1 + s Rz Cf)/s / (1 + s/wp) exp(-s T): crossover from |L| = 1, margin
    90 + atan(wc Rz Cf) - atan(wc/wp) - wc T degrees."""
    gain = kc * cases.VDD / RC
    wp = 2 * math.pi * prefilter_hz
    wz = rz * cases.CF
    wc = brentq(lambda w: gain * math.hypot(1.0, w * wz) / (w * math.hypot(1.0, w / wp)) - 1.0, 1.0, 1e12)
    return 90.0 - math.degrees(math.atan(wc / wp) - math.atan(wc * wz) + wc / fin), wc / (2 * math.pi)


@pytest.mark.parametrize("prefilter_hz", [3e6, 1e7])
def test_pm_outer_against_the_closed_form(prefilter_hz):
    params = cases.params(cases.straight(200.0, fins=(0.8e9,)) + cases.straight(400.0, fins=(2e9,)),
                          prefilter=prefilter_hz)
    margins = model.pm_outer(params)
    assert len(margins) == 4
    for margin in margins:
        kc = 2.0 if margin["fin"] == 0.8e9 else 4.0
        pm, crossover = margin_closed_form(kc, prefilter_hz, margin["fin"])
        assert margin["pm_deg"] == pytest.approx(pm, abs=0.1)
        assert margin["crossover_hz"] == pytest.approx(crossover, rel=1e-3)
    # The steeper 2 GHz curve crosses higher and keeps less margin
    assert margins[2]["pm_deg"] < margins[0]["pm_deg"]


def test_pm_outer_with_rz_against_the_closed_form():
    # The zero at 1/(2 pi Rz Cf) = 22 MHz lends phase at the 2 GHz points' crossover
    rz, prefilter_hz = 1.2e3, 1e8
    chain = cases.straight(200.0, fins=(0.8e9,)) + cases.straight(400.0, fins=(2e9,))
    margins = model.pm_outer(cases.params(chain, prefilter=prefilter_hz, rz=rz))
    plain = model.pm_outer(cases.params(chain, prefilter=prefilter_hz))
    for margin, before in zip(margins, plain):
        kc = 2.0 if margin["fin"] == 0.8e9 else 4.0
        pm, crossover = margin_closed_form(kc, prefilter_hz, margin["fin"], rz)
        assert margin["pm_deg"] == pytest.approx(pm, abs=0.1)
        assert margin["crossover_hz"] == pytest.approx(crossover, rel=1e-3)
        assert margin["pm_deg"] > before["pm_deg"]


def test_pm_outer_sees_the_amplifier_second_pole():
    # f2 = 31 MHz against an 8 MHz crossover: about 14 degrees less than with the ideal amplifier
    amplifier = {"gain_db": 75.0, "pole_hz": 2.73e3, "unity_hz": 1.4e7}
    chain = cases.straight(400.0)
    ideal_pm = model.pm_outer(cases.params(chain))[2]["pm_deg"]
    real_pm = model.pm_outer(cases.params(chain, amplifier=amplifier))[2]["pm_deg"]
    _, _, second = model.amplifier_poles(cases.params(chain, amplifier=amplifier))
    assert second == pytest.approx(1.4e7 / math.sqrt(10 ** (75 / 10) / (1 + (1.4e7 / 2.73e3) ** 2) - 1))
    assert 5.0 < ideal_pm - real_pm < 30.0


def test_unity_above_the_bandwidth_gives_one_pole():
    # 63 dB and 16 kHz make 23 MHz of one-pole bandwidth; a 29 MHz unity frequency shows no second pole
    amplifier = {"gain_db": 63.08, "pole_hz": 1.618e4, "unity_hz": 2.911e7}
    one_pole = cases.params(cases.straight(400.0), amplifier=amplifier)
    gain, first, second = model.amplifier_poles(one_pole)
    assert math.isinf(second)
    s = 2j * math.pi * np.array([1e3, 1e6, 3e7])
    assert np.allclose(model.amplifier_gain(one_pole, s), gain / (1 + s / (2 * math.pi * first)))
    # The loop locks as with the two-pole form of almost the same amplifier
    near = dict(amplifier, unity_hz=0.999 * 10 ** (63.08 / 20) * 1.618e4)
    for params in (one_pole, cases.params(cases.straight(400.0), amplifier=near)):
        run = model.run_loop(params, 2e9, 0.40)
        assert run.locked, run.reason
        assert run.lock_ns == pytest.approx(model.run_loop(one_pole, 2e9, 0.40).lock_ns, rel=0.02)


def test_pm_outer_does_not_move_with_a_denser_sweep(monkeypatch):
    params = cases.params(cases.straight(400.0), prefilter=1e7)
    first = model.pm_outer(params)
    monkeypatch.setattr(model, "POINTS_PER_DECADE", 2 * model.POINTS_PER_DECADE)
    second = model.pm_outer(params)
    for a, b in zip(first, second):
        assert a["pm_deg"] == pytest.approx(b["pm_deg"], abs=0.01)


# Corrected range


def test_corrected_range_ends_where_vc_runs_out():
    # Dp - Dn = 200 din - 100 + 20 (VC - VREF): a null inside 0 .. VDD from 45 to 56 % in.
    # VC holds at VDD from 45 % in down, where Dp = 100 din + 10 (VDD - VREF) stays above 49 % down to 43.3 % in;
    # at 0 V from 57 % in up, where Dp = 100 din - 10 VREF stays below 51 % up to 57.3 % in
    params = ideal(20.0, fins=(0.8e9, 2e9), dins=(0.5,), rs=cases.RS / 10)
    assert model.corrected_range(params) == (pytest.approx(44.0), pytest.approx(57.0))
    assert model.corrected_range(params, step=0.02) == (pytest.approx(44.0), pytest.approx(56.0))


def test_corrected_range_stops_at_the_superposition_span():
    # A steep curve corrects any input; only the 50 % curve is simulated, so the range ends 15 points from it
    params = ideal(400.0, dins=(0.5,))
    ends = model.range_ends(params)
    assert [end[0] for end in ends] == [pytest.approx(35.0), pytest.approx(65.0)]
    assert all("superposition" in end[1] for end in ends)
    with pytest.raises(model.ModelError, match="superposition span"):
        model.chain_duty(params, cases.VREF, 0.8e9, 0.34)


def test_corrected_range_fails_when_50_percent_does_not_lock():
    with pytest.raises(model.ModelError, match="50 % in"):
        model.corrected_range(ideal(200.0, dins=(0.5,), common=-3.0))


# Parameter file


def write(tmp_path, data, name="params.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


def test_the_tt_case_loads(tmp_path):
    params = model.load_params(ROOT / "tests" / "cases" / "model_tt.json")
    assert params["corner"]["name"] == "tt"
    assert params["integrator"]["rz_ohm"] == cases.RZ_TT
    # The committed file is what tt_like() writes
    assert json.loads((ROOT / "tests" / "cases" / "model_tt.json").read_text()) == json.loads(json.dumps(cases.tt_like()))
    assert model.load_params(write(tmp_path, cases.tt_like()))["chain"][0]["fin_hz"] == 0.8e9


@pytest.mark.parametrize(
    "path",
    [
        ("source",),
        ("vref_v",),
        ("corner", "vdd"),
        ("integrator", "cf_f"),
        ("integrator", "prefilter_pole_hz"),
        ("integrator", "rz_ohm"),
        ("amplifier", "unity_hz"),
        ("dac",),
        ("chain", 0, "duty_n_pct"),
        ("chain", 1, "fin_hz"),
    ],
)
def test_missing_key_fails(tmp_path, path):
    data = ideal(200.0)
    holder = data
    for key in path[:-1]:
        holder = holder[key]
    del holder[path[-1]]
    with pytest.raises(model.ModelError, match=str(path[-1])):
        model.load_params(write(tmp_path, data))


@pytest.mark.parametrize("text", ['{"source": "x", "corner": ', "", "[1, 2]", "not json"])
def test_garbled_json_fails(tmp_path, text):
    with pytest.raises(model.ModelError):
        model.load_params(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load_params(tmp_path / "absent.json")


def test_nan_in_the_file_fails(tmp_path):
    data = json.dumps(ideal(200.0)).replace('"vref_v": 0.6315', '"vref_v": NaN')
    assert "NaN" in data
    with pytest.raises(model.ModelError, match="vref_v"):
        model.load_params(write(tmp_path, data))


@pytest.mark.parametrize(
    "change,key",
    [
        (lambda d: d["chain"][0]["duty_p_pct"].__setitem__(3, float("nan")), "duty_p_pct"),
        (lambda d: d["integrator"].__setitem__("rs_ohm", float("inf")), "rs_ohm"),
        (lambda d: d["integrator"].__setitem__("rz_ohm", -1.0), "rz_ohm"),
        (lambda d: d["integrator"].__setitem__("rz_ohm", "1200"), "rz_ohm"),
        (lambda d: d["amplifier"].__setitem__("gain_db", "75"), "gain_db"),
        (lambda d: d["dac"].__setitem__("step_pct", True), "step_pct"),
        (lambda d: d["chain"][0]["duty_n_pct"].pop(), "duty_n_pct"),
        (lambda d: d["chain"][0]["duty_p_pct"].__setitem__(0, 100.5), "duty_p_pct"),
        (lambda d: d["chain"][0]["vc_v"].pop(), "vc_v"),
        (lambda d: d["chain"].append(copy.deepcopy(d["chain"][0])), "second curve"),
        (lambda d: d.__setitem__("chain", []), "chain"),
        (lambda d: d["amplifier"].__setitem__("unity_hz", 2.5e12), "unity_hz"),
        (lambda d: d["amplifier"].__setitem__("unity_hz", 50.0), "unity_hz"),
        (lambda d: d.__setitem__("vref_v", 1.3), "vref_v"),
        (lambda d: d["corner"].__setitem__("name", None), "name"),
    ],
)
def test_bad_value_fails(change, key):
    data = ideal(200.0)
    change(data)
    with pytest.raises(model.ModelError, match=key):
        model.check_params(data)


@pytest.mark.parametrize("where", [3, 10])
def test_unsorted_vc_grid_fails(where):
    data = ideal(200.0)
    grid = data["chain"][2]["vc_v"]
    grid[where], grid[where + 1] = grid[where + 1], grid[where]
    with pytest.raises(model.ModelError, match=r"chain\[2\]\.vc_v must rise"):
        model.check_params(data)


def test_duplicated_vc_point_fails():
    data = ideal(200.0)
    data["chain"][0]["vc_v"][5] = data["chain"][0]["vc_v"][4]
    with pytest.raises(model.ModelError, match="must rise"):
        model.check_params(data)


# Trim yield


@pytest.mark.parametrize("offset,code,residual", [(0.25, -2, 0.05), (-0.25, 2, -0.05), (0.05, 0, 0.05), (1.7, -15, 0.2)])
def test_trim_on_the_dc_transfer(offset, code, residual):
    codes, residuals, saturated = model.trim_offsets([offset], {"tt": 0.1, "slow": 0.09})
    assert codes[0] == code
    assert residuals["tt"][0] == pytest.approx(residual)
    assert residuals["slow"][0] == pytest.approx(offset + code * 0.09)
    assert saturated == int(abs(code) == 15)


def test_dc_sign_follows_the_dac():
    assert model.dc_sign(0.25, 0, 0.1) == 1
    assert model.dc_sign(0.25, -3, 0.1) == -1
    with pytest.raises(model.ModelError):
        model.dc_sign(0.2, -2, 0.1)


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "moidc.model", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_trim_yield_command(tmp_path):
    table = tmp_path / "untrimmed.csv"
    offsets = [0.12, -0.05, 0.30, 0.02, -0.18, 0.07]
    table.write_text("run,code,untrimmed_pct,residual_pct\n" + "".join(f"x,0,{value},0\n" for value in offsets))
    plot = tmp_path / "residual.png"
    result = run_command("trim-yield", "--untrimmed", table, "--steps", "tt=0.103,slow=0.092,fast=0.111",
                         "--samples", 200, "--plot", plot)
    assert result.returncode == 0, result.stderr
    assert "too long for the transistors" in result.stdout
    assert f"untrimmed_mean_pct = {np.mean(offsets):.4f}" in result.stdout
    assert f"untrimmed_sigma_pct = {np.std(offsets, ddof=1):.4f}" in result.stdout
    for name in ("tt", "slow", "fast"):
        assert f"yield_{name}_pct = 100.00" in result.stdout
    assert plot.stat().st_size > 0
    again = run_command("trim-yield", "--untrimmed", table, "--steps", "tt=0.103", "--samples", 200)
    assert again.stdout.splitlines()[-2:] == [line for line in result.stdout.splitlines() if "_tt_" in line]


@pytest.mark.parametrize("text", ["run,code,residual_pct\nx,0,0\n", "run,untrimmed_pct\nx,abc\n", "run,untrimmed_pct\nx,0.1\n",
                                  "run,untrimmed_pct\nx,nan\ny,0.1\n"])
def test_trim_yield_refuses_a_bad_table(tmp_path, text):
    table = tmp_path / "untrimmed.csv"
    table.write_text(text)
    result = run_command("trim-yield", "--untrimmed", table, "--steps", "tt=0.1")
    assert result.returncode == 2


def test_trim_yield_needs_the_tt_step(tmp_path):
    table = tmp_path / "untrimmed.csv"
    table.write_text("untrimmed_pct\n0.1\n0.2\n")
    assert run_command("trim-yield", "--untrimmed", table, "--steps", "slow=0.1").returncode == 2


def test_untrimmed_collects_the_trim_bench_output(tmp_path):
    paths = []
    for number, value in enumerate((0.1234, -0.0567)):
        path = tmp_path / f"trim-{number}.out"
        path.write_text(f"code = {-1 if value > 0 else 1}\nresidual_pct = 0.0200\nuntrimmed_pct = {value:.4f}\nsaturated = 0\n")
        paths.append(path)
    out = tmp_path / "untrimmed.csv"
    assert run_command("untrimmed", *paths, "--out", out).returncode == 0
    rows = list(csv.DictReader(out.open()))
    assert [float(row["untrimmed_pct"]) for row in rows] == [0.1234, -0.0567]
    paths[1].write_text("code = 1\nresidual_pct = 0.02\n")
    assert run_command("untrimmed", *paths, "--out", out).returncode == 2


# Sweep command


def test_sweep_prints_and_plots(tmp_path):
    plot = tmp_path / "duty.png"
    result = run_command("sweep", "--params", ROOT / "tests" / "cases" / "model_tt.json", "--din", "0.40:0.60",
                         "--step", 0.1, "--fin", "0.8e9,2e9", "--plot", plot, "--points", ROOT / "docs" / "data" / "loop_points.csv")
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines() if line.split() and line.split()[0] in ("0.8", "2")]
    assert len(rows) == 6
    assert all(49.0 <= float(row[2]) <= 51.0 and 49.0 <= float(row[3]) <= 51.0 for row in rows)
    assert result.stdout.count("pm_outer") == 4
    assert plot.stat().st_size > 0


@pytest.mark.parametrize("arguments", [("--din", "0.4:0.6:"), ("--din", "1.2"), ("--fin", "3e9"), ("--fin", "abc")])
def test_sweep_refuses_bad_arguments(arguments):
    base = {"--din": "0.4:0.6", "--fin": "2e9"}
    base[arguments[0]] = arguments[1]
    result = run_command("sweep", "--params", ROOT / "tests" / "cases" / "model_tt.json", *sum(base.items(), ()))
    assert result.returncode == 2


def test_sweep_refuses_a_bad_points_table(tmp_path):
    points = tmp_path / "points.csv"
    points.write_text("corner,fin_hz,din,duty_p_pct,duty_n_pct,run\ntt,2e9,0.4,49.8,,x\n")
    result = run_command("sweep", "--params", ROOT / "tests" / "cases" / "model_tt.json", "--din", "0.4",
                         "--fin", "2e9", "--points", points)
    assert result.returncode == 2
    assert "line 2" in result.stderr


def test_loop_points_table_holds_the_readme_figures():
    points = model.read_points(ROOT / "docs" / "data" / "loop_points.csv")
    assert len(points) == 10
    assert {point["corner"] for point in points} == {"tt", "fast", "slow"}
    tt = {(p["fin_hz"], p["din"]): (p["duty_p_pct"], p["duty_n_pct"]) for p in points if p["corner"] == "tt"}
    assert tt[(2e9, 0.4)] == (49.82, 49.80)
    assert all(point["run"] == "signoff/moidc.toml CI run, schematic" for point in points)


# Frequency sweep


def test_frequency_sweep_spans_the_simulated_frequencies():
    runs = model.frequency_sweep(ideal(300.0, fins=(0.8e9, 2e9)), dins=(0.40, 0.60), step=0.1e9)
    assert [round(run.fin / 1e8) for run in runs[:13]] == list(range(8, 21))
    assert {run.din for run in runs} == {0.40, 0.60}
    # straight curves with no common error lock at 50 % at every frequency
    for run in runs:
        assert run.locked, run.reason
        assert abs(run.duty_p - 50.0) < 0.05 and abs(run.duty_n - 50.0) < 0.05


def test_frequency_outside_the_simulated_ones_fails():
    with pytest.raises(model.ModelError):
        model.run_loop(ideal(300.0, fins=(0.8e9, 2e9)), 2.5e9, 0.40)
