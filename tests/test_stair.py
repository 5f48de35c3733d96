"""VC staircase of the chain bench (moidc.chain stair_*): levels, per-level duties, sign and window, known answers."""

import numpy as np
import pytest

from moidc import chain
from moidc.chain import ChainError

VDD = 1.2
FIN = 2e9
PER = 1.0 / FIN


def level_of(levels, t):
    """The staircase's level at each time, as the PWL holds it."""
    points = chain.stair_pwl(levels, FIN)
    times = np.array([p[0] for p in points])
    values = np.array([p[1] for p in points])
    return np.interp(t, times, values)


def record(synth, levels, duty_p, duty_n):
    """Both outputs as clocks whose duty follows the level of the cycle they start in; a duty of NaN holds the
    output low for that cycle, +inf holds it high."""
    cycles = chain.stair_cycles(levels)
    t = synth.grid(cycles * PER, seed=3, shortest=2e-12, longest=5e-12)
    rises = 0.1 * PER + PER * np.arange(cycles - 1)
    vc = level_of(levels, rises)
    waves = []
    for duty in (duty_p, duty_n):
        d = np.array([duty(v) for v in vc], dtype=float)
        alive = np.isfinite(d)
        wave = synth.clock(t, rises[alive], rises[alive] + d[alive] / 100.0 * PER, VDD)
        for start in rises[np.isposinf(d)]:
            wave = np.where((t >= start) & (t < start + PER), VDD, wave)
        waves.append(wave)
    return t, waves[0], waves[1]


def lock_curve(vc_lock, stuck_below=None, stuck_above=None):
    """Dp = 50 + 100 (VC - lock), Dn its complement; beyond the given levels each output is stuck at the rail its
    trend runs to (CKP high above, low below; CKN the other way), as the chains do."""
    def duty(sign):
        def d(vc):
            if stuck_below is not None and vc < stuck_below:
                return np.nan if sign > 0 else np.inf
            if stuck_above is not None and vc > stuck_above:
                return np.inf if sign > 0 else np.nan
            return 50.0 + sign * 100.0 * (vc - vc_lock)
        return d
    return duty(1.0), duty(-1.0)


def test_levels_cover_the_range_finely_near_the_lock():
    levels = chain.stair_levels(VDD, 0.7)
    assert levels[0] == pytest.approx(VDD - 0.25) and levels[-1] == pytest.approx(0.3)
    steps = -np.diff(levels)
    assert np.all(steps > 0)
    near = [(a, b) for a, b in zip(levels[:-1], levels[1:]) if abs(a - 0.7) <= 0.12 and abs(b - 0.7) <= 0.12]
    assert near and all(a - b <= 0.03 + 1e-9 for a, b in near)
    assert chain.stair_levels(VDD, 0.7, down=False) == levels[::-1]
    with pytest.raises(ChainError, match="no staircase"):
        chain.stair_levels(0.5)


@pytest.mark.parametrize("down", [True, False])
def test_window_is_the_distance_to_the_first_stuck_level(synth, down):
    # outputs stuck below 0.55 V and above 0.80 V; lock point 0.70 V: 150 mV down (to 0.541) and 100 mV up
    levels = chain.stair_levels(VDD, 0.7, down=down)
    t, vp, vn = record(synth, levels, *lock_curve(0.7, stuck_below=0.55, stuck_above=0.80))
    steps = chain.stair_steps(t, vp, vn, VDD, FIN, levels)
    assert len(steps) == len(levels)
    for vc, dp, dn, sp, sn in steps:
        if 0.55 <= vc <= 0.80:
            assert not (sp or sn) and dp == pytest.approx(50 + 100 * (vc - 0.7), abs=0.05)
        else:
            assert sp and sn and dp == (100.0 if vc > 0.7 else 0.0) and dn == 100.0 - dp
    distance, bounded = chain.stair_window(steps, 0.7, down)
    first_stuck = max(v for v in levels if v < 0.55) if down else min(v for v in levels if v > 0.80)
    assert not bounded and distance == pytest.approx(abs(first_stuck - 0.7), abs=1e-9)
    kept, _ = chain.stair_sign(steps)
    assert kept


def test_window_takes_the_lesser_direction_in_both_orders(synth):
    for below, above, expect in ((0.55, 0.75, 0.75), (0.65, 0.85, 0.65)):
        def run_stair(din, levels, below=below, above=above):
            t, vp, vn = record(synth, levels, *lock_curve(0.7, stuck_below=below, stuck_above=above))
            return chain.stair_steps(t, vp, vn, VDD, FIN, levels)

        lines, bounded = chain.stair_figures(run_stair, VDD, {0.4: 0.7})
        found = dict(line.split(" = ") for line in lines)
        down = chain.stair_levels(VDD, 0.7)
        first_below = max(v for v in down if v < below)
        first_above = min(v for v in down if v > above)
        least = min(0.7 - first_below, first_above - 0.7)
        assert float(found["window_mv"]) == pytest.approx(1e3 * least, abs=0.1)
        assert not bounded


def test_no_stuck_level_is_bounded_by_the_end(synth):
    levels = chain.stair_levels(VDD, 0.7)
    t, vp, vn = record(synth, levels, *lock_curve(0.7))
    steps = chain.stair_steps(t, vp, vn, VDD, FIN, levels)
    distance, bounded = chain.stair_window(steps, 0.7, True)
    assert bounded and distance == pytest.approx(0.4, abs=1e-9)


def test_a_sign_reversal_is_caught(synth):
    levels = chain.stair_levels(VDD, 0.7, down=False)
    # Dp - Dn falls by 10 points between 0.75 and 0.80 V
    p, n = lock_curve(0.7)
    t, vp, vn = record(synth, levels, lambda vc: p(vc) - (5.0 if vc > 0.77 else 0.0), lambda vc: n(vc) + (5.0 if vc > 0.77 else 0.0))
    kept, fall = chain.stair_sign(chain.stair_steps(t, vp, vn, VDD, FIN, levels))
    # a 10-point drop against the curve's 6 points a level: a fall of 4 points
    assert not kept and fall == pytest.approx(4.0, abs=0.05)


def test_short_record_and_no_level_past_the_lock_fail(synth):
    levels = chain.stair_levels(VDD, 0.7)
    t, vp, vn = record(synth, levels, *lock_curve(0.7))
    keep = t < t[-1] * 0.8
    with pytest.raises(ChainError, match="record ends"):
        chain.stair_steps(t[keep], vp[keep], vn[keep], VDD, FIN, levels)
    steps = chain.stair_steps(t, vp, vn, VDD, FIN, levels)
    with pytest.raises(ChainError, match="no level"):
        chain.stair_window(steps, 0.2, True)
