"""Lock picture series from a loop record."""

import numpy as np
import pytest

from moidc import lockplot, measure, raw


def _record(path, synth, duty_p, duty_n, names=("v(ckp_out)", "v(ckn_out)", "v(en)", "v(xdut.vc)", "v(xdut.vref)")):
    vdd, period, t_en = 1.2, synth.period, 5.05e-9
    cycles = 40
    rises_p = 100e-12 + period * np.arange(cycles)
    rises_n = rises_p + period / 2
    t = synth.grid(rises_p[-1] + period, seed=3)
    waves = {
        "v(ckp_out)": synth.clock(t, rises_p, rises_p + duty_p / 100 * period, vdd),
        "v(ckn_out)": synth.clock(t, rises_n, rises_n + duty_n / 100 * period, vdd),
        "v(en)": np.interp(t, [0, t_en - 15e-12, t_en + 15e-12, t[-1]], [0, 0, vdd, vdd]),
        "v(xdut.vc)": np.full_like(t, 0.7),
        "v(xdut.vref)": np.full_like(t, 0.63),
    }
    raw.write(path, ["time", *names], [t] + [waves[name] for name in names])
    return raw.read(path), t_en


def test_series_duty_and_time_from_en(tmp_path, synth):
    record, t_en = _record(tmp_path / "loop.raw", synth, 40.0, 65.0)
    series = lockplot.lock_series(record, 1.2)
    # unequal duties keep their own outputs
    assert np.allclose(series["duty_p"], 40.0, atol=0.05)
    assert np.allclose(series["duty_n"], 65.0, atol=0.05)
    assert series["t_en"] == pytest.approx(t_en, abs=1e-12)
    # cycle times count from EN, so the first cycle starts before zero
    assert series["t_p_ns"][0] == pytest.approx((100e-12 - t_en) * 1e9, abs=1e-3)
    assert series["t_n_ns"][0] - series["t_p_ns"][0] == pytest.approx(synth.period / 2 * 1e9, abs=1e-3)


def test_swapped_outputs_swap_series(tmp_path, synth):
    record, _ = _record(tmp_path / "loop.raw", synth, 65.0, 40.0)
    series = lockplot.lock_series(record, 1.2)
    assert np.allclose(series["duty_p"], 65.0, atol=0.05)
    assert np.allclose(series["duty_n"], 40.0, atol=0.05)


def test_missing_vector_fails(tmp_path, synth):
    record, _ = _record(tmp_path / "loop.raw", synth, 40.0, 60.0, names=("v(ckp_out)", "v(ckn_out)", "v(en)", "v(xdut.vc)"))
    with pytest.raises(raw.RawError):
        lockplot.lock_series(record, 1.2)


def test_truncated_file_fails(tmp_path, synth):
    path = tmp_path / "loop.raw"
    _record(path, synth, 40.0, 60.0)
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) // 2])
    assert lockplot.main([str(path), str(tmp_path / "out.png"), "--vdd", "1.2"]) == 2


def test_picture_written(tmp_path, synth):
    path = tmp_path / "loop.raw"
    _record(path, synth, 40.0, 60.0)
    out = tmp_path / "lock.png"
    assert lockplot.main([str(path), str(out), "--vdd", "1.2"]) == 0
    assert out.stat().st_size > 1000


def test_no_enable_edge_fails(tmp_path, synth):
    record, _ = _record(tmp_path / "loop.raw", synth, 40.0, 60.0)
    record.data[record.names.index("v(en)")] = np.zeros_like(record.time)
    with pytest.raises(measure.MeasureError):
        lockplot.lock_series(record, 1.2)
