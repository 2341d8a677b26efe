#!/usr/bin/env python3
"""Trim step: time from a bit's falling input until the resonance stays within 0.1 LSB of its final value.

The deck writes, for each stepped bit B (6 and 0), with the input's edge at 100 ns:
  trim_step_bitB_final.txt    'final B CODE C_PF LSB_PF', the node's capacitance at the end code and bit 0's step there
  trim_step_bitB_samples.txt  'samples B', then 'sample B NS OFF' lines: the capacitance NS after the edge, with the
                              bank's slow nodes held at their levels then, less the final, in LSB
  trim_step_bitB_input.txt    'input B FARAD', the input's charge over its swing
  trim_step_bitB_tran.txt     wrdata of the bit's two mid-points, the node's common mode and the hold's enable
A bit's time is the later of the resonance's settling and the hold letting go: while the bank's pre-charge and
hold run, the held-node reading says nothing about the resonance.
"""
import os
import re

import numpy as np

from fourier import read_wrdata, run_post

BITS = (6, 0)
EDGE_S = 100e-9
BAND_LSB = 0.1
MID_BAND_V = 0.01
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_line(path, word, bit, count):
    """The one line of path, 'word bit' and count numbers after them."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) != 1:
        raise ValueError(f"{path}: {len(lines)} lines, expected one")
    fields = lines[0]
    if len(fields) != 2 + count or fields[0] != word or fields[1] != str(bit):
        raise ValueError(f"{path}: expected '{word} {bit}' and {count} numbers: {' '.join(fields)!r}")
    if not all(re.fullmatch(NUMBER, field) for field in fields[2:]):
        raise ValueError(f"{path}: not a number in {' '.join(fields)!r}")
    return [float(field) for field in fields[2:]]


def read_samples(path, bit):
    """(seconds after the edge, offset in LSB) arrays from the samples file, in time order."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["samples", str(bit)]:
        raise ValueError(f"{path}: does not start with 'samples {bit}'")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != 4 or fields[:2] != ["sample", str(bit)] or not all(re.fullmatch(NUMBER, f) for f in fields[2:]):
            raise ValueError(f"{path}:{number}: not 'sample {bit} NS OFF': {' '.join(fields)!r}")
        rows.append((float(fields[2]) * 1e-9, float(fields[3])))
    if len(rows) < 4:
        raise ValueError(f"{path}: {len(rows)} samples")
    after, offset = np.array(rows).T
    if np.any(np.diff(after) <= 0) or after[0] <= 0:
        raise ValueError(f"{path}: sample times do not increase from after the edge")
    if not np.all(np.isfinite(offset)):
        raise ValueError(f"{path}: an offset is not finite")
    return after, offset


def settle_time(after, offset, band=BAND_LSB):
    """First time after which |offset| stays within band, the band's edge interpolated between samples.

    Raises if the last sample is outside: a step that has not settled gives no time.
    """
    excess = np.abs(offset) - band
    if excess[-1] > 0:
        raise ValueError(f"still {offset[-1]:+.3g} LSB off at the last sample, {after[-1] * 1e9:g} ns after the edge")
    outside = np.nonzero(excess > 0)[0]
    if not len(outside):
        return float(after[0])
    k = outside[-1]
    return float(after[k] + (after[k + 1] - after[k]) * excess[k] / (excess[k] - excess[k + 1]))


def release_time(time, enable):
    """Time after the edge at which the hold's enable last falls through half its high level."""
    high = float(np.max(enable))
    if high < 0.5:
        raise ValueError("the hold never ran")
    if enable[-1] > high / 2:
        raise ValueError("the hold is still on at the end of the record")
    above = np.nonzero(enable > high / 2)[0]
    k = above[-1]
    crossing = time[k] + (time[k + 1] - time[k]) * (enable[k] - high / 2) / (enable[k] - enable[k + 1])
    if crossing <= EDGE_S:
        raise ValueError("the hold let go before the edge")
    return float(crossing - EDGE_S)


