import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import ifgain  # noqa: E402

SCRIPT = ROOT / "scripts" / "ifgain.py"
STEP = 0.25e-9


def write_record(path, if_early, if_late, emf_freq, emf=1e-6, if_freq=5e6, start=0.0, stop=3e-6):
    """A record as the decks write it: time, IF, time, emf. The IF tone is if_early before 2 us and if_late
    after, with a DC level, LO and sum-frequency spurs; the emf is a sine at emf_freq."""
    time = start + STEP * np.arange(int(round((stop - start) / STEP)) + 1)
    envelope = np.where(time < 2e-6, if_early, if_late)
    intermediate = (0.05 + envelope * np.cos(2 * math.pi * if_freq * time + 0.7)
                    + 2e-3 * np.sin(2 * math.pi * 118e6 * time) + 1e-3 * np.sin(2 * math.pi * 241e6 * time))
    source = emf * np.sin(2 * math.pi * emf_freq * time)
    with open(path, "w") as handle:
        for t, a, b in zip(time, intermediate, source):
            handle.write(f" {t:.10e} {a:.10e} {t:.10e} {b:.10e} \n")
    return path


def write_pair(folder, deck, wanted, image, wanted_early=None):
    """The 123 MHz and 113 MHz records of one deck; wanted_early is the 123 MHz run's IF before 2 us."""
    folder.mkdir(parents=True, exist_ok=True)
    rf, im = ifgain.records(folder, deck)
    write_record(rf, wanted if wanted_early is None else wanted_early, wanted, 123e6)
    write_record(im, 5 * image, image, 113e6)
    return rf, im


def db(ratio):
    return 20 * math.log10(ratio)


def test_known_gain_and_image(tmp_path):
    # the gain window (1 to 2 us) reads 30 mV, the image window (2 to 3 us) 36 mV and 1.6 mV;
    # before 2 us the image run's IF is five times its late level, as a ringing tank would leave it
    rf, im = write_pair(tmp_path, "rx_if", 36e-3, 1.6e-3, wanted_early=30e-3)
    assert ifgain.conversion_gain_db(rf) == pytest.approx(db(30e-3 / 1e-6), abs=0.01)
    assert ifgain.image_db(rf, im) == pytest.approx(db(1.6 / 36), abs=0.01)


def test_gain_is_read_against_the_emf(tmp_path):
    rf = write_record(tmp_path / "a.txt", 30e-3, 30e-3, 123e6, emf=0.995e-6)
    assert ifgain.conversion_gain_db(rf) == pytest.approx(db(30e-3 / 0.995e-6), abs=0.01)


@pytest.mark.parametrize("offset", [3.0, -3.0])
def test_errors_are_model_less_transistors(tmp_path, offset):
    scale = 10 ** (offset / 20)
    transistors = write_pair(tmp_path / "rx", "rx_if", 36e-3, 1.6e-3)
    # model: gain offset dB away, image response offset dB away the same way
    model = write_pair(tmp_path / "model", "model_if", 36e-3 * scale, 1.6e-3 * scale ** 2)
    errors = ifgain.errors_db(model, transistors)
    assert errors["gain_error_db"] == pytest.approx(offset, abs=0.01)
    assert errors["image_error_db"] == pytest.approx(offset, abs=0.01)


def test_errors_of_unequal_rows_keep_their_own_signs(tmp_path):
    transistors = write_pair(tmp_path / "rx", "rx_if", 36e-3, 1.6e-3)
    model = write_pair(tmp_path / "model", "model_if", 18e-3, 1.6e-3)
    errors = ifgain.errors_db(model, transistors)
    assert errors["gain_error_db"] == pytest.approx(-6.02, abs=0.01)
    assert errors["image_error_db"] == pytest.approx(+6.02, abs=0.01)
    errors = ifgain.errors_db(transistors, model)
    assert errors["gain_error_db"] == pytest.approx(+6.02, abs=0.01)
    assert errors["image_error_db"] == pytest.approx(-6.02, abs=0.01)


def test_if_at_the_wrong_frequency_reads_near_zero(tmp_path):
    rf = write_record(tmp_path / "a.txt", 30e-3, 30e-3, 123e6, if_freq=6e6)
    try:
        gain = ifgain.conversion_gain_db(rf)
    except ifgain.IfGainError:
        return
    assert gain < db(30e-3 / 1e-6) - 40


