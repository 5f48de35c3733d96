"""Driver-pair follow judgement on synthetic records with known answers."""

import numpy as np
import pytest

from moidc import drvpair, raw
from moidc.measure import MeasureError

VDD = 1.2
FIN = 2e9
PERIOD = 1.0 / FIN
CYCLES = 12


def wave(synth, t, first_rise, duty, cycles=CYCLES + 1):
    """A clock of duty % (a number or one value per cycle), rising at first_rise + k T."""
    rises, falls = synth.train(first_rise, cycles, duty, PERIOD)
    return synth.clock(t, rises, falls, VDD)


def pair_record(synth, tmp_path, points, outputs, change=None, name="drvpair.raw"):
    """Inputs as the deck makes them (CKP_S rising at 0, CKN_S at T/2); outputs[k] = (out_p, out_n), each a duty % or
    'high' / 'low' for a stuck output; the outputs rise 0.15 ns after the input's fall, as through inverters."""
    t = synth.grid(CYCLES * PERIOD, seed=len(points))
    columns = {"time": t}
    for point, (out_p, out_n) in zip(points, outputs):
        k = point.index
        columns[f"v(ckp_s_{k})"] = wave(synth, t, -PERIOD, point.dp)
        columns[f"v(ckn_s_{k})"] = wave(synth, t, -PERIOD / 2, point.dn)
        for label, duty, fall_in in (("p", out_p, point.dp), ("n", out_n, point.dn + 50.0)):
            if duty == "high":
                column = np.full_like(t, VDD)
            elif duty == "low":
                column = np.zeros_like(t)
            else:
                column = wave(synth, t, fall_in / 100.0 * PERIOD + 0.15e-9 - 2 * PERIOD, duty, CYCLES + 3)
            columns[f"v(ck{label}_out_{k})"] = column
    if change:
        change(t, columns)
    path = tmp_path / name
    raw.write(path, list(columns), list(columns.values()))
    return path


def results(path, points):
    return drvpair.read(path, VDD, FIN, points)


def test_known_duties_follow(synth, tmp_path):
    points = drvpair.grid([35.0, 65.0], states=("dxp",))
    # inverting drivers: 35 % in gives 65 % out, with a little distortion
    outputs = [(64.1, 64.1), (64.3, 35.2), (35.4, 64.6), (35.9, 35.9)]
    found = results(pair_record(synth, tmp_path, points, outputs), points)
    assert [r.follow for r in found] == [True] * 4
    for r, (p, n) in zip(found, outputs):
        assert r.out_p.mean == pytest.approx(p, abs=1e-6)
        assert r.out_n.mean == pytest.approx(n, abs=1e-6)
        assert r.sh_p.mean == pytest.approx(r.point.dp, abs=1e-6)
        assert r.sh_n.mean == pytest.approx(r.point.dn, abs=1e-6)
        assert r.out_p.toggles and r.out_n.toggles
        assert r.out_p.duty.size == drvpair.WINDOW_CYCLES
        assert r.out_p.swing(VDD) == pytest.approx(100.0)


def test_runt_output_swing(synth, tmp_path):
    # CKN_OUT falls only to 0.4 VDD: it crosses VDD/2, so it follows, but its swing reads 60 %, not 100 %
    points = drvpair.grid([35.0, 65.0], states=("dxp",))

    def runt(t, columns):
        columns["v(ckn_out_2)"] = VDD - 0.6 * (VDD - columns["v(ckn_out_2)"])

    found = results(pair_record(synth, tmp_path, points, [(64.0, 64.0), (64.0, 36.0), (36.0, 64.0), (36.0, 36.0)],
                                runt), points)
    assert found[1].follow
    assert found[1].out_n.swing(VDD) == pytest.approx(60.0, abs=1e-6)
    assert found[1].out_p.swing(VDD) == pytest.approx(100.0, abs=1e-6)


def test_stuck_output_does_not_follow(synth, tmp_path):
    points = drvpair.grid([35.0, 65.0], states=("dxp",))
    outputs = [(64.0, 64.0), ("high", "low"), (35.0, "high"), ("low", 36.0)]
    found = results(pair_record(synth, tmp_path, points, outputs), points)
    assert [r.follow for r in found] == [True, False, False, False]
    assert "does not toggle" in found[1].reason
    assert found[1].out_p.mean == pytest.approx(100.0)
    assert found[1].out_n.mean == pytest.approx(0.0)


def test_output_dying_in_window_does_not_follow(synth, tmp_path):
    points = drvpair.grid([50.0], states=("dxp",))

    def die(t, columns):
        # CKP_OUT stops after 5.1 ns, inside the last 4 cycles (4 to 6 ns)
        columns["v(ckp_out_1)"] = np.where(t > 5.1e-9, 0.0, columns["v(ckp_out_1)"])

    found = results(pair_record(synth, tmp_path, points, [(50.0, 50.0)], die), points)
    assert not found[0].follow
    assert "v(ckp_out_1)" in found[0].reason


