"""Synthetic wrdata tables with known answers for the measurement tests."""

import numpy as np

FS = 8e6
POINTS_PER_CYCLE = 20


def clock(time, vdd=1.8):
    half_cycles = np.floor(time * FS * 2 + 1e-6)
    return np.where(half_cycles % 2 == 0, vdd, 0.0)


def time_grid(cycles):
    return np.arange(int(cycles * POINTS_PER_CYCLE) + 1) / (POINTS_PER_CYCLE * FS)


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<16}" for name in names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")


def ring(f0=100e3, q=16.0, t_step=20e-6, cycles=460, offset=0.0, amplitude=0.05,
         bias_settle=2e-6, cm_settle=3e-6, lp_settle=1e-6):
    time = time_grid(cycles)
    w0 = 2 * np.pi * f0
    sigma = w0 / (2 * q)
    wd = np.sqrt(w0 ** 2 - sigma ** 2)
    after = np.clip(time - t_step, 0, None)
    bp = np.where(time > t_step, amplitude * np.exp(-sigma * after) * np.sin(wd * after), 0.0) + offset

    def settling(t_settle, final, start):
        return np.where(time < t_settle, start + (final - start) * time / t_settle, final)

    return {
        "time": time,
        "clk": clock(time),
        "bp": bp,
        "in": np.where(time > t_step, 0.1, 0.0),
        "bpcm": settling(cm_settle, 0.9, 0.0),
        "lpcm": settling(lp_settle, 0.9, 0.0),
        "vbn": settling(bias_settle, 0.6, 0.0),
    }


def tone(gain=4.0, start=2e-6, cycles=1200, offset=0.0, source_amplitude=0.1, ringing=0.0, q=16.0,
         f0=100.2e3):
    """Tone switched on at start, with a natural mode of f0 and q that decays from ringing times the
    settled amplitude."""
    time = time_grid(cycles)
    w = 2 * np.pi * 100e3
    running = time > start
    envelope = np.where(running, 1.0, 0.0)
    after = np.clip(time - start, 0, None)
    source = source_amplitude * np.sin(w * after) * envelope
    settled = gain * source_amplitude * np.sin(w * after + 0.3)
    w0 = 2 * np.pi * f0
    sigma = w0 / (2 * q)
    natural = -ringing * gain * source_amplitude * np.exp(-sigma * after) * np.sin(w0 * after + 0.3)
    output = (settled + natural) * envelope + offset
    return {"time": time, "clk": clock(time), "bp": output, "in": source}


def common_modes(cycles=240, vcm=0.9, bp_p1=0.012, bp_p2=0.008, lp_p1=0.006, lp_p2=-0.002,
                 amplitude=0.25):
    """Output common modes at fixed offsets from vcm in each half of the clock cycle, with a tone on
    the bandpass output."""
    time = time_grid(cycles)
    clk = clock(time)
    high = clk > 0
    return {
        "time": time,
        "clk": clk,
        "bp": amplitude * np.sin(2 * np.pi * 100e3 * time),
        "bpcm": vcm + np.where(high, bp_p1, bp_p2),
        "lpcm": vcm + np.where(high, lp_p1, lp_p2),
        "vcm": np.full_like(time, vcm),
    }
