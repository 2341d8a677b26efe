#!/usr/bin/env python3
"""Wake from standby: time from pd falling until the conversion gain stays within 1 dB of its settled value.

The deck writes standby_wake.txt as wrdata writes it: time, the differential node, the differential IF
and pd, at 0.1 ns steps, with the coil's emf and the LO running throughout and pd falling part-way in.
The conversion gain is the IF's 5 MHz amplitude over the node's 123 MHz amplitude, as the chain bench
takes it. Each short window holds one IF period (200 ns) for the IF and 25 RF periods (203.25 ns) for
the node, centred on it; 25 RF periods are also 23.98 LO periods. The settled value comes from the last
microsecond, which holds whole periods of the IF, the LO and the RF (and of every tone at a whole MHz).
The wake is counted from pd's fall through half its level to the centre of the first window after
which every window's gain lies within 1 dB of the settled value. While the IF grows, a one-period
window reads part of its image too, so the gain reads in steps every half IF period: the wake is good
to about 0.1 us. The post fails if the last microsecond is not flat, if the spurs on either signal
could leak into a short window, or if the gain before pd falls is not far below the settled value.

The record's fourth column is the IF common mode, (ifp + ifn) / 2, which the LED driver sees. Its figures
come from the raw samples, the LO's ripple included: the lowest level after pd falls and when it comes,
the settled level (the mean over the last microsecond), its drift there (second half's mean less the
first's), and the time from pd falling until it stays within 20 mV of the settled level. If any sample
of the last microsecond lies outside that band, there is no settled level: the post says so in words
and prints neither the level nor the time. No row takes these figures.
"""
import math
import os

import numpy as np

from fourier import read_wrdata, run_post, tone_amplitude
from standby import span_drift, span_mean

F_RF = 123e6
F_LO = 118e6
F_IF = 5e6
IF_WINDOW = 1 / F_IF
NODE_WINDOW = 25 / F_RF
HOP = 25e-9
SETTLED_S = 1e-6
TOLERANCE_DB = 1.0
FLAT_DB = 0.1
LEAK_DB = 0.1
ASLEEP_DB = 20.0
CM_BAND_V = 0.020
# tones other than the wanted one that may sit on each signal: LO and RF feedthrough and their
# sums on the IF; the IF, the LO's kickback and the image on the node
IF_SPURS = (F_LO, F_RF, 2 * F_LO, F_LO + F_RF, 2 * F_RF)
NODE_SPURS = (F_IF, F_LO, 2 * F_LO - F_RF)


def pd_fall(time, pd):
    """Time pd falls through half its first level; it must start high, fall once and stay low."""
    high = pd[0]
    if high < 0.5:
        raise ValueError(f"pd starts at {high:g} V, not high: the record does not start in standby")
    below = pd < high / 2
    crossings = np.nonzero(np.diff(below.astype(int)))[0]
    if len(crossings) != 1 or not below[-1]:
        raise ValueError("pd does not fall once and stay low")
    k = crossings[0]
    return float(time[k] + (time[k + 1] - time[k]) * (pd[k] - high / 2) / (pd[k] - pd[k + 1]))


def window_amplitudes(time, node, intermediate, start):
    """(node, IF) amplitudes over the short window that starts at start (IF window; node window centred on it)."""
    centre = start + IF_WINDOW / 2
    node_amplitude = tone_amplitude(time, node, F_RF, centre - NODE_WINDOW / 2, centre + NODE_WINDOW / 2)
    if node_amplitude <= 0:
        raise ValueError(f"no node signal at {start:g} s")
    return node_amplitude, tone_amplitude(time, intermediate, F_IF, start, start + IF_WINDOW)


def window_gain(time, node, intermediate, start):
    """Conversion gain in dB over the short window that starts at start; minus infinity with no IF at all."""
    node_amplitude, if_amplitude = window_amplitudes(time, node, intermediate, start)
    return 20 * math.log10(if_amplitude / node_amplitude) if if_amplitude > 0 else -math.inf


def leakage(amplitude, spurs, wanted, window):
    """Largest error, as a fraction of the wanted tone, that the spurs' amplitudes can leak into its window."""
    total = 0.0
    for freq, spur in zip(spurs, amplitude):
        for offset in (freq - wanted, freq + wanted):
            x = offset * window
            total += spur * (abs(math.sin(math.pi * x) / (math.pi * x)) if x else 1.0)
    return total


