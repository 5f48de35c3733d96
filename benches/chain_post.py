"""Chain bench figures."""

import argparse
import os
import sys

import numpy as np

# repository root on the path when run as a script
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from moidc import raw as rawfile
from moidc.measure import MeasureError, edges

MIN_CYCLES = 3


def phases(t, v, threshold, start, name):
    """High and low phase lengths after start, and the rising edges there."""
    rising, falling = edges(t, v, threshold)
    rising = rising[rising >= start]
    falling = falling[falling >= start]
    high = []
    for r in rising:
        later = falling[falling > r]
        if later.size:
            high.append(later[0] - r)
    low = []
    for f in falling:
        later = rising[rising > f]
        if later.size:
            low.append(later[0] - f)
    if len(high) < MIN_CYCLES or len(low) < MIN_CYCLES or rising.size < MIN_CYCLES + 1:
        raise MeasureError(
            f"{name}: {len(high)} high and {len(low)} low phases in the window, {MIN_CYCLES} needed"
        )
    return np.array(high), np.array(low), rising


def mean_power(t, current, vdd, a, b):
    """Average power drawn from one supply source between a and b."""
    keep = (t >= a) & (t <= b)
    if keep.sum() < 2:
        raise MeasureError("no samples in the power window")
    return -vdd * np.trapezoid(current[keep], t[keep]) / (t[keep][-1] - t[keep][0])


def figures(record, vdd=None):
    t = record.time
    if vdd is None:
        vdd = float(np.mean(record["v(vdd)"].real))
    if not vdd > 0.5:
        raise MeasureError(f"supply {vdd:.3f} V is not a supply")
    threshold = vdd / 2
    start = t[-1] / 2

    # phases of both outputs over the second half
    out = {}
    for side, node in (("p", "v(ckp_out)"), ("n", "v(ckn_out)")):
        high, low, rising = phases(t, record[node].real, threshold, start, node)
        period = np.mean(np.diff(rising))
        out[side] = (high, low, rising, period)

    result = {}
    for side in ("p", "n"):
        high, low, _, period = out[side]
        result[f"hightime_{side}_ps"] = np.mean(high) * 1e12
        result[f"duty_{side}_pct"] = 100 * np.mean(high) / period
    result["common_pct"] = (result["duty_p_pct"] + result["duty_n_pct"] - 100) / 2
    result["shortest_phase_ps"] = min(min(np.min(out[s][0]), np.min(out[s][1])) for s in ("p", "n")) * 1e12
    result["period_ps"] = out["p"][3] * 1e12

    # bias and power over whole cycles
    rising = out["p"][2]
    a, b = rising[0], rising[-1]
    keep = (t >= a) & (t <= b)
    result["vbn"] = float(np.mean(record["v(vbn)"].real[keep]))
    for name, source in (("chain", "i(vddc)"), ("drv", "i(vddd)"), ("bias", "i(vdd)")):
        if source in record:
            result[f"power_{name}_mw"] = mean_power(t, record[source].real, vdd, a, b) * 1e3
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?", help="raw file (default chain.raw in SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply; default the record's v(vdd)")
    arguments = parser.parse_args(argv)
    path = arguments.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "chain.raw")
    try:
        record = rawfile.read(path)
        found = figures(record, arguments.vdd)
    except (rawfile.RawError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
