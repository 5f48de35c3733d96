"""Parameter extraction of the model bench on synthetic responses and records."""

import math

import numpy as np
import pytest

from moidc import chain, extract, raw

FREQUENCY = np.logspace(0, 10, 201)
RC = 141.5e-9
RS = 20.0e3
POLE = 85e6
RZ = 1.18e3
CF_BRANCH = 5.08e-12


def integrator(frequency, rc=RC, pole=POLE, leak=None):
    """VC / (V(SENSEN) - V(SENSEP)) of an integrator 1/(s RC) through one pole, leaky with DC gain leak."""
    s = 2j * np.pi * frequency
    inverse = s * rc + (1.0 / leak if leak else 0.0)
    return 1.0 / inverse / (1.0 + s / (2 * np.pi * pole))


def string(frequency, rs=RS, pole=POLE):
    s = 2j * np.pi * frequency
    return 1.0 / (rs * (1.0 + s / (2 * np.pi * pole)))


def branch(frequency, rz=RZ, cf=CF_BRANCH):
    """Z_f = V(VC) / I(Cf branch) of Rz in series with Cf."""
    return rz + 1.0 / (2j * np.pi * frequency * cf)


def amplifier(frequency, gain_db=63.0, first=16e3, second=8e6):
    s = 2j * np.pi * frequency
    return 10 ** (gain_db / 20) / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def crossing(gain_db, first, second):
    """Unity frequency of the two-pole amplifier, solved by bisection."""
    a0 = 10 ** (gain_db / 20)
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = a0 / math.sqrt((1 + (middle / first) ** 2) * (1 + (middle / second) ** 2))
        low, high = (middle, high) if value > 1 else (low, middle)
    return low


# Integrator


def test_integrator_time_constant_is_read_back():
    assert extract.integrator_time_constant(FREQUENCY, integrator(FREQUENCY)) == pytest.approx(RC, rel=1e-4)


def test_integrator_leak_drops_out():
    # a DC gain of 475 puts the leak near 2.4 kHz, below the band but close to it
    found = extract.integrator_time_constant(FREQUENCY, integrator(FREQUENCY, leak=475.0))
    assert found == pytest.approx(RC, rel=1e-4)


def test_integrator_twice_the_capacitor_is_twice_the_time():
    assert extract.integrator_time_constant(FREQUENCY, integrator(FREQUENCY, rc=2 * RC)) == pytest.approx(2 * RC, rel=1e-4)


def test_integrator_with_the_wrong_sign_fails():
    with pytest.raises(extract.ExtractError, match="positive sign"):
        extract.integrator_time_constant(FREQUENCY, -integrator(FREQUENCY))


def test_integrator_that_is_not_one_in_the_band_fails():
    # a pole at 100 kHz sits inside the fit band
    with pytest.raises(extract.ExtractError, match="not one integrator"):
        extract.integrator_time_constant(FREQUENCY, integrator(FREQUENCY, pole=100e3))


def test_integrator_without_points_in_the_band_fails():
    frequency = np.logspace(6, 10, 50)
    with pytest.raises(extract.ExtractError, match="points between"):
        extract.integrator_time_constant(frequency, integrator(frequency))


def test_integrator_garbled_input_fails():
    response = integrator(FREQUENCY)
    response[40] = np.nan
    with pytest.raises(extract.ExtractError, match="not finite"):
        extract.integrator_time_constant(FREQUENCY, response)
    with pytest.raises(extract.ExtractError, match="one frequency per point"):
        extract.integrator_time_constant(FREQUENCY[:-1], integrator(FREQUENCY))
    with pytest.raises(extract.ExtractError, match="rising"):
        extract.integrator_time_constant(FREQUENCY[::-1], integrator(FREQUENCY)[::-1])


# Sense string and pre-filter pole


def test_string_resistance_and_pole_are_read_back():
    y = string(FREQUENCY)
    rs = extract.string_resistance(FREQUENCY, y)
    assert rs == pytest.approx(RS, rel=1e-6)
    assert extract.prefilter_pole(FREQUENCY, y, rs) == pytest.approx(POLE, rel=0.01)


@pytest.mark.parametrize("pole", [40e6, 170e6])
def test_pole_moves_with_the_capacitor(pole):
    y = string(FREQUENCY, pole=pole)
    assert extract.prefilter_pole(FREQUENCY, y, extract.string_resistance(FREQUENCY, y)) == pytest.approx(pole, rel=0.01)


