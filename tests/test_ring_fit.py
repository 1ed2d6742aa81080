import os
import subprocess
import sys

import numpy as np
import pytest

import ring_fit
import synthetic
from waveform import MeasurementError

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "tools", "ring_fit.py")


def measured(tmp_path, **kwargs):
    path = tmp_path / "ring.txt"
    synthetic.write_table(path, synthetic.ring(**kwargs))
    return ring_fit.measure(str(path))


def test_known_ring(tmp_path):
    figures = measured(tmp_path)
    assert figures["f0_khz"] == pytest.approx(100.0, rel=1e-3)
    assert figures["q"] == pytest.approx(16.0, rel=1e-2)


def test_other_frequency_and_q(tmp_path):
    figures = measured(tmp_path, f0=98.5e3, q=12.0)
    assert figures["f0_khz"] == pytest.approx(98.5, rel=1e-3)
    assert figures["q"] == pytest.approx(12.0, rel=1e-2)


def test_offset_does_not_move_f0(tmp_path):
    figures = measured(tmp_path, offset=0.02)
    assert figures["f0_khz"] == pytest.approx(100.0, rel=1e-3)


def test_low_q_is_corrected_for_damping(tmp_path):
    # at Q = 2 the damped frequency is 3 % below f0
    figures = measured(tmp_path, q=2.0)
    assert figures["f0_khz"] == pytest.approx(100.0, rel=2e-3)


def test_growing_ring_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measured(tmp_path, q=-16.0)


def test_startup_takes_the_slowest_signal(tmp_path):
    bias_late = measured(tmp_path, bias_settle=6e-6, cm_settle=2e-6)
    cm_late = measured(tmp_path, bias_settle=2e-6, cm_settle=6e-6)
    for figures in (bias_late, cm_late):
        assert figures["startup_us"] == pytest.approx(6.0, abs=0.15)


def test_not_settled_before_step_leaves_startup_out(tmp_path):
    figures = measured(tmp_path, cm_settle=25e-6)
    assert "startup_us" not in figures
    assert figures["f0_khz"] == pytest.approx(100.0, rel=1e-3)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    synthetic.write_table(tmp_path / "ring.txt", synthetic.ring())
    result = run_script(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["f0_khz"]) == pytest.approx(100.0, rel=1e-3)


def test_script_names_an_unsettled_startup(tmp_path):
    synthetic.write_table(tmp_path / "ring.txt", synthetic.ring(cm_settle=25e-6))
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert "startup_us" not in result.stdout
    assert "startup_us not measured" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("case", ["garbled_table.txt", "header_only.txt", "missing_column.txt"])
def test_garbled_file_fails(tmp_path, case):
    source = os.path.join(HERE, "cases", case)
    (tmp_path / "ring.txt").write_text(open(source).read())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
