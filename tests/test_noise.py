"""Jitter estimate: band integration, device noise, slews and their combination."""

import math

import numpy as np
import pytest

from moidc import noise, raw
from moidc.noise import NoiseError, Stage

FREQUENCY = np.logspace(3, 10, 141)


def spectrum(path, devices, total=None, drop=()):
    """A .noise spectrum plot: devices maps a device name to its sources' densities (V/sqrt(Hz))."""
    names, columns = ["frequency"], [FREQUENCY]
    power = np.zeros_like(FREQUENCY)
    for device, sources in devices.items():
        device_power = sum(np.asarray(density) ** 2 for density in sources.values())
        power = power + device_power
        names.append(f"onoise_{device}")
        columns.append(np.sqrt(device_power))
        for source, density in sources.items():
            names.append(f"onoise_{device}_{source}")
            columns.append(np.asarray(density, dtype=float))
    names.append("onoise_spectrum")
    columns.append(np.sqrt(power) if total is None else total)
    kept = [index for index, name in enumerate(names) if name not in drop]
    raw.write(path, [names[i] for i in kept], [columns[i] for i in kept], plotname="Noise Spectral Density Curves")
    return path


def white(level):
    return np.full_like(FREQUENCY, level)


def test_band_power_of_white_noise():
    assert noise.band_power(FREQUENCY, white(1e-16), 1e3, 1e10) == pytest.approx(1e-16 * (1e10 - 1e3), rel=1e-9)


def test_band_power_of_flicker_noise_between_analysis_points():
    density = 1e-10 / FREQUENCY
    assert noise.band_power(FREQUENCY, density, 5e6, 1e10) == pytest.approx(1e-10 * math.log(1e10 / 5e6), rel=1e-9)
    assert noise.band_power(FREQUENCY, density, 1e3, 1e10) == pytest.approx(1e-10 * math.log(1e7), rel=1e-9)


@pytest.mark.parametrize("low, high", [(100.0, 1e10), (1e3, 2e10), (1e6, 1e5)])
def test_band_power_outside_the_analysis_fails(low, high):
    with pytest.raises(NoiseError):
        noise.band_power(FREQUENCY, white(1e-16), low, high)


def test_device_spectra_and_own_stage(tmp_path):
    path = spectrum(
        tmp_path / "noise_xp.c1",
        {
            "n.xp.xc1.xmf.nsg13_lv_nmos": {"idid": white(3e-9), "flicker": 1e-4 / np.sqrt(FREQUENCY)},
            "n.xp.xb2.xm1.nsg13_lv_pmos": {"idid": white(5e-8)},
            "n.xctl.xrt.nr1": {"body": white(1e-9)},
            "rpi": {"thermal": white(2e-9), "1overf": white(0.0)},
        },
    )
    frequency, spectra = noise.device_spectra(raw.read(path))
    assert set(spectra) == {"xp.xc1.xmf.nsg13_lv_nmos", "xp.xb2.xm1.nsg13_lv_pmos", "xctl.xrt.nr1", "rpi"}
    own = noise.picked(spectra, ("xp.xc1.",))
    # A sum of two power laws is interpolated as one between analysis points: 1e-4 off on this grid
    expected = 9e-18 * (1e10 - 1e3) + 1e-8 * math.log(1e7)
    assert noise.band_power(frequency, own, 1e3, 1e10) == pytest.approx(expected, rel=1e-3)
    assert noise.picked(spectra, noise.SHARED) == pytest.approx(white(1e-18))


def test_stage_noise_in_both_bands(tmp_path):
    path = spectrum(tmp_path / "noise_dxp", {"n.xdp.xmp1.nsg13_lv_pmos": {"idid": white(1e-8)},
                                             "n.xbias.xmn0.nsg13_lv_nmos": {"idid": white(1e-10)}})
    own, shared = noise.stage_noise(path, ("xdp.xmp1.",))
    assert own["1k"] == pytest.approx(1e-8 * math.sqrt(1e10 - 1e3))
    assert own["5m"] == pytest.approx(1e-8 * math.sqrt(1e10 - 5e6))
    assert shared["5m"] == pytest.approx(1e-10 * math.sqrt(1e10 - 5e6))


def test_device_noise_that_does_not_add_up_fails(tmp_path):
    path = spectrum(tmp_path / "noise_x", {"n.xp.xc1.xmf.n": {"idid": white(3e-9)}}, total=white(6e-9))
    with pytest.raises(NoiseError, match="add up"):
        noise.device_spectra(raw.read(path))


def test_plot_without_total_or_devices_fails(tmp_path):
    path = spectrum(tmp_path / "noise_x", {"n.xp.xc1.xmf.n": {"idid": white(3e-9)}}, drop=("onoise_spectrum",))
    with pytest.raises(NoiseError):
        noise.device_spectra(raw.read(path))
    path = spectrum(tmp_path / "noise_y", {})
    with pytest.raises(NoiseError):
        noise.device_spectra(raw.read(path))


def test_no_device_of_the_stage_fails(tmp_path):
    path = spectrum(tmp_path / "noise_x", {"n.xp.xc1.xmf.n": {"idid": white(3e-9)}})
    _, spectra = noise.device_spectra(raw.read(path))
    with pytest.raises(NoiseError):
        noise.picked(spectra, ("xp.xc2.",))


