"""The benches read devices of the extracted core by the names Magic gave them (xcore.xN).
Each such name must still be the device the bench's comment says it is: right model,
drain, gate and source in build/extracted/kapnor_core.spice ('make extract')."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "kapnor_core.spice"

# schematic device: drain, gate, source and model, as the flat extraction names the nets
ROLES = {
    "xlna.xm1p": ("xlna_xp", "inp", "vss", "nfet_01v8_lvt"),
    "xlna.xm1n": ("xlna_xn", "inn", "vss", "nfet_01v8_lvt"),
    "xlna.xm2p": ("lnap", "xlna_cas", "xlna_xp", "nfet_01v8_lvt"),
    "xlna.xm2n": ("lnan", "xlna_cas", "xlna_xn", "nfet_01v8_lvt"),
    "xlna.xm3p": ("lnap", "cmg", "vdd", "pfet_01v8_lvt"),
    "xlna.xm3n": ("lnan", "cmg", "vdd", "pfet_01v8_lvt"),
    "xgain.xm1p": ("outp", "xgain_gp", "xgain_tail", "nfet_01v8_lvt"),
    "xgain.xm1n": ("outn", "xgain_gn", "xgain_tail", "nfet_01v8_lvt"),
    "xgain.xmt": ("xgain_tail", "xgain_tg", "vss", "nfet_01v8"),
}


def extracted_devices():
    if not EXTRACTED.exists():
        pytest.fail(f"{EXTRACTED} is missing: run 'make extract'")
    devices = {}
    for line in EXTRACTED.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and len(fields) > 5:
            devices[fields[0].lower()] = (fields[1], fields[2], fields[3], fields[5])
    return devices


def probes(bench):
    """(role, extracted name) pairs as a bench names them."""
    text = (ROOT / "benches" / bench).read_text()
    pairs = re.findall(r"headroom of xcore\.(\S+) \(extracted finger xcore\.(x\d+)\)", text)
    pairs += [(role, name) for name, role in re.findall(r"probe xcore\.(x\d+) is (\S+?),?$", text, re.M)]
    pairs += [(role, name) for name, role in re.findall(r"probe xcore\.(x\d+) is (\S+?),", text)]
    return sorted(set(pairs))


@pytest.mark.parametrize("bench", ["headroom.sp", "lna_noise.sp"])
def test_probed_devices_are_what_the_bench_says(bench):
    devices = extracted_devices()
    pairs = probes(bench)
    assert pairs, f"no probe of the extracted core found in {bench}"
    text = (ROOT / "benches" / bench).read_text()
    for role, name in pairs:
        drain, gate, source, model = ROLES[role]
        assert name in devices, f"{bench}: {name} ({role}) is not in the extraction"
        assert devices[name] == (drain, gate, source, "sky130_fd_pr__" + model), \
            f"{bench}: {name} is {devices[name]}, not {role}"
        # every @m path of the bench to this name uses the model it has
        for used in re.findall(rf"@m\.(?:xrx\.)?xcore\.{name}\.m(\w+)\[", text):
            assert used == "sky130_fd_pr__" + model
    # and no device of the core is read without its line above
    named = {name for _, name in pairs}
    for name in re.findall(r"@m\.(?:xrx\.)?xcore\.(x\d+)\.", text):
        assert name in named, f"{bench}: xcore.{name} is read but not named"
