"""Behavioural model of the Pocband biquad, its trim search and its noise.

Quantities are differential. Every capacitor is the mean of its two sides, taken so that its ratio to
the integrating capacitor is the mean of the two sides' ratios (see differential()), which is exact to
first order in the mismatch between the sides.
"""

import dataclasses

import numpy as np

CLOCK_HZ = 8e6
CODES = 16
BOLTZMANN = 1.380649e-23

# instants within a clock cycle, as fractions of the period after the rising clock edge that starts p1
INPUT_FRACTION = 0.5  # cin samples the input at the end of p1
HOLD_FRACTION = 0.4   # late in p1, where the comparator strobes and the benches read the output

# pocband_cal
RESET_CODE = 2
WAIT_CYCLES = 2048
WINDOW_CYCLES = 128
SYNC_CYCLES = 2
SKIP_CYCLES = 2
TRIAL_CYCLES = WAIT_CYCLES + WINDOW_CYCLES + SYNC_CYCLES

PHASINGS = ("table", "held")


class ModelError(Exception):
    pass


def _positive(name, value, allow_infinite=False):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: {value!r} is not a number") from None
    if array.size == 0:
        raise ModelError(f"{name}: no value")
    if np.any(np.isnan(array)) or (not allow_infinite and not np.all(np.isfinite(array))):
        raise ModelError(f"{name}: not finite")
    if np.any(array <= 0):
        raise ModelError(f"{name}: not positive")
    return array


@dataclasses.dataclass(frozen=True)
class Filter:
    """Capacitors in farads and OTA DC gains in V/V, each OTA in its integrating and its holding phase.

    Fields may carry a leading axis of Monte Carlo draws. cin holds the input capacitor of every trim
    code on its last axis. cp1 and cp2 are the capacitances that stay on each virtual ground in both
    phases (OTA input and core wiring).
    """

    c1: object
    c2: object
    cs1: object
    cs2: object
    cs3: object
    cin: object
    cp1: object
    cp2: object
    gain1_integrate: object
    gain1_hold: object
    gain2_integrate: object
    gain2_hold: object
    clock_hz: float = CLOCK_HZ
    phasing: str = "table"

    def __post_init__(self):
        for field in dataclasses.fields(self):
            name = field.name
            if name == "phasing":
                continue
            value = _positive(name, getattr(self, name), allow_infinite=name.startswith("gain"))
            object.__setattr__(self, name, value)
        if self.cin.ndim == 0 or self.cin.shape[-1] != CODES:
            raise ModelError(f"cin: {CODES} codes expected, got shape {self.cin.shape}")
        if self.phasing not in PHASINGS:
            raise ModelError(f"phasing: {self.phasing!r}, expected one of {PHASINGS}")
        if np.ndim(self.clock_hz) != 0:
            raise ModelError("clock_hz: one clock for all draws")

    @property
    def shape(self):
        scalars = [getattr(self, field.name) for field in dataclasses.fields(self)
                   if field.name not in ("cin", "clock_hz", "phasing")]
        return np.broadcast_shapes(self.cin.shape[:-1], *[np.shape(value) for value in scalars])


