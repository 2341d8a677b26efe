import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import trim_step  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "trim_step.py"
AFTER_NS = [25, 50, 75, 100, 125, 150, 175, 200, 225, 250, 275, 300, 325, 350, 375, 400, 425, 450, 475, 500,
            550, 600, 700, 800, 1000, 1500, 2000]


def decay(after, start, tau):
    return start * np.exp(-np.asarray(after) / tau)


def test_exponential_approach_is_timed():
    after = np.linspace(5e-9, 2e-6, 400)
    tau = 40e-9
    assert trim_step.settle_time(after, decay(after, 64, tau)) == pytest.approx(tau * math.log(640), rel=2e-3)


def test_approach_from_below_is_timed_too():
    after = np.linspace(5e-9, 2e-6, 400)
    tau = 40e-9
    assert trim_step.settle_time(after, -decay(after, 64, tau)) == pytest.approx(tau * math.log(640), rel=2e-3)


def test_late_excursion_counts():
    after = np.array(AFTER_NS) * 1e-9
    offset = np.zeros_like(after)
    offset[:4] = [64, 30, 5, 0.05]
    offset[9] = -0.3  # back outside at 250 ns, inside again at 275 ns
    assert trim_step.settle_time(after, offset) == pytest.approx(250e-9 + 25e-9 * 0.2 / 0.3, rel=1e-9)


def test_unsettled_step_fails():
    after = np.array(AFTER_NS) * 1e-9
    with pytest.raises(ValueError):
        trim_step.settle_time(after, decay(after, 64, 400e-9))


def test_release_is_the_last_falling_edge():
    time = np.linspace(0, 2.1e-6, 4201)
    enable = np.where((time > 102e-9) & (time < 440e-9), 1.8, 0.0)
    assert trim_step.release_time(time, enable) == pytest.approx(340e-9, abs=1e-9)


def test_hold_that_never_ran_or_never_stops_fails():
    time = np.linspace(0, 2.1e-6, 4201)
    with pytest.raises(ValueError):
        trim_step.release_time(time, np.zeros_like(time))
    with pytest.raises(ValueError):
        trim_step.release_time(time, np.where(time > 102e-9, 1.8, 0.0))


def test_common_mode_shift_keeps_its_sign():
    time = np.linspace(0, 2.1e-6, 4201)
    vcm = 0.6 + np.where(time > 100e-9, -0.25 * np.exp(-(time - 100e-9) / 50e-9) + 0.002, 0.0)
    peak, end = trim_step.common_mode(time, vcm)
    assert peak == pytest.approx(-0.248, abs=5e-3)
    assert end == pytest.approx(0.002, abs=1e-5)


def test_worst_bit_in_both_orders():
    assert trim_step.worst({6: {"step": 3e-7}, 0: {"step": 2e-7}}) == (6, 3e-7)
    assert trim_step.worst({6: {"step": 2e-7}, 0: {"step": 3e-7}}) == (0, 3e-7)


def write_bench(folder, bit=6, tau=40e-9, hold_end=440e-9, garble=None, drop=None):
    """Files as the deck writes them for one bit: a capacitance settling with tau, the hold on until hold_end."""
    code = 50
    files = {
        "final": f"final {bit} {code} 51.4581 0.1229\n",
        "input": f"input {bit} 1.59E-15\n",
        "samples": f"samples {bit}\n" + "".join(f"sample {bit} {t} {64 * math.exp(-t * 1e-9 / tau):.6g}\n"
                                                for t in AFTER_NS),
    }
    for name, text in files.items():
        if name != drop:
            (folder / f"trim_step_bit{bit}_{name}.txt").write_text(garble(name, text) if garble else text)
    time = np.linspace(0, 2.1e-6, 2101)
    mid = np.where(time < 100e-9, 0.0, 0.95 * (1 - np.exp(-(time - 100e-9) / 60e-9)))
    vcm = np.full_like(time, 0.6)
    enable = np.where((time > 102e-9) & (time < hold_end), 1.8, 0.0)
    rows = np.column_stack([time, mid, time, mid, time, vcm, time, enable])
    if drop != "tran":
        np.savetxt(folder / f"trim_step_bit{bit}_tran.txt", rows)


def test_whole_post_prints_the_worse_bit(tmp_path):
    write_bench(tmp_path, 6, tau=40e-9, hold_end=440e-9)
    write_bench(tmp_path, 0, tau=10e-9, hold_end=460e-9)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(lines["step_us"]) == pytest.approx(0.36, abs=2e-3)
    assert float(lines["step_us_bit6"]) == pytest.approx(0.34, abs=2e-3)
    assert float(lines["settle_us_bit6"]) == pytest.approx(40e-3 * math.log(640), rel=0.05)
    assert float(lines["input_ff"]) == pytest.approx(1.59, rel=1e-3)
    assert float(lines["mid_settle_us_bit6"]) == pytest.approx(0.060 * math.log(95), rel=0.03)


@pytest.mark.parametrize("drop", ["final", "input", "samples", "tran"])
def test_missing_file_fails(tmp_path, drop):
    write_bench(tmp_path, 6, drop=drop)
    write_bench(tmp_path, 0)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("garble", [
    lambda name, text: text.replace("sample 6 300", "sample 6 3OO") if name == "samples" else text,
    lambda name, text: text.replace("51.4581", "nan") if name == "final" else text,
    lambda name, text: text.replace("final 6 50", "final 6 114") if name == "final" else text,
    lambda name, text: text + "input 6 2E-15\n" if name == "input" else text,
])
def test_garbled_file_fails(tmp_path, garble):
    write_bench(tmp_path, 6, garble=garble)
    write_bench(tmp_path, 0)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
