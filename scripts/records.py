#!/usr/bin/env python3
"""Long records on the Verilog-A model: compression, image rejection, IF spectrum, the blanked burst and the
chain gain over supply and temperature, with cards from the model bench's block runs; doc/model_records.md."""
import argparse
import concurrent.futures
import datetime
import math
import re
import shutil
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

import model
from burst import blanked_peak, recovery
from fourier import read_wrdata, tone_amplitude

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build/records"
OSDI = ROOT / "build/model/kapnor.osdi"
DOC = ROOT / "doc/model_records.md"
CONFIG = "signoff/kapnor.toml"

F_RF = 123e6
F_LO = 118e6
F_IF = 5e6
F_IMAGE = 113e6
RELEASE = 1.5e-6
IF_WINDOW = 1 / F_IF
ENVELOPE_STEP = 10e-9
SPECTRUM_START = 3e-6
SPECTRUM_STOP = 7e-6
SPECTRUM_TOP = 1e9

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
# process label of the gain grid, and the signed-off corner whose process and passives it takes
GRID_PROCESS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}
GRID_VDD = ("1.4", "1.6", "1.8")
GRID_TEMP = ("-40", "27", "85")
TRANSISTOR_AMPLITUDES = ("1m", "8m", "48m")

RECORD_LINE = re.compile(r"^record (\S+)\s*$", re.MULTILINE)
HEADER_TEMP = re.compile(r"^\.temp\s+(\S+)\s*$", re.MULTILINE)
HEADER_VDD = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.MULTILINE)
MAX_JOBS = 2


class RecordError(Exception):
    pass


# measuring

def db(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise RecordError(f"ratio {ratio} has no level in dB")
    return 20 * math.log10(ratio)


def whole_window(time, freq, start=None):
    """The longest window of whole cycles of freq from start (default the record's first point)."""
    start = time[0] if start is None else start
    cycles = math.floor((time[-1] - start) * freq + 1e-6)
    if cycles < 1:
        raise RecordError(f"the record holds no whole cycle of {freq:g} Hz after {start:g} s")
    return start, min(start + cycles / freq, time[-1])


def tone(time, value, freq, start, stop):
    try:
        return tone_amplitude(time, value, freq, start, stop)
    except ValueError as error:
        raise RecordError(str(error)) from None


def check_sweep(amplitudes, gains_db):
    amplitudes = np.asarray(amplitudes, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if amplitudes.shape != gains_db.shape or amplitudes.ndim != 1 or len(amplitudes) < 3:
        raise RecordError("a sweep needs at least three amplitudes, each with a gain")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(gains_db))):
        raise RecordError("the sweep holds a value that is not finite")
    if amplitudes[0] <= 0 or np.any(np.diff(amplitudes) <= 0):
        raise RecordError("the sweep's amplitudes must be positive and rising")
    return amplitudes, gains_db


def compression_point(amplitudes, gains_db, small_db, drop_db=1.0, first_within_db=0.1):
    """Amplitude where the gain first falls drop_db below the small-signal gain, interpolated in log amplitude.

    The sweep's first point must be within first_within_db of small_db, so a sweep that starts compressed,
    or a measure that misreads, fails instead of moving the point.
    """
    amplitudes, gains_db = check_sweep(amplitudes, gains_db)
    if abs(gains_db[0] - small_db) > first_within_db:
        raise RecordError(f"the sweep's first gain {gains_db[0]:.3f} dB is not the small-signal {small_db:.3f} dB")
    target = small_db - drop_db
    below = np.nonzero(gains_db <= target)[0]
    if len(below) == 0:
        raise RecordError(f"the gain never falls {drop_db} dB (least {gains_db.min():.3f} dB against {small_db:.3f})")
    index = below[0]
    fraction = (gains_db[index - 1] - target) / (gains_db[index - 1] - gains_db[index])
    log_amplitude = np.log(amplitudes[index - 1]) + fraction * np.log(amplitudes[index] / amplitudes[index - 1])
    return float(np.exp(log_amplitude))


def gain_at(amplitudes, gains_db, amplitude):
    """Gain of the sweep at an amplitude inside it, interpolated in log amplitude."""
    amplitudes, gains_db = check_sweep(amplitudes, gains_db)
    if not amplitudes[0] <= amplitude <= amplitudes[-1]:
        raise RecordError(f"{amplitude:g} is outside the sweep {amplitudes[0]:g} to {amplitudes[-1]:g}")
    return float(np.interp(np.log(amplitude), np.log(amplitudes), gains_db))


