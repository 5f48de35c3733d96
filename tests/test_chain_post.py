"""Chain bench post on synthetic records."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from moidc import raw

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("chain_post", ROOT / "benches" / "chain_post.py")
chain_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chain_post)

PERIOD = 500e-12
EDGE = 20e-12


def clock(t, high, vdd, delay=0.0):
    """Trapezoid clock of known high time at VDD/2."""
    phase = np.mod(t - delay, PERIOD)
    rise = np.clip((phase + EDGE / 2) / EDGE, 0, 1)
    fall = np.clip((phase - high + EDGE / 2) / EDGE, 0, 1)
    wave = rise - fall
    wave[phase > PERIOD - EDGE / 2] = np.clip((phase[phase > PERIOD - EDGE / 2] - PERIOD + EDGE / 2) / EDGE, 0, 1)
    return vdd * wave


def record(tmp_path, high_p, high_n, vdd=1.2, names=None, cycles=12):
    t = np.arange(0, cycles * PERIOD, 0.5e-12)
    columns = {
        "time": t,
        "v(ckp_out)": clock(t, high_p, vdd, 100e-12),
        "v(ckn_out)": clock(t, high_n, vdd, 100e-12 + high_p),
        "v(vbn)": np.full_like(t, 0.61),
        "v(vdd)": np.full_like(t, vdd),
        "i(vddc)": np.full_like(t, -0.25e-3),
        "i(vddd)": np.full_like(t, -0.5e-3),
        "i(vdd)": np.full_like(t, -50e-6),
    }
    names = names or list(columns)
    path = tmp_path / "chain.raw"
    raw.write(path, names, [columns[n] for n in names])
    return path


def test_known_high_times(tmp_path):
    found = chain_post.figures(raw.read(record(tmp_path, 260e-12, 230e-12)))
    assert found["hightime_p_ps"] == pytest.approx(260, abs=0.5)
    assert found["hightime_n_ps"] == pytest.approx(230, abs=0.5)
    assert found["duty_p_pct"] == pytest.approx(52, abs=0.1)
    assert found["duty_n_pct"] == pytest.approx(46, abs=0.1)
    assert found["common_pct"] == pytest.approx(-1, abs=0.1)
    assert found["vbn"] == pytest.approx(0.61)
    assert found["power_chain_mw"] == pytest.approx(0.3, rel=1e-3)
    assert found["power_drv_mw"] == pytest.approx(0.6, rel=1e-3)


def test_shortest_phase_either_order(tmp_path):
    a = chain_post.figures(raw.read(record(tmp_path, 180e-12, 300e-12)))
    b = chain_post.figures(raw.read(record(tmp_path, 300e-12, 180e-12)))
    assert a["shortest_phase_ps"] == pytest.approx(180, abs=0.5)
    assert b["shortest_phase_ps"] == pytest.approx(180, abs=0.5)
    c = chain_post.figures(raw.read(record(tmp_path, 340e-12, 250e-12)))
    assert c["shortest_phase_ps"] == pytest.approx(160, abs=0.5)


def test_threshold_follows_supply(tmp_path):
    found = chain_post.figures(raw.read(record(tmp_path, 250e-12, 250e-12, vdd=1.08)))
    assert found["hightime_p_ps"] == pytest.approx(250, abs=0.5)
    # a wrong supply moves the threshold and shortens the high time
    shifted = chain_post.figures(raw.read(record(tmp_path, 250e-12, 250e-12, vdd=1.08)), vdd=1.32)
    assert shifted["hightime_p_ps"] < 249


def test_missing_vector_fails(tmp_path):
    path = record(tmp_path, 250e-12, 250e-12, names=["time", "v(ckp_out)", "v(vbn)", "v(vdd)"])
    with pytest.raises(raw.RawError):
        chain_post.figures(raw.read(path))


def test_flat_output_fails(tmp_path):
    t = np.arange(0, 6e-9, 1e-12)
    path = tmp_path / "flat.raw"
    raw.write(path, ["time", "v(ckp_out)", "v(ckn_out)", "v(vbn)", "v(vdd)"],
              [t, np.zeros_like(t), np.full_like(t, 1.2), np.full_like(t, 0.6), np.full_like(t, 1.2)])
    with pytest.raises(chain_post.MeasureError):
        chain_post.figures(raw.read(path))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: x\nPlotname: y\nNo. Points: 3\nBinary:\n\x00\x01")
    assert chain_post.main([str(path)]) != 0
