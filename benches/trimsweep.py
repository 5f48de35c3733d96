"""Trim codes frozen at typical, loop hot and cold (make trim-sweep)."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

BENCHES_DIR = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES_DIR.parent))
sys.path.insert(0, str(BENCHES_DIR))

import crossings  # noqa: E402
import loopmc  # noqa: E402
from moidc import dcbench, measure, raw, spice, trim  # noqa: E402

RUNS = spice.ROOT / "build" / "runs" / "trim-sweep"
SECTION = "trim-sweep"

# The residual row's 30 samples, numbered from 1 as the sign-off draws them
SEEDS = range(1, 31)
CASE = {"fin": 2e9, "din": 0.40}
JUDGED = ("loop.locked", "loop.duty_pct", "loop.lock_ns")
TRIM_AT = crossings.Crossing("tt", "tt", 1.20, 27, "typ")
CONDITIONS = (
    crossings.Crossing("tt_105c_1v08", "tt", 1.08, 105, "typ"),
    crossings.Crossing("tt_m40c_1v32", "tt", 1.32, -40, "typ"),
)


@dataclass
class Sample:
    seed: int
    folder: Path
    trimmed: dict | None = None
    error: str | None = None
    loops: dict = field(default_factory=dict)


@dataclass
class LoopRun:
    condition: crossings.Crossing
    values: list = field(default_factory=list)
    summary: str = ""
    window: tuple | None = None
    error: str | None = None
    seconds: float = 0.0


def message(error):
    text = str(error) if isinstance(error, (spice.SpiceError, trim.TrimError)) else f"{type(error).__name__}: {error}"
    return " ".join(text.split())


def trim_step(sample):
    """The production trim of one sample at typical."""
    start = time.monotonic()
    try:
        setup = spice.Setup.from_corner(TRIM_AT.corner(), sample.folder / "trim", sample.seed)
        sample.trimmed = dcbench.trim_sample(setup)
    except Exception as error:  # noqa: BLE001, every failure becomes a listed error
        sample.error = message(error)
    return sample, time.monotonic() - start


def loop_step(sample, condition):
    """The loop on the same sample with its code frozen; the draw must be the DC bench's."""
    start = time.monotonic()
    run = LoopRun(condition)
    try:
        setup = spice.Setup.from_corner(condition.corner(), sample.folder / condition.name, sample.seed)
        log = setup.simulate("loop", loopmc.loop_deck(), {**CASE, "code": sample.trimmed["code"]})
        if dcbench.read_fingerprint(log) != sample.trimmed["fingerprint"]:
            raise spice.SpiceError("mismatch fingerprint of the loop deck differs from the DC bench's")
        record = raw.read(setup.folder / "loop.raw")
        vdd = setup.corner.vdd
        result = measure.analyse_loop(record, vdd, measure.enable_time(record, vdd), vc="v(xdut.vc)", vbn="v(xdut.vref)")
        run.values = crossings.printed("\n".join(result.lines()))
        run.summary = result.summary()
        if not result.locked:
            run.window = (result.duty_p_pct, result.duty_n_pct, result.common_pct)
    except Exception as error:  # noqa: BLE001, every failure becomes a listed error
        run.error = message(error)
    run.seconds = time.monotonic() - start
    return sample, run


def judged(run, rows):
    """Verdict and table lines of one loop run, by the configuration's rows at 2 GHz and 40 %."""
    picked = [row for row in rows if row.get("figure") in JUDGED]
    result = crossings.Result(crossings.Run(run.condition, "loop", dict(CASE), Path()), run.values, run.error)
    lines = crossings.judge(result, picked)
    return crossings.verdict(lines), lines


def figure(run, name, form="{:.3f}"):
    values = [value for key, value in run.values if key == name]
    return " / ".join(form.format(value) for value in values) if values else "-"


