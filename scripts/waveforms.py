# ----------------------------------------------------------------------------
# waveforms.py : reader of ngspice wrdata files and level crossings
# ----------------------------------------------------------------------------
"""Each caller passes its own error class, so that a bad file fails with
that script's error."""

from pathlib import Path

import numpy as np


def read_table(path, error):
    """The header's names, as written, and the rows as a 2-D array.

    Raises error for a missing file, fewer than two time points, a first
    column that is not time, a row with more or fewer fields than the header,
    a field that is not a number, a value that is not finite and a time that
    does not increase. Blank lines are passed over; a message names the line
    of the file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if len(lines) < 3:
        raise error(f"{path} holds fewer than two time points")
    (_, names), rows = lines[0], lines[1:]
    if names[0].lower() != "time":
        raise error(f"{path}: the first column is {names[0]}, not time")

    table = np.empty((len(rows), len(names)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise error(f"{path} line {number}: {len(fields)} fields, the header {len(names)}")
        try:
            table[index] = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path} line {number}: a field is not a number") from None

    finite = np.isfinite(table).all(axis=1)
    if not finite.all():
        raise error(f"{path} line {rows[np.argmin(finite)][0]}: a value is not finite")
    backwards = np.diff(table[:, 0]) <= 0
    if backwards.any():
        raise error(f"{path} line {rows[np.argmax(backwards) + 1][0]}: time does not increase")
    return names, table


def read_columns(path, error, rename=str.lower, repeats=False):
    """The columns of read_table by name, each header name passed through
    rename. A name that the header gives twice fails, unless repeats is set;
    then the first column of that name is kept (ngspice repeats the time
    column when time is saved as a vector too)."""
    names, table = read_table(path, error)
    names = [rename(name) for name in names]
    if not repeats and len(set(names)) != len(names):
        repeated = sorted({name for name in names if names.count(name) > 1})
        raise error(f"{path}: the header gives {', '.join(repeated)} more than once")
    columns = {}
    for name, column in zip(names, table.T):
        columns.setdefault(name, column)
    return columns


def crossings(time, value, level, edge):
    """Times at which value crosses level in the direction of edge ("rise"
    or "fall"), interpolated; a sample at the level counts as below it."""
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
