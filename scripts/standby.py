#!/usr/bin/env python3
"""Standby (pd high): supply current, the node's DC against its active level, and the bias outputs.

The deck writes three records as wrdata writes them (time, then each signal of SIGNALS), with no RF and the
LO off: standby_active.txt (pd low, from its operating point), standby_standby.txt (pd high, from its
operating point) and standby_entry.txt (from the active operating point, pd rising early in the record).
Each figure is the time-weighted mean over the last MEASURE_S of its record. The post fails if a record
is not steady there, or if the state the entry record ends in is not the standby record's: a false
operating point would give a standby current that the receiver never reaches.
"""
import os

import numpy as np

from fourier import read_wrdata, run_post

SIGNALS = ["idd", "vcm", "ib_lna", "ib_cas", "ib_trim", "ib_gain", "ib_mix", "ib_cmfb", "ib_lpf"]
HELD = ["ib_lna", "ib_cas", "ib_trim"]
CUT = ["ib_gain", "ib_mix", "ib_cmfb", "ib_lpf"]
MEASURE_S = 2e-6
ENTRY_TAIL_S = 20e-6
STEADY_CURRENT = 0.005
STEADY_NODE_V = 0.1e-3
ENTRY_CURRENT = 0.02
ENTRY_NODE_V = 1e-3
DUTY = 0.1


def span_mean(time, value, start, stop):
    """Time-weighted mean of value over [start, stop], the ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"span {start:g}..{stop:g} s not inside the record {time[0]:g}..{time[-1]:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))


def steady_levels(time, signals, name):
    """Means over the last MEASURE_S; the two halves of that span must agree in current and node DC."""
    stop = time[-1]
    start = stop - MEASURE_S
    if start < time[0]:
        raise ValueError(f"{name}: the record is shorter than {MEASURE_S * 1e6:g} us")
    middle = (start + stop) / 2
    for key, limit, relative in (("idd", STEADY_CURRENT, True), ("vcm", STEADY_NODE_V, False)):
        first = span_mean(time, signals[key], start, middle)
        last = span_mean(time, signals[key], middle, stop)
        scale = abs(last) if relative else 1.0
        if abs(last - first) > limit * scale:
            raise ValueError(f"{name}: {key} not steady over the last {MEASURE_S * 1e6:g} us ({first:g} then {last:g})")
    return {key: span_mean(time, value, start, stop) for key, value in signals.items()}


def standby(active, asleep, entry):
    """Figures from the three records, each a (time, {signal: array}) pair."""
    on = steady_levels(*active, "active")
    off = steady_levels(*asleep, "standby")
    if on["idd"] <= 0 or off["idd"] <= 0:
        raise ValueError(f"a supply current is not positive (active {on['idd']:g} A, standby {off['idd']:g} A)")
    time, signals = entry
    if time[-1] - time[0] < 5 * ENTRY_TAIL_S:
        raise ValueError("the entry record is too short")
    tail = {key: span_mean(time, signals[key], time[-1] - ENTRY_TAIL_S, time[-1]) for key in ("idd", "vcm")}
    if abs(tail["idd"] - off["idd"]) > ENTRY_CURRENT * off["idd"]:
        raise ValueError(f"the entry ends at {tail['idd'] * 1e6:.4g} uA, not at the standby record's {off['idd'] * 1e6:.4g} uA")
    if abs(tail["vcm"] - off["vcm"]) > ENTRY_NODE_V:
        raise ValueError(f"the entry ends with the node at {tail['vcm']:.5g} V, not at the standby record's {off['vcm']:.5g} V")
    return {
        "idd_active_ma": on["idd"] * 1e3,
        "idd_standby_ua": off["idd"] * 1e6,
        "avg_duty10_ua": (DUTY * on["idd"] + (1 - DUTY) * off["idd"]) * 1e6,
        "node_dc_active_v": on["vcm"],
        "node_dc_standby_v": off["vcm"],
        "node_dc_shift_mv": abs(off["vcm"] - on["vcm"]) * 1e3,
        "cut_output_mv": max(abs(off[key]) for key in CUT) * 1e3,
        "held_bias_shift_mv": max(abs(off[key] - on[key]) for key in HELD) * 1e3,
        "idd_entry_ua": tail["idd"] * 1e6,
    }


def read(folder, name):
    time, columns = read_wrdata(os.path.join(folder, name), len(SIGNALS))
    return time, dict(zip(SIGNALS, columns))


def main(folder):
    figures = standby(read(folder, "standby_active.txt"), read(folder, "standby_standby.txt"),
                      read(folder, "standby_entry.txt"))
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    run_post(main, "standby")
