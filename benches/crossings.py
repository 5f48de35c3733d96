"""Block benches at the crossings (make crossings)."""

import argparse
import datetime
import math
import os
import signal
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moidc import spice  # noqa: E402

CONFIG = spice.ROOT / "signoff" / "moidc.toml"
DOC = spice.ROOT / "docs" / "crossings.md"
RUNS = spice.ROOT / "build" / "runs" / "crossings"
SECTION = "crossings"

PAGE_HEAD = """# Crossings and frozen trim codes

The CI corners put every slow condition together (ss devices, 1.08 V, -40 C, worst-case passives) and every fast
one (ff devices, 1.32 V, 105 C, best-case passives). A circuit can still fail where the conditions pull against each
other, such as fast devices at the low supply, or a slow sense network against fast transistors. This page holds
two runs made outside CI at such points. `make crossings` runs each block's shortest bench once at every crossing
of the operating ranges, and `make trim-sweep` freezes each mismatch sample's trim code at typical and runs the loop
with it hot at the low supply and cold at the high supply. Each section names its run, and every figure in it comes
from the schematic (xschem leaves with estimated wire loads). A section is rewritten only by its own script.
"""


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str

    def corner(self):
        chosen = spice.corner(self.process, self.vdd, self.temp, self.process, self.passives, self.passives)
        chosen.name = self.name
        return chosen

    def title(self):
        return f"{self.process} devices, {self.temp:g} C, {self.vdd:.2f} V, res and cap {self.passives}"


# The slow and cold crossing is CI's slow corner and is not repeated here
CROSSINGS = (
    Crossing("ss_105c_1v08_wcs", "ss", 1.08, 105, "wcs"),
    Crossing("ff_105c_1v08_wcs", "ff", 1.08, 105, "wcs"),
    Crossing("ss_m40c_1v32_bcs", "ss", 1.32, -40, "bcs"),
    Crossing("ff_m40c_1v32_bcs", "ff", 1.32, -40, "bcs"),
    Crossing("tt_27c_1v20_wcs", "tt", 1.20, 27, "wcs"),
    Crossing("tt_27c_1v20_bcs", "tt", 1.20, 27, "bcs"),
)
SKIPPED = "the slow and cold crossing (ss devices, 1.08 V, -40 C, res and cap wcs) is CI's slow corner and runs in every CI run"

BENCHES = ("chain", "pm", "dacstep", "loop")
CASES = {"loop": ({"fin": 2e9, "din": 0.40}, {"fin": 2e9, "din": 0.60})}


@dataclass
class Run:
    crossing: Crossing
    bench: str
    params: dict
    folder: Path

    def label(self):
        return " ".join([self.bench] + [parameter_text(name, value) for name, value in self.params.items()])

    def stem(self):
        return "-".join([self.bench] + [parameter_text(name, value).replace(" ", "") for name, value in self.params.items()])


def parameter_text(name, value):
    if not isinstance(value, (int, float)):
        return f"{name}={value}"
    if name == "fin":
        return f"{value / 1e9:g} GHz"
    if name == "din":
        return f"{value * 100:g} %"
    return f"{name}={value:g}"


@dataclass
class Result:
    run: Run
    values: list = field(default_factory=list)
    error: str | None = None
    seconds: float = 0.0


@dataclass
class Line:
    figure: str
    values: list
    row: dict | None
    status: str
    note: str = ""


# Configuration

def load_config(path=CONFIG):
    """Benches by name and every [[spec]] row of a configuration and the files that it includes."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise spice.SpiceError(f"cannot read {path}: {error}") from None
    benches = {entry["name"]: entry for entry in data.get("bench", [])}
    rows = list(data.get("spec", []))
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_benches, more_rows = load_config(spice.ROOT / include)
        benches = {**more_benches, **benches}
        rows += more_rows
    return benches, rows


def same(value, wanted):
    try:
        return math.isclose(float(value), float(wanted), rel_tol=1e-9)
    except (TypeError, ValueError):
        return str(value) == str(wanted)


def applies(row, params):
    """A row judges a run when it names no corners or samples of its own and its at matches the run's parameters."""
    if "corners" in row or "samples" in row:
        return False
    for name, wanted in row.get("at", {}).items():
        if name not in params:
            return False
        choices = wanted if isinstance(wanted, list) else [wanted]
        if not any(same(params[name], choice) for choice in choices):
            return False
    return True


