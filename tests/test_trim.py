"""Trim code, sign search and residual bisection."""

import math

import pytest

from moidc.trim import TrimError, bits_code, code_bits, crossing, residual_pct, search


def linear(offset, step=1.0):
    """Sign of VC - VREF = offset + step * code; exactly zero reads as -1."""
    calls = []

    def sign_at(code):
        calls.append(code)
        return 1 if offset + step * code > 0 else -1

    sign_at.calls = calls
    return sign_at


# Code and bits


def test_code_bits_every_code():
    for code in range(-15, 16):
        bits = code_bits(code)
        assert bits[0] == (code < 0)
        assert bits[1] * 8 + bits[2] * 4 + bits[3] * 2 + bits[4] == abs(code)
        assert bits_code(*bits) == code


def test_code_bits_examples():
    assert code_bits(0) == (0, 0, 0, 0, 0)
    assert code_bits(-0) == (0, 0, 0, 0, 0)
    assert code_bits(5) == (0, 0, 1, 0, 1)
    assert code_bits(-10) == (1, 1, 0, 1, 0)
    assert code_bits(-15) == (1, 1, 1, 1, 1)


def test_negative_zero_reads_as_zero():
    assert bits_code(1, 0, 0, 0, 0) == 0
    assert bits_code(0, 0, 0, 0, 0) == 0


@pytest.mark.parametrize("code", [16, -16, 100, 1.0, "3", True])
def test_code_out_of_range(code):
    with pytest.raises(TrimError):
        code_bits(code)


@pytest.mark.parametrize("bits", [(0, 2, 0, 0, 0), (0, 0, 0, 0, -1), (0, 0, 0.5, 0, 0), (0, 1.0, 0, 0, 0)])
def test_bad_bits(bits):
    with pytest.raises(TrimError):
        bits_code(*bits)


# Search: the SAR result is the largest magnitude against the offset that
# leaves the sign of code 0 unflipped (the code just short of the crossing).


@pytest.mark.parametrize(
    "offset, code",
    [
        (3.5, -3),  # between codes: stops short of the crossing at 3.5
        (-3.5, 3),
        (0.25, 0),
        (-0.25, 0),
        (7.75, -7),
        (-12.5, 12),
        (8.0, -7),  # exact multiple: code -8 gives zero, which reads as flipped (-1)
        (-8.0, 8),  # zero reads as -1, the sign of code 0: unflipped, kept
        (1.0, 0),
        (-1.0, 1),
    ],
)
def test_search_linear_offset(offset, code):
    sign_at = linear(offset)
    result = search(sign_at)
    assert result.code == code and int(result) == code
    assert not result.saturated
    assert len(sign_at.calls) == 5 and sign_at.calls[0] == 0


def test_search_leaves_sub_lsb_residual_of_the_offset_sign():
    step = 0.37
    for tenths in range(-140, 141):
        offset = tenths / 10.0 * step
        result = search(linear(offset, step))
        residual = offset + step * result.code
        # Allow for rounding where the offset is an exact multiple of the step
        assert -1e-9 < residual <= step + 1e-9 or -step - 1e-9 < residual <= 1e-9, (offset, result.code)
        assert not result.saturated


def test_search_trial_sequence():
    sign_at = linear(5.5)
    result = search(sign_at)
    # Sign +1: negative codes, bits 8 (flip, clear), 4 (keep), 2 (flip, clear), 1 (keep).
    assert sign_at.calls == [0, -8, -4, -6, -5]
    assert result.trials == [(0, 1), (-8, -1), (-4, 1), (-6, -1), (-5, 1)]
    assert result.code == -5


@pytest.mark.parametrize("offset, code", [(20.0, -15), (-20.0, 15), (15.5, -15), (-15.0, 15)])
def test_search_saturates(offset, code):
    result = search(linear(offset))
    assert result.code == code
    assert result.saturated


def test_full_scale_just_enough_is_not_saturated():
    result = search(linear(15.0))
    assert result.code == -14 and not result.saturated


@pytest.mark.parametrize("bad", [0, 2, None, "+", math.nan, True])
def test_search_rejects_bad_sign(bad):
    with pytest.raises(TrimError, match="must be \\+1 or -1"):
        search(lambda code: bad)


def test_search_rejects_bad_sign_mid_search():
    with pytest.raises(TrimError, match="code -4"):
        search(lambda code: {0: 1, -8: -1}.get(code, 0))


# Residual crossing


def test_crossing_rising_and_falling():
    x = crossing(lambda v: 1 if v > 1.2345e-3 else -1, -0.01, 0.01, 1e-7, 40)
    assert abs(x - 1.2345e-3) <= 1e-7
    y = crossing(lambda v: -1 if v > -2.5e-3 else 1, -0.01, 0.01, 1e-7, 40)
    assert abs(y + 2.5e-3) <= 1e-7


def test_crossing_step_count_is_the_limit():
    calls = []

    def sign_at(v):
        calls.append(v)
        return 1 if v > 0.3 else -1

    with pytest.raises(TrimError, match="not within 1e-09 after 5 steps"):
        crossing(sign_at, 0.0, 1.0, 1e-9, 5)
    assert len(calls) == 2 + 5


def test_no_crossing_is_an_error():
    with pytest.raises(TrimError, match="no crossing between -0.01 and 0.01"):
        crossing(lambda v: 1, -0.01, 0.01, 1e-6, 30)


def test_crossing_rejects_bad_sign():
    with pytest.raises(TrimError, match="must be \\+1 or -1"):
        crossing(lambda v: 0 if v > 0 else -1, -1.0, 1.0, 1e-3, 30)


@pytest.mark.parametrize("low, high, tolerance", [(1.0, -1.0, 1e-3), (0.0, 1.0, 0.0)])
def test_crossing_rejects_bad_bracket(low, high, tolerance):
    with pytest.raises(TrimError):
        crossing(lambda v: 1 if v > 0 else -1, low, high, tolerance, 30)


def test_residual_pct_both_signs():
    assert residual_pct(0.024, 1.2) == pytest.approx(1.0, abs=1e-12)
    assert residual_pct(-0.012, 1.2) == pytest.approx(-0.5, abs=1e-12)
    assert residual_pct(0.0108, 1.08) == pytest.approx(0.5, abs=1e-12)
    with pytest.raises(TrimError):
        residual_pct(0.01, 0.0)
