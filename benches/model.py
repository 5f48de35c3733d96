"""Model bench: block benches at one corner, the parameter file, the behavioural model, the loop on transistors (command bench)."""

import argparse
import dataclasses
import json
import math
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moidc import chain, dcbench, extract, measure, raw, spice, trim  # noqa: E402

CHAIN_DECK = spice.ROOT / "benches" / "chain.sp"
INTEG_DECK = spice.ROOT / "benches" / "integ.sp"
LOOP_DECK = spice.ROOT / "benches" / "loop.sp"
PARAMS_NAME = "model_params.json"

# The loop that the model is compared with, on transistors at typical
COMPARE = (2e9, 0.40)
RANGE_FIN = 0.8e9
# Full scale of the DAC, as the dacstep bench measures it
DAC_SPAN_V = 0.06

# Chain grids as offsets from VREF, both rails added: 25 mV steps where the lock points lie, 50 to 100 mV further
# out. The 2 GHz lock points lie 0.03 to 0.12 V from VREF (above it at 40 % in, below at 60 %), the 0.8 GHz ones,
# shifted from the 50 % curve, 0.15 to 0.2 V away, and the correction range reaches 0.3 V. A 2 GHz run of 16 cycles
# takes about 4.5 s and a 0.8 GHz run of 10 cycles about 6 s, so CI's 39 runs fit the 240 core-s of chain runs
# that a corner is given
CI_GRIDS = {
    (2e9, 0.40): (-0.10, -0.05, 0.0, 0.025, 0.05, 0.075, 0.10, 0.125, 0.15, 0.20),
    (2e9, 0.60): (-0.20, -0.15, -0.125, -0.10, -0.075, -0.05, -0.025, 0.0, 0.05, 0.10),
    (0.8e9, 0.50): (-0.40, -0.30, -0.25, -0.20, -0.15, -0.10, 0.0, 0.10, 0.15, 0.20, 0.25, 0.30, 0.40),
}
# Outside CI (--fins): every curve on 50 mV steps over VREF +-0.35 V
SWEEP_OFFSETS = tuple(round(0.05 * k, 2) for k in range(-7, 8))
CHAIN_BUDGET_S = 240
# Settling of the mirror gates: at least 8 ns and 10 cycles, as the chain bench's 16 cycles at 2 GHz and 10 at 0.8
SETTLE_S = 8e-9
MIN_CYCLES = 10


class BenchError(Exception):
    """A part of the model bench that gives no result."""


def cycles(fin):
    """Cycles of one chain run at fin."""
    return max(MIN_CYCLES, math.ceil(fin * SETTLE_S - 1e-9))


def chain_cases(fins=None):
    """(fin, din, offsets) of each curve: CI's three, or (fin, 50 %) for each listed fin and the two 2 GHz cases."""
    if fins is None:
        return [(fin, din, offsets) for (fin, din), offsets in CI_GRIDS.items()]
    cases = {(float(fin), 0.50) for fin in fins} | {(COMPARE[0], 0.40), (COMPARE[0], 0.60)}
    return [(fin, din, SWEEP_OFFSETS) for fin, din in sorted(cases)]


class Bench:
    """Runs of one corner, each in its own folder under the run folder, with their times by part."""

    def __init__(self, setup, jobs):
        self.setup = setup
        self.pool = ThreadPoolExecutor(max_workers=jobs)
        self.lock = threading.Lock()
        self.times = {}
        self.began = time.monotonic()

    def folder(self, name):
        return dataclasses.replace(self.setup, folder=self.setup.folder / name)

    def timed(self, part, work, *arguments):
        start = time.monotonic()
        try:
            return work(*arguments)
        finally:
            end = time.monotonic()
            with self.lock:
                self.times.setdefault(part, []).append((start, end))

    def submit(self, part, work, *arguments):
        return self.pool.submit(self.timed, part, work, *arguments)

    def chain_point(self, fin, din, vc):
        name = f"{chain.case_name(fin, din)}_vc{vc:.4f}"
        setup = self.folder(f"chain/{name}")
        overrides = {"fin": f"{fin:g}", "din": f"{din:g}", "vc": f"{vc:.6f}", "ncyc": cycles(fin)}
        (setup.folder / "chain.raw").unlink(missing_ok=True)
        setup.simulate("chain", CHAIN_DECK.read_text(), overrides)
        path = setup.folder / "chain.raw"
        if not path.is_file():
            raise BenchError(f"chain {name}: the deck wrote no chain.raw in {setup.folder}")
        found = chain.read_point(path, setup.corner.vdd, fin, din, vc)
        print(f"model: chain {found.label()}: Dp {_duty(found.duty_p)}, Dn {_duty(found.duty_n)}"
              f"{': ' + found.error if found.error else ''}", file=sys.stderr)
        return found

    def integrator(self):
        setup = self.folder("integ")
        (setup.folder / "integ.raw").unlink(missing_ok=True)
        setup.simulate("integ", INTEG_DECK.read_text())
        return extract.integ_parameters(*extract.integ_record(setup.folder / "integ.raw"))

    def dac_crossing(self, code):
        bench = dcbench.DcBench(self.folder(f"dac{code:+d}"))
        return bench.crossing(code, DAC_SPAN_V)

    def loop(self, fin, din):
        setup = self.folder("loop")
        (setup.folder / "loop.raw").unlink(missing_ok=True)
        setup.simulate("loop", LOOP_DECK.read_text(), {"fin": f"{fin:g}", "din": f"{din:g}", "code": 0})
        record = raw.read(setup.folder / "loop.raw")
        vdd = setup.corner.vdd
        t_en = measure.enable_time(record, vdd)
        return measure.analyse_loop(record, vdd, t_en, vc="v(xdut.vc)", vbn="v(xdut.vref)")

    def report(self):
        """Runs, core time and wall time of each part, to stderr."""
        total = 0
        for part, spans in self.times.items():
            busy = sum(end - start for start, end in spans)
            wall = max(end for _, end in spans) - min(start for start, _ in spans)
            total += len(spans)
            print(f"model: {part}: {len(spans)} run(s), {busy:.0f} core-s, wall {wall:.0f} s", file=sys.stderr)
        print(f"model: {total} ngspice runs in {time.monotonic() - self.began:.0f} s", file=sys.stderr)


