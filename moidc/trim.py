"""Offset trim search."""

import numbers
from dataclasses import dataclass, field

FULL_SCALE = 15
MAGNITUDE_BITS = (8, 4, 2, 1)


class TrimError(Exception):
    """A trim that cannot be found or encoded."""


def code_bits(code):
    """Signed code to sign-magnitude bits (t4, t3, t2, t1, t0); zero is 00000."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise TrimError(f"trim code must be an integer, got {code!r}")
    if not -FULL_SCALE <= code <= FULL_SCALE:
        raise TrimError(f"trim code {code} outside -{FULL_SCALE}..+{FULL_SCALE}")
    magnitude = abs(int(code))
    return (int(code < 0),) + tuple(int(bool(magnitude & bit)) for bit in MAGNITUDE_BITS)


def bits_code(t4, t3, t2, t1, t0):
    """Sign-magnitude bits to the signed code; 10000 reads as 0."""
    bits = (t4, t3, t2, t1, t0)
    if any(bit not in (0, 1) or isinstance(bit, float) for bit in bits):
        raise TrimError(f"trim bits must be 0 or 1, got {bits}")
    magnitude = sum(bit * weight for bit, weight in zip(bits[1:], MAGNITUDE_BITS))
    return -magnitude if t4 else magnitude


@dataclass
class TrimResult:
    """Search outcome: the signed code, saturation, and every (code, sign) tried."""

    code: int
    saturated: bool
    trials: list = field(default_factory=list)

    def __int__(self):
        return self.code


def _checked(sign, where):
    if isinstance(sign, bool) or sign not in (1, -1):
        raise TrimError(f"sign at {where} must be +1 or -1, got {sign!r}")
    return int(sign)


def search(sign_at):
    """Sign-then-SAR search over the 5-bit code, five calls of sign_at.

    sign_at(code) is the sign of VC - VREF at that code; a positive code raises
    VC. The result is the largest magnitude, pushing against the offset, that
    leaves the sign of code 0 unflipped: the code just short of the crossing.
    Saturated means full scale (15) still leaves the sign unflipped.
    """
    trials = []
    untrimmed = _checked(sign_at(0), "code 0")
    trials.append((0, untrimmed))
    direction = -untrimmed
    magnitude = 0
    for bit in MAGNITUDE_BITS:
        code = direction * (magnitude | bit)
        sign = _checked(sign_at(code), f"code {code}")
        trials.append((code, sign))
        if sign == untrimmed:
            magnitude |= bit
    return TrimResult(code=direction * magnitude, saturated=magnitude == FULL_SCALE, trials=trials)


def crossing(sign_at_input, low, high, tolerance, max_steps):
    """Bisection for the input at which the sign flips, to tolerance within max_steps."""
    if not low < high:
        raise TrimError(f"crossing needs low < high, got {low} and {high}")
    if not tolerance > 0:
        raise TrimError(f"tolerance must be positive, got {tolerance}")
    sign_low = _checked(sign_at_input(low), f"input {low}")
    sign_high = _checked(sign_at_input(high), f"input {high}")
    if sign_low == sign_high:
        raise TrimError(f"no crossing between {low} and {high}: sign is {sign_low:+d} at both ends")
    for _ in range(max_steps):
        if high - low <= tolerance:
            break
        middle = (low + high) / 2.0
        if _checked(sign_at_input(middle), f"input {middle}") == sign_low:
            low = middle
        else:
            high = middle
    if high - low > tolerance:
        raise TrimError(
            f"crossing not within {tolerance} after {max_steps} steps: bracket {low} .. {high}"
        )
    return (low + high) / 2.0


def residual_pct(dv, vdd):
    """Residual duty error in % from the differential input at the crossing."""
    if not vdd > 0:
        raise TrimError(f"vdd must be positive, got {vdd}")
    return 100.0 * dv / (2.0 * vdd)
