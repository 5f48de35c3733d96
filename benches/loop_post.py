"""Loop figures from the loop bench's raw file."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moidc import measure, raw, spice  # noqa: E402

WINDOW_CYCLES = 200


def unlocked(record, t_en, error):
    """A full-length record in which the outputs lost pulses: not locked, and the start still judged."""
    try:
        fin = float(os.environ["SIGNOFF_FIN"])
    except (KeyError, ValueError):
        fin = float("nan")
    if not (fin > 0 and record.time[-1] >= t_en + WINDOW_CYCLES / fin):
        print(f"loop post: {error}", file=sys.stderr)
        return 2
    try:
        vc_start, vref = measure.start_figures(record, t_en, vc="v(xdut.vc)", vbn="v(xdut.vref)")
    except measure.MeasureError as start_error:
        print(f"loop post: {error}; {start_error}", file=sys.stderr)
        return 2
    print("locked = 0")
    print(f"vc_start = {vc_start:.4f}")
    print(f"vbn = {vref:.4f}")
    print(f"vc_start_err_mv = {abs(vc_start - vref) * 1e3:.3f}")
    print(f"loop post: not locked: {error}", file=sys.stderr)
    return 0


def main():
    try:
        folder, vdd = spice.post_run()
    except spice.SpiceError as error:
        print(f"loop post: {error}", file=sys.stderr)
        return 2
    try:
        record = raw.read(folder / "loop.raw")
        t_en = measure.enable_time(record, vdd)
    except (raw.RawError, measure.MeasureError, OSError) as error:
        print(f"loop post: {error}", file=sys.stderr)
        return 2
    try:
        result = measure.analyse_loop(record, vdd, t_en, vc="v(xdut.vc)", vbn="v(xdut.vref)", supply="i(vdd_src)")
    except measure.MeasureError as error:
        return unlocked(record, t_en, error)
    print("\n".join(result.lines()))
    if result.vc_start is not None and result.vbn is not None:
        print(f"vc_start_err_mv = {abs(result.vc_start - result.vbn) * 1e3:.3f}")
    print(f"loop post: {result.summary()}", file=sys.stderr)
    if result.overshoot_reason:
        print(f"loop post: no overshoot figure: {result.overshoot_reason}", file=sys.stderr)
    if result.tau_reason:
        print(f"loop post: no tau figure: {result.tau_reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