def spectrum(time, value, start, stop):
    """Peak amplitude of each bin of a Hann-windowed FFT over [start, stop) of a uniformly sampled record.

    A tone on a bin reads its own amplitude; the window must hold whole periods of every line asked for.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    steps = np.diff(time)
    if len(steps) < 16 or np.any(steps <= 0):
        raise RecordError("the record is too short or its time does not rise")
    step = float(np.median(steps))
    inside = (time >= start - step / 2) & (time < stop - step / 2)
    count = int(np.count_nonzero(inside))
    if count < 16 or abs(count * step - (stop - start)) > step / 2:
        raise RecordError(f"the record does not cover {start:g} to {stop:g} s")
    if np.max(np.abs(np.diff(time[inside]) - step)) > 1e-3 * step:
        raise RecordError("the record's time step is not fixed (linearize it)")
    window = np.hanning(count + 1)[:-1]
    amplitude = 2 * np.abs(np.fft.rfft(value[inside] * window)) / np.sum(window)
    return np.arange(len(amplitude)) / (count * step), amplitude


def line(freqs, amplitude, freq):
    """The bin at freq, which must fall on one."""
    resolution = freqs[1] - freqs[0]
    index = int(round(freq / resolution))
    if abs(index * resolution - freq) > 1e-6 * resolution or index >= len(freqs):
        raise RecordError(f"{freq:g} Hz is not on a bin of the spectrum")
    return float(amplitude[index])


def envelope_recovery(time, value, freq, release, window, step, tolerance_db=1.0):
    """Time after release until the tone's envelope stays within tolerance_db of its last value.

    The envelope at t is the tone's amplitude over [t - window, t]; window holds whole cycles of freq.
    """
    if time[0] > release - window or time[-1] < release + 4 * window:
        raise RecordError("the record does not cover one window before the release and four after")
    ends = release + step * np.arange(1, int(math.floor((time[-1] - release) / step + 1e-6)) + 1)
    ends = ends[ends <= time[-1]]
    envelope = np.array([tone(time, value, freq, end - window, end) for end in ends])
    final = envelope[-1]
    if not final > 0:
        raise RecordError("no tone at the end of the record")
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(envelope / final)
    outside = np.nonzero(~(np.abs(levels) <= tolerance_db))[0]
    if len(outside) and ends[-1] - ends[outside[-1]] < window:
        raise RecordError("the envelope has not settled a window before the end of the record")
    recovered = ends[outside[-1] + 1] if len(outside) else ends[0]
    return float(recovered - release), float(final)


def read_header(path):
    """Supply and temperature of a block run, from its header."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"no header: {error}") from None
    temp, vdd = HEADER_TEMP.findall(text), HEADER_VDD.findall(text)
    if len(temp) != 1 or len(vdd) != 1:
        raise RecordError(f"{path} sets .temp {len(temp)} and vdd {len(vdd)} times, not once each")
    try:
        return float(vdd[0]), float(temp[0])
    except ValueError:
        raise RecordError(f"{path}: unreadable supply or temperature") from None


# block runs and cards

class Cards:
    """One block run of the model bench: its cards, supply, temperature and the transistors' block results."""

    def __init__(self, folder, label):
        self.folder = Path(folder)
        self.label = label
        self.path = self.folder / "model_cards.spice"
        if not self.path.is_file():
            raise RecordError(f"{label}: the block run wrote no cards ({self.relative()}/model_cards.spice)")
        self.vdd, self.temp = read_header(self.folder / "header.spice")
        try:
            self.rx, blocks = model.read_block_logs(self.folder)
            params = model.parameters(blocks["tank_block"], blocks["core_block"], blocks["mixer_block"],
                                      blocks["lpf_block"], self.vdd)
            self.flags = params["flags"]
        except (OSError, model.ModelError) as error:
            raise RecordError(f"{label}: {error}") from None

    @property
    def code(self):
        return int(round(self.rx["code"].real))

    def relative(self):
        return self.folder.relative_to(ROOT) if self.folder.is_relative_to(ROOT) else self.folder


def block_runs(name, corners, at=(), bench="model"):
    """A bench of the sign-off configuration at these corners, two runs at a time; returns the command and its
    exit status."""
    out = BUILD / name
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(MAX_JOBS),
               "--out", str(out.relative_to(ROOT))]
    for setting in at:
        command += ["--at", setting]

    # no cards of an earlier run may stand in for a run that fails to start
    shutil.rmtree(out, ignore_errors=True)
    BUILD.mkdir(parents=True, exist_ok=True)
    with open(BUILD / f"{name}.log", "w") as log:
        try:
            status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            log.write(f"records: {error}\n")
            status = 127
    return " ".join(command), status


