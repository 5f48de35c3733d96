"""ngspice raw files."""

import os
import re
from dataclasses import dataclass, field

import numpy as np

FLAG_WORDS = {"real", "complex", "double", "padded", "unpadded"}
REQUIRED_FIELDS = ("title", "date", "plotname", "flags", "no. variables", "no. points")


class RawError(Exception):
    """A raw file that cannot be read as written."""


class VectorNotFound(RawError, KeyError):
    """A vector name absent from a plot."""

    def __str__(self):
        return self.args[0]


@dataclass
class Raw:
    """One plot of a raw file: header fields and one array per vector."""

    path: str
    title: str
    date: str
    plotname: str
    flags: tuple
    names: list
    types: list
    data: list
    fields: dict = field(default_factory=dict)

    @property
    def complex(self):
        return "complex" in self.flags

    @property
    def points(self):
        return len(self.data[0]) if self.data else 0

    def index(self, name):
        wanted = name.strip().lower()
        for position, candidate in enumerate(self.names):
            if candidate.lower() == wanted:
                return position
        raise VectorNotFound(
            f"{self.path}: no vector {name!r} in plot {self.plotname!r}; "
            f"available: {', '.join(self.names)}"
        )

    def __getitem__(self, name):
        return self.data[self.index(name)]

    def __contains__(self, name):
        try:
            self.index(name)
        except VectorNotFound:
            return False
        return True

    @property
    def time(self):
        return self["time"].real

    @property
    def frequency(self):
        return self["frequency"].real


def read_all(path):
    """Every plot of a raw file, in file order."""
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawError(f"{path}: cannot open ({error.strerror})") from None
    if not blob.strip():
        raise RawError(f"{path}: empty file")
    plots = []
    position = 0
    while position < len(blob):
        plot, position = _read_plot(path, blob, position, len(plots) + 1)
        plots.append(plot)
        rest = blob[position:]
        if not rest.strip():
            break
        skipped = len(rest) - len(rest.lstrip())
        if not rest[skipped:].lower().startswith(b"title:"):
            raise RawError(
                f"{path}: {len(rest)} unexpected bytes after plot {len(plots)} "
                f"(neither a new Title: line nor the end of the file)"
            )
        position += skipped
    return plots


def read(path):
    """The last plot of a raw file."""
    return read_all(path)[-1]


def _read_plot(path, blob, position, number):
    where = f"{path}: plot {number}"
    header = {}
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{where}: header ends before the Binary: or Values: line")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if not line.strip() and not header:
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or not key or line[:1].isspace() or not key.isprintable():
            raise RawError(f"{where}: garbled header line {line!r}")
        if not header and key != "title":
            raise RawError(f"{where}: header does not start with Title: (found {line!r})")
        if key == "variables":
            variable_lines, position = _variable_lines(blob, position, value)
            header["variables"] = variable_lines
            continue
        if key in ("binary", "values"):
            header["format"] = key
            break
        if key in ("command", "option"):
            header.setdefault(key, []).append(value.strip())
        else:
            header[key] = value.strip()

    for name in REQUIRED_FIELDS + ("variables",):
        if name not in header:
            raise RawError(f"{where}: header lacks the {_label(name)} field")
    flags = tuple(word.lower() for word in header["flags"].split())
    unknown = [word for word in flags if word not in FLAG_WORDS]
    if unknown:
        raise RawError(f"{where}: unknown flag {unknown[0]!r} in Flags: {header['flags']}")
    if ("real" in flags) == ("complex" in flags):
        raise RawError(f"{where}: Flags must hold exactly one of real or complex, got {header['flags']!r}")
    count = _count(where, header, "no. variables")
    points = _count(where, header, "no. points")
    if count < 1:
        raise RawError(f"{where}: No. Variables is {count}")
    names, types = _parse_variables(where, header["variables"], count)

    width = 2 if "complex" in flags else 1
    if header["format"] == "binary":
        size = points * count * width * 8
        chunk = blob[position:position + size]
        if len(chunk) < size:
            raise RawError(
                f"{where}: truncated binary data: {len(chunk)} bytes for "
                f"{points} points x {count} variables ({size} bytes)"
            )
        table = np.frombuffer(chunk, dtype="<f8").reshape(points, count, width)
        position += size
    else:
        table, position = _parse_values(where, blob, position, points, count, width)
    if width == 2:
        columns = [table[:, j, 0] + 1j * table[:, j, 1] for j in range(count)]
    else:
        columns = [table[:, j, 0].copy() for j in range(count)]

    if types[0] == "time" and points > 1:
        steps = np.diff(columns[0].real)
        backward = np.flatnonzero(steps < 0)
        if backward.size:
            k = int(backward[0])
            raise RawError(
                f"{where}: time not monotonic at point {k + 1} "
                f"({columns[0].real[k]:.6e} s then {columns[0].real[k + 1]:.6e} s)"
            )
    fields = {key: value for key, value in header.items() if key not in ("variables", "format")}
    plot = Raw(
        path=path,
        title=header["title"],
        date=header["date"],
        plotname=header["plotname"],
        flags=flags,
        names=names,
        types=types,
        data=columns,
        fields=fields,
    )
    return plot, position


