import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import standby  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "standby.py"
CASES = Path(__file__).resolve().parent / "cases"

ACTIVE = {"idd": 2.445e-3, "vcm": 0.5980, "ib_lna": 0.598, "ib_cas": 0.903, "ib_trim": 0.957,
          "ib_gain": 0.959, "ib_mix": 0.953, "ib_lpf": 0.784}
ASLEEP = {**ACTIVE, "idd": 59.0e-6, "vcm": 0.5985, "ib_gain": 8e-6, "ib_mix": 8e-6, "ib_lpf": 8e-6}


def steady(levels, stop=4e-6):
    """A record at fixed levels, on uneven steps as the simulator takes them."""
    time = np.concatenate((np.linspace(0, 0.1e-6, 50), np.linspace(0.2e-6, stop, 200)))
    return time, {name: np.full_like(time, levels[name]) for name in standby.SIGNALS}


def entry(before=ACTIVE, after=ASLEEP, stop=200e-6):
    """pd rises at 2 us: each signal goes from its active level to its standby level in 1 us."""
    time = np.linspace(0, stop, 2001)
    share = np.clip((time - 2e-6) / 1e-6, 0, 1)
    return time, {name: before[name] + (after[name] - before[name]) * share for name in standby.SIGNALS}


def figures(active=ACTIVE, asleep=ASLEEP, entered=None):
    return standby.standby(steady(active), steady(asleep), entered or entry(active, asleep))


def test_known_figures():
    values = figures()
    assert values["idd_standby_ua"] == pytest.approx(59.0, rel=1e-6)
    assert values["idd_active_ma"] == pytest.approx(2.445, rel=1e-6)
    assert values["avg_duty10_ua"] == pytest.approx(0.1 * 2445 + 0.9 * 59, rel=1e-6)
    assert values["node_dc_shift_mv"] == pytest.approx(0.5, rel=1e-6)
    assert values["cut_output_mv"] == pytest.approx(8e-3, rel=1e-6)
    assert values["held_bias_shift_mv"] == pytest.approx(0, abs=1e-9)
    assert values["idd_entry_ua"] == pytest.approx(59.0, rel=1e-6)


def test_node_shift_is_the_same_either_way():
    up = figures(asleep={**ASLEEP, "vcm": 0.6030})
    down = figures(asleep={**ASLEEP, "vcm": 0.5930})
    assert up["node_dc_shift_mv"] == pytest.approx(5.0, rel=1e-6)
    assert down["node_dc_shift_mv"] == pytest.approx(5.0, rel=1e-6)


def test_worst_cut_output_is_taken_wherever_it_is():
    first = figures(asleep={**ASLEEP, "ib_gain": 30e-3, "ib_lpf": 2e-3})
    last = figures(asleep={**ASLEEP, "ib_gain": 2e-3, "ib_lpf": 30e-3})
    assert first["cut_output_mv"] == pytest.approx(30, rel=1e-6)
    assert last["cut_output_mv"] == pytest.approx(30, rel=1e-6)


def test_worst_held_shift_is_taken_either_sign():
    low = figures(asleep={**ASLEEP, "ib_lna": ACTIVE["ib_lna"] - 4e-3, "ib_trim": ACTIVE["ib_trim"] + 1e-3})
    high = figures(asleep={**ASLEEP, "ib_lna": ACTIVE["ib_lna"] + 1e-3, "ib_trim": ACTIVE["ib_trim"] + 4e-3})
    assert low["held_bias_shift_mv"] == pytest.approx(4, rel=1e-6)
    assert high["held_bias_shift_mv"] == pytest.approx(4, rel=1e-6)


def test_mean_is_weighted_by_time():
    # dense points at the start of a ramp would pull a plain average of the samples down
    time = np.concatenate((np.linspace(0, 1e-6, 1000, endpoint=False), np.linspace(1e-6, 4e-6, 30)))
    assert standby.span_mean(time, time / 4e-6, 0, 4e-6) == pytest.approx(0.5, rel=1e-6)


