"""Duty, lock and loop figures."""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from moidc import raw
from moidc.measure import (
    MeasureError,
    analyse_loop,
    cycle_duty,
    duty_from_edges,
    edges,
    judge_cycles,
    later,
    lock_time,
    overshoot,
    settling_tau,
    start_figures,
)

PERIOD = 500e-12
T_EN = 5e-9
TAU = 10e-9
EXACT = 1e-6  # pct; piecewise-linear edges make interpolation exact to rounding
SPEC = 0.005  # pct; 0.01 % of the truth, read as the stricter of absolute and relative
LINE_ORDER = [
    "duty_pct",
    "duty_pct",
    "duty_p_pct",
    "duty_n_pct",
    "common_pct",
    "lock_ns",
    "locked",
    "power_mw",
    "vc_start",
    "vbn",
    "vc_lock",
    "vc_ripple_mv",
    "overshoot_pct",
    "tau_ns",
]


def settling(sign):
    """Duty 50 +- 10 exp(-(t - t_en)/tau), held at 60 or 40 before EN."""
    return lambda start: 50.0 + sign * 10.0 * np.exp(-np.maximum(start - T_EN, 0.0) / TAU)


def steady(value, before=45.0):
    return lambda start: np.where(start < T_EN, before, value)


def names(lines):
    return [line.split(" = ")[0] for line in lines]


def values(lines):
    return {line.split(" = ")[0]: line.split(" = ")[1] for line in lines}


# Edges and per-cycle duty


@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
@pytest.mark.parametrize("duty", [50.0, 43.7, 56.2])
@pytest.mark.parametrize("binary", [True, False])
def test_duty_of_2ghz_clock(synth, tmp_path, vdd, duty, binary):
    t = synth.grid(20e-9, seed=int(duty * 10))
    rises, falls = synth.train(0.2e-9, 38, duty)
    path = tmp_path / "clock.raw"
    raw.write(path, ["time", "v(x)"], [t, synth.clock(t, rises, falls, vdd)], binary=binary)
    record = raw.read(path)
    starts, measured = cycle_duty(record.time, record["v(x)"], vdd / 2)
    assert len(measured) == 37
    assert np.max(np.abs(measured - duty)) < EXACT
    assert np.allclose(starts, rises[:-1], rtol=0, atol=1e-21)


def test_grid_is_non_uniform(synth):
    steps = np.diff(synth.grid(20e-9))
    assert steps.min() < 1.5e-12 and steps.max() > 5.5e-12


def test_threshold_is_used(synth):
    # Slow asymmetric edges at 1.32 V: 0.6 V is not the midpoint.
    vdd = 1.32
    t = synth.grid(10e-9)
    rises, falls = synth.train(0.3e-9, 18, 50.0)
    v = synth.clock(t, rises, falls, vdd, rise_time=200e-12, fall_time=50e-12)
    _, at_half = cycle_duty(t, v, vdd / 2)
    _, at_fixed = cycle_duty(t, v, 0.6)
    assert np.max(np.abs(at_half - 50.0)) < EXACT
    shift = (200e-12 * 0.06 / vdd + 50e-12 * 0.06 / vdd) / PERIOD * 100
    assert np.max(np.abs(at_fixed - (50.0 + shift))) < EXACT
    assert shift > 2.0


def test_inverted_signal_gives_complement(synth):
    t = synth.grid(10e-9)
    rises, falls = synth.train(0.2e-9, 18, 43.7)
    v = synth.clock(t, rises, falls, 1.2)
    _, duty = cycle_duty(t, v, 0.6)
    starts, inverted = cycle_duty(t, 1.2 - v, 0.6)
    assert np.max(np.abs(duty - 43.7)) < EXACT
    assert np.max(np.abs(inverted - (100.0 - 43.7))) < EXACT
    assert np.allclose(starts, falls[:-1], rtol=0, atol=1e-21)


def test_edges_interpolate_linearly():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.2, 1.0, 1.0, 0.0])
    rising, falling = edges(t, v, 0.5)
    assert rising == pytest.approx([1.375], abs=1e-15)
    assert falling == pytest.approx([3.5], abs=1e-15)


def test_sample_on_threshold_counts_once():
    t = np.arange(7.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0, 0.5, 1.0])
    rising, falling = edges(t, v, 0.5)
    assert list(rising) == [1.0, 5.0]
    assert list(falling) == [3.0]


