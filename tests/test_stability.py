"""Phase margin from injection runs."""

import numpy as np
import pytest
from scipy.optimize import brentq

from moidc import raw
from moidc import stability

FREQUENCY = np.logspace(1, 10, 721)
P1 = 1e3
P2 = 2e6


def two_pole(target_pm):
    """Gain K/((1+s/p1)(1+s/p2)) whose margin is target_pm degrees."""
    phase = lambda f: np.degrees(np.arctan(f / P1) + np.arctan(f / P2)) - (180.0 - target_pm)
    crossover = brentq(phase, P1, 1e3 * P2)
    gain = abs((1 + 1j * crossover / P1) * (1 + 1j * crossover / P2))
    return lambda f: gain / ((1 + 1j * f / P1) * (1 + 1j * f / P2))


def with_peak(loop, f0, height):
    """A resonant bump of the given height at f0."""
    def shaped(f):
        s = 1j * f / f0
        return loop(f) * (s * s + s / 0.5 + 1) / (s * s + s / (0.5 * height) + 1)
    return shaped


def true_margin(loop):
    """Margin from a dense grid, phase summed from each factor."""
    f = np.logspace(1, 10, 400001)
    magnitude = np.abs(loop(f))
    falling = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    k = falling[-1]
    phase = np.degrees(np.unwrap(np.angle(loop(f))))
    return 180.0 + phase[k]


def write_record(path, points, zo=1e3, cl=1e-12, gain_db=65.0):
    """Bench record: per point an operating point, a voltage and a current injection run.

    The amplifier drives the load ZL (cl) through zo, so the two injection ratios differ
    from the loop gain and only their combination gives it back.
    """
    s = 2j * np.pi * FREQUENCY
    zl = 1.0 / (s * cl)
    blobs = []
    for number, (vc, target, loop) in enumerate(points):
        t = loop(FREQUENCY)
        amplifier = t * (zo + zl) / zl
        tv = amplifier + zo / zl
        ti = (amplifier + 1) * zl / zo
        # voltage injection
        vc_v = -1.0 / (1.0 + tv)
        vca_v = vc_v + 1.0
        i_v = vc_v / zl
        # current injection
        i_load = 1.0 / (1.0 + ti)
        vc_i = i_load * zl
        i_i = i_load - 1.0
        inputs = vca_v / 10 ** (gain_db / 20)
        op = path.parent / f"op{number}.raw"
        raw.write(op, ["v(vc)", "v(vct)"], [np.array([vc]), np.array([target])], plotname="Operating Point")
        blobs.append(op.read_bytes())
        for name, columns in (("v", (vca_v, vc_v, inputs, i_v)), ("i", (vc_i, vc_i, 0 * inputs, i_i))):
            part = path.parent / f"ac{number}{name}.raw"
            vca, vcl, snp, current = columns
            raw.write(part, ["frequency", "v(vca)", "v(vc)", "v(snp)", "v(snm)", "i(vinj)"],
                      [FREQUENCY + 0j, vca, vcl, snp, 0 * snp, current], plotname="AC Analysis")
            blobs.append(part.read_bytes())
    path.write_bytes(b"".join(blobs))
    return path


def figures(text):
    return {name.strip(): float(value) for name, _, value in (line.partition("=") for line in text.splitlines()) if _}


def test_two_pole_loop_reads_sixty_degrees():
    loop = two_pole(60.0)
    margin = stability.phase_margin(FREQUENCY, loop(FREQUENCY))
    assert margin.pm_deg == pytest.approx(60.0, abs=1.0)


def test_forty_five_degrees_is_not_sixty():
    margin = stability.phase_margin(FREQUENCY, two_pole(45.0)(FREQUENCY))
    assert margin.pm_deg == pytest.approx(45.0, abs=1.0)


def test_middlebrook_undoes_the_loading(tmp_path):
    path = write_record(tmp_path / "pm.raw", [(0.55, 0.55, two_pole(60.0))])
    point = stability.read_points(path)[0]
    assert np.allclose(point.loop_gain, two_pole(60.0)(FREQUENCY), rtol=1e-9)
    assert stability.phase_margin(point.frequency, point.loop_gain).pm_deg == pytest.approx(60.0, abs=1.0)
    assert point.amplifier_gain_db == pytest.approx(65.0, abs=0.01)


