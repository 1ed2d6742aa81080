import os
import re
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import pocband_model as model  # noqa: E402
import ring_fit  # noqa: E402

# nominal values of the architecture, ideal capacitors and OTAs
C = 20e-12
CS = 1.571e-12
CS2 = 98.2e-15
CIN = 393e-15


def ideal(cin=CIN, gain=np.inf, **changes):
    values = dict(c1=C, c2=C, cs1=CS, cs2=CS2, cs3=CS, cin=cin if np.ndim(cin) else np.full(16, cin),
                  cp1=1e-18, cp2=1e-18, gain1_integrate=gain,
                  gain1_hold=gain, gain2_integrate=gain, gain2_hold=gain)
    values.update(changes)
    return model.Filter(**values)


def ldi_ring(k1, k2, k3, cycles, bp=0.1):
    """The lossless discrete integrator pair exactly as the architecture writes it, from a held bp."""
    lp = 0.0
    held = []
    for _ in range(cycles):
        held.append(bp)
        lp = lp + k1 * bp
        bp = (bp - k3 * lp) / (1 + k2)
    return np.array(held)


def model_ring(filter, cycles, bp=0.1):
    k = model.coefficients(filter, 2)
    lp = 0.0
    held = []
    for _ in range(cycles):
        held.append(bp)
        bp, lp = model.step(filter, k, bp, lp, 0.0)
    return np.array(held)


# known answers

def test_nominal_f0_q_and_peak():
    f0, q, radius = model.natural_frequency(ideal())
    # the architecture gives these to two decimals
    assert f0 / 1e3 == pytest.approx(99.90, abs=0.05)
    assert q == pytest.approx(16.0, abs=0.1)
    assert radius < 1
    _, peak = model.peak_gain(ideal(), 2)
    assert peak == pytest.approx(12.05, abs=0.02)


def test_finite_gain_of_50_db():
    gain = 10 ** (50 / 20)
    f0, q, _ = model.natural_frequency(ideal(gain=gain))
    _, peak = model.peak_gain(ideal(gain=gain), 2)
    f0_ideal, _, _ = model.natural_frequency(ideal())
    assert q == pytest.approx(14.3, abs=0.1)
    assert model.peak_gain(ideal(), 2)[1] - peak == pytest.approx(0.96, abs=0.03)
    assert 1 - f0 / f0_ideal == pytest.approx(0.003, abs=0.0005)


def test_held_phasing_grows():
    _, q, radius = model.natural_frequency(ideal(phasing="held"))
    assert radius >= 1
    assert radius == pytest.approx(1.0006, abs=0.0001)
    assert q < 0


def test_ring_follows_the_architecture_equations():
    cycles = 300
    expected = ldi_ring(CS / C, CS2 / C, CS / C, cycles)
    np.testing.assert_allclose(model_ring(ideal(), cycles), expected, rtol=1e-9, atol=1e-15)


def test_ring_fit_reads_the_model_f0():
    filter = ideal(gain=10 ** (58 / 20), c1=21e-12, cs2=104e-15)
    f0, q, _ = model.natural_frequency(filter)
    fit_f0, fit_q = ring_fit.pole_fit(model_ring(filter, 300), model.CLOCK_HZ)
    assert fit_f0 == pytest.approx(f0, rel=1e-6)
    assert fit_q == pytest.approx(q, rel=1e-4)


def test_factor_of_two_is_caught():
    f0, q, _ = model.natural_frequency(ideal())
    assert model.natural_frequency(ideal(cs1=2 * CS))[0] == pytest.approx(f0 * np.sqrt(2), rel=0.01)
    assert model.natural_frequency(ideal(cs2=2 * CS2))[1] == pytest.approx(q / 2, rel=0.01)
    _, peak = model.peak_gain(ideal(), 2)
    assert model.peak_gain(ideal(cin=2 * CIN), 2)[1] - peak == pytest.approx(6.02, abs=0.01)


