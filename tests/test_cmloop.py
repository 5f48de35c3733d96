"""Common-error loop figures on analytic curves and synthetic records."""

import math

import numpy as np
import pytest

from moidc import cmloop, raw
from moidc.cmloop import CmError

VDD = 1.2
PERIOD = 500e-12


# Balance search and gains


def linear_sum(balance_v, slope=-23.0):
    """Dp + Dn - 100 in points: falls by |slope| points per volt, zero at balance_v."""
    calls = []

    def evaluate(vcm):
        calls.append(vcm)
        return slope * (vcm - balance_v)

    return evaluate, calls


def test_balance_finds_the_zero_of_a_falling_sum():
    evaluate, calls = linear_sum(0.6069)
    vcm, value, history = cmloop.balance(evaluate, 0.57, 0.0, VDD)
    assert vcm == pytest.approx(0.6069, abs=0.001)
    assert abs(value) <= cmloop.BALANCE_TOL_PCT
    assert len(calls) <= 3 and history[0][0] == 0.57


def test_balance_steps_down_from_a_negative_sum():
    evaluate, _ = linear_sum(0.40)
    vcm, _, history = cmloop.balance(evaluate, 0.57, 0.0, VDD)
    assert vcm == pytest.approx(0.40, abs=0.001)
    assert history[1][0] < history[0][0]


def test_balance_fails_on_a_flat_sum():
    with pytest.raises(CmError, match="no slope"):
        cmloop.balance(lambda vcm: 1.5, 0.57, 0.0, VDD)


def test_balance_fails_when_the_zero_is_off_the_rails():
    evaluate, _ = linear_sum(1.5)
    with pytest.raises(CmError):
        cmloop.balance(evaluate, 0.57, 0.0, VDD)


def test_gains_signs_and_size():
    # 0.05 V apart: the sum falls by 1.15 points, the difference rises by 0.01
    k_sum, k_diff = cmloop.gains((50.30, 50.15), (49.72, 49.58), 0.05)
    assert k_sum == pytest.approx(-23.0)
    assert k_diff == pytest.approx(-0.2)
    # the same points in the other order give the opposite signs
    k_sum, k_diff = cmloop.gains((49.72, 49.58), (50.30, 50.15), 0.05)
    assert k_sum == pytest.approx(23.0)
    with pytest.raises(CmError):
        cmloop.gains((50.0, 50.0), (49.0, 49.0), 0.0)


def test_ratio_and_its_failures():
    assert cmloop.ratio(-23.0, 0.2) == pytest.approx(0.2 / 23.0)
    assert cmloop.ratio(-23.0, -0.2) == cmloop.ratio(23.0, 0.2)
    with pytest.raises(CmError, match="does not move"):
        cmloop.ratio(0.0, 0.1)
    with pytest.raises(CmError):
        cmloop.ratio(math.nan, 0.1)


def test_common_gain():
    k, kvdd = cmloop.common_gain(-22.94, 1.2)
    assert k == pytest.approx(-0.1147)
    assert kvdd == pytest.approx(-0.1376, abs=1e-4)


# Error rejection


def first_order(tau, frequency):
    s = 2j * np.pi * frequency * tau
    return s / (1 + s)


def test_rejection_reads_tau_of_a_first_order_loop():
    f = np.logspace(3, 9, 241)
    found = cmloop.rejection(f, first_order(100e-9, f))
    assert found.tau_ns == pytest.approx(100.0, rel=0.02)
    assert found.peak == pytest.approx(1.0, abs=0.01)
    # twice the time constant is read as twice
    assert cmloop.rejection(f, first_order(200e-9, f)).tau_ns == pytest.approx(200.0, rel=0.02)


def test_rejection_peak_of_an_underdamped_loop():
    f = np.logspace(3, 9, 241)
    s = 2j * np.pi * f / (2 * np.pi * 2e6)
    error = (s * s + 0.6 * s) / (s * s + 0.6 * s + 1)
    assert cmloop.rejection(f, error).peak > 1.3


def test_rejection_fails_without_loop_gain_or_with_garbage():
    f = np.logspace(3, 9, 61)
    with pytest.raises(CmError, match="does not rise"):
        cmloop.rejection(f, np.full(f.size, 0.99))
    with pytest.raises(CmError, match="does not rise"):
        cmloop.rejection(f, np.full(f.size, 1e-3))
    broken = first_order(100e-9, f)
    broken[10] = np.nan
    with pytest.raises(CmError):
        cmloop.rejection(f, broken)
    with pytest.raises(CmError):
        cmloop.rejection(f[::-1], first_order(100e-9, f))


def test_read_rejection_from_a_raw_file(tmp_path):
    f = np.logspace(3, 9, 121)
    path = tmp_path / "cmtau.raw"
    raw.write(path, ["frequency", "v(drv)", "v(vc)"], [f.astype(complex), first_order(150e-9, f), 0 * f + 0j])
    assert cmloop.read_rejection(path).tau_ns == pytest.approx(150.0, rel=0.02)
    raw.write(path, ["frequency", "v(vc)"], [f.astype(complex), 0 * f + 0j])
    with pytest.raises(CmError, match="no v\\(drv\\)"):
        cmloop.read_rejection(path)


