"""ngspice runs of the project's decks."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "moidc.limits.toml"
NETLISTS = ROOT / "build" / "netlists"

# Kit corner libraries replaced per corner; a deck holds the typical lines
KIT_LIB = re.compile(r"^\s*\.lib\s+\S*corner(MOSlv|MOShv|RES|CAP|HBT|DIO)\.lib\s+\S+", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b(?:\s+(\S+))?", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}
SPEC_VDD = (1.08, 1.32)
SPEC_TEMP = (-40.0, 105.0)


class SpiceError(Exception):
    """A run that cannot be set up, failed, or left no result."""


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(pdk_root) / "ihp-sg13g2"
    if not (kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").is_file():
        raise SpiceError(f"IHP SG13G2 kit not found under {pdk_root} (set PDK_ROOT)")
    return kit


def kit_environment():
    """Environment for ngspice: the kit's .spiceinit reads PDK and PDK_ROOT."""
    return {**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(kit_root().parent), "OMP_NUM_THREADS": "1"}


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=dict)

    def outside_spec(self):
        """Warnings for a supply or temperature outside the specification's ranges."""
        notes = []
        if not SPEC_VDD[0] <= self.vdd <= SPEC_VDD[1]:
            notes.append(f"VDD {self.vdd} V is outside the specification's {SPEC_VDD[0]} to {SPEC_VDD[1]} V")
        if not SPEC_TEMP[0] <= self.temp <= SPEC_TEMP[1]:
            notes.append(f"temperature {self.temp} C is outside the specification's {SPEC_TEMP[0]:g} to {SPEC_TEMP[1]:g} C")
        return notes


def corners(path=LIMITS):
    """The locked corners by name."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read corners from {path}: {error}") from None
    found = {}
    for entry in data.get("corner", []):
        found[entry["name"]] = Corner(
            name=entry["name"],
            process=entry["process"],
            vdd=float(entry["vdd"]),
            temp=float(entry["temp"]),
            res=entry.get("res", "typ"),
            cap=entry.get("cap", "typ"),
            params=dict(entry.get("params", {})),
        )
    if not found:
        raise SpiceError(f"no [[corner]] in {path}")
    return found


def corner(name, vdd=None, temp=None, process=None, res=None, cap=None):
    """A locked corner, or a process name, with optional supply, temperature and passives."""
    known = corners()
    if name in known:
        chosen = known[name]
    elif name in PROCESSES:
        chosen = Corner(name=name, process=name, vdd=1.2, temp=27.0)
    else:
        raise SpiceError(
            f"unknown corner '{name}': use one of {', '.join(sorted(known))} or a process {', '.join(PROCESSES)}"
        )
    if process is not None:
        if process not in PROCESSES:
            raise SpiceError(f"unknown process '{process}'")
        chosen.process = process
    for attribute, value in (("res", res), ("cap", cap)):
        if value is not None:
            if value not in PASSIVES:
                raise SpiceError(f"unknown {attribute} corner '{value}': use typ, wcs or bcs")
            setattr(chosen, attribute, value)
    if vdd is not None:
        if not vdd > 0:
            raise SpiceError(f"VDD must be positive, got {vdd}")
        chosen.vdd = float(vdd)
    if temp is not None:
        chosen.temp = float(temp)
    return chosen


def header(chosen, seed=None):
    """Model, temperature and supply lines for one corner; a seed selects the mismatch libraries."""
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    suffix = "_mismatch" if seed is not None else ""
    lines = [
        f".lib {models / 'cornerMOSlv.lib'} mos_{chosen.process}{suffix}",
        f".lib {models / 'cornerRES.lib'} res_{chosen.res}{suffix}",
        f".lib {models / 'cornerCAP.lib'} cap_{chosen.cap}{suffix}",
    ]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines.append(f".temp {chosen.temp:g}")
    lines.append(f".param vdd={chosen.vdd:g}")
    return "\n".join(lines) + "\n"


def cells_netlist(directory=None):
    """The leaf cells' xschem netlists in one text (MOIDC_NETLISTS names another build folder)."""
    directory = directory or os.environ.get("MOIDC_NETLISTS") or NETLISTS
    files = sorted(Path(directory).glob("*.spice"))
    if not files:
        raise SpiceError(f"no leaf netlists in {directory}: run 'make netlists' first")
    return "".join(path.read_text() + "\n" for path in files)


