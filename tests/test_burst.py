import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import burst  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "burst.py"


def record(recover_at, gain_before, gain_after, stop=4e-6, step=0.1e-9):
    """Node tone and an output whose gain steps from gain_before to gain_after at recover_at."""
    time = np.arange(0, stop + step / 2, step)
    node = 1e-3 * np.sin(2 * math.pi * 123e6 * time)
    gain = np.where(time < recover_at, gain_before, gain_after)
    return time, node, gain * node


def test_step_in_gain_is_timed():
    time, node, output = record(2.5e-6, 10.0, 80.0)
    recovery_s, gain_db = burst.recovery(time, node, output, release=2e-6)
    assert recovery_s == pytest.approx(0.5e-6, abs=2 * burst.WINDOW)
    assert gain_db == pytest.approx(20 * math.log10(80), abs=0.01)


def test_recovery_from_above_is_timed_too():
    time, node, output = record(3.0e-6, 400.0, 80.0)
    recovery_s, _ = burst.recovery(time, node, output, release=2e-6)
    assert recovery_s == pytest.approx(1.0e-6, abs=2 * burst.WINDOW)


def test_gain_within_tolerance_is_at_once():
    time, node, output = record(2.5e-6, 75.0, 80.0)
    recovery_s, _ = burst.recovery(time, node, output, release=2e-6)
    assert recovery_s == pytest.approx(0, abs=1e-12)


def test_unsettled_run_fails():
    time, node, output = record(3.85e-6, 10.0, 80.0)
    with pytest.raises(ValueError):
        burst.recovery(time, node, output, release=2e-6)


def test_short_run_fails():
    time, node, output = record(2.1e-6, 10.0, 80.0, stop=2.2e-6)
    with pytest.raises(ValueError):
        burst.recovery(time, node, output, release=2e-6)


def burst_node(blanked_peak, released_peak, step=0.1e-9):
    time = np.arange(0, 3e-6 + step / 2, step)
    level = np.where(time < burst.RELEASE, blanked_peak, released_peak)
    return time, level * np.sin(2 * math.pi * 123e6 * time)


def test_blanked_peak_is_read_before_the_release_only():
    time, node = burst_node(0.1, 0.3)
    assert burst.blanked_peak(time, node) == pytest.approx(0.1, rel=1e-3)
    time, node = burst_node(0.3, 0.1)
    assert burst.blanked_peak(time, node) == pytest.approx(0.3, rel=1e-3)


def test_record_starting_after_the_blanking_fails():
    time, node = burst_node(0.1, 0.1)
    late = time > burst.RELEASE / 2
    with pytest.raises(ValueError):
        burst.blanked_peak(time[late], node[late])


def test_alpha_after_is_node_over_emf():
    time = np.arange(0, 3e-6, 0.1e-9)
    emf = 5e-6 * np.sin(2 * math.pi * 123e6 * time)
    node = np.where(time < 1e-6, 3.0, 150.0) * 5e-6 * np.cos(2 * math.pi * 123e6 * time)
    assert burst.alpha_after(time, node, emf) == pytest.approx(150, rel=2e-3)
    assert burst.alpha_after(time, emf, node) == pytest.approx(1 / 150, rel=2e-3)


def test_alpha_after_without_emf_fails():
    time = np.arange(0, 3e-6, 0.1e-9)
    node = 1e-3 * np.sin(2 * math.pi * 123e6 * time)
    with pytest.raises(ValueError):
        burst.alpha_after(time, node, np.zeros_like(time))


def test_missing_record_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "burst" in result.stderr


def test_garbled_record_fails(tmp_path):
    (tmp_path / "burst.txt").write_text("0 1 0 1 0\n" * 40)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
