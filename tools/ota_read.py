"""Loop margins, gain and common-mode error of both integrators from the ota and swing benches."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasurementError, report, run, worst  # noqa: E402

COLUMNS = ["load", "state", "int1_pm", "int2_pm", "int1_cm_pm", "int2_cm_pm", "int1_gain", "int2_gain",
           "int1_cm_err", "int2_cm_err", "int1_ugf", "int2_ugf", "int1_cm_ugf", "int2_cm_ugf"]
LOADS = {1: "bare", 2: "loaded"}
PHASES = {1: "p1", 2: "p2"}


def read_loops(path):
    """One row a load and phase, keyed by (load, state)."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise MeasurementError(f"{path}: header is not {' '.join(COLUMNS)}")
    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: values that are not finite")
        key = (int(values[0]), int(values[1]))
        if key in rows:
            raise MeasurementError(f"{path}:{number}: load {key[0]} state {key[1]} given twice")
        rows[key] = dict(zip(COLUMNS, values))
    missing = [key for key in ((load, state) for load in LOADS for state in PHASES) if key not in rows]
    if missing or len(rows) != len(LOADS) * len(PHASES):
        raise MeasurementError(f"{path}: loads and states {sorted(rows)} are not the four expected")
    return rows


def measure(path):
    rows = read_loops(path)
    figures = {}
    for block in ("int1", "int2"):
        for state, phase in PHASES.items():
            figures[f"{block}_pm_{phase}_deg"] = min(rows[load, state][f"{block}_pm"] for load in LOADS)
            figures[f"{block}_cm_pm_{phase}_deg"] = min(rows[load, state][f"{block}_cm_pm"] for load in LOADS)
        for load, name in LOADS.items():
            figures[f"{block}_pm_{name}_deg"] = min(rows[load, state][f"{block}_pm"] for state in PHASES)
        every = list(rows.values())
        figures[f"{block}_pm_deg"] = min(row[f"{block}_pm"] for row in every)
        figures[f"{block}_cm_pm_deg"] = min(row[f"{block}_cm_pm"] for row in every)
        figures[f"{block}_gain_db"] = min(row[f"{block}_gain"] for row in every)
        figures[f"{block}_cm_err_mv"] = worst([row[f"{block}_cm_err"] for row in every])
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    report(measure(os.path.join(folder, "loops.txt")))


if __name__ == "__main__":
    run(main)
