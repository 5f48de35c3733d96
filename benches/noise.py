"""Output jitter estimate from .noise (make noise)."""

import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moidc import noise, raw, spice  # noqa: E402

DECK = spice.ROOT / "benches" / "noise.sp"
FIN = 2e9
NCYC = 10
# A DC sweep point that does not converge aborts that sweep only; the search then misses its stage's bias point,
# which the bias check below catches, so these lines do not void the run
SWEEP_FAILURES = ("Transient op failed", "operating point could not be simulated", "Timestep too small")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/noise/CORNER)")
    parser.add_argument("--tmax", default="1p", help="largest time step of the slew transient")
    arguments = parser.parse_args(argv)
    began = time.monotonic()
    try:
        chosen = None if "SIGNOFF_HEADER" in os.environ else spice.corner(arguments.corner)
        folder = Path(arguments.dir or spice.ROOT / "build" / "noise" / arguments.corner)
        setup = spice.Setup.detect(chosen, folder)
        corner = setup.corner
        print(f"noise: {corner.name}, VDD {corner.vdd:g} V, {corner.temp:g} C, in {folder}", file=sys.stderr)

        # Clear the last run's records, then simulate
        folder.mkdir(parents=True, exist_ok=True)
        for stale in folder.glob("noise_*"):
            stale.unlink()
        overrides = {"fin": f"{FIN:g}", "ncyc": NCYC, "tmax": arguments.tmax}
        setup.simulate("noise", DECK.read_text(), overrides, tolerate=SWEEP_FAILURES)
        record = raw.read(folder / "noise_tran.raw")
        if not record.time[-1] >= 0.999 * NCYC / FIN:
            raise noise.NoiseError(f"slew transient stopped at {record.time[-1] * 1e9:.3f} ns of {NCYC / FIN * 1e9:g} ns")

        # Measure each stage: bias point, own noise, slews over the second half of the record
        results = {}
        for chain, stages in noise.STAGES.items():
            measured, shared = [], {}
            for node, prefixes in stages:
                value, vdd = noise.read_bias(folder / f"noise_bias_{node}")
                noise.check_bias(node, value, vdd)
                own, gates = noise.stage_noise(folder / f"noise_{node}", prefixes)
                rise, fall = noise.slews(record.time, record[f"v({node})"].real, vdd / 2, start=NCYC / FIN / 2)
                measured.append(noise.Stage(node, own, rise, fall))
                if node == noise.SHARED_STAGE[chain]:
                    shared = {"noise_v": gates, "slew": fall}
                print(
                    f"noise: {node:8s} bias {value:.4f} V, own {own['1k'] * 1e3:.3f} / {own['5m'] * 1e3:.3f} mV rms "
                    f"(from 1 kHz / 5 MHz), slew rise {rise / 1e9:.2f} fall {fall / 1e9:.2f} V/ns",
                    file=sys.stderr,
                )
            results[chain] = (measured, shared)
    except (spice.SpiceError, noise.NoiseError, raw.RawError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 2

    # Combine per output edge and per cycle
    period = 1.0 / FIN
    worst = {band: [] for band in noise.BANDS}
    for chain, (measured, shared) in results.items():
        output = noise.OUTPUTS[chain]
        print(
            f"noise: {output} mirror gates at {noise.SHARED_STAGE[chain]}: {shared['noise_v']['1k'] * 1e3:.3f} / "
            f"{shared['noise_v']['5m'] * 1e3:.3f} mV rms, counted on {noise.STARVED_PER_EDGE} starved stages per edge",
            file=sys.stderr,
        )
        for band in noise.BANDS:
            sigmas = {
                edge: noise.edge_sigma(measured, band, edge == "rise", shared["noise_v"][band], shared["slew"])
                for edge in ("rise", "fall")
            }
            sigma, pct = noise.duty_jitter(sigmas["rise"], sigmas["fall"], period)
            worst[band].append((output, sigma))
            print(f"jitter_{chain}_rise_ps_{band} = {sigmas['rise'] * 1e12:.4f}")
            print(f"jitter_{chain}_fall_ps_{band} = {sigmas['fall'] * 1e12:.4f}")
            print(f"duty_jitter_{chain}_ps_{band} = {sigma * 1e12:.4f}")
            print(f"duty_jitter_{chain}_pct_{band} = {pct:.5f}")
    for band in noise.BANDS:
        output, sigma = noise.worst(worst[band])
        print(f"duty_jitter_ps_{band} = {sigma * 1e12:.4f}")
        print(
            f"noise: from {noise.BANDS[band][0]:g} Hz, worst output {output}: duty jitter {sigma * 1e12:.3f} ps rms, "
            f"{100 * sigma / period:.4f} % of a 2 GHz cycle (estimate from .noise)",
            file=sys.stderr,
        )
    print(f"noise: one ngspice run, {time.monotonic() - began:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