def differential(sides, cp1, cp2, gains, clock_hz=CLOCK_HZ, phasing="table"):
    """Filter of one differential circuit from the capacitors of each side.

    sides maps c1p, c1n, c2p, c2n, cs1p, cs1n, cs2p, cs2n, cs3p, cs3n, cinp and cinn to values in farads.
    Cs3 is crossed, so Cs3n feeds C1p and Cs3p feeds C1n. gains holds gain1_integrate, gain1_hold,
    gain2_integrate and gain2_hold.
    """
    needed = ["c1p", "c1n", "c2p", "c2n", "cs1p", "cs1n", "cs2p", "cs2n", "cs3p", "cs3n", "cinp", "cinn"]
    missing = [name for name in needed if name not in sides]
    if missing:
        raise ModelError(f"capacitors missing: {', '.join(missing)}")
    value = {name: _positive(name, sides[name]) for name in needed}
    c1 = (value["c1p"] + value["c1n"]) / 2
    c2 = (value["c2p"] + value["c2n"]) / 2

    def mean_ratio(top_p, base_p, top_n, base_n, base):
        return base * (top_p / base_p + top_n / base_n) / 2

    cinp, cinn = value["cinp"], value["cinn"]
    c1p, c1n = value["c1p"][..., None], value["c1n"][..., None]
    return Filter(
        c1=c1,
        c2=c2,
        cs1=mean_ratio(value["cs1p"], value["c2p"], value["cs1n"], value["c2n"], c2),
        cs2=mean_ratio(value["cs2p"], value["c1p"], value["cs2n"], value["c1n"], c1),
        cs3=mean_ratio(value["cs3n"], value["c1p"], value["cs3p"], value["c1n"], c1),
        cin=mean_ratio(cinp, c1p, cinn, c1n, c1[..., None]),
        cp1=cp1,
        cp2=cp2,
        clock_hz=clock_hz,
        phasing=phasing,
        **gains,
    )


def _select(cin, code):
    code = np.asarray(code)
    if not np.issubdtype(code.dtype, np.integer) or np.any((code < 0) | (code >= CODES)):
        raise ModelError(f"trim code {code} outside 0 to {CODES - 1}")
    shape = np.broadcast_shapes(cin.shape[:-1], code.shape)
    cin = np.broadcast_to(cin, shape + (CODES,))
    code = np.broadcast_to(code, shape)
    return np.take_along_axis(cin, code[..., None], axis=-1)[..., 0]


def coefficients(filter, code):
    """Charge-balance coefficients of both integrators at one trim code.

    Integrator 1 holds in p1, with only C1 and cp1 on its virtual ground, and integrates in p2, where
    Cin and Cs3 bring their charge and Cs2 closes from the output to the virtual ground. With the
    virtual ground at -y/A, charge conservation from the end of p1 (y) to the end of p2 (y') gives

        a1 y' = b1 y + cin vin - cs3 lp
        a1 = (c1 + cs2)(1 + 1/A1i) + (cp1 + cin + cs3)/A1i
        b1 = c1 (1 + 1/A1h) + cp1/A1h

    Integrator 2 integrates in p1 and holds in p2, so a2 lp' = b2 lp + cs1 bp in the same way.
    """
    cin = _select(filter.cin, code)
    inverse1i, inverse1h = 1 / filter.gain1_integrate, 1 / filter.gain1_hold
    inverse2i, inverse2h = 1 / filter.gain2_integrate, 1 / filter.gain2_hold
    return {
        "a1": (filter.c1 + filter.cs2) * (1 + inverse1i) + (filter.cp1 + cin + filter.cs3) * inverse1i,
        "b1": filter.c1 * (1 + inverse1h) + filter.cp1 * inverse1h,
        "a2": filter.c2 * (1 + inverse2i) + (filter.cp2 + filter.cs1) * inverse2i,
        "b2": filter.c2 * (1 + inverse2h) + filter.cp2 * inverse2h,
        "cin": cin,
        "cs1": filter.cs1,
        "cs3": filter.cs3,
    }


def step(filter, k, bp, lp, vin, q1=0.0, q2=0.0):
    """One clock cycle from the bandpass value held in p1 to the next one.

    q1 and q2 are charges added to integrator 1 in p2 and to integrator 2 in p1.
    """
    # p1: integrator 2 takes the held bandpass output through cs1
    lp_next = (k["b2"] * lp + k["cs1"] * bp + q2) / k["a2"]

    # p2: integrator 1 takes the input and the crossed lowpass output
    seen = lp_next if filter.phasing == "table" else lp
    bp_next = (k["b1"] * bp + k["cin"] * vin - k["cs3"] * seen + q1) / k["a1"]
    return bp_next, lp_next


