"""f0, Q and start-up time from the ring bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasurementError, held_samples, read_table, report, run  # noqa: E402

SKIP_CYCLES = 5       # after the input step, before the fit
BIAS_TOLERANCE = 0.01  # of the settled bias voltage
CM_TOLERANCE = 0.005  # V, each output common mode


def pole_fit(samples, fs):
    """Undamped frequency and Q of the one complex pole pair that best predicts the samples.

    Fits x[n] = a1 x[n-1] + a2 x[n-2] + c by least squares and maps the z-plane pole to s = fs ln z,
    so the damped ring frequency is corrected for damping.
    """
    x = np.asarray(samples, dtype=float)
    if len(x) < 8:
        raise MeasurementError(f"{len(x)} samples are too few for a ring fit")
    design = np.column_stack([x[1:-1], x[:-2], np.ones(len(x) - 2)])
    (a1, a2, _), *_ = np.linalg.lstsq(design, x[2:], rcond=None)
    poles = np.roots([1.0, -a1, -a2])
    if abs(poles[0].imag) == 0:
        raise MeasurementError("the ring fit found no complex pole pair")
    z = poles[0] if poles[0].imag > 0 else poles[1]
    s = fs * np.log(z)
    if s.real >= 0:
        raise MeasurementError(f"the ring grows (pole radius {abs(z):.6f})")
    w0 = abs(s)
    return w0 / (2 * np.pi), w0 / (-2 * s.real)


def settle_time(instants, values, final, tolerance):
    """First instant after which every later sample lies within tolerance of final."""
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if len(outside) == 0:
        return instants[0]
    last = outside[-1]
    if last + 1 >= len(values):
        raise MeasurementError("not settled at the end of the window")
    return instants[last + 1]


def startup(instants, signals, tolerances, window=10):
    """Latest settling time of several signals, each against its mean over the last samples."""
    times = []
    for values, tolerance in zip(signals, tolerances):
        times.append(settle_time(instants, values, np.mean(values[-window:]), tolerance))
    return max(times)


def step_time(time, signal):
    change = np.abs(signal - signal[0])
    if np.max(change) <= 0:
        raise MeasurementError("the input has no step")
    return time[np.argmax(change > np.max(change) / 2)]


def measure(path):
    table = read_table(path, ["clk", "bp", "in", "bpcm", "lpcm", "vbn"])
    instants, bp = held_samples(table, "clk", "bp")
    period = np.median(np.diff(instants))
    t_step = step_time(table["time"], table["in"])

    before = instants < t_step
    if np.count_nonzero(before) < 20:
        raise MeasurementError("too few cycles before the input step")
    levels = [np.interp(instants[before], table["time"], table[name]) for name in ("vbn", "bpcm", "lpcm")]
    bias_tolerance = BIAS_TOLERANCE * abs(np.mean(levels[0][-10:]))

    after = instants > t_step + SKIP_CYCLES * period
    f0, q = pole_fit(bp[after], 1 / period)
    figures = {"f0_khz": f0 / 1e3, "q": q}

    # a start-up that has not settled before the step leaves its figure unprinted, so its row fails
    # while f0 and q are still judged
    try:
        t_start = startup(instants[before], levels, [bias_tolerance, CM_TOLERANCE, CM_TOLERANCE])
        figures["startup_us"] = t_start * 1e6
    except MeasurementError as error:
        print(f"startup_us not measured: {error}", file=sys.stderr)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    report(measure(os.path.join(folder, "ring.txt")))


if __name__ == "__main__":
    run(main)
