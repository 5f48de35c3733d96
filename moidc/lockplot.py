"""Lock transient picture from a loop record."""

import argparse
import sys
from pathlib import Path

import numpy as np

from moidc import measure, raw


def lock_series(record, vdd, vc="v(xdut.vc)", vref="v(xdut.vref)"):
    """Per-cycle duty of both outputs and VC against time from EN, in ns."""
    t_en = measure.enable_time(record, vdd)
    series = {"t_en": t_en}
    for side, node in (("p", "v(ckp_out)"), ("n", "v(ckn_out)")):
        starts, duty = measure.cycle_duty(record.time, record[node], vdd / 2.0, node)
        keep = np.isfinite(duty)
        series[f"t_{side}_ns"] = (starts[keep] - t_en) * 1e9
        series[f"duty_{side}"] = duty[keep]
    series["t_ns"] = (np.asarray(record.time) - t_en) * 1e9
    series["vc"] = np.asarray(record[vc])
    series["vref"] = np.asarray(record[vref])
    return series


def draw(series, title, out):
    """VC above, each output's cycle duty below, both against time from EN."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5.5), dpi=100)
    top.plot(series["t_ns"], series["vc"], color="tab:blue", linewidth=0.8, label="VC")
    top.plot(series["t_ns"], series["vref"], color="tab:gray", linewidth=0.8, linestyle="--", label="VREF")
    top.set_ylabel("V")
    top.legend(fontsize=8, loc="lower right")
    top.grid(True, linewidth=0.4)

    bottom.plot(series["t_p_ns"], series["duty_p"], color="tab:red", linewidth=0.8, label="CKP_OUT")
    bottom.plot(series["t_n_ns"], series["duty_n"], color="tab:green", linewidth=0.8, label="CKN_OUT")
    bottom.axhspan(49.0, 51.0, color="tab:gray", alpha=0.2, label="50 +-1 %")
    bottom.set_ylabel("cycle duty (%)")
    bottom.set_xlabel("time from EN (ns)")
    bottom.legend(fontsize=8, loc="lower right")
    bottom.grid(True, linewidth=0.4)
    top.set_title(title, fontsize=10)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moidc.lockplot", description=__doc__)
    parser.add_argument("raw", help="loop bench raw file")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--title", default="Loop lock transient")
    arguments = parser.parse_args(argv)
    try:
        series = lock_series(raw.read(arguments.raw), arguments.vdd)
    except (raw.RawError, measure.MeasureError, OSError) as error:
        print(f"lockplot: {error}", file=sys.stderr)
        return 2
    draw(series, arguments.title, arguments.out)
    print(f"lockplot: {arguments.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