def _duty(value):
    return "none" if value is None else f"{value:.3f} %"


def simulate_blocks(bench, cases, compare):
    """Every block run of one corner: parameters, chain points and the transistor loop (or None)."""
    setup = bench.setup
    loop = bench.submit("loop", bench.loop, *COMPARE) if compare else None
    integ = bench.submit("integrator", bench.integrator)
    dac = [bench.submit("dac", bench.dac_crossing, code) for code in (-trim.FULL_SCALE, trim.FULL_SCALE)]
    # the rails first: their v(vref) places the grids
    rails = {(fin, din): bench.submit("chain", bench.chain_point, fin, din, 0.0) for fin, din, _ in cases}
    points = [future.result() for future in rails.values()]
    vref = extract.reference_voltage(p.vref for p in points)
    futures = []
    for fin, din, offsets in cases:
        for vc in extract.chain_grid(offsets, vref, setup.corner.vdd):
            if vc != 0.0:
                futures.append(bench.submit("chain", bench.chain_point, fin, din, vc))
    points += [future.result() for future in futures]
    vref = extract.reference_voltage(p.vref for p in points)
    found = integ.result()
    low, high = (future.result() for future in dac)
    step = dcbench.step_pct(low, high, setup.corner.vdd)
    print(f"model: DAC crossings {low * 1e3:+.3f} mV at -15 and {high * 1e3:+.3f} mV at +15", file=sys.stderr)
    corner = setup.corner
    params = {
        "source": (
            f"benches/model.py at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
            f"res {corner.res}, cap {corner.cap}): chain bench (benches/chain.sp, {len(points)} runs), "
            "integ bench (benches/integ.sp), DC bench at codes -15 and +15 (moidc.dcbench)"
        ),
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "vref_v": vref,
        "chain": [extract.curve_entry(points, fin, din, corner.vdd) for fin, din, _ in cases],
        "integrator": found["integrator"],
        "amplifier": found["amplifier"],
        "dac": {"step_pct": step},
    }
    extra = {"rs_cf_s": found["rs_cf_s"], "cf_slope_f": found["cf_slope_f"], "chain_runs": len(points)}
    return params, extra, (loop.result() if loop else None)


def parameter_lines(params, extra):
    """Every parameter as a figure line."""
    values = [
        ("vref_v", params["vref_v"], "{:.5f}"),
        ("rs_ohm", params["integrator"]["rs_ohm"], "{:.1f}"),
        ("cf_f", params["integrator"]["cf_f"], "{:.5e}"),
        ("rz_ohm", params["integrator"]["rz_ohm"], "{:.1f}"),
        ("cf_slope_f", extra["cf_slope_f"], "{:.5e}"),
        ("rs_cf_ns", extra["rs_cf_s"] * 1e9, "{:.3f}"),
        ("prefilter_pole_hz", params["integrator"]["prefilter_pole_hz"], "{:.5e}"),
        ("amp_gain_db", params["amplifier"]["gain_db"], "{:.3f}"),
        ("amp_pole_hz", params["amplifier"]["pole_hz"], "{:.5e}"),
        ("amp_unity_hz", params["amplifier"]["unity_hz"], "{:.5e}"),
        ("dac_step_pct", params["dac"]["step_pct"], "{:.4f}"),
        ("chain_runs", extra["chain_runs"], "{:d}"),
    ]
    return [f"{name} = {form.format(value)}" for name, value, form in values]


