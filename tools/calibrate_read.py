"""Final code, flags and gain of the whole-circuit calibration run."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tone_read import FIT_PERIODS, final_value, phasors  # noqa: E402
from waveform import MeasurementError, held_samples, read_table, report, rising_edges, run, to_db  # noqa: E402

LOGIC = ["t0", "t1", "t2", "t3", "cmp_en", "cmp", "cal_done", "cal_low", "cal_high"]
CLOCK_HZ = 8e6
TONE_HZ = 100e3


def level(table, name, at):
    """Logic level of a node at a time, against half the clock swing."""
    half = (np.max(table["clk"]) + np.min(table["clk"])) / 2
    return int(np.interp(at, table["time"], table[name]) > half)


def calibration(table):
    time = table["time"]
    half = (np.max(table["clk"]) + np.min(table["clk"])) / 2
    done = rising_edges(time, table["cal_done"], half)
    if len(done) != 1:
        raise MeasurementError(f"cal_done rises {len(done)} times")
    end = time[-1]
    code = sum(level(table, f"t{bit}", end) << bit for bit in range(4))
    windows = len(rising_edges(time, table["cmp_en"], half))

    # whole tone periods after cal_done, ending at the end of the run
    instants, output = held_samples(table, "clk", "bp")
    _, source = held_samples(table, "clk", "in")
    keep = instants > done[0] + 1e-6
    length = int(round(CLOCK_HZ / TONE_HZ))
    periods = int(np.count_nonzero(keep) // length) - 1
    if periods < FIT_PERIODS:
        raise MeasurementError(f"{periods} tone periods after cal_done, the fit needs {FIT_PERIODS}")
    settled, _ = final_value(phasors(instants, output, periods))
    amplitude = np.mean(np.abs(phasors(instants, source, periods)))
    return {
        "cal_done_us": done[0] * 1e6,
        "windows": windows,
        "code": code,
        "cal_low": level(table, "cal_low", end),
        "cal_high": level(table, "cal_high", end),
        "gain_db": to_db(abs(settled) / amplitude),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_table(os.path.join(folder, "calibrate.txt"), ["clk", "bp", "in"] + LOGIC)
    report(calibration(table))


if __name__ == "__main__":
    run(main)