def _label(name):
    return {"no. variables": "No. Variables", "no. points": "No. Points"}.get(name, name.capitalize())


def _count(where, header, name):
    text = header[name].strip()
    if not re.fullmatch(r"\d+", text):
        raise RawError(f"{where}: {_label(name)} is not a count: {text!r}")
    return int(text)


def _variable_lines(blob, position, first):
    lines = [first] if first.strip() else []
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            return lines, position
        line = blob[position:end].decode("latin-1").rstrip("\r")
        if not line[:1].isspace() and not line[:1].isdigit():
            return lines, position
        if line.strip():
            lines.append(line)
        position = end + 1


def _parse_variables(where, lines, count):
    if len(lines) != count:
        raise RawError(
            f"{where}: No. Variables is {count} but the Variables list has {len(lines)} entries"
        )
    names, types = [], []
    for expected, line in enumerate(lines):
        words = line.split()
        if len(words) < 3 or words[0] != str(expected):
            raise RawError(f"{where}: garbled variable line {expected}: {line.strip()!r}")
        names.append(words[1])
        types.append(words[2].lower())
    return names, types


def _parse_values(where, blob, position, points, count, width):
    stop = re.compile(rb"^[ \t]*title:", re.IGNORECASE | re.MULTILINE).search(blob, position)
    end = stop.start() if stop else len(blob)
    words = blob[position:end].split()
    size = points * (count + 1)
    if len(words) < size:
        raise RawError(
            f"{where}: truncated ASCII data: {len(words)} fields for "
            f"{points} points x ({count} variables + index)"
        )
    if len(words) > size:
        raise RawError(f"{where}: {len(words) - size} ASCII fields beyond No. Points = {points}")
    grid = np.array(words).reshape(points, count + 1)
    index = grid[:, 0]
    wrong = np.flatnonzero(index != np.char.encode(np.arange(points).astype(str)))
    if wrong.size:
        point = int(wrong[0])
        raise RawError(f"{where}: point {point} has index field {index[point].decode('latin-1')!r}")
    cells = grid[:, 1:]
    try:
        if width == 1:
            table = cells.astype(float)[:, :, None]
        else:
            real, comma, imaginary = np.moveaxis(np.char.partition(cells, b","), 2, 0)
            if np.any(comma != b","):
                raise ValueError
            table = np.stack([real.astype(float), imaginary.astype(float)], axis=2)
    except ValueError:
        for point, variable in np.ndindex(cells.shape):
            parts = cells[point, variable].split(b",")
            try:
                if len(parts) != width:
                    raise ValueError
                [float(part) for part in parts]
            except ValueError:
                raise RawError(
                    f"{where}: non-numeric value {cells[point, variable].decode('latin-1')!r} "
                    f"at point {point}, variable {variable}"
                ) from None
        raise
    return table, end


def write(path, names, columns, binary=True, title="moidc", plotname=None):
    """Write one plot in ngspice's raw format (complex when any column is)."""
    columns = [np.asarray(column) for column in columns]
    if len(names) != len(columns):
        raise RawError(f"{path}: {len(names)} names for {len(columns)} columns")
    points = len(columns[0])
    if any(len(column) != points for column in columns):
        raise RawError(f"{path}: columns differ in length")
    complex_data = any(np.iscomplexobj(column) for column in columns)
    if plotname is None:
        plotname = "AC Analysis" if complex_data else "Transient Analysis"
    lines = [
        f"Title: {title}",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{_type_of(name)}")
    lines.append("Binary:" if binary else "Values:")
    head = ("\n".join(lines) + "\n").encode("latin-1")
    if complex_data:
        table = np.stack([np.asarray(column, dtype=complex) for column in columns], axis=1)
        table = np.stack([table.real, table.imag], axis=2)
    else:
        table = np.stack([np.asarray(column, dtype=float) for column in columns], axis=1)[:, :, None]
    with open(path, "wb") as handle:
        handle.write(head)
        if binary:
            handle.write(np.ascontiguousarray(table, dtype="<f8").tobytes())
            return
        rows = []
        for point in range(points):
            values = [",".join(f"{part:.16e}" for part in table[point, j]) for j in range(len(names))]
            rows.append(f" {point}\t" + "\n\t".join(values) + "\n\n")
        handle.write("".join(rows).encode("latin-1"))


def _type_of(name):
    lowered = name.lower()
    if lowered in ("time", "frequency"):
        return lowered
    if lowered.startswith("i("):
        return "current"
    return "voltage"
