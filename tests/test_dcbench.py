"""DC trim bench: netlist rewrite and crossing."""

import numpy as np
import pytest

from moidc import dcbench, spice, trim

TOP = """* macro
.subckt moidc CKP_IN CKN_IN CKP_OUT CKN_OUT EN T4 T3 T2 T1 T0 IBIAS VDD VSS
XBIAS IBIAS IAMP IREF ICTL VDD VSS moidc_bias
XCORE CKP_IN CKN_IN CKP_S CKN_S CKP_OUT CKN_OUT SNM SNP VC IAMP ICTL EN VREF VDD VSS moidc_core
XDRVP CKP_S CKP_OUT DXN DXP VDD VSS moidc_drv
.ends moidc
"""


def test_dc_top_moves_only_the_sense_ends():
    out = dcbench.dc_top(TOP).splitlines()
    assert out[1].endswith("VDD VSS SENSEP SENSEN") and out[1].startswith(".subckt moidc_dc ")
    assert out[3] == "XCORE CKP_IN CKN_IN CKP_S CKN_S SENSEP SENSEN SNM SNP VC IAMP ICTL EN VREF VDD VSS moidc_core"
    assert out[2] == TOP.splitlines()[2] and out[4] == TOP.splitlines()[4]
    assert out[-1] == ".ends moidc_dc"


def test_dc_top_of_the_real_macro_keeps_device_order():
    text = dcbench.TOP.read_text()
    rewritten = dcbench.dc_top(text)
    def names(body):
        return [line.split()[0] for line in body.splitlines() if line and line[0] in "XxCc"]

    assert names(text) == names(rewritten)


def test_dc_top_refuses_a_core_not_sensing_the_outputs():
    with pytest.raises(spice.SpiceError):
        dcbench.dc_top(TOP.replace("CKP_OUT CKN_OUT SNM", "CKN_OUT CKP_OUT SNM"))


@pytest.mark.parametrize("code, levels", [(0, "00000"), (5, "00101"), (-12, "11100"), (15, "01111")])
def test_code_sources(code, levels):
    lines = dcbench.code_sources(code).splitlines()
    assert [line.split()[0] for line in lines] == ["VT4", "VT3", "VT2", "VT1", "VT0"]
    assert "".join(line.split()[3][1] for line in lines) == levels


def test_crossing_interpolated():
    dv = np.linspace(-0.03, 0.03, 601)
    # falling through zero at +4.2 mV, as VC does when SENSEP rises
    assert dcbench.find_crossing(dv, -(dv - 0.0042) * 500) == pytest.approx(0.0042, abs=1e-7)
    assert dcbench.find_crossing(dv, (dv + 0.0117) * 80) == pytest.approx(-0.0117, abs=1e-7)


def test_no_crossing_is_an_error():
    dv = np.linspace(-0.03, 0.03, 601)
    with pytest.raises(trim.TrimError, match="no crossing"):
        dcbench.find_crossing(dv, np.full_like(dv, 0.4))


def test_two_crossings_are_undecided():
    dv = np.linspace(-0.03, 0.03, 601)
    with pytest.raises(trim.TrimError, match="undecided"):
        dcbench.find_crossing(dv, (dv - 0.01) * (dv + 0.01))


def test_garbled_sweep_fails():
    dv = np.linspace(-0.03, 0.03, 5)
    with pytest.raises(trim.TrimError):
        dcbench.find_crossing(dv, np.array([1.0, np.nan, -1.0, -1.0, -1.0]))
    with pytest.raises(trim.TrimError):
        dcbench.find_crossing(dv, np.array([1.0, -1.0]))


def test_fingerprint_read():
    log = "@xdut.a.nsg13_lv_pmos[delvto] = -8.39923e-04\nnoise\n@xdut.b.nsg13_lv_pmos[delvto] = 1.2e-03\n"
    assert dcbench.read_fingerprint(log) == {"xdut.a.nsg13_lv_pmos": "-8.39923e-04", "xdut.b.nsg13_lv_pmos": "1.2e-03"}


def swapped_top():
    """The macro with its bias and core instances in the other order."""
    lines = dcbench.TOP.read_text().splitlines()
    bias = next(i for i, line in enumerate(lines) if line.startswith("XBIAS"))
    core = next(i for i, line in enumerate(lines) if line.startswith("XCORE"))
    lines[bias], lines[core] = lines[core], lines[bias]
    return "\n".join(lines) + "\n"


def test_same_deck_same_draw_reordered_deck_other_draw(tmp_path):
    chosen = spice.corner("tt")
    print("running the DC bench three times at seed 5")
    first = dcbench.DcBench(spice.Setup.from_corner(chosen, tmp_path / "a", seed=5))
    again = dcbench.DcBench(spice.Setup.from_corner(chosen, tmp_path / "b", seed=5))
    reordered = dcbench.DcBench(spice.Setup.from_corner(chosen, tmp_path / "c", seed=5), swapped_top())
    for bench in (first, again, reordered):
        bench.sign_at(0)
    assert first.fingerprint == again.fingerprint
    assert first.fingerprint != reordered.fingerprint


def test_step_from_full_scale_crossings():
    # 0.1 % of duty per code at 1.2 V is 2.4 mV of differential input per code
    assert dcbench.step_pct(-0.036, 0.036, 1.2) == pytest.approx(0.1)
    assert dcbench.step_pct(-0.036, 0.036, 1.08) == pytest.approx(0.1 * 1.2 / 1.08)
    # a DAC steering the wrong way gives a negative step, outside any positive bound
    assert dcbench.step_pct(0.036, -0.036, 1.2) == pytest.approx(-0.1)
