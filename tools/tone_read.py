"""Gain at the tone frequency from the last periods of the tone bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasurementError, held_samples, read_table, report, run, to_db  # noqa: E402

TONE_HZ = 100e3
PERIODS = 2


def half_peak_to_peak(values):
    return (np.max(values) - np.min(values)) / 2


def last_periods(instants, values, periods, tone_hz):
    start = instants[-1] - periods / tone_hz
    if start < instants[0]:
        raise MeasurementError(f"the run is shorter than {periods} tone periods")
    return values[instants >= start]


def gain_db(table):
    instants, output = held_samples(table, "clk", "bp")
    _, source = held_samples(table, "clk", "in")
    output = last_periods(instants, output, PERIODS, TONE_HZ)
    source = last_periods(instants, source, PERIODS, TONE_HZ)
    return to_db(half_peak_to_peak(output) / half_peak_to_peak(source))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_table(os.path.join(folder, "tone.txt"), ["clk", "bp", "in"])
    report({"gain_db": gain_db(table)})


if __name__ == "__main__":
    run(main)