def limits(rows, figure, params):
    """The rows that set a limit on BENCH.FIGURE for a run with these parameters."""
    return [row for row in rows if row.get("figure") == figure and applies(row, params)]


def unreached(rows, bench, cases):
    """Rows on a bench that no run of it reaches: limited to named corners or samples, or at other points."""
    prefix = bench + "."
    return [
        row for row in rows
        if row.get("figure", "").startswith(prefix) and not any(applies(row, params) for params in cases)
    ]


# Judging

def meets(row, value):
    return math.isfinite(value) and ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def judge(result, rows):
    """Table lines of one run: every printed figure, every applying row; an error is a line of its own."""
    if result.error is not None:
        return [Line("-", [], None, "error", result.error)]
    run = result.run
    printed = {}
    for name, value in result.values:
        printed.setdefault(name, []).append(value)
    lines = []
    for name, values in printed.items():
        chosen = limits(rows, f"{run.bench}.{name}", run.params)
        if not chosen:
            lines.append(Line(name, values, None, ""))
        for row in chosen:
            status = "met" if all(meets(row, value) for value in values) else "missed"
            lines.append(Line(name, values, row, status + (" (stretch)" if row.get("stretch") else "")))
    for row in rows:
        name = row.get("figure", "").partition(".")[2]
        if row.get("figure", "").startswith(run.bench + ".") and name not in printed and applies(row, run.params):
            status = "missed" + (" (stretch)" if row.get("stretch") else "")
            lines.append(Line(name, [], row, status, "not printed"))
    if not printed:
        lines.append(Line("-", [], None, "error", "the bench printed no figure"))
    return lines


def verdict(lines):
    """error, missed or met; a stretch row gates nothing."""
    if any(line.status == "error" for line in lines):
        return "error"
    if any(line.status == "missed" for line in lines):
        return "missed"
    return "met"


# Runs

def printed(text):
    """Every 'name = number' line in order, repeats kept (duty_pct is printed once per output)."""
    pairs = []
    for line in text.splitlines():
        match = spice.FIGURE.match(line)
        if match:
            pairs.append((match.group(1), float(match.group(2))))
    return pairs


