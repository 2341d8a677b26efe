import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import sag  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "sag.py"
STEP = 0.1e-9


def rail(time, up_first=False):
    """The deck's rail: 1.8 V, down to 1.4 V from 1.5 to 2.5 us, back up from 4 to 5 us."""
    shape = np.interp(time, [0, 1.5e-6, 2.5e-6, 4e-6, 5e-6, 1], [0, 0, 1, 1, 0, 0])
    return 1.8 + 0.4 * shape if up_first else 1.8 - 0.4 * shape


def record(back_at=5.6e-6, drift=0.0, up_first=False):
    """Node tone ringing up; core gain 100 before the sag, 70 at the low rail, 50 from 2.0 to 2.2 us and from the
    rail's return until back_at, then 100 again. drift adds a differential ramp to the core output at each edge."""
    time = np.arange(0, 7e-6 + STEP / 2, STEP)
    node = 1e-3 * (1 - np.exp(-time / 0.38e-6)) * np.sin(2 * math.pi * 123e6 * time)
    gain = np.full_like(time, 100.0)
    gain[(time >= 1.5e-6) & (time < 5e-6)] = 70.0
    gain[(time >= 2.0e-6) & (time < 2.2e-6)] = 50.0
    gain[(time >= 5e-6) & (time < back_at)] = 50.0
    core = -gain * node + drift * np.interp(time, [0, 1.5e-6, 2.5e-6, 4e-6, 5e-6, 1], [0, 0, 1, 1, 0, 0])
    return time, node, core, rail(time, up_first)


def test_known_dip_and_return():
    figures = sag.core_gain_sag(*record())
    assert figures["gain_before_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["gain_low_db"] == pytest.approx(20 * math.log10(70), abs=0.01)
    assert figures["dip_db"] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert figures["settle_us"] == pytest.approx(0.6, abs=sag.WINDOW * 1.01e6)
    assert figures["rail_low_v"] == pytest.approx(1.4, abs=1e-6)


def test_return_within_tolerance_is_at_once():
    figures = sag.core_gain_sag(*record(back_at=5e-6))
    assert figures["settle_us"] == pytest.approx(0, abs=1e-9)


def test_a_slow_edge_on_the_output_is_not_read_as_tone():
    figures = sag.core_gain_sag(*record(drift=0.05))
    assert figures["gain_before_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["gain_low_db"] == pytest.approx(20 * math.log10(70), abs=0.05)
    assert figures["dip_db"] == pytest.approx(20 * math.log10(2), abs=0.1)


def test_rail_that_rises_first_fails():
    with pytest.raises(ValueError):
        sag.core_gain_sag(*record(up_first=True))


def test_gain_not_back_by_the_end_fails():
    with pytest.raises(ValueError):
        sag.core_gain_sag(*record(back_at=6.95e-6))


def bias_columns(time, node_shift=0.01, back_at=200e-6):
    rail_level = rail(time)
    away = (time >= 1.5e-6) & (time < back_at)
    current = np.where(away, 1300.0, 1220.0)
    common = np.where(away, 0.6 + node_shift, 0.6)
    mids = [np.full_like(time, 0.95) for _ in sag.MIDPOINTS]
    return [rail_level, current, common, *mids]


def test_slow_parts_are_timed_from_the_rail_return():
    time = np.linspace(0, 2e-3, 20001)
    slow = sag.bias_return(time, bias_columns(time))
    assert slow["lna"][0] == pytest.approx(80 / 1220, rel=1e-6)
    assert slow["lna"][1] == pytest.approx(195e-6, abs=2e-7)
    assert slow["node"][0] == pytest.approx(0.01, rel=1e-6)
    assert slow["mid_a6"] == (0.0, 0.0)


def write_files(folder, **changes):
    time, node, core, rail_level = record(**changes)
    with open(folder / "sag.txt", "w") as handle:
        for t, a, b, c in zip(time, node, core, rail_level):
            handle.write(f" {t:.10e} {a:.10e} {t:.10e} {b:.10e} {t:.10e} {c:.10e}\n")
    time = np.linspace(0, 2e-3, 4001)
    columns = bias_columns(time)
    with open(folder / "sag_bias.txt", "w") as handle:
        for row in zip(time, *columns):
            handle.write("".join(f" {row[0]:.10e} {value:.10e}" for value in row[1:]) + "\n")


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_post_prints_the_figures(tmp_path):
    write_files(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines() if " = " in line}
    assert values["dip_db"] == pytest.approx(6.02, abs=0.05)
    assert values["settle_us"] == pytest.approx(0.6, abs=0.09)
    assert values["lna_move_pct"] == pytest.approx(6.557, abs=0.01)
    assert values["node_move_mv"] == pytest.approx(10, abs=0.01)


def test_missing_bias_record_fails(tmp_path):
    write_files(tmp_path)
    (tmp_path / "sag_bias.txt").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "sag:" in result.stderr


def test_garbled_record_fails(tmp_path):
    write_files(tmp_path)
    (tmp_path / "sag.txt").write_text("0 1 0 2 0\n" * 100)
    assert run(tmp_path).returncode != 0
