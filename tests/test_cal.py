import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cal  # noqa: E402

NAMES = ["time"] + [f"v(trim{bit})" for bit in range(7)] + [
    f"v(xrx.xtrim.{side}{bit})" for bit in range(7) for side in "ab"]


def table(rows):
    """A wrdata table: rows of (time, code, mid-point level of every bit)."""
    lines = [" ".join(NAMES)]
    for time, code, level in rows:
        trims = [1.8 if code >> bit & 1 else 0.0 for bit in range(7)]
        mids = [level + 0.01 * bit for bit in range(7) for _ in "ab"]
        lines.append(" ".join(f"{value:g}" for value in [time, *trims, *mids]))
    return "\n".join(lines) + "\n"


def test_codes_read_each_bit_by_weight():
    columns = cal.read_table(table([(0, 64, 0.9), (1e-6, 5, 0.9), (2e-6, 127, 0.9)]))
    assert cal.codes(columns, 0.9) == [64, 5, 127]


def test_decisions_give_the_off_mid_points_before_each_change():
    columns = cal.read_table(table([(0, 64, 0.9), (1e-6, 64, 0.8), (2e-6, 96, 0.7), (3e-6, 96, 0.6)]))
    changes = cal.decisions(columns, 0.9)
    assert len(changes) == 1
    time, before, after, mids = changes[0]
    assert (time, before, after) == (2e-6, 64, 96)
    # bits 0 to 5 were off before the change, at the level of the row before it
    assert sorted(mids) == [0, 1, 2, 3, 4, 5]
    assert mids[0] == pytest.approx(0.8)
    assert mids[5] == pytest.approx(0.85)


def test_code_at_takes_the_first_row_at_or_after():
    columns = cal.read_table(table([(0, 0, 0.9), (1e-6, 64, 0.9), (2e-6, 32, 0.9)]))
    assert cal.code_at(columns, 0.9, 1.5e-6) == 32
    assert cal.code_at(columns, 0.9, 1e-6) == 64
    with pytest.raises(cal.CalError):
        cal.code_at(columns, 0.9, 3e-6)


def test_integrator_pull_at_50_ps_is_a_tenth_of_a_code():
    assert cal.integrator_pull_lsb(50) == pytest.approx(0.0995, abs=5e-4)
    assert cal.integrator_pull_lsb(25) == pytest.approx(0.0995 / 4, abs=2e-4)


@pytest.mark.parametrize("broken", [
    "",
    table([(0, 0, 0.9)]).replace("v(trim3)", "v(trimx)"),
    table([(0, 0, 0.9), (1e-6, 1, 0.9)]).rstrip("\n") + " 7\n",
    table([(0, 0, 0.9)]).replace("0.9 ", "0.9x ", 1),
])
def test_missing_or_garbled_table_fails(broken):
    with pytest.raises(cal.CalError):
        cal.read_table(broken)


def test_results_need_each_name_once():
    text = "cal_tran t_cal 2e-07\nchatter\ncal_tran t_done 1.9e-05\ncal_tran vdd 0.9\n"
    assert cal.results(text, "cal_tran", ["t_cal", "t_done", "vdd"])["t_done"] == 1.9e-05
    with pytest.raises(cal.CalError):
        cal.results(text.replace("cal_tran t_done 1.9e-05\n", ""), "cal_tran", ["t_cal", "t_done"])
    with pytest.raises(cal.CalError):
        cal.results(text + "cal_tran vdd 0.9\n", "cal_tran", ["vdd"])
    with pytest.raises(cal.CalError):
        cal.results(text.replace("t_done 1.9e-05", "t_done nan?"), "cal_tran", ["t_done"])
