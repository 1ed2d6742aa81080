"""Model against transistors: a tone at f0 from one p1 edge, output amplitude at cycle 300."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, HERE)

from amplitude_read import CLOCK_HZ, TONE_HZ, amplitude_at_cycle  # noqa: E402
from waveform import MeasurementError, held_samples, read_table, report, to_db  # noqa: E402

import bench  # noqa: E402
import blocks  # noqa: E402
import pocband_model  # noqa: E402

TEMPLATE = os.path.join(HERE, "agree_tone.spice")
TONE_START_S = 10e-9 + 96 / CLOCK_HZ
AMPLITUDE_V = 0.1
READ_CYCLE = 300
RUN_CYCLES = 342
CODE = 2
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)


def inline(path):
    """A deck with every .include $ROOT/... replaced by the file it names, $ROOT resolved."""
    lines = []
    for line in open(path).read().splitlines():
        match = re.match(r"\.include\s+\$ROOT/(\S+)", line)
        if match:
            lines += inline(os.path.join(ROOT, match.group(1))).splitlines()
        else:
            lines.append(line.replace("$ROOT", ROOT))
    return "\n".join(lines) + "\n"


def write_deck(folder):
    title, body = inline(TEMPLATE).split("\n", 1)
    header = open(os.environ["SIGNOFF_HEADER"]).read()
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"{title}\n{header}\n.include {netlist}\n{body}")


def simulate(folder):
    with open(os.path.join(folder, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = open(os.path.join(folder, "run.log")).read()
    if status.returncode != 0 or ERROR_LINE.search(text):
        raise MeasurementError(f"{folder}/run.log: the simulation failed")
    return read_table(os.path.join(folder, "agree.txt"), ["clk", "bp", "in"])


def tone_cycles(table):
    """Output held late in p1 of each clock cycle, from the cycle in which the tone starts."""
    instants, output = held_samples(table, "clk", "bp")
    first = np.searchsorted(instants, TONE_START_S)
    if first == 0 or abs(instants[first] - TONE_START_S - 0.4 / CLOCK_HZ) > 5e-9:
        raise MeasurementError("no clock cycle starts with the tone")
    return output[first:]


def transistor_amplitude(folder):
    folder = os.path.join(folder, "tone")
    os.makedirs(folder, exist_ok=True)
    write_deck(folder)
    return amplitude_at_cycle(tone_cycles(simulate(folder)), READ_CYCLE)


def model_amplitude():
    filter_ = bench.nominal_filter(blocks.Corner.from_environment())
    samples = pocband_model.tone_samples(filter_, CODE, AMPLITUDE_V, TONE_HZ, RUN_CYCLES)
    return amplitude_at_cycle(samples, READ_CYCLE)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistor = pool.submit(transistor_amplitude, folder)
        model = model_amplitude()
        transistor = transistor.result()
    error = to_db(transistor / model)
    report({
        "transistor_mv": transistor * 1e3,
        "model_mv": model * 1e3,
        "error_signed_db": error,
        "error_db": abs(error),
    })


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, blocks.BlockError, pocband_model.ModelError) as failure:
        print(f"measurement failed: {failure}", file=sys.stderr)
        sys.exit(1)
