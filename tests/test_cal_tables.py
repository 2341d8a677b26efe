import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cal_tables  # noqa: E402

# a made-up bank: 45 pF at code 0, bit k adds 2^k x 0.125 pF; the LNA 1 pF a side
CARDS = """* cards
.model tank kapnor_tank c_node=5.1e-11 g_node=7e-06
.model lna kapnor_lna g_in=4e-06 c_in=1e-12 c_rev=2e-16 gm=0.012
.param bank_c_code0=4.5e-11 """ + " ".join(
    f"bank_c_step{bit}={2 ** bit * 0.125e-12:.6g}" for bit in range(7)) + "\n"


def resonance(picofarads):
    return 1 / (2 * math.pi * math.sqrt(32.5e-9 * picofarads * 1e-12))


def rows(text):
    return [line.split() for line in text.splitlines() if not line.startswith("#")]


def test_known_bank_gives_its_resonances():
    text, nearest = cal_tables.table("tt", CARDS)
    table = rows(text)
    assert len(table) == 128
    # the LNA's 1 pF a side is 0.5 pF across the node
    assert float(table[0][1]) == pytest.approx(resonance(45.5), abs=0.2)
    assert float(table[127][1]) == pytest.approx(resonance(45.5 + 127 * 0.125), abs=0.2)
    assert float(table[5][1]) == pytest.approx(resonance(45.5 + 5 * 0.125), abs=0.2)
    best = min(range(128), key=lambda code: abs(resonance(45.5 + code * 0.125) - 123e6))
    assert nearest == best
    assert f"nearest to 123 MHz: code {best}" in text


def test_bits_are_read_by_weight():
    # swapping two bits' steps moves the codes that hold one of them
    swapped = CARDS.replace("bank_c_step0=1.25e-13", "bank_c_step0=X").replace(
        "bank_c_step1=2.5e-13", "bank_c_step1=1.25e-13").replace("bank_c_step0=X", "bank_c_step0=2.5e-13")
    plain, _ = cal_tables.table("tt", CARDS)
    other, _ = cal_tables.table("tt", swapped)
    assert rows(plain)[1] != rows(other)[1]
    assert rows(plain)[3] == rows(other)[3]


@pytest.mark.parametrize("broken", [
    CARDS.replace("bank_c_step3=1e-12", "bank_c_step3=1e-12x"),
    CARDS.replace("bank_c_step6=8e-12", ""),
    CARDS.replace("c_in=1e-12", "c_out=1e-12"),
    CARDS.replace("bank_c_code0=4.5e-11", "bank_c_code0=-4.5e-11"),
    CARDS.replace("bank_c_step2=5e-13", "bank_c_step2 5e-13"),
    "",
])
def test_missing_or_garbled_cards_fail(broken):
    with pytest.raises(cal_tables.TableError):
        cal_tables.table("tt", broken)


def test_unknown_corner_is_refused(capsys):
    assert cal_tables.main(["nokit_tt"]) == 1
