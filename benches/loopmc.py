"""Trim one mismatch sample at typical, then run the loop on the same sample (command bench)."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moidc import dcbench, measure, raw, spice, trim  # noqa: E402

LOOP = spice.ROOT / "benches" / "loop.sp"


def loop_deck():
    """The loop bench with the fingerprint probes added to its control block."""
    text = LOOP.read_text()
    if "\n.endc" not in text:
        raise spice.SpiceError("loop deck has no .endc")
    return text.replace("\n.endc", "\n" + dcbench.fingerprint_probes() + "\n.endc", 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--fin", type=float, default=None)
    parser.add_argument("--din", type=float, default=None)
    parser.add_argument("--dir", help="run folder")
    arguments = parser.parse_args(argv)
    fin = arguments.fin or float(os.environ.get("SIGNOFF_FIN", 2e9))
    din = arguments.din or float(os.environ.get("SIGNOFF_DIN", 0.40))
    try:
        chosen = None
        if "SIGNOFF_HEADER" not in os.environ:
            chosen = spice.corner(arguments.corner)
        folder = arguments.dir or spice.ROOT / "build" / "runs" / f"loopmc-{arguments.corner}-seed{arguments.seed}-{din:g}"
        setup = spice.Setup.detect(chosen, folder, arguments.seed)
        print(f"loopmc: trim at {setup.corner.name}, seed {setup.seed}", file=sys.stderr)
        found = dcbench.trim_sample(setup)
        print(f"loopmc: code {found['code']:+d}, residual {found['residual_pct']:+.4f} %", file=sys.stderr)

        print(f"loopmc: loop at {fin:g} Hz, input duty {din:g}", file=sys.stderr)
        log = setup.simulate("loop", loop_deck(), {"fin": fin, "din": din, "code": found["code"]})
        drawn = dcbench.read_fingerprint(log)
        if drawn != found["fingerprint"]:
            raise spice.SpiceError(
                "mismatch fingerprint of the loop deck differs from the DC bench's: the two decks do not share one draw"
            )
        record = raw.read(setup.folder / "loop.raw")
        vdd = setup.corner.vdd
        t_en = measure.enable_time(record, vdd)
        result = measure.analyse_loop(record, vdd, t_en, vc="v(xdut.vc)", vbn="v(xdut.vref)")
    except (spice.SpiceError, trim.TrimError, measure.MeasureError, raw.RawError, OSError) as error:
        print(f"loopmc: {error}", file=sys.stderr)
        return 2
    print("\n".join(result.lines()))
    print(f"code = {found['code']}")
    print(f"loopmc: {result.summary()}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
