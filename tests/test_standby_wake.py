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


# IF common mode: the standby level, then a linear dip of DEPTH below LEVEL 0.5 us after the fall,
# back at LEVEL 1.5 us after it: it stays within 20 mV from 1.5 - 0.02 / DEPTH us after the fall
STANDBY_CM = 1.18
LEVEL = 0.6
DEPTH = 0.36


def dip(time, depth=DEPTH, sign=-1.0, ripple=0.0):
    """Common mode: STANDBY_CM before the fall, a triangle of depth (sign -1 down, +1 up), then LEVEL."""
    after = (time - FALL) * 1e6
    shape = np.interp(after, [0, 0.5, 1.5], [0, 1, 0], left=0, right=0)
    cm = np.where(time < FALL, STANDBY_CM, LEVEL + sign * depth * shape)
    return cm + ripple * np.sin(2 * math.pi * 236e6 * time)


def pd_of(time):
    return record(steps(), stop=time[-1])[3]


def cm_record(cm_of_time, stop=4e-6):
    time = np.arange(0, stop + 0.05e-9, 0.1e-9)
    return time, cm_of_time(time), pd_of(time)


def test_common_mode_dip_is_timed_from_pd_falling():
    values = standby_wake.common_mode(*cm_record(dip))
    assert values["ifcm_min_v"] == pytest.approx(LEVEL - DEPTH, abs=1e-4)
    assert values["ifcm_min_us"] == pytest.approx(0.5, abs=0.002)
    assert values["ifcm_settled_v"] == pytest.approx(LEVEL, abs=1e-6)
    assert values["ifcm_settle_us"] == pytest.approx(1.5 - 0.02 / DEPTH, abs=0.002)
    assert values["ifcm_drift_mv"] == pytest.approx(0, abs=1e-6)


def test_common_mode_from_above_settles_alike():
    values = standby_wake.common_mode(*cm_record(lambda t: dip(t, sign=1.0)))
    assert values["ifcm_settle_us"] == pytest.approx(1.5 - 0.02 / DEPTH, abs=0.002)
    assert values["ifcm_min_v"] == pytest.approx(LEVEL, abs=1e-4)


def test_shallower_dip_settles_sooner():
    values = standby_wake.common_mode(*cm_record(lambda t: dip(t, depth=0.04)))
    assert values["ifcm_settle_us"] == pytest.approx(1.0, abs=0.002)
    assert values["ifcm_min_v"] == pytest.approx(LEVEL - 0.04, abs=1e-4)


def test_deeper_of_two_dips_is_the_lowest_either_order():
    def two(first, second):
        def cm(time):
            after = (time - FALL) * 1e6
            shape = (first * np.interp(after, [0, 0.3, 0.6], [0, 1, 0], left=0, right=0)
                     + second * np.interp(after, [0.8, 1.1, 1.4], [0, 1, 0], left=0, right=0))
            return np.where(time < FALL, STANDBY_CM, LEVEL - shape)
        return cm
    early = standby_wake.common_mode(*cm_record(two(0.3, 0.1)))
    late = standby_wake.common_mode(*cm_record(two(0.1, 0.3)))
    assert early["ifcm_min_v"] == pytest.approx(LEVEL - 0.3, abs=1e-4)
    assert early["ifcm_min_us"] == pytest.approx(0.3, abs=0.002)
    assert late["ifcm_min_v"] == pytest.approx(LEVEL - 0.3, abs=1e-4)
    assert late["ifcm_min_us"] == pytest.approx(1.1, abs=0.002)
    # the later dip sets the settling either way: 20 mV from its far side
    assert early["ifcm_settle_us"] == pytest.approx(1.4 - 0.3 * 0.02 / 0.1, abs=0.002)
    assert late["ifcm_settle_us"] == pytest.approx(1.4 - 0.3 * 0.02 / 0.3, abs=0.002)


def test_ripple_inside_the_band_leaves_the_settled_level():
    values = standby_wake.common_mode(*cm_record(lambda t: dip(t, ripple=0.005)))
    assert values["ifcm_settled_v"] == pytest.approx(LEVEL, abs=2e-4)
    assert values["ifcm_settle_us"] == pytest.approx(1.5 - 0.015 / DEPTH, abs=0.003)


def test_common_mode_drifting_through_the_last_microsecond_never_settles():
    def cm(time):
        return dip(time) + np.where(time > 2.5e-6, 0.06e6 * (time - 2.5e-6), 0.0)
    values = standby_wake.common_mode(*cm_record(cm))
    assert values["ifcm_settle_us"] is None
    assert values["ifcm_settled_v"] is None
    assert values["ifcm_drift_mv"] == pytest.approx(30, abs=0.1)


def test_script_says_when_the_common_mode_never_settles(tmp_path):
    time, node, intermediate, pd = record(steps())
    write(tmp_path, time, node, intermediate, pd, cm=dip(time) + 0.06e6 * np.clip(time - 2.5e-6, 0, None))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert "not settled" in result.stdout
    assert "ifcm_settle_us" not in values and "ifcm_settled_v" not in values
    assert values["ifcm_min_v"] == pytest.approx(LEVEL - DEPTH, abs=1e-4)


def test_record_without_the_common_mode_fails(tmp_path):
    time, node, intermediate, pd = record(steps())
    with open(tmp_path / "standby_wake.txt", "w") as handle:
        for row in zip(time, node, intermediate, pd):
            handle.write(f" {row[0]:.12e} {row[1]:.12e} {row[0]:.12e} {row[2]:.12e} {row[0]:.12e} {row[3]:.12e}\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "standby_wake:" in result.stderr


def write(folder, time, node, intermediate, pd, cm=None):
    """The record as wrdata writes it; the IF common mode defaults to a dip that settles (dip())."""
    if cm is None:
        cm = dip(time)
    with open(folder / "standby_wake.txt", "w") as handle:
        for row in zip(time, node, intermediate, pd, cm):
            handle.write(f" {row[0]:.12e} {row[1]:.12e} {row[0]:.12e} {row[2]:.12e} {row[0]:.12e} {row[3]:.12e}"
                         f" {row[0]:.12e} {row[4]:.12e}\n")


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def printed(result):
    """Figures printed as 'name = number'."""
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines() if " = " in line}


def test_script_prints_the_wake(tmp_path):
    write(tmp_path, *record(steps((FALL + 1.0e-6, 0.5))))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["wake_us"] == pytest.approx(1.0, abs=0.15)
    assert values["ifcm_min_v"] == pytest.approx(LEVEL - DEPTH, abs=1e-4)
    assert values["ifcm_settle_us"] == pytest.approx(1.5 - 0.02 / DEPTH, abs=0.002)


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
