"""Model bench: decks of each block alone on the transistors give the Verilog-A model's
parameters (short-circuit transconductance, input, reverse and output admittances,
current limits, the mixer's switching); then the model chain is held against the
transistor receiver at 123 MHz and at the IF."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import ifgain

F_RF = 123e6
F_LO = 118e6
F_IF = 5e6
# drive amplitudes (differential peak) of the stages' large-signal runs: the first is
# the small-signal reference, the second fits the current limit, the third checks it
LNA_AMPS = ("1m", "48m", "150m")
GAIN_AMPS = ("10m", "100m", "400m")

BLOCK_LINE = re.compile(r"^block (\S+) (\S+) (\S+)\s*$")

# ngspice settings for the block and model decks, as signoff runs its own decks
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

# each deck of benches/model/ and the results it prints
RX_NAMES = ["code", "node_dc", "chain_123e6", "node_123e6"] + [
    f"{part}_{amp}" for amp in ("1m", "8m", "48m") for part in ("node", "lna", "gain")]
BANK_BITS = range(7)
TANK_NAMES = ["tank_z", "tank_zblank", "tank_z_code0"] + [f"tank_z_bit{bit}" for bit in BANK_BITS]
CORE_NAMES = ["lna_y11", "lna_y21", "lna_y12", "mid_y", "mid_y_gates", "gate_y",
              "gain_y21", "gain_y22", "gain_y12"] + [
    f"lna_{part}_{amp}" for amp in LNA_AMPS for part in ("in", "isc")] + [
    f"gain_{part}_{amp}" for amp in GAIN_AMPS for part in ("in", "isc")]
MIXER_NAMES = ["mix_y11", "mix_y21", "mix_y22", "mix_ylo", "conv_rf", "conv_lo", "conv_if"]
LPF_NAMES = ["lpf_z_series", "lpf_y_shunt", "lpf_buf", "lpf_y22"]
BLOCK_DECKS = {"tank_block": TANK_NAMES, "core_block": CORE_NAMES,
               "mixer_block": MIXER_NAMES, "lpf_block": LPF_NAMES}


class ModelError(Exception):
    pass


def parse_blocks(text, names):
    """Complex results printed as 'block NAME RE IM'; every name asked for must be there once."""
    found = {}
    for line in text.splitlines():
        match = BLOCK_LINE.match(line.strip())
        if not match:
            if line.startswith("block "):
                raise ModelError(f"unreadable block line: {line.strip()!r}")
            continue
        name, real, imag = match.groups()
        try:
            value = complex(float(real), float(imag))
        except ValueError:
            raise ModelError(f"unreadable block line: {line.strip()!r}") from None
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise ModelError(f"block {name} is not finite")
        if name in found:
            raise ModelError(f"block {name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError("missing block results: " + ", ".join(missing))
    return found



# The block decks print differential quantities: a port current I_d = (I_p - I_n) / 2
# over the differential voltage V_d. A shunt of Y on each side reads Y / 2 that way, so
# each side's admittance, and each module's parameter, is twice the printed value.

def side(y_diff):
    return 2 * y_diff


def shunt(y_side, freq, what):
    """Conductance and capacitance of a port's admittance on each side; a port that gives
    power or has a negative capacitance is refused."""
    if y_side.real < 0 or y_side.imag < 0:
        raise ModelError(f"{what} admittance {y_side} is not a lossy capacitance")
    return y_side.real, y_side.imag / (2 * math.pi * freq)


def transcapacitance(y12_side, freq, what):
    """The reverse transadmittance as the capacitance of a drain-gate coupling, y12 = -jwC."""
    c_rev = -y12_side.imag / (2 * math.pi * freq)
    if c_rev < 0:
        raise ModelError(f"{what} reverse admittance {y12_side} is not a capacitive coupling")
    return c_rev


def tanh_gain(x, points=2048):
    """Fundamental gain of i = tanh(x sin t) against its small-signal slope x."""
    if x < 1e-6:
        return 1.0
    total = 0.0
    for step in range(points):
        angle = 2 * math.pi * (step + 0.5) / points
        total += math.tanh(x * math.sin(angle)) * math.sin(angle)
    return 2 * total / points / x


def tanh_drive(ratio):
    """The drive x at which a tanh's fundamental gain has fallen to ratio; no measurable
    compression gives the smallest x that the search resolves, a bound on the limit."""
    if not 0 < ratio <= 1.0 + 1e-3:
        raise ModelError(f"compression ratio {ratio} is outside (0, 1]")
    low, high = 1e-3, 1e3
    if tanh_gain(low) <= ratio:
        return low
    for _ in range(100):
        mid = math.sqrt(low * high)
        if tanh_gain(mid) > ratio:
            low = mid
        else:
            high = mid
    return math.sqrt(low * high)



def tanh_switch(x, points=2048):
    """Fundamental of tanh(x sin t): rises from 0 to 4 / pi, a hard switch's."""
    return x * tanh_gain(x, points)


