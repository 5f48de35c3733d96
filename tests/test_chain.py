"""Chain figures on synthetic records and analytic curves."""

import math

import numpy as np
import pytest

from moidc import chain, raw
from moidc.chain import ChainError, Point

VDD = 1.2


def record(synth, tmp_path, duty_p, duty_n, fin=2e9, cycles=12, vdd=VDD, change=None, name="chain.raw"):
    """A chain record: duty_p and duty_n in % (a number or one per cycle); change(t, columns) edits it."""
    period = 1.0 / fin
    t_end = cycles * period
    t = synth.grid(t_end, seed=cycles)
    columns = {"time": t}
    for node, duty, delay in (("v(ckp_out)", duty_p, 0.31e-9), ("v(ckn_out)", duty_n, 0.29e-9)):
        rises, falls = synth.train(delay, cycles, duty, period)
        columns[node] = synth.clock(t, rises, falls, vdd)
    columns["v(vref)"] = np.full_like(t, 0.612)
    columns["v(vdd)"] = np.full_like(t, vdd)
    columns["i(vdd)"] = np.full_like(t, -40e-6)
    columns["i(vddc)"] = np.full_like(t, -0.5e-3)
    columns["i(vddd)"] = -0.75e-3 * (1 + np.sin(2 * np.pi * t / period))
    if change:
        change(t, columns)
    path = tmp_path / name
    raw.write(path, list(columns), list(columns.values()))
    return path


def point(path, fin=2e9, din=0.4, vc=0.6):
    return chain.read_point(path, VDD, fin, din, vc)


# Duty of each output


def test_known_duty_each_output(synth, tmp_path):
    # first half at other duties: only whole cycles of the second half count
    duty_p = np.where(np.arange(12) < 6, 20.0, 38.2)
    duty_n = np.where(np.arange(12) < 6, 80.0, 61.3)
    found = point(record(synth, tmp_path, duty_p, duty_n))
    assert not found.error
    assert found.duty_p == pytest.approx(38.2, abs=1e-6)
    assert found.duty_n == pytest.approx(61.3, abs=1e-6)
    assert found.diff == pytest.approx(-23.1, abs=1e-6)
    assert found.common == pytest.approx(-0.25, abs=1e-6)
    assert not found.stuck_p and not found.stuck_n
    assert found.vref == pytest.approx(0.612)
    assert found.power_chain_mw == pytest.approx(0.6, rel=1e-9)
    # whole cycles: the sine's mean is its offset
    assert found.power_drv_mw == pytest.approx(0.9, rel=1e-3)


def test_known_duty_at_0g8(synth, tmp_path):
    found = point(record(synth, tmp_path, 55.5, 44.0, fin=0.8e9, cycles=10), fin=0.8e9)
    assert found.duty_p == pytest.approx(55.5, abs=1e-6) and found.duty_n == pytest.approx(44.0, abs=1e-6)


def test_threshold_is_half_the_supply(synth, tmp_path):
    # slow rising edges: read at 0.6 V instead of 0.66 V the duty would be longer
    def slow(t, columns):
        rises, falls = synth.train(0.31e-9, 12, 40.0)
        columns["v(ckp_out)"] = synth.clock(t, rises, falls, 1.32, rise_time=200e-12)

    path = record(synth, tmp_path, 40.0, 60.0, vdd=1.32, change=slow)
    assert chain.read_point(path, 1.32, 2e9, 0.4, 0.6).duty_p == pytest.approx(40.0, abs=1e-6)
    assert chain.read_point(path, 1.2, 2e9, 0.4, 0.6).duty_p > 41.0


def test_stuck_outputs_count_at_their_rails(synth, tmp_path):
    def stick(t, columns):
        late = t > 3e-9
        columns["v(ckp_out)"][late] = 0.002
        columns["v(ckn_out)"][late] = VDD - 0.003

    found = point(record(synth, tmp_path, 30.0, 70.0, change=stick))
    assert not found.error
    assert found.duty_p == 0.0 and found.stuck_p
    assert found.duty_n == 100.0 and found.stuck_n
    assert found.diff == -100.0