def load_cards(folder, label, failures):
    try:
        return Cards(folder, label)
    except RecordError as error:
        failures.append(str(error))
        return None


# model decks

def run_model_deck(record, key, cards, extra=None):
    """Fill the cards into benches/records/RECORD.sp and run it in build/records/RECORD/KEY."""
    folder = BUILD / record / key
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(model.SPICEINIT.format(root=ROOT))
    replacements = {"MODEL_CARDS": str(cards.path), "MODEL_OSDI": str(OSDI)}
    replacements.update(extra or {})
    try:
        text = model.deck(ROOT / "benches/records" / f"{record}.sp", replacements)
        return folder, model.run_deck(text, record, folder)
    except (model.ModelError, OSError, subprocess.TimeoutExpired) as error:
        raise RecordError(str(error)) from None


def measure_compression(cards):
    folder, output = run_model_deck("compression", cards.label, cards)
    small = model.parse_blocks(output, ["small_signal"])["small_signal"]
    names = RECORD_LINE.findall(output)
    if len(names) < 8:
        raise RecordError(f"{len(names)} sweep points, expected at least 8")
    points = []
    for name in names:
        try:
            time, (node, out) = read_wrdata(folder / name, 2)
        except (OSError, ValueError) as error:
            raise RecordError(str(error)) from None
        start, stop = whole_window(time, F_RF)
        node_amplitude = tone(time, node, F_RF, start, stop)
        points.append((node_amplitude, db(tone(time, out, F_RF, start, stop) / node_amplitude)))
    points.sort()
    amplitudes, gains = [point[0] for point in points], [point[1] for point in points]
    small_db = db(abs(small))
    result = {"small_db": small_db, "p1db_mv": compression_point(amplitudes, gains, small_db) * 1e3,
              "flags": cards.flags}

    # the transistors at the block run's three node amplitudes, against its 1 mV run
    transistor = {}
    for amp in TRANSISTOR_AMPLITUDES:
        node = abs(cards.rx[f"node_{amp}"])
        transistor[amp] = (node, db(abs(cards.rx[f"gain_{amp}"]) / node))
    reference_node, reference_db = transistor["1m"]
    model_reference = gain_at(amplitudes, gains, reference_node)
    result["transistor_1m_db"] = reference_db
    for amp in ("8m", "48m"):
        node, gain = transistor[amp]
        result[f"node_{amp}_mv"] = node * 1e3
        result[f"transistor_{amp}_db"] = gain - reference_db
        result[f"model_{amp}_db"] = gain_at(amplitudes, gains, node) - model_reference
    low, high = result["transistor_8m_db"], result["transistor_48m_db"]
    if low > -1 >= high:
        result["bracket"] = f"{result['node_8m_mv']:.1f} to {result['node_48m_mv']:.0f}"
    elif low <= -1:
        result["bracket"] = f"{reference_node * 1e3:.1f} to {result['node_8m_mv']:.1f}"
    else:
        result["bracket"] = f"above {result['node_48m_mv']:.0f}"
    return result


def measure_image(cards):
    folder, output = run_model_deck("image", cards.label, cards)
    blocks = model.parse_blocks(output, ["node_123e6", "out_123e6", "node_113e6", "out_113e6"])
    if_gain = {}
    for freq, name in ((F_RF, "123e6"), (F_IMAGE, "113e6")):
        try:
            time, (intermediate, emf) = read_wrdata(folder / f"image_{name}.txt", 2)
        except (OSError, ValueError) as error:
            raise RecordError(str(error)) from None
        start, stop = whole_window(time, F_IF)
        if_gain[name] = tone(time, intermediate, F_IF, start, stop) / tone(time, emf, freq, start, stop)
    return {
        "alpha": abs(blocks["node_123e6"]),
        "node_db": db(abs(blocks["node_123e6"]) / abs(blocks["node_113e6"])),
        "out_db": db(abs(blocks["out_123e6"]) / abs(blocks["out_113e6"])),
        "if_db": db(if_gain["123e6"] / if_gain["113e6"]),
    }


