"""Bench cal: the whole receiver calibrating itself, the logic compiled from rtl/ and run
through d_cosim in Icarus, from cal rising to done; then alpha in AC at the code found
against the code of highest alpha. Prints the off bits' mid-points at each decision."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import model

STEP_PS = 50
TSTOP_US = 30
TIMEOUT_S = 2700  # the transient runs at about 75 s of CPU a simulated us
F_RF = 123e6
LSB = 1.25e-3     # one code, relative, in frequency
LOGIC = ["rtl/kapnor_cal.sv", "benches/cal/kapnor_cal_cosim.sv"]
TRIMS = [f"v(trim{bit})" for bit in range(7)]
LINE = re.compile(r"^(cal_tran|cal_alpha) (\w+) (\S+)\s*$")


class CalError(Exception):
    pass


def results(text, tag, names):
    """Values printed as 'TAG NAME VALUE', each once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) != tag:
            if line.startswith(tag + " "):
                raise CalError(f"unreadable line: {line.strip()!r}")
            continue
        try:
            value = float(match.group(3))
        except ValueError:
            raise CalError(f"unreadable line: {line.strip()!r}") from None
        if match.group(2) in found:
            raise CalError(f"{match.group(2)} printed twice")
        found[match.group(2)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CalError("missing: " + ", ".join(missing))
    return found


def read_table(text):
    """wrdata's table with its names on the first line: a column a vector."""
    lines = text.splitlines()
    if not lines:
        raise CalError("the transient's table is empty")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise CalError(f"a table row has {len(fields)} fields, not {len(names)}")
        try:
            for name, field in zip(names, fields):
                columns[name].append(float(field))
        except ValueError:
            raise CalError(f"unreadable table row: {line!r}") from None
    for name in ["time", *TRIMS]:
        if name not in columns or not columns[name]:
            raise CalError(f"the table has no {name}")
    return columns


def codes(columns, half):
    """The code at each row, each trim pin read against half the rail."""
    return [sum(1 << bit for bit in range(7) if columns[f"v(trim{bit})"][row] > half)
            for row in range(len(columns["time"]))]


def decisions(columns, half):
    """Each change of the code after the first: its time, the code before and after, and the
    off bits' mid-points (mean of a and b) just before it."""
    code = codes(columns, half)
    changes = []
    for row in range(1, len(code)):
        if code[row] != code[row - 1]:
            mids = {bit: (columns[f"v(xrx.xtrim.a{bit})"][row - 1] + columns[f"v(xrx.xtrim.b{bit})"][row - 1]) / 2
                    for bit in range(7) if not code[row - 1] >> bit & 1}
            changes.append((columns["time"][row], code[row - 1], code[row], mids))
    return changes


def code_at(columns, half, time):
    """The code at the first row at or after time."""
    for row, at in enumerate(columns["time"]):
        if at >= time:
            return codes(columns, half)[row]
    raise CalError(f"the table ends before {time * 1e6:.3f} us")


def integrator_pull_lsb(step_ps):
    """The trapezoidal rule lowers an LC oscillation by (omega h)^2 / 12, here in codes."""
    omega_h = 2 * math.pi * F_RF * step_ps * 1e-12
    return omega_h ** 2 / 12 / LSB


def main():
    root = Path.cwd()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"cal: {missing} is not set (run me from signoff)", file=sys.stderr)
        return 1
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(model.SPICEINIT.format(root=root))
        vvp = folder / "kapnor_cal.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *LOGIC], capture_output=True, text=True)
        if build.returncode != 0:
            raise CalError("iverilog failed:\n" + build.stdout + build.stderr)
        includes = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist}

        tran = model.deck("benches/cal/cal_tran.sp", {**includes, "COSIM_VVP": str(vvp),
                                                       "STEP": f"{STEP_PS}p", "TSTOP": f"{TSTOP_US}u"})
        found = results(model.run_deck(tran, "cal_tran", folder, timeout=TIMEOUT_S), "cal_tran",
                        ["t_cal", "t_done", "vdd"])
        columns = read_table((folder / "cal_tran.txt").read_text())
        half = found["vdd"]
        code_found = code_at(columns, half, found["t_done"] + 10e-9)
        changes = decisions(columns, half)

        ac = model.deck("benches/cal/cal_alpha.sp", {**includes, "CODE_FOUND": str(code_found)})
        alpha = results(model.run_deck(ac, "cal_alpha", folder), "cal_alpha",
                        ["code_best", "alpha_best", "alpha_found"])
    except (CalError, model.ModelError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"cal: {failure}", file=sys.stderr)
        return 1

    for time, before, after, mids in changes:
        levels = " ".join(f"{bit}:{level:.3f}" for bit, level in sorted(mids.items()))
        print(f"decision at {time * 1e6:.3f} us: code {before} -> {after}; off mid-points (V) {levels}")
    code_best = int(round(alpha["code_best"]))
    print(f"code_found = {code_found}")
    print(f"code_best = {code_best}")
    print(f"alpha_best = {alpha['alpha_best']:.2f}")
    print(f"cal_code_error = {abs(code_found - code_best)}")
    print(f"cal_alpha = {alpha['alpha_found']:.2f}")
    print(f"cal_time_us = {(found['t_done'] - found['t_cal']) * 1e6:.3f}")
    print(f"step_ps = {STEP_PS}")
    print(f"integrator_pull_lsb = {integrator_pull_lsb(STEP_PS):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
