"""Deck composition and corner selection."""

import argparse

import pytest

from moidc import spice, tran


def test_kit_libraries_dropped_and_includes_inlined(tmp_path):
    level = tmp_path / "level.spice"
    level.write_text(".subckt level A B\nR1 A B 1k\n.ends\n")
    text = f".lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n.include {level.name}\nX1 a b level\n"
    out = spice.expand(text, base=tmp_path)
    assert "cornerMOSlv" not in out and "cornerRES" not in out
    assert ".subckt level A B" in out and "X1 a b level" in out


def test_missing_include_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not found"):
        spice.expand(".include nothing_here.spice\n", base=tmp_path)


def test_include_loop_fails(tmp_path):
    (tmp_path / "a.spice").write_text(".include b.spice\n")
    (tmp_path / "b.spice").write_text(".include a.spice\n")
    with pytest.raises(spice.SpiceError, match="loop"):
        spice.expand(".include a.spice\n", base=tmp_path)


CELLS = """.subckt shared A B
RCELL A B 1k
.ends shared
"""

LEVEL = """* a level with its own copy of a listed cell
.subckt shared A B
RLEVEL A B 2k
.ends shared
.subckt kept A B
XS A B shared
.ends
"""


def test_cell_defined_in_cells_and_include_is_taken_from_cells(tmp_path):
    (tmp_path / "level.spice").write_text(LEVEL)
    out = spice.expand(".include level.spice\nX1 a b kept\n", base=tmp_path, defined=spice.subckt_names(CELLS))
    assert "RLEVEL" not in out and ".subckt shared" not in out
    assert ".subckt kept A B" in out and "XS A B shared" in out and "X1 a b kept" in out


def test_include_keeps_every_subckt_when_cells_do_not_define_it(tmp_path):
    (tmp_path / "level.spice").write_text(LEVEL)
    out = spice.expand(".include level.spice\n", base=tmp_path, defined=spice.subckt_names(".subckt other A\n.ends\n"))
    assert "RLEVEL A B 2k" in out and ".subckt kept A B" in out


def test_loop_deck_takes_the_core_from_the_cells(tmp_path):
    ports = (spice.ROOT / "spice" / "moidc_core.spice").read_text().split(".subckt moidc_core", 1)[1].splitlines()[0]
    flat = f".subckt moidc_core{ports}\nRFLAT VDD VSS 1meg\n.ends moidc_core\n"
    setup = spice.Setup("* header", flat, spice.corner("tt"), tmp_path)
    out = setup.compose((spice.ROOT / "benches" / "loop.sp").read_text())
    assert out.lower().count(".subckt moidc_core ") == 1 and "RFLAT VDD VSS 1meg" in out
    assert "XINT SENSEP SENSEN" not in out
    assert ".subckt moidc_integ " in out and ".subckt moidc " in out


@pytest.mark.parametrize(
    "text, message",
    [
        (".subckt shared A B\nR1 A B 1k\n", "has no .ends"),
        (".subckt kept A B\nR1 A B 1k\n.ends\n.subckt shared A B\nR2 A B 1k\n", "has no .ends"),
        ("R1 A B 1k\n.ends\n", "no open .subckt"),
        (".subckt shared A B\nR1 A B 1k\n.ends other\n", "closes .subckt shared"),
    ],
)
def test_malformed_block_in_an_include_fails(tmp_path, text, message):
    (tmp_path / "level.spice").write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.expand(".include level.spice\n", base=tmp_path, defined=spice.subckt_names(CELLS))
    with pytest.raises(spice.SpiceError, match=message):
        spice.expand(".include level.spice\n", base=tmp_path)


def test_overrides_go_before_end():
    out = spice.with_overrides("title\nR1 a 0 1\n.end\n", {"fin": 8e8, "din": 0.6})
    lines = out.strip().splitlines()
    assert lines[-1] == ".end" and lines[-2] == ".param fin=800000000.0 din=0.6"


def test_locked_corners_read():
    known = spice.corners()
    assert (known["slow"].process, known["slow"].vdd, known["slow"].temp, known["slow"].res) == ("ss", 1.08, -40.0, "wcs")
    assert (known["fast"].process, known["fast"].vdd, known["fast"].temp, known["fast"].cap) == ("ff", 1.32, 105.0, "bcs")


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="unknown corner 'nokit'"):
        spice.corner("nokit")


def test_header_selects_corner_and_mismatch():
    text = spice.header(spice.corner("slow"), seed=7)
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text and "cap_wcs_mismatch" in text
    assert ".option seed=7" in text and ".temp -40" in text and ".param vdd=1.08" in text
    nominal = spice.header(spice.corner("tt"))
    assert "mismatch" not in nominal and "seed" not in nominal


def test_outside_spec_warns_both_ways():
    assert spice.corner("tt", vdd=1.5).outside_spec()
    assert spice.corner("tt", temp=-55).outside_spec()
    assert not spice.corner("tt", vdd=1.08, temp=105).outside_spec()


def test_figures_parsed():
    assert spice.figures("tpd_ps = 12.5\nnoise\nlocked = 1\n") == {"tpd_ps": 12.5, "locked": 1.0}


def test_log_errors_found():
    assert spice.log_errors("ok\nError: unknown subckt: x1 a b foo\n")
    assert spice.log_errors("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert not spice.log_errors("Note: no errors here\n")


def point(**values):
    base = dict(corner="tt", vdd=None, temp=None, fin=2e9, din=0.4, code=0)
    base.update(values)
    return argparse.Namespace(**base)


@pytest.mark.parametrize("din", [0.0, 1.0, -0.2, 1.4])
def test_tran_rejects_duty_outside_open_interval(din):
    with pytest.raises(spice.SpiceError, match="strictly between 0 and 1"):
        tran.checked(point(din=din))


def test_tran_rejects_unknown_corner():
    with pytest.raises(spice.SpiceError, match="nokit"):
        tran.checked(point(corner="nokit"))


def test_tran_warns_outside_spec_but_runs():
    _, notes = tran.checked(point(din=0.3, fin=3e9, vdd=1.4))
    assert len(notes) == 3
    _, notes = tran.checked(point(din=0.6, fin=0.8e9, corner="fast"))
    assert notes == []


RC_DECK = """rc deck
V1 a 0 1
R1 a b 1k
C1 b 0 1p
.tran 10p 2n
.control
run
{write}
.endc
.end
"""


def test_simulate_kept_moves_the_raw_file(tmp_path):
    setup = spice.Setup("", "", spice.corner("tt"), tmp_path)
    path = setup.simulate_kept("rc_one", RC_DECK.format(write="write rc.raw v(b)"), "rc.raw")
    assert path == tmp_path / "rc_one.raw" and path.is_file()
    assert not (tmp_path / "rc.raw").exists()


def test_simulate_kept_fails_without_a_raw_file(tmp_path):
    setup = spice.Setup("", "", spice.corner("tt"), tmp_path)
    (tmp_path / "rc.raw").write_text("a stale file from an earlier run")
    with pytest.raises(spice.SpiceError, match="wrote no rc.raw"):
        setup.simulate_kept("rc_two", RC_DECK.format(write="* no write"), "rc.raw")