def test_integrator_with_an_ideal_amplifier_falls_three_db_at_the_pole():
    # the string's current into a held summing node, over s Cf, is the integrator with an ideal amplifier
    y = string(FREQUENCY)
    ideal = 1.0 / (2j * np.pi * FREQUENCY * RC)
    response = y * RS * ideal
    at_pole = np.abs(np.interp(POLE, FREQUENCY, np.abs(response / ideal)))
    assert at_pole == pytest.approx(1 / math.sqrt(2), rel=0.01)


def test_reversed_string_probe_fails():
    with pytest.raises(extract.ExtractError, match="reversed probe"):
        extract.string_resistance(FREQUENCY, -string(FREQUENCY))


def test_string_that_never_falls_fails():
    frequency = np.logspace(0, 6, 61)
    y = string(frequency)
    with pytest.raises(extract.ExtractError, match="never falls"):
        extract.prefilter_pole(frequency, y, RS)


# Feedback branch Rz + 1/(s Cf)


def test_feedback_branch_is_read_back():
    rz, cf = extract.feedback_branch(FREQUENCY, branch(FREQUENCY))
    assert rz == pytest.approx(RZ, rel=1e-9)
    assert cf == pytest.approx(CF_BRANCH, rel=1e-9)


def test_feedback_branch_twice_the_resistor_is_twice_rz():
    rz, cf = extract.feedback_branch(FREQUENCY, branch(FREQUENCY, rz=2 * RZ, cf=CF_BRANCH / 2))
    assert rz == pytest.approx(2 * RZ, rel=1e-9)
    assert cf == pytest.approx(CF_BRANCH / 2, rel=1e-9)


def test_feedback_branch_without_a_positive_resistor_fails():
    with pytest.raises(extract.ExtractError, match="not a positive series resistance"):
        extract.feedback_branch(FREQUENCY, branch(FREQUENCY, rz=-RZ))
    with pytest.raises(extract.ExtractError, match="not a positive series resistance"):
        extract.feedback_branch(FREQUENCY, branch(FREQUENCY, rz=0.0))


def test_feedback_branch_with_a_reversed_probe_fails():
    with pytest.raises(extract.ExtractError, match="feedback branch"):
        extract.feedback_branch(FREQUENCY, -branch(FREQUENCY))
    # Rz right but Im reversed: an inductor is no capacitor
    with pytest.raises(extract.ExtractError, match="not a capacitor"):
        extract.feedback_branch(FREQUENCY, np.conj(branch(FREQUENCY)))


def test_feedback_branch_that_is_not_flat_fails():
    # 1 pF across Rz: Re(Z_f) = Rz / (1 + (w Rz C)^2) falls to Rz / 2 at 135 MHz, 35 % low at 100 MHz
    s = 2j * np.pi * FREQUENCY
    shunted = 1.0 / (1.0 / RZ + s * 1e-12) + 1.0 / (s * CF_BRANCH)
    with pytest.raises(extract.ExtractError, match=r"Re\(Z_f\) moves"):
        extract.feedback_branch(FREQUENCY, shunted)


def test_feedback_branch_garbled_input_fails():
    impedance = branch(FREQUENCY)
    impedance[170] = np.nan
    with pytest.raises(extract.ExtractError, match="not finite"):
        extract.feedback_branch(FREQUENCY, impedance)
    frequency = np.logspace(0, 5, 51)
    with pytest.raises(extract.ExtractError, match="points between"):
        extract.feedback_branch(frequency, branch(frequency))


# Amplifier


def test_amplifier_figures_are_read_back():
    gain_db, pole, unity = extract.amplifier_figures(FREQUENCY, amplifier(FREQUENCY))
    assert gain_db == pytest.approx(63.0, abs=0.01)
    assert pole == pytest.approx(16e3, rel=0.01)
    assert unity == pytest.approx(crossing(63.0, 16e3, 8e6), rel=0.01)


def test_amplifier_twice_the_gain_is_six_db_more():
    gain_db, pole, unity = extract.amplifier_figures(FREQUENCY, 2 * amplifier(FREQUENCY))
    assert gain_db == pytest.approx(63.0 + 20 * math.log10(2), abs=0.01)
    assert pole == pytest.approx(16e3, rel=0.01)
    assert unity > crossing(63.0, 16e3, 8e6) * 1.2


