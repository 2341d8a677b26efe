#!/usr/bin/env python3
"""Wake from a 0 V rail: times until the LNA current, the node's DC and the trim bank's mid-points reach their levels.

The deck writes wake_final.txt (the settled levels from the operating point, 'name = value' lines) and
one record a ramp, wake_ramp1.txt and wake_ramp100.txt (time, then each signal, as wrdata writes them).
Times are counted from the start of the ramp, when the rail leaves 0 V.
"""
import os
import re

import numpy as np

from fourier import read_wrdata, run_post

RAMPS = (1, 100)
MIDPOINTS = [f"{side}{bit}" for bit in range(7) for side in "ab"]
SIGNALS = ["ilna_ua", "vcm"] + [f"mid_{name}" for name in MIDPOINTS]
MID_TOLERANCE_V = 0.01
LINE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


def read_levels(path, names):
    """The 'name = value' lines of path; every name asked for must be there once, as a finite number."""
    levels = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line:
                continue
            match = LINE.match(line)
            if not match:
                raise ValueError(f"{path}:{number}: not 'name = number': {line!r}")
            if match[1] in levels:
                raise ValueError(f"{path}:{number}: {match[1]} given twice")
            levels[match[1]] = float(match[2])
    missing = [name for name in names if name not in levels]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    if not all(np.isfinite(levels[name]) for name in names):
        raise ValueError(f"{path}: a level is not finite")
    return levels


def settle_time(time, value, final, tolerance):
    """First time after which value stays within tolerance of final, the band's edge interpolated.

    Raises if the record ends outside the band: a run that has not settled gives no time.
    """
    if tolerance <= 0:
        raise ValueError("the tolerance must be positive")
    error = np.abs(value - final) - tolerance
    if error[-1] > 0:
        raise ValueError(f"not within {tolerance:g} of {final:g} by the end of the run ({value[-1]:g} at {time[-1]:g} s)")
    outside = np.nonzero(error > 0)[0]
    if not len(outside):
        return float(time[0])
    k = outside[-1]
    return float(time[k] + (time[k + 1] - time[k]) * error[k] / (error[k] - error[k + 1]))


def wake(time, signals, levels):
    """Figures of one ramp: {name: seconds}. signals maps SIGNALS to arrays over time."""
    final_current = levels["ilna_ua"]
    if final_current <= 0:
        raise ValueError(f"the settled LNA current is {final_current:g} uA")
    figures = {
        "lna_5pct": settle_time(time, signals["ilna_ua"], final_current, 0.05 * final_current),
        "lna_1pct": settle_time(time, signals["ilna_ua"], final_current, 0.01 * final_current),
        "node_1pct": settle_time(time, signals["vcm"], levels["vcm"], 0.01 * abs(levels["vcm"])),
    }
    figures["lna_over"] = float(np.max(signals["ilna_ua"]) / final_current - 1)
    for bit in range(7):
        figures[f"mid{bit}"] = max(settle_time(time, signals[f"mid_{side}{bit}"], levels[f"mid_{side}{bit}"], MID_TOLERANCE_V)
                                   for side in "ab")
    figures["mid_slowest"] = max(figures[f"mid{bit}"] for bit in range(7))
    return figures


def main(folder):
    levels = read_levels(os.path.join(folder, "wake_final.txt"), ["code_found", "alpha_settled"] + SIGNALS)
    code = int(round(levels["code_found"]))
    print(f"wake: code {code}, settled LNA current {levels['ilna_ua']:.4g} uA, node DC {levels['vcm']:.4g} V")
    print(f"alpha_settled = {levels['alpha_settled']:.5g}")
    for ramp in RAMPS:
        time, columns = read_wrdata(os.path.join(folder, f"wake_ramp{ramp}.txt"), len(SIGNALS))
        if time[0] > 0.01 * ramp * 1e-6 or time[-1] < 10 * ramp * 1e-6:
            raise ValueError(f"wake_ramp{ramp}.txt covers {time[0]:g} to {time[-1]:g} s, not the ramp and after")
        figures = wake(time, dict(zip(SIGNALS, columns)), levels)
        for bit in range(7):
            state = "on" if code >> bit & 1 else "off"
            print(f"wake: ramp {ramp} us, bit {bit} ({state}) mid-points within {MID_TOLERANCE_V * 1e3:g} mV "
                  f"of {levels[f'mid_a{bit}']:.4g} V after {figures[f'mid{bit}'] * 1e6:.4g} us")
        print(f"lna_5pct_us_ramp{ramp} = {figures['lna_5pct'] * 1e6:.4g}")
        print(f"lna_1pct_us_ramp{ramp} = {figures['lna_1pct'] * 1e6:.4g}")
        print(f"lna_over_pct_ramp{ramp} = {figures['lna_over'] * 100:.4g}")
        print(f"node_1pct_us_ramp{ramp} = {figures['node_1pct'] * 1e6:.4g}")
        print(f"mid_settle_us_ramp{ramp} = {figures['mid_slowest'] * 1e6:.4g}")


if __name__ == "__main__":
    run_post(main, "wake")
