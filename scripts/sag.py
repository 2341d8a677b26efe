#!/usr/bin/env python3
"""Rail sag 1.8 to 1.4 V and back: the core gain's dip and its return, and the slow parts' return.

The deck writes sag.txt (differential node, differential core output and the rail, 0.1 ns steps, RF on)
and sag_bias.txt (the same sag with no RF: the rail, the LNA current, the node's DC and the trim bank's
mid-points), both as wrdata writes them. The core gain is the 123 MHz amplitude at the core output over
the node's, window by window of ten cycles, each window's linear trend removed first.
"""
import math
import os

import numpy as np

from fourier import read_wrdata, run_post, tone_amplitude
from wake import MID_TOLERANCE_V, settle_time

FREQ = 123e6
WINDOW = 10 / FREQ
TOLERANCE_DB = 1.0
RAIL_STEP_V = 1e-3
MIDPOINTS = [f"{side}{bit}" for bit in range(7) for side in "ab"]


def rail_edges(time, rail):
    """(start of the fall, end of the return, lowest level): the rail leaves its first level and comes back to it."""
    top = rail[0]
    low = np.nonzero(rail < top - RAIL_STEP_V)[0]
    if not len(low):
        raise ValueError("the rail never leaves its first level")
    if low[-1] >= len(rail) - 1:
        raise ValueError("the rail is not back at its first level by the end of the run")
    return float(time[low[0]]), float(time[low[-1] + 1]), float(np.min(rail))


def tone(time, value, start):
    """123 MHz amplitude over one window from start, with the window's straight-line trend taken out."""
    inside = (time >= start) & (time <= start + WINDOW)
    slope, offset = np.polyfit(time[inside] - start, value[inside], 1)
    return tone_amplitude(time, value - (offset + slope * (time - start)), FREQ, start, start + WINDOW)


def gain_track(time, node, core, first):
    """(window starts, core gain in dB) over whole windows from first to the end of the record."""
    starts = np.arange(first, time[-1] - WINDOW, WINDOW)
    if len(starts) < 4:
        raise ValueError("too few windows in the record")
    gains = []
    for start in starts:
        node_amplitude = tone(time, node, start)
        if node_amplitude <= 0:
            raise ValueError(f"no node signal at {start:g} s")
        gains.append(20 * math.log10(tone(time, core, start) / node_amplitude))
    return starts, np.array(gains)


def core_gain_sag(time, node, core, rail):
    """Figures of the RF record: gain before, at the low rail, lowest, the dip and the return time after the rail is back."""
    fall, back, lowest_rail = rail_edges(time, rail)
    # five windows that end a window before the rail is seen to leave its level
    reference_from = fall - 6 * WINDOW
    if reference_from < 0.3e-6:
        raise ValueError("too little time at the first level before the sag")
    starts, gains = gain_track(time, node, core, reference_from)
    before = starts + 2 * WINDOW <= fall
    reference = float(np.mean(gains[before]))
    during = starts + WINDOW > fall
    low_rail = (time >= fall) & (rail <= lowest_rail + RAIL_STEP_V)
    low_end = float(time[low_rail][-1])
    at_low = (starts >= low_end - 5 * WINDOW) & (starts + WINDOW <= low_end)
    if not np.any(at_low):
        raise ValueError("the rail is not held at its low level for a window")
    after = starts >= back
    if np.count_nonzero(after) < 4:
        raise ValueError("too little time after the rail is back")
    outside = np.nonzero(after & (np.abs(gains - reference) > TOLERANCE_DB))[0]
    if len(outside) and outside[-1] >= len(gains) - 2:
        raise ValueError(f"the core gain is not back within {TOLERANCE_DB:g} dB of {reference:.2f} dB by the end of the run")
    settled = starts[outside[-1] + 1] if len(outside) else back
    return {
        "rail_low_v": lowest_rail,
        "gain_before_db": reference,
        "gain_low_db": float(np.mean(gains[at_low])),
        "gain_min_db": float(np.min(gains[during])),
        "dip_db": reference - float(np.min(gains[during])),
        "gain_end_db": float(gains[-1]),
        "settle_us": (settled - back) * 1e6,
    }


def bias_return(time, columns):
    """Slow parts after the rail is back: {name: (largest departure, time back within tolerance after the return)}."""
    rail, current, common, mids = columns[0], columns[1], columns[2], columns[3:]
    if len(mids) != len(MIDPOINTS):
        raise ValueError(f"{len(mids)} mid-point columns, expected {len(MIDPOINTS)}")
    _, back, _ = rail_edges(time, rail)
    if current[0] <= 0:
        raise ValueError(f"the LNA current before the sag is {current[0]:g} uA")
    result = {
        "lna": (float(np.max(np.abs(current / current[0] - 1))),
                max(settle_time(time, current, current[0], 0.01 * current[0]) - back, 0.0)),
        "node": (float(np.max(np.abs(common - common[0]))),
                 max(settle_time(time, common, common[0], 0.01 * abs(common[0])) - back, 0.0)),
    }
    for name, mid in zip(MIDPOINTS, mids):
        result[f"mid_{name}"] = (float(np.max(np.abs(mid - mid[0]))),
                                 max(settle_time(time, mid, mid[0], MID_TOLERANCE_V) - back, 0.0))
    return result


def main(folder):
    time, (node, core, rail) = read_wrdata(os.path.join(folder, "sag.txt"), 3)
    figures = core_gain_sag(time, node, core, rail)
    print(f"sag: rail down to {figures['rail_low_v']:.4g} V; core gain {figures['gain_before_db']:.3f} dB before, "
          f"{figures['gain_low_db']:.3f} dB at the low rail, {figures['gain_min_db']:.3f} dB lowest, "
          f"{figures['gain_end_db']:.3f} dB at the end")
    print(f"core_gain_before_db = {figures['gain_before_db']:.4g}")
    print(f"core_gain_low_db = {figures['gain_low_db']:.4g}")
    print(f"dip_db = {figures['dip_db']:.4g}")
    print(f"settle_us = {figures['settle_us']:.4g}")

    time, columns = read_wrdata(os.path.join(folder, "sag_bias.txt"), 3 + len(MIDPOINTS))
    slow = bias_return(time, columns)
    for name, (departure, back) in slow.items():
        amount = f"{departure * 100:.3g}% of its level" if name == "lna" else f"{departure * 1e3:.3g} mV"
        print(f"sag: {name} moved at most {amount}, back {back * 1e6:.4g} us after the rail")
    print(f"lna_move_pct = {slow['lna'][0] * 100:.4g}")
    print(f"lna_back_us = {slow['lna'][1] * 1e6:.4g}")
    print(f"node_move_mv = {slow['node'][0] * 1e3:.4g}")
    print(f"node_back_us = {slow['node'][1] * 1e6:.4g}")
    mid_move = max(slow[f"mid_{name}"][0] for name in MIDPOINTS)
    mid_back = max(slow[f"mid_{name}"][1] for name in MIDPOINTS)
    print(f"mid_move_mv = {mid_move * 1e3:.4g}")
    print(f"mid_back_us = {mid_back * 1e6:.4g}")


if __name__ == "__main__":
    run_post(main, "sag")
