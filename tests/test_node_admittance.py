import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "rx_known.sp"


def run(detune, known="50k"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    text = DECK.read_text().replace(".param detune=1 rknown=50k", f".param detune={detune} rknown={known}")
    result = subprocess.run(["ngspice", "-b"], input=text, capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def test_known_resistor_is_read_at_resonance():
    assert run(1.0)["rx_kohm"] == pytest.approx(50, rel=0.01)


def test_known_resistor_is_read_through_detuning():
    # half an LSB (0.125% in C) drops alpha, not the reading
    tuned, detuned = run(1.0), run(1.00125)
    assert detuned["alpha"] < tuned["alpha"]
    assert detuned["rx_kohm"] == pytest.approx(50, rel=0.01)


def test_a_halved_resistor_reads_half():
    assert run(1.0, "25k")["rx_kohm"] == pytest.approx(25, rel=0.01)


def test_a_deck_that_fails_gives_no_figure():
    text = DECK.read_text().replace("rloss inp inn {rknown}", "rloss inp inn {nosuchparam}")
    result = subprocess.run(["ngspice", "-b"], input=text, capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert "rx_kohm = " not in result.stdout or "nan" in result.stdout.lower()