def switch_drive(b1):
    """The drive x at which tanh(x sin t) has the fundamental b1; a switch no softer than the
    search resolves gives its upper bound."""
    if not 0 < b1 < 4 / math.pi:
        raise ModelError(f"switch fundamental {b1} is outside (0, 4/pi)")
    low, high = 1e-3, 1e3
    if tanh_switch(high) <= b1:
        return high
    for _ in range(100):
        mid = math.sqrt(low * high)
        if tanh_switch(mid) < b1:
            low = mid
        else:
            high = mid
    return math.sqrt(low * high)


def compression(blocks, stage, amps):
    """Short-circuit current gain at each amplitude against that at the first."""
    def gain(amp):
        drive = abs(blocks[f"{stage}_in_{amp}"])
        if drive == 0:
            raise ModelError(f"{stage} was not driven at {amp}")
        return abs(blocks[f"{stage}_isc_{amp}"]) / drive
    small = gain(amps[0])
    if small == 0:
        raise ModelError(f"{stage} gives no short-circuit current")
    return {amp: gain(amp) / small for amp in amps}


def current_limit(gm, amplitude, ratio):
    """The limit of i = limit tanh(gm v / limit) whose fundamental falls to ratio at the
    amplitude; a stage with no measurable compression gives a bound, flagged."""
    bound = ratio >= 1.0
    return gm * amplitude / tanh_drive(min(ratio, 1.0)), bound


def amplitude_value(label):
    return float(label[:-1]) * 1e-3


def two_port(y11, y12, y21, y22, what):
    """A stage's module parameters from its standard y-parameters on each side at 123 MHz."""
    g_in, c_in = shunt(y11, F_RF, f"{what} input")
    g_out, c_load = shunt(y22, F_RF, f"{what} output")
    if g_out <= 0:
        raise ModelError(f"{what} output has no conductance")
    return {"g_in": g_in, "c_in": c_in, "c_rev": transcapacitance(y12, F_RF, what),
            "gm": abs(y21), "r_load": 1 / g_out, "c_load": c_load}


