#!/usr/bin/env python3
"""Tone amplitudes from ngspice wrdata files, by a single-bin DFT over a window."""
import math
import os
import sys

import numpy as np


def read_wrdata(path, signals):
    """Columns of an ngspice wrdata file: time, then each signal (wrdata repeats time per signal)."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * signals:
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {2 * signals}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
    if len(rows) < 16:
        raise ValueError(f"{path}: {len(rows)} rows, too few for a spectrum")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return time, [data[:, 2 * k + 1] for k in range(signals)]


def tone_amplitude(time, value, freq, start, stop):
    """Peak amplitude of the tone at freq over [start, stop]; the window must hold whole cycles.

    Trapezoidal integration on the simulator's own points, with the window's ends interpolated.
    """
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"window {start:g}..{stop:g} s not inside the data {time[0]:g}..{time[-1]:g} s")
    cycles = (stop - start) * freq
    if abs(cycles - round(cycles)) > 1e-6 * max(cycles, 1):
        raise ValueError(f"window holds {cycles:.4f} cycles of {freq:g} Hz, not a whole number")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 8 * round(cycles):
        raise ValueError(f"fewer than 8 points a cycle of {freq:g} Hz")
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    product = samples * np.exp(-2j * math.pi * freq * grid)
    integral = np.sum((product[1:] + product[:-1]) * np.diff(grid)) / 2
    return abs(integral) * 2 / (stop - start)


def chain(folder):
    """Conversion gain: IF at 5 MHz over the node at 123 MHz, last microsecond of 2 us."""
    time, (node, intermediate) = read_wrdata(os.path.join(folder, "chain.txt"), 2)
    start, stop = 1e-6, 2e-6
    node_amplitude = tone_amplitude(time, node, 123e6, start, stop)
    if_amplitude = tone_amplitude(time, intermediate, 5e6, start, stop)
    if node_amplitude <= 0 or if_amplitude <= 0:
        raise ValueError("a tone amplitude is zero")
    print(f"node_uv = {node_amplitude * 1e6:.4g}")
    print(f"if_mv = {if_amplitude * 1e3:.4g}")
    print(f"conv_gain_db = {20 * math.log10(if_amplitude / node_amplitude):.4f}")


def run_post(measure, prefix):
    """Run a bench post on the folder given, or on $SIGNOFF_DIR; any error exits non-zero."""
    try:
        measure(os.environ["SIGNOFF_DIR"] if len(sys.argv) < 2 else sys.argv[1])
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"{prefix}: {error}")


if __name__ == "__main__":
    run_post(chain, "fourier")
