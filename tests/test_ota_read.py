import os
import subprocess
import sys

import pytest

import ota_read
from waveform import MeasurementError

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "tools", "ota_read.py")
CASE = os.path.join(HERE, "cases", "ota_loops.txt")


def lines():
    with open(CASE) as handle:
        return handle.read().splitlines()


def measured(tmp_path, text):
    path = tmp_path / "loops.txt"
    path.write_text("\n".join(text) + "\n")
    return ota_read.measure(str(path))


def test_known_figures():
    figures = ota_read.measure(CASE)
    assert figures["int1_pm_p1_deg"] == 66.0
    assert figures["int1_pm_p2_deg"] == 63.0
    assert figures["int2_pm_p2_deg"] == 69.0
    assert figures["int1_pm_bare_deg"] == 63.0
    assert figures["int1_pm_loaded_deg"] == 64.5
    assert figures["int1_pm_deg"] == 63.0
    assert figures["int2_pm_deg"] == 69.0
    assert figures["int1_cm_pm_deg"] == 79.0
    assert figures["int2_cm_pm_p1_deg"] == 82.0
    assert figures["int1_gain_db"] == 61.0
    assert figures["int2_gain_db"] == 60.0
    assert figures["int1_cm_err_mv"] == -2.5
    assert figures["int2_cm_err_mv"] == -4.0


def test_rows_in_any_order(tmp_path):
    text = lines()
    figures = measured(tmp_path, [text[0]] + text[:0:-1])
    assert figures == ota_read.measure(CASE)


def test_lowest_margin_in_either_row(tmp_path):
    text = lines()
    first = text[1].split()
    second = text[2].split()
    first[2], second[2] = second[2], first[2]
    figures = measured(tmp_path, [text[0], " ".join(first), " ".join(second)] + text[3:])
    assert figures["int1_pm_p1_deg"] == 63.0
    assert figures["int1_pm_p2_deg"] == 64.5


def test_common_mode_error_keeps_its_sign(tmp_path):
    text = lines()
    rows = [line.split() for line in text[1:]]
    for row, error in zip(rows, ["3.0", "-1.0", "0.5", "-2.0"]):
        row[8] = error
    assert measured(tmp_path, [text[0]] + [" ".join(row) for row in rows])["int1_cm_err_mv"] == 3.0
    for row, error in zip(rows, ["-3.0", "1.0", "0.5", "2.0"]):
        row[8] = error
    assert measured(tmp_path, [text[0]] + [" ".join(row) for row in rows])["int1_cm_err_mv"] == -3.0


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        ota_read.measure(str(tmp_path / "loops.txt"))


def test_failed_measure_fails(tmp_path):
    text = lines()
    text[2] = text[2].replace("63.0", "$pm1_12")
    with pytest.raises(MeasurementError, match="not a number"):
        measured(tmp_path, text)


def test_missing_state_fails(tmp_path):
    with pytest.raises(MeasurementError, match="four"):
        measured(tmp_path, lines()[:-1])


def test_repeated_state_fails(tmp_path):
    text = lines()
    with pytest.raises(MeasurementError, match="twice"):
        measured(tmp_path, text[:-1] + [text[1]])


def test_short_row_fails(tmp_path):
    text = lines()
    text[3] = " ".join(text[3].split()[:-1])
    with pytest.raises(MeasurementError, match="fields"):
        measured(tmp_path, text)


def test_wrong_header_fails(tmp_path):
    text = lines()
    text[0] = text[0].replace("int1_pm int2_pm", "int2_pm int1_pm")
    with pytest.raises(MeasurementError, match="header"):
        measured(tmp_path, text)


def test_script_prints_figures_and_fails_without_input(tmp_path):
    (tmp_path / "loops.txt").write_text(open(CASE).read())
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0
    assert "int1_pm_deg = 63" in result.stdout
    os.remove(tmp_path / "loops.txt")
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 1