@pytest.mark.parametrize("emf, freq", [(2e-6, 123e6), (0.5e-6, 123e6), (1.02e-6, 123e6), (1e-6, 113e6)])
def test_emf_other_than_asked_fails(tmp_path, emf, freq):
    rf = write_record(tmp_path / "a.txt", 30e-3, 30e-3, freq, emf=emf)
    with pytest.raises(ifgain.WrongEmf):
        ifgain.conversion_gain_db(rf)


def test_image_run_still_at_123_mhz_fails(tmp_path):
    rf, im = write_pair(tmp_path, "rx_if", 36e-3, 1.6e-3)
    write_record(im, 36e-3, 36e-3, 123e6)
    with pytest.raises(ifgain.WrongEmf):
        ifgain.image_db(rf, im)


def test_missing_record_fails(tmp_path):
    rf, im = write_pair(tmp_path, "rx_if", 36e-3, 1.6e-3)
    im.unlink()
    with pytest.raises(ifgain.RecordMissing):
        ifgain.image_db(rf, im)
    with pytest.raises(ifgain.RecordMissing):
        ifgain.conversion_gain_db(tmp_path / "nothing.txt")


@pytest.mark.parametrize("garble", ["nan-ish", "field", "empty"])
def test_garbled_record_fails(tmp_path, garble):
    rf = write_record(tmp_path / "a.txt", 30e-3, 30e-3, 123e6)
    lines = rf.read_text().splitlines()
    fields = lines[5000].split()
    if garble == "nan-ish":
        fields[1] = "nan-ish"
    elif garble == "field":
        fields = fields[:3]
    lines[5000] = " ".join(fields)
    rf.write_text("" if garble == "empty" else "\n".join(lines) + "\n")
    with pytest.raises(ifgain.RecordGarbled):
        ifgain.conversion_gain_db(rf)


def test_record_short_of_a_window_fails(tmp_path):
    short = write_record(tmp_path / "short.txt", 30e-3, 30e-3, 123e6, stop=2.5e-6)
    assert ifgain.conversion_gain_db(short) == pytest.approx(db(30e-3 / 1e-6), abs=0.01)
    with pytest.raises(ifgain.WindowNotCovered):
        ifgain.image_db(short, write_record(tmp_path / "im.txt", 1e-3, 1e-3, 113e6))
    late = write_record(tmp_path / "late.txt", 30e-3, 30e-3, 123e6, start=1.5e-6)
    with pytest.raises(ifgain.WindowNotCovered):
        ifgain.conversion_gain_db(late)


def test_zero_if_fails(tmp_path):
    rf = write_record(tmp_path / "a.txt", 0.0, 0.0, 123e6)
    text = re.sub(r"^( \S+ )\S+", r"\g<1>0.0000000000e+00", rf.read_text(), flags=re.MULTILINE)
    rf.write_text(text)
    with pytest.raises(ifgain.NoTone):
        ifgain.conversion_gain_db(rf)


def run(*folders):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, folders)], capture_output=True, text=True)


def test_command_prints_both_figures_and_errors(tmp_path):
    write_pair(tmp_path / "rx", "rx_if", 36e-3, 1.6e-3)
    write_pair(tmp_path / "model", "model_if", 36e-3 * 10 ** (1 / 20), 1.6e-3)
    result = run(tmp_path / "model", tmp_path / "rx")
    assert result.returncode == 0, result.stderr
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}
    assert values["transistor_if_gain_db"] == pytest.approx(db(36e3), abs=0.01)
    assert values["model_if_gain_db"] == pytest.approx(db(36e3) + 1, abs=0.01)
    assert values["if_gain_error_db"] == pytest.approx(1.0, abs=0.01)
    assert values["image_error_db"] == pytest.approx(-1.0, abs=0.01)


def test_command_fails_on_a_missing_folder(tmp_path):
    write_pair(tmp_path / "rx", "rx_if", 36e-3, 1.6e-3)
    result = run(tmp_path / "model", tmp_path / "rx")
    assert result.returncode != 0
    assert "ifgain:" in result.stderr


@pytest.mark.parametrize("deck", ["rx_if", "model_if"])
def test_decks_write_the_records_read_here(deck):
    text = (ROOT / "benches/model" / f"{deck}.sp").read_text()
    for path in ifgain.records(".", deck):
        assert re.search(rf"^wrdata {path.name} vif vemf$", text, re.MULTILINE)
    assert re.findall(r"^tran .*$", text, re.MULTILINE) == ["tran 0.1n 3u 0 0.1n"] * 2
    assert re.search(r"^alter @vemf\[sin\] = \[ 0 1u 113e6 \]$", text, re.MULTILINE)