def test_amplifier_unity_is_the_first_fall_through_zero_db():
    # a peak after the first crossing climbs back over 0 dB: the first crossing is the unity frequency
    s = 2j * np.pi * FREQUENCY
    gain = amplifier(FREQUENCY) + 3 * (s / (2 * np.pi * 500e6)) / (1 + s / (2 * np.pi * 500e6)) ** 2
    magnitude = np.abs(gain)
    assert np.count_nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1)) == 2
    _, _, unity = extract.amplifier_figures(FREQUENCY, gain)
    assert unity == pytest.approx(crossing(63.0, 16e3, 8e6), rel=0.05)
    assert unity < 1e8


def test_amplifier_without_a_dc_level_fails():
    frequency = np.logspace(4, 10, 121)
    with pytest.raises(extract.ExtractError, match="no DC level"):
        extract.amplifier_figures(frequency, amplifier(frequency))


def test_inverted_amplifier_fails():
    with pytest.raises(extract.ExtractError, match="inverted"):
        extract.amplifier_figures(FREQUENCY, -amplifier(FREQUENCY))


def test_amplifier_that_never_falls_below_unity_fails():
    with pytest.raises(extract.ExtractError, match="never falls"):
        extract.amplifier_figures(FREQUENCY, 1e4 * (1 + 0 * FREQUENCY))


# The integ bench's record


def write_integ(path, vc=0.6315, vref=0.6315, vca=0.6316, vrefa=0.6315, sign=1.0, plots=2, impedance=None):
    """An integ.raw as the deck writes it: an operating point, then one AC run."""
    parts = []
    op = path.parent / "op.raw"
    names = ["v(vc)", "v(vct)", "v(vref)", "v(vca)", "v(vrefa)"]
    raw.write(op, names, [np.array([value]) for value in (vc, vref, vref, vca, vrefa)], plotname="Operating Point")
    parts.append(op.read_bytes())
    if plots > 1:
        ac = path.parent / "ac.raw"
        sensep = 0.5 + 0j * FREQUENCY
        sensen = -sensep
        inp, inm = sensep.copy(), sensen.copy()
        columns = [
            FREQUENCY + 0j,
            sign * integrator(FREQUENCY) * (sensen - sensep),
            sensep,
            sensen,
            sensep,
            string(FREQUENCY) * sensep,
            amplifier(FREQUENCY) * (inp - inm),
            inp,
            inm,
            1.0 + 0j * FREQUENCY,
            1.0 / (branch(FREQUENCY) if impedance is None else impedance),
        ]
        names = ["frequency", "v(vc)", "v(sensep)", "v(sensen)", "v(sensep2)", "i(vhm)", "v(vca)", "v(inp)", "v(inm)",
                 "v(vcz)", "i(vzcf)"]
        raw.write(ac, names, columns, plotname="AC Analysis")
        parts.append(ac.read_bytes())
    path.write_bytes(b"".join(parts))
    return path


def test_integ_record_gives_every_parameter(tmp_path):
    found = extract.integ_parameters(*extract.integ_record(write_integ(tmp_path / "integ.raw")))
    assert found["rs_cf_s"] == pytest.approx(RC, rel=1e-4)
    assert found["integrator"]["rs_ohm"] == pytest.approx(RS, rel=1e-6)
    assert found["integrator"]["cf_f"] == pytest.approx(CF_BRANCH, rel=1e-9)
    assert found["cf_slope_f"] == pytest.approx(RC / RS, rel=1e-4)
    assert found["integrator"]["prefilter_pole_hz"] == pytest.approx(POLE, rel=0.01)
    assert found["amplifier"]["gain_db"] == pytest.approx(63.0, abs=0.01)
    assert found["amplifier"]["pole_hz"] == pytest.approx(16e3, rel=0.01)
    assert found["integrator"]["rz_ohm"] == pytest.approx(RZ, rel=1e-9)


def test_integ_record_with_a_reversed_branch_probe_fails(tmp_path):
    path = write_integ(tmp_path / "integ.raw", impedance=-branch(FREQUENCY))
    with pytest.raises(extract.ExtractError, match="feedback branch"):
        extract.integ_parameters(*extract.integ_record(path))


def test_integ_record_with_vc_off_vref_fails(tmp_path):
    path = write_integ(tmp_path / "integ.raw", vc=0.70)
    with pytest.raises(extract.ExtractError, match="servo missed"):
        extract.integ_parameters(*extract.integ_record(path))
    path = write_integ(tmp_path / "integ.raw", vca=0.5)
    with pytest.raises(extract.ExtractError, match="open amplifier"):
        extract.integ_parameters(*extract.integ_record(path))