# Closed loop in transient


def settling_record(synth, path, tau, c0, final, t_en=20e-9, cycles=600, skew=0.0):
    """Both outputs' duty move together: c(t) = final + c0 exp(-(t - t_en)/tau) after EN; skew adds Dp - Dn."""

    def common(t):
        t = np.asarray(t)
        return np.where(t < t_en, final + c0, final + c0 * np.exp(-(t - t_en) / tau))

    return synth.loop_record(path, lambda t: 50 + common(t) + skew / 2, lambda t: 50 + common(t) - skew / 2,
                             vdd=VDD, cycles=cycles, vc=lambda t: 0.6 + 0 * t)


def test_settling_of_an_exponential_common_error(synth, tmp_path):
    path = settling_record(synth, tmp_path / "cmchain.raw", tau=40e-9, c0=0.8, final=0.12, skew=0.3)
    found = cmloop.analyse_chain(raw.read(path), VDD, 20e-9)
    assert found.final_pct == pytest.approx(0.12, abs=0.002)
    assert found.tau_ns == pytest.approx(40.0, rel=0.08)
    assert found.peak_pct == pytest.approx(0.8, rel=0.05)
    # |c - final| falls to the 0.02-point band after tau ln(0.8 / 0.02)
    assert found.settle_ns == pytest.approx(40.0 * math.log(0.8 / 0.02), rel=0.1)
    # each output's own duty, and c from both, not from one output twice
    assert np.mean(found.duty_p[-20:]) - np.mean(found.duty_n[-20:]) == pytest.approx(0.3, abs=0.01)


def test_twice_the_time_constant_reads_twice(synth, tmp_path):
    slow = settling_record(synth, tmp_path / "slow.raw", tau=40e-9, c0=-0.6, final=-0.05)
    fast = settling_record(synth, tmp_path / "fast.raw", tau=20e-9, c0=-0.6, final=-0.05)
    ratio = cmloop.analyse_chain(raw.read(slow), VDD, 20e-9).tau_ns / cmloop.analyse_chain(raw.read(fast), VDD, 20e-9).tau_ns
    assert ratio == pytest.approx(2.0, rel=0.1)


def test_a_record_that_has_not_settled_fails(synth, tmp_path):
    path = settling_record(synth, tmp_path / "cmchain.raw", tau=400e-9, c0=1.0, final=0.0)
    with pytest.raises(CmError, match="not settled"):
        cmloop.analyse_chain(raw.read(path), VDD, 20e-9)


def test_too_few_cycles_after_en_fail(synth, tmp_path):
    path = settling_record(synth, tmp_path / "cmchain.raw", tau=10e-9, c0=0.5, final=0.0, cycles=60)
    with pytest.raises(CmError, match="cycles after EN"):
        cmloop.analyse_chain(raw.read(path), VDD, 20e-9)


def test_a_missing_output_fails(synth, tmp_path):
    path = settling_record(synth, tmp_path / "cmchain.raw", tau=10e-9, c0=0.5, final=0.0)
    record = raw.read(path)
    names = [name for name in record.names if name != "v(ckn_out)"]
    raw.write(tmp_path / "cut.raw", names, [record[name] for name in names])
    with pytest.raises(CmError, match="no v\\(ckn_out\\)"):
        cmloop.analyse_chain(raw.read(tmp_path / "cut.raw"), VDD, 20e-9)


def test_command_prints_the_bench_figures(synth, tmp_path, capsys):
    path = settling_record(synth, tmp_path / "cmchain.raw", tau=30e-9, c0=0.5, final=0.1)
    record = raw.read(path)
    t = record["time"]
    names = list(record.names) + ["v(vcm)", "i(vddm)"]
    columns = [record[name] for name in record.names] + [0.6 + 0 * t, np.full_like(t, -30e-6)]
    raw.write(path, names, columns)
    assert cmloop.main(["chain", str(path), "--vdd", "1.2", "--ten", "20e-9"]) == 0
    out = capsys.readouterr().out
    assert "common_pct = 0.1" in out
    assert "power_loop_uw = 36.00" in out
    assert "vcm_final = 0.6000" in out
    assert cmloop.main(["chain", str(tmp_path / "none.raw")]) == 2


def test_mean_power_sign_and_window():
    t = np.linspace(0, 10e-9, 101)
    current = np.where(t < 5e-9, -10e-6, -20e-6)
    assert cmloop.mean_power(t, current, 1.2, 6e-9, 10e-9) == pytest.approx(24e-6)
    with pytest.raises(CmError):
        cmloop.mean_power(t, current, 1.2, 20e-9, 30e-9)


def test_spice_numbers():
    assert cmloop.spice_number("20n") == pytest.approx(20e-9)
    assert cmloop.spice_number("1.2") == 1.2
    assert cmloop.spice_number("3meg") == pytest.approx(3e6)
    assert cmloop.spice_number("2e9") == 2e9
    with pytest.raises(Exception):
        cmloop.spice_number("fast")
