import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import wake  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "wake.py"


def test_exponential_rise_is_timed():
    tau = 20e-6
    time = np.linspace(0, 400e-6, 4001)
    value = 1.2e3 * (1 - np.exp(-time / tau))
    assert wake.settle_time(time, value, 1.2e3, 0.05 * 1.2e3) == pytest.approx(tau * math.log(20), rel=1e-3)
    assert wake.settle_time(time, value, 1.2e3, 0.01 * 1.2e3) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_fall_from_above_is_timed_too():
    tau = 20e-6
    time = np.linspace(0, 400e-6, 4001)
    value = 0.6 + 0.3 * np.exp(-time / tau)
    assert wake.settle_time(time, value, 0.6, 0.006) == pytest.approx(tau * math.log(50), rel=1e-3)


def test_overshoot_counts_until_it_is_back():
    time = np.linspace(0, 2e-3, 20001)
    # reaches its level at 50 us, overshoots by 18% until 1.3 ms, then falls back
    value = np.where(time < 50e-6, time / 50e-6, np.where(time < 1.3e-3, 1.18, 1.0))
    assert wake.settle_time(time, value, 1.0, 0.05) == pytest.approx(1.3e-3, abs=1e-7)


def test_overshoot_is_reported_above_the_level():
    time = np.linspace(0, 2e-3, 20001)
    value = np.where(time < 50e-6, time / 50e-6, np.where(time < 1.3e-3, 1.18, 1.0)) * 1220
    signals = {name: np.full_like(time, 0.0) for name in wake.SIGNALS}
    signals["ilna_ua"], signals["vcm"] = value, np.full_like(time, 0.6)
    figures = wake.wake(time, signals, {**levels(), **{f"mid_{s}{b}": 0.0 for s in "ab" for b in range(7)}})
    assert figures["lna_over"] == pytest.approx(0.18, rel=1e-6)
    assert figures["lna_5pct"] == pytest.approx(1.3e-3, abs=1e-7)


def test_record_that_ends_outside_fails():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(ValueError):
        wake.settle_time(time, 1 - np.exp(-time / 1e-3), 1.0, 0.01)


def levels(**changes):
    values = {"code_found": 52, "alpha_settled": 149.2, "ilna_ua": 1220.0, "vcm": 0.6}
    for bit in range(7):
        on = 52 >> bit & 1
        for side in "ab":
            values[f"mid_{side}{bit}"] = 0.0 if on else 0.95
    values.update(changes)
    return values


def write_case(folder, mid_tau=300e-6, lna_tau=20e-6, final=None):
    """A wake: LNA current and node DC rising with lna_tau, off mid-points with mid_tau."""
    final = final or levels()
    with open(folder / "wake_final.txt", "w") as handle:
        for name, value in final.items():
            handle.write(f"{name} = {value:.10e}\n")
    for ramp in wake.RAMPS:
        time = np.concatenate(([1e-10], np.linspace(1e-6, 5e-3, 5000)))
        rise = 1 - np.exp(-time / lna_tau)
        columns = [final["ilna_ua"] * rise, final["vcm"] * rise]
        for bit in range(7):
            for side in "ab":
                columns.append(final[f"mid_{side}{bit}"] * (1 - np.exp(-time / mid_tau)))
        with open(folder / f"wake_ramp{ramp}.txt", "w") as handle:
            for row in zip(time, *columns):
                handle.write("".join(f" {row[0]:.10e} {value:.10e}" for value in row[1:]) + "\n")


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def test_known_wake(tmp_path):
    write_case(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["lna_5pct_us_ramp1"] == pytest.approx(20 * math.log(20), rel=0.01)
    assert values["lna_1pct_us_ramp100"] == pytest.approx(20 * math.log(100), rel=0.01)
    assert values["node_1pct_us_ramp1"] == pytest.approx(20 * math.log(100), rel=0.01)
    assert values["lna_over_pct_ramp1"] == pytest.approx(0, abs=1e-6)
    # within 10 mV of 0.95 V: 300 us x ln(95)
    assert values["mid_settle_us_ramp1"] == pytest.approx(300 * math.log(95), rel=0.01)


def test_missing_level_fails(tmp_path):
    write_case(tmp_path)
    final = levels()
    del final["mid_b6"]
    (tmp_path / "wake_final.txt").write_text("".join(f"{k} = {v}\n" for k, v in final.items()))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "mid_b6" in result.stderr


def test_garbled_level_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "wake_final.txt").write_text((tmp_path / "wake_final.txt").read_text().replace("vcm = ", "vcm = x"))
    assert run(tmp_path).returncode != 0


def test_missing_record_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "wake_ramp100.txt").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "wake:" in result.stderr


def test_record_with_a_column_short_fails(tmp_path):
    write_case(tmp_path)
    lines = (tmp_path / "wake_ramp1.txt").read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:-2])
    (tmp_path / "wake_ramp1.txt").write_text("\n".join(lines) + "\n")
    assert run(tmp_path).returncode != 0


def test_unsettled_mid_points_fail(tmp_path):
    write_case(tmp_path, mid_tau=3e-3)
    assert run(tmp_path).returncode != 0
