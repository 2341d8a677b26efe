import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_plots  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "datasheet_plots.py"
CASES = Path(__file__).resolve().parent / "cases"


def place(folder, bench, corner, case):
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, run / f"{bench}.txt")


def write_point(folder, corner, supply, temp, gain):
    run = folder / "spec" / "core_gain_point" / f"{corner}_temp_{float(temp)}_vdd_{supply}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "core_gain_point.txt").write_text(
        f" 1.23e+08 {gain:.10e} 1.23e+08 {supply:.10e} 1.23e+08 {temp:.10e} \n")


def write_sweep(folder, gain=lambda corner, supply, temp: 30 + 2 * supply + temp / 100):
    for corner in datasheet_plots.SWEEP_CORNERS:
        for supply in datasheet_plots.SUPPLIES:
            for temp in datasheet_plots.TEMPERATURES:
                write_point(folder, corner, supply, temp, gain(corner, supply, temp))


# alpha: a resonance of peak 150 at 123.2 MHz with Q 150, sampled every 0.1 MHz

def test_known_alpha_curve(tmp_path):
    place(tmp_path, "alpha_curve", "tt", "datasheet_alpha_curve.txt")
    freq, (alpha, phase) = datasheet_plots.read_curve(tmp_path, "alpha_curve", "tt", 2)
    assert len(freq) == 21
    figures = datasheet_plots.alpha_figures(freq, alpha)
    assert figures["alpha_peak"] == pytest.approx(150, rel=1e-9)
    assert figures["f_peak_mhz"] == pytest.approx(123.2, abs=1e-6)
    assert figures["alpha_123"] == pytest.approx(150 / math.sqrt(1 + (300 * 0.2 / 123.2) ** 2), rel=1e-6)
    assert figures["bw_mhz"] == pytest.approx(123.2 / 150, rel=0.03)
    assert phase[0] > phase[-1]


def test_bandwidth_of_a_lopsided_peak_in_both_orders():
    freq = np.linspace(120e6, 126e6, 61)
    alpha = np.where(freq < 123e6, 100 - 20 * (123e6 - freq) / 1e6, 100 - 40 * (freq - 123e6) / 1e6)
    figures = datasheet_plots.alpha_figures(freq, alpha)
    low = 123 - (100 - 100 / math.sqrt(2)) / 20
    high = 123 + (100 - 100 / math.sqrt(2)) / 40
    assert figures["bw_mhz"] == pytest.approx(high - low, rel=1e-6)
    mirrored = datasheet_plots.alpha_figures(freq, alpha[::-1])
    assert mirrored["bw_mhz"] == pytest.approx(high - low, rel=1e-6)
    assert mirrored["f_peak_mhz"] == pytest.approx(123, abs=1e-6)


def test_peak_at_the_sweep_edge_fails():
    freq = np.linspace(113e6, 133e6, 21)
    with pytest.raises(ValueError):
        datasheet_plots.alpha_figures(freq, np.linspace(10, 150, 21))


def test_garbled_alpha_curve_fails(tmp_path):
    place(tmp_path, "alpha_curve", "tt", "datasheet_alpha_garbled.txt")
    with pytest.raises(ValueError):
        datasheet_plots.read_curve(tmp_path, "alpha_curve", "tt", 2)


def test_missing_alpha_curve_fails(tmp_path):
    with pytest.raises(OSError):
        datasheet_plots.read_curve(tmp_path, "alpha_curve", "tt", 2)


# noise figure

def test_noise_figure_at_123_mhz_and_least():
    freq = np.linspace(100e6, 145e6, 451)
    nf_db = 0.5 + ((freq - 124e6) / 1e6) ** 2
    figures = datasheet_plots.nf_figures(freq, nf_db)
    assert figures["nf_123_db"] == pytest.approx(1.5, abs=1e-9)
    assert figures["nf_min_db"] == pytest.approx(0.5, abs=1e-9)
    assert figures["f_min_mhz"] == pytest.approx(124, abs=1e-6)


