import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model  # noqa: E402

W_RF = 2 * math.pi * model.F_RF


def side_admittance(r, c, freq):
    return 1 / r + 1j * 2 * math.pi * freq * c


def known_blocks():
    """Block results of a made-up receiver with known parameters."""
    core = {"code": complex(52, 0), "chain_123e6": complex(5000, 9000)}
    y_node = 10e-6 + 1j * W_RF * 51.5e-12
    core["znode"] = 1 / y_node
    core["zblank"] = 1 / (y_node + 0.5)
    y1 = side_admittance(1600, 200e-15, model.F_RF)
    y2 = side_admittance(1100, 250e-15, model.F_RF)
    core["a1_123e6"] = -12e-3 / y1
    core["z1_123e6"] = 2 / y1
    core["a2_123e6"] = -3.4e-3 / y2
    core["z2_123e6"] = 2 / y2
    # large signal: LNA compressed to 0.99, gain stage to 0.87 of small signal
    gain1, gain2 = abs(core["a1_123e6"]), abs(core["a2_123e6"])
    for amp, k1, k2 in (("1m", 1.0, 1.0), ("8m", 1.0, 0.87), ("48m", 0.99, 0.5)):
        node = float(amp[:-1]) * 1e-3
        core[f"node_{amp}"] = complex(0, node)
        core[f"lna_{amp}"] = complex(node * gain1 * k1, 0)
        core[f"gain_{amp}"] = complex(0, node * gain1 * k1 * gain2 * k2)
    y_rf = side_admittance(1600, 300e-15, model.F_RF)
    y_if = side_admittance(2300, 4e-12, model.F_IF)
    v_switch = 0.23
    full = 3e-3 * math.tanh(model.LO_FULL / v_switch)
    small = 3e-3 * math.tanh(model.LO_SMALL / v_switch)
    if_blocks = {
        "mix_0.8": -full / y_rf, "mix_0.03": -small / y_rf,
        "zmix_123e6": 2 / y_rf, "zmix_5e6": 2 / y_if,
        "lpf_5e6": 0.92 / (1 + 1j * 5e6 / 35e6), "lpf_12e6": 0.92 / (1 + 1j * 12e6 / 35e6),
        "zif": 2 / side_admittance(380, 1e-12, 5e6),
    }
    return core, if_blocks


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


def test_stage_recovers_gm_load_and_capacitance():
    y = side_admittance(1600, 200e-15, model.F_RF)
    gm, r, c = model.stage(-12e-3 / y, 2 / y, model.F_RF)
    assert gm == pytest.approx(12e-3, rel=1e-9)
    assert r == pytest.approx(1600, rel=1e-9)
    assert c == pytest.approx(200e-15, rel=1e-9)


def test_stage_refuses_an_active_output():
    with pytest.raises(model.ModelError):
        model.stage(-10, -2000 + 0j, model.F_RF)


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


def test_switch_voltage_known_answer():
    for v in (0.05, 0.23, 0.6):
        ratio = math.tanh(model.LO_SMALL / v) / math.tanh(model.LO_FULL / v)
        assert model.switch_voltage(ratio) == pytest.approx(v, rel=1e-6)
    for ratio in (0.0, 1.0, 1.5):
        with pytest.raises(model.ModelError):
            model.switch_voltage(ratio)


def test_lowpass_known_answer_and_order():
    def h(f):
        return 0.92 / (1 + 1j * f / 35e6)
    gain, pole = model.lowpass(h(5e6), 5e6, h(12e6), 12e6)
    assert gain == pytest.approx(0.92, rel=1e-9)
    assert pole == pytest.approx(35e6, rel=1e-9)
    # the frequencies given the other way round are refused, not read as a pole
    with pytest.raises(model.ModelError):
        model.lowpass(h(12e6), 12e6, h(5e6), 5e6)


def test_gain_error_sign_and_size():
    assert model.gain_error_db(2 + 0j, 1j) == pytest.approx(6.0206, abs=1e-4)
    assert model.gain_error_db(1j, 2 + 0j) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(model.ModelError):
        model.gain_error_db(0j, 1 + 0j)


def test_parameters_from_known_blocks():
    core, if_blocks = known_blocks()
    params = model.parameters(core, if_blocks, 1.8)
    assert params["tank"]["g_node"] == pytest.approx(10e-6, rel=1e-6)
    assert params["tank"]["c_node"] == pytest.approx(51.5e-12, rel=1e-6)
    assert params["blank"]["g_on"] == pytest.approx(0.5, rel=1e-6)
    assert params["lna"]["gm"] == pytest.approx(12e-3, rel=1e-6)
    assert params["lna"]["r_load"] == pytest.approx(1600, rel=1e-6)
    assert params["gain"]["r_load"] == pytest.approx(1100, rel=1e-6)
    assert params["gain"]["c_load"] == pytest.approx(250e-15, rel=1e-6)
    # the fitted limits give back the compression they came from
    x_gain = params["gain"]["gm"] * abs(core["lna_8m"]) / params["gain"]["i_limit"]
    assert model.tanh_gain(x_gain) == pytest.approx(0.87, rel=1e-4)
    x_lna = params["lna"]["gm"] * abs(core["node_48m"]) / params["lna"]["i_sat"]
    assert model.tanh_gain(x_lna) == pytest.approx(0.99, rel=1e-4)
    assert params["mixer"]["v_switch"] == pytest.approx(0.23, rel=1e-6)
    assert params["mixer"]["gm"] == pytest.approx(3e-3, rel=1e-6)
    assert params["mixer"]["r_load"] == pytest.approx(2300, rel=1e-6)
    assert params["lpf"]["f_pole"] == pytest.approx(35e6, rel=1e-6)
    assert params["lpf"]["r_out"] == pytest.approx(380, rel=1e-6)
    assert not any(params["flags"].values())


def test_parameters_refuse_a_gainless_blank():
    core, if_blocks = known_blocks()
    core["zblank"] = core["znode"]
    with pytest.raises(model.ModelError):
        model.parameters(core, if_blocks, 1.8)


def test_model_cards_name_every_module():
    core, if_blocks = known_blocks()
    cards = model.model_cards(model.parameters(core, if_blocks, 1.8), "tt")
    for card, module in model.MODULES.items():
        assert f".model {card} {module} " in cards
    assert "flags" not in cards


def test_main_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1


def test_a_failing_deck_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_deck("broken deck\nr1 a 0\n.end\n", "broken", tmp_path)