def run_command(entry, chosen, folder, params):
    """A command bench in the environment that the sign-off gives it."""
    folder = spice.prepare(folder).resolve()
    header = folder / "header.spice"
    header.write_text(spice.header(chosen))
    cells = folder / "cells.spice"
    cells.write_text(spice.cells_netlist())
    environment = {
        **spice.kit_environment(),
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(cells),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_CORNER": chosen.name,
        "SIGNOFF_PROCESS": chosen.process,
        "SIGNOFF_VDD": f"{chosen.vdd:g}",
        "SIGNOFF_TEMP": f"{chosen.temp:g}",
        "SIGNOFF_RES": chosen.res,
        "SIGNOFF_CAP": chosen.cap,
        "SIGNOFF_SEED": "",
        "OPENBLAS_NUM_THREADS": "1",
        **{f"SIGNOFF_{name.upper()}": f"{value:g}" for name, value in params.items()},
    }
    command = entry["command"]
    minutes = entry.get("minutes", 30)

    # Kill the whole group on a time-out, since ngspice runs under the command's shell
    process = subprocess.Popen(
        ["bash", "-e", "-o", "pipefail", "-c", command], cwd=spice.ROOT, env=environment,
        stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True,
    )
    try:
        stdout, stderr = process.communicate(timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise spice.SpiceError(f"'{command}' ran past its {minutes} minutes") from None
    (folder / "command.log").write_text(stdout + stderr)
    if process.returncode != 0:
        tail = " ".join(stderr.strip().splitlines()[-3:]) or "no message"
        raise spice.SpiceError(f"'{command}' exited with code {process.returncode}: {tail}")
    return printed(stdout)


def run_bench(entry, chosen, folder, params):
    """One bench at one corner, deck or command, as the sign-off runs it: (name, value) pairs."""
    if "command" in entry:
        return run_command(entry, chosen, folder, params)
    if "deck" in entry:
        _, output = spice.run(spice.ROOT / entry["deck"], chosen, folder, params, post=entry.get("post"))
        return printed(output)
    raise spice.SpiceError(f"bench {entry.get('name')} has neither a deck nor a command")


def execute(run, benches):
    start = time.monotonic()
    result = Result(run)
    try:
        if run.bench not in benches:
            raise spice.SpiceError(f"no [[bench]] named {run.bench} in {CONFIG.relative_to(spice.ROOT)}")
        result.values = run_bench(benches[run.bench], run.crossing.corner(), run.folder, run.params)
    except Exception as error:  # noqa: BLE001, every failure becomes a listed error
        message = str(error) if isinstance(error, spice.SpiceError) else f"{type(error).__name__}: {error}"
        result.error = " ".join(message.split())
    result.seconds = time.monotonic() - start
    return result


def plan(conditions, benches, folder):
    """Runs in bench order, so that the short benches report first."""
    runs = []
    for bench in benches:
        for crossing in conditions:
            for params in CASES.get(bench, ({},)):
                run = Run(crossing, bench, dict(params), Path())
                run.folder = Path(folder) / crossing.name / run.stem().replace("%", "pct")
                runs.append(run)
    return runs


# Page

def write_section(path, name, body, head=PAGE_HEAD):
    """Replace the text between this section's markers, or add the section; other sections stay as they are."""
    path = Path(path)
    begin, end = f"<!-- {name} begin -->", f"<!-- {name} end -->"
    block = f"{begin}\n{body.strip()}\n{end}"
    text = path.read_text() if path.exists() else head
    if begin in text and end in text.split(begin, 1)[1]:
        before, rest = text.split(begin, 1)
        after = rest.split(end, 1)[1]
        text = before + block + after
    else:
        text = text.rstrip("\n") + "\n\n" + block + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def provenance():
    """Date and commit of the run, for the page only."""
    def git(*words):
        found = subprocess.run(["git", *words], cwd=spice.ROOT, capture_output=True, text=True)
        return found.stdout.strip() if found.returncode == 0 else ""
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    return f"{datetime.date.today().isoformat()}, commit {commit}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        bound = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        bound = f">= {row['min']:g}{unit}"
    else:
        bound = f"<= {row['max']:g}{unit}"
    return f"{bound} ({row['name']}{', stretch' if row.get('stretch') else ''})"


def at_text(row):
    parts = []
    for name, wanted in row.get("at", {}).items():
        choices = wanted if isinstance(wanted, list) else [wanted]
        parts.append(" or ".join(parameter_text(name, choice) for choice in choices))
    return ", ".join(parts)


def reach_text(row):
    if "corners" in row:
        return "corners " + ", ".join(row["corners"]) + " only"
    if "samples" in row:
        return f"{row['samples']} mismatch samples"
    return at_text(row)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(spice.ROOT)) if path.is_relative_to(spice.ROOT) else str(path)


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def cell(text):
    return str(text).replace("|", "/")


def table(results, runs, rows):
    out = ["| bench | figure | value | limit | result |", "|---|---|---|---|---|"]
    done = {id(result.run): result for result in results}
    for run in runs:
        result = done.get(id(run))
        if result is None:
            out.append(f"| {run.label()} | - | - | - | not run (outside this run's selection) |")
            continue
        for line in judge(result, rows):
            value = " / ".join(f"{value:.4g}" for value in line.values) or (cell(line.note) if line.note else "-")
            limit = limit_text(line.row) if line.row else "-"
            out.append(f"| {run.label()} | {line.figure} | {value} | {limit} | {line.status or '-'} |")
    return out