def test_input_sign_at_f0():
    # the input integrator does not invert, so the output at f0 is in phase within the cycle's delay
    f0, _, _ = model.natural_frequency(ideal())
    response = model.frequency_response(ideal(), 2, [f0])[0]
    assert abs(np.degrees(np.angle(response))) < 10
    samples = model.tone_samples(ideal(), 2, 0.1, f0, 4000)[-80:]
    instants = (np.arange(4000)[-80:] + model.HOLD_FRACTION) / model.CLOCK_HZ
    assert np.mean(samples * np.sin(2 * np.pi * f0 * instants)) > 0.19


def test_tone_settles_to_the_response():
    response = model.frequency_response(ideal(), 2, [100e3])[0]
    samples = model.tone_samples(ideal(), 2, 0.1, 100e3, 6000)
    instants = (np.arange(6000) + model.HOLD_FRACTION) / model.CLOCK_HZ
    expected = 0.1 * np.abs(response) * np.sin(2 * np.pi * 100e3 * instants + np.angle(response))
    np.testing.assert_allclose(samples[-160:], expected[-160:], atol=1e-4)
    assert samples[0] == 0


def test_noise_of_the_nominal_capacitors():
    quiet = model.OtaNoise(integrate1=1e-30, integrate2=1e-30, hold1_band=1e-30)
    assert model.output_noise(ideal(), 2, 27, quiet).ktc_uvrms == pytest.approx(124, abs=2)
    assert model.output_noise(ideal(), 2, 85, quiet).ktc_uvrms == pytest.approx(135, abs=2)


def test_ota_noise_adds_as_power():
    quiet = model.OtaNoise(integrate1=1e-30, integrate2=1e-30, hold1_band=1e-30)
    band = model.OtaNoise(integrate1=1e-30, integrate2=1e-30, hold1_band=(50e-6) ** 2)
    base = model.output_noise(ideal(), 2, 27, quiet)
    more = model.output_noise(ideal(), 2, 27, band)
    assert more.ota_uvrms == pytest.approx(50, rel=1e-6)
    assert more.total_uvrms == pytest.approx(np.hypot(base.total_uvrms, 50), rel=1e-9)
    first = model.output_noise(ideal(), 2, 27, model.OtaNoise(1e-9, 1e-30, 1e-30)).ota_uvrms
    second = model.output_noise(ideal(), 2, 27, model.OtaNoise(1e-30, 1e-9, 1e-30)).ota_uvrms
    assert first > 1 and second > 1
    assert model.output_noise(ideal(), 2, 27, model.OtaNoise(4e-9, 1e-30, 1e-30)).ota_uvrms == \
        pytest.approx(2 * first, rel=1e-6)


# trim search

def codes_for(targets, high=False):
    """Cin arrays, one draw a target code, that place the 400 mV crossing half a step above it."""
    step = 8e-15
    amplitude_per_farad = 0.1 * 10 ** (model.gain_db(ideal(), 2, 100e3) / 20) / CIN
    crossing = 0.4 / amplitude_per_farad
    rows = []
    for target in targets:
        position = -0.5 if high else target + 0.5
        rows.append(crossing + step * (np.arange(16) - position))
    return np.array(rows)


def test_search_lands_on_known_codes():
    targets = [0, 1, 7, 8, 14, 15]
    result = model.calibrate(ideal(cin=codes_for(targets)), np.zeros(len(targets)))
    assert list(result.code) == targets
    assert list(result.cal_low) == [False] * 5 + [True]
    assert not np.any(result.cal_high)
    assert list(result.cycles) == [10890] + [8712] * 5


def test_gain_too_high_sets_cal_high():
    result = model.calibrate(ideal(cin=codes_for([0], high=True)), [0.0])
    assert result.code[0] == 0 and result.cal_high[0] and not result.cal_low[0]


def test_no_tone_sets_cal_low():
    result = model.calibrate(ideal(), [0.0], amplitude_v=1e-6)
    assert result.code[0] == 15 and result.cal_low[0]