def test_glitch_cycle_is_flagged_not_dropped():
    rising = np.array([0.0, 1.0, 2.0, 3.0])
    falling = np.array([0.5, 1.2, 1.6, 3.5])
    starts, duty = duty_from_edges(rising, falling)
    assert list(starts) == [0.0, 1.0, 2.0]
    assert duty[0] == pytest.approx(50.0) and math.isnan(duty[1]) and math.isnan(duty[2])


def test_glitch_counts_outside_band():
    starts = np.arange(10.0)
    duty = np.full(10, 50.0)
    duty[7] = np.nan
    assert lock_time(starts, duty, 0.0, 1.0) == 8.0


def test_flat_line_has_no_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError, match="no edges: v\\(x\\) never crosses 0.6000 V"):
        cycle_duty(t, np.full(100, 1.2), 0.6, "v(x)")


def test_one_rising_edge_is_not_a_cycle():
    t = np.linspace(0, 1e-9, 101)
    v = np.where(t > 0.5e-9, 1.2, 0.0)
    with pytest.raises(MeasureError, match="1 rising edge"):
        cycle_duty(t, v, 0.6, "v(x)")


def test_nan_in_signal():
    t = np.linspace(0, 1e-9, 101)
    v = np.sin(t * 2e10) + 0.6
    v[40] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        cycle_duty(t, v, 0.6)


# Lock rule


def test_lock_time_ignores_cycles_before_enable():
    starts = np.arange(10.0)
    duty = np.array([30, 30, 30, 50, 50, 49, 51, 50.5, 49.5, 50.0])
    assert lock_time(starts, duty, 2.5, 1.0) == pytest.approx(0.5)
    duty[5] = 48.9
    assert lock_time(starts, duty, 2.5, 1.0) == pytest.approx(3.5)
    duty[-1] = 51.01
    assert lock_time(starts, duty, 2.5, 1.0) is None
    # In band before EN too: lock still counts from the first cycle after EN.
    assert lock_time(starts, np.full(10, 50.0), 2.5, 1.0) == pytest.approx(0.5)


def test_later_picks_the_worse_in_both_orders():
    assert later(3e-9, 7e-9) == 7e-9
    assert later(7e-9, 3e-9) == 7e-9
    assert later(None, 3e-9) is None
    assert later(3e-9, None) is None


# Loop analysis (DR10)


def test_exponential_settling_locks(synth, tmp_path):
    path = synth.loop_record(tmp_path / "loop.raw", settling(+1), settling(-1))
    result = analyse_loop(raw.read(path), 1.2, T_EN)
    assert result.locked, result.reason
    expected = TAU * math.log(10.0)
    assert 0 <= result.lock_s - expected < PERIOD
    assert result.lock_s == later(result.lock_p_s, result.lock_n_s)
    assert abs(result.duty_p_pct - 50.0) < SPEC and abs(result.duty_n_pct - 50.0) < SPEC
    assert abs(result.duty_p_pct - 50.0) < EXACT and abs(result.duty_n_pct - 50.0) < EXACT
    lines = result.lines()
    assert names(lines) == LINE_ORDER
    assert lines[:2] == ["duty_pct = 50.0000", "duty_pct = 50.0000"]
    assert values(lines)["locked"] == "1"
    assert values(lines)["lock_ns"] == f"{result.lock_s * 1e9:.3f}"


def test_lock_at_one_volt_08_and_one_volt_32(synth, tmp_path):
    for vdd in (1.08, 1.32):
        path = synth.loop_record(tmp_path / f"loop{vdd}.raw", settling(+1), settling(-1), vdd=vdd, cycles=500)
        result = analyse_loop(raw.read(path), vdd, T_EN)
        assert result.locked, result.reason
        assert abs(result.duty_p_pct - 50.0) < EXACT and abs(result.duty_n_pct - 50.0) < EXACT


def test_band_entered_only_at_the_end(synth, tmp_path):
    last = 100e-12 + PERIOD * 595
    path = synth.loop_record(
        tmp_path / "late.raw",
        lambda start: np.where(start < last, 47.0, 50.0),
        lambda start: np.where(start < last, 53.0, 50.0),
    )
    result = analyse_loop(raw.read(path), 1.2, T_EN)
    assert not result.locked
    assert result.lock_s is not None
    assert "left the 50 +-1.0 % band last" in result.reason
    assert not any(line.startswith(("duty", "common", "lock_ns")) for line in result.lines())
    assert "locked = 0" in result.lines()


