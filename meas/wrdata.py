import warnings
from pathlib import Path

import numpy as np

from meas import MeasurementError


class Waveform:
    """Columns of one transient run, looked up by their ngspice names."""

    def __init__(self, names, data, source="waveform"):
        self.names = [name.lower() for name in names]
        self.data = np.asarray(data, dtype=float)
        self.source = str(source)

    @classmethod
    def from_columns(cls, columns, source="waveform"):
        names = list(columns)
        return cls(names, np.column_stack([np.asarray(columns[name], float) for name in names]), source)

    def column(self, name):
        key = name.lower()
        if key not in self.names:
            raise MeasurementError(
                f"{self.source}: no column '{name}' (columns: {', '.join(self.names)})")
        return self.data[:, self.names.index(key)]

    @property
    def time(self):
        return self.column("time")


def read_wrdata(path):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    with open(path) as handle:
        header = handle.readline()
    if not header.strip():
        raise MeasurementError(f"{path}: empty file")

    # HEADER
    names = header.split()
    if _is_number(names[0]):
        raise MeasurementError(f"{path}: first line holds numbers, not column names (set wr_vecnames)")
    lowered = [name.lower() for name in names]
    repeated = sorted({name for name in lowered if lowered.count(name) > 1})
    if repeated:
        raise MeasurementError(
            f"{path}: column {', '.join(repeated)} appears more than once (set wr_singlescale)")
    if lowered[0] != "time":
        raise MeasurementError(f"{path}: first column is '{names[0]}', expected 'time'")

    # ROWS
    # A failed fast read is scanned again line by line, only to name the bad line.
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, skiprows=1, ndmin=2, comments=None)
    except ValueError:
        _find_bad_row(path, len(names))
        raise MeasurementError(f"{path}: rows can't be read as numbers") from None
    if data.size == 0:
        raise MeasurementError(f"{path}: no data rows below the column names")
    if data.shape[1] != len(names):
        raise MeasurementError(
            f"{path}: rows hold {data.shape[1]} values, the first line names {len(names)}")
    unusable = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if unusable.size:
        raise MeasurementError(f"{path}, data row {unusable[0] + 1}: value is not finite")

    backwards = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if backwards.size:
        raise MeasurementError(f"{path}: time goes backwards after data row {backwards[0] + 1}")
    return Waveform(names, data, path)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _find_bad_row(path, width):
    with open(path) as handle:
        handle.readline()
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise MeasurementError(f"{path}, line {number}: {len(fields)} values, expected {width}")
            for field in fields:
                if not _is_number(field):
                    raise MeasurementError(f"{path}, line {number}: '{field}' is not a number")