def spectrum_lines():
    """Lines up to 1 GHz, as (label, frequencies): the largest of a group is given."""
    lo, rf = F_LO, F_RF
    odd_products = [(f"{m} LO - RF", m * lo - rf) for m in range(3, 10, 2)]
    odd_products += [(f"{m} LO + RF" if m > 1 else "LO + RF", m * lo + rf) for m in range(1, 10, 2)]
    rows = [(label, [freq]) for label, freq in sorted(odd_products, key=lambda item: item[1])
            if freq <= SPECTRUM_TOP]
    rows.insert(0, ("3 RF - 3 LO", [abs(3 * rf - 3 * lo)]))
    rows.insert(1, ("3 RF - LO", [3 * rf - lo]))
    third = [abs(m * lo + sign * 3 * rf) for m in range(1, 12, 2) for sign in (1, -1)]
    third = sorted(f for f in third if f <= SPECTRUM_TOP and f not in (abs(3 * rf - 3 * lo), 3 * rf - lo))
    rows.append(("other odd m LO +- 3 RF", third))
    rows.append(("LO and its harmonics, m LO", [m * lo for m in range(1, 9)]))
    even = {rf} | {f for m in range(2, 9, 2) for f in (abs(m * lo - rf), m * lo + rf) if f <= SPECTRUM_TOP}
    rows.append(("RF feedthrough and even m LO +- RF", sorted(even)))
    return rows


def measure_spectrum(cards):
    folder, output = run_model_deck("spectrum", cards.label, cards)
    results = {}
    for emf_name in ("1u", "10u"):
        try:
            time, (intermediate, emf) = read_wrdata(folder / f"spectrum_{emf_name}.txt", 2)
        except (OSError, ValueError) as error:
            raise RecordError(str(error)) from None
        freqs, amplitude = spectrum(time, intermediate, SPECTRUM_START, SPECTRUM_STOP)
        _, emf_amplitude = spectrum(time, emf, SPECTRUM_START, SPECTRUM_STOP)
        reference = line(freqs, amplitude, F_IF)
        rows = {"IF line, mV peak": reference * 1e3,
                "emf to IF, dB": db(reference / line(freqs, emf_amplitude, F_RF))}
        listed = [F_IF]
        for label, group in spectrum_lines():
            rows[label] = max(db(line(freqs, amplitude, freq) / reference) for freq in group)
            listed += group
        resolution = freqs[1] - freqs[0]
        top = int(round(SPECTRUM_TOP / resolution))
        keep = np.ones(top + 1, dtype=bool)
        keep[:3] = False
        for freq in listed:
            index = int(round(freq / resolution))
            keep[max(index - 2, 0):index + 3] = False
        rows["largest other bin up to 1 GHz"] = db(float(np.max(amplitude[:top + 1][keep])) / reference)
        rows["median of the bins up to 1 GHz"] = db(float(np.median(amplitude[1:top + 1])) / reference)
        results[emf_name] = rows
    return results


def measure_burst(cards):
    folder, _ = run_model_deck("burst", cards.label, cards, {"BLANK_HIGH": f"{cards.vdd:g}"})
    try:
        time, (node, intermediate) = read_wrdata(folder / "burst.txt", 2)
        peak = blanked_peak(time, node, RELEASE)
    except (OSError, ValueError) as error:
        raise RecordError(str(error)) from None
    settled, final = envelope_recovery(time, intermediate, F_IF, RELEASE, IF_WINDOW, ENVELOPE_STEP)
    result = {"peak_mv": peak * 1e3, "after_mv": float(np.max(np.abs(node[time > RELEASE]))) * 1e3,
              "recovery_us": settled * 1e6, "if_mv": final * 1e3}

    # the transistor bench's record at the same corner, measured as its own post measures it
    result["transistor_peak_mv"] = result["transistor_recovery_us"] = None
    try:
        time, (node, core, _) = read_wrdata(BUILD / "burst_transistors/spec/burst" / cards.label / "burst.txt", 3)
        result["transistor_peak_mv"] = blanked_peak(time, node, RELEASE) * 1e3
        result["transistor_recovery_us"] = recovery(time, node, core, RELEASE)[0] * 1e6
    except (OSError, ValueError) as error:
        result["failure"] = f"burst at {cards.label}: transistor bench: {error}"
    return result


