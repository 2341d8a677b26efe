import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import standby_wake  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "standby_wake.py"
CASES = Path(__file__).resolve().parent / "cases"
FALL = 0.5e-6
GAIN = 280.0
NODE = 150e-6


def record(gain, stop=4e-6, step=0.1e-9, lo_spur=0.0, rising=False):
    """Node tone, an IF whose gain over the node is gain(t), and pd falling at FALL in 5 ns (rising if asked)."""
    time = np.arange(0, stop + step / 2, step)
    node = NODE * np.sin(2 * math.pi * 123e6 * time)
    intermediate = gain(time) * NODE * np.cos(2 * math.pi * 5e6 * time + 0.4)
    intermediate = intermediate + lo_spur * np.sin(2 * math.pi * 118e6 * time)
    pd = 1.8 * np.clip(0.5 - (time - FALL) / 5e-9, 0, 1)
    if rising:
        pd = 1.8 - pd
    return time, node, intermediate, pd


def steps(*levels):
    """gain(t): 0 before the fall, then each (until, factor) in turn, then GAIN."""
    def gain(time):
        value = np.where(time < FALL, 0.0, GAIN)
        start = FALL
        for until, factor in levels:
            value = np.where((time >= start) & (time < until), factor * GAIN, value)
            start = until
        return value
    return gain


def test_settled_gain_is_if_over_node():
    values = standby_wake.wake(*record(steps()))
    assert values["conv_gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)
    assert values["pd_fall_us"] == pytest.approx(FALL * 1e6, abs=1e-3)


def test_step_in_gain_is_timed_from_pd_falling():
    one = standby_wake.wake(*record(steps((FALL + 1.0e-6, 0.5))))
    two = standby_wake.wake(*record(steps((FALL + 2.0e-6, 0.5))))
    assert one["wake_us"] == pytest.approx(1.0, abs=0.15)
    assert two["wake_us"] == pytest.approx(2.0, abs=0.15)


def test_gain_from_above_is_timed_too():
    values = standby_wake.wake(*record(steps((FALL + 1.5e-6, 2.0))))
    assert values["wake_us"] == pytest.approx(1.5, abs=0.15)


def test_gain_within_the_band_at_once_is_a_window_at_most():
    values = standby_wake.wake(*record(steps((FALL + 1.5e-6, 0.95))))
    assert values["wake_us"] <= 0.2


def test_exponential_rise_meets_the_band_where_its_envelope_does():
    tau = 0.3e-6
    def gain(time):
        return np.where(time < FALL, 0.0, GAIN * (1 - np.exp(-(time - FALL) / tau)))
    values = standby_wake.wake(*record(gain))
    # within 1 dB once 1 - exp(-t/tau) > 10^(-1/20)
    assert values["wake_us"] == pytest.approx(1e6 * tau * math.log(1 / (1 - 10 ** (-1 / 20))), abs=0.05)


def test_small_lo_spur_is_shown_negligible():
    values = standby_wake.wake(*record(steps(), lo_spur=0.1 * GAIN * NODE))
    assert values["leak_db"] < 0.05
    assert values["conv_gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)


def test_large_lo_spur_fails():
    with pytest.raises(ValueError):
        standby_wake.wake(*record(steps(), lo_spur=10 * GAIN * NODE))


def test_record_still_moving_at_its_end_fails():
    with pytest.raises(ValueError, match="not flat"):
        standby_wake.wake(*record(steps((3.4e-6, 0.5))))


def test_rising_pd_fails():
    with pytest.raises(ValueError, match="pd"):
        standby_wake.wake(*record(steps(), rising=True))


def test_receiver_awake_before_pd_falls_fails():
    def gain(time):
        return np.full_like(time, GAIN)
    with pytest.raises(ValueError, match="standby"):
        standby_wake.wake(*record(gain))


def write(folder, time, node, intermediate, pd):
    with open(folder / "standby_wake.txt", "w") as handle:
        for row in zip(time, node, intermediate, pd):
            handle.write(f" {row[0]:.12e} {row[1]:.12e} {row[0]:.12e} {row[2]:.12e} {row[0]:.12e} {row[3]:.12e}\n")


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_script_prints_the_wake(tmp_path):
    write(tmp_path, *record(steps((FALL + 1.0e-6, 0.5))))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}
    assert values["wake_us"] == pytest.approx(1.0, abs=0.15)


def test_missing_record_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "standby_wake:" in result.stderr


def test_garbled_record_fails(tmp_path):
    (tmp_path / "standby_wake.txt").write_text((CASES / "standby_wake_garbled.txt").read_text())
    result = run(tmp_path)
    assert result.returncode != 0
    assert "standby_wake:" in result.stderr


def test_small_late_move_either_way_fails_the_flatness():
    # 0.26 dB: inside the 1 dB band, outside the flatness that the settled value needs
    for factor in (0.97, 1 / 0.97):
        with pytest.raises(ValueError, match="not flat"):
            standby_wake.wake(*record(steps((3.4e-6, factor))))