def subckt_names(text):
    """Names (lower case) of the subcircuits that a netlist text defines."""
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def drop_subckts(text, names, source="netlist"):
    """Text without its .subckt ... .ends blocks whose name is in names; an unbalanced block fails, whatever its name.

    The cells that a run is given (leaf netlists, or signoff's schematic or extracted cells) define those names, so
    the copy in an included file never stands in for a listed cell."""
    names = {name.lower() for name in names}
    out, dropped = [], []
    stack = []
    for number, line in enumerate(text.splitlines(), 1):
        opened, closed = SUBCKT.match(line), ENDS.match(line)
        if opened:
            name = opened.group(1).lower()
            stack.append((name, number, not stack and name in names))
            if stack[-1][2]:
                dropped.append(name)
        keep = not any(drop for _, _, drop in stack)
        if closed:
            if not stack:
                raise SpiceError(f"{source}, line {number}: .ends with no open .subckt")
            name, _, _ = stack.pop()
            if closed.group(1) and closed.group(1).lower() != name:
                raise SpiceError(f"{source}, line {number}: '{line.strip()}' closes .subckt {name}")
        if keep:
            out.append(line)
    if stack:
        name, number, _ = stack[-1]
        raise SpiceError(f"{source}, line {number}: .subckt {name} has no .ends")
    if dropped:
        out.insert(0, f"* {', '.join(dropped)}: taken from the cells, this file's copy left out")
    return "\n".join(out)


def expand(text, base=ROOT, seen=(), defined=frozenset()):
    """Deck text with its kit libraries dropped and project includes inlined.

    An included file loses every subcircuit that the cells already define (defined: lower-case names)."""
    out = []
    for line in text.splitlines():
        if KIT_LIB.match(line):
            continue
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(1).strip("'\""))
            path = target if target.is_absolute() else base / target
            if not target.is_absolute() and path.is_file():
                resolved = path.resolve()
                if resolved in seen:
                    raise SpiceError(f"include loop through {path}")
                out.append(f"* from {target}")
                inlined = expand(path.read_text(), base, seen + (resolved,), defined)
                out.append(drop_subckts(inlined, defined, str(target)))
                continue
            if not path.is_file():
                raise SpiceError(f"included file not found: {match.group(1)}")
        out.append(line)
    return "\n".join(out)


def with_overrides(text, overrides):
    """Deck text with .param overrides placed before its final .end."""
    if not overrides:
        return text
    lines = text.rstrip().splitlines()
    params = ".param " + " ".join(f"{name}={value}" for name, value in overrides.items())
    if lines and lines[-1].strip().lower() == ".end":
        return "\n".join(lines[:-1] + [params, ".end"]) + "\n"
    return "\n".join(lines + [params]) + "\n"


def compose(deck_text, chosen, overrides=None, seed=None, cells=None):
    """A complete run deck: title, header, cells, deck body, overrides; the cells' subcircuits win over included copies."""
    lines = deck_text.splitlines()
    if not lines:
        raise SpiceError("empty deck")
    title, body = lines[0], "\n".join(lines[1:])
    cells = cells_netlist() if cells is None else cells
    # The supply goes last too, since a deck's own .param vdd would otherwise win
    merged = {"vdd": f"{chosen.vdd:g}", **chosen.params, **(overrides or {})}
    text = f"{title}\n{header(chosen, seed)}{cells}\n{expand(body, defined=subckt_names(cells))}\n"
    return with_overrides(text, merged)


ERROR_LINE = re.compile(
    r"^(error|fatal)|timestep too small|simulation interrupted|no such vector|"
    r"could not find|unknown subckt|unable to find definition",
    re.IGNORECASE,
)


def log_errors(log):
    """ngspice log lines that void a run."""
    return [line for line in log.splitlines() if ERROR_LINE.search(line.strip())]


def prepare(directory):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    spiceinit = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copyfile(spiceinit, directory / ".spiceinit")
    return directory


def ngspice(deck_path, directory, tolerate=()):
    """Run ngspice in batch mode; raise on a non-zero exit or an error line in its log."""
    directory = Path(directory)
    log_path = directory / (Path(deck_path).stem + ".log")
    with open(log_path, "w") as log_file:
        result = subprocess.run(
            ["ngspice", "-b", str(Path(deck_path).name)],
            cwd=directory,
            stdout=log_file,
            stderr=subprocess.STDOUT,
            env=kit_environment(),
        )
    log = log_path.read_text(errors="replace")
    errors = [line for line in log_errors(log) if not any(t in line for t in tolerate)]
    if result.returncode != 0 or errors:
        shown = "\n  ".join(errors[:5]) or f"exit code {result.returncode}"
        raise SpiceError(f"ngspice failed on {deck_path} (log {log_path}):\n  {shown}")
    return log


