import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import fourier  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "fourier.py"
CASES = Path(__file__).resolve().parent / "cases"


def write_chain(folder, node_peak, if_peak, step=0.2e-9):
    """A wrdata file as the chain deck writes it: time, node, time, IF, with an LO-like spur."""
    time = np.arange(0, 2e-6 + step / 2, step)
    node = 0.7 + node_peak * np.sin(2 * math.pi * 123e6 * time)
    intermediate = if_peak * np.cos(2 * math.pi * 5e6 * time + 0.3) + 0.01 * np.sin(2 * math.pi * 118e6 * time)
    with open(folder / "chain.txt", "w") as handle:
        for t, a, b in zip(time, node, intermediate):
            handle.write(f" {t:.12e} {a:.12e} {t:.12e} {b:.12e}\n")


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


def test_known_tone_and_gain(tmp_path):
    write_chain(tmp_path, 150e-6, 30e-3)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["node_uv"] == pytest.approx(150, rel=1e-3)
    assert values["if_mv"] == pytest.approx(30, rel=1e-3)
    assert values["conv_gain_db"] == pytest.approx(20 * math.log10(200), abs=0.01)


def test_gain_below_unity_is_negative_db(tmp_path):
    write_chain(tmp_path, 1e-3, 0.5e-3)
    values = figures(run(tmp_path).stdout)
    assert values["conv_gain_db"] == pytest.approx(-6.02, abs=0.01)


def test_other_tones_are_rejected():
    time = np.arange(0, 1e-6 + 0.05e-9, 0.1e-9)
    spurs = np.sin(2 * math.pi * 118e6 * time) + 0.5 * np.sin(2 * math.pi * 113e6 * time)
    assert fourier.tone_amplitude(time, spurs, 123e6, 0, 1e-6) < 1e-3
    tone = 2e-3 * np.sin(2 * math.pi * 123e6 * time)
    assert fourier.tone_amplitude(time, spurs + tone, 123e6, 0, 1e-6) == pytest.approx(2e-3, rel=0.02)


def test_window_outside_data_fails():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(ValueError):
        fourier.tone_amplitude(time, np.zeros_like(time), 5e6, 0.5e-6, 2e-6)


def test_window_of_partial_cycles_fails():
    time = np.arange(0, 2e-6, 1e-9)
    with pytest.raises(ValueError):
        fourier.tone_amplitude(time, np.zeros_like(time), 5e6, 1e-6, 1.95e-6)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "fourier:" in result.stderr


def test_garbled_file_fails(tmp_path):
    (tmp_path / "chain.txt").write_text((CASES / "chain_garbled.txt").read_text())
    result = run(tmp_path)
    assert result.returncode != 0


def test_truncated_file_fails(tmp_path):
    write_chain(tmp_path, 150e-6, 30e-3)
    lines = (tmp_path / "chain.txt").read_text().splitlines()
    (tmp_path / "chain.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
