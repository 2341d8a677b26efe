#!/usr/bin/env python3
"""Long records on the Verilog-A model: compression, image rejection, the IF against the transistors, IF spectrum,
the blanked burst and the chain gain over supply and temperature, with cards from the model bench's block runs;
doc/model_records.md."""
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
# the grid's block runs leave out the IF transients; the four corners keep the whole model bench
GRID_BENCH = "model_blocks"
CORNER_BENCH = "model"
TRANSISTOR_AMPLITUDES = ("1m", "8m", "48m")
BURST_LEVELS = ("54m", "0")

# the IF figures that the model bench prints at each corner (rows model_if_gain and model_image)
IF_NAMES = ("transistor_if_gain_db", "model_if_gain_db", "if_gain_error_db",
            "transistor_image_db", "model_image_db", "image_error_db")

RECORD_LINE = re.compile(r"^record (\S+)\s*$", re.MULTILINE)
PRINTED_NAME = re.compile(r"^\s*([A-Za-z_]\w*)\b")
PRINTED_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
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


def read_printed(path, names):
    """Figures a command bench printed as 'name = value' lines in its command.log; each name asked for must
    be there once, with a finite number."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"no command log: {error}") from None
    found = {}
    for text_line in text.splitlines():
        start = PRINTED_NAME.match(text_line)
        if not start or start.group(1) not in names:
            continue
        name = start.group(1)
        match = PRINTED_LINE.match(text_line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RecordError(f"{path}: unreadable figure: {text_line.strip()!r}")
        if name in found:
            raise RecordError(f"{path}: {name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: no figure {', '.join(missing)}")
    return found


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
            self.flags, self.checks = params["flags"], params["checks"]
            # each stage's short-circuit current against its smallest drive, as the cards' fit reads it
            self.lna_ratio = model.compression(blocks["core_block"], "lna", model.LNA_AMPS)
            self.gain_ratio = model.compression(blocks["core_block"], "gain", model.GAIN_AMPS)
        except (OSError, model.ModelError) as error:
            raise RecordError(f"{label}: {error}") from None

    @property
    def code(self):
        return int(round(self.rx["code"].real))

    def relative(self):
        return self.folder.relative_to(ROOT) if self.folder.is_relative_to(ROOT) else self.folder


def block_runs(name, corners, at=(), bench=CORNER_BENCH):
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
            time, (node, lna, out) = read_wrdata(folder / name, 3)
        except (OSError, ValueError) as error:
            raise RecordError(str(error)) from None
        start, stop = whole_window(time, F_RF)
        node_amplitude = tone(time, node, F_RF, start, stop)
        lna_amplitude = tone(time, lna, F_RF, start, stop)
        out_amplitude = tone(time, out, F_RF, start, stop)
        points.append((node_amplitude, db(out_amplitude / node_amplitude), db(lna_amplitude / node_amplitude),
                       db(out_amplitude / lna_amplitude)))
    points.sort()
    amplitudes = [point[0] for point in points]
    gains, lna_gains, stage_gains = ([point[index] for point in points] for index in (1, 2, 3))
    small_db = db(abs(small))
    result = {"small_db": small_db, "p1db_mv": compression_point(amplitudes, gains, small_db) * 1e3,
              "flags": cards.flags}

    # the transistors' in-place runs at three node amplitudes (no card takes them), against the 1 mV run:
    # node to gain-stage output, node to LNA output, LNA output to gain-stage output
    transistor = {}
    for amp in TRANSISTOR_AMPLITUDES:
        node, lna, out = (abs(cards.rx[f"{part}_{amp}"]) for part in ("node", "lna", "gain"))
        transistor[amp] = (node, db(out / node), db(lna / node), db(out / lna))
    reference = transistor["1m"]
    reference_node = reference[0]
    model_reference = [gain_at(amplitudes, sweep, reference_node) for sweep in (gains, lna_gains, stage_gains)]
    result["transistor_1m_db"] = reference[1]
    for amp in ("8m", "48m"):
        node = transistor[amp][0]
        result[f"node_{amp}_mv"] = node * 1e3
        for index, part in enumerate(("", "lna_", "stage_")):
            result[f"transistor_{part}{amp}_db"] = transistor[amp][index + 1] - reference[index + 1]
            sweep = (gains, lna_gains, stage_gains)[index]
            result[f"model_{part}{amp}_db"] = gain_at(amplitudes, sweep, node) - model_reference[index]

    # each stage alone with its output shorted (the core's deck), against its smallest drive
    result["lna_shorted_db"] = {amp: db(cards.lna_ratio[amp]) for amp in model.LNA_AMPS[1:]}
    result["gain_shorted_db"] = {amp: db(cards.gain_ratio[amp]) for amp in model.GAIN_AMPS[1:]}
    result["gain_shorted_model_db"] = db(cards.checks["gain_model_check"])
    result["lna_shorted_model_db"] = db(cards.checks["lna_model_check"])
    low, high = result["transistor_8m_db"], result["transistor_48m_db"]
    if low > -1 >= high:
        result["bracket_mv"] = (result["node_8m_mv"], result["node_48m_mv"])
        result["bracket"] = f"{result['node_8m_mv']:.1f} to {result['node_48m_mv']:.0f}"
    elif low <= -1:
        result["bracket_mv"] = (reference_node * 1e3, result["node_8m_mv"])
        result["bracket"] = f"{reference_node * 1e3:.1f} to {result['node_8m_mv']:.1f}"
    else:
        result["bracket_mv"] = (result["node_48m_mv"], None)
        result["bracket"] = f"above {result['node_48m_mv']:.0f}"
    # the LNA's output amplitude, the gain stage's drive in place
    for amp in ("8m", "48m"):
        node = result[f"node_{amp}_mv"] * 1e-3
        result[f"lna_out_{amp}_mv"] = abs(cards.rx[f"lna_{amp}"]) * 1e3
        result[f"model_lna_out_{amp}_mv"] = node * 10 ** (gain_at(amplitudes, lna_gains, node) / 20) * 1e3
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
    result = {
        "alpha": abs(blocks["node_123e6"]),
        "node_db": db(abs(blocks["node_123e6"]) / abs(blocks["node_113e6"])),
        "out_db": db(abs(blocks["out_123e6"]) / abs(blocks["out_113e6"])),
        "if_db": db(if_gain["123e6"] / if_gain["113e6"]),
    }

    # the model bench's image responses at the same corner, as rejections
    result["bench_transistor_db"] = result["bench_model_db"] = None
    try:
        printed = read_printed(cards.folder / "command.log", IF_NAMES)
        result["bench_transistor_db"] = -printed["transistor_image_db"]
        result["bench_model_db"] = -printed["model_image_db"]
    except RecordError as error:
        result["failure"] = f"image at {cards.label}: the model bench's image figures: {error}"
    return result


def measure_if(cards):
    """The model bench's own IF figures at this corner, and its chain error at 123 MHz, from its command log."""
    return read_printed(cards.folder / "command.log", IF_NAMES + ("gain_error_db",))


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
    results["lna_bound"] = cards.flags["lna_limit_bound"]
    return results