def model_lines(model, params, loop_result, compare):
    """Model figures, and the agreement with the transistor loop where it was run."""
    lines = []
    run = model.run_loop(params, *COMPARE)
    print(f"model: model loop at {COMPARE[0]:g} Hz, {COMPARE[1]:g} in: "
          f"{'locked in %.3f ns' % run.lock_ns if run.locked else 'not locked: ' + str(run.reason)}", file=sys.stderr)
    lines.append(f"model_locked = {int(bool(run.locked))}")
    if run.locked:
        lines.append(f"model_lock_ns = {run.lock_ns:.3f}")
        lines.append(f"model_duty_p_pct = {run.duty_p:.4f}")
        lines.append(f"model_duty_n_pct = {run.duty_n:.4f}")
    if compare:
        # a loop that does not lock is a result, as the loop bench prints it: no lock time, so no lock_err_pct,
        # and the row that reads it fails as not measured
        print(f"model: transistor loop {loop_result.summary()}", file=sys.stderr)
        lines.append(f"loop_locked = {int(bool(loop_result.locked))}")
        if loop_result.locked:
            lines.append(f"loop_lock_ns = {loop_result.lock_s * 1e9:.3f}")
        if run.locked and loop_result.locked:
            lines.append(f"lock_err_pct = {extract.lock_error_pct(run.lock_ns, loop_result.lock_s * 1e9):.3f}")
        else:
            print("model: no lock_err_pct: the model's loop or the transistors' does not lock", file=sys.stderr)
    low, high = model.corrected_range(params, RANGE_FIN)
    lines.append(f"range_lo_pct = {low:.2f}")
    lines.append(f"range_hi_pct = {high:.2f}")
    for point in model.lock_points(params):
        case = chain.case_name(point["fin"], point["din"])
        lines.append(f"vc_lock_{case}_v = {point['vc']:.4f}")
        lines.append(f"kc_{case}_per_v = {point['kc']:.4f}")
    margins = model.pm_outer(params)
    for margin in margins:
        case = chain.case_name(margin["fin"], margin["din"])
        lines.append(f"pm_{case}_deg = {margin['pm_deg']:.3f}")
        lines.append(f"crossover_{case}_hz = {margin['crossover_hz']:.5e}")
    least = extract.least_margin(margins)
    lines.append(f"pm_outer_deg = {least['pm_deg']:.3f}")
    print(f"model: least outer margin at {chain.case_name(least['fin'], least['din'])}", file=sys.stderr)
    return lines


def _fins(text):
    try:
        values = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"--fins takes frequencies in Hz separated by commas, got '{text}'") from None
    if not values or not all(value > 0 for value in values):
        raise argparse.ArgumentTypeError(f"--fins needs positive frequencies, got '{text}'")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner outside signoff (default tt)")
    parser.add_argument("--dir", help="run folder (default build/modelbench/CORNER)")
    parser.add_argument("--fins", type=_fins, help="chain curves at 50 %% in at these frequencies (Hz, commas)")
    parser.add_argument("--params-out", type=Path, help="also write the parameter file here")
    parser.add_argument("--params-only", action="store_true", help="stop once the parameter file is written")
    parser.add_argument("--compare", action="store_true", help="run the transistor loop at any corner")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once (default 1, as under signoff)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    bench = None
    try:
        chosen = None if "SIGNOFF_HEADER" in os.environ else spice.corner(arguments.corner)
        folder = arguments.dir or spice.ROOT / "build" / "modelbench" / arguments.corner
        setup = spice.Setup.detect(chosen, folder)
        compare = (setup.corner.name == "tt" or arguments.compare) and not arguments.params_only
        cases = chain_cases(arguments.fins)
        grid_runs = sum(len(extract.chain_grid(offsets, 0.5 * setup.corner.vdd, setup.corner.vdd))
                        for _, _, offsets in cases)
        print(f"model: {setup.corner.name}, VDD {setup.corner.vdd:g} V, {setup.corner.temp:g} C, in {setup.folder}; "
              f"{grid_runs} chain runs planned, transistor loop {'yes' if compare else 'no'}", file=sys.stderr)
        bench = Bench(setup, arguments.jobs)
        params, extra, loop_result = simulate_blocks(bench, cases, compare)
        setup.folder.mkdir(parents=True, exist_ok=True)
        text = json.dumps(params, indent=1) + "\n"
        (setup.folder / PARAMS_NAME).write_text(text)
        if arguments.params_out:
            arguments.params_out.parent.mkdir(parents=True, exist_ok=True)
            arguments.params_out.write_text(text)
        print(f"model: parameters in {setup.folder / PARAMS_NAME}", file=sys.stderr)
        lines = parameter_lines(params, extra)
        if not arguments.params_only:
            from moidc import model

            try:
                checked = model.load_params(setup.folder / PARAMS_NAME)
                lines += model_lines(model, checked, loop_result, compare)
            except model.ModelError as error:
                raise BenchError(f"model: {error}") from None
    except (BenchError, extract.ExtractError, spice.SpiceError, chain.ChainError, measure.MeasureError,
            raw.RawError, trim.TrimError, OSError, ImportError) as error:
        print(f"model: {error}", file=sys.stderr)
        if bench is not None:
            bench.report()
        return 2
    finally:
        if bench is not None:
            bench.pool.shutdown(wait=True, cancel_futures=True)
    print("\n".join(lines))
    bench.report()
    spans = bench.times.get("chain", [])
    if spans:
        each = sum(end - start for start, end in spans) / len(spans)
        print(f"model: chain {len(spans)} runs x {each:.1f} s = {len(spans) * each:.0f} core-s "
              f"(budget {CHAIN_BUDGET_S} core-s a corner in CI)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
