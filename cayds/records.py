"""Records: the one input format of every CAYDS measurement, and its errors.

A record is a table of numbers taken at one corner:

    # corner = ss_hot
    # bench = int1_step
    # columns: t p2d x1p x1n
    0.0 0.0 0.9 0.9
    1e-9 0.0 0.9 0.9
    ...

Header lines are ``# key = value`` and must name the corner; one line
``# columns: name ...`` follows them; then whitespace-separated numeric rows,
one value a column.  Every missing, empty, garbled or inconsistent input raises
InputError with the file and what is wrong: a measurement never guesses.

ngspice's ``wrdata`` output is read by read_wrdata; clock edges and states
are taken from the waveforms by edges and sample_at.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_KEY = re.compile(r"[A-Za-z_][A-Za-z0-9_.-]*")
_NAME = re.compile(r"[^\s#=]+")


class InputError(Exception):
    """A measurement input is missing, empty, garbled or inconsistent."""


@dataclass
class Record:
    """Columns of numbers (rows x columns) measured at one corner."""

    corner: str
    columns: list[str]
    data: np.ndarray
    meta: dict[str, str] = field(default_factory=dict)
    source: str = "<memory>"

    def __post_init__(self):
        self.columns = list(self.columns)
        try:
            self.data = np.asarray(self.data, dtype=float)
        except (TypeError, ValueError) as err:
            raise InputError(f"{self.source}: data is not a table of numbers ({err})") from None
        if not isinstance(self.corner, str) or not _NAME.fullmatch(self.corner):
            raise InputError(f"{self.source}: bad corner name {self.corner!r}")
        if not self.columns:
            raise InputError(f"{self.source}: no columns")
        for name in self.columns:
            if not isinstance(name, str) or not _NAME.fullmatch(name):
                raise InputError(f"{self.source}: bad column name {name!r}")
        if len(set(self.columns)) != len(self.columns):
            raise InputError(f"{self.source}: repeated column name in {self.columns}")
        if self.data.ndim != 2 or self.data.shape[1] != len(self.columns):
            raise InputError(
                f"{self.source}: data of shape {self.data.shape} does not fit "
                f"{len(self.columns)} columns {self.columns}")

    def __getitem__(self, name: str) -> np.ndarray:
        """The column called name, as a 1-D array."""
        if name not in self.columns:
            raise InputError(f"{self.source}: no column {name!r} (has {self.columns})")
        return self.data[:, self.columns.index(name)]

    def __len__(self) -> int:
        return self.data.shape[0]


def _read_lines(path) -> list[str]:
    """The lines of a text file; InputError if it is missing, unreadable or empty."""
    p = Path(path)
    try:
        text = p.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise InputError(f"{p}: no such file") from None
    except UnicodeDecodeError:
        raise InputError(f"{p}: not a text file (bytes that are not UTF-8)") from None
    except OSError as err:
        raise InputError(f"{p}: cannot read ({err.strerror or err})") from None
    if not text.strip():
        raise InputError(f"{p}: empty file")
    return text.splitlines()


def _parse_row(fields: list[str], where: str) -> list[float]:
    """Numbers of one row; InputError on text, NaN or infinity."""
    values = []
    for f in fields:
        if not _NUMBER.fullmatch(f):
            try:
                v = float(f)
            except ValueError:
                raise InputError(f"{where}: {f!r} is not a number") from None
            raise InputError(f"{where}: {f!r} is not finite ({v})")
        values.append(float(f))
    return values


def _is_float(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def write_record(path, record: Record) -> None:
    """Write record to path in the record text format (17 significant digits)."""
    for key, value in record.meta.items():
        if key == "corner":
            raise InputError(f"{record.source}: 'corner' is the record's field, not meta")
        if not _KEY.fullmatch(key) or "\n" in str(value) or "\r" in str(value):
            raise InputError(f"{record.source}: meta {key!r} = {value!r} cannot be written")
    if not np.all(np.isfinite(record.data)):
        raise InputError(f"{record.source}: non-finite data cannot be written")
    lines = [f"# corner = {record.corner}"]
    lines += [f"# {k} = {v}" for k, v in record.meta.items()]
    lines.append("# columns: " + " ".join(record.columns))
    lines += [" ".join(f"{v:.17g}" for v in row) for row in record.data]
    Path(path).write_text("\n".join(lines) + "\n", encoding="utf-8")


def read_record(path) -> Record:
    """Read a record written in the record text format (see the module docstring)."""
    lines = _read_lines(path)
    meta: dict[str, str] = {}
    columns = None
    rows = []
    for n, line in enumerate(lines, start=1):
        where = f"{path}: line {n}"
        s = line.strip()
        if not s:
            continue
        if s.startswith("#"):
            if columns is not None:
                raise InputError(f"{where}: header line after the columns line")
            body = s[1:].strip()
            if body.startswith("columns:"):
                columns = body[len("columns:"):].split()
                if not columns:
                    raise InputError(f"{where}: columns line names no column")
                continue
            key, eq, value = body.partition("=")
            key, value = key.strip(), value.strip()
            if not eq or not _KEY.fullmatch(key) or not value:
                raise InputError(f"{where}: header is not '# key = value': {s!r}")
            if key in meta:
                raise InputError(f"{where}: {key!r} given twice")
            meta[key] = value
            continue
        if columns is None:
            raise InputError(f"{where}: data before the '# columns:' line")
        fields = s.split()
        if len(fields) != len(columns):
            raise InputError(
                f"{where}: {len(fields)} values in a row of {len(columns)} columns")
        rows.append(_parse_row(fields, where))
    if "corner" not in meta:
        raise InputError(f"{path}: no '# corner = ...' header")
    if columns is None:
        raise InputError(f"{path}: no '# columns:' line")
    if not rows:
        raise InputError(f"{path}: no data rows")
    corner = meta.pop("corner")
    return Record(corner, columns, np.array(rows), meta, str(path))


def read_wrdata(path, names: list[str], corner: str, source_meta=None) -> Record:
    """Read ngspice ``wrdata`` output of len(names) vectors into columns t + names.

    wrdata writes each vector as a pair of columns (scale, value), all pairs on
    one scale; with ``set wr_vecnames`` a first line names the columns.  The
    scale must be the same in every pair and strictly increasing (one
    transient run a file).  ``set wr_singlescale`` is not read: it drops the
    repeated scale that proves the pairs belong together.
    """
    names = _wrdata_names(path, names)
    lines = [(n, s.split()) for n, s in enumerate(_read_lines(path), start=1) if s.strip()]
    return _wrdata_record(path, lines, names, corner, source_meta)


def read_wrdata_runs(path, names: list[str], corner: str) -> list[Record]:
    """Read a file that ``set appendwrite`` filled with several runs, one Record each.

    Each run starts with its own header line (``set wr_vecnames``); a run
    without one, or a file with none, is an error.
    """
    names = _wrdata_names(path, names)
    lines = [(n, s.split()) for n, s in enumerate(_read_lines(path), start=1) if s.strip()]
    heads = [i for i, (_, f) in enumerate(lines) if not any(_is_float(x) for x in f)]
    if not heads or heads[0] != 0:
        raise InputError(f"{path}: each run must open with a header line (set wr_vecnames)")
    bounds = heads + [len(lines)]
    return [_wrdata_record(path, lines[a:b], names, corner, {"run": str(k)})
            for k, (a, b) in enumerate(zip(bounds[:-1], bounds[1:]))]


def _wrdata_names(path, names) -> list[str]:
    names = list(names)
    if not names or len(set(names)) != len(names) or "t" in names:
        raise InputError(f"{path}: names {names} must be distinct, non-empty and not 't'")
    return names


def _wrdata_record(path, lines, names, corner, source_meta) -> Record:
    want = 2 * len(names)
    meta = dict(source_meta or {})
    first_n, first = lines[0]
    if not any(_is_float(f) for f in first):      # a header names, a data row counts
        if len(first) != want:
            raise InputError(
                f"{path}: line {first_n}: header names {len(first)} columns, "
                f"expected {want} (a scale and a value for each of {names})")
        meta.setdefault("vectors", " ".join(first[1::2]))
        lines = lines[1:]
    if not lines:
        raise InputError(f"{path}: no data rows")
    rows = []
    for n, fields in lines:
        where = f"{path}: line {n}"
        if len(fields) != want:
            raise InputError(
                f"{where}: {len(fields)} columns, expected {want} "
                f"(a scale and a value for each of {names})")
        rows.append(_parse_row(fields, where))
    raw = np.array(rows)
    t = raw[:, 0]
    for j in range(1, len(names)):
        bad = np.flatnonzero(raw[:, 2 * j] != t)
        if bad.size:
            n = lines[bad[0]][0]
            raise InputError(
                f"{path}: line {n}: scale of {names[j]} ({raw[bad[0], 2 * j]:g}) "
                f"disagrees with that of {names[0]} ({t[bad[0]]:g})")
    step = np.flatnonzero(np.diff(t) <= 0)
    if step.size:
        n = lines[step[0] + 1][0]
        raise InputError(f"{path}: line {n}: scale not increasing (two runs in one file?)")
    data = np.column_stack([t] + [raw[:, 2 * j + 1] for j in range(len(names))])
    return Record(corner, ["t"] + names, data, meta, str(path))


def same_corner(*records: Record) -> str:
    """The corner all records share; InputError naming the first pair that differs."""
    if not records:
        raise InputError("same_corner: no records")
    first = records[0]
    for r in records[1:]:
        if r.corner != first.corner:
            raise InputError(
                f"unequal corners: {first.corner} ({first.source}) "
                f"against {r.corner} ({r.source})")
    return first.corner


def merge(*records: Record) -> Record:
    """Join the columns of records of one corner that share their first column.

    The first column (the scale, e.g. t) must have one name and equal values in
    every record; other column names and meta keys must not clash.
    """
    corner = same_corner(*records)
    first = records[0]
    axis = first.columns[0]
    columns, blocks, meta = list(first.columns), [first.data], dict(first.meta)
    for r in records[1:]:
        if r.columns[0] != axis or len(r) != len(first) or not np.array_equal(
                r.data[:, 0], first.data[:, 0]):
            raise InputError(
                f"cannot merge: {r.source} has not the scale {axis!r} of {first.source}")
        clash = set(columns) & set(r.columns[1:])
        if clash:
            raise InputError(f"cannot merge: {r.source} repeats columns {sorted(clash)}")
        for k, v in r.meta.items():
            if k in meta and meta[k] != v:
                raise InputError(
                    f"cannot merge: {k} = {meta[k]} ({first.source}) against {v} ({r.source})")
            meta[k] = v
        columns += r.columns[1:]
        blocks.append(r.data[:, 1:])
    return Record(corner, columns, np.hstack(blocks), meta,
                  " + ".join(r.source for r in records))


def _check_wave(t, y, what: str):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise InputError(f"{what}: t and y must be 1-D, of one length, at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise InputError(f"{what}: non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise InputError(f"{what}: t not strictly increasing")
    return t, y


def sample_at(t, y, times) -> np.ndarray:
    """y at the given times by linear interpolation between samples.

    y(tq) = y[i] + (y[i+1] - y[i]) (tq - t[i]) / (t[i+1] - t[i]),  t[i] <= tq <= t[i+1]
    """
    t, y = _check_wave(t, y, "sample_at")
    tq = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(tq)):
        raise InputError("sample_at: non-finite time")
    if tq.size and (tq.min() < t[0] or tq.max() > t[-1]):
        raise InputError(
            f"sample_at: times {tq.min():g}..{tq.max():g} outside the record "
            f"{t[0]:g}..{t[-1]:g}")
    return np.interp(tq, t, y)


def edges(t, y, level: float, rising: bool = True) -> np.ndarray:
    """Times at which y crosses level (rising or falling), by linear interpolation.

    A rising crossing lies between samples with y[i] < level <= y[i+1]:
    tc = t[i] + (level - y[i]) (t[i+1] - t[i]) / (y[i+1] - y[i]).
    """
    t, y = _check_wave(t, y, "edges")
    a, b = y[:-1], y[1:]
    i = np.flatnonzero((a < level) & (b >= level) if rising else (a > level) & (b <= level))
    return t[i] + (level - a[i]) * (t[i + 1] - t[i]) / (b[i] - a[i])
