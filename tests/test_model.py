import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model  # noqa: E402

W_RF = 2 * math.pi * model.F_RF


def shunt_side(g, c, freq):
    return g + 1j * 2 * math.pi * freq * c


def known_blocks():
    """Block results of a made-up receiver with known parameters, printed as the block decks
    print them: differential currents (I_p - I_n) / 2, so half of each side's admittance, and
    the currents into the shorts, the negative of the standard y21 and y12."""
    w = W_RF
    tank = {"tank_z": 1 / (7e-6 + 1j * w * 51.2e-12)}
    tank["tank_zblank"] = 1 / (1 / tank["tank_z"] + 0.5)
    # the bank: 46 pF at code 0, and bit k adds 2^k times 0.13 pF plus 1 fF
    tank["tank_z_code0"] = 1 / (6e-6 + 1j * w * 46e-12)
    for bit in model.BANK_BITS:
        step = 2 ** bit * 0.13e-12 + 1e-15
        tank[f"tank_z_bit{bit}"] = 1 / (6e-6 + 1j * w * (46e-12 + step))
    lna_y22 = shunt_side(1 / 1700, 90e-15, model.F_RF)
    gain_y11 = shunt_side(20e-6, 70e-15, model.F_RF)
    gate_y = 1j * w * 0.9e-12
    core = {
        "lna_y11": shunt_side(4e-6, 650e-15, model.F_RF) / 2,
        "lna_y21": -12e-3 / 2,
        "lna_y12": 1j * w * 0.2e-15 / 2,
        "mid_y": (lna_y22 + gain_y11) / 2,
        "mid_y_gates": lna_y22 / 2 + gate_y / 2,
        "gate_y": gate_y / 2,
        "gain_y21": -3.4e-3 / 2,
        "gain_y22": shunt_side(1 / 1200, 40e-15, model.F_RF) / 2,
        "gain_y12": 1j * w * 9e-15 / 2,
    }
    # large signal: each stage's short-circuit current at its three amplitudes; the LNA
    # compressed to 0.99 at 48 mV, the gain stage to 0.87 at 100 mV
    for stage, gm, amps, ratios in (("lna", 12e-3, model.LNA_AMPS, (1.0, 0.99, 0.9)),
                                    ("gain", 3.4e-3, model.GAIN_AMPS, (1.0, 0.87, 0.4))):
        for amp, ratio in zip(amps, ratios):
            drive = model.amplitude_value(amp)
            core[f"{stage}_in_{amp}"] = complex(0, drive)
            core[f"{stage}_isc_{amp}"] = complex(-gm * drive * ratio / 2, 0)
    # mixer: v_switch 0.2 V at an LO of 0.8 V, x = 4
    mixer = {
        "mix_y11": shunt_side(40e-6, 105e-15, model.F_RF) / 2,
        "mix_y21": -3e-3 / 2,
        "mix_y22": shunt_side(1 / 2460, 96e-15, model.F_IF) / 2,
        "mix_ylo": shunt_side(47e-6, 28e-15, model.F_LO) / 2,
        "conv_rf": complex(0, 1e-3),
        "conv_lo": complex(0.8, 0),
        "conv_if": complex(3e-3 * 1e-3 * model.tanh_switch(4.0) / 4, 0),
    }
    lpf = {
        "lpf_z_series": complex(2 * 1200, -0.05),
        "lpf_y_shunt": shunt_side(4.3e-6, 3.9e-12, model.F_IF) / 2,
        "lpf_buf": 0.92 * cmath.exp(0.07j),
        "lpf_y22": complex(1 / 378 / 2, -5e-7),
    }
    return tank, core, mixer, lpf


def test_parse_blocks_reads_complex_values():
    text = "noise\nblock a1_123e6 -18.07 5.235\nblock code 52 0\n"
    found = model.parse_blocks(text, ["a1_123e6", "code"])
    assert found["a1_123e6"] == complex(-18.07, 5.235)
    assert found["code"].real == 52


@pytest.mark.parametrize("text", [
    "block a1_123e6 -18.07\n",             # one part only
    "block a1_123e6 x 5\n",                # not a number
    "block a1_123e6 1 2\nblock a1_123e6 1 2\n",   # twice
    "block a1_123e6 nan 0\n",              # not finite
    "",                                    # nothing
])
def test_parse_blocks_refuses_garbled_or_missing(text):
    with pytest.raises(model.ModelError):
        model.parse_blocks(text, ["a1_123e6"])


