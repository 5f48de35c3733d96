"""Control converter figures (moidc.vtoi) on sweeps with known answers."""

import os
import subprocess
import sys

import numpy as np
import pytest

from moidc import raw
from moidc.vtoi import VtoiError, figures, from_record

VDD = 1.2
VREF = 0.63
VC = np.linspace(0.0, VDD, 241)
I0 = 200e-6


def linear(x_per_v=2.0, sum_of=lambda vc: np.full_like(vc, 2 * I0)):
    """Feet that split a sum by x = x_per_v (VC - VREF), clipped to +-1."""
    x = np.clip(x_per_v * (VC - VREF), -1.0, 1.0)
    total = sum_of(VC)
    return total * (1 - x) / 2, total * (1 + x) / 2


def test_kept_sum_has_no_error_and_known_ends():
    i_f, i_c = linear()
    found = figures(VC, i_f, i_c, VREF, VDD)
    assert found["vtoi_sum_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["i0_ua"] == pytest.approx(200.0, rel=1e-9)
    # x at 0.3 V: 2 (0.3 - 0.63) = -0.66; at 0.95 V: +0.64
    assert found["x_lo"] == pytest.approx(-0.66, abs=1e-9)
    assert found["x_hi"] == pytest.approx(0.64, abs=1e-9)
    # the least foot current is I_C at the low end, 2 I0 (1 - 0.66) / 2, under I_F's 2 I0 (1 - 0.64) / 2 at the high end
    assert found["least_foot_ua"] == pytest.approx(200.0 * 0.34, rel=1e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_sum_error_is_the_largest_either_way(sign):
    # the sum falls by 30 % of 2 I0 per volt above VREF on one side and rises by 10 % per volt on the other
    def total(vc):
        d = vc - VREF
        return 2 * I0 * (1 + np.where(sign * d > 0, -0.3 * np.abs(d), 0.1 * np.abs(d)))
    found = figures(VC, *linear(sum_of=total), VREF, VDD)
    # at 0.2 V from VREF: -6 % on the falling side, +2 % on the other
    assert found["vtoi_sum_pct"] == pytest.approx(6.0, rel=1e-6)
    assert found["sum_signed_pct"] == pytest.approx(-6.0, rel=1e-6)


def test_rising_sum_reads_positive():
    found = figures(VC, *linear(sum_of=lambda vc: 2 * I0 * (1 + 0.5 * (vc - VREF))), VREF, VDD)
    assert found["sum_signed_pct"] == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("smaller", ["f", "c"])
def test_least_foot_in_both_orders(smaller):
    # one foot held at 50 uA over the whole sweep, the other at 300 uA
    low, high = np.full_like(VC, 50e-6), np.full_like(VC, 300e-6)
    i_f, i_c = (low, high) if smaller == "f" else (high, low)
    found = figures(VC, i_f, i_c, VREF, VDD)
    assert found["least_foot_ua"] == pytest.approx(50.0, rel=1e-9)
    assert found["x_lo"] == pytest.approx(250.0 / 350.0 * (1 if smaller == "f" else -1), rel=1e-9)


def test_swapped_feet_flip_x():
    i_f, i_c = linear()
    straight = figures(VC, i_f, i_c, VREF, VDD)
    swapped = figures(VC, i_c, i_f, VREF, VDD)
    assert swapped["x_lo"] == pytest.approx(-straight["x_lo"], abs=1e-12)
    assert swapped["vtoi_sum_pct"] == pytest.approx(straight["vtoi_sum_pct"], abs=1e-12)


def test_bad_sweeps_fail():
    i_f, i_c = linear()
    with pytest.raises(VtoiError, match="does not reach"):
        figures(VC[VC < 0.9], i_f[VC < 0.9], i_c[VC < 0.9], VREF, VDD)
    with pytest.raises(VtoiError, match="rise at every point"):
        figures(VC[::-1], i_f, i_c, VREF, VDD)
    bad = i_f.copy()
    bad[100] = np.nan
    with pytest.raises(VtoiError, match="NaN"):
        figures(VC, bad, i_c, VREF, VDD)
    with pytest.raises(VtoiError, match="current sign"):
        figures(VC, -i_f, i_c, VREF, VDD)
    with pytest.raises(VtoiError, match="points"):
        figures(VC, i_f[:-1], i_c, VREF, VDD)
    with pytest.raises(VtoiError, match="no foot current"):
        figures(VC, 0 * i_f, 0 * i_c, VREF, VDD)


def write_record(path, names):
    i_f, i_c = linear()
    columns = {"v(v-sweep)": VC, "v(vc)": VC, "v(vref)": np.full_like(VC, VREF), "i(vmf)": i_f, "i(vmc)": i_c}
    raw.write(path, names, [columns[name] for name in names])


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD),
                       PYTHONPATH=os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    return subprocess.run([sys.executable, "-m", "moidc.vtoi"], capture_output=True, text=True, env=environment,
                          timeout=60)


def test_record_and_command(tmp_path):
    write_record(tmp_path / "vtoi.raw", ["v(v-sweep)", "v(vc)", "v(vref)", "i(vmf)", "i(vmc)"])
    found = from_record(raw.read(tmp_path / "vtoi.raw"), VDD)
    assert found["vref"] == pytest.approx(VREF) and found["vtoi_sum_pct"] == pytest.approx(0.0, abs=1e-9)
    run = run_main(tmp_path)
    assert run.returncode == 0, run.stderr
    assert "vtoi_sum_pct = 0.000" in run.stdout.splitlines()


def test_missing_vector_and_file_fail(tmp_path):
    write_record(tmp_path / "vtoi.raw", ["v(v-sweep)", "v(vc)", "v(vref)", "i(vmf)"])
    run = run_main(tmp_path)
    assert run.returncode == 2 and "lacks i(vmc)" in run.stderr
    (tmp_path / "vtoi.raw").unlink()
    run = run_main(tmp_path)
    assert run.returncode == 2 and run.stdout == ""


def test_plot_command(tmp_path):
    write_record(tmp_path / "vtoi.raw", ["v(v-sweep)", "v(vc)", "v(vref)", "i(vmf)", "i(vmc)"])
    environment = dict(os.environ, PYTHONPATH=os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    out = tmp_path / "vtoi.png"

    def plot(*items):
        return subprocess.run([sys.executable, "-m", "moidc.vtoi", "--plot", str(out), *items], capture_output=True,
                              text=True, env=environment, timeout=120)

    run = plot(f"tt:{tmp_path}")
    assert run.returncode == 0, run.stderr
    assert out.stat().st_size > 0
    for bad in (f"nokit:{tmp_path}", str(tmp_path), f"tt:{tmp_path / 'none'}"):
        assert plot(bad).returncode == 2
