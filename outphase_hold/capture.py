import csv
import io
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .constants import CODE_MAX, CODE_MIN, SETTLING_SAMPLES
from .errors import CaptureError

COLUMNS = ("clk_index", "path", "capture", "mode", "code", "value")
MODES = ("both", "a", "b", "step")  # mode pins 00, 01, 10, 11
PATHS = ("A", "B")


def _integers(values, name):
    array = np.asarray(values)
    if array.dtype.kind in "iu":
        return array.astype(np.int64)
    if array.dtype.kind == "b":
        return array.astype(np.int64)
    try:
        floats = array.astype(float)
    except (TypeError, ValueError) as error:
        raise CaptureError(f"{name} is not numeric") from error
    if not np.all(np.isfinite(floats)) or np.any(floats != np.round(floats)):
        raise CaptureError(f"{name} holds a value that is not an integer")
    return floats.astype(np.int64)


def _broadcast(value, count):
    array = np.asarray(value)
    if array.ndim == 0:
        return np.full(count, array.item(), dtype=array.dtype)
    return array


@dataclass(frozen=True, eq=False)
class SampleTable:
    """Output samples, one row per CLK index counted from reset."""

    clk_index: np.ndarray
    path: np.ndarray
    capture: np.ndarray
    mode: np.ndarray
    code: np.ndarray
    value: np.ndarray

    def __post_init__(self):
        columns = {name: np.asarray(getattr(self, name)) for name in COLUMNS}
        for name, array in columns.items():
            if array.ndim != 1:
                raise CaptureError(f"{name} must be one-dimensional")
        lengths = {len(array) for array in columns.values()}
        if len(lengths) != 1:
            raise CaptureError("columns differ in length")

        clk_index = _integers(columns["clk_index"], "clk_index")
        if np.any(clk_index < 0):
            raise CaptureError("clk_index is negative")
        if np.any(np.diff(clk_index) <= 0):
            raise CaptureError("clk_index does not rise strictly (duplicate or out of order)")

        path = columns["path"].astype(str)
        if not np.all(np.isin(path, PATHS)):
            raise CaptureError("path must be A or B")

        capture = _integers(columns["capture"], "capture")
        if not np.all(np.isin(capture, (0, 1))):
            raise CaptureError("capture must be 0 or 1")

        mode = columns["mode"].astype(str)
        if not np.all(np.isin(mode, MODES)):
            raise CaptureError(f"mode must be one of {', '.join(MODES)}")

        code = _integers(columns["code"], "code")
        if np.any((code < CODE_MIN) | (code > CODE_MAX)):
            raise CaptureError(f"code outside {CODE_MIN}..{CODE_MAX}")

        try:
            value = columns["value"].astype(float)
        except (TypeError, ValueError) as error:
            raise CaptureError("value is not numeric") from error
        if not np.all(np.isfinite(value)):
            raise CaptureError("value holds NaN or infinity")

        for name, array in (("clk_index", clk_index), ("path", path), ("capture", capture.astype(bool)),
                            ("mode", mode), ("code", code), ("value", value)):
            array.setflags(write=False)
            object.__setattr__(self, name, array)

    @classmethod
    def build(cls, clk_index, path, value, capture=1, mode="both", code=16):
        """Table from arrays, with scalars repeated over every row."""
        count = len(np.atleast_1d(clk_index))
        return cls(np.atleast_1d(clk_index), _broadcast(path, count), _broadcast(capture, count),
                   _broadcast(mode, count), _broadcast(code, count), np.atleast_1d(value))

    def __len__(self):
        return len(self.clk_index)

    def select(self, mask):
        mask = np.asarray(mask)
        return SampleTable(*(getattr(self, name)[mask] for name in COLUMNS))

    def of_path(self, path):
        return self.select(self.path == path)

    def uniform(self, name):
        """The one value a column holds in every row."""
        values = np.unique(getattr(self, name))
        if len(values) != 1:
            raise CaptureError(f"capture is not at one {name}: {', '.join(map(str, values))}")
        return values[0].item()

    def concatenate(self, other):
        return SampleTable(*(np.concatenate([getattr(self, name), getattr(other, name)]) for name in COLUMNS))

    def append(self, later, periods):
        """Join a record taken later from its own reset.

        Its CLK indices move past this table's last by a multiple of periods, so an input
        that repeats every periods keeps its phase on the joined count.
        """
        last = int(self.clk_index[-1]) if len(self) else -1
        shift = periods * (last // periods + 1)
        moved = SampleTable(later.clk_index + shift, later.path, later.capture, later.mode, later.code, later.value)
        return self.concatenate(moved)


# CSV FORMAT

def write_samples(table, target):
    """Write a table as capture CSV to a path or an open text file."""
    if isinstance(target, (str, Path)):
        with open(target, "w", newline="") as stream:
            write_samples(table, stream)
        return
    writer = csv.writer(target, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in zip(table.clk_index, table.path, table.capture, table.mode, table.code, table.value):
        clk_index, path, capture, mode, code, value = row
        writer.writerow([int(clk_index), path, int(capture), mode, int(code), repr(float(value))])


def _parse_int(text, name, line):
    try:
        return int(text)
    except ValueError:
        raise CaptureError(f"line {line}: {name} {text!r} is not an integer") from None


def parse_samples(text, origin="capture"):
    reader = csv.reader(io.StringIO(text))
    rows = [(number, row) for number, row in enumerate(reader, start=1) if any(field.strip() for field in row)]
    if not rows:
        raise CaptureError(f"{origin}: empty file")

    header = tuple(field.strip() for field in rows[0][1])
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise CaptureError(f"{origin}: missing column {', '.join(missing)}")
    extra = [name for name in header if name not in COLUMNS]
    if extra or len(header) != len(COLUMNS):
        raise CaptureError(f"{origin}: unexpected column {', '.join(extra) or 'repeated'}")
    position = {name: header.index(name) for name in COLUMNS}

    columns = {name: [] for name in COLUMNS}
    for line, row in rows[1:]:
        if len(row) != len(COLUMNS):
            raise CaptureError(f"{origin}: line {line}: {len(row)} fields, expected {len(COLUMNS)}")
        fields = {name: row[position[name]].strip() for name in COLUMNS}
        columns["clk_index"].append(_parse_int(fields["clk_index"], "clk_index", line))
        columns["capture"].append(_parse_int(fields["capture"], "capture", line))
        columns["code"].append(_parse_int(fields["code"], "code", line))
        columns["path"].append(fields["path"])
        columns["mode"].append(fields["mode"])
        try:
            value = float(fields["value"])
        except ValueError:
            raise CaptureError(f"{origin}: line {line}: value {fields['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise CaptureError(f"{origin}: line {line}: value is not finite")
        columns["value"].append(value)
    if not columns["clk_index"]:
        raise CaptureError(f"{origin}: no samples")

    try:
        return SampleTable(np.array(columns["clk_index"], dtype=np.int64), np.array(columns["path"], dtype=str),
                           np.array(columns["capture"], dtype=np.int64), np.array(columns["mode"], dtype=str),
                           np.array(columns["code"], dtype=np.int64), np.array(columns["value"], dtype=float))
    except CaptureError as error:
        raise CaptureError(f"{origin}: {error}") from None


def read_samples(path):
    """Read and check a capture CSV.

    The header names the six columns. Each row holds an integer CLK index from
    reset (rising strictly), path A or B, capture 0 or 1, mode both, a, b or
    step (mode pins 00 to 11), code 0 to 31 and a finite value in V.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CaptureError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CaptureError(f"{path}: not a text file") from None
    return parse_samples(text, origin=str(path))


# CAPTURES

def split_captures(table, settling=SETTLING_SAMPLES):
    """Split the captured rows into runs of consecutive CLK indices at one mode and code.

    The sequencer does not see the code pins, so a code change leaves capture
    high. A run that starts on such a change, with capture already high, drops
    its first `settling` samples as the sequencer would after a mode change.
    """
    captures = []
    rows = np.flatnonzero(table.capture)
    start = 0
    while start < len(rows):
        stop = start + 1
        while (stop < len(rows)
               and table.clk_index[rows[stop]] == table.clk_index[rows[stop - 1]] + 1
               and table.mode[rows[stop]] == table.mode[rows[start]]
               and table.code[rows[stop]] == table.code[rows[start]]):
            stop += 1
        run = rows[start:stop]
        first = run[0]
        continued = (first > 0 and table.capture[first - 1]
                     and table.clk_index[first - 1] == table.clk_index[first] - 1)
        if continued:
            run = run[settling:]
        if len(run):
            captures.append(table.select(run))
        start = stop
    return captures


def find_capture(captures, mode, code):
    """The one capture at a mode and code."""
    matches = [capture for capture in captures if capture.mode[0] == mode and capture.code[0] == code]
    if not matches:
        raise CaptureError(f"missing capture in mode {mode} at code {code}")
    if len(matches) > 1:
        raise CaptureError(f"{len(matches)} captures in mode {mode} at code {code}")
    return matches[0]
