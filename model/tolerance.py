"""How far the calibration tone and the threshold may be off while the calibrated yield holds.

Reads the blocks of a model bench run (blocks.json in its folder) and reruns the Monte Carlo of
that run with one of tone frequency, tone amplitude or threshold moved at a time.
"""

import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402

YIELD_PCT = 99.0
STEP_PCT = 0.1
LIMIT_PCT = 5.0
NOMINAL = {"frequency": bench.TONE_HZ, "amplitude": bench.TONE_V, "threshold": bench.THRESHOLD_V}
KEYWORDS = {"frequency": "frequency_hz", "amplitude": "amplitude_v", "threshold": "threshold_v"}


def yield_at(found, knob, offset_pct):
    value = NOMINAL[knob] * (1 + offset_pct / 100)
    return bench.calibrated_yield(bench.monte_carlo(found, **{KEYWORDS[knob]: value}))


def edge(found, knob, direction):
    """Largest offset in steps of STEP_PCT, in one direction, at which the yield still holds."""
    steps = round(LIMIT_PCT / STEP_PCT)
    held = 0.0
    for step in range(1, steps + 1):
        offset = direction * step * STEP_PCT
        if yield_at(found, knob, offset) < YIELD_PCT:
            return held
        held = offset
    return held


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: tolerance.py MODEL_RUN_FOLDER")
    path = os.path.join(sys.argv[1], "blocks.json")
    if not os.path.isfile(path):
        sys.exit(f"tolerance: {path}: no such file")
    found = bench.read_blocks(path)
    start = time.time()
    base = bench.calibrated_yield(bench.monte_carlo(found))
    if base < YIELD_PCT:
        sys.exit(f"tolerance: the nominal yield is {base:.1f} %, under {YIELD_PCT} %")
    print(f"nominal yield {base:.1f} % of {bench.DRAWS} draws, seed {bench.DRAW_SEED}")
    print()
    print("| Quantity | Nominal | Low side | High side |")
    print("|---|---|---|---|")
    units = {"frequency": (1e-3, "kHz"), "amplitude": (1e3, "mV"), "threshold": (1e3, "mV")}
    for knob in ("frequency", "amplitude", "threshold"):
        low, high = edge(found, knob, -1), edge(found, knob, 1)
        scale, unit = units[knob]
        nominal = NOMINAL[knob] * scale
        print(f"| {knob} | {nominal:g} {unit} | {low:+.1f} % | {high:+.1f} % |")
    print()
    print(f"steps of {STEP_PCT} %, searched to {LIMIT_PCT} %, {time.time() - start:.0f} s")


if __name__ == "__main__":
    main()