def test_slow_drift_through_band_fails_quarter_test(synth, tmp_path):
    # Drift 48.5 -> 50.9 % stops inside the band: the last 396 cycles are in it.
    def drift(start):
        cycle = np.clip((start - T_EN) / PERIOD, 0, None)
        return 48.5 + 2.4 * cycle / 589

    path = synth.loop_record(tmp_path / "drift.raw", drift, lambda start: 100.0 - drift(start))
    record = raw.read(path)
    starts, duty = cycle_duty(record.time, record["v(ckp_out)"], 0.6)
    assert np.all(np.abs(duty[-250:] - 50.0) <= 1.0)
    result = analyse_loop(record, 1.2, T_EN)
    assert not result.locked
    assert result.lock_s is not None and result.lock_s < starts[-200] - T_EN
    assert "v(ckp_out) window quarters differ by 0.6" in result.reason
    assert not any(line.startswith("duty") for line in result.lines())


def test_limit_cycle_never_locks(synth, tmp_path):
    def wobble(sign):
        return lambda start: 50.0 + sign * 1.5 * np.sin(2 * np.pi * np.round(start / PERIOD) / 16)

    path = synth.loop_record(tmp_path / "wobble.raw", wobble(+1), wobble(-1))
    result = analyse_loop(raw.read(path), 1.2, T_EN)
    assert not result.locked
    assert "left the 50 +-1.0 % band last" in result.reason
    assert "locked = 0" in result.lines() and not any(line.startswith("duty") for line in result.lines())


def test_glitch_in_window_breaks_lock(synth, tmp_path):
    path = synth.loop_record(tmp_path / "loop.raw", settling(+1), settling(-1))
    record = raw.read(path)
    t = record.time
    spike = (t > 250.2e-9) & (t < 250.22e-9)
    record["v(ckp_out)"][spike] = 0.0
    result = analyse_loop(record, 1.2, T_EN)
    assert not result.locked
    assert "v(ckp_out) left the 50 +-1.0 % band last in the cycle at 250.2" in result.reason


def test_no_edges_is_an_error(synth, tmp_path):
    path = synth.loop_record(tmp_path / "loop.raw", settling(+1), settling(-1))
    record = raw.read(path)
    record["v(ckn_out)"][:] = 1.2
    with pytest.raises(MeasureError, match="no edges: v\\(ckn_out\\)"):
        analyse_loop(record, 1.2, T_EN)


def test_record_shorter_than_window(synth, tmp_path):
    path = synth.loop_record(tmp_path / "short.raw", settling(+1), settling(-1), cycles=200)
    with pytest.raises(MeasureError, match="record ends before a full window"):
        analyse_loop(raw.read(path), 1.2, T_EN)


def test_missing_vector_is_an_error(synth, tmp_path):
    path = synth.loop_record(tmp_path / "loop.raw", settling(+1), settling(-1), cycles=300)
    with pytest.raises(MeasureError, match="no vector 'v\\(vx\\)'.*available: time, v\\(ckp_out\\)"):
        analyse_loop(raw.read(path), 1.2, T_EN, vc="v(vx)", window_cycles=100)


def test_nan_in_loop_vector(synth, tmp_path):
    path = synth.loop_record(tmp_path / "loop.raw", settling(+1), settling(-1), cycles=300)
    record = raw.read(path)
    record["v(vbn)"][123] = np.nan
    with pytest.raises(MeasureError, match="NaN or infinite value in v\\(vbn\\) at point 123"):
        analyse_loop(record, 1.2, T_EN, window_cycles=100)


def test_swapped_outputs_swap_duties(synth, tmp_path):
    path = synth.loop_record(tmp_path / "pair.raw", steady(50.6), steady(49.7), cycles=300)
    record = raw.read(path)
    straight = analyse_loop(record, 1.2, T_EN, window_cycles=100)
    swapped = analyse_loop(record, 1.2, T_EN, p="v(ckn_out)", n="v(ckp_out)", window_cycles=100)
    assert straight.locked and swapped.locked
    assert abs(straight.duty_p_pct - 50.6) < EXACT and abs(straight.duty_n_pct - 49.7) < EXACT
    assert swapped.duty_p_pct == straight.duty_n_pct and swapped.duty_n_pct == straight.duty_p_pct
    assert straight.common_pct == pytest.approx(0.15, abs=EXACT)
    assert swapped.common_pct == straight.common_pct
    assert values(straight.lines())["common_pct"] == "0.1500"


# Loop figures