def state_space(filter, code):
    """Matrix M and input vectors of s[n+1] = M s[n] + B u[n], with s = (bp, lp) held in p1 of cycle n.

    The inputs are the input sample of cycle n and charges added to integrator 1 and 2 in that cycle.
    """
    k = coefficients(filter, code)
    shape = np.broadcast_shapes(filter.shape, np.shape(code))
    zero, one = np.zeros(shape), np.ones(shape)
    columns = [step(filter, k, one, zero, zero), step(filter, k, zero, one, zero)]
    matrix = np.empty(shape + (2, 2))
    for index, (bp, lp) in enumerate(columns):
        matrix[..., 0, index] = bp
        matrix[..., 1, index] = lp
    inputs = {
        "input": step(filter, k, zero, zero, one),
        "int1": step(filter, k, zero, zero, zero, q1=one),
        "int2": step(filter, k, zero, zero, zero, q2=one),
    }
    return matrix, {name: np.stack(pair, axis=-1) for name, pair in inputs.items()}


def _to_bandpass(matrix, vector, z):
    """Transfer from an input vector to the held bandpass output, C (zI - M)^-1 B with C = (1, 0)."""
    m = matrix[..., None, :, :]
    b = vector[..., None, :]
    det = (z - m[..., 0, 0]) * (z - m[..., 1, 1]) - m[..., 0, 1] * m[..., 1, 0]
    return ((z - m[..., 1, 1]) * b[..., 0] + m[..., 0, 1] * b[..., 1]) / det


def poles(filter, code=RESET_CODE):
    matrix, _ = state_space(filter, code)
    trace = matrix[..., 0, 0] + matrix[..., 1, 1]
    det = matrix[..., 0, 0] * matrix[..., 1, 1] - matrix[..., 0, 1] * matrix[..., 1, 0]
    root = np.sqrt(np.asarray(trace ** 2 / 4 - det, dtype=complex))
    return trace / 2 + root, trace / 2 - root


def natural_frequency(filter, code=RESET_CODE):
    """Undamped natural frequency (Hz), Q and pole radius of the pole pair.

    The z-plane pole maps to s = fs ln z, so f0 is |s|/(2 pi), corrected for damping in the same way as
    the ring fit of the transistor ring bench.
    """
    upper, lower = poles(filter, code)
    z = np.where(np.imag(upper) >= 0, upper, lower)
    if np.any(np.imag(z) == 0):
        raise ModelError("the poles are not a complex pair")
    s = filter.clock_hz * np.log(z)
    w0 = np.abs(s)
    with np.errstate(divide="ignore"):
        q = w0 / (-2 * np.real(s))
    return w0 / (2 * np.pi), q, np.abs(z)


def frequency_response(filter, code, frequencies_hz):
    """Steady-state complex gain from the input to the held bandpass output.

    Both are taken at the instant where the output is read, late in p1, as the tone reader of the
    transistor benches takes them. The last axis runs over frequencies_hz.
    """
    frequencies = np.asarray(frequencies_hz, dtype=float)
    matrix, inputs = state_space(filter, code)
    return _response(filter, matrix, inputs["input"], frequencies)


def _response(filter, matrix, vector, frequencies):
    phase = 2j * np.pi * frequencies / filter.clock_hz
    z = np.exp(phase)
    return _to_bandpass(matrix, vector, z) * np.exp(phase * (INPUT_FRACTION - HOLD_FRACTION))


def gain_db(filter, code, frequency_hz):
    response = frequency_response(filter, code, np.atleast_1d(frequency_hz))[..., 0]
    return 20 * np.log10(np.abs(response))