def test_integ_record_with_swapped_sense_ends_fails(tmp_path):
    path = write_integ(tmp_path / "integ.raw", sign=-1.0)
    with pytest.raises(extract.ExtractError, match="positive sign"):
        extract.integ_parameters(*extract.integ_record(path))


def test_integ_record_missing_or_truncated_fails(tmp_path):
    with pytest.raises(raw.RawError):
        extract.integ_record(tmp_path / "absent.raw")
    path = write_integ(tmp_path / "integ.raw", plots=1)
    with pytest.raises(extract.ExtractError, match="1 plots"):
        extract.integ_record(path)
    whole = write_integ(tmp_path / "whole.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(whole[: len(whole) - 100])
    with pytest.raises(raw.RawError):
        extract.integ_record(cut)


# Chain curves, VREF and the figures


def point(fin, din, vc, dp, dn, error=""):
    return chain.Point(fin=fin, din=din, vc=vc, duty_p=dp, duty_n=dn, vref=0.63, error=error)


def test_grid_holds_both_rails_and_each_vc_once():
    grid = extract.chain_grid((-0.7, -0.1, 0.0, 0.1, 0.1, 0.7), 0.63, 1.2)
    assert grid == [0.0, 0.53, 0.63, 0.73, 1.2]


def test_grid_with_vref_outside_the_supply_fails():
    with pytest.raises(extract.ExtractError):
        extract.chain_grid((0.0,), 1.3, 1.2)


def test_curve_entry_sorts_and_keeps_stuck_outputs_at_their_rails():
    points = [point(2e9, 0.4, 1.2, 100.0, 0.0), point(2e9, 0.4, 0.0, 0.0, 100.0), point(2e9, 0.4, 0.6, 40.0, 60.0),
              point(0.8e9, 0.5, 0.6, 50.0, 50.0)]
    entry = extract.curve_entry(points, 2e9, 0.4, 1.2)
    assert entry["vc_v"] == [0.0, 0.6, 1.2]
    assert entry["duty_p_pct"] == [0.0, 40.0, 100.0]
    assert entry["duty_n_pct"] == [100.0, 60.0, 0.0]


def test_curve_entry_with_a_lost_duty_or_a_short_grid_fails():
    good = [point(2e9, 0.4, 0.0, 0.0, 100.0), point(2e9, 0.4, 1.2, 100.0, 0.0)]
    lost = good + [point(2e9, 0.4, 0.6, None, 60.0, error="v(ckp_out): lost pulse")]
    with pytest.raises(extract.ExtractError, match="lost pulse"):
        extract.curve_entry(lost, 2e9, 0.4, 1.2)
    with pytest.raises(extract.ExtractError, match="not 0 to"):
        extract.curve_entry(good[:1] + [point(2e9, 0.4, 0.6, 40.0, 60.0)], 2e9, 0.4, 1.2)
    with pytest.raises(extract.ExtractError, match="twice"):
        extract.curve_entry(good + good[:1], 2e9, 0.4, 1.2)


def test_vref_is_the_mean_and_a_wandering_one_fails():
    assert extract.reference_voltage([0.6310, 0.6312]) == pytest.approx(0.6311)
    with pytest.raises(extract.ExtractError, match="moves"):
        extract.reference_voltage([0.60, 0.63])
    with pytest.raises(extract.ExtractError):
        extract.reference_voltage([])


def test_lock_error_in_both_orders():
    assert extract.lock_error_pct(120.0, 100.0) == pytest.approx(20.0)
    assert extract.lock_error_pct(80.0, 100.0) == pytest.approx(20.0)
    assert extract.lock_error_pct(100.0, 80.0) == pytest.approx(25.0)
    for model_ns, loop_ns in ((None, 100.0), (100.0, 0.0), (math.nan, 100.0)):
        with pytest.raises(extract.ExtractError):
            extract.lock_error_pct(model_ns, loop_ns)


def test_least_margin_in_both_orders():
    margins = [{"fin": 0.8e9, "din": 0.4, "pm_deg": 78.0}, {"fin": 2e9, "din": 0.4, "pm_deg": 61.0}]
    assert extract.least_margin(margins)["fin"] == 2e9
    assert extract.least_margin(margins[::-1])["fin"] == 2e9
    with pytest.raises(extract.ExtractError):
        extract.least_margin([])
    with pytest.raises(extract.ExtractError):
        extract.least_margin([{"fin": 2e9, "din": 0.4, "pm_deg": math.nan}])
