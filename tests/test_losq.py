import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import losq  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "losq.py"
LO = 118e6
VDD = 1.4


def record(duties, pin_farad=(20e-15, 20e-15), step=5e-12, delay=0.7e-9, lo_freq=LO, clock_scale=1):
    """The squarer's transient as the deck writes it: the LO behind 50 ohm into pins that the cell
    loads with pin_farad (its current C dV/dt), and a clock with the given duty in each cycle
    (repeated), delay after the LO rises."""
    period = 1 / lo_freq
    time = np.arange(0, 600e-9, step)
    signals = {"vdd": np.full_like(time, VDD)}
    omega = 2 * math.pi * lo_freq
    signals["lo1"] = 0.4 * np.sin(omega * time)
    for sign, pin, farad in zip((1, -1), ("lop", "lon"), pin_farad):
        # a 50 ohm source into a capacitor: the pin lags by atan(omega R C) and drops a little
        ratio = 1 / complex(1, omega * 50 * farad)
        phase = omega * time + np.angle(ratio)
        signals[pin] = sign * 0.4 * abs(ratio) * np.sin(phase)
        signals["i" + pin] = sign * 0.4 * abs(ratio) * omega * farad * np.cos(phase)
    clock_period = period / clock_scale
    cycle = np.floor((time - delay) / clock_period).astype(int)
    phase = (time - delay) / clock_period - cycle
    high = np.array(duties)[cycle % len(duties)]
    signals["clk_lo"] = np.where((phase < high) & (time >= delay), VDD, 0.0)
    return time, signals


def write(folder, time, signals):
    with open(folder / "losq_tran.txt", "w") as handle:
        for row in range(len(time)):
            handle.write("".join(f" {time[row]:.12e} {signals[name][row]:.12e}" for name in losq.TRAN_SIGNALS))
            handle.write("\n")


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_known_duty_frequency_and_capacitance():
    values = losq.squarer(*record([0.46], pin_farad=(40e-15, 60e-15)))
    assert values["duty_pct"] == pytest.approx(46, abs=0.1)
    assert values["clk_mhz"] == pytest.approx(118, rel=1e-3)
    assert values["lop_cap_tran_ff"] == pytest.approx(40, rel=0.02)
    assert values["lon_cap_tran_ff"] == pytest.approx(60, rel=0.02)
    assert values["pin_cap_running_ff"] == pytest.approx(60, rel=0.02)


def test_worst_duty_is_taken_in_either_order():
    for order in ([0.45, 0.58], [0.58, 0.45]):
        values = losq.squarer(*record(order))
        assert values["duty_pct"] == pytest.approx(58, abs=0.1)
        assert values["duty_min_pct"] == pytest.approx(45, abs=0.1)
        assert values["duty_max_pct"] == pytest.approx(58, abs=0.1)
    for order in ([0.42, 0.55], [0.55, 0.42]):
        assert losq.squarer(*record(order))["duty_pct"] == pytest.approx(42, abs=0.1)


def test_larger_pin_is_taken_in_either_order():
    for farad in ((30e-15, 80e-15), (80e-15, 30e-15)):
        assert losq.squarer(*record([0.5], pin_farad=farad))["pin_cap_running_ff"] == pytest.approx(80, rel=0.02)


def test_clock_at_twice_or_half_the_lo_fails():
    for scale in (2, 0.5):
        with pytest.raises(ValueError):
            losq.squarer(*record([0.5], clock_scale=scale))


def test_double_edge_fails():
    time, signals = record([0.5])
    glitch = (time > 300e-9) & (time < 300.2e-9)
    signals["clk_lo"][glitch] = VDD - signals["clk_lo"][glitch]
    with pytest.raises(ValueError):
        losq.squarer(time, signals)


def test_stuck_clock_fails():
    time, signals = record([0.5])
    signals["clk_lo"][:] = 0
    with pytest.raises(ValueError):
        losq.squarer(time, signals)


def test_file_round_trip(tmp_path):
    write(tmp_path, *record([0.53]))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}
    assert values["duty_pct"] == pytest.approx(53, abs=0.1)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "losq:" in result.stderr


def test_garbled_file_fails(tmp_path):
    write(tmp_path, *record([0.5]))
    lines = (tmp_path / "losq_tran.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "losq_tran.txt").write_text("\n".join(lines) + "\n")
    assert run(tmp_path).returncode != 0


def test_truncated_file_fails(tmp_path):
    write(tmp_path, *record([0.5]))
    lines = (tmp_path / "losq_tran.txt").read_text().splitlines()
    (tmp_path / "losq_tran.txt").write_text("\n".join(lines[:40000]) + "\n")
    assert run(tmp_path).returncode != 0
