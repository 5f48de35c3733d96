"""Power per block over the loop bench's judged window, one run with a supply source per block (make power)."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moidc import measure, raw, spice  # noqa: E402

DECK = spice.ROOT / "benches" / "power.sp"
# supply source of each block in the deck, in the order of the README's table
BLOCKS = (
    ("chains", "i(vch)"),
    ("drivers", "i(vdr)"),
    ("converter_bias", "i(vcv)"),
    ("integrator", "i(vin)"),
    ("dac", "i(vda)"),
)


def block_power(record, vdd, window):
    """Power drawn from each block's source over [start, end], in mW: -VDD times the mean source current."""
    start, end = window
    powers = {}
    for block, name in BLOCKS:
        if name not in record:
            raise measure.MeasureError(f"the record has no {name} (supply of {block})")
        powers[block] = -vdd * measure.mean_over(record["time"], record[name], start, end) * 1e3
    return powers


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fin", type=float, default=2e9)
    parser.add_argument("--din", type=float, default=0.40)
    parser.add_argument("--dir", help="run folder (default build/runs/power-CORNER)")
    arguments = parser.parse_args(argv)
    try:
        chosen = spice.corner(arguments.corner)
        folder = Path(arguments.dir or spice.ROOT / "build" / "runs" / f"power-{chosen.name}")
        setup = spice.Setup.detect(chosen, folder)
        (folder / "power.raw").unlink(missing_ok=True)
        setup.simulate("power", DECK.read_text(), {"fin": f"{arguments.fin:g}", "din": f"{arguments.din:g}"})
        record = raw.read(folder / "power.raw")
        vdd = chosen.vdd
        result = measure.analyse_loop(record, vdd, measure.enable_time(record, vdd), vc="v(vc)", vbn="v(vref)",
                                      supply=None)
        powers = block_power(record, vdd, (result.window_start, result.window_end))
    except (spice.SpiceError, measure.MeasureError, raw.RawError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 2
    for block, mw in powers.items():
        print(f"power_{block}_mw = {mw:.4f}")
    print(f"power_mw = {sum(powers.values()):.4f}")
    print(f"locked = {int(bool(result.locked))}")
    print(f"duty_p_pct = {result.duty_p_pct:.4f}")
    print(f"duty_n_pct = {result.duty_n_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