def test_power_sign_convention(synth, tmp_path):
    path = synth.loop_record(
        tmp_path / "pair.raw", steady(50.0), steady(50.0), cycles=300, supply=lambda t: -2e-3 + 0.5e-3 * np.sin(t * 2 * np.pi / PERIOD)
    )
    record = raw.read(path)
    delivered = analyse_loop(record, 1.2, T_EN, window_cycles=100)
    assert delivered.power_mw == pytest.approx(2.4, abs=1e-5)
    assert values(delivered.lines())["power_mw"] == "2.400"
    as_drawn = analyse_loop(record, 1.2, T_EN, window_cycles=100, supply_sign=+1.0)
    assert as_drawn.power_mw == pytest.approx(-2.4, abs=1e-5)


def test_vc_start_ripple_and_means(synth, tmp_path):
    # v(vc): ramp 0.3 V + 50 mV/ns up to 8 ns, then 0.6 V with a triangle
    # ripple of one clock period: 8 mV p-p, 12 mV p-p in one window cycle,
    # 40 mV p-p in one cycle before the window (outside it, not counted).
    first_rise = 100e-12
    times, levels = [0.0, 8e-9], [0.3, 0.7]
    for cycle in range(16, 299):
        start = first_rise + cycle * PERIOD
        half = {250: 6e-3, 60: 20e-3}.get(cycle, 4e-3)
        times += [start + PERIOD / 4, start + 3 * PERIOD / 4]
        levels += [0.6 + half, 0.6 - half]
    times += [first_rise + 299 * PERIOD]
    levels += [0.6]
    path = synth.loop_record(
        tmp_path / "vc.raw",
        steady(50.0),
        steady(50.0),
        cycles=300,
        first_rise=first_rise,
        vc=(np.array(times), np.array(levels)),
        vbn=lambda t: np.full_like(t, 0.55),
    )
    result = analyse_loop(raw.read(path), 1.2, T_EN, window_cycles=100)
    assert result.locked
    assert result.vc_start == pytest.approx(0.3 + 0.05 * 7.0, abs=1e-12)
    assert result.vc_ripple_mv == pytest.approx(12.0, abs=1e-9)
    assert result.vc_lock == pytest.approx(0.6, abs=1e-9)
    assert result.vbn == pytest.approx(0.55, abs=1e-12)
    assert result.window_start == pytest.approx(first_rise + 199 * PERIOD, abs=1e-18)
    shown = values(result.lines())
    assert shown["vc_start"] == "0.6500" and shown["vc_ripple_mv"] == "12.000" and shown["vbn"] == "0.5500"


def test_optional_vectors_skipped(synth, tmp_path):
    path = synth.loop_record(tmp_path / "pair.raw", steady(50.0), steady(50.0), cycles=300)
    result = analyse_loop(raw.read(path), 1.2, T_EN, vc=None, vbn=None, supply=None, window_cycles=100)
    assert names(result.lines()) == LINE_ORDER[:7] + ["overshoot_pct"]


# Overshoot (L2)


