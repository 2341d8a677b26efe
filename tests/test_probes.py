"""The benches read devices of each drawn cell's extraction by the names Magic gave them
(xcore.xN, xmix.xN, ...). Each such name must still be the device the bench's comment says
it is: right model, drain, gate and source in build/extracted/CELL.spice ('make extract'),
and no bench may read a drawn cell's device by its schematic name."""
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# every deck and include; the LNA current files are written from the core's extraction by
# scripts/lna_probe.py and held to it by tests/test_lna_probe.py
GENERATED = {"lna_current.inc", "lna_current_save.inc"}
BENCHES = [p for p in sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches" / "lib").glob("*.inc"))
           if p.name not in GENERATED]

# instance name of each cell in kapnor_rx and the benches
INSTANCE = {"kapnor_core": "xcore", "kapnor_mixer": "xmix", "kapnor_lpf": "xlpf", "kapnor_bias": "xbias"}

# schematic device: drain, gate, source and model, as the flat extraction names the nets
ROLES = {
    "kapnor_core": {
        "xlna.xm1p": ("xlna_xp", "inp", "vss", "nfet_01v8_lvt"),
        "xlna.xm1n": ("xlna_xn", "inn", "vss", "nfet_01v8_lvt"),
        "xlna.xm2p": ("lnap", "xlna_cas", "xlna_xp", "nfet_01v8_lvt"),
        "xlna.xm2n": ("lnan", "xlna_cas", "xlna_xn", "nfet_01v8_lvt"),
        "xlna.xm3p": ("lnap", "cmg", "vdd", "pfet_01v8_lvt"),
        "xlna.xm3n": ("lnan", "cmg", "vdd", "pfet_01v8_lvt"),
        "xgain.xm1p": ("outp", "xgain_gp", "xgain_tail", "nfet_01v8_lvt"),
        "xgain.xm1n": ("outn", "xgain_gn", "xgain_tail", "nfet_01v8_lvt"),
        "xgain.xmt": ("xgain_tail", "xgain_tg", "vss", "nfet_01v8"),
    },
    "kapnor_lpf": {
        # the P side is drawn as the N side's mirror image, so Magic names its source first
        "xmfp": ("outp", "gp", "vdd", "nfet_01v8_lvt"),
        "xmfn": ("vdd", "gn", "outn", "nfet_01v8_lvt"),
        "xmsp": ("outp", "ib_lpf", "vss", "nfet_01v8"),
        "xmsn": ("outn", "ib_lpf", "vss", "nfet_01v8"),
    },
    "kapnor_bias": {
        "xms3": ("vp", "su", "vss", "nfet_01v8"),
    },
    "kapnor_mixer": {
        "xmrp": ("sp", "gp", "vss", "nfet_01v8"),
        "xmrn": ("sn", "gn", "vss", "nfet_01v8"),
        "xmq1": ("outp", "lgp", "sp", "nfet_01v8_lvt"),
        "xmq2": ("outn", "lgn", "sp", "nfet_01v8_lvt"),
        "xmq3": ("outn", "lgp", "sn", "nfet_01v8_lvt"),
        "xmq4": ("outp", "lgn", "sn", "nfet_01v8_lvt"),
        "xmlp": ("outp", "cmg", "vdd", "pfet_01v8_lvt"),
        "xmln": ("outn", "cmg", "vdd", "pfet_01v8_lvt"),
    },
}


def drawn_cells():
    """Cells that signoff/kapnor.toml simulates from their layout."""
    config = tomllib.loads((ROOT / "signoff" / "kapnor.toml").read_text())
    return sorted(c["name"] for c in config.get("cell", []) if c.get("layout"))


def extracted_devices(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run 'make extract'")
    devices = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and len(fields) > 5:
            devices[fields[0].lower()] = (fields[1], fields[2], fields[3], fields[5])
    return devices


def probes(text, inst):
    """(role, extracted name) pairs as a bench names them."""
    i = re.escape(inst)
    pairs = re.findall(rf"headroom of {i}\.(\S+) \(extracted finger {i}\.(x\d+)\)", text)
    pairs += [(role, name) for name, role in re.findall(rf"probe {i}\.(x\d+) is (\S+?),?$", text, re.M)]
    pairs += [(role, name) for name, role in re.findall(rf"probe {i}\.(x\d+) is (\S+?),", text)]
    return sorted(set(pairs))


def unnamed_reads(text, inst):
    """Devices of inst that the text reads (@m paths) but names in no probe line: a schematic
    name, or an extracted finger without its line."""
    named = {name for _, name in probes(text, inst)}
    return [name for name in re.findall(rf"@m\.(?:xrx\.)?{re.escape(inst)}\.([\w.]+?)\.m", text)
            if name not in named]


def test_the_core_is_drawn():
    assert "kapnor_core" in drawn_cells()


@pytest.mark.parametrize("cell", drawn_cells())
def test_probed_devices_are_what_the_benches_say(cell):
    inst = INSTANCE[cell]
    devices = extracted_devices(cell)
    for bench in BENCHES:
        text = bench.read_text()
        pairs = probes(text, inst)
        for role, name in pairs:
            assert role in ROLES.get(cell, {}), f"{bench.name}: {inst}.{role} has no role in this test"
            drain, gate, source, model = ROLES[cell][role]
            assert name in devices, f"{bench.name}: {name} ({role}) is not in {cell}'s extraction"
            assert devices[name] == (drain, gate, source, "sky130_fd_pr__" + model), \
                f"{bench.name}: {name} is {devices[name]}, not {role}"
            # every @m path of the bench to this name uses the model it has
            for used in re.findall(rf"@m\.(?:xrx\.)?{inst}\.{name}\.m(\w+)\[", text):
                assert used == "sky130_fd_pr__" + model
        # no device of a drawn cell is read by its schematic name, or without its line above
        unnamed = unnamed_reads(text, inst)
        assert not unnamed, f"{bench.name}: {inst}.{unnamed} read but not named as extracted fingers"


def test_headroom_and_lna_noise_read_the_core():
    for bench in ("headroom.sp", "lna_noise.sp"):
        assert probes((ROOT / "benches" / bench).read_text(), "xcore"), f"no probe of the extracted core in {bench}"


def test_a_schematic_name_is_refused():
    text = "let r = @m.xrx.xcore.xlna.xm1p.msky130_fd_pr__nfet_01v8_lvt[vds]\n"
    assert unnamed_reads(text, "xcore") == ["xlna.xm1p"]


def test_a_named_finger_passes_and_an_unnamed_one_is_refused():
    named = ("let r = @m.xrx.xmix.x7.msky130_fd_pr__nfet_01v8[vds]\n"
             "echo \"headroom of xmix.xmrp (extracted finger xmix.x7): $&r mV\"\n")
    assert probes(named, "xmix") == [("xmrp", "x7")] and unnamed_reads(named, "xmix") == []
    assert unnamed_reads(named.replace("finger xmix.x7", "finger xmix.x8"), "xmix") == ["x7"]