def test_pulses_dying_inside_the_window_count_at_the_rail(synth, tmp_path):
    # CKN_OUT's high time shrinks to nothing by 4.5 ns, CKP_OUT's low time by 4.5 ns: both end at a rail
    def die(t, columns):
        late = t > 4.5e-9
        columns["v(ckn_out)"][late] = 0.001
        columns["v(ckp_out)"][late] = VDD - 0.001

    found = point(record(synth, tmp_path, np.linspace(50, 90, 12), np.linspace(50, 10, 12), change=die))
    assert not found.error
    assert found.duty_p == 100.0 and found.stuck_p
    assert found.duty_n == 0.0 and found.stuck_n


def test_pulses_that_stop_late_in_the_window_count_at_the_rail(synth, tmp_path):
    # no edge in the last 1.5 periods: the pulses are lost and the output counts at the rail it ends on
    def stop(t, columns):
        late = t > 5.0e-9
        columns["v(ckn_out)"][late] = 0.001

    found = point(record(synth, tmp_path, 40.0, 60.0, change=stop))
    assert not found.error
    assert found.duty_n == 0.0 and found.stuck_n
    assert found.duty_p == pytest.approx(40.0, abs=1e-6) and not found.stuck_p


def test_glitch_is_an_error(synth, tmp_path):
    def glitch(t, columns):
        # a 20 ps dip in a high phase of the second half
        dip = (t > 4.31e-9 + 80e-12) & (t < 4.31e-9 + 100e-12)
        columns["v(ckp_out)"][dip] = 0.0

    found = point(record(synth, tmp_path, 40.0, 60.0, change=glitch))
    assert found.duty_p is None and found.duty_n == pytest.approx(60.0, abs=1e-6)
    assert "v(ckp_out)" in found.error and "glitch" in found.error
    with pytest.raises(ChainError, match="glitch"):
        found.diff


def test_lost_pulse_is_an_error(synth, tmp_path):
    def lose(t, columns):
        gone = (t > 4.2e-9) & (t < 4.8e-9)
        columns["v(ckn_out)"][gone] = 0.0

    found = point(record(synth, tmp_path, 40.0, 60.0, change=lose))
    assert found.duty_n is None and "v(ckn_out)" in found.error and "lost pulse" in found.error
    with pytest.raises(ChainError):
        found.common


def test_too_few_cycles_is_an_error(synth, tmp_path):
    # high from 3.9 ns with one late low pulse: not at a rail at the end, and under three whole cycles
    def stop(t, columns):
        columns["v(ckp_out)"][t > 3.9e-9] = VDD
        columns["v(ckp_out)"][(t > 5.55e-9) & (t < 5.75e-9)] = 0.0

    found = point(record(synth, tmp_path, 40.0, 60.0, change=stop))
    assert found.duty_p is None and "whole cycles" in found.error


