import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# READING

def read_wrdata(path, names):
    """Read an ngspice wrdata file written for the vectors in names, in order.

    Both layouts are read: a time column before every vector (the default) and a
    single time column (wr_singlescale). A first line of vector names (wr_vecnames)
    is skipped. Returns (time, {name: values})."""
    path = Path(path)
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if lines and not _numeric(lines[0]):
        lines = lines[1:]
    if len(lines) < 2:
        raise MeasureError(f"{path}: fewer than two rows")

    width = len(lines[0])
    if width == 2 * len(names):
        paired = True
    elif width == 1 + len(names):
        paired = False
    else:
        raise MeasureError(f"{path}: {width} columns do not fit {len(names)} vectors")
    rows = []
    for number, tokens in enumerate(lines, start=1):
        if len(tokens) != width:
            raise MeasureError(f"{path}: row {number} has {len(tokens)} columns, not {width}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise MeasureError(f"{path}: row {number} is not numeric: {' '.join(tokens)}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")

    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    if paired:
        if np.any(table[:, 0::2] != time[:, None]):
            raise MeasureError(f"{path}: time columns differ")
        values = table[:, 1::2]
    else:
        values = table[:, 1:]
    return time, {name: values[:, index] for index, name in enumerate(names)}


def _numeric(tokens):
    try:
        [float(token) for token in tokens]
    except ValueError:
        return False
    return True


def _trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values differ in shape")
    if time.size < 2:
        raise MeasureError("a trace needs two samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, values


# EDGES

def crossings(time, values, level, edge="rise"):
    """Times where values cross level, linearly interpolated, for edge rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    time, values = _trace(time, values)
    before, after = values[:-1], values[1:]
    rising = (before < level) & (after >= level)
    falling = (before > level) & (after <= level)
    chosen = {"rise": rising, "fall": falling, "both": rising | falling}[edge]
    index = np.nonzero(chosen)[0]
    share = (level - before[index]) / (after[index] - before[index])
    return time[index] + share * (time[index + 1] - time[index])


def delays(starts, ends):
    """For each start edge, the delay to the first end edge at or after it.

    Starts with no later end are dropped. Returns (start times, delays)."""
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    if starts.size == 0 or ends.size == 0:
        raise MeasureError("no edges to pair")
    index = np.searchsorted(ends, starts, side="left")
    kept = index < ends.size
    return starts[kept], ends[index[kept]] - starts[kept]


def duty(time, values, level):
    """Duty in percent of every whole cycle, rising edge to rising edge.

    Returns (cycle start times, duty)."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges")
    starts, highs = delays(rises[:-1], falls)
    periods = np.diff(rises)[:starts.size]
    if np.any(highs >= periods):
        raise MeasureError("a cycle has no falling edge")
    return starts, 100.0 * highs / periods


# SETTLING AND WORST CASE

def settling_time(time, error, band, start=None):
    """Time from start until error last leaves the band (|error| <= band), interpolated.

    Returns 0 when it never leaves and inf when it ends outside."""
    time, error = _trace(time, error)
    if band <= 0:
        raise MeasureError("band must be positive")
    start = time[0] if start is None else start
    kept = time >= start
    if np.count_nonzero(kept) < 2:
        raise MeasureError("fewer than two samples after start")
    time, error = time[kept], np.abs(error[kept])
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == error.size - 1:
        return math.inf
    share = (error[last] - band) / (error[last] - error[last + 1])
    return time[last] + share * (time[last + 1] - time[last]) - start


def window(time, values, start, stop):
    """The samples with start <= time <= stop; an empty window raises."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape:
        raise MeasureError("time and values differ in shape")
    kept = (time >= start) & (time <= stop)
    if not np.any(kept):
        raise MeasureError(f"no sample between {start:g} and {stop:g}")
    return time[kept], values[kept]


def worst(time, values, start, stop):
    """The value of largest magnitude in the window, with its sign."""
    _, values = window(time, values, start, stop)
    return float(values[np.argmax(np.abs(values))])


# LOCK

def locked(start, stop, lock, slave_error, duty_cycles, lock_level,
           error_limit=6e-12, duty_target=50.0, duty_limit=1.5):
    """1 when, over start..stop, the lock flag stays high, every slave error is within
    +/- error_limit and every duty within duty_target +/- duty_limit; otherwise 0.

    lock, slave_error and duty_cycles are (times, values) pairs: the flag in volts,
    the error per edge in seconds and the duty per cycle in percent."""
    if not stop > start:
        raise MeasureError("the held window is empty")
    lock_time, lock_volts = _trace(*lock)
    if lock_time[0] > start or lock_time[-1] < stop:
        raise MeasureError("the lock trace does not cover the held window")
    edges = np.concatenate(([start], lock_time[(lock_time > start) & (lock_time < stop)], [stop]))
    flag_high = bool(np.all(np.interp(edges, lock_time, lock_volts) > lock_level))
    _, errors = window(*slave_error, start, stop)
    _, duties = window(*duty_cycles, start, stop)
    error_ok = bool(np.all(np.abs(errors) <= error_limit))
    duty_ok = bool(np.all(np.abs(duties - duty_target) <= duty_limit))
    return int(flag_high and error_ok and duty_ok)


# CODES

def code_trace(bits, level):
    """Integer code per sample from bit voltages, bits[0] the LSB."""
    if not len(bits):
        raise MeasureError("no code bits")
    columns = [np.asarray(bit, dtype=float) for bit in bits]
    if any(column.shape != columns[0].shape for column in columns):
        raise MeasureError("code bits differ in length")
    code = np.zeros(columns[0].shape, dtype=int)
    for weight, column in enumerate(columns):
        code += (column > level).astype(int) << weight
    return code
