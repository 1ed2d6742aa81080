"""Tone amplitude at one clock cycle of a ringing-up switched-capacitor output."""

import numpy as np

from waveform import MeasurementError

TONE_HZ = 100e3
CLOCK_HZ = 8e6


def amplitude_at_cycle(samples, cycle, tone_hz=TONE_HZ, clock_hz=CLOCK_HZ):
    """Amplitude at cycle, from a fit over the tone period centred on it.

    The samples are one a clock cycle, counted from the cycle in which the tone starts. The fit
    takes a sine and a cosine at the tone frequency, each with an envelope that may bend through
    the window (a quadratic in time), and an offset, so a ring-up is read at the cycle itself and
    not at the middle of its window.
    """
    samples = np.asarray(samples, dtype=float)
    length = int(round(clock_hz / tone_hz))
    start = cycle - length // 2
    stop = start + length
    if start < 0 or stop > len(samples):
        raise MeasurementError(f"cycles {start} to {stop - 1} are not all in the {len(samples)} samples")
    if not np.all(np.isfinite(samples[start:stop])):
        raise MeasurementError("samples that are not finite")

    index = np.arange(start, stop)
    phase = 2 * np.pi * tone_hz / clock_hz * index
    envelope = (index - cycle) / length
    columns = [np.ones(length)]
    for power in range(3):
        columns += [envelope**power * np.cos(phase), envelope**power * np.sin(phase)]
    basis = np.column_stack(columns)
    weights, _, rank, _ = np.linalg.lstsq(basis, samples[start:stop], rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("the fit is singular")
    return float(np.hypot(weights[1], weights[2]))