def page(results, runs, rows, jobs, selection):
    judged = {id(result.run): verdict(judge(result, rows)) for result in results}
    errors = [result for result in results if judged[id(result.run)] == "error"]
    missed = [result for result in results if judged[id(result.run)] == "missed"]
    met = len(results) - len(errors) - len(missed)
    out = [
        "## Block benches at the crossings",
        "",
        "Each crossing runs the chain, pm and dacstep benches and the loop at 2 GHz with 40 and 60 % input duty, "
        "with the same decks and scripts as CI. A figure is judged by the rows of the sign-off configuration that "
        "name it at the run's frequency and input duty. Rows that name their own corners or mismatch samples are "
        f"not judged here. Note that {SKIPPED}, so it is not repeated.",
        "",
    ]
    benches = dict.fromkeys(run.bench for run in runs)
    far = [row for bench in benches for row in unreached(rows, bench, CASES.get(bench, ({},)))]
    if far:
        out += [
            "Rows on these benches that no run here reaches: "
            + ", ".join(f"{row['name']} ({reach_text(row)})" for row in far) + ".",
            "",
        ]
    out += [f"Run: `make crossings`{selection}, {provenance()}, {count(len(results), 'run')}, {jobs} at a time.", ""]
    if len(results) < len(runs):
        out += [f"{len(runs) - len(results)} of the {len(runs)} runs were outside this run's selection and were not run.", ""]
    out += [f"{met} of {count(len(results), 'run')} met every row that judges them."]
    if missed:
        out += [f"Missed: {', '.join(f'{r.run.crossing.name} {r.run.label()}' for r in missed)}."]
    if errors:
        out += [f"Errors (no figure, counted as failures): {', '.join(f'{r.run.crossing.name} {r.run.label()}' for r in errors)}."]
    for crossing in dict.fromkeys(run.crossing for run in runs):
        mine = [run for run in runs if run.crossing == crossing]
        out += ["", f"### {crossing.title()}", ""] + table(results, mine, rows)
    return "\n".join(wrap(line) for line in out) + "\n"


def wrap(line, width=118):
    """Fill a prose line; table rows and headings stay whole."""
    if line.startswith(("|", "#")) or len(line) <= width:
        return line
    indent = "  " if line.startswith("- ") else ""
    return textwrap.fill(line, width, subsequent_indent=indent, break_long_words=False, break_on_hyphens=False)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Each block's shortest bench at the operating-point crossings.")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="runs at once, one ngspice thread each")
    parser.add_argument("--crossing", action="append", choices=[crossing.name for crossing in CROSSINGS])
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--dry-run", action="store_true", help="list the runs and stop")
    parser.add_argument("--folder", default=str(RUNS), help="run folders go below this")
    parser.add_argument("--doc", default=str(DOC), help="page whose crossings section is rewritten")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("-j must be 1 or more")

    try:
        benches, rows = load_config()
    except spice.SpiceError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    every = plan(CROSSINGS, BENCHES, arguments.folder)
    chosen = [
        run for run in every
        if (not arguments.crossing or run.crossing.name in arguments.crossing)
        and (not arguments.bench or run.bench in arguments.bench)
    ]
    print(f"crossings: {len(chosen)} of {len(every)} runs; {SKIPPED}, so it is not run here")
    if arguments.dry_run:
        for run in chosen:
            entry = benches.get(run.bench, {})
            how = entry.get("command") or " + ".join(filter(None, (entry.get("deck"), entry.get("post")))) or "no bench entry"
            print(f"  {run.crossing.name:18} {run.label():16} {how:48} {shown(run.folder)}")
        return 0

    print(f"crossings: {arguments.jobs} at a time, run folders under {arguments.folder}")
    results = []
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(execute, run, benches): run for run in chosen}
        for future in as_completed(futures):
            result = future.result()
            results.append(result)
            lines = judge(result, rows)
            state = verdict(lines)
            if result.error:
                detail = result.error
            else:
                detail = ", ".join(
                    f"{line.figure} {' / '.join(f'{v:.4g}' for v in line.values) or line.note} {line.status}"
                    for line in lines if line.row
                ) or "no row judges it"
            print(
                f"crossings: [{len(results)}/{len(chosen)}] {result.run.crossing.name} {result.run.label()}: "
                f"{state} in {result.seconds:.0f} s ({detail})",
                flush=True,
            )

    selection = ""
    if arguments.crossing or arguments.bench:
        selection = " with " + " ".join(
            [f"--crossing {name}" for name in arguments.crossing or []] + [f"--bench {name}" for name in arguments.bench or []]
        )
    write_section(arguments.doc, SECTION, page(results, every, rows, arguments.jobs, selection))
    failed = [result for result in results if verdict(judge(result, rows)) != "met"]
    print(f"crossings: {len(results) - len(failed)} of {len(results)} runs met every row; page {arguments.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