def settled(time, node, intermediate):
    """(settled gain in dB, largest short-window departure in dB, leakage bound in dB) over the last microsecond."""
    stop = time[-1]
    start = stop - SETTLED_S
    node_amplitude = tone_amplitude(time, node, F_RF, start, stop)
    if_amplitude = tone_amplitude(time, intermediate, F_IF, start, stop)
    if node_amplitude <= 0 or if_amplitude <= 0:
        raise ValueError("a tone is missing in the last microsecond")
    gain = 20 * math.log10(if_amplitude / node_amplitude)
    margin = (NODE_WINDOW - IF_WINDOW) / 2
    starts = np.arange(start + margin, stop - IF_WINDOW - margin, HOP)
    departure = max(abs(window_gain(time, node, intermediate, s) - gain) for s in starts)
    if departure > FLAT_DB:
        raise ValueError(f"the last microsecond is not flat: a window departs {departure:.3g} dB from "
                         f"{gain:.3f} dB; the record is too short for the wake")
    if_leak = leakage([tone_amplitude(time, intermediate, f, start, stop) for f in IF_SPURS], IF_SPURS, F_IF,
                      IF_WINDOW) / if_amplitude
    node_leak = leakage([tone_amplitude(time, node, f, start, stop) for f in NODE_SPURS], NODE_SPURS, F_RF,
                        NODE_WINDOW) / node_amplitude
    if node_leak >= 1:
        raise ValueError("the node's spurs are as large as its tone")
    leak_db = 20 * math.log10((1 + if_leak) / (1 - node_leak))
    if leak_db > LEAK_DB:
        raise ValueError(f"spurs can move a short window's gain by {leak_db:.3g} dB")
    return gain, departure, leak_db


def wake(time, node, intermediate, pd):
    """Figures: wake_us from pd falling, the settled gain, the IF before pd fell, flatness and leakage."""
    fall = pd_fall(time, pd)
    if fall - IF_WINDOW - NODE_WINDOW < time[0]:
        raise ValueError("too little standby before pd falls")
    if time[-1] - fall < SETTLED_S + 4 * IF_WINDOW:
        raise ValueError("too little time after pd falls")
    gain, departure, leak_db = settled(time, node, intermediate)
    node_asleep, if_asleep = window_amplitudes(time, node, intermediate, fall - IF_WINDOW)
    if if_asleep > node_asleep * 10 ** ((gain - ASLEEP_DB) / 20):
        raise ValueError(f"the gain before pd falls is not {ASLEEP_DB:g} dB below its settled {gain:.1f} dB: "
                         "the record does not start in standby")
    margin = (NODE_WINDOW - IF_WINDOW) / 2
    starts = np.arange(fall, time[-1] - IF_WINDOW - margin, HOP)
    gains = np.array([window_gain(time, node, intermediate, s) for s in starts])
    outside = np.nonzero(np.abs(gains - gain) > TOLERANCE_DB)[0]
    # each window is stamped at its centre, where a smooth envelope meets its mean
    woken = (starts[outside[-1] + 1] if len(outside) else starts[0]) + IF_WINDOW / 2
    return {
        "wake_us": (woken - fall) * 1e6,
        "conv_gain_db": gain,
        "standby_if_pv": if_asleep * 1e12,
        "flat_db": departure,
        "leak_db": leak_db,
        "pd_fall_us": fall * 1e6,
    }


def common_mode(time, cm, pd):
    """IF common-mode figures after pd falls; ifcm_settled_v and ifcm_settle_us are None if it never settles."""
    fall = pd_fall(time, pd)
    stop = time[-1]
    start = stop - SETTLED_S
    if start <= fall:
        raise ValueError("the record's last microsecond starts before pd falls")
    after = np.nonzero(time >= fall)[0]
    lowest = after[np.argmin(cm[after])]
    level = span_mean(time, cm, start, stop)
    figures = {
        "ifcm_min_v": float(cm[lowest]),
        "ifcm_min_us": (time[lowest] - fall) * 1e6,
        "ifcm_drift_mv": span_drift(time, cm, start, stop) * 1e3,
        "ifcm_last_low_v": float(np.min(cm[time >= start])),
        "ifcm_last_high_v": float(np.max(cm[time >= start])),
        "ifcm_settled_v": None,
        "ifcm_settle_us": None,
    }
    outside = after[np.abs(cm[after] - level) > CM_BAND_V]
    if len(outside) and time[outside[-1]] >= start:
        return figures
    figures["ifcm_settled_v"] = level
    if not len(outside):
        figures["ifcm_settle_us"] = 0.0
        return figures
    # where the last sample outside the band meets its edge
    k = outside[-1]
    edge = level + CM_BAND_V * np.sign(cm[k] - level)
    crossing = time[k] + (time[k + 1] - time[k]) * (cm[k] - edge) / (cm[k] - cm[k + 1])
    figures["ifcm_settle_us"] = (crossing - fall) * 1e6
    return figures


def main(folder):
    time, (node, intermediate, pd, cm) = read_wrdata(os.path.join(folder, "standby_wake.txt"), 4)
    figures = wake(time, node, intermediate, pd)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    levels = common_mode(time, cm, pd)
    if levels["ifcm_settle_us"] is None:
        print(f"ifcm: not settled: over the record's last microsecond the IF common mode runs from "
              f"{levels['ifcm_last_low_v']:.4g} to {levels['ifcm_last_high_v']:.4g} V, more than "
              f"{CM_BAND_V * 1e3:g} mV from its mean; no settled level or settling time")
    for name in ("ifcm_min_v", "ifcm_min_us", "ifcm_settled_v", "ifcm_settle_us", "ifcm_drift_mv"):
        if levels[name] is not None:
            print(f"{name} = {levels[name]:.5g}")


if __name__ == "__main__":
    run_post(main, "standby_wake")
