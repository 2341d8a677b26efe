"""Model bench: block runs on the transistors give the Verilog-A model's parameters,
then the model chain and the transistor chain are compared at 123 MHz."""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

F_RF = 123e6
F_IF = 5e6
LO_FULL = 0.8
LO_SMALL = 0.03
AMP_SMALL = "1m"
AMP_GAIN = "8m"
AMP_LNA = "48m"

BLOCK_LINE = re.compile(r"^block (\S+) (\S+) (\S+)\s*$")

# ngspice settings for the block and model decks, as signoff runs its own decks
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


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


def stage(gain, z_diff, freq):
    """A stage's gm, load r and c, each side, from its gain and differential output
    impedance in place: each side sees y = 2 / z_diff, and gain = -gm / y."""
    y_side = 2 / z_diff
    if y_side.real <= 0:
        raise ModelError(f"output impedance {z_diff} has no positive real part")
    gm = abs(gain * y_side)
    return gm, 1 / y_side.real, y_side.imag / (2 * math.pi * freq)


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


def switch_voltage(ratio, v_small=LO_SMALL, v_full=LO_FULL):
    """v_switch of tanh(v / v_switch) from the gain with the LO held at v_small
    against v_full."""
    if not 0 < ratio < 1:
        raise ModelError(f"switch gain ratio {ratio} is outside (0, 1)")
    low, high = 1e-4, 10.0
    for _ in range(200):
        mid = math.sqrt(low * high)
        value = math.tanh(v_small / mid) / math.tanh(v_full / mid)
        if value > ratio:
            low = mid
        else:
            high = mid
    return math.sqrt(low * high)


def lowpass(h_low, f_low, h_high, f_high):
    """Gain and corner of a / (1 + j f / f_pole) from its magnitude at two frequencies."""
    squared = (abs(h_low) / abs(h_high)) ** 2
    denominator = f_high ** 2 - squared * f_low ** 2
    if squared <= 1 or denominator <= 0:
        raise ModelError(f"low-pass magnitudes {abs(h_low)} at {f_low} and {abs(h_high)} at {f_high} give no pole")
    inverse = (squared - 1) / denominator
    f_pole = 1 / math.sqrt(inverse)
    return abs(h_low) * math.sqrt(1 + (f_low / f_pole) ** 2), f_pole


CORE_NAMES = [
    "code", "chain_123e6", "a1_123e6", "a2_123e6", "z1_123e6", "z2_123e6", "znode", "zblank",
] + [f"{part}_{amp}" for amp in (AMP_SMALL, AMP_GAIN, AMP_LNA) for part in ("node", "lna", "gain")]

IF_NAMES = ["mix_0.8", "mix_0.03", "zmix_123e6", "zmix_5e6", "lpf_5e6", "lpf_12e6", "zif"]


def parameters(core, if_blocks, vdd):
    """The model cards' parameters from the block runs."""
    omega = 2 * math.pi * F_RF
    params = {}

    y_node = 1 / core["znode"]
    params["tank"] = {"c_node": y_node.imag / omega, "g_node": y_node.real}
    if y_node.real <= 0 or y_node.imag <= 0:
        raise ModelError(f"node admittance {y_node} is not a lossy capacitance")
    g_blank = (1 / core["zblank"]).real - y_node.real
    if g_blank <= 0:
        raise ModelError("blanking adds no conductance to the node")
    # the driver's two inverters make the switch digital in tx_blank: half rail, steep
    params["blank"] = {"g_on": g_blank, "v_on": vdd / 2, "v_slope": vdd / 40}

    gm1, r1, c1 = stage(core["a1_123e6"], core["z1_123e6"], F_RF)
    gm2, r2, c2 = stage(core["a2_123e6"], core["z2_123e6"], F_RF)

    def amplitude(name):
        return abs(core[name])

    small_lna = amplitude(f"lna_{AMP_SMALL}") / amplitude(f"node_{AMP_SMALL}")
    small_gain = amplitude(f"gain_{AMP_SMALL}") / amplitude(f"lna_{AMP_SMALL}")
    ratio_lna = amplitude(f"lna_{AMP_LNA}") / amplitude(f"node_{AMP_LNA}") / small_lna
    ratio_gain = amplitude(f"gain_{AMP_GAIN}") / amplitude(f"lna_{AMP_GAIN}") / small_gain
    x_lna = tanh_drive(min(ratio_lna, 1.0))
    x_gain = tanh_drive(min(ratio_gain, 1.0))
    params["lna"] = {"gm": gm1, "r_load": r1, "c_load": max(c1, 0.0),
                     "i_sat": gm1 * amplitude(f"node_{AMP_LNA}") / x_lna}
    params["gain"] = {"gm": gm2, "r_load": r2, "c_load": max(c2, 0.0),
                      "i_limit": gm2 * amplitude(f"lna_{AMP_GAIN}") / x_gain}

    switch = abs(if_blocks["mix_0.03"]) / abs(if_blocks["mix_0.8"])
    v_switch = switch_voltage(switch)
    gm_mix = abs(if_blocks["mix_0.8"] * 2 / if_blocks["zmix_123e6"]) / math.tanh(LO_FULL / v_switch)
    y_if = 2 / if_blocks["zmix_5e6"]
    if y_if.real <= 0:
        raise ModelError(f"mixer output impedance {if_blocks['zmix_5e6']} has no positive real part")
    params["mixer"] = {"gm": gm_mix, "r_load": 1 / y_if.real,
                       "c_load": max(y_if.imag / (2 * math.pi * F_IF), 0.0), "v_switch": v_switch}

    a_buf, f_pole = lowpass(if_blocks["lpf_5e6"], 5e6, if_blocks["lpf_12e6"], 12e6)
    y_out = 2 / if_blocks["zif"]
    if y_out.real <= 0:
        raise ModelError(f"buffer output impedance {if_blocks['zif']} has no positive real part")
    params["lpf"] = {"f_pole": f_pole, "a_buf": a_buf, "r_out": 1 / y_out.real}
    params["flags"] = {"lna_limit_bound": ratio_lna >= 1.0, "gain_limit_bound": ratio_gain >= 1.0}
    return params