def stepped(levels, before=None, length=20):
    """Duty held at each level for length cycles from EN on, the first level before EN too."""
    def duty(start):
        cycle = np.floor(np.maximum(start - T_EN, 0.0) / PERIOD).astype(int)
        held = np.asarray(levels, dtype=float)[np.minimum(cycle // length, len(levels) - 1)]
        return np.where(start < T_EN, levels[0] if before is None else before, held)

    return duty


def loop_overshoot(synth, tmp_path, duty_p, duty_n):
    path = synth.loop_record(tmp_path / "ring.raw", duty_p, duty_n, cycles=300)
    return analyse_loop(raw.read(path), 1.2, T_EN, window_cycles=100)


def test_damped_ringing_overshoot(synth, tmp_path):
    result = loop_overshoot(synth, tmp_path, stepped([40.0, 53.0, 49.0, 50.0]), stepped([60.0, 47.0, 51.0, 50.0]))
    assert result.locked, result.reason
    assert result.overshoot_pct == pytest.approx(3.0, abs=EXACT)
    assert values(result.lines())["overshoot_pct"] == "3.0000"


def test_exponential_approach_has_no_overshoot(synth, tmp_path):
    result = loop_overshoot(synth, tmp_path, settling(-1), settling(+1))
    assert result.overshoot_pct == 0.0
    assert values(result.lines())["overshoot_pct"] == "0.0000"


def test_overshoot_below_fifty_from_above(synth, tmp_path):
    # CKP approaches from 40 %, CKN from 60 % dips to 47.5 %
    result = loop_overshoot(synth, tmp_path, settling(-1), stepped([60.0, 47.5, 50.0]))
    assert result.overshoot_pct == pytest.approx(2.5, abs=EXACT)


@pytest.mark.parametrize("larger", ["p", "n"])
def test_larger_overshoot_wins_in_both_orders(synth, tmp_path, larger):
    big_p, small_p = stepped([40.0, 53.0, 50.0]), stepped([40.0, 52.0, 50.0])
    big_n, small_n = stepped([60.0, 47.0, 50.0]), stepped([60.0, 48.0, 50.0])
    duty_p, duty_n = (big_p, small_n) if larger == "p" else (small_p, big_n)
    assert loop_overshoot(synth, tmp_path, duty_p, duty_n).overshoot_pct == pytest.approx(3.0, abs=EXACT)


def test_never_reaching_fifty_is_an_error(synth, tmp_path):
    result = loop_overshoot(synth, tmp_path, steady(45.0, before=40.0), settling(+1))
    assert result.overshoot_pct is None
    assert "v(ckp_out): duty from 45.0000 % never reaches 50 %" in result.overshoot_reason
    assert "overshoot_pct" not in names(result.lines())
    starts = np.arange(10.0)
    with pytest.raises(MeasureError, match="never reaches 50"):
        overshoot(starts, np.full(10, 45.0), 0.0)
    # inside the band without reaching 50 %: approached, no overshoot
    assert overshoot(starts, np.linspace(40.0, 49.2, 10), 0.0) == 0.0


# Loop time constant after the first crossing of zero (Q3)


def crossing(tau, sign=1.0, peak=2.0, ramp=5e-9):
    """D_p - D_n: -10 sign before EN, a ramp through zero to sign peak, then sign peak exp(-t/tau); as (Dp, Dn)."""
    def diff(start):
        after = np.maximum(start - T_EN, 0.0)
        ramp_part = -10.0 + (peak + 10.0) * after / ramp
        decay = peak * np.exp(-np.maximum(after - ramp, 0.0) / tau)
        return sign * np.where(after < ramp, ramp_part, decay)
    return (lambda start: 50.0 + diff(start) / 2.0), (lambda start: 50.0 - diff(start) / 2.0)


@pytest.mark.parametrize("tau", [10e-9, 20e-9])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_tau_of_the_decay_after_the_crossing(synth, tmp_path, tau, sign):
    duty_p, duty_n = crossing(tau, sign)
    path = synth.loop_record(tmp_path / "tau.raw", duty_p, duty_n, cycles=600)
    result = analyse_loop(raw.read(path), 1.2, T_EN)
    assert result.locked, result.reason
    assert result.tau_s == pytest.approx(tau, rel=0.02), result.tau_reason
    shown = result.lines()
    assert names(shown)[-2:] == ["overshoot_pct", "tau_ns"]
    assert float(values(shown)["tau_ns"]) == pytest.approx(tau * 1e9, rel=0.02)


def test_swapped_outputs_give_the_same_tau(synth, tmp_path):
    duty_p, duty_n = crossing(10e-9)
    path = synth.loop_record(tmp_path / "swap.raw", duty_n, duty_p, cycles=600)
    assert analyse_loop(raw.read(path), 1.2, T_EN).tau_s == pytest.approx(10e-9, rel=0.02)


def test_approach_without_crossing_gives_its_tau(synth, tmp_path):
    # D_p - D_n = 20 exp(-t/tau): fitted from 1 point down to the floor
    path = synth.loop_record(tmp_path / "approach.raw", settling(+1), settling(-1))
    result = analyse_loop(raw.read(path), 1.2, T_EN)
    assert result.tau_s == pytest.approx(TAU, rel=0.02), result.tau_reason


def test_steady_pair_gives_no_tau(synth, tmp_path):
    path = synth.loop_record(tmp_path / "steady.raw", steady(50.0), steady(50.0), cycles=300)
    result = analyse_loop(raw.read(path), 1.2, T_EN, window_cycles=100)
    assert result.tau_s is None and "no decay to fit" in result.tau_reason
    assert "tau_ns" not in names(result.lines())


def test_small_excursion_gives_no_tau(synth, tmp_path):
    duty_p, duty_n = crossing(10e-9, peak=0.05)
    path = synth.loop_record(tmp_path / "small.raw", duty_p, duty_n, cycles=600)
    result = analyse_loop(raw.read(path), 1.2, T_EN)
    # the ramp through zero leaves 2 cycles above the floor and the excursion after it is too small to fit
    assert result.tau_s is None and "a fit needs 8" in result.tau_reason


def test_tau_direct_cases():
    starts = np.arange(100) * PERIOD
    decay = np.concatenate(([-1.0], 2.0 * np.exp(-starts[1:] / 10e-9)))
    assert settling_tau(starts, decay, 0.0) == pytest.approx(10e-9, rel=1e-6)
    # a glitch cycle (NaN) in the decay is skipped
    glitched = decay.copy()
    glitched[20] = np.nan
    assert settling_tau(starts, glitched, 0.0) == pytest.approx(10e-9, rel=1e-6)
    # the final value is taken off before the fit
    assert settling_tau(starts, decay + 0.5, 0.0, final=0.5) == pytest.approx(10e-9, rel=1e-6)
    # an excursion that holds instead of decaying, and one that only grows (its peak is the last cycle)
    with pytest.raises(MeasureError, match="does not decay"):
        settling_tau(starts[:30], np.concatenate(([-1.0], np.full(29, 1.0))), 0.0)
    growing = np.concatenate(([-1.0], 0.1 * np.exp(starts[1:] / 10e-9)))
    with pytest.raises(MeasureError, match="a fit needs"):
        settling_tau(starts[:30], growing[:30], 0.0)
    with pytest.raises(MeasureError, match="cycle starts against"):
        settling_tau(starts, decay[:-1], 0.0)
    with pytest.raises(MeasureError, match="1 complete cycle"):
        settling_tau(starts[:1], decay[:1], 0.0)
    # a record that ends before the difference is within 1 point of its final value for good
    with pytest.raises(MeasureError, match="outside 1 points"):
        settling_tau(starts[:6], decay[:6], 0.0)
    # too few cycles above the floor after the last entry into the 1-point band
    with pytest.raises(MeasureError, match="a fit needs"):
        settling_tau(starts, np.concatenate(([-1.0], 0.9 * np.exp(-starts[1:] / 0.5e-9))), 0.0)
    # held 5 points off its final value: it never comes within the band
    with pytest.raises(MeasureError, match="never within 1 points"):
        settling_tau(starts, 5.0 + 0.0 * starts, 0.0)


def ring(tau, sign=1.0, cycles=800, period_ring=40e-9, peak=1.0):
    """D_p - D_n per cycle: -10 points, a ramp through zero within 5 ns, then sign peak exp(-t/tau) sin(2 pi t / P)."""
    starts = np.arange(cycles) * PERIOD
    after = np.maximum(starts - 5e-9, 0.0)
    ringing = sign * peak * np.exp(-after / tau) * np.sin(2.0 * np.pi * after / period_ring)
    return starts, np.where(starts < 5e-9, sign * (-10.0 + 10.0 * starts / 5e-9), ringing)


@pytest.mark.parametrize("tau", [15e-9, 30e-9])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_tau_of_a_ringing_response_is_its_envelope(tau, sign):
    # peaks every 20 ns fall by exp(-20 ns / tau); a fit from one peak to the next zero would read a few ns
    starts, diff = ring(tau, sign)
    assert settling_tau(starts, diff, 0.0) == pytest.approx(tau, rel=0.03)


def test_tau_is_fitted_after_the_last_entry_into_the_band():
    # a fast approach to 0.4 points, a slower excursion back out to 2.5 points, then a 20 ns decay: the fit starts
    # after the excursion, so it reads 20 ns and not the approach
    starts = np.arange(800) * PERIOD
    t = starts * 1e9
    diff = np.where(t < 40, -30.0 + 29.6 * t / 40,
                    np.where(t < 60, -0.4 - 2.1 * (t - 40) / 20, -2.5 * np.exp(-(t - 60) / 20.0)))
    assert settling_tau(starts, diff, 0.0) == pytest.approx(20e-9, rel=0.02)


def test_ringing_that_holds_or_grows_gives_no_tau():
    # a limit cycle: excursions of one size after the crossing
    starts, diff = ring(1.0)
    with pytest.raises(MeasureError, match="do not decay"):
        settling_tau(starts, diff, 0.0)
    # excursions that grow past the 1-point band
    starts, diff = ring(-200e-9)
    with pytest.raises(MeasureError, match="outside 1 points"):
        settling_tau(starts, diff, 0.0)
    # one that falls and then comes back larger, as the slow corner's relaxation at 2 GHz does
    starts, diff = ring(30e-9)
    diff = diff.copy()
    diff[600:640] = 0.9
    with pytest.raises(MeasureError, match="do not decay"):
        settling_tau(starts, diff, 0.0)


# Record length (P2)


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip(), re.IGNORECASE)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale.get((match.group(2) or "").lower(), 1.0)


def loop_deck_times(fin):
    """EN time, judged span and stop time of the loop deck at fin, from its .param lines."""
    deck = open(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "loop.sp")).read()
    params = "\n".join(line for line in deck.splitlines() if line.lower().startswith(".param"))
    judge = re.search(r"^\.param tjudge=\{fin < (\S+) \? (\S+) : (\S+)\}$", params, re.MULTILINE)
    stop = re.search(r"\btstop=\{ten ?\+ ?tjudge ?\+ ?(\d+)/fin\}", params)
    enable = re.search(r"\bten=(\S+)", params)
    assert judge and stop and enable, "loop.sp lacks the tjudge, tstop or ten parameter"
    tjudge = spice_number(judge.group(2) if fin < spice_number(judge.group(1)) else judge.group(3))
    t_en = spice_number(enable.group(1))
    return t_en, tjudge, t_en + tjudge + int(stop.group(1)) / fin


