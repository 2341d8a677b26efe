#!/usr/bin/env python3
"""IF slicer: clk_if's edges counted period by period against the IF that drives it.

The deck (benches/slicer.sp) runs one transient for each case of CASES and writes slicer_CASE.txt
as wrdata writes it (time, then each of SIGNALS): the IF source's own differential sine (without
the ripple and the common-mode swing that the bench adds to it), clk_if and the supply.

Counting starts COUNT_START_S into the record (the slicer turns on at its start and settles first).
The sine's upward zero crossings z_k after that mark its periods; each period is judged on the
window from z_k - T/4 to z_k + 3T/4, whose ends sit at the sine's peaks, far from any crossing, so
that a slicer edge lagging or leading its crossing by less than a quarter period stays inside its
own window. A clean slicer puts exactly one rising and one falling edge of clk_if (at vdd / 2) in
each window. The errors of a case are the sum over its windows of |rises - 1| + |falls - 1|: a double
edge near a crossing counts 2, a missed period 2. edge_errors adds up every case.
"""
import os

import numpy as np

from fourier import read_wrdata, run_post
from losq import crossings

CASES = ["low_if_small", "low_if_large", "high_if_small", "high_if_large"]
SIGNALS = ["vid", "clk_if", "vdd"]
COUNT_START_S = 2e-6
MIN_PERIODS = 3


def edge_errors(time, vid, clock, supply, start):
    """Extra or missing edges of clock against the sine vid, from start on; also the periods judged."""
    zeros = crossings(time, vid, 0.0, True)
    zeros = zeros[zeros >= start - 1e-9]
    if len(zeros) < 2:
        raise ValueError("the IF source crosses zero upward fewer than twice in the count")
    period = (zeros[-1] - zeros[0]) / (len(zeros) - 1)
    slack = 1e-3 * period
    windows = [(zero - period / 4, zero + 3 * period / 4) for zero in zeros
               if zero - period / 4 >= start - slack and zero + 3 * period / 4 <= time[-1] + slack]
    if len(windows) < MIN_PERIODS:
        raise ValueError(f"{len(windows)} whole IF periods in the count, fewer than {MIN_PERIODS}")
    level = float(np.mean(supply[time >= start])) / 2
    if level <= 0:
        raise ValueError("the supply is not positive in the count")
    rises = crossings(time, clock, level, True)
    falls = crossings(time, clock, level, False)
    errors = 0
    for begin, end in windows:
        errors += abs(np.count_nonzero((rises >= begin) & (rises < end)) - 1)
        errors += abs(np.count_nonzero((falls >= begin) & (falls < end)) - 1)
    return errors, len(windows)


def measure(folder):
    total = 0
    for case in CASES:
        time, (vid, clock, supply) = read_wrdata(os.path.join(folder, f"slicer_{case}.txt"), len(SIGNALS))
        errors, periods = edge_errors(time, vid, clock, supply, time[0] + COUNT_START_S)
        print(f"{case}_errors = {errors}")
        print(f"{case}_periods = {periods}")
        total += errors
    print(f"edge_errors = {total}")


if __name__ == "__main__":
    run_post(measure, "slicer")
