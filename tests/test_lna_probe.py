"""The wake and sag benches read the LNA current from every input-pair finger of the extracted core,
through benches/lib/lna_current*.inc, which scripts/lna_probe.py writes from build/extracted/kapnor_core.spice
('make extract'). The committed files must be what the script writes from the current extraction."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "kapnor_core.spice"
sys.path.insert(0, str(ROOT / "scripts"))

import lna_probe  # noqa: E402


def test_probe_files_follow_the_extraction(tmp_path):
    if not EXTRACTED.exists():
        pytest.fail(f"{EXTRACTED} is missing: run 'make extract'")
    lna_probe.main(str(EXTRACTED), str(tmp_path))
    for name in ("lna_current.inc", "lna_current_save.inc"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / "lib" / name).read_text(), \
            f"benches/lib/{name} is stale: rerun python3 scripts/lna_probe.py"


def test_every_finger_of_both_sides_is_read():
    if not EXTRACTED.exists():
        pytest.fail(f"{EXTRACTED} is missing: run 'make extract'")
    devices = lna_probe.fingers(str(EXTRACTED))
    assert len(devices) == 160, "the drawn pair is 80 two-finger units a side"
    assert len({name for name, sign in devices}) == len(devices)


def test_a_finger_joined_elsewhere_is_refused(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt kapnor_core inp inn\n"
                   "X1 xlna_xp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15\n"
                   "X2 lnap inp vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15\n.ends\n")
    with pytest.raises(ValueError):
        lna_probe.fingers(str(bad))


def test_no_finger_is_an_error(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt kapnor_core inp inn\n.ends\n")
    with pytest.raises(ValueError):
        lna_probe.fingers(str(empty))
