"""Waveform records of ngspice's wrdata"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TIME = "time"
MIN_SAMPLES_PER_PERIOD = 32
MIN_ROWS = MIN_SAMPLES_PER_PERIOD + 1


class MeasureError(Exception):
    pass


@dataclass
class Record:
    path: Path
    columns: dict


def read_waveforms(path, names):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None

    header = None
    rows = []
    line_numbers = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue

        if header is None:
            header = [field.lower() for field in fields]
            header_line = number
            continue

        if len(fields) != len(header):
            raise MeasureError(
                f"{path}: line {number}: {len(fields)} values where the header names {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_float(field))
            raise MeasureError(f"{path}: line {number}: '{bad}' is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number}: value is not finite")
        rows.append(values)
        line_numbers.append(number)

    if header is None:
        raise MeasureError(f"{path}: file is empty")

    # Check the header
    duplicates = sorted({name for name in header if header.count(name) > 1})
    if duplicates:
        raise MeasureError(
            f"{path}: line {header_line}: column named twice: {', '.join(duplicates)}")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(
            f"{path}: line {header_line}: header lacks {', '.join(missing)}"
            f" (it names {', '.join(header)})")
    if header[0] != TIME:
        raise MeasureError(f"{path}: line {header_line}: first column is '{header[0]}', not time")

    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {MIN_ROWS} needed")

    # Check the time axis
    table = np.array(rows)
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(
            f"{path}: line {line_numbers[bad]}: time {table[bad, 0]:.12g} does not increase")

    columns = {name: table[:, header.index(name)] for name in names}
    return Record(path, columns)


def _is_float(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(time, values, level):
    """Times where the piecewise-linear record passes level, rising and falling; above means strictly above."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    rising = above[index + 1]
    return times[rising], times[~rising]


def time_above(time, values, level):
    """Time that the piecewise-linear record spends strictly above level."""
    start, end = values[:-1], values[1:]
    steps = np.diff(time)

    # Take the part of each step above the level by interpolation
    low = np.minimum(start, end)
    high = np.maximum(start, end)
    spread = np.where(high > low, high - low, 1.0)
    part = np.where(low > level, 1.0, np.where(high > level, (high - level) / spread, 0.0))
    return float(np.sum(steps * part))