def measure_burst(cards):
    folder, _ = run_model_deck("burst", cards.label, cards, {"BLANK_HIGH": f"{cards.vdd:g}"})
    runs = {}
    for level in BURST_LEVELS:
        try:
            time, (node, intermediate, out) = read_wrdata(folder / f"burst_{level}.txt", 3)
            peak = blanked_peak(time, node, RELEASE)
            # the core gain, node to gain-stage output, as the transistor bench's post reads it
            core_settled = recovery(time, node, out, RELEASE)[0]
        except (OSError, ValueError) as error:
            raise RecordError(str(error)) from None
        settled, final = envelope_recovery(time, intermediate, F_IF, RELEASE, IF_WINDOW, ENVELOPE_STEP)
        runs[level] = {"peak_mv": peak * 1e3, "after_mv": float(np.max(np.abs(node[time > RELEASE]))) * 1e3,
                       "recovery_us": settled * 1e6, "if_mv": final * 1e3, "core_recovery_us": core_settled * 1e6}
    result = dict(runs[BURST_LEVELS[0]])
    result["quiet_recovery_us"] = runs["0"]["recovery_us"]
    result["quiet_if_mv"] = runs["0"]["if_mv"]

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
    return (f"Cards: `signoff sim {CONFIG} {CORNER_BENCH} --corner {','.join(corners)} -j 2` "
            f"(build/records/cards/spec/{CORNER_BENCH}/CORNER), the extracted core with every other block schematic.")


def corner_rows(results, width, make_row):
    """A table row per corner; a corner whose record failed reads 'failed' in each column."""
    return [[corner] + (["failed"] * width if results.get(corner) is None else make_row(results[corner]))
            for corner in CORNERS]


def corners_run(made):
    return run_line(made, ", ".join(CORNERS)) + " " + corner_cards_line(CORNERS)


def values(results, get, keys=CORNERS):
    """(value, key) of each key whose record ran and gives a value."""
    pairs = []
    for key in keys:
        result = results.get(key)
        value = None if result is None else get(result)
        if value is not None:
            pairs.append((value, key))
    return pairs


def span(pairs, digits, signed=False):
    """'least (where) to greatest (where)' of (value, where) pairs, or 'no figure' where none ran."""
    if not pairs:
        return "no figure"
    form = f"{{:+.{digits}f}}" if signed else f"{{:.{digits}f}}"
    low, high = min(pairs), max(pairs)
    if form.format(low[0]) == form.format(high[0]):
        return form.format(low[0]) + " (" + ", ".join(where for _, where in sorted(pairs, key=lambda p: p[1])) + ")"
    return f"{form.format(low[0])} ({low[1]}) to {form.format(high[0])} ({high[1]})"


