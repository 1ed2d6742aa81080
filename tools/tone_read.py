"""Steady-state gain at the tone frequency from the settling tone of the tone bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasurementError, held_samples, read_table, report, run, to_db  # noqa: E402

TONE_HZ = 100e3
CLOCK_HZ = 8e6
FIT_PERIODS = 4
SOURCE_TOLERANCE = 0.01


def phasors(instants, values, periods):
    """Complex amplitude at the tone frequency over each of the last whole tone periods."""
    length = int(round(CLOCK_HZ / TONE_HZ))
    if len(values) < periods * length:
        raise MeasurementError(f"the run is shorter than {periods} tone periods")
    rotation = np.exp(-2j * np.pi * TONE_HZ * instants)
    result = []
    for period in range(periods, 0, -1):
        window = slice(len(values) - period * length, len(values) - (period - 1) * length)
        result.append(2 * np.mean(values[window] * rotation[window]))
    return np.array(result)


def running_periods(instants, source):
    """Whole tone periods, counted back from the end, in which the source has its final amplitude."""
    length = int(round(CLOCK_HZ / TONE_HZ))
    available = len(source) // length
    amplitudes = np.abs(phasors(instants, source, available))
    steady = np.abs(amplitudes - amplitudes[-1]) <= SOURCE_TOLERANCE * amplitudes[-1]
    count = 0
    for flag in steady[::-1]:
        if not flag:
            break
        count += 1
    return count


def final_value(sequence):
    """Limit of a sequence that approaches it geometrically, z[k] = final + c r^k."""
    steps = np.diff(sequence)
    earlier, later = steps[:-1], steps[1:]
    power = np.vdot(earlier, earlier).real
    if power <= 1e-24 * max(np.vdot(sequence, sequence).real, 1e-30):
        return sequence[-1], 0.0
    ratio = np.vdot(earlier, later) / power
    if abs(ratio) >= 1:
        raise MeasurementError(f"the output does not settle (ratio {abs(ratio):.3f} a tone period)")
    return sequence[-1] + ratio * steps[-1] / (1 - ratio), ratio


def gain_db(table):
    """Gain of the settled response, extrapolated from the whole periods after the first one."""
    instants, output = held_samples(table, "clk", "bp")
    _, source = held_samples(table, "clk", "in")

    # the first whole period still holds the fast start-up modes
    periods = running_periods(instants, source) - 1
    if periods < FIT_PERIODS:
        raise MeasurementError(f"{periods} settled tone periods, the fit needs {FIT_PERIODS}")

    settled, _ = final_value(phasors(instants, output, periods))
    level = np.mean(np.abs(phasors(instants, source, periods)))
    return to_db(abs(settled) / level)


def last_period_gain_db(table):
    instants, output = held_samples(table, "clk", "bp")
    _, source = held_samples(table, "clk", "in")
    return to_db(abs(phasors(instants, output, 1)[0]) / abs(phasors(instants, source, 1)[0]))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_table(os.path.join(folder, "tone.txt"), ["clk", "bp", "in"])
    report({"gain_db": gain_db(table), "gain_last_period_db": last_period_gain_db(table)})


if __name__ == "__main__":
    run(main)
