import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import tolerance  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model", "tolerance.py")


def window(low, high):
    return lambda found, knob, offset: 100.0 if low - 1e-9 <= offset <= high + 1e-9 else 98.5


def test_edges_of_a_known_window(monkeypatch):
    monkeypatch.setattr(tolerance, "yield_at", window(-0.3, 1.2))
    assert tolerance.edge(None, "frequency", 1) == pytest.approx(1.2)
    assert tolerance.edge(None, "frequency", -1) == pytest.approx(-0.3)


def test_edges_keep_their_side(monkeypatch):
    monkeypatch.setattr(tolerance, "yield_at", window(-1.2, 0.3))
    assert tolerance.edge(None, "amplitude", 1) == pytest.approx(0.3)
    assert tolerance.edge(None, "amplitude", -1) == pytest.approx(-1.2)


def test_no_step_holds(monkeypatch):
    monkeypatch.setattr(tolerance, "yield_at", window(0, 0))
    assert tolerance.edge(None, "threshold", 1) == 0.0


def test_search_stops_at_its_limit(monkeypatch):
    monkeypatch.setattr(tolerance, "yield_at", window(-50, 50))
    assert tolerance.edge(None, "threshold", 1) == pytest.approx(tolerance.LIMIT_PCT)


def test_missing_run_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr
