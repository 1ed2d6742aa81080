"""Reading ngspice wrdata tables and sampling switched-capacitor outputs once a clock cycle."""

import math
import os
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number") from None
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: no wrdata header starting with time")
    if len(rows) < 3:
        raise MeasurementError(f"{path}: {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    table = {"time": data[:, 0]}
    for name in columns:
        if name not in header:
            raise MeasurementError(f"{path}: no column {name}")
        table[name] = data[:, header.index(name)]
    return table


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, interpolated."""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample(time, signal, instants):
    if len(instants) == 0:
        raise MeasurementError("no sampling instants")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError("sampling instant outside the simulated time")
    return np.interp(instants, time, signal)


# late in p1, while integrator 1 holds its output and nothing samples it
HOLD_FRACTION = 0.4


def held_samples(table, clock, signal, fraction=HOLD_FRACTION):
    """Signal sampled once a cycle, a fraction of the clock period after every rising edge."""
    time = table["time"]
    swing = np.max(table[clock]) - np.min(table[clock])
    if swing <= 0:
        raise MeasurementError(f"{clock} does not toggle")
    threshold = np.min(table[clock]) + swing / 2
    edges = rising_edges(time, table[clock], threshold)
    if len(edges) < 3:
        raise MeasurementError(f"{clock}: {len(edges)} edges")
    instants = edges + fraction * np.median(np.diff(edges))
    instants = instants[instants <= time[-1]]
    return instants, sample(time, table[signal], instants)


def worst(values):
    """The value farthest from zero, with its sign."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        raise MeasurementError("no samples to judge")
    return values[np.argmax(np.abs(values))]


def to_db(ratio):
    if not ratio > 0:
        raise MeasurementError(f"ratio {ratio} has no decibel value")
    return 20 * math.log10(ratio)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main):
    """Calls main() and turns a measurement error into a message and exit status 1."""
    try:
        main()
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
