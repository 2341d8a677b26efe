import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "osc.py"
F0 = 123.05e6
ENABLE = 50.25e-9
NODE_DC = 0.5977


def write_case(folder, pull_lsb=-0.1, final=0.18, kick=0.02, tau=0.2e-6, cm_shift=0.003, overshoot=0.0,
               offset=0.0, stop=3.5e-6, step=25e-12, scalars=None):
    """Files as the osc deck writes them: a parallel RLC node in AC, and an oscillation that
    grows from its kick with time constant tau to a final swing."""
    freq = np.linspace(122e6, 124e6, 401)
    w, w0 = 2 * math.pi * freq, 2 * math.pi * F0
    inductance = 32.5e-9
    capacitance = 1 / (w0 ** 2 * inductance)
    impedance = 1 / (1 / 4000 + 1j * w * capacitance + 1 / (1j * w * inductance))
    with open(folder / "osc_ac.txt", "w") as handle:
        for f, z in zip(freq, impedance):
            handle.write(f" {f:.12e} {z.real:.12e} {z.imag:.12e}\n")
    time = np.arange(0, stop + step / 2, step)
    since = np.clip(time - ENABLE, 0, None)
    amplitude = np.minimum(final, kick * np.exp(since / tau)) * (time >= ENABLE)
    amplitude *= 1 + overshoot * np.exp(-((since - 0.6e-6) / 0.1e-6) ** 2)
    f_osc = F0 * (1 + pull_lsb * 0.00125)
    differential = amplitude * np.sin(2 * math.pi * f_osc * (time - ENABLE)) + offset * (time >= ENABLE)
    common = NODE_DC + cm_shift * (time >= ENABLE)
    with open(folder / "osc_tran.txt", "w") as handle:
        for t, p, n in zip(time, common + differential / 2, common - differential / 2):
            handle.write(f" {t:.12e} {p:.12e} {t:.12e} {n:.12e}\n")
    values = {"node_dc_v": NODE_DC, "step_s": step, "enable_s": ENABLE, "c_node_off_pf": 51.47,
              "g_node_off_us": 9.4, "c_node_on_pf": 51.45, "g_node_on_us": -800}
    values.update(scalars or {})
    with open(folder / "osc_scalars.txt", "w") as handle:
        for name, value in values.items():
            if value is not None:
                handle.write(f"{name} {value}\n")


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def figures(folder):
    result = run(folder)
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_known_oscillation(tmp_path):
    write_case(tmp_path)
    values = figures(tmp_path)
    assert values["f_ac_mhz"] == pytest.approx(F0 / 1e6, abs=2e-4)
    assert values["osc_pull_signed_lsb"] == pytest.approx(-0.1, abs=0.01)
    assert values["osc_pull_lsb"] == pytest.approx(0.1, abs=0.01)
    assert values["osc_swing_mv"] == pytest.approx(180, abs=0.5)
    assert values["osc_final_mv"] == pytest.approx(180, abs=0.5)
    assert values["osc_cm_shift_mv"] == pytest.approx(3.0, abs=0.01)
    # 90% of 180 mV from a 20 mV kick with 0.2 us: 0.2 us x ln(8.1)
    assert values["osc_startup_us"] == pytest.approx(0.2 * math.log(8.1), abs=0.01)
    assert values["osc_kick_mv"] == pytest.approx(20 * math.exp(60e-9 / 0.2e-6), abs=0.5)
    # (2 pi f h)^2 / 12 at 25 ps, in LSB
    assert values["integrator_error_lsb"] == pytest.approx((2 * math.pi * F0 * 25e-12) ** 2 / 12 / 0.00125, rel=1e-3)
    assert values["c_node_on_pf"] == pytest.approx(51.45)


def test_signs_and_orders(tmp_path):
    # the oscillation above the resonance, the node falling: magnitudes for the rows, signed pull kept
    write_case(tmp_path, pull_lsb=0.25, cm_shift=-0.004)
    values = figures(tmp_path)
    assert values["osc_pull_signed_lsb"] == pytest.approx(0.25, abs=0.01)
    assert values["osc_pull_lsb"] == pytest.approx(0.25, abs=0.01)
    assert values["osc_cm_shift_mv"] == pytest.approx(4.0, abs=0.01)
    # the swing is the largest peak after the enable, the start-up overshoot included...
    write_case(tmp_path, overshoot=0.2)
    values = figures(tmp_path)
    assert values["osc_swing_mv"] == pytest.approx(216, abs=1)
    assert values["osc_final_mv"] == pytest.approx(180, abs=0.5)
    # ...and of either sign: a negative offset makes the negative half the larger
    write_case(tmp_path, offset=-0.01)
    assert figures(tmp_path)["osc_swing_mv"] == pytest.approx(190, abs=0.5)
    write_case(tmp_path, offset=0.01)
    assert figures(tmp_path)["osc_swing_mv"] == pytest.approx(190, abs=0.5)


def test_half_the_step_quarters_the_integrator_error(tmp_path):
    write_case(tmp_path, step=12.5e-12, stop=2.6e-6)
    assert figures(tmp_path)["integrator_error_lsb"] == pytest.approx(
        (2 * math.pi * F0 * 12.5e-12) ** 2 / 12 / 0.00125, rel=1e-3)


def test_slow_start_fails(tmp_path):
    # 90% only reached inside the measured window
    write_case(tmp_path, tau=0.6e-6, kick=0.002)
    result = run(tmp_path)
    assert result.returncode != 0 and "inside the window" in result.stderr


def test_dead_oscillation_fails(tmp_path):
    write_case(tmp_path, final=0.0, kick=0.0)
    assert run(tmp_path).returncode != 0


@pytest.mark.parametrize("name", ["osc_ac.txt", "osc_tran.txt", "osc_scalars.txt"])
def test_missing_file_fails(tmp_path, name):
    write_case(tmp_path)
    (tmp_path / name).unlink()
    assert run(tmp_path).returncode != 0


def test_missing_scalar_fails(tmp_path):
    write_case(tmp_path, scalars={"node_dc_v": None})
    result = run(tmp_path)
    assert result.returncode != 0 and "node_dc_v" in result.stderr


def test_garbled_lines_fail(tmp_path):
    write_case(tmp_path)
    with open(tmp_path / "osc_tran.txt", "a") as handle:
        handle.write(" 3.6e-6 0.6 3.6e-6\n")
    assert run(tmp_path).returncode != 0
    write_case(tmp_path)
    with open(tmp_path / "osc_ac.txt", "a") as handle:
        handle.write(" 1.25e8 12 abc\n")
    assert run(tmp_path).returncode != 0


def test_two_resonances_fail(tmp_path):
    write_case(tmp_path)
    lines = (tmp_path / "osc_ac.txt").read_text().splitlines()
    f, re, im = lines[10].split()
    lines[10] = f" {f} {re} {abs(float(im)) * -1:.6e}"
    (tmp_path / "osc_ac.txt").write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0 and "resonances" in result.stderr