def test_tanh_gain_ends():
    assert model.tanh_gain(1e-3) == pytest.approx(1, abs=1e-6)
    # hard limiting: a square wave's fundamental, 4 / pi of the limit
    assert model.tanh_gain(200) == pytest.approx(4 / (math.pi * 200), rel=0.01)
    assert model.tanh_gain(1.0) < model.tanh_gain(0.5) < 1


def test_tanh_drive_inverts_tanh_gain():
    for x in (0.3, 1.3, 4.0):
        assert model.tanh_drive(model.tanh_gain(x)) == pytest.approx(x, rel=1e-4)


def test_tanh_drive_bounds_and_refusals():
    assert model.tanh_drive(1.0) == pytest.approx(1e-3)
    for ratio in (0.0, -0.2, 1.2):
        with pytest.raises(model.ModelError):
            model.tanh_drive(ratio)


def test_gain_error_sign_and_size():
    assert model.gain_error_db(2 + 0j, 1j) == pytest.approx(6.0206, abs=1e-4)
    assert model.gain_error_db(1j, 2 + 0j) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(model.ModelError):
        model.gain_error_db(0j, 1 + 0j)


def test_shunt_and_its_refusals():
    g, c = model.shunt(shunt_side(5e-6, 1e-12, model.F_RF), model.F_RF, "test")
    assert g == pytest.approx(5e-6, rel=1e-9)
    assert c == pytest.approx(1e-12, rel=1e-9)
    for y in (complex(-1e-6, 1e-3), complex(1e-6, -1e-3)):
        with pytest.raises(model.ModelError):
            model.shunt(y, model.F_RF, "test")


def test_transcapacitance_sign():
    assert model.transcapacitance(-1j * W_RF * 2e-15, model.F_RF, "test") == pytest.approx(2e-15, rel=1e-9)
    # a coupling of the other sign is no drain-gate capacitance
    with pytest.raises(model.ModelError):
        model.transcapacitance(1j * W_RF * 2e-15, model.F_RF, "test")


def test_tanh_switch_ends():
    assert model.tanh_switch(1e-3) == pytest.approx(1e-3, rel=1e-4)
    assert model.tanh_switch(300) == pytest.approx(4 / math.pi, rel=1e-3)


def test_switch_drive_inverts_tanh_switch_and_refuses():
    for x in (0.5, 2.0, 6.0):
        assert model.switch_drive(model.tanh_switch(x)) == pytest.approx(x, rel=1e-4)
    for b1 in (0.0, -0.1, 4 / math.pi, 1.5):
        with pytest.raises(model.ModelError):
            model.switch_drive(b1)


def test_current_limit_bound_flag():
    limit, bound = model.current_limit(12e-3, 0.048, 1.02)
    assert bound
    assert model.tanh_gain(12e-3 * 0.048 / limit) == pytest.approx(1, abs=1e-5)
    limit, bound = model.current_limit(12e-3, 0.048, 0.8)
    assert not bound
    assert model.tanh_gain(12e-3 * 0.048 / limit) == pytest.approx(0.8, rel=1e-4)


def test_parameters_from_known_blocks():
    params = model.parameters(*known_blocks(), 1.8)
    expect = {
        ("tank", "g_node"): 7e-6, ("tank", "c_node"): 51.2e-12, ("blank", "g_on"): 0.5,
        ("lna", "g_in"): 4e-6, ("lna", "c_in"): 650e-15, ("lna", "c_rev"): 0.2e-15,
        ("lna", "gm"): 12e-3, ("lna", "r_load"): 1700, ("lna", "c_load"): 90e-15,
        ("gain", "g_in"): 20e-6, ("gain", "c_in"): 70e-15, ("gain", "c_rev"): 9e-15,
        ("gain", "gm"): 3.4e-3, ("gain", "r_load"): 1200, ("gain", "c_load"): 40e-15,
        ("mixer", "g_rf"): 40e-6, ("mixer", "c_rf"): 105e-15, ("mixer", "g_lo"): 47e-6,
        ("mixer", "c_lo"): 28e-15, ("mixer", "gm"): 3e-3, ("mixer", "r_load"): 2460,
        ("mixer", "c_load"): 96e-15, ("mixer", "v_switch"): 0.2,
        ("lpf", "r_series"): 1200, ("lpf", "g_shunt"): 4.3e-6, ("lpf", "c_shunt"): 3.9e-12,
        ("lpf", "a_buf"): 0.92, ("lpf", "r_out"): 378,
        ("bank", "c_code0"): 46e-12, ("bank", "c_step0"): 0.131e-12,
        ("bank", "c_step6"): 8.321e-12,
    }
    for (card, name), value in expect.items():
        assert params[card][name] == pytest.approx(value, rel=1e-4), (card, name)
    # the limits give back the compression they came from, and the third point checks them
    x_lna = params["lna"]["gm"] * 0.048 / params["lna"]["i_sat"]
    assert model.tanh_gain(x_lna) == pytest.approx(0.99, rel=1e-4)
    x_gain = params["gain"]["gm"] * 0.1 / params["gain"]["i_limit"]
    assert model.tanh_gain(x_gain) == pytest.approx(0.87, rel=1e-4)
    assert params["checks"]["gain_ratio_check"] == pytest.approx(0.4, rel=1e-9)
    assert not any(params["flags"].values())