def test_rising_then_falling_crossing_is_judged_at_the_falling_one():
    # high-pass feedback: the gain rises through 0 dB at low frequency, then falls
    def loop(f):
        amplifier = 1e3 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1.5e6))
        return amplifier * (1j * f / 1e5) / (1 + 1j * f / 1e5)
    gain = loop(FREQUENCY)
    magnitude_db = 20 * np.log10(np.abs(gain))
    assert magnitude_db[0] < 0 and magnitude_db.max() > 0
    margin = stability.phase_margin(FREQUENCY, gain)
    # a first-crossing reader would give about 180 + 90 deg here
    assert margin.crossover_hz > 1e5
    assert margin.pm_deg == pytest.approx(true_margin(loop), abs=1.0)
    assert margin.pm_deg < 120.0


def test_second_falling_crossing_wins():
    loop = with_peak(two_pole(80.0), 2e6, 40.0)
    magnitude = np.abs(loop(FREQUENCY))
    assert np.count_nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1)) == 2
    margin = stability.phase_margin(FREQUENCY, loop(FREQUENCY))
    assert margin.crossings == 2
    assert margin.crossover_hz > 2e6
    assert margin.pm_deg == pytest.approx(true_margin(loop), abs=1.0)
    early = FREQUENCY < 1e6
    first = stability.phase_margin(FREQUENCY[early], loop(FREQUENCY[early]))
    assert abs(first.pm_deg - margin.pm_deg) > 10.0


def test_gain_above_zero_db_at_the_end_fails():
    loop = lambda f: 1e3 / (1 + 1j * f / P1) + 2.0
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(FREQUENCY, loop(FREQUENCY))


def test_gain_never_above_zero_db_fails():
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / P1))


@pytest.mark.parametrize("order", [(70.0, 60.0), (60.0, 70.0)])
def test_report_prints_the_worst_point(tmp_path, capsys, order):
    points = [(0.30, 0.30, two_pole(order[0])), (0.95, 0.9502, two_pole(order[1]))]
    path = write_record(tmp_path / "pm.raw", points)
    assert stability.main([str(path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["pm_deg"] == pytest.approx(60.0, abs=1.0)
    assert found["vc_op"] == pytest.approx(0.95, abs=1e-4)


@pytest.mark.parametrize("gains", [(61.0, 66.0), (66.0, 61.0)])
def test_report_prints_the_lowest_gain(tmp_path, capsys, gains):
    first = write_record(tmp_path / "a.raw", [(0.3, 0.3, two_pole(60.0))], gain_db=gains[0])
    second = write_record(tmp_path / "b.raw", [(0.9, 0.9, two_pole(60.0))], gain_db=gains[1])
    path = tmp_path / "pm.raw"
    path.write_bytes(first.read_bytes() + second.read_bytes())
    assert stability.main([str(path)]) == 0
    assert figures(capsys.readouterr().out)["gain_db"] == pytest.approx(61.0, abs=0.01)


def test_vc_off_target_fails_without_figures(tmp_path, capsys):
    points = [(0.55, 0.55, two_pole(60.0)), (0.30, 0.32, two_pole(60.0))]
    path = write_record(tmp_path / "pm.raw", points)
    assert stability.main([str(path)]) != 0
    out = capsys.readouterr().out
    assert not {"pm_deg", "gain_db", "vc_op"} & set(figures(out.replace("error:", "")))


def test_missing_file_fails(tmp_path):
    assert stability.main([str(tmp_path / "absent.raw")]) != 0


def test_garbled_file_fails(tmp_path):
    path = write_record(tmp_path / "pm.raw", [(0.55, 0.55, two_pole(60.0))])
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) // 2])
    assert stability.main([str(path)]) != 0
    path.write_bytes(b"Title: x\nnot a raw file\n")
    assert stability.main([str(path)]) != 0


def test_record_without_current_run_fails(tmp_path):
    path = write_record(tmp_path / "pm.raw", [(0.55, 0.55, two_pole(60.0))])
    blobs = path.read_bytes().split(b"Title:")
    path.write_bytes(b"Title:" + b"Title:".join(blobs[1:3]))
    assert stability.main([str(path)]) != 0
