"""Loop transient at one operating point (make tran)."""

import argparse
import sys

from moidc import spice, trim

SPEC_FIN = (0.8e9, 2e9)
SPEC_DIN = (0.40, 0.60)
DECK = spice.ROOT / "benches" / "loop.sp"
POST = "python3 benches/loop_post.py"


def checked(arguments):
    """Errors for impossible values, warnings for values outside the specification."""
    if not 0 < arguments.din < 1:
        raise spice.SpiceError(f"input duty DIN={arguments.din} must lie strictly between 0 and 1")
    if not arguments.fin > 0:
        raise spice.SpiceError(f"FIN={arguments.fin} must be positive")
    trim.code_bits(arguments.code)
    chosen = spice.corner(arguments.corner, arguments.vdd, arguments.temp)
    notes = chosen.outside_spec()
    if not SPEC_FIN[0] <= arguments.fin <= SPEC_FIN[1]:
        notes.append(f"FIN {arguments.fin:g} Hz is outside the specification's 0.8 to 2 GHz")
    if not SPEC_DIN[0] <= arguments.din <= SPEC_DIN[1]:
        notes.append(f"DIN {arguments.din:g} is outside the specification's 0.40 to 0.60")
    return chosen, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moidc.tran", description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--fin", type=float, default=2e9)
    parser.add_argument("--din", type=float, default=0.40)
    parser.add_argument("--code", type=int, default=0)
    parser.add_argument("--dir")
    arguments = parser.parse_args(argv)
    try:
        chosen, notes = checked(arguments)
        for note in notes:
            print(f"warning: {note}; running anyway", file=sys.stderr)
        folder = arguments.dir or spice.ROOT / "build" / "runs" / (
            f"tran-{chosen.name}-{chosen.vdd:g}V-{chosen.temp:g}C-{arguments.fin:g}-{arguments.din:g}-code{arguments.code}"
        )
        print(
            f"tran: loop at {chosen.name} ({chosen.process}, {chosen.vdd:g} V, {chosen.temp:g} C), "
            f"{arguments.fin / 1e9:g} GHz, input duty {arguments.din:g}, code {arguments.code}",
            file=sys.stderr,
        )
        figures, output = spice.run(
            DECK, chosen, folder, {"fin": arguments.fin, "din": arguments.din, "code": arguments.code}, post=POST
        )
    except (spice.SpiceError, trim.TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(output)
    print(f"raw file: {folder}/loop.raw")
    return 0 if figures.get("locked") == 1 else 3


if __name__ == "__main__":
    sys.exit(main())
