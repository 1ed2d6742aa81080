import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
METER = os.path.join(BENCHES, "supply_charge.inc")

# the resistor takes 2.0 mW at 1.8 V and each pulse 1.1 pC a clock period
RESISTOR_MW = 2.0
PULSE_MW = 1.1e-12 / 125e-9 * 1.8 * 1e3


def power_lines(bench):
    """Supply-charge devices, the window and the power reading, taken from the bench as they stand."""
    lines = open(os.path.join(BENCHES, bench)).read().splitlines()
    devices = [line for line in open(METER).read().splitlines() if line and not line.startswith("*")]
    window = [line for line in lines if re.match(r"\.param tcharge\b", line)]
    analysis = [line for line in lines if line.startswith("tran ")]
    first = next(i for i, line in enumerate(lines) if line.startswith("meas tran x_charge_start"))
    last = next(i for i in range(first, len(lines)) if lines[i].strip() == "end")
    assert len(devices) == 5
    assert len(window) == 1 and len(analysis) == 1
    return window + devices, analysis, lines[first:last + 1]


def run(tmp_path, loads, bench="tone.spice", charge=True):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    devices, analysis, reading = power_lines(bench)
    if not charge:
        devices = [line for line in devices if not line.startswith("fsup")]
    deck = ["supply charge reading", "vsup vdd 0 pwl(0 0 1u 1.8)"] + loads + devices + [
        ".options interp",
        ".control",
    ] + analysis + reading + [".endc", ".end"]
    path = tmp_path / "power.spice"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    found = re.findall(r"^power_mw = (\S+)", result.stdout, re.M)
    return float(found[0]) if found else None, result.stdout


RESISTOR = ["rload vdd 0 1.62k"]
PULSES = ["iload vdd 0 pulse(0 1m 10n 0.1n 0.1n 1n 125n)"]


def test_resistor(tmp_path):
    power, _ = run(tmp_path, RESISTOR)
    assert power == pytest.approx(RESISTOR_MW, rel=0.005)


def test_edge_pulses_between_grid_points(tmp_path):
    power, _ = run(tmp_path, RESISTOR + PULSES)
    assert power == pytest.approx(RESISTOR_MW + PULSE_MW, rel=0.005)


def test_half_the_load(tmp_path):
    power, _ = run(tmp_path, ["rload vdd 0 3.24k"])
    assert power == pytest.approx(RESISTOR_MW / 2, rel=0.005)


def test_no_charge_gives_no_figure(tmp_path):
    power, stdout = run(tmp_path, RESISTOR, charge=False)
    assert power is None
    assert "supply charge not read" in stdout


def test_calibrating_window_of_the_cm_bench(tmp_path):
    power, _ = run(tmp_path, RESISTOR + PULSES, bench="cm.spice")
    assert power == pytest.approx(RESISTOR_MW + PULSE_MW, rel=0.005)
    power, _ = run(tmp_path, ["rload vdd 0 3.24k"], bench="cm.spice")
    assert power == pytest.approx(RESISTOR_MW / 2, rel=0.005)


def test_cm_bench_without_charge_gives_no_figure(tmp_path):
    power, stdout = run(tmp_path, RESISTOR, bench="cm.spice", charge=False)
    assert power is None
    assert "supply charge not read" in stdout