def listing(items, none="none"):
    """'a', 'a and b', 'a, b and c'."""
    items = list(items)
    if not items:
        return none
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def largest(pairs, digits):
    """The pair of greatest magnitude, as 'value (where)'."""
    if not pairs:
        return "no figure"
    value, where = max(pairs, key=lambda pair: abs(pair[0]))
    return f"{value:+.{digits}f} ({where})"


def section_compression(results, made):
    def row(result):
        bound = " (LNA linear)" if result["flags"]["lna_limit_bound"] else ""
        return [cell(result["small_db"], 2), cell(result["transistor_1m_db"], 2),
                cell(result["p1db_mv"], 2) + bound, result["bracket"],
                cell(result["transistor_8m_db"], 2), cell(result["model_8m_db"], 2),
                cell(result["transistor_48m_db"], 2), cell(result["model_48m_db"], 2)]

    stage_rows = []
    for corner in CORNERS:
        result = results.get(corner)
        for amp in ("8m", "48m"):
            if result is None:
                stage_rows.append([corner, amp[:-1]] + ["failed"] * 6)
                continue
            stage_rows.append([corner, f"{result[f'node_{amp}_mv']:.1f}"] + [
                cell(result[f"{side}_{part}{amp}_db"], 2) for part in ("lna_", "stage_")
                for side in ("transistor", "model")] + [
                cell(result[f"lna_out_{amp}_mv"], 0), cell(result[f"model_lna_out_{amp}_mv"], 0)])

    def shorted_row(result):
        lna, gain = result["lna_shorted_db"], result["gain_shorted_db"]
        return [cell(lna["48m"], 2), cell(lna["150m"], 2), cell(result["lna_shorted_model_db"], 2),
                cell(gain["100m"], 2), cell(gain["400m"], 2), cell(result["gain_shorted_model_db"], 2)]

    def inside(result):
        low, high = result["bracket_mv"]
        return low <= result["p1db_mv"] and (high is None or result["p1db_mv"] <= high)

    def figure(get, digits, signed=True):
        return span(values(results, get), digits, signed)

    def less(amp, part=""):
        return figure(lambda r: r[f"model_{part}{amp}_db"] - r[f"transistor_{part}{amp}_db"], 2)

    ran = [corner for corner in CORNERS if results.get(corner)]
    within = [corner for corner in ran if inside(results[corner])]
    outside = [f"{corner} ({results[corner]['p1db_mv']:.2f} mV against {results[corner]['bracket']} mV)"
               for corner in ran if not inside(results[corner])]
    linear = [corner for corner in ran if results[corner]["flags"]["lna_limit_bound"]]
    share = values(results, lambda r: 100 * r["transistor_lna_48m_db"] / r["transistor_48m_db"]
                   if r["transistor_48m_db"] < 0 else None)

    if ran:
        most = max((value for value, _ in share), default=None)
        if most is None:
            lna_text = ""
        elif most > 0:
            lna_text = (f"That is at most {most:.0f}% of the transistors' compression at 48 mV, the rest being the "
                        "gain stage's. Both runs drive the LNA's input with the same node amplitude and the shorted "
                        "one holds its output still, so the loss it shows in place comes with its output's swing or "
                        "its load, which the model's LNA (a limited current into a linear load) does not have.")
        else:
            lna_text = ("So the transistors' LNA loses no gain in place up to 48 mV, and their compression is the "
                        "gain stage's.")
        differ = " ".join([
            "Where the model and the transistors differ: the model's 1 dB point falls inside the transistors' "
            "bracket at " + listing(within, "no corner")
            + (", and outside it at " + listing(outside) if outside else "") + ".",
            f"Model less transistors, each against its own gain at 1 mV: {less('8m')} dB at 8 mV and "
            f"{less('48m')} dB at 48 mV. Split at the LNA's output (second table), the LNA carries "
            f"{less('8m', 'lna_')} dB of that at 8 mV and {less('48m', 'lna_')} dB at 48 mV, the gain stage "
            f"{less('8m', 'stage_')} dB and {less('48m', 'stage_')} dB.",
            "In place at 48 mV the transistors' LNA is "
            f"{figure(lambda r: r['transistor_lna_48m_db'], 2)} dB off its 1 mV gain, with "
            f"{figure(lambda r: r['lna_out_48m_mv'], 0, False)} mV at its output; alone with its output shorted "
            f"(third table) its current rises by {figure(lambda r: r['lna_shorted_db']['48m'], 2)} dB at 48 mV "
            f"and {figure(lambda r: r['lna_shorted_db']['150m'], 2)} dB at 150 mV instead of falling.",
            lna_text,
            "The gain stage alone with its output shorted is "
            f"{figure(lambda r: r['gain_shorted_db']['100m'], 2)} dB off at 100 mV, where the model's tanh is "
            f"fitted, and {figure(lambda r: r['gain_shorted_db']['400m'], 2)} dB at 400 mV against the model's "
            f"{figure(lambda r: r['gain_shorted_model_db'], 2)} dB. In place at 8 mV of node amplitude it is "
            f"driven by {figure(lambda r: r['lna_out_8m_mv'], 0, False)} mV and is "
            f"{figure(lambda r: r['transistor_stage_8m_db'], 2)} dB off in the transistors, where the model's, "
            f"driven by {figure(lambda r: r['model_lna_out_8m_mv'], 0, False)} mV through the tanh fitted with "
            f"its output shorted, is {figure(lambda r: r['model_stage_8m_db'], 2)} dB off; at 48 mV its drive "
            "lies beyond the 400 mV check. Why the transistors' gain stage compresses otherwise in place than "
            "with its output shorted was not tested.",
        ])
    else:
        differ = "No corner's record ran, so nothing is compared."

    return "\n".join([
        "## Input compression",
        "",
        "The coil emf is stepped so that the node's differential amplitude runs from about 0.5 to 50 mV at 123 MHz "
        "(benches/records/compression.sp). Each step is a 4 us transient on a fixed 0.05 ns step, and the node, "
        "the LNA's output and the gain-stage output are read by their fundamentals over the last microsecond, "
        "after the tank has settled. The 1 dB point is the node amplitude where the gain from the node to the "
        "gain-stage output falls 1 dB below the model's small-signal (AC) gain, interpolated between steps; "
        "halving the step in a test outside `make records` (tt, the model bench's tt cards) moved it by 0.003 mV "
        "and the 48 mV column by 0.001 dB. The transistor figures are the transistor receiver's own large-signal "
        "runs in place, the node driven through 1 ohm a side at 1, 8 and 48 mV of differential amplitude and read "
        "by its fundamentals over the last ten periods of 180 ns (benches/model/rx_chain.sp, which prints them "
        "for these records alone). They bracket "
        "the transistors' 1 dB point but do not place it. The model's gain at the same node amplitudes is given "
        "beside them, each against its own gain at the 1 mV amplitude.",
        "",
        "No card takes these in-place runs. Each stage's current limit comes from that stage alone with its output "
        "shorted, in the core's own deck (benches/model/core_block.sp, the extracted core biased by kapnor_bias): "
        "the gain stage's from its short-circuit current at 100 mV of differential drive at its input against "
        "that at 10 mV, checked at 400 mV; the LNA's from 48 mV of node amplitude against 1 mV, checked at 150 mV. "
        "Where the LNA's short-circuit current does not fall at 48 mV its limit is only a bound and the model's "
        "LNA is linear (marked; " + listing(linear, "no corner") + " in this run). So the "
        "8 mV columns no longer agree by construction: both amplitude columns compare the model with the "
        "transistors where no parameter was fitted.",
        "",
        differ,
        "",
        table(["corner", "small-signal gain, model (dB)", "gain at 1 mV, transistors (dB)",
               "1 dB point, model (mV)", "1 dB point, transistors (mV)",
               "at 8 mV, transistors (dB)", "at 8 mV, model (dB)",
               "at 48 mV, transistors (dB)", "at 48 mV, model (dB)"], corner_rows(results, 8, row)),
        "",
        "Each stage's share in place, against its own gain at 1 mV of node amplitude: the LNA from the node to its "
        "output, the gain stage from the LNA's output to its own; the last two columns are the LNA's output "
        "amplitude, the gain stage's drive.",
        "",
        table(["corner", "node (mV)", "LNA, transistors (dB)", "LNA, model (dB)", "gain stage, transistors (dB)",
               "gain stage, model (dB)", "gain stage's drive, transistors (mV)", "gain stage's drive, model (mV)"],
              stage_rows),
        "",
        "Each stage alone with its output shorted (the core's deck), its short-circuit current against that at "
        "its smallest drive (LNA 1 mV, gain stage 10 mV); the model columns are the cards' tanh at the same drive. "
        "The gain stage's limit is fitted at 100 mV, so its model there equals the transistors' by construction "
        "and is not listed.",
        "",
        table(["corner", "LNA at 48 mV, transistors (dB)", "LNA at 150 mV, transistors (dB)",
               "LNA at 150 mV, model (dB)", "gain stage at 100 mV, transistors (dB)",
               "gain stage at 400 mV, transistors (dB)", "gain stage at 400 mV, model (dB)"],
              corner_rows(results, 6, shorted_row)),
        "",
        corners_run(made),
    ])