def test_trip_error_moves_the_code():
    # code 8 of a part placed at 8.5 ends 4 mV below the threshold, but its trial comes first and
    # sees the tone 0.7 % short of its final amplitude after 2048 cycles, so 5 mV early is not enough
    cin = codes_for([8])
    assert model.calibrate(ideal(cin=cin), [0.0]).code[0] == 8
    assert model.calibrate(ideal(cin=cin), [-0.005]).code[0] == 8
    assert model.calibrate(ideal(cin=cin), [-0.008]).code[0] == 7
    assert model.calibrate(ideal(cin=cin), [0.005]).code[0] == 9


def test_search_constants_match_the_logic():
    text = open(os.path.join(HERE, "..", "rtl", "pocband_cal.sv")).read()

    def value(name):
        match = re.search(rf"\b{name}\s*=\s*(?:4'd)?(\d+)", text)
        assert match, name
        return int(match.group(1))

    assert value("WAIT_CYCLES") == model.WAIT_CYCLES
    assert value("WINDOW_CYCLES") == model.WINDOW_CYCLES
    assert value("RESET_CODE") == model.RESET_CODE
    assert value("SKIP") == model.SKIP_CYCLES
    assert value("SYNC_DELAY") == model.SYNC_CYCLES


# missing and garbled parameters

def test_garbled_parameters_fail():
    with pytest.raises(model.ModelError):
        ideal(cs2=float("nan"))
    with pytest.raises(model.ModelError):
        ideal(c1=-20e-12)
    with pytest.raises(model.ModelError):
        ideal(cs1="1.5p")
    with pytest.raises(model.ModelError):
        ideal(cin=np.full(15, CIN))
    with pytest.raises(model.ModelError):
        ideal(phasing="sampled")
    with pytest.raises(model.ModelError):
        model.OtaNoise(integrate1=float("inf"), integrate2=1e-9, hold1_band=1e-9)
    with pytest.raises(model.ModelError):
        model.gain_db(ideal(), 16, 100e3)


def test_missing_parameter_fails():
    with pytest.raises(TypeError):
        model.Filter(c1=C, c2=C, cs1=CS, cs2=CS2, cs3=CS, cin=np.full(16, CIN), cp1=1e-18, cp2=1e-18,
                     gain1_integrate=1e3, gain1_hold=1e3, gain2_integrate=1e3)
    sides = {name: 1e-12 for name in ("c1p", "c1n", "c2p", "c2n", "cs1p", "cs1n", "cs2p", "cs2n", "cs3p")}
    sides.update(cinp=np.full(16, CIN), cinn=np.full(16, CIN))
    with pytest.raises(model.ModelError, match="cs3n"):
        model.differential(sides, 1e-13, 1e-13, {})


def test_sides_average_as_ratios():
    sides = {"c1p": 20e-12, "c1n": 22e-12, "c2p": 20e-12, "c2n": 20e-12, "cs1p": 1.6e-12, "cs1n": 1.6e-12,
             "cs2p": 0.1e-12, "cs2n": 0.11e-12, "cs3p": 1.76e-12, "cs3n": 1.6e-12,
             "cinp": np.full(16, 0.4e-12), "cinn": np.full(16, 0.44e-12)}
    gains = dict(gain1_integrate=1e3, gain1_hold=1e3, gain2_integrate=1e3, gain2_hold=1e3)
    filter = model.differential(sides, 1e-13, 1e-13, gains)
    assert filter.c1 == pytest.approx(21e-12)
    # cs3 is crossed: cs3n over c1p and cs3p over c1n, both 0.08
    assert filter.cs3 / filter.c1 == pytest.approx(0.08)
    assert filter.cs2 / filter.c1 == pytest.approx(0.005)
    assert filter.cin[0] / filter.c1 == pytest.approx(0.02)
    swapped = dict(sides, cs3p=1.6e-12, cs3n=1.76e-12)
    assert model.differential(swapped, 1e-13, 1e-13, gains).cs3 / filter.c1 != pytest.approx(0.08)