def test_noise_sweep_without_123_mhz_fails():
    freq = np.linspace(125e6, 145e6, 41)
    with pytest.raises(ValueError):
        datasheet_plots.nf_figures(freq, np.ones_like(freq))


# core gain over supply and temperature

def test_known_core_gain_point():
    gain, supply, temp = datasheet_plots.read_point(CASES / "datasheet_core_gain_point.txt")
    assert (gain, supply, temp) == (36.5, 1.6, -40)


def test_sweep_and_its_window(tmp_path):
    write_sweep(tmp_path)
    sweep = datasheet_plots.read_sweep(tmp_path)
    assert sweep["ss"][(1.6, -40)] == pytest.approx(30 + 3.2 - 0.4)
    # 2 dB/V over 0.4 V and 0.01 dB/C over 125 C
    assert datasheet_plots.window_db(sweep["tt"]) == pytest.approx(0.8 + 1.25)


def test_window_takes_the_spread_in_either_order():
    rising = {(1.4, 27): 35.0, (1.8, 27): 37.5}
    falling = {(1.4, 27): 37.5, (1.8, 27): 35.0}
    assert datasheet_plots.window_db(rising) == pytest.approx(2.5)
    assert datasheet_plots.window_db(falling) == pytest.approx(2.5)


def test_sweep_with_a_missing_point_fails(tmp_path):
    write_sweep(tmp_path)
    shutil.rmtree(tmp_path / "spec" / "core_gain_point" / "ff_temp_85.0_vdd_1.6")
    with pytest.raises(ValueError, match="ff"):
        datasheet_plots.read_sweep(tmp_path)


def test_garbled_core_gain_point_fails(tmp_path):
    write_sweep(tmp_path)
    path = tmp_path / "spec" / "core_gain_point" / "tt_temp_27.0_vdd_1.4" / "core_gain_point.txt"
    path.write_text(" 1.23e+08 nan 1.23e+08 1.4 1.23e+08 27\n")
    with pytest.raises(ValueError):
        datasheet_plots.read_sweep(tmp_path)
    path.write_text(" 1.23e+08 36.0 1.23e+08 1.4\n")
    with pytest.raises(ValueError):
        datasheet_plots.read_sweep(tmp_path)


# IF waveform

def test_chain_figures_known_gain():
    time = np.arange(0, 2e-6 + 0.05e-9, 0.1e-9)
    node = 150e-6 * np.sin(2 * math.pi * 123e6 * time)
    intermediate = 30e-3 * np.cos(2 * math.pi * 5e6 * time)
    figures = datasheet_plots.chain_figures(time, node, intermediate)
    assert figures["node_uv"] == pytest.approx(150, rel=1e-3)
    assert figures["if_mv"] == pytest.approx(30, rel=1e-3)
    assert figures["conv_gain_db"] == pytest.approx(20 * math.log10(200), abs=0.01)


# the script as 'make plots' runs it

def test_script_fails_on_missing_runs(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), str(tmp_path / "doc")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "datasheet_plots:" in result.stderr
    assert not (tmp_path / "doc").exists()


def test_script_fails_on_a_garbled_curve(tmp_path):
    freq = np.linspace(100e6, 145e6, 451)
    for corner in datasheet_plots.CURVE_CORNERS:
        place(tmp_path / "curves", "alpha_curve", corner, "datasheet_alpha_curve.txt")
        run = tmp_path / "curves" / "spec" / "nf_curve" / corner
        run.mkdir(parents=True)
        (run / "nf_curve.txt").write_text("".join(f" {f:.10e} {1 + abs(f - 123e6) / 1e6:.10e} \n" for f in freq))
    place(tmp_path / "curves", "alpha_curve", "ss_hot", "datasheet_alpha_garbled.txt")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), str(tmp_path / "doc")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "ss_hot" in result.stderr and "not a number" in result.stderr