def section(samples, rows, jobs, selection, conditions):
    picked = [row for row in rows if row.get("figure") in JUDGED and crossings.applies(row, CASE) and not row.get("stretch")]
    bounds = ", ".join(f"{row['figure'].partition('.')[2]} {crossings.limit_text(row)}" for row in picked)
    out = [
        "## Frozen trim codes",
        "",
        "Each mismatch sample is trimmed at typical (tt, 1.2 V, 27 C) on the DC bench, and its code is frozen. The loop "
        "then runs with that code on the same sample at 2 GHz with 40 % input duty, with typical devices at 105 C and "
        "1.08 V and at -40 C and 1.32 V. Each run is judged by the rows of the sign-off configuration for the loop at 2 GHz "
        f"and 40 %: {bounds}. The mismatch draw of each loop deck is checked "
        "against the DC bench's for the same sample, and a draw that differs is an error.",
        "",
        f"Run: `make trim-sweep`{selection}, {crossings.provenance()}, "
        f"{seed_text([sample.seed for sample in samples])}, {jobs} at a time.",
        "",
    ]
    misses, errors, not_run = [], [], []
    table = [
        "| seed | code | residual % | condition | CKP_OUT duty % | CKN_OUT duty % | common % | locked | lock ns | result |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for sample in samples:
        if sample.error:
            errors.append(f"seed {sample.seed}, trim at typical: {sample.error}")
            table.append(f"| {sample.seed} | - | - | trim at typical | - | - | - | - | - | error |")
            continue
        code = f"{sample.trimmed['code']:+d}"
        residual = f"{sample.trimmed['residual_pct']:+.3f}"
        for condition in CONDITIONS:
            run = sample.loops.get(condition.name)
            if run is None and condition not in conditions:
                table.append(f"| {sample.seed} | {code} | {residual} | {condition.name} | - | - | - | - | - | not run |")
                not_run.append(f"seed {sample.seed} at {condition.name} (outside this run's selection)")
                continue
            if run is None:
                not_run.append(f"seed {sample.seed} at {condition.name}")
                table.append(f"| {sample.seed} | {code} | {residual} | {condition.name} | - | - | - | - | - | not run |")
                continue
            state, _ = judged(run, rows)
            table.append(
                f"| {sample.seed} | {code} | {residual} | {condition.name} | {figure(run, 'duty_p_pct')} | "
                f"{figure(run, 'duty_n_pct')} | {figure(run, 'common_pct')} | {figure(run, 'locked', '{:.0f}')} | "
                f"{figure(run, 'lock_ns', '{:.1f}')} | {state} |"
            )
            shown = f"seed {sample.seed} (code {code}) at {condition.title()}"
            if state == "error":
                errors.append(f"{shown}: {run.error or 'no figure printed'}")
            elif state == "missed":
                numbers = ", ".join(f"{name} {value:.4g}" for name, value in run.values if name != "duty_pct")
                if run.window:
                    numbers += (
                        f", unlocked window average CKP_OUT {run.window[0]:.3f} %, CKN_OUT {run.window[1]:.3f} %, "
                        f"common {run.window[2]:+.3f} % (not a duty figure)"
                    )
                misses.append(f"{shown}: {run.summary}; {numbers}")
    loops = [run for sample in samples for run in sample.loops.values()]
    good = sum(1 for run in loops if judged(run, rows)[0] == "met")
    out += [f"{good} of {crossings.count(len(loops), 'loop run')} met every row."]
    if misses:
        out += ["", "Misses:", ""] + [f"- {miss}" for miss in misses]
    if errors:
        out += ["", "Errors (no figure, counted as failures):", ""] + [f"- {error}" for error in errors]
    if not_run:
        out += ["", f"Not run: {', '.join(not_run)}."]
    out += ["", "Conditions: " + "; ".join(f"{c.name} is {c.title()}" for c in CONDITIONS) + ".", ""] + table
    return "\n".join(crossings.wrap(line) for line in out) + "\n"


def seed_text(numbers):
    if len(numbers) == 1:
        return f"seed {numbers[0]}"
    if numbers == list(range(numbers[0], numbers[-1] + 1)):
        return f"seeds {numbers[0]} to {numbers[-1]}"
    return "seeds " + ", ".join(str(number) for number in numbers)


def seeds(text):
    """Seed list from '1-30' or '3,5,7'."""
    found = []
    for part in text.split(","):
        low, _, high = part.partition("-")
        try:
            found += list(range(int(low), int(high or low) + 1))
        except ValueError:
            raise argparse.ArgumentTypeError(f"bad seed list '{text}'") from None
    if not found or min(found) < 1:
        raise argparse.ArgumentTypeError("seeds are 1 or more")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim codes frozen at typical, loop hot at low supply and cold at high supply.")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="runs at once, one ngspice thread each")
    parser.add_argument("--seeds", type=seeds, default=list(SEEDS), help="mismatch samples, such as 1-30 or 3,5")
    parser.add_argument("--condition", action="append", choices=[condition.name for condition in CONDITIONS])
    parser.add_argument("--trim-only", action="store_true", help="trim the samples and run no loop")
    parser.add_argument("--dry-run", action="store_true", help="list the runs and stop")
    parser.add_argument("--folder", default=str(RUNS), help="run folders go below this")
    parser.add_argument("--doc", default=str(crossings.DOC), help="page whose trim-sweep section is rewritten")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("-j must be 1 or more")

    try:
        _, rows = crossings.load_config()
    except spice.SpiceError as error:
        print(f"trim-sweep: {error}", file=sys.stderr)
        return 2
    samples = [Sample(seed, Path(arguments.folder) / f"seed{seed:02d}") for seed in arguments.seeds]
    conditions = [] if arguments.trim_only else [
        condition for condition in CONDITIONS if not arguments.condition or condition.name in arguments.condition
    ]
    print(
        f"trim-sweep: {crossings.count(len(samples), 'sample')}, trim at typical, "
        f"then {crossings.count(len(conditions), 'loop run')} each at 2 GHz, 40 % input"
    )
    if arguments.dry_run:
        for sample in samples:
            print(f"  seed {sample.seed:2d}  trim at {TRIM_AT.title():44} {crossings.shown(sample.folder / 'trim')}")
            for condition in conditions:
                print(f"  seed {sample.seed:2d}  loop at {condition.title():44} {crossings.shown(sample.folder / condition.name)}")
        return 0

    # Trim every sample first, then run the loops of the trimmed ones
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        done = 0
        for future in as_completed([pool.submit(trim_step, sample) for sample in samples]):
            sample, seconds = future.result()
            done += 1
            if sample.error:
                state = f"error: {sample.error}"
            else:
                found = sample.trimmed
                state = (
                    f"code {found['code']:+d} (T4..T0 = {found['bits']}), residual {found['residual_pct']:+.4f} %, "
                    f"untrimmed {found['untrimmed_pct']:+.4f} %"
                )
            print(f"trim-sweep: trim [{done}/{len(samples)}] seed {sample.seed}: {state} in {seconds:.0f} s", flush=True)

        trimmed = [sample for sample in samples if sample.trimmed]
        futures = [pool.submit(loop_step, sample, condition) for sample in trimmed for condition in conditions]
        done = 0
        for future in as_completed(futures):
            sample, run = future.result()
            sample.loops[run.condition.name] = run
            done += 1
            state, _ = judged(run, rows)
            detail = run.error or run.summary
            print(
                f"trim-sweep: loop [{done}/{len(futures)}] seed {sample.seed} at {run.condition.name}: {state} "
                f"in {run.seconds:.0f} s ({detail})",
                flush=True,
            )

    samples.sort(key=lambda sample: sample.seed)
    options = (["--trim-only"] if arguments.trim_only else []) + [f"--condition {name}" for name in arguments.condition or []]
    selection = f" with {' '.join(options)}" if options else ""
    crossings.write_section(arguments.doc, SECTION, section(samples, rows, arguments.jobs, selection, conditions))
    failed = [sample for sample in samples if sample.error] + [
        run for sample in samples for run in sample.loops.values() if judged(run, rows)[0] != "met"
    ]
    print(f"trim-sweep: {len(failed)} failures; page {arguments.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
