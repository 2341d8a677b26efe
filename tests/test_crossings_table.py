import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings_table  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "crossings_table.py"
CORNERS = crossings_table.CORNERS

LIMITS = """
[[spec]]
name = "gain"
figure = "b.gain"
min = 32
unit = "dB"

[[spec]]
name = "noise"
figure = "b.noise"
max = 3
unit = "nV"

[[spec]]
name = "current"
figure = "b.i"
max = 5
corners = ["tt"]
"""


def write(tmp_path, rows):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{c},{v},u,schematic\n" for r, c, v in rows))
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    return str(values), [str(limits)]


def full(name, values):
    return [(name, corner, value) for corner, value in zip(CORNERS, values)]


def test_min_and_max_rows_are_judged_both_ways(tmp_path):
    rows = full("gain", [31.9, 32.0, 40, 33, 32.1]) + full("noise", [3.1, 2.9, 3.0, 1, 2])
    text = crossings_table.table(*write(tmp_path, rows))
    gain = next(line for line in text.splitlines() if line.startswith("| gain"))
    noise = next(line for line in text.splitlines() if line.startswith("| noise"))
    assert gain.split(" | ")[2:4] == ["31.9 **missed**", "32 met"]
    assert noise.split(" | ")[2:4] == ["3.1 **missed**", "2.9 met"]
    assert "at least 32 dB" in gain and "at most 3 nV" in noise


def test_typical_only_row_is_shown_without_verdict(tmp_path):
    text = crossings_table.table(*write(tmp_path, full("current", [6, 1, 1, 1, 1])))
    line = next(line for line in text.splitlines() if line.startswith("| current"))
    assert "(typical only)" in line and "missed" not in line and "met" not in line


def test_missing_corner_fails(tmp_path):
    with pytest.raises(ValueError):
        crossings_table.table(*write(tmp_path, full("gain", [40, 40, 40, 40, 40])[:4]))


def test_row_without_limit_fails(tmp_path):
    with pytest.raises(ValueError):
        crossings_table.table(*write(tmp_path, full("other", [1, 1, 1, 1, 1])))


def test_signed_off_corner_is_refused(tmp_path):
    with pytest.raises(ValueError):
        crossings_table.table(*write(tmp_path, [("gain", "tt", 40)]))


def test_garbled_or_missing_input_fails(tmp_path):
    values, limits = write(tmp_path, [])
    Path(values).write_text("row,where,value,unit,netlist\ngain,x1_hot,abc,dB,schematic\n")
    result = subprocess.run([sys.executable, str(SCRIPT), values, *limits], capture_output=True, text=True)
    assert result.returncode != 0 and "crossings_table" in result.stderr
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.csv"), *limits],
                            capture_output=True, text=True)
    assert result.returncode != 0