def test_0g8_record_judges_six_tau_after_enable(synth, tmp_path):
    fin, tau = 0.8e9, 54e-9
    period = 1.0 / fin
    t_en, tjudge, t_stop = loop_deck_times(fin)
    assert tjudge >= 6 * tau
    rises_p = period / 4 + period * np.arange(int(t_stop / period) + 1)
    rises_p = rises_p[rises_p + period <= t_stop]
    t = synth.grid(t_stop, seed=8)
    columns = {"time": t}
    for name, rises, sign in (("v(ckp_out)", rises_p, -1), ("v(ckn_out)", rises_p + period / 2, +1)):
        rises = rises[rises + period <= t_stop]
        duty = 50.0 + sign * 10.0 * np.exp(-np.maximum(rises - t_en, 0.0) / tau)
        columns[name] = synth.clock(t, rises, rises + duty / 100.0 * period, 1.2)
    path = tmp_path / "loop0g8.raw"
    raw.write(path, list(columns), list(columns.values()))
    result = analyse_loop(raw.read(path), 1.2, t_en, vc=None, vbn=None, supply=None)
    assert result.locked, result.reason
    assert 0 <= result.lock_s - tau * math.log(10.0) < period
    assert result.window_start - t_en >= 6 * tau
    assert result.overshoot_pct == 0.0


