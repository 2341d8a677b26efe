import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import records  # noqa: E402

STEP = 0.05e-9


def quadratic_sweep(knee, small_db=37.0, points=40):
    """Gain falling as (a / knee)^2 dB: 1 dB down at exactly the knee."""
    amplitudes = np.geomspace(0.5e-3, 50e-3, points)
    return amplitudes, small_db - (amplitudes / knee) ** 2


def test_compression_point_finds_the_knee():
    amplitudes, gains = quadratic_sweep(7e-3)
    assert records.compression_point(amplitudes, gains, 37.0) == pytest.approx(7e-3, rel=0.01)
    amplitudes, gains = quadratic_sweep(20e-3)
    assert records.compression_point(amplitudes, gains, 37.0) == pytest.approx(20e-3, rel=0.01)


def test_compression_point_takes_another_drop():
    amplitudes, gains = quadratic_sweep(7e-3)
    assert records.compression_point(amplitudes, gains, 37.0, drop_db=3.0) == pytest.approx(
        7e-3 * math.sqrt(3), rel=0.01)


def test_compression_point_refuses_expansion():
    amplitudes, gains = quadratic_sweep(7e-3)
    with pytest.raises(records.RecordError):
        records.compression_point(amplitudes, 74.0 - gains, 37.0)


@pytest.mark.parametrize("case", ["compressed start", "falling amplitudes", "not finite", "too few", "lengths"])
def test_compression_point_refuses_bad_sweeps(case):
    amplitudes, gains = quadratic_sweep(7e-3)
    small = 37.0
    if case == "compressed start":
        small = 37.5
    elif case == "falling amplitudes":
        amplitudes = amplitudes[::-1]
    elif case == "not finite":
        gains = gains.copy()
        gains[5] = math.nan
    elif case == "too few":
        amplitudes, gains = amplitudes[:2], gains[:2]
    else:
        gains = gains[:-1]
    with pytest.raises(records.RecordError):
        records.compression_point(amplitudes, gains, small)


def test_gain_at_interpolates_inside_and_refuses_outside():
    amplitudes, gains = quadratic_sweep(7e-3, points=200)
    assert records.gain_at(amplitudes, gains, 14e-3) == pytest.approx(37.0 - 4.0, abs=0.01)
    with pytest.raises(records.RecordError):
        records.gain_at(amplitudes, gains, 60e-3)


def uniform(start, stop, step=STEP):
    return start + step * np.arange(int(round((stop - start) / step)) + 1)


def test_spectrum_reads_tone_amplitudes_on_their_bins():
    time = uniform(3e-6, 7e-6)
    value = 0.02 + 0.3 * np.sin(2 * math.pi * 5e6 * time + 0.4) + 3e-3 * np.cos(2 * math.pi * 241e6 * time)
    freqs, amplitude = records.spectrum(time, value, 3e-6, 7e-6)
    assert freqs[1] == pytest.approx(0.25e6)
    assert records.line(freqs, amplitude, 5e6) == pytest.approx(0.3, rel=1e-6)
    assert records.line(freqs, amplitude, 241e6) == pytest.approx(3e-3, rel=1e-6)
    assert records.line(freqs, amplitude, 118e6) < 1e-9
    with pytest.raises(records.RecordError):
        records.line(freqs, amplitude, 5.1e6)


@pytest.mark.parametrize("case", ["short", "uneven", "window"])
def test_spectrum_refuses_bad_records(case):
    time = uniform(3e-6, 7e-6)
    if case == "short":
        time = time[:10]
    elif case == "uneven":
        time = time.copy()
        time[100] += 0.3 * STEP
    value = np.sin(2 * math.pi * 5e6 * time)
    stop = 8e-6 if case == "window" else 7e-6
    with pytest.raises(records.RecordError):
        records.spectrum(time, value, 3e-6, stop)


def ring(time, release, delay, tau, start_level, final_level):
    """5 MHz tone whose amplitude moves from start_level to final_level with time constant tau, delay after
    release."""
    since = np.clip(time - release - delay, 0, None)
    level = final_level + (start_level - final_level) * np.exp(-since / tau)
    return level * np.sin(2 * math.pi * 5e6 * time)


