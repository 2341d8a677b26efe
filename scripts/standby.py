#!/usr/bin/env python3
"""Standby (pd high): supply current, the node's DC against its active level, and the bias outputs.

The deck writes three records as wrdata writes them (time, then each signal of SIGNALS), with no RF and the
LO off: standby_active.txt (pd low, from its operating point), standby_standby.txt (pd high, from its
operating point) and standby_entry.txt (from the active operating point, pd rising early in the record).
Each level is the time-weighted mean over the last MEASURE_S of its record, and the post fails if the
active or the standby record is not steady there. Standby is judged at both of its states, the one that
its operating point gives and the one that the entry reaches after 200 us (the mean over its last
ENTRY_TAIL_S, with its drift there printed), and each figure takes the worse: a false operating point, or
a node left floating that holds what it had, then cannot read better than the receiver really sleeps.
"""
import os

import numpy as np

from fourier import read_wrdata, run_post

SIGNALS = ["idd", "vcm", "ib_lna", "ib_cas", "ib_trim", "ib_gain", "ib_mix", "ib_lpf"]
HELD = ["ib_lna", "ib_cas", "ib_trim"]
CUT = ["ib_gain", "ib_mix", "ib_lpf"]
MEASURE_S = 2e-6
ENTRY_TAIL_S = 20e-6
STEADY_CURRENT = 0.005
STEADY_NODE_V = 0.1e-3
DUTY = 0.1


def span_mean(time, value, start, stop):
    """Time-weighted mean of value over [start, stop], the ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"span {start:g}..{stop:g} s not inside the record {time[0]:g}..{time[-1]:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))


def span_drift(time, value, start, stop):
    """Mean over the second half of [start, stop] less the mean over its first half."""
    middle = (start + stop) / 2
    return span_mean(time, value, middle, stop) - span_mean(time, value, start, middle)


def steady_levels(time, signals, name, span=MEASURE_S):
    """Means over the last span; the two halves of that span must agree in current and node DC."""
    stop = time[-1]
    start = stop - span
    if start < time[0]:
        raise ValueError(f"{name}: the record is shorter than {span * 1e6:g} us")
    levels = {key: span_mean(time, value, start, stop) for key, value in signals.items()}
    for key, limit, relative in (("idd", STEADY_CURRENT, True), ("vcm", STEADY_NODE_V, False)):
        drift = span_drift(time, signals[key], start, stop)
        scale = abs(levels[key] + drift / 2) if relative else 1.0
        if abs(drift) > limit * scale:
            raise ValueError(f"{name}: {key} not steady over the last {span * 1e6:g} us "
                             f"({levels[key] - drift / 2:g} then {levels[key] + drift / 2:g})")
    return levels


def standby(active, asleep, entry):
    """Figures from the three records, each a (time, {signal: array}) pair."""
    on = steady_levels(*active, "active")
    time = entry[0]
    if time[-1] - time[0] < 5 * ENTRY_TAIL_S:
        raise ValueError("the entry record is too short")
    signals = entry[1]
    tail = time[-1] - ENTRY_TAIL_S
    reached = {key: span_mean(time, value, tail, time[-1]) for key, value in signals.items()}
    drift = span_drift(time, signals["vcm"], tail, time[-1])
    states = [steady_levels(*asleep, "standby"), reached]
    currents = [state["idd"] for state in states]
    if on["idd"] <= 0 or min(currents) <= 0:
        raise ValueError(f"a supply current is not positive (active {on['idd']:g} A, standby {currents} A)")
    worst_node = max(states, key=lambda state: abs(state["vcm"] - on["vcm"]))
    idd = max(currents)
    return {
        "idd_active_ma": on["idd"] * 1e3,
        "idd_standby_ua": idd * 1e6,
        "avg_duty10_ua": (DUTY * on["idd"] + (1 - DUTY) * idd) * 1e6,
        "node_dc_active_v": on["vcm"],
        "node_dc_standby_v": worst_node["vcm"],
        "node_dc_shift_mv": abs(worst_node["vcm"] - on["vcm"]) * 1e3,
        "cut_output_mv": max(abs(state[key]) for state in states for key in CUT) * 1e3,
        "held_bias_shift_mv": max(abs(state[key] - on[key]) for state in states for key in HELD) * 1e3,
        "idd_op_ua": states[0]["idd"] * 1e6,
        "idd_entry_ua": states[1]["idd"] * 1e6,
        "entry_node_drift_mv": drift * 1e3,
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
