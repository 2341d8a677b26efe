#!/usr/bin/env python3
"""LO squarer: the duty cycle of clk_lo, cycle by cycle, and the LO pins' capacitance.

The deck (benches/losq.sp) prints the pins' small-signal capacitance itself (AC at 118 MHz, the
squarer on and off) and writes losq_tran.txt as wrdata writes it (time, then each of TRAN_SIGNALS),
a transient with the squarer on and the LO running, which this post reads.

Every clock cycle inside the window (from WINDOW_START_S to the end of the record) is judged: its
period must be the LO's (taken from the LO source's own zero crossings) within PERIOD_TOLERANCE, with
exactly one falling edge inside it, or the post fails, since a duty read off a clock at the wrong rate
or with a double edge means nothing. Each cycle's duty is its high time over its period, at vdd / 2.
duty_pct is the cycle furthest from 50%. The pins' large-signal capacitance is Im(I / V) / omega of
the fundamentals of the pin's voltage and of the current into the squarer alone (ilop, ilon: the
bench's ammeters between each pin and the cell), over the window's whole LO cycles;
pin_cap_running_ff is the larger of the two pins.
"""
import math
import os

import numpy as np

from fourier import read_wrdata, run_post

TRAN_SIGNALS = ["clk_lo", "vdd", "lo1", "lop", "lon", "ilop", "ilon"]
WINDOW_START_S = 200e-9
MIN_CYCLES = 20
PERIOD_TOLERANCE = 0.02


def crossings(time, value, level, rising):
    """Interpolated times where value crosses level upward (rising) or downward."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def lo_period(time, lo, start):
    """Mean period of the LO source from its upward zero crossings after start."""
    rises = crossings(time, lo, 0.0, True)
    rises = rises[rises >= start]
    if len(rises) < MIN_CYCLES + 1:
        raise ValueError(f"the LO source crosses zero upward {len(rises)} times in the window, "
                         f"fewer than {MIN_CYCLES + 1}")
    return (rises[-1] - rises[0]) / (len(rises) - 1)


def duties(time, clock, supply, period, start):
    """Duty of every whole clock cycle after start, and the clock's mean period; fails on a cycle
    that is not one LO period."""
    level = float(np.mean(supply[time >= start])) / 2
    if level <= 0:
        raise ValueError("the supply is not positive in the window")
    rises = crossings(time, clock, level, True)
    falls = crossings(time, clock, level, False)
    rises = rises[rises >= start]
    if len(rises) < MIN_CYCLES + 1:
        raise ValueError(f"clk_lo rises {len(rises)} times in the window, fewer than {MIN_CYCLES + 1}")
    result = []
    for begin, end in zip(rises[:-1], rises[1:]):
        if abs((end - begin) / period - 1) > PERIOD_TOLERANCE:
            raise ValueError(f"a clk_lo cycle at {begin * 1e9:.3f} ns lasts {(end - begin) * 1e9:.4f} ns, "
                             f"not the LO's {period * 1e9:.4f} ns")
        inside = falls[(falls > begin) & (falls < end)]
        if len(inside) != 1:
            raise ValueError(f"the clk_lo cycle at {begin * 1e9:.3f} ns has {len(inside)} falling edges")
        result.append((inside[0] - begin) / (end - begin))
    return np.array(result), (rises[-1] - rises[0]) / (len(rises) - 1)


def phasor(time, value, freq, start, stop):
    """Complex amplitude of the tone at freq over [start, stop], which holds whole cycles:
    trapezoidal on the simulator's own points, the window's ends interpolated."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value) * np.exp(-2j * math.pi * freq * grid)
    return np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start)


def pin_capacitance(time, pin, current, freq, start, stop):
    """Large-signal capacitance of a pin: Im(I / V) / omega of the two fundamentals."""
    voltage = phasor(time, pin, freq, start, stop)
    if abs(voltage) <= 0:
        raise ValueError("no LO at a pin")
    current = phasor(time, current, freq, start, stop)
    return (current / voltage).imag / (2 * math.pi * freq)


def squarer(time, signals):
    """Figures from the transient: time and {signal: array}."""
    start = time[0] + WINDOW_START_S
    period = lo_period(time, signals["lo1"], start)
    cycle_duties, clock_period = duties(time, signals["clk_lo"], signals["vdd"], period, start)
    worst = cycle_duties[np.argmax(np.abs(cycle_duties - 0.5))]
    cycles = math.floor((time[-1] - start) / period)
    stop = start + cycles * period
    tran_caps = [pin_capacitance(time, signals[pin], signals["i" + pin], 1 / period, start, stop)
                 for pin in ("lop", "lon")]
    return {
        "duty_pct": 100 * worst,
        "duty_min_pct": 100 * float(cycle_duties.min()),
        "duty_max_pct": 100 * float(cycle_duties.max()),
        "cycles": len(cycle_duties),
        "clk_mhz": 1e-6 / clock_period,
        "lop_cap_tran_ff": tran_caps[0] * 1e15,
        "lon_cap_tran_ff": tran_caps[1] * 1e15,
        "pin_cap_running_ff": max(tran_caps) * 1e15,
    }


def measure(folder):
    time, values = read_wrdata(os.path.join(folder, "losq_tran.txt"), len(TRAN_SIGNALS))
    for name, value in squarer(time, dict(zip(TRAN_SIGNALS, values))).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    run_post(measure, "losq")