def recovery(value, time, release=1.5e-6):
    return records.envelope_recovery(time, value, 5e6, release, 200e-9, 10e-9)


def test_envelope_recovery_of_a_ring_up():
    time = uniform(0, 8e-6)
    settled, final = recovery(ring(time, 1.5e-6, 0.3e-6, 0.5e-6, 0.0, 0.2), time)
    # 1 dB at 2.22 tau after the start, plus about half the window
    assert settled == pytest.approx(0.3e-6 + 2.2188 * 0.5e-6 + 0.1e-6, abs=0.03e-6)
    assert final == pytest.approx(0.2, rel=1e-3)


def test_envelope_recovery_from_above():
    time = uniform(0, 8e-6)
    settled, final = recovery(ring(time, 1.5e-6, 0.0, 0.4e-6, 0.4, 0.2), time)
    # within 1 dB once the excess is 12.2% of the final level
    assert settled == pytest.approx(math.log(1 / (10 ** (1 / 20) - 1)) * 0.4e-6 + 0.1e-6, abs=0.02e-6)
    assert final == pytest.approx(0.2, rel=1e-3)


def test_envelope_recovery_of_a_steady_tone_is_one_step():
    time = uniform(0, 5e-6)
    settled, _ = recovery(0.2 * np.sin(2 * math.pi * 5e6 * time), time)
    assert settled == pytest.approx(10e-9)


@pytest.mark.parametrize("case", ["unsettled", "silent", "short"])
def test_envelope_recovery_refuses(case):
    time = uniform(0, 8e-6 if case != "short" else 2e-6)
    value = ring(time, 1.5e-6, 0.0, 0.3e-6, 0.0, 0.2)
    if case == "unsettled":
        value = ring(time, 1.5e-6, 6.3e-6, 0.05e-6, 0.0, 0.2)
    elif case == "silent":
        value = 0 * value
    with pytest.raises(records.RecordError):
        recovery(value, time)


def test_read_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_cold temp=85.0 vdd=1.6\n.option seed=1\n.temp 85.0\n.param vdd=1.6\n")
    assert records.read_header(header) == (1.6, 85.0)


