# ==============================================================================
# waves.py  wrdata tables and level crossings
# ==============================================================================
"""Tables that ngspice writes with wrdata or echo, and crossings of a waveform.

A table holds numbers in columns, one row a line, with a first line of
vector names when the deck sets wr_vecnames. Blank lines are skipped, and
anything else that is no finite number fails.
"""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

class Table:
    def __init__(self, path, names, data):
        self.path, self.names, self.data = path, names, data

    def __getitem__(self, name):
        if self.names is None:
            raise WaveError(f"{self.path} has no vector names")
        if name not in self.names:
            raise WaveError(f"{self.path} holds no column {name}")
        return self.data[:, self.names.index(name)]

    def __contains__(self, name):
        return self.names is not None and name in self.names

    def columns(self):
        """Columns by vector name."""
        return {name: self[name] for name in self.names}

    def rising(self, column=0):
        """The table, refused unless the given column rises at every row."""
        if np.any(np.diff(self.data[:, column]) <= 0):
            raise WaveError(f"{self.path}: column {column} does not rise")
        return self

    def merged(self):
        """The table with only the last row of each repeated time stamp.

        ngspice writes a breakpoint's time point again when it restarts
        there. Time that runs backwards is refused.
        """
        step = np.diff(self.data[:, 0])
        if np.any(step < 0):
            raise WaveError(f"{self.path}: time runs backwards")
        return Table(self.path, self.names, self.data[np.append(step > 0, True)])


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read(path, header=False, columns=None, rows=2):
    """A table of at least `rows` rows, with its names when it has a header.

    columns, when given, is the number of columns every row must hold;
    otherwise the header or the first row sets it.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    names = None
    if header:
        if not lines:
            raise WaveError(f"{path}: no header")
        names = lines.pop(0).split()
        if any(is_number(name) for name in names) or len(set(names)) != len(names):
            raise WaveError(f"{path}: unreadable header {' '.join(names)}")
        if columns is not None and len(names) != columns:
            raise WaveError(f"{path}: {len(names)} names where {columns} columns were expected")
        columns = len(names)
    if len(lines) < rows:
        raise WaveError(f"{path}: fewer than {rows} rows")
    width = columns if columns is not None else len(lines[0].split())
    for number, line in enumerate(lines, 1 + (names is not None)):
        if len(line.split()) != width:
            raise WaveError(f"{path}:{number}: {len(line.split())} fields, expected {width}")
    try:
        data = np.loadtxt(lines, dtype=float, comments=None, ndmin=2)
    except ValueError as error:
        raise WaveError(f"{path}: not a number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    return Table(path, names, data)


def transient(path):
    """A transient table with its names, time first, repeated time stamps merged."""
    table = read(path, header=True)
    if table.names[0] != "time":
        raise WaveError(f"{path}: the first column is {table.names[0]}, not time")
    return table.merged()


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(time, value, level=0.0, rising=None, after=None):
    """Times at which a waveform crosses level, by linear interpolation.

    rising True keeps the upward crossings, False the downward ones and None
    both. A sample exactly at the level counts as below it. With after, only
    crossings later than that time are kept.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise WaveError("a waveform needs two samples or more")
    if value.shape != time.shape:
        raise WaveError("the waveform and its time axis differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveError("the time axis does not rise")
    above = value > level
    if rising is None:
        index = np.nonzero(above[:-1] != above[1:])[0]
    elif rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    found = time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])
    return found if after is None else found[found > after]