def section_image(results, made):
    rows = corner_rows(results, 6, lambda result: [
        cell(result["alpha"], 1), cell(result["node_db"], 2), cell(result["out_db"], 2), cell(result["if_db"], 2),
        cell(result["bench_transistor_db"], 2), cell(result["bench_model_db"], 2)])

    def bench_less():
        return values(results, lambda r: None if r["bench_model_db"] is None
                      else r["bench_model_db"] - r["bench_transistor_db"])

    def record_less():
        return values(results, lambda r: None if r["bench_model_db"] is None else r["if_db"] - r["bench_model_db"])

    return "\n".join([
        "## Image rejection by the tank",
        "",
        "The LO at 118 MHz folds 113 MHz onto the same 5 MHz IF as the wanted 123 MHz, and only the tank stands "
        "in front of the image. The rejection is the response at 123 MHz over that at 113 MHz for the same coil "
        "emf: AC to the node and to the gain-stage output, and as a check a 5 us transient with a 1 uV tone at "
        "each frequency on a fixed 0.05 ns step, the IF read at 5 MHz over the last 2 us (benches/records/image.sp). "
        "Alpha is the AC node over emf at 123 MHz. The last two columns are the model bench's own image responses "
        "at the same corner (row model_image; section IF against the transistors), turned into rejections: the "
        "whole transistor receiver and the model chain, each a 3 us transient on a 0.1 ns step, read over 2 to "
        "3 us.",
        "",
        "Where the model and the transistors differ: no transistor deck gives the node's or the gain-stage "
        "output's rejection by AC, so the transistors' only image figure is the model bench's at the IF. There "
        f"the model rejects the image by {span(bench_less(), 2, True)} dB more than the transistors. The record's "
        "own IF transient and the model bench's model figure run the same cards and differ by "
        f"{span(record_less(), 2, True)} dB (record less bench); their decks differ in step and window, and the "
        "records did not separate the two.",
        "",
        table(["corner", "alpha at 123 MHz", "node, AC (dB)", "gain-stage output, AC (dB)", "IF, transient (dB)",
               "IF, model bench, transistors (dB)", "IF, model bench, model (dB)"], rows),
        "",
        corners_run(made),
    ])


