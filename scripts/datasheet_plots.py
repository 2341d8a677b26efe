# Generator of doc/alpha.png, doc/nf.png, doc/core_gain_supply.png and doc/if_waveform.png: 'make plots' runs the benches, then this script
"""The datasheet's curves from the runs that 'make plots' leaves in build/plots.

    python3 scripts/datasheet_plots.py build/plots doc
"""
import datetime
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from fourier import read_wrdata, tone_amplitude

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/datasheet.toml"

# the runs that 'make plots' makes; a missing one fails
CURVE_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SWEEP_CORNERS = ["tt", "ss", "ff"]
SUPPLIES = [1.4, 1.5, 1.6, 1.7, 1.8]
TEMPERATURES = [-40, 27, 85]
CHAIN_CORNER = "tt"
STYLES = ["-", "--", "-.", ":"]

FREQ = 123e6
IF_FREQ = 5e6
WINDOW = (1e-6, 2e-6)


# reading

def corners(config=CONFIG):
    """Every [[corner]] of a configuration and the files it includes, by name."""
    found = {}
    path = ROOT / config
    while True:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for corner in data.get("corner", []):
            found.setdefault(corner["name"], corner)
        if "include" not in data:
            return found
        path = ROOT / data["include"]


def read_curve(folder, bench, corner, signals):
    """Frequency and the columns a plot deck wrote with wrdata into its run folder."""
    path = Path(folder) / "spec" / bench / corner / f"{bench}.txt"
    return read_wrdata(str(path), signals)


def read_point(path):
    """Gain, supply and temperature from one core-gain run: a single wrdata row at 123 MHz."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(rows) != 1 or len(rows[0]) != 6:
        raise ValueError(f"{path}: expected one row of 6 fields")
    try:
        values = [float(field) for field in rows[0]]
    except ValueError:
        raise ValueError(f"{path}: not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{path}: non-finite value")
    if any(abs(values[k] - FREQ) > 1 for k in (0, 2, 4)):
        raise ValueError(f"{path}: not at 123 MHz")
    return values[1], values[3], values[5]


def read_sweep(folder, bench="core_gain_point"):
    """Core gain by corner, then by (supply, temperature); the grid must be whole."""
    runs = Path(folder) / "spec" / bench
    expected = {(supply, temp) for supply in SUPPLIES for temp in TEMPERATURES}
    sweep = {}
    for corner in SWEEP_CORNERS:
        gains = {}
        for path in sorted(runs.glob(f"{corner}_temp_*/{bench}.txt")):
            gain, supply, temp = read_point(path)
            key = (round(supply, 3), round(temp, 1))
            if key in gains:
                raise ValueError(f"{path}: a second run at {supply} V, {temp} C")
            gains[key] = gain
        missing = expected - set(gains)
        if missing:
            points = ", ".join(f"{s} V {t} C" for s, t in sorted(missing))
            raise ValueError(f"{runs}: corner {corner} has no run at {points}")
        extra = set(gains) - expected
        if extra:
            raise ValueError(f"{runs}: corner {corner} has runs outside the sweep: {sorted(extra)}")
        sweep[corner] = gains
    return sweep


def run_date(paths):
    """Date of the newest data file, for the caption."""
    newest = max(Path(path).stat().st_mtime for path in paths)
    return datetime.date.fromtimestamp(newest).isoformat()


# figures

def crossing(freq, value, level, first, last):
    """Frequency where value crosses level between indices first and last, by linear interpolation."""
    step = 1 if last > first else -1
    for k in range(first, last, step):
        a, b = value[k], value[k + step]
        if (a - level) * (b - level) <= 0 and a != b:
            return freq[k] + (level - a) * (freq[k + step] - freq[k]) / (b - a)
    raise ValueError("the curve does not fall 3 dB below its peak inside the sweep")


def alpha_figures(freq, alpha):
    """Peak alpha, its frequency, alpha at 123 MHz and the 3 dB bandwidth."""
    if not freq[0] <= FREQ <= freq[-1]:
        raise ValueError("the sweep does not hold 123 MHz")
    peak = int(np.argmax(alpha))
    level = alpha[peak] / math.sqrt(2)
    low = crossing(freq, alpha, level, peak, 0)
    high = crossing(freq, alpha, level, peak, len(freq) - 1)
    return {
        "alpha_peak": float(alpha[peak]),
        "f_peak_mhz": float(freq[peak]) / 1e6,
        "alpha_123": float(np.interp(FREQ, freq, alpha)),
        "bw_mhz": (high - low) / 1e6,
    }


def nf_figures(freq, nf_db):
    """Noise figure at 123 MHz and the least one in the sweep with its frequency."""
    if not freq[0] <= FREQ <= freq[-1]:
        raise ValueError("the sweep does not hold 123 MHz")
    least = int(np.argmin(nf_db))
    return {
        "nf_123_db": float(np.interp(FREQ, freq, nf_db)),
        "nf_min_db": float(nf_db[least]),
        "f_min_mhz": float(freq[least]) / 1e6,
    }


def window_db(gains):
    """Spread of the core gain over the sweep at one corner."""
    values = list(gains.values())
    return max(values) - min(values)


def chain_figures(time, node, intermediate):
    """Node and IF tone amplitudes and the conversion gain over the last microsecond, as the chain bench takes them."""
    node_amplitude = tone_amplitude(time, node, FREQ, *WINDOW)
    if_amplitude = tone_amplitude(time, intermediate, IF_FREQ, *WINDOW)
    if node_amplitude <= 0 or if_amplitude <= 0:
        raise ValueError("a tone amplitude is zero")
    return {
        "node_uv": node_amplitude * 1e6,
        "if_mv": if_amplitude * 1e3,
        "conv_gain_db": 20 * math.log10(if_amplitude / node_amplitude),
    }


def load(runs):
    """Every run's data and figures; any missing or garbled file raises."""
    runs = Path(runs)
    curves = runs / "curves"
    data = {"alpha": {}, "nf": {}}
    for corner in CURVE_CORNERS:
        freq, (alpha, phase) = read_curve(curves, "alpha_curve", corner, 2)
        data["alpha"][corner] = (freq, alpha, phase, alpha_figures(freq, alpha))
        freq, (nf_db,) = read_curve(curves, "nf_curve", corner, 1)
        data["nf"][corner] = (freq, nf_db, nf_figures(freq, nf_db))
    data["curves_date"] = run_date(curves.glob("spec/*/*/*_curve.txt"))

    data["sweep"] = read_sweep(runs / "supply")
    data["sweep_date"] = run_date((runs / "supply").glob("spec/core_gain_point/*/core_gain_point.txt"))

    chain_file = runs / "chain" / "spec" / "chain" / CHAIN_CORNER / "chain.txt"
    time, (node, intermediate) = read_wrdata(str(chain_file), 2)
    data["chain"] = (time, intermediate, chain_figures(time, node, intermediate))
    data["chain_date"] = run_date([chain_file])

    data["corners"] = corners()
    for corner in CURVE_CORNERS + SWEEP_CORNERS:
        if corner not in data["corners"]:
            raise ValueError(f"{CONFIG}: no corner {corner}")
    return data


