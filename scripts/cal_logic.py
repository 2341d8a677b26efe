"""Bench cal_logic: the calibration logic's self-checking bench and reset test in Icarus,
compiled from source; prints the bench's figures and fails where the bench did not run
to its end."""

import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/kapnor_cal.sv", "benches/cal_logic/tb_kapnor_cal.sv"]
FIGURES = ("cal_time_us", "failures", "unknown_outputs")
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)\s*$")


class BenchError(Exception):
    pass


def figures(output):
    """The bench's figures, each printed once; an ERROR line or a missing figure fails."""
    found = {}
    for line in output.splitlines():
        if line.startswith("ERROR"):
            raise BenchError(line)
        match = FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError("the bench printed no " + ", ".join(missing))
    return found


def run(folder):
    compiled = folder / "tb_kapnor_cal.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(compiled), *SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("iverilog failed:\n" + build.stdout + build.stderr)
    sim = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=600)
    (folder / "cal_logic.log").write_text(sim.stdout + sim.stderr)
    print(sim.stdout, end="")
    if sim.returncode != 0:
        raise BenchError(f"vvp exited {sim.returncode}:\n{sim.stderr}")
    return figures(sim.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/cal_logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run(folder)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"cal_logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