def parameters(tank, core, mixer, lpf, vdd):
    """The model cards' parameters from the decks of each block alone."""
    params = {}
    flags = {}

    # node's own parts: tank and bank at the code, the blanking switch off and on
    y_node = 1 / tank["tank_z"]
    g_node, c_node = shunt(y_node, F_RF, "tank")
    if g_node <= 0 or c_node <= 0:
        raise ModelError(f"tank admittance {y_node} is not a lossy capacitance")
    params["tank"] = {"c_node": c_node, "g_node": g_node}
    # the bank's capacitance at code 0 and each bit's step, for the calibration's tables
    c_code0 = shunt(1 / tank["tank_z_code0"], F_RF, "tank at code 0")[1]
    params["bank"] = {"c_code0": c_code0}
    for bit in BANK_BITS:
        step = shunt(1 / tank[f"tank_z_bit{bit}"], F_RF, f"tank with bit {bit}")[1] - c_code0
        if step <= 0:
            raise ModelError(f"bit {bit} adds no capacitance to the node")
        params["bank"][f"c_step{bit}"] = step
    g_blank = (1 / tank["tank_zblank"]).real - g_node
    if g_blank <= 0:
        raise ModelError("blanking adds no conductance to the node")
    # the driver's two inverters make the switch digital in tx_blank: half rail, steep
    params["blank"] = {"g_on": g_blank, "v_on": vdd / 2, "v_slope": vdd / 40}

    # LNA: its output node's admittance less what flows on into the gain pair's gates
    # (printed y21 and y12 are currents into the shorts, the negative of the standard)
    lna_y22 = core["mid_y_gates"] - core["gate_y"]
    lna = two_port(side(core["lna_y11"]), side(-core["lna_y12"]), side(-core["lna_y21"]),
                   side(lna_y22), "LNA")
    gain = two_port(side(core["mid_y"] - lna_y22), side(-core["gain_y12"]),
                    side(-core["gain_y21"]), side(core["gain_y22"]), "gain stage")

    lna_ratio = compression(core, "lna", LNA_AMPS)
    gain_ratio = compression(core, "gain", GAIN_AMPS)
    lna["i_sat"], flags["lna_limit_bound"] = current_limit(
        lna["gm"], amplitude_value(LNA_AMPS[1]), lna_ratio[LNA_AMPS[1]])
    gain["i_limit"], flags["gain_limit_bound"] = current_limit(
        gain["gm"], amplitude_value(GAIN_AMPS[1]), gain_ratio[GAIN_AMPS[1]])
    params["lna"], params["gain"] = lna, gain

    # mixer: RF and LO admittances and gm with the quad steered; the switch and the output
    # admittance with the LO running
    g_rf, c_rf = shunt(side(mixer["mix_y11"]), F_RF, "mixer RF")
    g_lo, c_lo = shunt(side(mixer["mix_ylo"]), F_LO, "mixer LO")
    g_if, c_if = shunt(side(mixer["mix_y22"]), F_IF, "mixer output")
    if g_if <= 0:
        raise ModelError("mixer output has no conductance")
    gm_mix = abs(side(-mixer["mix_y21"]))
    rf, lo = abs(mixer["conv_rf"]), abs(mixer["conv_lo"])
    if rf == 0 or lo == 0:
        raise ModelError("the mixer's conversion run has no RF or no LO at its pins")
    # i_d = gm v_rf tanh(v_lo / v_switch) / 2: its IF line is gm a_rf b1 / 4
    # A conversion a little above a hard switch's 4/pi (within 1 %) reads as the hardest
    # switch the search resolves, flagged; more than that, the module cannot give it.
    b1 = 4 * abs(mixer["conv_if"]) / (gm_mix * rf)
    if b1 > 4 / math.pi * 1.01:
        raise ModelError(f"the mixer converts {b1:.4f} of its steered gm, above a hard switch's 4/pi")
    flags["switch_bound"] = b1 >= 4 / math.pi * (1 - 1e-9)
    x = switch_drive(min(b1, 4 / math.pi * (1 - 1e-9)))
    params["mixer"] = {"g_rf": g_rf, "c_rf": c_rf, "g_lo": g_lo, "c_lo": c_lo, "gm": gm_mix,
                       "r_load": 1 / g_if, "c_load": c_if, "v_switch": lo / x}

    # low-pass: the series poly from the input to the pole node carries 2 r of the
    # differential drop, the shunt and the followers at the pole node
    r_series = lpf["lpf_z_series"].real / 2
    if r_series <= 0:
        raise ModelError(f"low-pass series impedance {lpf['lpf_z_series']} has no resistance")
    g_shunt, c_shunt = shunt(side(lpf["lpf_y_shunt"]), F_IF, "low-pass shunt")
    # a follower's output is slightly inductive: its conductance alone is kept
    g_buf = side(lpf["lpf_y22"]).real
    if g_buf <= 0 or abs(lpf["lpf_buf"]) == 0:
        raise ModelError("the buffer passes nothing")
    params["lpf"] = {"r_series": r_series, "g_shunt": g_shunt, "c_shunt": c_shunt,
                     "a_buf": abs(lpf["lpf_buf"]), "r_out": 1 / g_buf}

    params["flags"] = flags
    params["checks"] = {
        "lna_ratio_check": lna_ratio[LNA_AMPS[2]],
        "lna_model_check": tanh_gain(lna["gm"] * amplitude_value(LNA_AMPS[2]) / lna["i_sat"]),
        "gain_ratio_check": gain_ratio[GAIN_AMPS[2]],
        "gain_model_check": tanh_gain(gain["gm"] * amplitude_value(GAIN_AMPS[2]) / gain["i_limit"]),
    }
    return params