MODULES = {"tank": "kapnor_tank", "blank": "kapnor_blank", "lna": "kapnor_lna",
           "gain": "kapnor_gain", "mixer": "kapnor_mixer", "lpf": "kapnor_lpf"}


def model_cards(params, corner):
    lines = [f"* Kapnor model cards at {corner}, written by scripts/model.py from the block runs"]
    for card, module in MODULES.items():
        values = " ".join(f"{name}={value:.6g}" for name, value in params[card].items())
        lines.append(f".model {card} {module} {values}")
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


def run_deck(text, name, folder):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, timeout=1200).returncode
    output = log.read_text()
    if status != 0 or re.search(r"^\s*(Error|ERROR)\b", output, re.MULTILINE):
        tail = "\n".join(output.splitlines()[-15:])
        raise ModelError(f"{name}.sp failed (exit {status}); see {log}\n{tail}")
    return output


def main():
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
        core = parse_blocks(run_deck(deck("benches/model/core_blocks.sp", includes), "core_blocks", folder),
                            CORE_NAMES)
        if_blocks = parse_blocks(run_deck(deck("benches/model/if_blocks.sp", includes), "if_blocks", folder),
                                 IF_NAMES)
        params = parameters(core, if_blocks, vdd)
        cards = folder / "model_cards.spice"
        cards.write_text(model_cards(params, corner))
        model = parse_blocks(run_deck(deck("benches/model/chain.sp",
                                           {"MODEL_CARDS": str(cards), "MODEL_OSDI": str(osdi)}),
                                      "model_chain", folder), ["model_chain"])
        error = gain_error_db(model["model_chain"], core["chain_123e6"])
    except (ModelError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    print(f"code = {int(core['code'].real)}")
    print(f"transistor_gain_db = {20 * math.log10(abs(core['chain_123e6'])):.3f}")
    print(f"model_gain_db = {20 * math.log10(abs(model['model_chain'])):.3f}")
    print(f"gain_error_db = {error:.3f}")
    print(f"node_c_pf = {params['tank']['c_node'] * 1e12:.3f}")
    print(f"node_g_us = {params['tank']['g_node'] * 1e6:.3f}")
    print(f"lna_gm_ms = {params['lna']['gm'] * 1e3:.3f}")
    print(f"lna_r_kohm = {params['lna']['r_load'] / 1e3:.4f}")
    print(f"lna_c_ff = {params['lna']['c_load'] * 1e15:.1f}")
    print(f"lna_isat_ma = {params['lna']['i_sat'] * 1e3:.3f}")
    print(f"gain_gm_ms = {params['gain']['gm'] * 1e3:.3f}")
    print(f"gain_r_kohm = {params['gain']['r_load'] / 1e3:.4f}")
    print(f"gain_c_ff = {params['gain']['c_load'] * 1e15:.1f}")
    print(f"gain_ilimit_ma = {params['gain']['i_limit'] * 1e3:.3f}")
    print(f"mixer_gm_ms = {params['mixer']['gm'] * 1e3:.3f}")
    print(f"mixer_r_kohm = {params['mixer']['r_load'] / 1e3:.4f}")
    print(f"mixer_vswitch_mv = {params['mixer']['v_switch'] * 1e3:.1f}")
    print(f"lpf_pole_mhz = {params['lpf']['f_pole'] / 1e6:.2f}")
    print(f"lpf_abuf = {params['lpf']['a_buf']:.4f}")
    for flag, bound in params["flags"].items():
        print(f"{flag} = {int(bound)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
