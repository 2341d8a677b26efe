#!/usr/bin/env python3
"""Blanked transmit burst: node peak, the core gain's recovery after release, and alpha once released."""
import math
import os

import numpy as np

from fourier import read_wrdata, run_post, tone_amplitude

FREQ = 123e6
WINDOW = 10 / FREQ
RELEASE = 1.5e-6


def recovery(time, node, output, release=RELEASE, tolerance_db=1.0):
    """Time after release until the core gain, cycle window by window, stays within tolerance of its last value."""
    starts = np.arange(release, time[-1] - WINDOW, WINDOW)
    if len(starts) < 4:
        raise ValueError("too little time after the release")
    gains = []
    for start in starts:
        node_amplitude = tone_amplitude(time, node, FREQ, start, start + WINDOW)
        if node_amplitude <= 0:
            raise ValueError(f"no node signal at {start:g} s")
        gains.append(20 * math.log10(tone_amplitude(time, output, FREQ, start, start + WINDOW) / node_amplitude))
    gains = np.array(gains)
    outside = np.nonzero(np.abs(gains - gains[-1]) > tolerance_db)[0]
    if len(outside) and outside[-1] >= len(gains) - 2:
        raise ValueError("the gain has not settled by the end of the run")
    settled = starts[outside[-1] + 1] if len(outside) else starts[0]
    return settled - release, gains[-1]


def blanked_peak(time, node, release=RELEASE):
    """Largest node magnitude while tx_blank is high, up to the release."""
    blanked = time < release
    if not np.any(blanked) or time[0] > 0.1 * release:
        raise ValueError("the record does not cover the blanked interval")
    return float(np.max(np.abs(node[blanked])))


def alpha_after(time, node, emf):
    """Passive gain, node tone over emf tone, in the last whole window of the record (design review R18)."""
    stop = time[0] + math.floor((time[-1] - time[0]) / WINDOW) * WINDOW
    emf_amplitude = tone_amplitude(time, emf, FREQ, stop - WINDOW, stop)
    if emf_amplitude <= 0:
        raise ValueError("no emf in the last window")
    return tone_amplitude(time, node, FREQ, stop - WINDOW, stop) / emf_amplitude


def main(folder):
    time, (node, output, emf) = read_wrdata(os.path.join(folder, "burst.txt"), 3)
    recovery_s, gain_db = recovery(time, node, output)
    print(f"node_peak_mv = {blanked_peak(time, node) * 1e3:.4g}")
    print(f"recovery_us = {recovery_s * 1e6:.4g}")
    print(f"core_gain_after_db = {gain_db:.4g}")
    print(f"alpha_after = {alpha_after(time, node, emf):.4g}")


if __name__ == "__main__":
    run_post(main, "burst")