def test_drifting_standby_record_fails():
    time, signals = steady(ASLEEP)
    signals["idd"] = ASLEEP["idd"] * (1 + 0.04 * time / time[-1])
    with pytest.raises(ValueError, match="not steady"):
        standby.standby(steady(ACTIVE), (time, signals), entry())


def test_drifting_node_fails():
    time, signals = steady(ASLEEP)
    signals["vcm"] = ASLEEP["vcm"] + 1e-3 * time / time[-1]
    with pytest.raises(ValueError, match="not steady"):
        standby.standby(steady(ACTIVE), (time, signals), entry())


def test_the_worse_standby_state_is_taken_either_way():
    # the operating point's standby and the entry's end disagree: each figure takes the worse
    entry_high = figures(entered=entry(after={**ASLEEP, "idd": 2 * ASLEEP["idd"], "vcm": ASLEEP["vcm"] + 5e-3}))
    op_high = figures(asleep={**ASLEEP, "idd": 2 * ASLEEP["idd"], "vcm": ASLEEP["vcm"] + 5e-3}, entered=entry())
    for values in (entry_high, op_high):
        assert values["idd_standby_ua"] == pytest.approx(118.0, rel=1e-6)
        assert values["node_dc_shift_mv"] == pytest.approx(5.5, rel=1e-6)
        assert values["avg_duty10_ua"] == pytest.approx(0.1 * 2445 + 0.9 * 118, rel=1e-6)
    assert entry_high["idd_entry_ua"] == pytest.approx(118.0, rel=1e-6)
    assert op_high["idd_op_ua"] == pytest.approx(118.0, rel=1e-6)


def test_the_worse_node_shift_is_taken_across_signs():
    # one state above the active level by 3 mV, the other below it by 7 mV
    values = figures(asleep={**ASLEEP, "vcm": ACTIVE["vcm"] + 3e-3},
                     entered=entry(after={**ASLEEP, "vcm": ACTIVE["vcm"] - 7e-3}))
    assert values["node_dc_shift_mv"] == pytest.approx(7.0, rel=1e-6)
    assert values["node_dc_standby_v"] == pytest.approx(ACTIVE["vcm"] - 7e-3, rel=1e-9)


def test_entry_still_moving_counts_where_it_has_got_to():
    # the node creeps 10 mV over the 200 us entry: the mean of its last 20 us, 9.5 mV up, is its state
    time, signals = entry()
    signals["vcm"] = signals["vcm"] + 10e-3 * time / time[-1]
    values = figures(entered=(time, signals))
    assert values["node_dc_shift_mv"] == pytest.approx(0.5 + 9.5, rel=1e-3)
    assert values["entry_node_drift_mv"] == pytest.approx(0.5, rel=1e-3)


def test_short_record_fails():
    with pytest.raises(ValueError):
        standby.standby(steady(ACTIVE, stop=1e-6), steady(ASLEEP), entry())


def write(folder, name, record):
    time, signals = record
    with open(folder / name, "w") as handle:
        for k, t in enumerate(time):
            handle.write("".join(f" {t:.12e} {signals[s][k]:.12e}" for s in standby.SIGNALS) + "\n")


def write_case(folder):
    write(folder, "standby_active.txt", steady(ACTIVE))
    write(folder, "standby_standby.txt", steady(ASLEEP))
    write(folder, "standby_entry.txt", entry())


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_script_prints_the_figures(tmp_path):
    write_case(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}
    assert values["idd_standby_ua"] == pytest.approx(59.0, rel=1e-4)
    assert values["node_dc_shift_mv"] == pytest.approx(0.5, rel=1e-4)


def test_missing_record_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "standby_entry.txt").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "standby:" in result.stderr


def test_garbled_record_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "standby_standby.txt").write_text((CASES / "standby_garbled.txt").read_text())
    result = run(tmp_path)
    assert result.returncode != 0
    assert "standby:" in result.stderr
