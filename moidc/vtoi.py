"""Control converter figures from the vtoi bench (benches/vtoi.sp).

The bench sweeps VC from VSS to VDD and reads the current of one starved stage's foot on each mirror gate (VGF and
VGC), each standing on its switch with its drain at VDD/2. From the two foot currents I_F and I_C:
  I0            half their sum at VC = VREF, the balance point;
  sum error     the largest |(I_F + I_C) / (2 I0) - 1| over VREF +- 0.2 V, in %: a converter that keeps its sum
                moves both edges of a chain alike (review S2);
  least foot    the smaller of I_F and I_C, least over the control range 0.3 V to VDD - 0.25 V, in uA;
  x             (I_C - I_F) / (I_C + I_F) at both ends of that range.
"""

import sys
from pathlib import Path

import numpy as np

from moidc import raw as rawfile
from moidc import spice

SUM_SPAN_V = 0.2
RANGE_LO_V = 0.3
RANGE_HI_MARGIN_V = 0.25
VECTORS = ("v(vc)", "v(vref)", "i(vmf)", "i(vmc)")
# a foot that is off may read a few pA either way
SIGN_TOLERANCE_A = 1e-9


class VtoiError(Exception):
    """A sweep that cannot give the converter's figures."""


def _checked(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise VtoiError(f"{name}: a sweep of at least 3 points is needed, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise VtoiError(f"{name}: NaN or infinite value at point {int(np.flatnonzero(~np.isfinite(values))[0])}")
    return values


def figures(vc, i_f, i_c, vref, vdd):
    """The converter's figures (dict) from VC and both foot currents (A, flowing into the feet)."""
    vc = _checked("VC", vc)
    i_f = _checked("I_F", i_f)
    i_c = _checked("I_C", i_c)
    if not (i_f.size == vc.size and i_c.size == vc.size):
        raise VtoiError(f"VC has {vc.size} points, I_F {i_f.size} and I_C {i_c.size}")
    if not np.all(np.diff(vc) > 0):
        raise VtoiError("VC must rise at every point of the sweep")
    lo, hi = RANGE_LO_V, vdd - RANGE_HI_MARGIN_V
    for name, edge in (("the control range's low end", lo), ("the control range's high end", hi),
                       ("VREF - 0.2 V", vref - SUM_SPAN_V), ("VREF + 0.2 V", vref + SUM_SPAN_V)):
        if not vc[0] <= edge <= vc[-1]:
            raise VtoiError(f"the sweep ({vc[0]:.3f} to {vc[-1]:.3f} V) does not reach {name}, {edge:.3f} V")
    judged = (vc >= min(lo, vref - SUM_SPAN_V)) & (vc <= max(hi, vref + SUM_SPAN_V))
    if not (np.all(i_f[judged] > -SIGN_TOLERANCE_A) and np.all(i_c[judged] > -SIGN_TOLERANCE_A)):
        raise VtoiError("a foot current flows out of its foot inside the judged range: the current sign is wrong")
    total = i_f + i_c
    i0 = float(np.interp(vref, vc, total)) / 2.0
    if not i0 > 0:
        raise VtoiError(f"no foot current at VREF = {vref:.4f} V")

    def inside(a, b):
        # the sweep's points within [a, b] and both ends interpolated
        keep = (vc > a) & (vc < b)
        xs = np.concatenate(([a], vc[keep], [b]))
        return xs, np.interp(xs, vc, i_f), np.interp(xs, vc, i_c)

    _, f_span, c_span = inside(vref - SUM_SPAN_V, vref + SUM_SPAN_V)
    error = (f_span + c_span) / (2.0 * i0) - 1.0
    worst = int(np.argmax(np.abs(error)))
    _, f_range, c_range = inside(lo, hi)
    least = float(min(np.min(f_range), np.min(c_range)))

    def x_at(v):
        f, c = np.interp(v, vc, i_f), np.interp(v, vc, i_c)
        return float((c - f) / (c + f))

    return {
        "vtoi_sum_pct": 100.0 * abs(float(error[worst])),
        "sum_signed_pct": 100.0 * float(error[worst]),
        "i0_ua": i0 * 1e6,
        "least_foot_ua": least * 1e6,
        "x_lo": x_at(lo),
        "x_hi": x_at(hi),
        "vref": float(vref),
    }


def lines(found):
    forms = (("vtoi_sum_pct", "{:.3f}"), ("sum_signed_pct", "{:+.3f}"), ("i0_ua", "{:.2f}"),
             ("least_foot_ua", "{:.2f}"), ("x_lo", "{:+.4f}"), ("x_hi", "{:+.4f}"), ("vref", "{:.4f}"))
    return [f"{name} = {form.format(found[name])}" for name, form in forms]


def from_record(record, vdd):
    """Figures from the bench's raw file, VREF read at VC = VDD/2."""
    missing = [name for name in VECTORS if name not in record]
    if missing:
        raise VtoiError(f"the record lacks {', '.join(missing)}")
    vc = _checked("VC", record["v(vc)"])
    vref = float(np.interp(vdd / 2.0, vc, _checked("VREF", record["v(vref)"])))
    # VMF and VMC run from MID (+) to each foot's drain (-): ngspice gives their current positive from + through the
    # source to -, that is, into the foot
    return figures(vc, record["i(vmf)"], record["i(vmc)"], vref, vdd)


def plot(runs, out):
    """Both foot currents and their sum against VC, one panel a corner; runs: (label, vdd, folder) each."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(runs), figsize=(4.2 * len(runs), 3.6), squeeze=False)
    for panel, (label, vdd, folder) in zip(axes[0], runs):
        record = rawfile.read(Path(folder) / "vtoi.raw")
        found = from_record(record, vdd)
        vc = np.asarray(record["v(vc)"])
        i_f, i_c = 1e6 * np.asarray(record["i(vmf)"]), 1e6 * np.asarray(record["i(vmc)"])
        panel.plot(vc, i_f, label="foot on VGF")
        panel.plot(vc, i_c, label="foot on VGC")
        panel.plot(vc, i_f + i_c, color="black", label="sum")
        panel.axhline(2 * found["i0_ua"], color="gray", linewidth=0.6)
        for edge in (found["vref"] - SUM_SPAN_V, found["vref"] + SUM_SPAN_V):
            panel.axvline(edge, color="gray", linewidth=0.6, linestyle="--")
        panel.set_xlim(0, vdd)
        panel.set_xlabel("VC (V)")
        panel.set_ylabel("foot current (uA)")
        panel.set_title(f"{label}: sum error {found['vtoi_sum_pct']:.1f} % over VREF +-0.2 V", fontsize=9)
        panel.grid(True, linewidth=0.4)
        panel.legend(fontsize=7)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--plot"]:
        # --plot OUT.png CORNER:FOLDER ..., each corner's supply from the locked corners
        try:
            if len(argv) < 3:
                raise VtoiError("--plot needs OUT.png and at least one CORNER:FOLDER")
            runs = []
            for item in argv[2:]:
                name, sep, folder = item.partition(":")
                if not sep:
                    raise VtoiError(f"'{item}' is not CORNER:FOLDER")
                runs.append((name, spice.corner(name).vdd, folder))
            plot(runs, argv[1])
        except (rawfile.RawError, VtoiError, spice.SpiceError, OSError, ValueError) as error:
            print(f"vtoi: {error}", file=sys.stderr)
            return 2
        return 0
    try:
        folder, vdd = spice.post_run()
    except spice.SpiceError as error:
        print(f"vtoi: {error}", file=sys.stderr)
        return 2
    try:
        found = from_record(rawfile.read(folder / "vtoi.raw"), vdd)
    except (rawfile.RawError, VtoiError, OSError) as error:
        print(f"vtoi: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
