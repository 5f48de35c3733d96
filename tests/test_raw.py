"""Raw-file reader."""

import shutil
import subprocess

import numpy as np
import pytest

from moidc import raw
from moidc.raw import RawError

RC_DECK = """* rc low-pass, raw-file formats
V1 a 0 DC 0 AC 1 PULSE(0 1.2 100p 30p 30p 188.5p 500p)
R1 a b 1k
C1 b 0 100f
.control
set num_threads=1
tran 2p 10n 0 2p
write tran_binary.raw v(a) v(b) i(v1)
set filetype=ascii
write tran_ascii.raw v(a) v(b) i(v1)
ac dec 10 1e6 1e11
write ac_ascii.raw v(a) v(b)
set filetype=binary
write ac_binary.raw v(a) v(b)
op
write multi.raw v(a) v(b)
set appendwrite
tran 2p 2n 0 2p
write multi.raw v(a) v(b)
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_files(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is a required tool of the project and is not on PATH"
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / "rc.sp").write_text(RC_DECK)
    run = subprocess.run([ngspice, "-b", "rc.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


def test_ngspice_binary_and_ascii_agree(ngspice_files):
    binary = raw.read(ngspice_files / "tran_binary.raw")
    ascii_ = raw.read(ngspice_files / "tran_ascii.raw")
    assert binary.plotname == ascii_.plotname == "Transient Analysis"
    assert binary.flags == ("real",)
    assert binary.names == ["time", "v(a)", "v(b)", "i(v1)"]
    assert binary.types == ["time", "voltage", "voltage", "current"]
    assert binary.points == ascii_.points > 1000
    for name in binary.names:
        assert np.allclose(binary[name], ascii_[name], rtol=1e-14, atol=1e-30)
    assert binary.time[-1] == pytest.approx(10e-9)
    assert np.all(np.diff(binary.time) > 0)
    # Source current is negative while the source drives the RC.
    assert np.min(binary["i(v1)"]) < -1e-4


def test_ngspice_ac_complex(ngspice_files):
    for name in ("ac_binary.raw", "ac_ascii.raw"):
        plot = raw.read(ngspice_files / name)
        assert plot.complex and plot.plotname == "AC Analysis"
        frequency = plot.frequency
        assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e11)
        expected = 1.0 / (1.0 + 2j * np.pi * frequency * 1e3 * 100e-15)
        assert np.allclose(plot["v(b)"], expected, rtol=1e-9)
        assert np.allclose(plot["V(A)"], 1.0)


def test_ngspice_multiple_plots(ngspice_files):
    plots = raw.read_all(ngspice_files / "multi.raw")
    assert [plot.plotname for plot in plots] == ["Operating Point", "Transient Analysis"]
    assert plots[0].points == 1 and plots[0]["v(a)"][0] == 0.0
    last = raw.read(ngspice_files / "multi.raw")
    assert last.plotname == "Transient Analysis" and last.time[-1] == pytest.approx(2e-9)


def test_ngspice_pulse_duty_is_exact(ngspice_files):
    from moidc.measure import cycle_duty

    plot = raw.read(ngspice_files / "tran_binary.raw")
    starts, duty = cycle_duty(plot.time, plot["v(a)"], 0.6)
    assert len(duty) == 19
    assert np.all(np.abs(duty - 43.7) < 1e-6)
    assert np.allclose(starts, 100e-12 + 15e-12 + 500e-12 * np.arange(19), atol=1e-18)


@pytest.mark.parametrize("binary", [True, False])
def test_write_read_round_trip(tmp_path, binary):
    t = np.linspace(0, 1e-9, 7)
    columns = [t, np.sin(t * 1e9), -1e-3 * np.cos(t * 1e9)]
    path = tmp_path / "round.raw"
    raw.write(path, ["time", "v(CKP_OUT)", "i(vdd_src)"], columns, binary=binary)
    plot = raw.read(path)
    assert plot.names == ["time", "v(CKP_OUT)", "i(vdd_src)"]
    assert plot.types == ["time", "voltage", "current"]
    assert np.array_equal(plot.time, t)
    assert np.array_equal(plot["v(ckp_out)"], columns[1])
    assert np.array_equal(plot["I(VDD_SRC)"], columns[2])
    assert "V(Ckp_Out)" in plot and "v(ckn_out)" not in plot


@pytest.mark.parametrize("binary", [True, False])
def test_complex_round_trip(tmp_path, binary):
    frequency = np.array([1e6, 1e7, 1e8])
    gain = np.array([1 + 0.5j, -2 - 1e-3j, 3e-9 + 4j])
    path = tmp_path / "ac.raw"
    raw.write(path, ["frequency", "v(out)"], [frequency.astype(complex), gain], binary=binary)
    plot = raw.read(path)
    assert plot.complex
    assert np.array_equal(plot.frequency, frequency)
    assert np.array_equal(plot["v(out)"], gain)


def test_missing_vector_names_available(tmp_path):
    path = tmp_path / "a.raw"
    raw.write(path, ["time", "v(a)", "v(b)"], [np.arange(3.0), np.zeros(3), np.ones(3)])
    plot = raw.read(path)
    with pytest.raises(KeyError) as caught:
        plot["v(ckp_out)"]
    message = str(caught.value)
    assert "v(ckp_out)" in message and "time, v(a), v(b)" in message and "a.raw" in message
    assert isinstance(caught.value, RawError)


def _sample(tmp_path, binary=True, points=5):
    path = tmp_path / ("b.raw" if binary else "a.raw")
    t = np.arange(points) * 1e-12
    raw.write(path, ["time", "v(a)"], [t, 0.1 * np.arange(points)], binary=binary)
    return path


def _expect(path, *words):
    with pytest.raises(RawError) as caught:
        raw.read(path)
    message = str(caught.value)
    assert str(path) in message
    for word in words:
        assert word in message, message


def test_missing_file(tmp_path):
    _expect(tmp_path / "absent.raw", "cannot open")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    _expect(path, "empty file")


def test_truncated_binary(tmp_path):
    path = _sample(tmp_path)
    blob = path.read_bytes()
    path.write_bytes(blob[:-9])
    _expect(path, "truncated binary data", "5 points x 2 variables")


def test_truncated_ascii(tmp_path):
    path = _sample(tmp_path, binary=False)
    text = path.read_text()
    path.write_text(text[: text.rindex(" 4\t")])
    _expect(path, "truncated ASCII data")


def test_header_cut_before_data(tmp_path):
    path = _sample(tmp_path)
    blob = path.read_bytes()
    path.write_bytes(blob[: blob.index(b"Variables:")])
    _expect(path, "header ends before")


def test_garbled_header_line(tmp_path):
    path = _sample(tmp_path)
    blob = path.read_bytes()
    path.write_bytes(blob.replace(b"No. Points: 5", b"\x13\x37 garbage"))
    _expect(path, "garbled header line")


def test_garbled_start(tmp_path):
    path = tmp_path / "junk.raw"
    path.write_bytes(b"\x00\x01binary junk: not a raw file\n" * 4)
    _expect(path, "garbled header line")


def test_header_missing_field(tmp_path):
    path = _sample(tmp_path)
    blob = path.read_bytes()
    path.write_bytes(blob.replace(b"Plotname: Transient Analysis\n", b""))
    _expect(path, "lacks the Plotname field")


def test_points_not_a_count(tmp_path):
    path = _sample(tmp_path)
    path.write_bytes(path.read_bytes().replace(b"No. Points: 5", b"No. Points: five"))
    _expect(path, "No. Points is not a count")


def test_variable_count_mismatch(tmp_path):
    path = _sample(tmp_path)
    path.write_bytes(path.read_bytes().replace(b"No. Variables: 2", b"No. Variables: 3"))
    _expect(path, "No. Variables is 3 but the Variables list has 2 entries")


def test_garbled_variable_line(tmp_path):
    path = _sample(tmp_path)
    path.write_bytes(path.read_bytes().replace(b"\t1\tv(a)\tvoltage", b"\t7\tv(a)\tvoltage"))
    _expect(path, "garbled variable line 1")


@pytest.mark.parametrize("flags", [b"Flags: float", b"Flags: real complex", b"Flags: padded"])
def test_bad_flags(tmp_path, flags):
    path = _sample(tmp_path)
    path.write_bytes(path.read_bytes().replace(b"Flags: real", flags))
    _expect(path, "lag")


@pytest.mark.parametrize("flags", [b"Flags: real unpadded", b"Flags: real double", b"Flags: REAL padded"])
def test_accepted_flags(tmp_path, flags):
    path = _sample(tmp_path)
    path.write_bytes(path.read_bytes().replace(b"Flags: real", flags))
    assert np.array_equal(raw.read(path)["v(a)"], 0.1 * np.arange(5))


def test_non_numeric_ascii(tmp_path):
    path = _sample(tmp_path, binary=False)
    text = path.read_text()
    lines = text.splitlines()
    row = next(k for k, line in enumerate(lines) if line.startswith(" 3\t"))
    lines[row + 1] = "\t3.0e-1x"
    path.write_text("\n".join(lines) + "\n")
    _expect(path, "non-numeric value '3.0e-1x' at point 3, variable 1")


def test_ascii_wrong_index(tmp_path):
    path = _sample(tmp_path, binary=False)
    path.write_text(path.read_text().replace(" 2\t", " 9\t"))
    _expect(path, "point 2 has index field '9'")


def test_non_monotonic_time(tmp_path):
    path = tmp_path / "back.raw"
    raw.write(path, ["time", "v(a)"], [np.array([0.0, 1e-12, 3e-12, 2e-12, 4e-12]), np.zeros(5)])
    _expect(path, "time not monotonic at point 3")


def test_trailing_bytes(tmp_path):
    path = _sample(tmp_path)
    path.write_bytes(path.read_bytes() + b"\x01\x02\x03")
    _expect(path, "unexpected bytes after plot 1")


def test_short_data_with_true_header_count(tmp_path):
    # A run stopped early: header claims 5 points, data holds 3.
    path = _sample(tmp_path, points=3)
    path.write_bytes(path.read_bytes().replace(b"No. Points: 3", b"No. Points: 5"))
    _expect(path, "truncated binary data: 48 bytes")
