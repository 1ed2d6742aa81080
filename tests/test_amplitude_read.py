import numpy as np
import pytest

from amplitude_read import amplitude_at_cycle
from waveform import MeasurementError

CLOCK_HZ = 8e6
TONE_HZ = 100e3
TAU_CYCLES = 408


def ring_up(amplitude=0.8, start_cycle=0.0, offset=0.0, cycles=400):
    """Bandpass output at f0 from a tone that starts at start_cycle, sampled once a cycle."""
    k = np.arange(cycles, dtype=float) - start_cycle
    envelope = np.where(k >= 0, amplitude * (1 - np.exp(-k / TAU_CYCLES)), 0.0)
    return envelope * np.sin(2 * np.pi * TONE_HZ / CLOCK_HZ * k + 0.3) + offset


def expected(amplitude=0.8, cycle=300):
    return amplitude * (1 - np.exp(-cycle / TAU_CYCLES))


def test_known_amplitude():
    assert amplitude_at_cycle(ring_up(), 300) == pytest.approx(expected(), rel=1e-3)


def test_half_the_tone_reads_half():
    assert amplitude_at_cycle(ring_up(amplitude=0.4), 300) == pytest.approx(expected() / 2, rel=1e-3)


def test_sign_of_the_tone_does_not_matter():
    assert amplitude_at_cycle(-ring_up(), 300) == pytest.approx(expected(), rel=1e-3)


def test_offset_is_ignored():
    assert amplitude_at_cycle(ring_up(offset=0.05), 300) == pytest.approx(expected(), rel=1e-3)


def test_read_at_the_named_cycle():
    assert amplitude_at_cycle(ring_up(), 200) == pytest.approx(expected(cycle=200), rel=1e-3)


@pytest.mark.parametrize("shift_cycles", [-8, 8])
def test_start_shifted_by_one_microsecond_is_seen(shift_cycles):
    shifted = amplitude_at_cycle(ring_up(start_cycle=shift_cycles), 300)
    assert shifted == pytest.approx(expected(cycle=300 - shift_cycles), rel=1e-3)
    assert abs(20 * np.log10(shifted / expected())) > 0.1


def test_window_past_the_end_fails():
    with pytest.raises(MeasurementError):
        amplitude_at_cycle(ring_up(cycles=320), 300)


def test_window_before_the_start_fails():
    with pytest.raises(MeasurementError):
        amplitude_at_cycle(ring_up(), 20)


def test_samples_that_are_not_finite_fail():
    samples = ring_up()
    samples[290] = np.nan
    with pytest.raises(MeasurementError):
        amplitude_at_cycle(samples, 300)
