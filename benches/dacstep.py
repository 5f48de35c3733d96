"""Duty step of one trim code, from the DC bench at full scale (command bench)."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moidc import dcbench, spice, trim  # noqa: E402

# Full scale moves the crossing by about 1.5 % of duty, beyond the trim sweep
SPAN_V = 0.06


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder")
    arguments = parser.parse_args(argv)
    try:
        chosen = None if "SIGNOFF_HEADER" in os.environ else spice.corner(arguments.corner)
        folder = arguments.dir or spice.ROOT / "build" / "runs" / f"dacstep-{arguments.corner}"
        setup = spice.Setup.detect(chosen, folder)
        print(f"dacstep: DC bench at {setup.corner.name}, codes -15 and +15", file=sys.stderr)
        bench = dcbench.DcBench(setup)
        low = bench.crossing(-trim.FULL_SCALE, SPAN_V)
        high = bench.crossing(trim.FULL_SCALE, SPAN_V)
    except (spice.SpiceError, trim.TrimError, OSError) as error:
        print(f"dacstep: {error}", file=sys.stderr)
        return 2
    step = dcbench.step_pct(low, high, setup.corner.vdd)
    print(f"step_pct = {step:.4f}")
    print(f"dacstep: crossings {low * 1e3:+.3f} mV at -15 and {high * 1e3:+.3f} mV at +15", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