def test_swapped_order_is_caught(synth, tmp_path):
    # Dp 35 < Dn 65: CKP_OUT must be high longer; both toggle but in the wrong order, either way round
    points = drvpair.grid([35.0, 65.0], states=("dxp",))
    outputs = [(64.0, 64.0), (35.0, 64.0), (64.0, 35.0), (36.0, 36.0)]
    found = results(pair_record(synth, tmp_path, points, outputs), points)
    assert [r.follow for r in found] == [True, False, False, True]
    assert "order wrong" in found[1].reason and "order wrong" in found[2].reason


def test_equal_inputs_bound(synth, tmp_path):
    points = drvpair.grid([50.0], equal=[45.0, 55.0], states=("dxp",))
    bound = drvpair.EQUAL_BOUND_PCT
    outputs = [(50.2, 50.2 + 0.5 * bound), (55.0, 55.0 + 2 * bound), (45.0, 45.0 - 2 * bound)]
    found = results(pair_record(synth, tmp_path, points, outputs), points)
    assert [r.follow for r in found] == [True, False, False]
    assert "equal inputs" in found[1].reason


def test_common_figures(synth, tmp_path):
    points = drvpair.grid([50.0], equal=[45.0, 55.0], states=("dxp",))
    outputs = [(50.0, 50.0), (54.0, 54.0), (48.0, 48.0)]
    found = results(pair_record(synth, tmp_path, points, outputs), points)
    lines, slope = drvpair.common_figures(found)
    # 45 % in gives 54 % out, 55 % in 48 %: -6 points over 10
    assert slope == pytest.approx(-0.6, abs=1e-6)
    assert "cm45_out_p_pct = 54.0000" in lines and "cm55_out_n_pct = 48.0000" in lines
    with pytest.raises(MeasureError, match="no equal-input point"):
        drvpair.common_figures(found[:2])


def test_missing_input_raises(synth, tmp_path):
    points = drvpair.grid([50.0], states=("dxp",))

    def drop(t, columns):
        del columns["v(ckn_s_1)"]

    path = pair_record(synth, tmp_path, points, [(50.0, 50.0)], drop)
    with pytest.raises(MeasureError, match="ckn_s_1"):
        results(path, points)


def test_garbled_input_raises(synth, tmp_path):
    points = drvpair.grid([50.0], states=("dxp",))

    def nan(t, columns):
        columns["v(ckp_s_1)"] = np.where(t > 3e-9, np.nan, columns["v(ckp_s_1)"])

    with pytest.raises(MeasureError, match="NaN"):
        results(pair_record(synth, tmp_path, points, [(50.0, 50.0)], nan), points)

    def flat(t, columns):
        columns["v(ckp_s_1)"] = np.full_like(t, VDD)

    with pytest.raises(MeasureError, match="does not toggle"):
        results(pair_record(synth, tmp_path, points, [(50.0, 50.0)], flat, "flat.raw"), points)


def test_input_off_grid_raises(synth, tmp_path):
    # a deck whose CKP_S is 40 % high while the point claims 50 %
    points = drvpair.grid([50.0], states=("dxp",))

    def wrong(t, columns):
        columns["v(ckp_s_1)"] = wave(synth, t, -PERIOD, 40.0)

    with pytest.raises(MeasureError, match="not the grid's 50"):
        results(pair_record(synth, tmp_path, points, [(50.0, 50.0)], wrong), points)


def test_short_record_raises(synth, tmp_path):
    points = drvpair.grid([50.0], states=("dxp",))
    path = pair_record(synth, tmp_path, points, [(50.0, 50.0)])
    with pytest.raises(MeasureError, match="whole periods"):
        drvpair.read(path, VDD, FIN, points, window=13)


def test_period_cycles_known_answer(synth):
    # 30 % duty whose edges land on the cycle boundaries: the window shifts, the count and duty stay exact
    t = synth.grid(6e-9, seed=3)
    v = wave(synth, t, 0.0, 30.0)
    cycles = drvpair.period_cycles(t, v, VDD / 2, PERIOD, 2e-9, 4)
    assert cycles.toggles
    assert np.allclose(cycles.duty, 30.0, atol=1e-6)
    # duty twice as high and a per-cycle change are both seen
    v2 = wave(synth, t, 0.0, [30.0, 30.0, 30.0, 30.0, 60.0, 30.0, 30.0, 30.0, 30.0, 30.0, 30.0, 30.0, 30.0])
    cycles = drvpair.period_cycles(t, v2, VDD / 2, PERIOD, 2e-9, 4)
    assert sorted(np.round(cycles.duty, 6)) == [30.0, 30.0, 30.0, 60.0]
    with pytest.raises(MeasureError, match="outside the record"):
        drvpair.period_cycles(t, v, VDD / 2, PERIOD, 5e-9, 4)
    with pytest.raises(MeasureError, match="differ in shape"):
        drvpair.period_cycles(t, v[:-1], VDD / 2, PERIOD, 2e-9, 4)


def test_judge_rejects_bad_duty():
    cycles = drvpair.Cycles("x", np.zeros(4), np.ones(4, int), np.ones(4, int), np.full(4, 50.0))
    with pytest.raises(MeasureError, match="not a duty"):
        drvpair.judge(100.0, 50.0, cycles, cycles)
