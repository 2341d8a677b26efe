import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import slicer  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "slicer.py"
VDD = 1.8
FREQUENCIES = {"low_if_small": 0.5e6, "low_if_large": 0.5e6, "high_if_small": 16e6, "high_if_large": 16e6}


def case(freq, stop, delay=None, step=None, invert=False, scale=1):
    """The IF sine as the deck drives it (phase -90 degrees, so that its upward crossings sit a
    quarter period after each whole microsecond) and a clock high while the sine, delayed, is positive."""
    period = 1 / freq
    step = step or period / 400
    delay = period / 20 if delay is None else delay
    time = np.arange(0, stop, step)
    vid = 0.03 * np.sin(2 * math.pi * freq * time - math.pi / 2)
    high = np.sin(2 * math.pi * freq * scale * (time - delay) - math.pi / 2) > 0
    clock = np.where(high != invert, VDD, 0.0)
    return time, vid, clock, np.full_like(time, VDD)


def errors(time, vid, clock, supply):
    return slicer.edge_errors(time, vid, clock, supply, slicer.COUNT_START_S)


def test_clean_clock_has_no_errors():
    assert errors(*case(0.5e6, 8.05e-6))[0] == 0
    count, periods = errors(*case(16e6, 3.05e-6))
    assert count == 0
    assert periods == 16


def test_polarity_and_lag_under_a_quarter_period_are_not_errors():
    assert errors(*case(16e6, 3.05e-6, invert=True))[0] == 0
    assert errors(*case(16e6, 3.05e-6, delay=-3e-9))[0] == 0
    assert errors(*case(16e6, 3.05e-6, delay=14e-9))[0] == 0


def test_double_edge_counts_two():
    time, vid, clock, supply = case(0.5e6, 8.05e-6)
    crossing = 4.5e-6 + 1e-7
    glitch = (time > crossing + 10e-9) & (time < crossing + 30e-9)
    clock[glitch] = VDD - clock[glitch]
    assert errors(time, vid, clock, supply)[0] == 2


def test_missed_period_counts_two():
    time, vid, clock, supply = case(16e6, 3.05e-6)
    gone = (time > 2.2e-6) & (time < 2.2625e-6)
    clock[gone] = 0
    assert errors(time, vid, clock, supply)[0] == 2


def test_clock_at_twice_or_half_the_if_fails_the_count():
    count, periods = errors(*case(16e6, 3.05e-6, scale=2))
    assert count == 2 * periods
    assert errors(*case(16e6, 3.05e-6, scale=0.5))[0] >= periods


def test_stuck_clock_counts_every_period():
    time, vid, clock, supply = case(0.5e6, 8.05e-6)
    clock[:] = 0
    count, periods = errors(time, vid, clock, supply)
    assert count == 2 * periods


def test_too_short_a_count_fails():
    with pytest.raises(ValueError):
        errors(*case(0.5e6, 7.9e-6))


def write(folder, broken=None):
    for name, freq in FREQUENCIES.items():
        time, vid, clock, supply = case(freq, 8.05e-6 if freq < 1e6 else 3.05e-6)
        if name == broken:
            clock[:] = 0
        with open(folder / f"slicer_{name}.txt", "w") as handle:
            for row in range(len(time)):
                handle.write(f" {time[row]:.12e} {vid[row]:.12e} {time[row]:.12e} {clock[row]:.12e}"
                             f" {time[row]:.12e} {supply[row]:.12e}\n")


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}
    return result, values


def test_files_and_total(tmp_path):
    write(tmp_path)
    result, values = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert values["edge_errors"] == 0
    assert values["high_if_large_periods"] == 16


def test_a_stuck_case_counts_in_the_total(tmp_path):
    for broken in ("low_if_small", "high_if_large"):
        write(tmp_path, broken)
        result, values = run(tmp_path)
        assert result.returncode == 0, result.stderr
        assert values["edge_errors"] == 2 * values[f"{broken}_periods"]


def test_missing_case_fails(tmp_path):
    write(tmp_path)
    (tmp_path / "slicer_high_if_small.txt").unlink()
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "slicer:" in result.stderr


def test_garbled_file_fails(tmp_path):
    write(tmp_path)
    path = tmp_path / "slicer_low_if_large.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100][: len(lines[100]) // 2]
    path.write_text("\n".join(lines) + "\n")
    result, _ = run(tmp_path)
    assert result.returncode != 0
