"""The device bench: its copies match the design's sizes, and its measurement lines read
known devices right."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "devices.sp"
KNOWN = ROOT / "tests" / "cases" / "device_known.sp"

# bench instance: (netlist file, subcircuit, instance there)
COPIES = {
    "xmr": ("kapnor_core", "kapnor_lna", "XMR"),
    "xmrc": ("kapnor_core", "kapnor_lna", "XMRC"),
    "xmcd": ("kapnor_core", "kapnor_lna", "XMCD"),
    "xrcs": ("kapnor_core", "kapnor_lna", "XRCS"),
    "xcb": ("kapnor_core", "kapnor_lna", "XCB"),
    "xcc": ("kapnor_core", "kapnor_lna", "XCC"),
    "xrg": ("kapnor_core", "kapnor_lna", "XRGP1"),
    "xm1": ("kapnor_core", "kapnor_lna", "XM1P"),
    "xm2": ("kapnor_core", "kapnor_lna", "XM2P"),
    "xm3": ("kapnor_core", "kapnor_lna", "XM3P"),
    "xrb": ("kapnor_core", "kapnor_lna", "XRBP"),
    "xrc": ("kapnor_core", "kapnor_lna", "XRCP"),
    "xrlv": ("kapnor_core", "kapnor_gain", "XRLV"),
    "xmtr": ("kapnor_core", "kapnor_gain", "XMTR"),
    "xcg": ("kapnor_core", "kapnor_gain", "XCG"),
    "xrgp": ("kapnor_core", "kapnor_gain", "XRGP"),
    "xg1p": ("kapnor_core", "kapnor_gain", "XM1P"),
    "xg1n": ("kapnor_core", "kapnor_gain", "XM1N"),
    "xrlp": ("kapnor_core", "kapnor_gain", "XRLP"),
    "xrln": ("kapnor_core", "kapnor_gain", "XRLN"),
    "xmt": ("kapnor_core", "kapnor_gain", "XMT"),
    "xc1": ("kapnor_core", "kapnor_lna", "XM1P"),
    "xc2": ("kapnor_core", "kapnor_lna", "XM2P"),
    "xc3": ("kapnor_core", "kapnor_lna", "XM3P"),
    "xc4": ("kapnor_core", "kapnor_gain", "XMT"),
    "xk1": ("kapnor_trim", "kapnor_trim", "XC0P"),
    "xk2": ("kapnor_tank", "kapnor_tank", "XC1"),
}


def instances(text):
    """{(subcircuit, instance): (model, {W, L, nf})} from a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found, subckt = {}, None
    for line in joined.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            subckt = fields[1]
        elif fields[0].lower().startswith(".ends"):
            subckt = None
        elif fields[0][0] in "xX":
            model = next((f for f in fields if f.startswith("sky130_fd_pr__")), None)
            if model is None:
                continue
            sizes = dict(re.findall(r"\b(W|L|nf)=([0-9.]+)", line))
            found[(subckt, fields[0])] = (model, sizes)
    return found


def test_every_copy_has_the_design_size():
    bench = instances(BENCH.read_text())
    for name, (netlist, subckt, instance) in COPIES.items():
        design = instances((ROOT / "netlist" / f"{netlist}.spice").read_text())
        assert (None, name) in bench, f"{name} is not in {BENCH.name}"
        assert (subckt, instance) in design, f"{instance} is not in {subckt}"
        assert bench[(None, name)] == design[(subckt, instance)], f"{name} differs from {subckt}.{instance}"


def run(text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    result = subprocess.run(["ngspice", "-b"], input=text, capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def known(**changes):
    text = KNOWN.read_text()
    for name, value in changes.items():
        text = re.sub(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
    return run(text)


def test_a_resistor_reads_its_own_noise_factor():
    # 4kT/R against 4kT gm with gm = 1/R
    assert known()["gamma"] == pytest.approx(1.0, rel=0.001)


def test_half_the_resistor_reads_twice_the_factor():
    assert known(rdut=50)["gamma"] == pytest.approx(2.0, rel=0.001)


def test_the_factor_follows_the_run_temperature():
    text = KNOWN.read_text().replace(".temp 27", ".temp 85")
    assert run(text)["gamma"] == pytest.approx(1.0, rel=0.001)


@pytest.mark.parametrize("vt", [0.5, 0.65])
def test_threshold_of_a_known_device_both_polarities(vt):
    figures = known(vt=vt)
    assert figures["vth_n"] == pytest.approx(vt, abs=0.002)
    assert figures["vth_p"] == pytest.approx(vt, abs=0.002)


@pytest.mark.parametrize("vt", [0.5, 0.65])
def test_gate_voltage_and_gm_over_id_at_a_known_current(vt):
    figures = known(vt=vt)
    assert figures["vgs_at"] == pytest.approx(vt + 0.5, abs=0.001)
    assert figures["gm_id_at"] == pytest.approx(4.0, rel=0.01)


def test_a_sweep_with_no_current_gives_no_threshold():
    text = KNOWN.read_text().replace("let idv = abs(vc2d#branch)", "let idv = abs(nosuchvector)")
    result = subprocess.run(["ngspice", "-b"], input=text, capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert not re.search(r"^vth_n = [-+0-9.eE]+$", result.stdout, re.M)