def peak_gain(filter, code, points=201):
    """Frequency (Hz) and gain (dB) of the peak of the response, by two grids around f0."""
    f0, q, _ = natural_frequency(filter, code)
    matrix, inputs = state_space(filter, code)
    span = 4 * f0 / q
    offsets = np.linspace(-1.0, 1.0, points)
    for _ in range(2):
        grid = f0[..., None] + span[..., None] * offsets
        magnitude = np.abs(_response(filter, matrix, inputs["input"], grid))
        best = np.argmax(magnitude, axis=-1)
        if np.any((best == 0) | (best == points - 1)):
            raise ModelError("the response peak is outside the search span")
        f0 = np.take_along_axis(grid, best[..., None], axis=-1)[..., 0]
        span = 2 * span / (points - 1)
    peak = np.take_along_axis(magnitude, best[..., None], axis=-1)[..., 0]
    return f0, 20 * np.log10(peak)


def _tone(amplitude_v, frequency_hz, clock_hz, cycles):
    instants = (np.arange(cycles) + INPUT_FRACTION) / clock_hz
    return amplitude_v * np.sin(2 * np.pi * frequency_hz * instants)


def tone_samples(filter, code, amplitude_v, frequency_hz, cycles):
    """Bandpass output held late in p1 of cycles 0 to cycles - 1, from zero state.

    The input is amplitude_v sin(2 pi f t), with t = 0 at the rising clock edge that starts p1 of
    cycle 0, and cin samples it at the end of every p1.
    """
    if cycles < 1:
        raise ModelError("at least one cycle")
    k = coefficients(filter, code)
    shape = np.broadcast_shapes(filter.shape, np.shape(code))
    vin = _tone(amplitude_v, frequency_hz, filter.clock_hz, cycles)
    bp, lp = np.zeros(shape), np.zeros(shape)
    held = np.empty(shape + (cycles,))
    for cycle in range(cycles):
        held[..., cycle] = bp
        bp, lp = step(filter, k, bp, lp, vin[cycle])
    return held


@dataclasses.dataclass(frozen=True)
class Calibration:
    code: np.ndarray
    cal_low: np.ndarray
    cal_high: np.ndarray
    cycles: np.ndarray


def calibrate(filter, trip_error_v, amplitude_v=0.1, frequency_hz=100e3, threshold_v=0.4, start_cycles=0):
    """Successive-approximation trim search of pocband_cal in the time domain.

    The tone starts from zero state at cycle 0 and the search at start_cycles, with the reset code in
    between. Each trial sets its code for WAIT_CYCLES and then strobes the comparator late in p1 for
    WINDOW_CYCLES. The synchroniser adds SYNC_CYCLES, and strobes count from the third of a window on.
    A strobe finds the output above when the held bandpass output exceeds threshold_v plus the trip
    error. A search that ends at code 0 runs a fifth trial at code 0, which decides cal_high, and one
    that keeps code 15 sets cal_low. Draws run side by side on the leading axis.
    """
    trip = np.asarray(trip_error_v, dtype=float)
    if not np.all(np.isfinite(trip)):
        raise ModelError("trip error: not finite")
    shape = np.broadcast_shapes(filter.shape, trip.shape)
    limit = threshold_v + np.broadcast_to(trip, shape)
    total = start_cycles + 5 * TRIAL_CYCLES
    vin = _tone(amplitude_v, frequency_hz, filter.clock_hz, total)

    bp, lp = np.zeros(shape), np.zeros(shape)
    cycle = 0

    def run(code, cycles, window=None):
        nonlocal bp, lp, cycle
        k = coefficients(filter, code)
        above = np.zeros(shape, dtype=bool)
        for index in range(cycles):
            if window is not None and window[0] <= index < window[1]:
                above |= bp > limit
            bp, lp = step(filter, k, bp, lp, vin[cycle])
            cycle += 1
        return above

    # counted strobes, by cycle within a trial
    counted = (WAIT_CYCLES + SKIP_CYCLES, WAIT_CYCLES + WINDOW_CYCLES)

    if start_cycles:
        run(np.full(shape, RESET_CODE), start_cycles)

    code = np.full(shape, 8)
    for bit in range(3, -1, -1):
        above = run(code, TRIAL_CYCLES, counted)
        kept = np.where(above, code & ~(1 << bit), code)
        code = kept | (1 << (bit - 1)) if bit else kept

    # fifth trial at code 0
    fifth = code == 0
    cal_high = np.zeros(shape, dtype=bool)
    if np.any(fifth):
        cal_high = run(code, TRIAL_CYCLES, counted) & fifth
    cal_low = code == 15
    cycles = np.where(fifth, 5, 4) * TRIAL_CYCLES
    return Calibration(code=code, cal_low=cal_low, cal_high=cal_high, cycles=cycles)