@pytest.mark.parametrize("block, name, value", [
    (0, "tank_zblank", None),                       # blanking adds nothing
    (0, "tank_z_bit3", 1 / (6e-6 + 1j * W_RF * 45e-12)),   # a bit that steps the wrong way
    (2, "conv_rf", 0j),                             # no RF at the mixer's pins
    (2, "conv_if", complex(3e-3 * 1e-3 / math.pi * 1.1, 0)),   # above a hard switch's 4/pi
    (3, "lpf_y22", complex(-1e-3, 0)),              # a buffer that gives power
    (1, "lna_y12", -1j * W_RF * 0.2e-15 / 2),       # reverse coupling of the wrong sign
    (1, "gate_y", 0j),                              # the gates' current left in the LNA's load
])
def test_parameters_refuse_impossible_blocks(block, name, value):
    blocks = list(known_blocks())
    blocks[block][name] = blocks[0]["tank_z"] if value is None else value
    with pytest.raises(model.ModelError):
        model.parameters(*blocks, 1.8)


def test_a_switch_just_above_hard_is_a_flagged_bound():
    tank, core, mixer, lpf = known_blocks()
    mixer["conv_if"] = complex(3e-3 * 1e-3 / math.pi * 1.005, 0)
    params = model.parameters(tank, core, mixer, lpf, 1.8)
    assert params["flags"]["switch_bound"]
    assert params["mixer"]["v_switch"] == pytest.approx(0.8 / 1e3, rel=1e-3)


def test_model_cards_name_every_module():
    cards = model.model_cards(model.parameters(*known_blocks(), 1.8), "tt")
    for card, module in model.MODULES.items():
        assert f".model {card} {module} " in cards
    assert "flags" not in cards and "checks" not in cards
    assert ".param bank_c_code0=4.6e-11 bank_c_step0=1.31e-13 " in cards
    assert "bank_c_step6=8.321e-12\n" in cards


def test_main_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1


def test_a_failing_deck_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_deck("broken deck\nr1 a 0\n.end\n", "broken", tmp_path)


def test_main_refuses_an_unknown_argument(capsys):
    assert model.main(["--no-fi"]) == 1
    assert "usage" in capsys.readouterr().err


def block_log(values):
    return "".join(f"block {name} {complex(value).real!r} {complex(value).imag!r}\n"
                   for name, value in values.items())


def write_block_logs(folder):
    tank, core, mixer, lpf = known_blocks()
    rx = {name: 1.0 for name in model.RX_NAMES}
    for name, values in (("rx_chain", rx), ("tank_block", tank), ("core_block", core),
                         ("mixer_block", mixer), ("lpf_block", lpf)):
        (folder / f"{name}.log").write_text("ngspice chatter\n" + block_log(values))


def test_read_block_logs_gives_back_the_parameters(tmp_path):
    write_block_logs(tmp_path)
    rx, blocks = model.read_block_logs(tmp_path)
    params = model.parameters(blocks["tank_block"], blocks["core_block"], blocks["mixer_block"],
                              blocks["lpf_block"], 1.8)
    assert params["mixer"]["v_switch"] == pytest.approx(0.2, rel=1e-4)
    assert rx["code"] == 1.0


def test_read_block_logs_refuses_a_missing_or_garbled_log(tmp_path):
    write_block_logs(tmp_path)
    (tmp_path / "mixer_block.log").unlink()
    with pytest.raises(OSError):
        model.read_block_logs(tmp_path)
    write_block_logs(tmp_path)
    text = (tmp_path / "lpf_block.log").read_text().replace("block lpf_buf ", "block lpf_buf x")
    (tmp_path / "lpf_block.log").write_text(text)
    with pytest.raises(model.ModelError):
        model.read_block_logs(tmp_path)
