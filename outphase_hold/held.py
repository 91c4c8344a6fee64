from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import OutphaseError

COLUMNS = ("edge", "held", "path_a", "cm_error")
LEVEL_V = 0.5  # each held level of the settling bench, differential
LEVEL_TOLERANCE_V = 0.1
FIRST_VALID_HOLD = 6  # first hold after reset release with its common mode settled
SETTLED_HOLDS = 2  # last holds of the run that give the settled common mode


class HeldError(OutphaseError):
    pass


@dataclass(frozen=True)
class HeldTable:
    edge: np.ndarray  # CLK edge after reset release that starts the hold
    value: np.ndarray  # differential output at the end of the hold, V
    path: np.ndarray  # "A" or "B"
    cm_error: np.ndarray  # output common mode less VCM at the end of the hold, V


@dataclass(frozen=True)
class StepMemory:
    path: str
    memory_v: float  # held value after a step less after a steady input, positive toward the previous sample
    stepped_edge: int
    steady_edge: int


# READING

def parse_held(text, origin="held values"):
    """Table written by the settling bench: edge, held, path_a, cm_error."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise HeldError(f"{origin}: empty file")
    names = tuple(name.lower() for name in lines[0])
    if names != COLUMNS:
        raise HeldError(f"{origin}: columns {' '.join(names)}, expected {' '.join(COLUMNS)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise HeldError(f"{origin}: line {number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise HeldError(f"{origin}: line {number}: not a row of numbers") from None
    if not rows:
        raise HeldError(f"{origin}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise HeldError(f"{origin}: NaN or infinity in the data")

    edge = data[:, 0]
    if np.any(edge != np.round(edge)) or np.any(np.diff(edge) != 1):
        raise HeldError(f"{origin}: the edges are not consecutive whole numbers")
    flags = data[:, 2]
    if not np.all(np.isin(flags, (0.0, 1.0))):
        raise HeldError(f"{origin}: path_a holds values other than 0 and 1")
    if np.any(np.diff(flags) == 0):
        raise HeldError(f"{origin}: the paths do not alternate")
    return HeldTable(edge.astype(int), data[:, 1], np.where(flags == 1.0, "A", "B"), data[:, 3])


def read_held(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise HeldError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise HeldError(f"{path}: not a text file") from None
    return parse_held(text, origin=str(path))


# STEP MEMORY

def levels(table):
    """Sign of each held level; every held value must be near one of the two levels."""
    off = np.abs(np.abs(table.value) - LEVEL_V) > LEVEL_TOLERANCE_V
    if np.any(off):
        index = int(np.flatnonzero(off)[0])
        raise HeldError(f"the hold of edge {table.edge[index]} ends at {table.value[index]:.4g} V, "
                        f"not at +-{LEVEL_V} V")
    return np.sign(table.value).astype(int)


def step_memory(table):
    """For each path, its last held value after a 1 V step against its last after a steady input.

    A hold follows a step when the hold before it, of the other path, ended at the opposite
    level. It follows a steady input when the two holds before it ended at its own level.
    """
    sign = levels(table)
    results = []
    for path in ("A", "B"):
        stepped = {}
        steady = {}
        for index in range(2, len(sign)):
            if table.path[index] != path:
                continue
            if sign[index - 1] == -sign[index]:
                stepped[sign[index]] = index
            elif sign[index - 1] == sign[index] and sign[index - 2] == sign[index]:
                steady[sign[index]] = index
        common = sorted(set(stepped) & set(steady), key=lambda level: max(stepped[level], steady[level]))
        if not common:
            raise HeldError(f"path {path} has no level held both after a step and after a steady input")
        level = common[-1]
        after_step, after_steady = stepped[level], steady[level]
        memory = (table.value[after_steady] - table.value[after_step]) * level
        results.append(StepMemory(path, float(memory), int(table.edge[after_step]),
                                  int(table.edge[after_steady])))
    return results


def worst_memory(results):
    return max(results, key=lambda result: abs(result.memory_v))


# COMMON MODE AFTER RESET

def reset_cm_error(table, first_valid=FIRST_VALID_HOLD):
    """Largest distance of the output common mode from its settled value, from the first valid hold on.

    The settled value is the mean of the last SETTLED_HOLDS holds. Returns the distance in V and
    the edge of the hold where it occurs.
    """
    valid = table.edge >= first_valid
    if np.count_nonzero(valid) < SETTLED_HOLDS + 1:
        raise HeldError(f"the run ends before {SETTLED_HOLDS + 1} holds from edge {first_valid} on")
    settled = float(np.mean(table.cm_error[-SETTLED_HOLDS:]))
    distance = np.abs(table.cm_error - settled)
    index = int(np.flatnonzero(valid)[np.argmax(distance[valid])])
    return float(distance[index]), int(table.edge[index])