def test_truncated_record_fails(tmp_path):
    path = spectrum(tmp_path / "noise_x", {"n.xp.xc1.xmf.n": {"idid": white(3e-9)}})
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(raw.RawError):
        noise.device_spectra(raw.read(path))


def trapezoid(rise, fall, period=500e-12, cycles=6, vdd=1.2):
    """Clock with linear edges of the given durations, sampled every 0.1 ps."""
    t = np.arange(0.0, cycles * period, 0.1e-12)
    phase = np.mod(t, period)
    high = period / 2
    v = np.clip(phase / rise, 0, 1)
    v = np.where(phase >= high, np.clip(1 - (phase - high) / fall, 0, 1), v)
    return t, vdd * v


def test_slews_tell_rising_from_falling():
    t, v = trapezoid(20e-12, 40e-12)
    rise, fall = noise.slews(t, v, 0.6, start=1e-9)
    assert rise == pytest.approx(1.2 / 20e-12, rel=1e-3)
    assert fall == pytest.approx(1.2 / 40e-12, rel=1e-3)
    t, v = trapezoid(40e-12, 20e-12)
    rise, fall = noise.slews(t, v, 0.6, start=1e-9)
    assert (rise, fall) == (pytest.approx(1.2 / 40e-12, rel=1e-3), pytest.approx(1.2 / 20e-12, rel=1e-3))


def test_slews_without_edges_fail():
    t = np.linspace(0, 3e-9, 3000)
    with pytest.raises(NoiseError):
        noise.slews(t, np.full_like(t, 1.2), 0.6)
    with pytest.raises(NoiseError):
        noise.slews(t, np.where(t > 2e-9, 1.2, 0.0), 0.6)


def test_stage_direction_alternates_back_from_the_output():
    assert noise.stage_rising(9, 10, True) is True
    assert noise.stage_rising(8, 10, True) is False
    assert noise.stage_rising(0, 10, True) is False
    assert noise.stage_rising(0, 10, False) is True
    with pytest.raises(NoiseError):
        noise.stage_rising(10, 10, True)


def test_edge_sigma_uses_the_slew_of_each_stage_edge():
    stages = [Stage("a", {"5m": 2e-3}, 20e9, 10e9), Stage("b", {"5m": 1e-3}, 40e9, 5e9)]
    # Output rising: b rises, a falls
    assert noise.edge_sigma(stages, "5m", True) == pytest.approx(math.hypot(2e-3 / 10e9, 1e-3 / 40e9))
    assert noise.edge_sigma(stages, "5m", False) == pytest.approx(math.hypot(2e-3 / 20e9, 1e-3 / 5e9))


def test_edge_sigma_counts_the_mirror_gates_coherently():
    stages = [Stage("a", {"5m": 3e-3}, 10e9, 10e9)]
    sigma = noise.edge_sigma(stages, "5m", True, shared_v=1e-3, shared_slew=10e9)
    assert sigma == pytest.approx(math.hypot(3e-3 / 10e9, 2 * 1e-3 / 10e9))
    with pytest.raises(NoiseError):
        noise.edge_sigma(stages, "5m", True, shared_v=1e-3)
    with pytest.raises(NoiseError):
        noise.edge_sigma([Stage("a", {"5m": 3e-3}, 0.0, 10e9)], "5m", True)


def test_duty_jitter_of_two_edges():
    sigma, pct = noise.duty_jitter(0.3e-12, 0.4e-12, 500e-12)
    assert sigma == pytest.approx(0.5e-12)
    assert pct == pytest.approx(0.1)
    with pytest.raises(NoiseError):
        noise.duty_jitter(-1e-12, 0.0, 500e-12)


def test_worst_in_either_order():
    assert noise.worst([("CKP_OUT", 0.4), ("CKN_OUT", 0.5)]) == ("CKN_OUT", 0.5)
    assert noise.worst([("CKN_OUT", 0.5), ("CKP_OUT", 0.4)]) == ("CKN_OUT", 0.5)
    with pytest.raises(NoiseError):
        noise.worst([])


def test_bias_point(tmp_path):
    good = tmp_path / "noise_bias_good"
    good.write_text(" 1.2e+00  6.01e-01  1.2e+00  1.2e+00  1.2e+00  6.28e-01\n")
    value, vdd = noise.read_bias(good)
    assert (value, vdd) == (0.601, 1.2)
    noise.check_bias("good", value, vdd)
    noise.check_bias("near", 0.71, 1.2)
    with pytest.raises(NoiseError):
        noise.check_bias("off", 0.73, 1.2)
    with pytest.raises(NoiseError):
        noise.check_bias("off", 0.47, 1.2)
    with pytest.raises(NoiseError):
        noise.check_bias("rail", 1.2, 1.2)
    garbled = tmp_path / "noise_bias_garbled"
    garbled.write_text("1.2 nan?\n")
    with pytest.raises(NoiseError):
        noise.read_bias(garbled)
    with pytest.raises(NoiseError):
        noise.read_bias(tmp_path / "missing")
