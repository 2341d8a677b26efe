#!/usr/bin/env python3
"""The oscillator's figures from the osc deck: its frequency by interpolated zero crossings against
the node's AC resonance, its swing, the node's common mode while it runs, and its start-up."""
import math
import os

import numpy as np

from fourier import read_wrdata, run_post

LSB = 0.00125          # one step of the bank, relative in frequency
WINDOW = 1.0e-6        # measured over the last 1 us of the transient
SCALARS = ("node_dc_v", "step_s", "enable_s", "c_node_off_pf", "g_node_off_us", "c_node_on_pf", "g_node_on_us")


def read_scalars(path):
    """'name value' lines, every name in SCALARS once."""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected a name and a value")
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
    missing = [name for name in SCALARS if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


def read_ac(path):
    """An ngspice wrdata file of one complex AC vector: frequency, real part, imaginary part."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected 3")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if len(rows) < 3 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: not an increasing sweep of finite values")
    return data[:, 0], data[:, 2]


def ac_resonance(freq, imag):
    """Frequency where the node's impedance turns from inductive to capacitive (imaginary part
    from positive to negative), linearly interpolated; exactly one such crossing, inside the sweep."""
    turns = np.where((imag[:-1] > 0) & (imag[1:] <= 0))[0]
    if len(turns) != 1:
        raise ValueError(f"{len(turns)} resonances in the AC sweep, expected 1")
    k = turns[0]
    return freq[k] + (freq[k + 1] - freq[k]) * imag[k] / (imag[k] - imag[k + 1])


def rising_crossings(time, value):
    """Times where value crosses zero upwards, linearly interpolated between points."""
    k = np.where((value[:-1] < 0) & (value[1:] >= 0))[0]
    return time[k] - value[k] * (time[k + 1] - time[k]) / (value[k + 1] - value[k])


def cycle_peaks(time, value, crossings):
    """Largest magnitude of value in each period between rising crossings, at the period's middle."""
    centres, peaks = [], []
    for start, stop in zip(crossings[:-1], crossings[1:]):
        inside = (time >= start) & (time < stop)
        centres.append((start + stop) / 2)
        peaks.append(np.max(np.abs(value[inside])))
    return np.array(centres), np.array(peaks)


def oscillator(folder):
    scalars = read_scalars(os.path.join(folder, "osc_scalars.txt"))
    freq, imag = read_ac(os.path.join(folder, "osc_ac.txt"))
    f_ac = ac_resonance(freq, imag)
    time, (inp, inn) = read_wrdata(os.path.join(folder, "osc_tran.txt"), 2)
    enable = scalars["enable_s"]
    differential = inp - inn
    common = (inp + inn) / 2
    if time[-1] - enable < WINDOW + 0.5e-6:
        raise ValueError(f"transient ends {time[-1]:g} s, too short after the enable at {enable:g} s")

    # frequency and amplitude over the window, the start-up from the envelope before it
    start = time[-1] - WINDOW
    inside = time >= start
    crossings = rising_crossings(time[inside], differential[inside])
    if len(crossings) < 2 or crossings[-1] - crossings[0] < 0.95 * WINDOW:
        raise ValueError("no oscillation over the window")
    f_osc = (len(crossings) - 1) / (crossings[-1] - crossings[0])
    after = time >= enable
    centres, peaks = cycle_peaks(time[after], differential[after], rising_crossings(time[after], differential[after]))
    if len(peaks) < 10:
        raise ValueError("no oscillation after the enable")
    final = np.mean(peaks[centres >= start])
    up = np.nonzero(peaks >= 0.9 * final)[0][0]
    if centres[up] >= start:
        raise ValueError(f"the oscillation reaches 90% of its swing only at {centres[up]:g} s, inside the window")
    kick = np.max(np.abs(differential[(time >= enable) & (time <= enable + 60e-9)]))

    h = scalars["step_s"]
    pull = (f_osc - f_ac) / (LSB * f_ac)
    print(f"f_ac_mhz = {f_ac / 1e6:.6f}")
    print(f"f_osc_mhz = {f_osc / 1e6:.6f}")
    print(f"osc_pull_signed_lsb = {pull:.4f}")
    print(f"osc_pull_lsb = {abs(pull):.4f}")
    print(f"integrator_error_lsb = {(2 * math.pi * f_osc * h) ** 2 / 12 / LSB:.5g}")
    print(f"osc_swing_mv = {np.max(np.abs(differential[after])) * 1e3:.2f}")
    print(f"osc_final_mv = {final * 1e3:.2f}")
    print(f"osc_cm_shift_mv = {abs(np.mean(common[inside]) - scalars['node_dc_v']) * 1e3:.3f}")
    print(f"osc_startup_us = {(centres[up] - enable) * 1e6:.3f}")
    print(f"osc_kick_mv = {kick * 1e3:.2f}")
    for name in ("c_node_off_pf", "c_node_on_pf", "g_node_off_us", "g_node_on_us"):
        print(f"{name} = {scalars[name]:.5g}")


if __name__ == "__main__":
    run_post(oscillator, "osc")