def section_if(results, made):
    rows = corner_rows(results, 7, lambda result: [
        cell(result["transistor_if_gain_db"], 3), cell(result["model_if_gain_db"], 3),
        cell(result["if_gain_error_db"], 3), cell(result["transistor_image_db"], 3),
        cell(result["model_image_db"], 3), cell(result["image_error_db"], 3), cell(result["gain_error_db"], 3)])
    gain_error = values(results, lambda r: r["if_gain_error_db"])
    image_error = values(results, lambda r: r["image_error_db"])
    rf_error = values(results, lambda r: r["gain_error_db"])
    if gain_error:
        differ = (f"Where the model and the transistors differ: the model's conversion gain is "
                  f"{span(gain_error, 3, True)} dB off the transistors' (largest {largest(gain_error, 3)}), and "
                  f"its image response {span(image_error, 3, True)} dB (largest {largest(image_error, 3)}). The "
                  f"same bench's chain from the coil emf to the gain-stage output, by AC at 123 MHz (row "
                  f"model_agreement, last column), is {span(rf_error, 3, True)} dB off at the same corners.")
        rest = values(results, lambda r: r["if_gain_error_db"] - r["gain_error_db"])
        differ += (f" The IF's difference less that one is {span(rest, 3, True)} dB: it would be the stretch from "
                   "the gain-stage output to the IF (mixer, low-pass and followers) if the AC run's and the "
                   "transient's differences added, which the records did not test; no deck runs that stretch alone "
                   "on both.")
    else:
        differ = "No corner's figures were read, so nothing is compared."
    return "\n".join([
        "## IF against the transistors",
        "",
        "The model bench (scripts/model.py, bench model) runs the whole transistor receiver "
        "(benches/model/rx_if.sp) and the model chain on the corner's cards (benches/model/model_if.sp), each a "
        "3 us transient on a 0.1 ns step with 1 uV of coil emf at 123 MHz and again at the 113 MHz image, the "
        "bench LO at 118 MHz, and reads them by scripts/ifgain.py. The conversion gain is the IF at 5 MHz over the "
        "emf at 123 MHz, read over 1 to 2 us, as the chain bench reads it; the image response is the IF with "
        "113 MHz in over that with 123 MHz in, read over 2 to 3 us. The figures below are the model bench's own, "
        "as it printed them in the corner run's command log (build/records/cards/spec/model/CORNER/command.log): "
        "the errors, model less transistors, are the figures of the rows model_if_gain and model_image, which "
        "`signoff run` judges; the records only copy them. No parameter of the cards is fitted to these runs.",
        "",
        differ,
        "",
        table(["corner", "conversion gain, transistors (dB)", "conversion gain, model (dB)",
               "model less transistors (dB)", "image response, transistors (dB)", "image response, model (dB)",
               "model less transistors (dB)", "emf to gain-stage output by AC, model less transistors (dB)"], rows),
        "",
        run_line(made, ", ".join(CORNERS)) + " " + corner_cards_line(CORNERS),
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
    ran = [corner for corner in CORNERS if results.get(corner)]
    linear = [corner for corner in ran if results[corner]["lna_bound"]]
    rises = "; ".join(
        f"{label}: {span(values(results, lambda r, label=label: r['10u'][label] - r['1u'][label]), 1, True)} dB"
        for label in ("3 RF - 3 LO", "3 RF - LO", "other odd m LO +- 3 RF")) if ran else "no corner ran"
    if linear == ran and ran:
        harmonics = "the gain stage alone, since the model's LNA is linear at every corner of this run"
    elif linear:
        harmonics = ("the LNA and the gain stage, and from the gain stage alone at " + ", ".join(linear)
                     + ", where the model's LNA is linear")
    else:
        harmonics = "the LNA and the gain stage alone"
    return "\n".join([
        "## IF spectrum with the LO's harmonics",
        "",
        "A 123 MHz tone of 1 uV emf (the tracking level of the chain bench) and of 10 uV (a node amplitude of about "
        "1.5 mV) drives the model for 7 us on a fixed 0.0125 ns step "
        "(benches/records/spectrum.sp). The step comes from a test outside `make records`, the same deck on the "
        "model bench's tt cards at 0.05, 0.025, 0.0125 and 0.00625 ns: at 0.05 ns, the other records' step, the "
        "1 uV rows of the RF's third harmonic read up to 31 dB above their level at 0.0125 ns (3 RF - 3 LO at "
        "-72.4 against -103.1 dB), and from 0.0125 to 0.00625 ns no line above the floor moved by more than "
        "0.1 dB. The buffered differential IF output is transformed over 3 to 7 us with a "
        "Hann window. Every line is a whole number of MHz, so each falls on a bin of the 0.25 MHz grid. The table "
        "gives each line in dB relative to the IF line at 5 MHz, and for a group the largest of its lines "
        f"(MHz: {groups}).",
        "",
        "The model's mixer multiplies the RF difference by an odd function of the LO difference, and the LO is "
        "driven exactly balanced. So the LO, its harmonics, RF feedthrough and the even-order products have no "
        "source in the model, and their rows show the simulation's numerical floor, not the chip. The model's "
        "mixer, low-pass and buffer are linear in the RF, so the IF has no limit of its own in the model, and the "
        f"products of the RF's third and fifth harmonics come from {harmonics}. A product of the RF's third "
        "harmonic rises by 40 dB against the IF line for ten times the emf; from 1 to 10 uV these rows rise by "
        f"{rises}, so a row that rises by much less holds the floor at 1 uV, not that product.",
        "",
        "Where the model and the transistors differ: not recorded. No transistor spectrum was run, so no line of "
        "this table is held against the transistors, and the transistor mixer's LO feedthrough and even-order "
        "products are not known here. The IF line's level is the model's; the transistors' conversion gain at the "
        "same 1 uV is in section IF against the transistors, read over 1 to 2 us of a transient on a 0.1 ns step.",
        "",
        table(header, rows),
        "",
        corners_run(made),
    ])


def section_burst(results, made):
    rows = corner_rows(results, 8, lambda result: [
        cell(result["peak_mv"], 3), cell(result["transistor_peak_mv"], 3), cell(result["after_mv"], 3),
        cell(result["core_recovery_us"], 2), cell(result["transistor_recovery_us"], 2),
        cell(result["recovery_us"], 2), cell(result["quiet_recovery_us"], 2), cell(result["if_mv"], 1)])
    peaks = values(results, lambda r: r["peak_mv"] / r["transistor_peak_mv"]
                   if r["transistor_peak_mv"] else None)
    recoveries = values(results, lambda r: r["core_recovery_us"] / r["transistor_recovery_us"]
                        if r["transistor_recovery_us"] else None)
    unrecovered = [corner for corner in CORNERS if results.get(corner)
                   and results[corner]["transistor_recovery_us"] is not None
                   and not results[corner]["transistor_recovery_us"] > 0]
    burst_share = values(results, lambda r: r["recovery_us"] - r["quiet_recovery_us"])
    if peaks or recoveries:
        differ = " ".join([
            f"Where the model and the transistors differ: the model's blanked peak is {span(peaks, 2)} times the "
            "transistors'. Its core gain, the same measure by the same function, is within 1 dB of its final "
            f"value {span(values(results, lambda r: r['core_recovery_us']), 2)} us after the release, against the "
            f"transistors' {span(values(results, lambda r: r['transistor_recovery_us']), 2)} us: "
            f"{span(recoveries, 2)} times theirs"
            + (" (" + listing(unrecovered) + ": the transistors' core gain is within 1 dB from the first window "
               "after the release, so there is no ratio)" if unrecovered else "") + "."
            + (" The model's is within 1 dB from the first window at every corner, as a chain whose blocks hold no bias "
               "state would be." if all(value == 0 for value, _ in values(results, lambda r: r["core_recovery_us"]))
               else ""),
            "The model's IF envelope, a level and not a gain, takes "
            f"{span(values(results, lambda r: r['recovery_us']), 2)} us; with the burst left out and the same "
            f"blanking it takes {span(values(results, lambda r: r['quiet_recovery_us']), 2)} us, so the burst "
            f"itself adds {span(burst_share, 2, True)} us and the rest comes with the blanking alone, the node's "
            "return to the tracking tone and the envelope's window. No transistor run gives the IF envelope.",
            "Why the peaks differ was not tested: the model's switch is one conductance, and the transistor "
            "switch's conductance at the burst's swing was not measured.",
        ])
    else:
        differ = "No corner gives both a model and a transistor figure, so nothing is compared."
    return "\n".join([
        "## Blanked transmit burst",
        "",
        "A 54 mV emf burst at 123 MHz from 0.2 to 1.2 us, over a 5 uV tracking tone, with tx_blank at the rail from "
        "1 ns to 1.5 us (5 ns edges), then released; 6 us on a fixed 0.05 ns step with the LO running "
        "(benches/records/burst.sp). The peak is the largest differential node voltage up to the release. The "
        "IF's envelope is its 5 MHz amplitude over the IF period that ends at each instant, stepped by 10 ns, and "
        "recovery is the time after tx_blank falls until that envelope stays within 1 dB of its value at the end "
        "of the record; the window adds up to 0.2 us, and the tank's 2Q/omega is about 0.4 us. The same deck "
        "runs again with the burst left out (the tracking tone silent from 0.2 to 1.2 us) and the same blanking. "
        "The core gain's recovery is the time after the release until the gain from the node to the gain-stage "
        "output, read in ten-cycle windows at 123 MHz, stays within 1 dB of its final value, by the burst "
        "bench's own function (scripts/burst.py). The transistor columns are the burst bench at the same corner "
        "(benches/burst.sp, the same burst and blanking with the LO off): the node peak over the same interval "
        "and the core gain's recovery, as its rows blank_peak and blank_recovery take them.",
        "",
        "The model has no bias dynamics: its blocks are small-signal about a fixed operating point, and its "
        "blanking switch is one conductance, read by AC at 123 MHz with tx_blank at the rail and the node held at "
        "its DC level in the deck of the node's own parts (benches/model/tank_block.sp), turned on by a tanh at "
        "half the rail. It cannot show a bias upset or a slow return of the LNA's gates, so the transistor burst "
        "bench stays the figure for the peak (row blank_peak) and for recovery (row blank_recovery).",
        "",
        differ,
        "",
        table(["corner", "node peak while blanked, model (mV)", "the same, transistors (mV)",
               "node peak after the release, model (mV)", "core gain within 1 dB, model (us)",
               "the same, transistors (us)", "IF envelope within 1 dB, model (us)",
               "the same without the burst, model (us)", "IF at the end, model (mV peak)"], rows),
        "",
        run_line(made, ", ".join(CORNERS)) + " " + corner_cards_line(CORNERS) + " Transistors: "
        f"`signoff sim {CONFIG} burst --corner {','.join(CORNERS)} -j 2` of the same make run "
        "(build/records/burst_transistors), read by the functions of its own post (scripts/burst.py).",
    ])


def grid_key(process, vdd, temp):
    return f"{process}_{vdd}v_{temp}c"


def grid_folder(process, vdd, temp):
    corner = GRID_PROCESS[process]
    return BUILD / "grid/spec" / GRID_BENCH / f"{corner}_temp_{float(temp):.1f}_vdd_{float(vdd)}"


def section_gain(results, made):
    rows, spreads, raw_spreads = [], [], {}
    names = ("transistor_chain_db", "model_chain_db", "transistor_core_db", "model_core_db", "model_if_db")
    keys = {process: [grid_key(process, vdd, temp) for vdd in GRID_VDD for temp in GRID_TEMP]
            for process in GRID_PROCESS}
    for process in GRID_PROCESS:
        values_of = {name: [] for name in names}
        for vdd in GRID_VDD:
            for temp in GRID_TEMP:
                result = results.get(grid_key(process, vdd, temp))
                if result is None:
                    rows.append([process, vdd, temp] + ["failed"] * 8)
                    continue
                for name in names:
                    values_of[name].append(result[name])
                rows.append([process, vdd, temp, str(result["code"])]
                            + [cell(result[name], 2) for name in names[:2]]
                            + [cell(result["model_chain_db"] - result["transistor_chain_db"], 3)]
                            + [cell(result[name], 2) for name in names[2:4]]
                            + [cell(result["model_core_db"] - result["transistor_core_db"], 3),
                               cell(result["model_if_db"], 2)])
        complete = all(len(values_of[name]) == len(keys[process]) for name in names)
        if complete:
            raw_spreads[process] = {name: max(values_of[name]) - min(values_of[name]) for name in names}
        spreads.append([process] + [cell(max(values_of[name]) - min(values_of[name]), 2) if complete else "failed"
                                    for name in names])

    def where(key):
        process, rest = key.split("_", 1)
        vdd, temp = rest.split("v_")
        return f"{process} {vdd} V {temp[:-1]} C"

    parts = []
    for process in GRID_PROCESS:
        chain = [(value, where(key)) for value, key in
                 values(results, lambda r: r["model_chain_db"] - r["transistor_chain_db"], keys[process])]
        core = [(value, where(key)) for value, key in
                values(results, lambda r: r["model_core_db"] - r["transistor_core_db"], keys[process])]
        if chain:
            parts.append(f"at {process}, {span(chain, 3, True)} dB from the coil emf to the gain-stage output and "
                         f"{span(core, 3, True)} dB in the core gain")
    spread_less = [f"{process} {spread['model_chain_db'] - spread['transistor_chain_db']:+.3f} and "
                   f"{spread['model_core_db'] - spread['transistor_core_db']:+.3f}"
                   for process, spread in raw_spreads.items()]
    if parts:
        differ = ("Where the model and the transistors differ, model less transistors over the grid: "
                  + "; ".join(parts) + ". "
                  + ("The spreads over the nine points, model less transistors (chain, core gain), differ by "
                     + "; ".join(spread_less) + " dB. " if spread_less else "")
                  + "The grid has no transistor IF: its block runs leave out the IF transients (bench model_blocks), "
                  "and section IF against the transistors holds the model's IF to the transistors' at the four "
                  "corners.")
    else:
        differ = "No point of the grid ran, so nothing is compared."
    return "\n".join([
        "## Gain against supply and temperature",
        "",
        "The model bench's block runs without the IF transients (bench model_blocks, `python3 scripts/model.py "
        "--no-if`) at supply 1.4, 1.6 and 1.8 V and temperature -40, 27 and 85 C, at three "
        "processes: tt with typical passives, ss with the high passives of ss_cold, and ff with the low passives of "
        "ff_hot. Each run finds its own trim code and makes its cards from each block alone, as at the corners. "
        "On each point's cards the model gives the chain gain at 123 MHz by AC, from the coil emf to the "
        "gain-stage output and from the node to it (the core gain), and the gain from the coil emf to the IF at "
        "5 MHz from a 4 us transient with a 1 uV tone, read over the last 2 us (benches/records/gain.sp). The "
        "transistor columns are the same block run's AC run of the whole transistor receiver at its code "
        "(benches/model/rx_chain.sp): the coil emf to the gain-stage output, and the core gain as that over the "
        "node's response to the same emf.",
        "",
        differ,
        "",
        table(["process", "vdd (V)", "temp (C)", "code", "emf to gain out, transistors (dB)",
               "emf to gain out, model (dB)", "model less transistors (dB)", "core gain, transistors (dB)",
               "core gain, model (dB)", "model less transistors (dB)", "emf to IF, model (dB)"], rows),
        "",
        "Spread (greatest less least) over the nine points of each process:",
        "",
        table(["process", "emf to gain out, transistors (dB)", "emf to gain out, model (dB)",
               "core gain, transistors (dB)", "core gain, model (dB)", "emf to IF, model (dB)"], spreads),
        "",
        run_line(made, "tt, ss and ff over supply and temperature") + " Cards: "
        f"`signoff sim {CONFIG} {GRID_BENCH} --corner {','.join(GRID_PROCESS.values())} "
        f"--at vdd={','.join(GRID_VDD)} --at temp={','.join(GRID_TEMP)} -j 2` (build/records/grid/spec/"
        f"{GRID_BENCH}).",
    ])


RECORDS = {
    "compression": (measure_compression, section_compression),
    "image": (measure_image, section_image),
    "if": (measure_if, section_if),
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
        "runs at the same corner, which simulate the extracted core with every other block schematic: decks of "
        "each block alone (benches/model/: the node's own parts, the core, the mixer, the low-pass with its "
        "followers) give each module its transconductance, its input, reverse and output admittances, the "
        "stages' current limits and the mixer's switch, and the model chain composes the loading itself. No "
        "parameter is read from the stages' gains in place. Three rows hold the model to the transistors at "
        "every corner: model_agreement, its chain gain at 123 MHz from the coil emf to the gain-stage output by "
        "AC, and model_if_gain and model_image, its conversion gain and image response at the IF from a "
        "transient of each whole chain (section IF against the transistors). Every figure below comes from the "
        "model, except the columns marked transistors, and each section says where the model and the "
        "transistors still differ in this run. Each deck in benches/records/ drives "
        "the model chain (model/kapnor_chain.spice) through the bench coil (emf, 0.158 ohm and 32.5 nH in series "
        "into the node) with the LO at 118 MHz, 0.4 V peak a side behind 50 ohm, and 1 pF on each IF output. "
        "No sign-off row takes the records' own figures.",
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
        command, status = block_runs("cards", CORNERS, bench=CORNER_BENCH)
        commands.append((command, status))
        if status:
            failures.append(f"block runs at the corners: `{command}` exited {status} (build/records/cards.log)")
        for corner in CORNERS:
            cards[corner] = load_cards(BUILD / "cards/spec" / CORNER_BENCH / corner, corner, failures)
    if "burst" in chosen:
        command, status = block_runs("burst_transistors", CORNERS, bench="burst")
        commands.append((command, status))
        if status:
            failures.append(f"transistor burst bench: `{command}` exited {status} "
                            "(build/records/burst_transistors.log)")
    if "gain" in chosen:
        at = (f"vdd={','.join(GRID_VDD)}", f"temp={','.join(GRID_TEMP)}")
        command, status = block_runs("grid", GRID_PROCESS.values(), at, bench=GRID_BENCH)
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