def mid_settle(time, side_a, side_b, band=MID_BAND_V):
    """Time after the edge until both mid-points stay within band of their level at the record's end."""
    worst = EDGE_S
    for value in (side_a, side_b):
        outside = np.nonzero(np.abs(value - value[-1]) > band)[0]
        if len(outside):
            worst = max(worst, float(time[min(outside[-1] + 1, len(time) - 1)]))
    return worst - EDGE_S


def common_mode(time, vcm):
    """(largest shift after the edge, shift at the record's end) of the node's common mode, against before it."""
    before = time < EDGE_S * 0.95
    if np.count_nonzero(before) < 4:
        raise ValueError("too few points before the edge")
    level = float(np.mean(vcm[before]))
    shift = vcm[time >= EDGE_S] - level
    return float(shift[np.argmax(np.abs(shift))]), float(vcm[-1] - level)


def step(folder, bit):
    """Figures of one stepped bit."""
    base = os.path.join(folder, f"trim_step_bit{bit}")
    code, c_final_pf, lsb_pf = read_line(base + "_final.txt", "final", bit, 3)
    if not (0 <= code <= 127 and code == int(code)) or int(code) >> bit & 1:
        raise ValueError(f"end code {code:g} is not a code with bit {bit} off")
    if not (10 < c_final_pf < 200) or not (0.02 < lsb_pf < 1):
        raise ValueError(f"node {c_final_pf:g} pF, LSB {lsb_pf:g} pF: not a trimmed tank")
    (input_f,) = read_line(base + "_input.txt", "input", bit, 1)
    if not (0 < input_f < 1e-12):
        raise ValueError(f"input charge over swing {input_f:g} F")
    after, offset = read_samples(base + "_samples.txt", bit)
    time, (side_a, side_b, vcm, enable) = read_wrdata(base + "_tran.txt", 4)
    if time[0] > 1e-9 or time[-1] < EDGE_S + after[-1] - 1e-9:
        raise ValueError(f"record covers {time[0]:g} to {time[-1]:g} s, not the edge and every sample")
    settle = settle_time(after, offset)
    release = release_time(time, enable)
    cm_peak, cm_end = common_mode(time, vcm)
    return {
        "code": int(code), "step": max(settle, release), "settle": settle, "release": release,
        "mid_settle": mid_settle(time, side_a, side_b), "cm_peak": cm_peak, "cm_end": cm_end,
        "end_minus_op": float(offset[-1]), "input": input_f, "lsb": lsb_pf,
        "mids": [(t, float(np.interp(EDGE_S + t, time, side_a)), float(np.interp(EDGE_S + t, time, side_b)))
                 for t in (-EDGE_S / 2, 50e-9, 100e-9, 200e-9, 300e-9, 500e-9, after[-1])],
    }


def worst(figures):
    """The bit whose step takes longest, and its time."""
    bit = max(figures, key=lambda b: figures[b]["step"])
    return bit, figures[bit]["step"]


def main(folder):
    figures = {bit: step(folder, bit) for bit in BITS}
    for bit, fig in figures.items():
        for t, a, b in fig["mids"]:
            print(f"trim_step: bit {bit} (to code {fig['code']}) mid-points {a:.4f} V, {b:.4f} V at {t * 1e9:+.0f} ns")
        print(f"step_us_bit{bit} = {fig['step'] * 1e6:.4g}")
        print(f"settle_us_bit{bit} = {fig['settle'] * 1e6:.4g}")
        print(f"release_us_bit{bit} = {fig['release'] * 1e6:.4g}")
        print(f"mid_settle_us_bit{bit} = {fig['mid_settle'] * 1e6:.4g}")
        print(f"cm_peak_mv_bit{bit} = {fig['cm_peak'] * 1e3:.4g}")
        print(f"cm_end_mv_bit{bit} = {fig['cm_end'] * 1e3:.4g}")
        print(f"end_minus_op_lsb_bit{bit} = {fig['end_minus_op']:.3g}")
        print(f"input_ff_bit{bit} = {fig['input'] * 1e15:.4g}")
    bit, time = worst(figures)
    print(f"trim_step: worst step is bit {bit}'s")
    print(f"input_ff = {max(fig['input'] for fig in figures.values()) * 1e15:.4g}")
    print(f"step_us = {time * 1e6:.4g}")


if __name__ == "__main__":
    run_post(main, "trim_step")