# Command line


def run_cli(*arguments):
    environment = dict(os.environ, PYTHONPATH=os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    return subprocess.run(
        [sys.executable, "-m", "moidc.measure", *map(str, arguments)],
        capture_output=True,
        text=True,
        env=environment,
        timeout=60,
    )


@pytest.fixture(scope="module")
def records(synth, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cli")
    return {
        "locked": synth.loop_record(folder / "locked.raw", settling(+1), settling(-1)),
        "unlocked": synth.loop_record(folder / "late.raw", steady(48.0), steady(52.0)),
    }


def test_cli_locked_exits_0(records):
    run = run_cli("loop", records["locked"], "--vdd", 1.2, "--t-en", T_EN)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert names(lines) == LINE_ORDER
    assert lines[:5] == [
        "duty_pct = 50.0000",
        "duty_pct = 50.0000",
        "duty_p_pct = 50.0000",
        "duty_n_pct = 50.0000",
        "common_pct = 0.0000",
    ]
    assert "locked in" in run.stderr and len(run.stderr.splitlines()) == 1


def test_cli_not_locked_exits_3(records):
    run = run_cli("loop", records["unlocked"], "--vdd", 1.2, "--t-en", T_EN, "--window", 100)
    assert run.returncode == 3, run.stderr
    assert "locked = 0" in run.stdout.splitlines()
    assert "duty" not in run.stdout
    assert run.stderr.startswith("not locked: ")


def test_cli_errors_exit_2(records, tmp_path):
    missing = run_cli("loop", tmp_path / "absent.raw", "--vdd", 1.2, "--t-en", T_EN)
    assert missing.returncode == 2 and "cannot open" in missing.stderr
    vector = run_cli("loop", records["locked"], "--vdd", 1.2, "--t-en", T_EN, "--p", "v(nope)")
    assert vector.returncode == 2 and "no vector 'v(nope)'" in vector.stderr
    flat = run_cli("loop", records["locked"], "--vdd", 1.2, "--t-en", T_EN, "--n", "v(vc)")
    assert flat.returncode == 2 and "no edges" in flat.stderr
    assert missing.stdout == vector.stdout == flat.stdout == ""


def test_cli_duty_and_hightime(synth, tmp_path):
    t = synth.grid(20e-9)
    rises, falls = synth.train(0.2e-9, 38, np.where(np.arange(38) < 10, 40.0, 56.2))
    path = tmp_path / "open.raw"
    raw.write(path, ["time", "v(x)"], [t, synth.clock(t, rises, falls, 1.32)])
    duty = run_cli("duty", path, "--vdd", 1.32, "--node", "V(X)")
    assert duty.returncode == 0, duty.stderr
    assert duty.stdout.splitlines() == [
        "duty_mean_pct = " + f"{(10 * 40.0 + 27 * 56.2) / 37:.4f}",
        "duty_min_pct = 40.0000",
        "duty_max_pct = 56.2000",
        "cycles = 37",
        "glitch_cycles = 0",
    ]
    high = run_cli("hightime", path, "--vdd", 1.32, "--node", "v(x)", "--from", rises[10] - 1e-12)
    assert high.returncode == 0, high.stderr
    assert high.stdout.splitlines() == ["hightime_ps = 281.000", "cycles = 27", "glitch_cycles = 0"]


def test_enable_time_found_and_missing(tmp_path):
    from moidc import measure

    t = np.linspace(0, 40e-9, 4001)
    en = np.clip((t - 20e-9) / 30e-12, 0, 1) * 1.08
    path = tmp_path / "en.raw"
    raw.write(path, ["time", "v(en)"], [t, en])
    record = raw.read(path)
    assert measure.enable_time(record, 1.08) == pytest.approx(20.015e-9, abs=2e-12)
    raw.write(path, ["time", "v(en)"], [t, np.zeros_like(t)])
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.enable_time(raw.read(path), 1.08)
    with pytest.raises(raw.RawError):
        measure.enable_time(raw.read(path), 1.08, name="v(missing)")


# Start of a loop that never forms a window


def _start_record(tmp_path, names=("time", "v(vc)", "v(vbn)")):
    t = np.linspace(0, 100e-9, 2001)
    columns = {"time": t, "v(vc)": 0.60 + 1e6 * np.clip(t - 20e-9, 0, None), "v(vbn)": np.where(t < 60e-9, 0.50, 0.62)}
    path = tmp_path / "start.raw"
    raw.write(path, list(names), [columns[name] for name in names])
    return raw.read(path)


def test_start_figures_known_values(tmp_path):
    vc_start, vbn = start_figures(_start_record(tmp_path), 20e-9, vc="v(vc)", vbn="v(vbn)")
    # 2 ns after EN on a 1 mV/ns ramp; VBN averaged over the second half after EN only
    assert vc_start == pytest.approx(0.602, abs=1e-6)
    assert vbn == pytest.approx(0.62, abs=1e-6)


def test_start_figures_missing_vector_fails(tmp_path):
    with pytest.raises(MeasureError):
        start_figures(_start_record(tmp_path, names=("time", "v(vc)")), 20e-9, vc="v(vc)", vbn="v(vbn)")


def test_start_figures_enable_outside_the_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        start_figures(_start_record(tmp_path), 99e-9, vc="v(vc)", vbn="v(vbn)")


# Lock and window rules on per-cycle arrays


@pytest.mark.parametrize(
    "duty_p,duty_n",
    [
        (settling(1), settling(-1)),
        (settling(-1), settling(1)),
        (steady(50.4), steady(49.7)),
        (steady(47.0), steady(50.0)),
        (steady(50.0), steady(52.5)),
    ],
)
def test_judge_cycles_agrees_with_analyse_loop(synth, tmp_path, duty_p, duty_n):
    record = raw.read(synth.loop_record(tmp_path / "loop.raw", duty_p, duty_n))
    whole = analyse_loop(record, 1.2, T_EN)
    starts_p, cycles_p = cycle_duty(record.time, record["v(ckp_out)"], 0.6)
    starts_n, cycles_n = cycle_duty(record.time, record["v(ckn_out)"], 0.6)
    judged = judge_cycles(starts_p, cycles_p, starts_n, cycles_n, T_EN, names=("v(ckp_out)", "v(ckn_out)"))
    assert judged.locked == whole.locked
    assert judged.reason == whole.reason
    assert judged.lock_s == whole.lock_s
    assert (judged.duty_p_pct, judged.duty_n_pct) == (whole.duty_p_pct, whole.duty_n_pct)


def test_judge_cycles_needs_a_full_window():
    starts = 500e-12 * np.arange(150)
    with pytest.raises(MeasureError, match="full window"):
        judge_cycles(starts, np.full(150, 50.0), starts, np.full(150, 50.0), 0.0)


def test_judge_cycles_refuses_unequal_arrays():
    starts = 500e-12 * np.arange(300)
    with pytest.raises(MeasureError, match="differ in shape"):
        judge_cycles(starts, np.full(299, 50.0), starts, np.full(300, 50.0), 0.0)
