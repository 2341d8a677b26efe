import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cal_logic  # noqa: E402

GOOD = """reset: unknown outputs 0
case tt, L x 1.00: found 52 expected 52 (0.21 LSB) status 0 in 19.96 us
cal_time_us = 21.769
failures = 2
unknown_outputs = 1
"""


def test_figures_are_read():
    assert cal_logic.figures(GOOD) == {"cal_time_us": 21.769, "failures": 2, "unknown_outputs": 1}


@pytest.mark.parametrize("broken", [
    GOOD.replace("failures = 2\n", ""),
    GOOD.replace("unknown_outputs = 1\n", ""),
    GOOD + "failures = 0\n",
    GOOD.replace("failures = 2", "failures = two"),
    "ERROR no table tests/cases/cal_tank/tt.txt\n" + GOOD,
    "",
])
def test_missing_twice_or_garbled_figures_fail(broken):
    with pytest.raises(cal_logic.BenchError):
        cal_logic.figures(broken)
