"""Output common modes of both integrators against vcm, late in p1 and late in p2, from the cm bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasurementError, held_samples, read_table, report, run, worst  # noqa: E402

# late in p1 while integrator 1 holds, and late in p2 while it integrates, each about 10 ns
# before its phase ends
PHASES = {"p1": 0.4, "p2": 0.9}
OUTPUTS = {"bp": "bpcm", "lp": "lpcm"}
WINDOW_CYCLES = 64


def measure(path):
    table = read_table(path, ["clk", "bp", "bpcm", "lpcm", "vcm"])
    figures = {}
    for phase, fraction in PHASES.items():
        _, vcm = held_samples(table, "clk", "vcm", fraction)
        if len(vcm) < WINDOW_CYCLES:
            raise MeasurementError(f"{len(vcm)} cycles, fewer than the {WINDOW_CYCLES} of the window")
        for name, column in OUTPUTS.items():
            _, level = held_samples(table, "clk", column, fraction)
            figures[f"{name}_cm_{phase}_mv"] = worst(level[-WINDOW_CYCLES:] - vcm[-WINDOW_CYCLES:]) * 1e3
    _, bp = held_samples(table, "clk", "bp")
    figures["swing_mv"] = np.max(np.abs(bp[-WINDOW_CYCLES:])) * 1e3
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    report(measure(os.path.join(folder, "cm.txt")))


if __name__ == "__main__":
    run(main)