def figures(text):
    """Printed 'name = number' lines."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run(deck, chosen, directory, overrides=None, seed=None, post=None):
    """Compose, simulate and post-process one deck; returns (figures, post output)."""
    directory = prepare(directory)
    deck_text = Path(deck).read_text()
    run_deck = directory / "run.sp"
    run_deck.write_text(compose(deck_text, chosen, overrides, seed))
    log = ngspice(run_deck, directory)
    output = "".join(line + "\n" for line in log.splitlines() if FIGURE.match(line))
    if post:
        environment = {
            **os.environ,
            "SIGNOFF_DIR": str(directory.resolve()),
            "SIGNOFF_VDD": f"{chosen.vdd:g}",
            "SIGNOFF_TEMP": f"{chosen.temp:g}",
            "SIGNOFF_CORNER": chosen.name,
            "SIGNOFF_PROCESS": chosen.process,
        }
        for name, value in {**chosen.params, **(overrides or {})}.items():
            environment[f"SIGNOFF_{name.upper()}"] = str(value)
        result = subprocess.run(post, shell=True, cwd=ROOT, env=environment, capture_output=True, text=True)
        output += result.stdout
        if result.returncode != 0:
            raise SpiceError(f"post '{post}' failed with exit code {result.returncode}:\n{result.stderr.strip()}")
    return figures(output), output


def post_run():
    """The run folder and supply that signoff gives a deck's post script (SIGNOFF_DIR, SIGNOFF_VDD)."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise SpiceError(f"SIGNOFF_DIR and SIGNOFF_VDD must be set ({error})") from None


@dataclass
class Setup:
    """Models, cells and conditions of one run: from signoff's environment or from a corner."""

    header: str
    cells: str
    corner: Corner
    folder: Path
    seed: int | None = None

    @classmethod
    def from_environment(cls):
        """The command-bench environment that signoff sets."""
        try:
            header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            cells_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            chosen = Corner(
                name=os.environ["SIGNOFF_CORNER"],
                process=os.environ["SIGNOFF_PROCESS"],
                vdd=float(os.environ["SIGNOFF_VDD"]),
                temp=float(os.environ["SIGNOFF_TEMP"]),
                res=os.environ.get("SIGNOFF_RES", "typ"),
                cap=os.environ.get("SIGNOFF_CAP", "typ"),
            )
            folder = Path(os.environ["SIGNOFF_DIR"])
        except (KeyError, ValueError, OSError) as error:
            raise SpiceError(f"signoff environment incomplete: {error}") from None
        seed = os.environ.get("SIGNOFF_SEED") or None
        return cls(header_text, cells_text, chosen, folder, int(seed) if seed else None)

    @classmethod
    def from_corner(cls, chosen, folder, seed=None):
        return cls(header(chosen, seed), cells_netlist(), chosen, Path(folder), seed)

    @classmethod
    def detect(cls, chosen=None, folder=None, seed=None):
        """signoff's environment where set, else the given corner."""
        if "SIGNOFF_HEADER" in os.environ:
            return cls.from_environment()
        if chosen is None:
            raise SpiceError("no corner given and no signoff environment")
        return cls.from_corner(chosen, folder, seed)

    def compose(self, deck_text, overrides=None):
        lines = deck_text.splitlines()
        if not lines:
            raise SpiceError("empty deck")
        body = expand("\n".join(lines[1:]), defined=subckt_names(self.cells))
        text = f"{lines[0]}\n{self.header}\n{self.cells}\n{body}\n"
        return with_overrides(text, {"vdd": f"{self.corner.vdd:g}", **(overrides or {})})

    def simulate(self, name, deck_text, overrides=None, tolerate=()):
        """Write NAME.sp in the run folder, run it and return its log."""
        prepare(self.folder)
        path = self.folder / f"{name}.sp"
        path.write_text(self.compose(deck_text, overrides))
        return ngspice(path, self.folder, tolerate)

    def simulate_kept(self, name, deck_text, written, overrides=None):
        """Run NAME as simulate does; the raw file that the deck writes (written) is kept as NAME.raw, whose path is
        returned. A deck that wrote none fails."""
        made = self.folder / written
        made.unlink(missing_ok=True)
        self.simulate(name, deck_text, overrides)
        if not made.is_file():
            raise SpiceError(f"{name}: the deck wrote no {written} in {self.folder}")
        path = self.folder / f"{name}.raw"
        os.replace(made, path)
        return path


def _assignment(text):
    if "=" not in text:
        raise argparse.ArgumentTypeError(f"expected name=value, got '{text}'")
    name, value = text.split("=", 1)
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise argparse.ArgumentTypeError(f"bad parameter name '{name}'")
    return name.lower(), value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moidc.spice", description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--process")
    parser.add_argument("--res")
    parser.add_argument("--cap")
    parser.add_argument("--seed", type=int, help="mismatch sample")
    parser.add_argument("--set", type=_assignment, action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--dir", help="run folder (default build/runs/DECK-CORNER)")
    parser.add_argument("--post", help="command run after the deck, from the repository root")
    arguments = parser.parse_args(argv)
    try:
        chosen = corner(arguments.corner, arguments.vdd, arguments.temp, arguments.process, arguments.res, arguments.cap)
        for note in chosen.outside_spec():
            print(f"warning: {note}", file=sys.stderr)
        directory = arguments.dir or ROOT / "build" / "runs" / f"{Path(arguments.deck).stem}-{chosen.name}"
        _, output = run(arguments.deck, chosen, directory, dict(arguments.set), arguments.seed, arguments.post)
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(output)
    print(f"run folder: {directory}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
