"""Production trim search on the DC bench (command bench)."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moidc import dcbench, spice, trim  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, help="mismatch sample (default: none, nominal devices)")
    parser.add_argument("--dir", help="run folder")
    arguments = parser.parse_args(argv)
    try:
        chosen = None
        if "SIGNOFF_HEADER" not in spice.os.environ:
            chosen = spice.corner(arguments.corner)
        folder = arguments.dir or spice.ROOT / "build" / "runs" / f"trim-{arguments.corner}-seed{arguments.seed}"
        setup = spice.Setup.detect(chosen, folder, arguments.seed)
        print(f"trim: DC sign search at {setup.corner.name}, seed {setup.seed}, folder {setup.folder}", file=sys.stderr)
        result = dcbench.trim_sample(setup)
    except (spice.SpiceError, trim.TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    print(f"code = {result['code']}")
    print(f"residual_pct = {result['residual_pct']:.4f}")
    print(f"untrimmed_pct = {result['untrimmed_pct']:.4f}")
    print(f"saturated = {int(result['saturated'])}")
    print(
        f"trim: code {result['code']:+d} (T4..T0 = {result['bits']}), residual {result['residual_pct']:+.4f} %, "
        f"untrimmed {result['untrimmed_pct']:+.4f} %, {result['runs']} DC runs",
        file=sys.stderr,
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
