"""The mixer CMFB deck's double injection on a loop with a known answer.

The deck's break and measurement (everything from its '* loop break' line on) are run
unchanged on a two-pole loop of controlled sources built on the deck's own nodes: cmg is
the forward side (the loads' gates, here a resistor and capacitor to ground) and cmo the
return side (the amplifier's output, its own resistor and capacitor). Closed, the two
loads are in parallel, so the loop gain is

    T(s) = gm1 Z1(s) * gm2 (Zo || Zg)(s)

two real poles, whose crossover and phase margin follow in closed form. Each side of the
break is loaded, so the voltage and the current runs alone both read wrong, and only the
combination with the right signs gives T.
"""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "lib" / "mixer_cmfb.inc"
MARK = "* loop break"

# forward side loaded more lightly than the return side, and the other way round
CASES = {
    "return_side_heavier": dict(rg=40e3, cg=16e-15, ro=10e3, co=50e-15),
    "forward_side_heavier": dict(rg=10e3, cg=50e-15, ro=40e3, co=16e-15),
}
GM1, R1, C1, GM2 = 1e-3, 12.5e3, 12.73e-12, 1e-3


def deck_tail():
    text = DECK.read_text()
    assert text.count(MARK) == 1, f"{DECK.name} has no single '{MARK}' line"
    tail = text[text.index(MARK):]
    assert "vinj cmg cmo" in tail and "iinj 0 cmo" in tail and ".control" in tail
    return tail


def toy(rg, cg, ro, co, gm1=GM1):
    return "\n".join([
        "Known two-pole loop on the mixer CMFB deck's break",
        f"rg cmg 0 {rg}",
        f"cg cmg 0 {cg}",
        f"g1 0 x cmg 0 {gm1}",
        f"r1 x 0 {R1}",
        f"c1 x 0 {C1}",
        f"g2 cmo 0 x 0 {GM2}",
        f"ro cmo 0 {ro}",
        f"co cmo 0 {co}",
        deck_tail(),
        ".end",
        "",
    ])


def known(rg, cg, ro, co):
    """Crossover (Hz) and phase margin (deg) of T = A0 / ((1 + s/w1)(1 + s/w2))."""
    rp = rg * ro / (rg + ro)
    a0 = GM1 * R1 * GM2 * rp
    f1 = 1 / (2 * math.pi * R1 * C1)
    f2 = 1 / (2 * math.pi * rp * (cg + co))
    # |T| = 1: (1 + x/f1^2)(1 + x/f2^2) = a0^2 with x = f^2
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - a0 ** 2
    f = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - math.degrees(math.atan(f / f1) + math.atan(f / f2))
    return f, pm, 20 * math.log10(a0)


def run(text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    result = subprocess.run(["ngspice", "-b"], input=text, capture_output=True, text=True,
                            cwd=ROOT, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("case", sorted(CASES))
def test_deck_reads_the_known_loop(case):
    values = CASES[case]
    f, pm, dc_db = known(**values)
    # a loop with a margin that a swapped sign or a single injection would not give
    assert 60 < pm < 80
    got = run(toy(**values))
    assert got["pm_deg"] == pytest.approx(pm, abs=1.0)
    assert got["ugf_mhz"] == pytest.approx(f / 1e6, rel=0.02)
    assert got["dc_gain_db"] == pytest.approx(dc_db, abs=0.1)


def test_a_loop_that_never_crosses_gives_no_margin():
    # forward gain a hundred times too small: |T| stays below 1, so no crossover exists
    got = run(toy(**CASES["return_side_heavier"], gm1=GM1 / 1000))
    assert "pm_deg" not in got and "ugf_mhz" not in got