def test_garbled_and_truncated_records_raise(synth, tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nPlotname: y\nNo. Points: 3\nBinary:\n\x00\x01")
    with pytest.raises(raw.RawError):
        point(garbled)
    path = record(synth, tmp_path, 40.0, 60.0)
    truncated = tmp_path / "truncated.raw"
    truncated.write_bytes(path.read_bytes()[:-1000])
    with pytest.raises(raw.RawError, match="truncated"):
        point(truncated)


def test_missing_vector_raises(synth, tmp_path):
    path = record(synth, tmp_path, 40.0, 60.0, change=lambda t, columns: columns.pop("i(vddd)"))
    with pytest.raises(raw.RawError, match="i\\(vddd\\)"):
        point(path)


# Sign of the correction


def test_sign_grid_ends_at_the_supply():
    assert chain.sign_grid(1.2) == pytest.approx([0.1 * k for k in range(13)])
    assert chain.sign_grid(1.32)[-3:] == pytest.approx([1.2, 1.3, 1.32])
    assert chain.sign_grid(1.08)[-2:] == pytest.approx([1.0, 1.08])


def sweep(values, vdd=VDD):
    grid = chain.sign_grid(vdd)
    return grid, dict(zip(grid, values))


def test_monotonic_sweep_keeps_the_sign():
    # stuck at both ends, flat runs allowed
    grid, diffs = sweep([-100, -100, -100, -40, -12, 3, 18, 30, 55, 100, 100, 100, 100])
    assert chain.sign_check(grid, diffs) == (True, 0.0)


def test_one_reversal_fails():
    grid, diffs = sweep([-100, -100, -60, -40, -12, 3, 18, 11, 55, 100, 100, 100, 100])
    kept, fall = chain.sign_check(grid, diffs)
    assert not kept and fall == pytest.approx(7.0)


@pytest.mark.parametrize("fall, kept", [(0.019, True), (0.021, False)])
def test_reversal_against_the_resolution(fall, kept):
    grid, diffs = sweep([-100, -50, -20, -5, 0.5, 10.0, 10.0 - fall, 20, 40, 60, 80, 100, 100])
    found = chain.sign_check(grid, diffs)
    assert found[0] is kept and found[1] == pytest.approx(fall, abs=1e-12)


def test_missing_point_raises():
    grid, diffs = sweep([-100, -50, -20, -5, 0.5, 10.0, 15, 20, 40, 60, 80, 100, 100])
    del diffs[grid[4]]
    with pytest.raises(ChainError, match="lacks VC = 0.400"):
        chain.sign_check(grid, diffs)
    diffs[grid[4]] = math.nan
    with pytest.raises(ChainError):
        chain.sign_check(grid, diffs)


# Lock points


def curve(offset=-10.0):
    """Dp - Dn = 40 tanh((VC - 0.6)/0.3) + offset, counting its calls."""
    def evaluate(vc):
        evaluate.calls += 1
        return 40.0 * math.tanh((vc - 0.6) / 0.3) + offset

    evaluate.calls = 0
    return evaluate


ZERO = 0.6 + 0.3 * math.atanh(0.25)
GAIN = 40.0 / 0.3 * (1 - 0.25**2)


def test_lock_stepped_out_from_start():
    evaluate = curve()
    vc, diff = chain.find_lock(evaluate, 0.45, 0.0, VDD)
    assert abs(diff) <= chain.LOCK_TOL_PCT
    assert vc == pytest.approx(ZERO, abs=chain.LOCK_TOL_PCT / GAIN)
    # start, three steps out, at most six refinements
    assert evaluate.calls <= 1 + 3 + chain.LOCK_REFINE
    assert chain.slope(evaluate, vc) == pytest.approx(GAIN, rel=1e-3)


def test_lock_bracketed_from_known_points():
    evaluate = curve()
    known = {vc: curve()(vc) for vc in chain.sign_grid(VDD)}
    vc, diff = chain.find_lock(evaluate, 0.61, 0.0, VDD, known)
    assert abs(diff) <= chain.LOCK_TOL_PCT and vc == pytest.approx(ZERO, abs=0.5e-3)
    assert evaluate.calls <= chain.LOCK_REFINE


def test_lock_stepping_down():
    evaluate = curve(offset=+10.0)
    vc, _ = chain.find_lock(evaluate, 0.9, 0.0, VDD)
    assert vc == pytest.approx(0.6 - 0.3 * math.atanh(0.25), abs=0.5e-3)


def test_no_zero_raises():
    with pytest.raises(ChainError, match="no sign change of Dp - Dn from VC 0.6000 V to 1.2000 V"):
        chain.find_lock(curve(offset=-50.0), 0.6, 0.0, VDD)
    known = {vc: curve(offset=+45.0)(vc) for vc in chain.sign_grid(VDD)}
    with pytest.raises(ChainError, match="no sign change"):
        chain.find_lock(curve(offset=+45.0), 0.6, 0.0, VDD, known)


def test_step_without_zero_raises_after_refinement():
    # a jump from -100 to +100 points brackets no zero
    def jump(vc):
        return -100.0 if vc < 0.655 else 100.0

    with pytest.raises(ChainError, match="after 6 refinement runs"):
        chain.find_lock(jump, 0.6, 0.0, VDD)


@pytest.mark.parametrize("gains", [[120.0, 300.0, 180.0, 150.0], [300.0, 120.0, 150.0, 180.0]])
def test_spread_either_order(gains):
    assert chain.spread(gains) == pytest.approx(2.5)


def test_spread_needs_positive_gains():
    with pytest.raises(ChainError):
        chain.spread([120.0, -3.0, 150.0, 200.0])


# Bench flows on a fake chain


def fake(gain_scale=1.0, offset=0.0, fail=None, vref=0.612, error_scale=1.0, sh_scale=None):
    """point(fin, din, vc): each output's duty from an analytic chain, stuck beyond its rails; runs counted.
    error_scale multiplies the input's duty error on its way to the outputs; sh_scale, where given, gives the SH
    nodes (inverted) that error times sh_scale."""
    def point(fin, din, vc):
        key = (fin, din, round(vc, 6))
        point.runs.add(key)
        width = 30.0 if fin > 1e9 else 40.0
        shift = gain_scale * width * math.tanh((vc - 0.6) / 0.3) + offset
        error = error_scale * (100 * din - 50)
        duty_p = min(max(50 + error + shift + 0.3, 0.0), 100.0)
        duty_n = min(max(50 - error - shift + 0.1, 0.0), 100.0)
        sh = {}
        if sh_scale is not None:
            sh_error = sh_scale * (100 * din - 50)
            sh = {"duty_sh_p": 100.0 - (50 + sh_error + shift), "duty_sh_n": 100.0 - (50 - sh_error - shift)}
        if fail and fail(fin, din, vc):
            return Point(fin, din, vc, None, duty_n, vref=vref, error="v(ckp_out): glitch")
        return Point(fin, din, vc, duty_p, duty_n, duty_p in (0.0, 100.0), duty_n in (0.0, 100.0), vref=vref,
                     power_chain_mw=0.55, power_drv_mw=0.85, **sh)

    point.runs = set()
    return point


NAMES = (
    ["sign_kept", "sign_worst_fall_pct"] * 2
    + ["range_dn_pct", "range_up_pct"]
    + [f"{name}_{case}{unit}" for case in ("0g8_40", "0g8_60", "2g_40", "2g_60")
       for name, unit in (("vc_lock", ""), ("gain", "_pct_per_v"), ("common", "_pct"))]
    + ["spread", "error_gain_out_vref", "error_gain_out_lock", "error_gain", "vc0", "vref", "balance_err_mv", "common_vc0_pct", "duty_p_vc0_pct", "duty_n_vc0_pct",
       "power_chain_mw", "power_drv_mw"]
)


def values(lines):
    return [(line.split(" = ")[0], float(line.split(" = ")[1])) for line in lines]


def test_flow_prints_every_figure():
    point = fake()
    lines, errors = chain.figures(point, VDD)
    assert errors == []
    assert [name for name, _ in values(lines)] == NAMES
    found = dict(values(lines))
    assert found["sign_kept"] == 1
    # Dp - Dn = 2 shift + 100 (2 din - 1) + 0.2
    assert found["vc_lock_2g_40"] == pytest.approx(0.6 + 0.3 * math.atanh((20 - 0.2) / 60), abs=1e-3)
    assert found["vc0"] == pytest.approx(0.6 - 0.3 * math.atanh(0.2 / 60), abs=1e-3)
    assert found["common_vc0_pct"] == pytest.approx(0.2, abs=0.03)
    assert found["balance_err_mv"] == pytest.approx(1e3 * abs(found["vc0"] - 0.612), abs=0.1)
    assert found["range_dn_pct"] == pytest.approx(50.3 + 40 * math.tanh(-1), abs=1e-4)
    gains = [found[f"gain_{case}_pct_per_v"] for case in ("0g8_40", "0g8_60", "2g_40", "2g_60")]
    assert found["spread"] == pytest.approx(max(gains) / min(gains), rel=1e-4)
    assert found["power_drv_mw"] == 0.85
    # 52 runs for the sign, range, lock and balance figures, 4 more for the error gain
    assert len(point.runs) <= 56


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_error_gain_of_a_path_with_a_known_gain(scale):
    found = dict(values(chain.figures(fake(error_scale=scale), VDD)[0]))
    assert found["error_gain_out_vref"] == pytest.approx(scale, rel=1e-9)
    assert found["error_gain_out_lock"] == pytest.approx(scale, rel=1e-9)
    assert found["error_gain"] == pytest.approx(scale, rel=1e-9)


def test_error_gain_at_sh_and_the_worse_of_the_two_cases():
    # SH at 1.5 times the input's error, outputs at 1.2; at the lock point one output sits at its rail
    lines, errors = chain.figures(fake(error_scale=1.2, sh_scale=1.5), VDD)
    found = dict(values(lines))
    assert errors == []
    assert found["error_gain_sh_vref"] == pytest.approx(1.5, rel=1e-9)
    assert found["error_gain_sh_lock"] == pytest.approx(1.5, rel=1e-9)
    assert found["error_gain"] == pytest.approx(1.2, rel=1e-9)


def test_error_gain_counts_a_stuck_output_at_its_rail():
    from moidc.chain import error_gains

    # ten times the input's error: both outputs sit at their rails, -100 points against +100
    found = dict(values(error_gains(fake(error_scale=10.0), 0.612, 0.7)))
    assert found["error_gain_out_vref"] == pytest.approx(200.0 / 40.0, rel=1e-9)


def test_error_gain_picks_the_worse_case_in_both_orders():
    from moidc.chain import error_gains

    def point_with(lock_scale, vref_scale):
        def point(fin, din, vc):
            scale = lock_scale if abs(vc - 0.7) < 1e-9 else vref_scale
            return Point(fin, din, vc, 50 + scale * (100 * din - 50), 50 - scale * (100 * din - 50))
        return point

    for lock_scale, vref_scale in ((1.1, 1.4), (1.4, 1.1)):
        lines = error_gains(point_with(lock_scale, vref_scale), 0.6, 0.7)
        assert dict(values(lines))["error_gain"] == pytest.approx(1.4, rel=1e-9)


def test_flow_with_a_reversal_prints_sign_lost():
    # a fall near 0.9 V at 2 GHz, 60 % in only
    def point(fin, din, vc):
        found = base(fin, din, vc)
        if din == 0.6 and abs(vc - 0.9) < 1e-9:
            found.duty_p -= 25.0
        return found

    base = fake()
    lines, errors = chain.figures(point, VDD)
    assert errors == []
    assert [line for line in lines if line.startswith("sign_kept")] == ["sign_kept = 1", "sign_kept = 0"]


def test_flow_with_a_failed_sweep_point_is_an_error():
    point = fake(fail=lambda fin, din, vc: fin > 1e9 and din == 0.4 and abs(vc - 0.2) < 1e-9)
    lines, errors = chain.figures(point, VDD)
    names = [name for name, _ in values(lines)]
    assert names.count("sign_kept") == 1
    assert any("sign, 2g_40" in error and "lacks VC = 0.200" in error for error in errors)


def test_flow_without_a_zero_prints_no_spread():
    # every 0.8 GHz curve stays above zero
    base = fake()

    def point(fin, din, vc):
        found = base(fin, din, vc)
        if fin < 1e9:
            found.duty_p, found.duty_n = 80.0, 20.0
        return found

    lines, errors = chain.figures(point, VDD)
    names = [name for name, _ in values(lines)]
    assert "spread" not in names and "vc_lock_0g8_40" not in names and "vc_lock_2g_40" in names
    assert sum("lock point 0g8" in error and "no sign change" in error for error in errors) == 2


def test_mc_finds_the_balance_point():
    point = fake(offset=1.5, vref=0.58)
    lines = chain.mc_figures(point, VDD)
    found = dict(values(lines))
    assert list(found) == ["common_pct", "vc0", "vref"]
    assert found["vc0"] == pytest.approx(0.6 - 0.3 * math.atanh((3.0 + 0.2) / 60), abs=1e-3)
    assert found["common_pct"] == pytest.approx(0.2, abs=0.03) and found["vref"] == 0.58
    assert len(point.runs) <= chain.MC_RUNS


def test_mc_that_does_not_converge_raises():
    # the secant overshoots on an arctangent and clamps at 0 V
    def point(fin, din, vc):
        shift = 10.0 * math.atan((vc - 0.45) / 0.02)
        return Point(fin, din, vc, 50.0 + shift, 50.0 - shift, vref=0.612)

    with pytest.raises(ChainError, match="after 4 runs"):
        chain.mc_figures(point, VDD)


def stuck_beyond(width):
    """A staircase stub: each output follows VC within width of the case's own centre and sticks beyond it."""
    def stair(din, levels):
        centre = 0.7 if din < 0.5 else 0.5
        return [(vc, 50.0, 50.0, abs(vc - centre) > width, abs(vc - centre) > width) for vc in levels]
    return stair


def test_flow_with_a_staircase_prints_the_window():
    point = fake()
    lines, errors = chain.figures(point, VDD, stuck_beyond(0.1))
    assert errors == []
    found = dict(values(lines))
    locks = {0.4: found["vc_lock_2g_40"], 0.6: found["vc_lock_2g_60"]}
    expect = min(chain.stair_window(stuck_beyond(0.1)(din, chain.stair_levels(VDD, vc, down)), vc, down)[0]
                 for din, vc in locks.items() for down in (True, False))
    assert found["window_mv"] == pytest.approx(1e3 * expect, abs=0.05)
    assert [name for name, _ in values(lines)][-9:] == [
        f"{kind}_{din}_{way}" for din in ("40", "60") for way in ("down", "up")
        for kind in ("stair_sign_kept", "window_mv")] + ["window_mv"]


def test_flow_without_a_lock_point_prints_no_window(capsys):
    base = fake()

    def point(fin, din, vc):
        found = base(fin, din, vc)
        if fin > 1e9 and din == 0.6:
            found.duty_p, found.duty_n = 80.0, 20.0
        return found

    lines, _ = chain.figures(point, VDD, stuck_beyond(0.1))
    assert not any(line.startswith("window_mv") for line in lines)
    assert "no window figure" in capsys.readouterr().err


def test_window_only_flow_prints_the_same_window_and_gains_and_nothing_else():
    whole = dict(values(chain.figures(fake(), VDD, stuck_beyond(0.1))[0]))
    lines, errors = chain.figures(fake(), VDD, stuck_beyond(0.1), window_only=True)
    assert errors == []
    found = dict(values(lines))
    for name in ("vc_lock_2g_40", "vc_lock_2g_60", "error_gain", "window_mv"):
        assert found[name] == pytest.approx(whole[name], abs=2e-3), name
    # the sign grid, the range, the 0.8 GHz lock points and the balance are left out
    for name in ("sign_kept", "range_dn_pct", "vc_lock_0g8_40", "spread", "balance_err_mv"):
        assert name not in found


def test_window_only_flow_without_a_lock_point_prints_no_window(capsys):
    base = fake()

    def point(fin, din, vc):
        found = base(fin, din, vc)
        if din == 0.6:
            found.duty_p, found.duty_n = 80.0, 20.0
        return found

    lines, errors = chain.figures(point, VDD, stuck_beyond(0.1), window_only=True)
    assert not any(line.startswith("window_mv") for line in lines)
    assert errors and "lock point 2g_60" in errors[0]
    assert "no window figure" in capsys.readouterr().err
