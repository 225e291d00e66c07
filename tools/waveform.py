"""Waveforms from ngspice wrdata files and level crossings on them."""

import math
import re
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall", "either")

_VOLTAGE = re.compile(r"^v\(([^(),\s]+)\)$")


class WaveformError(ValueError):
    """A waveform file or trace that can't be measured."""


class Waveform:
    """The columns of one wrdata file, by name as written and by bare node name."""

    def __init__(self, path, names, table):
        self.path = str(path)
        self.names = tuple(names)
        self._table = table
        self._table.flags.writeable = False
        self._index = {}
        for column, name in enumerate(self.names):
            self._add(name, column)
            bare = _VOLTAGE.match(name.lower())
            if bare:
                self._add(bare.group(1), column)

    def _add(self, name, column):
        key = name.lower()
        if key in self._index:
            raise WaveformError(f"{self.path}: column name {name!r} appears twice")
        self._index[key] = column

    @property
    def time(self):
        return self._table[:, 0]

    def __contains__(self, name):
        return name.lower() in self._index

    def __getitem__(self, name):
        column = self._index.get(name.lower())
        if column is None:
            raise WaveformError(
                f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})")
        return self._table[:, column]


def load(path, columns=()):
    """Read a file from wrdata with wr_singlescale and wr_vecnames, checking the columns named."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise WaveformError(f"{path}: file not found") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file") from None
    except OSError as error:
        raise WaveformError(f"{path}: can't read ({error.strerror})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise WaveformError(f"{path}: empty file")

    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise WaveformError(f"{path}: no header line of vector names")
    if names[0].lower() != "time":
        raise WaveformError(f"{path}: first column is {names[0]!r}, not time")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}: line {number} has {len(fields)} values for {len(names)} columns")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise WaveformError(f"{path}: line {number}: {bad!r} is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}: line {number}: value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two data rows")

    table = np.array(rows, dtype=float)
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0))
        raise WaveformError(
            f"{path}: time does not increase at line {row + 3} "
            f"({table[row, 0]:.9g} then {table[row + 1, 0]:.9g})")

    waveform = Waveform(path, names, table)
    missing = [name for name in columns if name not in waveform]
    if missing:
        raise WaveformError(
            f"{path}: no column {', '.join(map(repr, missing))} (columns: {' '.join(names)})")
    return waveform


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def trace(t, v):
    """Return t and v as float arrays after checking that they form one trace."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise WaveformError("time and value must be one-dimensional")
    if len(t) != len(v):
        raise WaveformError(f"time has {len(t)} points but the trace has {len(v)}")
    if len(t) < 2:
        raise WaveformError("a trace needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("trace holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("time does not increase")
    return t, v


def crossings(t, v, level, edge):
    """Linearly interpolated times at which v arrives at level in the given direction."""
    t, v = trace(t, v)
    if edge not in EDGES:
        raise WaveformError(f"edge must be one of {', '.join(EDGES)}, not {edge!r}")
    if not math.isfinite(level):
        raise WaveformError("crossing level is not finite")

    before, after = v[:-1], v[1:]
    found = np.zeros(len(before), dtype=bool)
    if edge in ("rise", "either"):
        found |= (before < level) & (after >= level)
    if edge in ("fall", "either"):
        found |= (before > level) & (after <= level)
    index = np.nonzero(found)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def first_crossing(t, v, level, edge, start, stop=None):
    """The first crossing in [start, stop), or None."""
    times = crossings(t, v, level, edge)
    inside = times >= start
    if stop is not None:
        inside &= times < stop
    times = times[inside]
    return float(times[0]) if len(times) else None


def value_at(t, v, when):
    """Linear interpolation of v at when, which must lie inside the record."""
    t, v = trace(t, v)
    if not (t[0] <= when <= t[-1]):
        raise WaveformError(f"{when:.6g} s is outside the record ({t[0]:.6g} to {t[-1]:.6g} s)")
    return float(np.interp(when, t, v))