MODULES = {"tank": "kapnor_tank", "blank": "kapnor_blank", "lna": "kapnor_lna",
           "gain": "kapnor_gain", "mixer": "kapnor_mixer", "lpf": "kapnor_lpf"}


def model_cards(params, corner):
    lines = [f"* Kapnor model cards at {corner}, written by scripts/model.py from the block runs"]
    for card, module in MODULES.items():
        values = " ".join(f"{name}={value:.6g}" for name, value in params[card].items())
        lines.append(f".model {card} {module} {values}")
    # no module takes the bank's steps: the calibration's tank tables read them here
    values = " ".join(f"bank_{name}={value:.6g}" for name, value in params["bank"].items())
    lines.append(f".param {values}")
    return "\n".join(lines) + "\n"


def gain_error_db(model_chain, transistor_chain):
    if abs(model_chain) == 0 or abs(transistor_chain) == 0:
        raise ModelError("a chain gain is zero")
    return 20 * math.log10(abs(model_chain) / abs(transistor_chain))


def deck(template, replacements):
    text = Path(template).read_text()
    for token, value in replacements.items():
        if token not in text:
            raise ModelError(f"{template} has no {token}")
        text = text.replace(token, value)
    return text


def run_deck(text, name, folder, timeout=1200):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, timeout=timeout).returncode
    output = log.read_text()
    if status != 0 or re.search(r"^\s*(Error|ERROR)\b", output, re.MULTILINE):
        tail = "\n".join(output.splitlines()[-15:])
        raise ModelError(f"{name}.sp failed (exit {status}); see {log}\n{tail}")
    return output



def block_replacements(name, includes, code, node_dc):
    """The tokens of a block deck: the node's parts take the receiver's code and level."""
    if name != "tank_block":
        return includes
    return {**includes, "TRIM_CODE": str(code), "NODE_DC": f"{node_dc:.9g}"}


def read_block_logs(folder):
    """The block decks' results from a model bench's run folder."""
    folder = Path(folder)
    rx = parse_blocks((folder / "rx_chain.log").read_text(), RX_NAMES)
    blocks = {name: parse_blocks((folder / f"{name}.log").read_text(), names)
              for name, names in BLOCK_DECKS.items()}
    return rx, blocks


USAGE = "usage: model.py [--no-if]"