# plots

def corner_label(corner, table):
    entry = table[corner]
    return f"{corner} ({entry['process']}, {entry['vdd']:g} V, {entry['temp']:g} C)"


def new_figure(plt, rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=(6, 4), dpi=100, **options)


def save(fig, path, caption):
    """PNG with the caption under the axes; a 128-colour palette keeps it near 25 kB."""
    from PIL import Image, PngImagePlugin

    fig.text(0.01, 0.01, caption, fontsize=6.5, va="bottom", ha="left", wrap=True)
    fig.canvas.draw()
    image = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())[:, :, :3])
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "scripts/datasheet_plots.py ('make plots')")
    info.add_text("Description", caption)
    image.quantize(colors=128).save(path, optimize=True, pnginfo=info)


def plot_all(data, out):
    try:
        import matplotlib
    except ImportError:
        raise SystemExit("datasheet_plots: matplotlib is missing (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "lines.linewidth": 1.2})
    table = data["corners"]
    out = Path(out)
    extracted = "kapnor_core extracted from its layout; tank, trim bank and the other blocks from their schematics."

    fig, (top, bottom) = new_figure(plt, 2, 1, sharex=True)
    for style, (corner, (freq, alpha, phase, figures)) in zip(STYLES, data["alpha"].items()):
        line, = top.plot(freq / 1e6, alpha, linestyle=style, label=f"{corner_label(corner, table)}: peak {figures['alpha_peak']:.1f}"
                         f" at {figures['f_peak_mhz']:.1f} MHz")
        bottom.plot(freq / 1e6, phase, color=line.get_color(), linestyle=style)
    top.axvline(123, color="0.6", linewidth=0.6)
    bottom.axvline(123, color="0.6", linewidth=0.6)
    top.set_ylabel("alpha, |v(inp,inn) / emf|")
    bottom.set_ylabel("node phase (deg)")
    bottom.set_xlabel("frequency (MHz)")
    top.set_title("Alpha and the node voltage after trim at 123 MHz, every corner")
    bottom.legend(*top.get_legend_handles_labels(), fontsize=6.5, loc="lower left")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    fig.subplots_adjust(left=0.11, right=0.97, top=0.93, bottom=0.2, hspace=0.08)
    save(fig, out / "alpha.png",
         "Node voltage per volt of coil emf (magnitude is alpha), phase against the emf. " + extracted +
         f"\nRun: 'make plots' of {data['curves_date']}, bench alpha_curve of {CONFIG}.")
    plt.close(fig)

    fig, axes = new_figure(plt)
    for style, (corner, (freq, nf_db, figures)) in zip(STYLES, data["nf"].items()):
        axes.plot(freq / 1e6, nf_db, linestyle=style, label=f"{corner_label(corner, table)}: {figures['nf_123_db']:.2f} dB at 123 MHz")
    axes.axvline(123, color="0.6", linewidth=0.6)
    axes.axhline(1.5, color="0.3", linewidth=0.6, linestyle="--")
    axes.text(126, 1.6, "specification's limit at 123 MHz, 1.5 dB", fontsize=6.5)
    axes.set_yscale("log")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.set_title("Noise figure against the coil resistance (noise at 300 K), trimmed at 123 MHz")
    axes.legend(fontsize=6.5, loc="lower left")
    axes.grid(True, which="both", linewidth=0.3)
    fig.subplots_adjust(left=0.11, right=0.97, top=0.93, bottom=0.2)
    save(fig, out / "nf.png",
         "ngspice .noise from the coil emf to the gain-stage output, coil resistor at 300 K. " + extracted +
         f"\nRun: 'make plots' of {data['curves_date']}, bench nf_curve of {CONFIG}.")
    plt.close(fig)

    fig, panels = new_figure(plt, 1, len(SWEEP_CORNERS), sharey=True)
    for axes, (corner, gains) in zip(panels, data["sweep"].items()):
        entry = table[corner]
        for temp in TEMPERATURES:
            axes.plot(SUPPLIES, [gains[(supply, temp)] for supply in SUPPLIES], marker="o", markersize=3,
                      label=f"{temp} C")
        axes.set_title(f"{corner}, res and cap {entry.get('res', 'typical')}\n"
                       f"window {window_db(gains):.2f} dB", fontsize=8)
        axes.set_xlabel("supply (V)")
        axes.set_xticks(SUPPLIES)
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("core gain at 123 MHz (dB)")
    panels[0].legend(fontsize=6.5, loc="lower right")
    fig.suptitle("Core gain, resonant node to gain-stage output, across supply and temperature", fontsize=9)
    fig.subplots_adjust(left=0.1, right=0.98, top=0.83, bottom=0.22, wspace=0.08)
    save(fig, out / "core_gain_supply.png",
         "Trimmed at 123 MHz at every point; the mixer input loads the core. " + extracted +
         f"\nRun: 'make plots' of {data['sweep_date']}, bench core_gain_point of {CONFIG}, one run a point.")
    plt.close(fig)

    time, intermediate, figures = data["chain"]
    fig, axes = new_figure(plt)
    axes.plot(time * 1e6, intermediate * 1e3, linewidth=0.8)
    axes.axvspan(WINDOW[0] * 1e6, WINDOW[1] * 1e6, color="0.92", zorder=0)
    reach = float(np.max(np.abs(intermediate))) * 1e3
    axes.set_ylim(-1.1 * reach, 1.3 * reach)
    axes.text(0.52, 0.97, f"conversion gain {figures['conv_gain_db']:.1f} dB over this window",
              transform=axes.transAxes, fontsize=6.5, va="top")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("v(ifp) - v(ifn) (mV)")
    axes.set_title(f"Buffered IF output, differential, at {corner_label(CHAIN_CORNER, table)}")
    axes.grid(True, linewidth=0.3)
    fig.subplots_adjust(left=0.11, right=0.97, top=0.93, bottom=0.2)
    save(fig, out / "if_waveform.png",
         f"Whole receiver transient: 1 uV coil emf at 123 MHz (node {figures['node_uv']:.0f} uV peak), LO 118 MHz, "
         f"IF {figures['if_mv']:.1f} mV peak at 5 MHz over 1 to 2 us. " + extracted +
         f"\nRun: 'make plots' of {data['chain_date']}, bench chain of signoff/kapnor.toml through {CONFIG}.")
    plt.close(fig)


def report(data):
    for corner, (_, _, _, figures) in data["alpha"].items():
        for name, value in figures.items():
            print(f"{name}_{corner} = {value:.4g}")
    for corner, (_, _, figures) in data["nf"].items():
        for name, value in figures.items():
            print(f"{name}_{corner} = {value:.4g}")
    for corner, gains in data["sweep"].items():
        print(f"gain_min_db_{corner} = {min(gains.values()):.4g}")
        print(f"gain_max_db_{corner} = {max(gains.values()):.4g}")
        print(f"window_db_{corner} = {window_db(gains):.4g}")
    for name, value in data["chain"][2].items():
        print(f"{name}_{CHAIN_CORNER} = {value:.4g}")


def main(argv):
    runs = argv[1] if len(argv) > 1 else "build/plots"
    out = argv[2] if len(argv) > 2 else "doc"
    try:
        data = load(runs)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"datasheet_plots: {error}")
    report(data)
    plot_all(data, out)


if __name__ == "__main__":
    main(sys.argv)
