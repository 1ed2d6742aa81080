import os
import subprocess
import sys

import pytest

import cm_read
import synthetic
from waveform import MeasurementError

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "tools", "cm_read.py")
CASES = os.path.join(HERE, "cases")


def measured(tmp_path, table):
    path = tmp_path / "cm.txt"
    synthetic.write_table(path, table)
    return cm_read.measure(str(path))


def test_known_offsets_in_each_phase(tmp_path):
    figures = measured(tmp_path, synthetic.common_modes())
    assert figures["bp_cm_p1_mv"] == pytest.approx(12.0, abs=0.01)
    assert figures["bp_cm_p2_mv"] == pytest.approx(8.0, abs=0.01)
    assert figures["lp_cm_p1_mv"] == pytest.approx(6.0, abs=0.01)
    assert figures["lp_cm_p2_mv"] == pytest.approx(-2.0, abs=0.01)
    assert figures["swing_mv"] == pytest.approx(250.0, rel=0.01)


def test_offsets_are_taken_against_vcm(tmp_path):
    figures = measured(tmp_path, synthetic.common_modes(vcm=0.81))
    assert figures["bp_cm_p1_mv"] == pytest.approx(12.0, abs=0.01)


def test_worst_keeps_the_sign_in_either_order(tmp_path):
    table = synthetic.common_modes(bp_p1=0.003)
    late = table["time"] > table["time"][-1] - 4e-6
    early_half = late & (table["time"] < table["time"][-1] - 2e-6)
    table["bpcm"] = table["bpcm"] - 0.010 * early_half
    assert measured(tmp_path, table)["bp_cm_p1_mv"] == pytest.approx(-7.0, abs=0.01)

    table = synthetic.common_modes(bp_p1=-0.003)
    table["bpcm"] = table["bpcm"] + 0.010 * early_half
    assert measured(tmp_path, table)["bp_cm_p1_mv"] == pytest.approx(7.0, abs=0.01)


def test_only_the_last_cycles_count(tmp_path):
    table = synthetic.common_modes()
    table["bpcm"] = table["bpcm"] + 0.050 * (table["time"] < 10e-6)
    assert measured(tmp_path, table)["bp_cm_p1_mv"] == pytest.approx(12.0, abs=0.01)


def test_short_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measured(tmp_path, synthetic.common_modes(cycles=40))


def test_missing_column_fails(tmp_path):
    table = synthetic.common_modes()
    del table["vcm"]
    with pytest.raises(MeasurementError):
        measured(tmp_path, table)


def test_garbled_table_fails():
    with pytest.raises(MeasurementError):
        cm_read.measure(os.path.join(CASES, "garbled_table.txt"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        cm_read.measure(str(tmp_path / "cm.txt"))


def test_script_prints_figures(tmp_path):
    synthetic.write_table(tmp_path / "cm.txt", synthetic.common_modes())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["lp_cm_p2_mv"]) == pytest.approx(-2.0, abs=0.01)


def test_script_fails_without_its_table(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