def main(argv=None):
    """The model bench; --no-if leaves out the IF comparison's transients, for the records'
    cards over supply and temperature (bench model_blocks, which no row takes)."""
    args = sys.argv[1:] if argv is None else argv
    if any(arg != "--no-if" for arg in args):
        print(f"model: {USAGE}", file=sys.stderr)
        return 1
    if_rows = "--no-if" not in args
    root = Path.cwd()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"model: {missing} is not set (run me from signoff)", file=sys.stderr)
        return 1
    osdi = root / "build/model/kapnor.osdi"
    source = root / "model/kapnor.va"
    if not osdi.exists() or osdi.stat().st_mtime < source.stat().st_mtime:
        print("model: build/model/kapnor.osdi is missing or older than model/kapnor.va ('make model')",
              file=sys.stderr)
        return 1

    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT.format(root=root))
        includes = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist}

        # the transistor receiver: the code, the node's level, the chain at 123 MHz
        rx = parse_blocks(run_deck(deck("benches/model/rx_chain.sp", includes), "rx_chain", folder),
                          RX_NAMES)
        code = int(round(rx["code"].real))

        # each block alone
        blocks = {}
        for name, names in BLOCK_DECKS.items():
            tokens = block_replacements(name, includes, code, rx["node_dc"].real)
            blocks[name] = parse_blocks(run_deck(deck(f"benches/model/{name}.sp", tokens), name, folder),
                                        names)
        params = parameters(blocks["tank_block"], blocks["core_block"], blocks["mixer_block"],
                            blocks["lpf_block"], vdd)
        cards = folder / "model_cards.spice"
        cards.write_text(model_cards(params, corner))

        model = parse_blocks(run_deck(deck("benches/model/chain.sp",
                                           {"MODEL_CARDS": str(cards), "MODEL_OSDI": str(osdi)}),
                                      "model_chain", folder), ["model_chain", "model_node"])
        error = gain_error_db(model["model_chain"], rx["chain_123e6"])

        # the IF, held where no parameter was fitted: the whole receiver's transients
        # against the model chain's, the same emf, LO, step and windows
        if if_rows:
            # two 3 us transients of the whole receiver in one run: 6.3 and 8.4 minutes at tt
            # alone; the first took 10 with the sign-off's other benches beside it on 8 cores
            rx_if = parse_blocks(run_deck(deck("benches/model/rx_if.sp", includes), "rx_if", folder,
                                          timeout=3600), ["code"])
            if int(round(rx_if["code"].real)) != code:
                raise ModelError(f"the IF deck found code {rx_if['code'].real:g}, the chain deck {code}")
            run_deck(deck("benches/model/model_if.sp", {"MODEL_CARDS": str(cards), "MODEL_OSDI": str(osdi)}),
                     "model_if", folder)
            theirs = ifgain.figures(*ifgain.records(folder, "rx_if"))
            ours = ifgain.figures(*ifgain.records(folder, "model_if"))
    except ifgain.IfGainError as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    except (ModelError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"transistor_gain_db = {20 * math.log10(abs(rx['chain_123e6'])):.3f}")
    print(f"model_gain_db = {20 * math.log10(abs(model['model_chain'])):.3f}")
    print(f"gain_error_db = {error:.3f}")
    print(f"transistor_alpha = {abs(rx['node_123e6']):.2f}")
    print(f"model_alpha = {abs(model['model_node']):.2f}")
    if if_rows:
        print(f"transistor_if_gain_db = {theirs['gain_db']:.3f}")
        print(f"model_if_gain_db = {ours['gain_db']:.3f}")
        print(f"if_gain_error_db = {ours['gain_db'] - theirs['gain_db']:.3f}")
        print(f"transistor_image_db = {theirs['image_db']:.3f}")
        print(f"model_image_db = {ours['image_db']:.3f}")
        print(f"image_error_db = {ours['image_db'] - theirs['image_db']:.3f}")
    for card, names in PRINTED.items():
        for name, (scale, unit, digits) in names.items():
            print(f"{card}_{name}{unit} = {params[card][name] * scale:.{digits}f}")
    for flag, bound in params["flags"].items():
        print(f"{flag} = {int(bound)}")
    for check, value in params["checks"].items():
        print(f"{check} = {value:.4f}")
    return 0


# the cards' parameters the bench prints, with their scale, unit suffix and digits
PRINTED = {
    "tank": {"c_node": (1e12, "_pf", 3), "g_node": (1e6, "_us", 3)},
    "blank": {"g_on": (1e3, "_ms", 2)},
    "lna": {"g_in": (1e6, "_us", 3), "c_in": (1e15, "_ff", 1), "c_rev": (1e15, "_ff", 3),
            "gm": (1e3, "_ms", 3), "r_load": (1e-3, "_kohm", 4), "c_load": (1e15, "_ff", 1),
            "i_sat": (1e3, "_ma", 3)},
    "gain": {"g_in": (1e6, "_us", 3), "c_in": (1e15, "_ff", 1), "c_rev": (1e15, "_ff", 3),
             "gm": (1e3, "_ms", 3), "r_load": (1e-3, "_kohm", 4), "c_load": (1e15, "_ff", 1),
             "i_limit": (1e3, "_ma", 3)},
    "mixer": {"g_rf": (1e6, "_us", 2), "c_rf": (1e15, "_ff", 1), "g_lo": (1e6, "_us", 2),
              "c_lo": (1e15, "_ff", 1), "gm": (1e3, "_ms", 3), "r_load": (1e-3, "_kohm", 4),
              "c_load": (1e15, "_ff", 1), "v_switch": (1e3, "_mv", 1)},
    "lpf": {"r_series": (1e-3, "_kohm", 4), "g_shunt": (1e6, "_us", 3), "c_shunt": (1e12, "_pf", 3),
            "a_buf": (1, "", 4), "r_out": (1, "_ohm", 1)},
}


if __name__ == "__main__":
    sys.exit(main())
