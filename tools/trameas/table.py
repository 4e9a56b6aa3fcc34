"""Strict reader for the tables that the benches write with ngspice's wrdata.

The one accepted format is what ngspice 45 writes after

    set wr_singlescale     $ one scale column, not one before every vector
    set wr_vecnames        $ a header line with the vector names

that is:

    line 1      the header: the scale's name (time, frequency, v-sweep, or the
                vector given to setscale), then one name per vector;
    lines 2...  one row per point: the scale value, then the vectors' values,
                as decimal numbers separated by blanks.

A complex vector written as such fills two columns (real, imaginary) under
its name repeated; the loop reader asks for real() and imag() instead.

The reader refuses: a missing or empty file, a file without a header line, a
header that repeats the scale's name (wr_singlescale not set), a row with
another number of fields than the header, a field that is not a finite
decimal number (nan, inf, garbage), a blank line between rows (two data sets
in one file), and a table without data rows.
"""

import re

import numpy as np

from .errors import MeasurementError

_NUMBER = re.compile(r"^[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?$")


def _is_number(token):
    return _NUMBER.match(token) is not None


def read_table(path, columns, scale=None):
    """Read a wrdata table; return (names, data) with data[row, column].

    columns: the allowed numbers of columns, scale column included.
    scale:   the name the scale column must have (None: any name).
    """
    try:
        with open(path, "r", encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text table (non-ASCII bytes)") from None
    except OSError as err:
        raise MeasurementError(f"{path}: cannot read: {err.strerror}") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    names = lines[0].split()
    if not names:
        raise MeasurementError(f"{path}:1: blank first line; expected the header of "
                               "'set wr_vecnames'")
    if all(_is_number(n) for n in names):
        raise MeasurementError(f"{path}:1: no header line; write the table with "
                               "'set wr_vecnames' and 'set wr_singlescale'")
    if any(_is_number(n) for n in names):
        raise MeasurementError(f"{path}:1: garbled header: {lines[0].strip()!r}")
    if names[0] in names[1:]:
        raise MeasurementError(f"{path}:1: the scale '{names[0]}' is repeated; "
                               "set wr_singlescale before wrdata")
    if len(names) not in columns:
        allowed = " or ".join(str(c) for c in sorted(columns))
        raise MeasurementError(f"{path}:1: {len(names)} columns ({' '.join(names)}); "
                               f"expected {allowed}")
    if scale is not None and names[0] != scale:
        raise MeasurementError(f"{path}:1: the scale column is '{names[0]}', "
                               f"expected '{scale}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise MeasurementError(f"{path}:{number}: blank line between rows "
                                   "(two data sets in one file?)")
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, the header "
                                   f"has {len(names)}")
        for field in fields:
            if not _is_number(field):
                raise MeasurementError(f"{path}:{number}: not a finite number: {field!r}")
        rows.append([float(f) for f in fields])
    if not rows:
        raise MeasurementError(f"{path}: header but no data rows")

    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value overflows a double")
    return names, data


def read_waveform(path, columns=(2,)):
    """Read a transient table: scale 'time', non-decreasing; return (names, data)."""
    names, data = read_table(path, columns, scale="time")
    t = data[:, 0]
    if len(t) < 3:
        raise MeasurementError(f"{path}: {len(t)} time points; a waveform needs more")
    back = np.nonzero(np.diff(t) < 0)[0]
    if back.size:
        raise MeasurementError(f"{path}:{back[0] + 3}: time goes backwards "
                               f"({t[back[0]]:.6g} s then {t[back[0] + 1]:.6g} s)")
    return names, data
