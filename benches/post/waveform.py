"""Waveform tables written by ngspice's wrdata, and the few operations the benches need."""

import os
import sys

import numpy as np
from scipy.integrate import trapezoid


class MeasureError(Exception):
    pass


# TABLE READING

def read_table(path, required=(), columns=None):
    """Read a wrdata table: with a header line (wr_vecnames), or headerless with the given column names."""
    if not os.path.isfile(path):
        raise MeasureError(f"no table {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if columns is not None:
        lines = [list(columns)] + lines
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names")
    rows = lines[1:]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(row)} fields, expected {len(names)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")

    table = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in table]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    return table


def table_in_run(name, required=(), columns=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return read_table(os.path.join(folder, name), required, columns)


# TIME-DOMAIN OPERATIONS

def crossings(time, signal, level, rising=True):
    """Times where signal crosses level (linear interpolation)."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    y0, y1 = signal[index], signal[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:.6g} s lies outside the record")
    return float(np.interp(when, time, signal))


def integral(time, signal, start, stop):
    """Integral of signal from start to stop, with the end points interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g}..{stop:.6g} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([value_at(time, signal, start)], signal[inside], [value_at(time, signal, stop)]))
    return float(trapezoid(y, t))


def mean(time, signal, start, stop):
    return integral(time, signal, start, stop) / (stop - start)


# FIGURE OUTPUT

def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(measure):
    """Print the figures, or a plain failure that leaves every figure missing."""
    try:
        figures = measure()
    except MeasureError as error:
        print(f"measurement failed: {error}")
        sys.exit(1)
    report(figures)