@dataclasses.dataclass(frozen=True)
class OtaNoise:
    """Output noise of each OTA from .noise, as variances in V^2 of the differential output.

    integrate1 and integrate2 cover the whole band in the phase where each OTA integrates, and
    hold1_band the band of interest at the output of OTA1 while it holds.
    """

    integrate1: float
    integrate2: float
    hold1_band: float

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = _positive(field.name, getattr(self, field.name))
            if value.ndim:
                raise ModelError(f"{field.name}: one value")
            object.__setattr__(self, field.name, float(value))


@dataclasses.dataclass(frozen=True)
class NoiseEstimate:
    ktc_uvrms: float
    ota_uvrms: float
    total_uvrms: float


def output_noise(filter, code, temperature_c, ota, band_hz=(10e3, 1e6), points=200001):
    """Estimate of the differential output noise in uVrms over band_hz.

    This is an estimate, because ngspice has no periodic noise analysis: every sampling capacitor
    leaves kT/C of charge on both sides in both phases, and each OTA leaves the noise that its own
    .noise gives at the end of its integrating phase. That noise, referred to the virtual ground by the
    feedback factor, stays on the sampling capacitors of its own integrator and is carried to the other
    integrator by the capacitor that samples the output. The held output is taken as a sampled
    sequence, and OTA1's noise while it holds is added over the band as .noise gives it.
    """
    if np.ndim(filter.c1) != 0 or np.ndim(code) != 0:
        raise ModelError("the noise estimate takes one filter and one code")
    low, high = band_hz
    if not 0 < low < high < filter.clock_hz / 2:
        raise ModelError(f"band {band_hz} outside 0 to half the clock")
    kelvin = temperature_c + 273.15
    if not kelvin > 0:
        raise ModelError(f"temperature {temperature_c} C")

    k = coefficients(filter, code)
    matrix, inputs = state_space(filter, code)
    frequencies = np.linspace(low, high, points)
    z = np.exp(2j * np.pi * frequencies / filter.clock_hz)
    into1 = _to_bandpass(matrix, inputs["int1"], z)
    into2 = _to_bandpass(matrix, inputs["int2"], z)

    # kT/C: two sides and two phases
    switched1 = k["cin"] + filter.cs2 + filter.cs3
    ktc = 4 * BOLTZMANN * kelvin * (switched1 * np.abs(into1) ** 2 + filter.cs1 * np.abs(into2) ** 2)

    # each OTA's sample, referred to its virtual ground
    beta1 = filter.c1 / (filter.c1 + filter.cp1 + switched1)
    beta2 = filter.c2 / (filter.c2 + filter.cp2 + filter.cs1)
    from1 = switched1 * into1 + filter.cs1 * (filter.c1 + filter.cp1) / filter.c1 * z * into2
    from2 = filter.cs1 * into2 - filter.cs3 * (filter.c2 + filter.cp2) / filter.c2 * into1
    sampled = (beta1 ** 2 * ota.integrate1 * np.abs(from1) ** 2
               + beta2 ** 2 * ota.integrate2 * np.abs(from2) ** 2)

    # one-sided density of a sequence at the clock rate
    def band_power(density):
        values = 2 / filter.clock_hz * density
        return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(frequencies)))

    ktc_power = band_power(ktc)
    ota_power = band_power(sampled) + ota.hold1_band
    return NoiseEstimate(
        ktc_uvrms=1e6 * np.sqrt(ktc_power),
        ota_uvrms=1e6 * np.sqrt(ota_power),
        total_uvrms=1e6 * np.sqrt(ktc_power + ota_power),
    )