def measure_gain(cards):
    folder, output = run_model_deck("gain", cards.label, cards)
    blocks = model.parse_blocks(output, ["node", "out"])
    try:
        time, (intermediate, emf) = read_wrdata(folder / "gain_if.txt", 2)
    except (OSError, ValueError) as error:
        raise RecordError(str(error)) from None
    start, stop = whole_window(time, F_IF)
    rx = cards.rx
    return {
        "code": cards.code,
        "transistor_chain_db": db(abs(rx["chain_123e6"])),
        "model_chain_db": db(abs(blocks["out"])),
        "transistor_core_db": db(abs(rx["chain_123e6"] / rx["node_123e6"])),
        "model_core_db": db(abs(blocks["out"] / blocks["node"])),
        "model_if_db": db(tone(time, intermediate, F_IF, start, stop) / tone(time, emf, F_RF, start, stop)),
    }


def run_all(jobs, failures):
    """Run (key, function, cards) jobs two at a time; a failure is kept and its result is None."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        futures = {pool.submit(function, cards): key for key, function, cards in jobs}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            try:
                results[key] = future.result()
            except Exception as error:
                # every failure is kept in the record, whatever raised it
                kind = "" if isinstance(error, RecordError) else f"{type(error).__name__}: "
                failures.append(f"{key[0]} at {key[1]}: {kind}{error}")
                results[key] = None
                continue
            if "failure" in results[key]:
                failures.append(results[key]["failure"])
    return results


# tables

def cell(value, digits=1):
    return "failed" if value is None else f"{value:.{digits}f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def run_line(made, where):
    return f"Run: {made}, model with cards from the block runs at {where}."


def corner_cards_line(corners):
    return (f"Cards: `signoff sim {CONFIG} model --corner {','.join(corners)} -j 2` (build/records/cards/spec/model/"
            "CORNER), the extracted core with every other block schematic.")


def corner_rows(results, width, make_row):
    """A table row per corner; a corner whose record failed reads 'failed' in each column."""
    return [[corner] + (["failed"] * width if results.get(corner) is None else make_row(results[corner]))
            for corner in CORNERS]


def corners_run(made):
    return run_line(made, ", ".join(CORNERS)) + " " + corner_cards_line(CORNERS)


def section_compression(results, made):
    def row(result):
        bound = " (no LNA limit seen)" if result["flags"]["lna_limit_bound"] else ""
        return [cell(result["small_db"], 2), cell(result["transistor_1m_db"], 2),
                cell(result["p1db_mv"], 2) + bound, result["bracket"],
                cell(result["transistor_8m_db"], 2), cell(result["model_8m_db"], 2),
                cell(result["transistor_48m_db"], 2), cell(result["model_48m_db"], 2)]

    rows = corner_rows(results, 8, row)
    return "\n".join([
        "## Input compression",
        "",
        "The coil emf is stepped so that the node's differential amplitude runs from about 0.5 to 50 mV at 123 MHz "
        "(benches/records/compression.sp). Each step is a 4 us transient on a fixed 0.05 ns step, and the node and "
        "gain-stage output are read by their fundamentals over the last microsecond, after the tank has settled. The "
        "1 dB point is the node amplitude where the gain from the node to the gain-stage output falls 1 dB below "
        "the model's small-signal (AC) gain, interpolated between steps. The transistor figures are the model "
        "bench's own large-signal runs at 1, 8 and 48 mV of node amplitude (benches/model/core_blocks.sp), which "
        "bracket the transistors' 1 dB point but do not place it. The model's gain at the same two amplitudes is "
        "given beside them, each against its own gain at the 1 mV amplitude.",
        "",
        "Note that the cards take the gain stage's current limit from the 8 mV run and the LNA's limit from the 48 mV run, "
        "so the 8 mV columns agree by construction. Where the LNA shows no compression at 48 mV, its limit is only "
        "a bound and the model's LNA stays linear (marked).",
        "",
        table(["corner", "small-signal gain, model (dB)", "gain at 1 mV, transistors (dB)",
               "1 dB point, model (mV)", "1 dB point, transistors (mV)",
               "at 8 mV, transistors (dB)", "at 8 mV, model (dB)",
               "at 48 mV, transistors (dB)", "at 48 mV, model (dB)"], rows),
        "",
        corners_run(made),
    ])


def section_image(results, made):
    rows = corner_rows(results, 4, lambda result: [
        cell(result["alpha"], 1), cell(result["node_db"], 2), cell(result["out_db"], 2), cell(result["if_db"], 2)])
    return "\n".join([
        "## Image rejection by the tank",
        "",
        "The LO at 118 MHz folds 113 MHz onto the same 5 MHz IF as the wanted 123 MHz, and only the tank stands "
        "in front of the image. The rejection is the response at 123 MHz over that at 113 MHz for the same coil "
        "emf: AC to the node and to the gain-stage output, and as a check a 5 us transient with a 1 uV tone at "
        "each frequency, the IF read at 5 MHz over the last 2 us (benches/records/image.sp). Alpha is the AC "
        "node over emf at 123 MHz.",
        "",
        table(["corner", "alpha at 123 MHz", "node, AC (dB)", "gain-stage output, AC (dB)", "IF, transient (dB)"],
              rows),
        "",
        corners_run(made),
    ])


def section_spectrum(results, made):
    header = ["line"]
    columns = []
    for corner in CORNERS:
        for emf in ("1u", "10u"):
            header.append(f"{corner}, {emf}V")
            columns.append((corner, emf))
    labels = ["IF line, mV peak", "emf to IF, dB"] + [label for label, _ in spectrum_lines()] + [
        "largest other bin up to 1 GHz", "median of the bins up to 1 GHz"]
    rows = []
    for label in labels:
        row = [label]
        for corner, emf in columns:
            result = results.get(corner)
            row.append("failed" if result is None else cell(result[emf][label], 1))
        rows.append(row)
    groups = "; ".join(f"{label}: " + ", ".join(f"{freq / 1e6:g}" for freq in group)
                       for label, group in spectrum_lines() if len(group) > 1)
    return "\n".join([
        "## IF spectrum with the LO's harmonics",
        "",
        "A 123 MHz tone of 1 uV emf (the tracking level of the chain bench) and of 10 uV (a node amplitude of about "
        "1.5 mV, a fifth of the 1 dB point) drives the model for 7 us on a fixed 0.05 ns step "
        "(benches/records/spectrum.sp). The buffered differential IF output is transformed over 3 to 7 us with a "
        "Hann window. Every line is a whole number of MHz, so each falls on a bin of the 0.25 MHz grid. The table "
        "gives each line in dB relative to the IF line at 5 MHz, and for a group the largest of its lines "
        f"(MHz: {groups}).",
        "",
        "The model's mixer multiplies the RF difference by an odd function of the LO difference, and the LO is "
        "driven exactly balanced. So the LO, its harmonics, RF feedthrough and the even-order products have no "
        "source in the model, and their rows show the simulation's numerical floor, not the chip. The transistor "
        "mixer's LO feedthrough is not recorded here. The model's mixer, low-pass and buffer are linear in the "
        "RF, so the IF has no limit of its own in the model, and the products of the RF's third and fifth "
        "harmonics come from the LNA and gain stage alone.",
        "",
        table(header, rows),
        "",
        corners_run(made),
    ])


def section_burst(results, made):
    rows = corner_rows(results, 6, lambda result: [
        cell(result["peak_mv"], 3), cell(result["transistor_peak_mv"], 3), cell(result["after_mv"], 3),
        cell(result["recovery_us"], 2), cell(result["transistor_recovery_us"], 2), cell(result["if_mv"], 1)])
    ratios = [(results[corner]["peak_mv"] / results[corner]["transistor_peak_mv"], corner)
              for corner in CORNERS if results.get(corner) and results[corner]["transistor_peak_mv"]]
    compared = ""
    if ratios:
        low, high = min(ratios), max(ratios)
        compared = (f" In this run the model's blanked peak is {low[0]:.2f} ({low[1]}) to {high[0]:.2f} ({high[1]}) "
                    "times the transistors'.")
    return "\n".join([
        "## Blanked transmit burst",
        "",
        "A 54 mV emf burst at 123 MHz from 0.2 to 1.2 us, over a 5 uV tracking tone, with tx_blank at the rail from "
        "1 ns to 1.5 us (5 ns edges), then released; 6 us on a fixed 0.05 ns step with the LO running "
        "(benches/records/burst.sp). The peak is the largest differential node voltage up to the release. The "
        "IF's envelope is its 5 MHz amplitude over the IF period that ends at each instant, stepped by 10 ns, and "
        "recovery is the time after tx_blank falls until that envelope stays within 1 dB of its value at the end "
        "of the record. The window adds up to 0.2 us, and most of the rest is the tank ringing up to the tracking "
        "tone (2Q/omega is about 0.4 us) and beating with the ring-down of the coil current left by the burst. "
        "The transistor columns are the burst bench at the same corner (benches/burst.sp, the same burst and "
        "blanking with the LO off): the node peak over the same interval, and the time until the core gain, "
        "node to gain-stage output, stays within 1 dB of its final value, as its rows blank_peak and "
        "blank_recovery take them.",
        "",
        "The model has no bias dynamics: its blocks are small-signal about a fixed operating point, and its "
        "blanking switch is a conductance measured at the node's DC level. It cannot show a bias upset or a slow "
        "return of the LNA's gates, so the transistor bench burst (row blank_recovery) stays the figure for "
        "recovery, and its blank_peak row the figure for the peak, where the switch's resistance moves with the "
        "swing." + compared,
        "",
        table(["corner", "node peak while blanked, model (mV)", "the same, transistors (mV)",
               "node peak after the release, model (mV)", "IF envelope within 1 dB, model (us)",
               "core gain within 1 dB, transistors (us)", "IF at the end, model (mV peak)"], rows),
        "",
        run_line(made, ", ".join(CORNERS)) + " " + corner_cards_line(CORNERS) + " Transistors: "
        f"`signoff sim {CONFIG} burst --corner {','.join(CORNERS)} -j 2` of the same make run "
        "(build/records/burst_transistors), read by the functions of its own post (scripts/burst.py).",
    ])


def grid_key(process, vdd, temp):
    return f"{process}_{vdd}v_{temp}c"


def grid_folder(process, vdd, temp):
    corner = GRID_PROCESS[process]
    return BUILD / "grid/spec/model" / f"{corner}_temp_{float(temp):.1f}_vdd_{float(vdd)}"


def section_gain(results, made):
    rows, spreads = [], []
    names = ("transistor_chain_db", "model_chain_db", "transistor_core_db", "model_core_db", "model_if_db")
    for process in GRID_PROCESS:
        values = {name: [] for name in names}
        for vdd in GRID_VDD:
            for temp in GRID_TEMP:
                result = results.get(grid_key(process, vdd, temp))
                if result is None:
                    rows.append([process, vdd, temp] + ["failed"] * 7)
                    continue
                for name in names:
                    values[name].append(result[name])
                rows.append([process, vdd, temp, str(result["code"])]
                            + [cell(result[name], 2) for name in names[:4]]
                            + [cell(result["model_chain_db"] - result["transistor_chain_db"], 3),
                               cell(result["model_if_db"], 2)])
        complete = all(len(values[name]) == len(GRID_VDD) * len(GRID_TEMP) for name in names)
        spreads.append([process] + [cell(max(values[name]) - min(values[name]), 2) if complete else "failed"
                                    for name in names])
    return "\n".join([
        "## Gain against supply and temperature",
        "",
        "The model bench's block runs at supply 1.4, 1.6 and 1.8 V and temperature -40, 27 and 85 C, at three "
        "processes: tt with typical passives, ss with the high passives of ss_cold, and ff with the low passives of "
        "ff_hot. Each run finds its own trim code. On each point's cards the model gives "
        "the chain gain at 123 MHz by AC, from the coil emf to the gain-stage output and from the node to it "
        "(the core gain), and the gain from the coil emf to the IF at 5 MHz from a 4 us transient with a 1 uV tone, "
        "read over the last 2 us (benches/records/gain.sp). The transistor columns are the same block run's AC "
        "results (benches/model/core_blocks.sp), the core gain as the product of the LNA's and the gain stage's "
        "gains in place.",
        "",
        table(["process", "vdd (V)", "temp (C)", "code", "emf to gain out, transistors (dB)",
               "emf to gain out, model (dB)", "core gain, transistors (dB)", "core gain, model (dB)",
               "model less transistors (dB)", "emf to IF, model (dB)"], rows),
        "",
        "Spread (greatest less least) over the nine points of each process:",
        "",
        table(["process", "emf to gain out, transistors (dB)", "emf to gain out, model (dB)",
               "core gain, transistors (dB)", "core gain, model (dB)", "emf to IF, model (dB)"], spreads),
        "",
        run_line(made, "tt, ss and ff over supply and temperature") + " Cards: "
        f"`signoff sim {CONFIG} model --corner {','.join(GRID_PROCESS.values())} "
        f"--at vdd={','.join(GRID_VDD)} --at temp={','.join(GRID_TEMP)} -j 2` (build/records/grid/spec/model).",
    ])


RECORDS = {
    "compression": (measure_compression, section_compression),
    "image": (measure_image, section_image),
    "spectrum": (measure_spectrum, section_spectrum),
    "burst": (measure_burst, section_burst),
    "gain": (measure_gain, section_gain),
}


def document(sections, failures, commands, target, date, minutes):
    intro = "\n".join([
        "# Model records",
        "",
        "Generated by scripts/records.py (`make records`); edit the script, not this file.",
        "",
        "These records are too long for CI, so they run on the Verilog-A model (model/kapnor.va, compiled by "
        "`make model`) instead of the transistors. The model takes its parameters from the model bench's block "
        "runs at the same corner, which simulate the extracted core with every other block schematic, and the "
        "model_agreement row holds its chain gain at 123 MHz to the transistors'. Every figure below "
        "comes from the model, except the columns marked transistors. Each deck in benches/records/ drives "
        "the model chain (model/kapnor_chain.spice) through the bench coil (emf, 0.158 ohm and 32.5 nH in series "
        "into the node) with the LO at 118 MHz, 0.4 V peak a side behind 50 ohm, and 1 pF on each IF output. "
        "No sign-off row takes these figures.",
    ])
    failed = "\n".join(f"- {failure}" for failure in failures) if failures else "None in this run."
    runs = "\n".join(f"- `{command}`: exit {status}" for command, status in commands)
    tail = "\n".join([
        "## Failures",
        "",
        failed,
        "",
        "## Runs",
        "",
        f"`{target}` on {date} took {minutes:.1f} minutes. Runs on the transistors:",
        "",
        runs,
    ])
    return "\n\n".join([intro] + sections + [tail]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="*", metavar="RECORD",
                        help=f"any of {', '.join(RECORDS)}; none runs every one into doc/model_records.md")
    args = parser.parse_args()
    unknown = [name for name in args.records if name not in RECORDS]
    if unknown:
        parser.error("unknown record: " + ", ".join(unknown))
    chosen = args.records or list(RECORDS)
    started = clock.time()
    target = "make records" if not args.records else "make " + " ".join(f"records-{name}" for name in chosen)
    date = datetime.date.today().isoformat()
    made = f"{target}, {date}"

    source = ROOT / "model/kapnor.va"
    if not OSDI.exists() or OSDI.stat().st_mtime < source.stat().st_mtime:
        print("records: build/model/kapnor.osdi is missing or older than model/kapnor.va ('make model')",
              file=sys.stderr)
        return 1

    failures, commands, cards = [], [], {}
    if any(name != "gain" for name in chosen):
        command, status = block_runs("cards", CORNERS)
        commands.append((command, status))
        if status:
            failures.append(f"block runs at the corners: `{command}` exited {status} (build/records/cards.log)")
        for corner in CORNERS:
            cards[corner] = load_cards(BUILD / "cards/spec/model" / corner, corner, failures)
    if "burst" in chosen:
        command, status = block_runs("burst_transistors", CORNERS, bench="burst")
        commands.append((command, status))
        if status:
            failures.append(f"transistor burst bench: `{command}` exited {status} "
                            "(build/records/burst_transistors.log)")
    if "gain" in chosen:
        at = (f"vdd={','.join(GRID_VDD)}", f"temp={','.join(GRID_TEMP)}")
        command, status = block_runs("grid", GRID_PROCESS.values(), at)
        commands.append((command, status))
        if status:
            failures.append(f"block runs over supply and temperature: `{command}` exited {status} "
                            "(build/records/grid.log)")
        for process in GRID_PROCESS:
            for vdd in GRID_VDD:
                for temp in GRID_TEMP:
                    key = grid_key(process, vdd, temp)
                    found = load_cards(grid_folder(process, vdd, temp), key, failures)
                    if found and (abs(found.vdd - float(vdd)) > 1e-9 or abs(found.temp - float(temp)) > 1e-9):
                        failures.append(f"{key}: the block run is at {found.vdd} V and {found.temp} C")
                        found = None
                    cards[key] = found

    jobs = []
    for name in chosen:
        keys = [grid_key(p, v, t) for p in GRID_PROCESS for v in GRID_VDD for t in GRID_TEMP] \
            if name == "gain" else list(CORNERS)
        jobs += [((name, key), RECORDS[name][0], cards[key]) for key in keys if cards.get(key)]
    results = run_all(jobs, failures)

    sections = []
    for name in chosen:
        mine = {key: value for (record, key), value in results.items() if record == name}
        sections.append(RECORDS[name][1](mine, made))
    text = document(sections, failures, commands, target, date, (clock.time() - started) / 60)
    written = DOC if not args.records else BUILD / f"{'_'.join(chosen)}.md"
    written.parent.mkdir(parents=True, exist_ok=True)
    written.write_text(text)
    print(text)
    print(f"records: wrote {written.relative_to(ROOT)}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
