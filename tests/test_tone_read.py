import os
import subprocess
import sys

import numpy as np
import pytest

import synthetic
import tone_read

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "tools", "tone_read.py")


def gain(**kwargs):
    return tone_read.gain_db(synthetic.tone(**kwargs))


def test_known_gain():
    assert gain(gain=4.0) == pytest.approx(20 * np.log10(4.0), abs=0.01)


def test_half_the_gain_is_6_db_lower():
    assert gain(gain=2.0) == pytest.approx(gain(gain=4.0) - 6.02, abs=0.01)


def test_offset_is_ignored():
    assert gain(offset=0.05) == pytest.approx(gain(), abs=0.01)


@pytest.mark.parametrize("shift", [-1e-6, 1e-6])
def test_start_shift_of_one_microsecond(shift):
    assert gain(start=2e-6 + shift) == pytest.approx(gain(), abs=0.01)


def test_gain_below_unity_is_negative():
    assert gain(gain=0.5) == pytest.approx(-6.02, abs=0.01)


def test_short_run_fails():
    with pytest.raises(tone_read.MeasurementError):
        gain(cycles=100)


def test_settling_tone_reads_the_settled_gain():
    assert gain(ringing=1.0, cycles=900) == pytest.approx(12.04, abs=0.01)


def test_settling_tone_is_not_read_at_its_last_period():
    table = synthetic.tone(ringing=1.0, cycles=900)
    assert tone_read.last_period_gain_db(table) < 11.5


def test_settling_tone_of_half_the_gain():
    assert gain(gain=2.0, ringing=1.0, cycles=900) == pytest.approx(6.02, abs=0.01)


def test_ringing_from_above_and_below_agree():
    assert gain(ringing=0.8, cycles=900) == pytest.approx(gain(ringing=-0.8, cycles=900), abs=0.01)


def test_growing_output_fails():
    with pytest.raises(tone_read.MeasurementError):
        gain(ringing=1.0, q=-16.0, cycles=900)


def test_too_few_periods_fail():
    with pytest.raises(tone_read.MeasurementError):
        gain(start=60e-6, cycles=800)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


def test_script_prints_gain(tmp_path):
    synthetic.write_table(tmp_path / "tone.txt", synthetic.tone())
    result = run_script(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(figures["gain_db"]) == pytest.approx(12.04, abs=0.01)


def test_missing_file_fails(tmp_path):
    assert run_script(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    source = os.path.join(HERE, "cases", "garbled_table.txt")
    (tmp_path / "tone.txt").write_text(open(source).read())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