@pytest.mark.parametrize("text", [
    ".param vdd=1.6\n",                       # no temperature
    ".temp 27\n.param vdd=1.8\n.param vdd=1.4\n",   # twice
    ".temp hot\n.param vdd=1.8\n",            # not a number
])
def test_read_header_refuses(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(records.RecordError):
        records.read_header(header)


def test_read_header_refuses_a_missing_file(tmp_path):
    with pytest.raises(records.RecordError):
        records.read_header(tmp_path / "header.spice")


def test_cards_refuse_a_run_without_cards(tmp_path):
    with pytest.raises(records.RecordError):
        records.Cards(tmp_path, "tt")


def test_db_refuses_zero_and_negative():
    assert records.db(10.0) == pytest.approx(20.0)
    assert records.db(0.5) == pytest.approx(-6.0206, abs=1e-4)
    for ratio in (0.0, -1.0, math.nan):
        with pytest.raises(records.RecordError):
            records.db(ratio)


def test_whole_window_holds_whole_cycles():
    time = uniform(3e-6, 5e-6)
    start, stop = records.whole_window(time, 5e6)
    assert (start, stop) == (pytest.approx(3e-6), pytest.approx(5e-6))
    start, stop = records.whole_window(time, 123e6, 4.5e-6)
    assert (stop - start) * 123e6 == pytest.approx(61, abs=1e-6)
    with pytest.raises(records.RecordError):
        records.whole_window(time, 1e5)


def test_spectrum_lines_are_the_mixing_products():
    rows = dict(records.spectrum_lines())
    assert rows["LO + RF"] == [pytest.approx(241e6)]
    assert rows["3 LO - RF"] == [pytest.approx(231e6)]
    assert rows["3 RF - 3 LO"] == [pytest.approx(15e6)]
    assert rows["LO and its harmonics, m LO"][0] == pytest.approx(118e6)
    assert 123e6 in rows["RF feedthrough and even m LO +- RF"]
    every = [freq for group in rows.values() for freq in group]
    assert max(every) <= 1e9
    assert all(abs(freq - 5e6) > 1 for freq in every)


# the model bench's printed figures (command.log of a corner run)

CASES = Path(__file__).resolve().parent / "cases"
COMMAND_LOG = CASES / "model_command.log"
IF_FIGURES = {"transistor_if_gain_db": 91.695, "model_if_gain_db": 91.956, "if_gain_error_db": 0.261,
              "transistor_image_db": -27.129, "model_image_db": -27.139, "image_error_db": -0.009}


def test_read_printed_gives_the_bench_figures():
    found = records.read_printed(COMMAND_LOG, records.IF_NAMES)
    assert found == pytest.approx(IF_FIGURES, abs=1e-9)
    # a name asked for alone, and one that is a prefix of longer names, read only their own line
    assert records.read_printed(COMMAND_LOG, ("gain_error_db",)) == {"gain_error_db": pytest.approx(0.002)}
    assert records.read_printed(COMMAND_LOG, ("lna_gm_ms",)) == {"lna_gm_ms": pytest.approx(11.893)}


def test_measure_if_reads_the_corner_log(tmp_path):
    (tmp_path / "command.log").write_text(COMMAND_LOG.read_text())

    class Corner:
        folder = tmp_path
    found = records.measure_if(Corner)
    assert found["image_error_db"] == pytest.approx(-0.009)
    assert found["if_gain_error_db"] == pytest.approx(0.261)
    assert found["gain_error_db"] == pytest.approx(0.002)


@pytest.mark.parametrize("old, new", [
    ("model_if_gain_db = 91.956\n", ""),                             # missing
    ("model_if_gain_db = 91.956", "model_if_gain_db = 9l.956"),       # not a number
    ("model_if_gain_db = 91.956", "model_if_gain_db: 91.956"),        # no '='
    ("model_if_gain_db = 91.956", "model_if_gain_db = 91.956 dB"),    # trailing text
    ("model_if_gain_db = 91.956", "model_if_gain_db ="),              # no value
    ("model_if_gain_db = 91.956", "model_if_gain_db = nan"),          # not finite
    ("image_error_db = -0.009", "image_error_db = -0.009\nimage_error_db = 0.5"),   # twice
])
def test_read_printed_refuses_a_missing_or_garbled_figure(tmp_path, old, new):
    text = COMMAND_LOG.read_text()
    assert old in text
    log = tmp_path / "command.log"
    log.write_text(text.replace(old, new))
    with pytest.raises(records.RecordError):
        records.read_printed(log, records.IF_NAMES)


def test_read_printed_refuses_a_missing_log(tmp_path):
    with pytest.raises(records.RecordError):
        records.read_printed(tmp_path / "command.log", records.IF_NAMES)


def test_section_if_reads_failed_where_a_corner_has_no_figures():
    text = records.section_if({"tt": dict(IF_FIGURES, gain_error_db=0.002)}, "test")
    rows = {line.split(" | ")[0].strip("| "): line for line in text.splitlines() if line.startswith("| ")}
    assert "| 91.695 | 91.956 | 0.261 | -27.129 | -27.139 | -0.009 | 0.002 |" in rows["tt"]
    assert rows["ss_cold"].count("failed") == 7


# least and greatest over corners

@pytest.mark.parametrize("pairs", [[(-0.3, "tt"), (0.8, "ff_hot")], [(0.8, "ff_hot"), (-0.3, "tt")]])
def test_span_and_largest_in_either_order(pairs):
    assert records.span(pairs, 2) == "-0.30 (tt) to 0.80 (ff_hot)"
    assert records.span(pairs, 1, signed=True) == "-0.3 (tt) to +0.8 (ff_hot)"
    assert records.largest(pairs, 2) == "+0.80 (ff_hot)"
    flipped = [(-value, where) for value, where in pairs]
    assert records.largest(flipped, 2) == "-0.80 (ff_hot)"


def test_span_of_nothing_says_so():
    assert records.span([], 2) == "no figure"
    assert records.largest([], 2) == "no figure"
