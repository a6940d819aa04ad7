import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rakwa import bench, fit, model, spice, trim

ROOT = Path(__file__).resolve().parent.parent
FREQ = np.linspace(0.5e6, 2e6, 13)
S = 2j * math.pi * FREQ


def drawn(size, seed):
    generator = np.random.default_rng(seed)
    return generator.normal(size=size) + 1j * generator.normal(size=size)


# RESISTOR TWO-PORT

def test_resistor_without_capacitance_is_a_conductance():
    y11, y12 = fit.resistor_y(100e3, 0.0, S)
    assert np.allclose(y11, 1e-5, rtol=1e-12, atol=0) and np.allclose(y12, -1e-5, rtol=1e-12, atol=0)


def test_resistor_matches_a_distributed_line_to_first_order():
    # A uniform RC line: y11 = (theta coth theta)/R, y12 = -(theta/sinh theta)/R
    r, cres = 100e3, 5e-15
    total = cres * r / fit.RUNIT
    theta = np.sqrt(S * r * total)
    y11, y12 = fit.resistor_y(r, cres, S)
    # The capacitive parts, which are first order in the line's capacitance
    for found, exact in ((y11 - 1 / r, theta / np.tanh(theta) / r - 1 / r),
                         (y12 + 1 / r, -theta / np.sinh(theta) / r + 1 / r)):
        assert np.all(np.abs(found - exact) < 0.01 * np.abs(exact))


def test_resistor_must_be_positive():
    with pytest.raises(fit.FitError):
        fit.resistor_y(0.0, 1e-15, S)


# OP-AMP

def two_pole(freq, a0, gbw, fp2):
    s = 2j * math.pi * np.asarray(freq)
    return a0 / ((1 + s * a0 / (2 * math.pi * gbw)) * (1 + s / (2 * math.pi * fp2)))


def test_open_loop_recovers_two_poles():
    freq = np.logspace(1, 8, 141)
    found = fit.open_loop(freq, two_pole(freq, 1500.0, 30e6, 80e6))
    assert found["a0"] == pytest.approx(1500.0, rel=1e-6, abs=0)
    assert found["gbw"] == pytest.approx(30e6, rel=1e-4, abs=0)
    assert found["fp2"] == pytest.approx(80e6, rel=1e-3, abs=0)


def test_open_loop_tells_gbw_from_half_of_it():
    freq = np.logspace(1, 8, 141)
    slow = fit.open_loop(freq, two_pole(freq, 1500.0, 15e6, 80e6))
    assert slow["gbw"] == pytest.approx(15e6, rel=1e-4, abs=0)


def test_open_loop_needs_a_low_frequency_point():
    freq = np.logspace(4, 8, 81)
    with pytest.raises(fit.FitError, match="low frequency"):
        fit.open_loop(freq, two_pole(freq, 1500.0, 30e6, 80e6))


def test_open_loop_refuses_a_rising_gain():
    freq = np.logspace(1, 8, 141)
    with pytest.raises(fit.FitError):
        fit.open_loop(freq, 1.0 / two_pole(freq, 1500.0, 30e6, 80e6))


def test_open_loop_refuses_nan():
    freq = np.logspace(1, 8, 141)
    gain = two_pole(freq, 1500.0, 30e6, 80e6)
    gain[70] = np.nan
    with pytest.raises(fit.FitError):
        fit.open_loop(freq, gain)


def test_unity_gain_of_two_poles():
    found = fit.unity_gain(1500.0, 30e6, 40e6)
    assert abs(two_pole(found, 1500.0, 30e6, 40e6)) == pytest.approx(1.0, rel=1e-9, abs=0)
    assert 20e6 < found < 30e6
    assert fit.unity_gain(1500.0, 30e6, math.inf) == pytest.approx(30e6, rel=1e-6, abs=0)


def test_unity_gain_refuses_a_gain_below_one():
    with pytest.raises(fit.FitError):
        fit.unity_gain(0.5, 30e6, 40e6)


def test_in_place_reads_the_gain_from_both_inputs():
    gain = two_pole(FREQ, 1500.0, 25e6, 60e6)
    minus = drawn(FREQ.size, 1)
    plus = minus + drawn(FREQ.size, 2) * 0.03
    found = fit.in_place(1500.0, FREQ, gain * (plus - minus), plus, minus)
    assert found["gbw"] == pytest.approx(25e6, rel=1e-6, abs=0)
    assert found["fp2"] == pytest.approx(60e6, rel=1e-5, abs=0)
    # Swapped inputs give a gain that rises with frequency's sign turned over
    with pytest.raises(fit.FitError):
        fit.in_place(1500.0, FREQ, gain * (plus - minus), minus, plus)


# ALL-PASS INPUT AND BANK

def bank_loads(weights):
    pairs = fit.bit_pairs()
    loads = []
    for code in range(32):
        on = bench.code_bits(code)
        value = weights["c1_fixed"] + sum(weights[f"c1_bit{bit}"] * on[bit] for bit in range(5))
        value += sum(weights[f"c1_cross{i}{j}"] * (on[i] != on[j]) for i, j in pairs)
        loads.append(value)
    return np.array(loads)


WEIGHTS = {"c1_fixed": 1.6e-12, "c1_bit0": 31e-15, "c1_bit1": 60e-15, "c1_bit2": 121e-15,
           "c1_bit3": 243e-15, "c1_bit4": 484e-15,
           **{f"c1_cross{i}{j}": (i + 2 * j) * 0.2e-15 for i, j in fit.bit_pairs()}}


def test_bank_recovers_bits_and_couplings():
    found = fit.bank(bank_loads(WEIGHTS))
    for name, value in WEIGHTS.items():
        assert found[name] == pytest.approx(value, rel=0, abs=1e-19), name


def test_bank_needs_every_code():
    with pytest.raises(fit.FitError):
        fit.bank(bank_loads(WEIGHTS)[:31])


def test_bank_refuses_a_falling_bit():
    weights = dict(WEIGHTS, c1_bit2=-121e-15)
    with pytest.raises(fit.FitError, match="not positive"):
        fit.bank(bank_loads(weights))


def allpass_case(r1=80e3, cres=3e-15, cin=0.4e-12):
    """Node voltages that obey the model at ap_inp for every code."""
    loads = bank_loads(WEIGHTS)
    v_in = np.ones((32, FREQ.size), dtype=complex)
    v_minus = np.empty_like(v_in)
    v_plus = np.empty_like(v_in)
    y11, y12 = fit.resistor_y(r1, cres, S)
    for code, load in enumerate(loads):
        # ap_inn sits a little off ap_inp, as an op-amp of finite gain leaves it
        offset = 0.03 * drawn(FREQ.size, code)
        # -(y12 vin + y11 v+) = s C v+ + s cin (v+ - v-), with v- = v+ - offset
        v_plus[code] = -(y12 * v_in[code] + S * cin * offset) / (y11 + S * load)
        v_minus[code] = v_plus[code] - offset
    return loads, v_in, v_plus, v_minus


def test_allpass_input_recovers_c1_cin_and_cres():
    loads, v_in, v_plus, v_minus = allpass_case()
    cres, cin, found = fit.allpass_input(FREQ, v_in, v_plus, v_minus, 80e3)
    assert cres == pytest.approx(3e-15, rel=1e-3, abs=0)
    assert cin == pytest.approx(0.4e-12, rel=1e-5, abs=0)
    assert np.allclose(found, loads, rtol=1e-6, atol=0)


def test_allpass_input_with_r1_doubled_halves_c1():
    loads, v_in, v_plus, v_minus = allpass_case(r1=160e3, cres=1.5e-15)
    _, _, found = fit.allpass_input(FREQ, v_in, v_plus, v_minus, 160e3)
    assert np.allclose(found, loads, rtol=1e-5, atol=0)
    _, _, wrong = fit.allpass_input(FREQ, v_in, v_plus, v_minus, 80e3)
    assert not np.allclose(wrong, loads, rtol=0.1, atol=0)


def test_allpass_input_refuses_misaligned_arrays():
    _, v_in, v_plus, v_minus = allpass_case()
    with pytest.raises(fit.FitError):
        fit.allpass_input(FREQ, v_in, v_plus[:, :12], v_minus, 80e3)


# NODE CAPACITANCES

NETWORK = {"r1": 80e3, "ra": 100e3, "rb": 99e3, "ri": 100.2e3, "rf": 101e3, "rp": 100e3,
           "rq": 99.5e3, "rs": 100.5e3}
CAPS = {"ca": 0.8e-12, "cb": 0.75e-12, "cn_ap": 60e-15, "ci": 0.79e-12, "cf": 0.74e-12,
        "cn_buf": 70e-15, "cl": 0.29e-12, "cn_sum": 90e-15, "c_ap_in": 45e-15, "c_buf_in": 50e-15}
SWITCH = {"ron": 80.0, "c_in_i": 25e-15, "c_in_q": 30e-15}


def network_run(seed, cres=3e-15, cin=0.4e-12):
    """Driven nodes drawn at random, the fitted nodes solved from their current law."""
    y = {name: fit.resistor_y(value, cres, S) for name, value in NETWORK.items()}
    run = {"freq": FREQ}
    for index, name in enumerate(("ap_in", "buf_in", "vcm", "ap_inp", "ap_out", "buf_out", "out")):
        run[name] = drawn(FREQ.size, 10 * seed + index)
    c = CAPS
    # sum of currents out of a node, linear in its own voltage: a v + b = 0
    a = y["ra"][0] + y["rb"][0] + S * (c["ca"] + c["cb"] + c["cn_ap"] + cin)
    b = y["ra"][1] * run["ap_in"] + y["rb"][1] * run["ap_out"] - S * c["ca"] * run["ap_in"] \
        - S * c["cb"] * run["ap_out"] - S * cin * run["ap_inp"]
    run["ap_inn"] = -b / a
    a = y["ri"][0] + y["rf"][0] + S * (c["ci"] + c["cf"] + c["cn_buf"] + cin)
    b = y["ri"][1] * run["buf_in"] + y["rf"][1] * run["buf_out"] - S * c["ci"] * run["buf_in"] \
        - S * c["cf"] * run["buf_out"] - S * cin * run["vcm"]
    run["buf_inn"] = -b / a
    a = y["rp"][0] + y["rq"][0] + y["rs"][0] + S * (c["cl"] + c["cn_sum"] + cin)
    b = y["rp"][1] * run["ap_out"] + y["rq"][1] * run["buf_out"] + y["rs"][1] * run["out"] \
        - S * c["cl"] * run["out"] - S * cin * run["vcm"]
    run["sum_inn"] = -b / a

    # Each route carries what its internal node draws, and the pin adds its own load
    route_i = (y["r1"][0] * run["ap_in"] + y["r1"][1] * run["ap_inp"]
               + y["ra"][0] * run["ap_in"] + y["ra"][1] * run["ap_inn"]
               + S * c["ca"] * (run["ap_in"] - run["ap_inn"]) + S * c["c_ap_in"] * run["ap_in"])
    route_q = (y["ri"][0] * run["buf_in"] + y["ri"][1] * run["buf_inn"]
               + S * c["ci"] * (run["buf_in"] - run["buf_inn"]) + S * c["c_buf_in"] * run["buf_in"])
    run["in_i"] = run["ap_in"] + SWITCH["ron"] * route_i
    run["in_q"] = run["buf_in"] + SWITCH["ron"] * route_q
    run["isrc_i"] = route_i + S * SWITCH["c_in_i"] * run["in_i"]
    run["isrc_q"] = route_q + S * SWITCH["c_in_q"] * run["in_q"]
    return run


def test_node_caps_recovers_every_capacitance():
    runs = [network_run(seed) for seed in range(4)]
    found = fit.node_caps(runs, {**NETWORK, **SWITCH}, 3e-15, 0.4e-12)
    for name, value in CAPS.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=0), name


def test_node_caps_sees_a_missing_input_capacitance():
    runs = [network_run(seed, cin=0.4e-12) for seed in range(4)]
    found = fit.node_caps(runs, {**NETWORK, **SWITCH}, 3e-15, 0.0)
    assert found["cn_ap"] != pytest.approx(CAPS["cn_ap"], rel=0.1, abs=0)


def test_node_caps_needs_every_node():
    run = network_run(0)
    del run["sum_inn"]
    with pytest.raises(KeyError):
        fit.node_caps([run], {**NETWORK, **SWITCH}, 3e-15, 0.4e-12)


# SIDE SELECT, BIAS AND SUPPLY

def test_switch_recovers_ron_and_pin_caps():
    found = fit.switch([network_run(seed) for seed in range(3)])
    for name, value in SWITCH.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=0), name


def test_switch_refuses_a_garbled_run():
    runs = [network_run(seed) for seed in range(3)]
    runs[1]["ap_in"][4] = complex(math.nan, 0.0)
    with pytest.raises(fit.FitError, match="NaN"):
        fit.switch(runs)


def test_switch_needs_the_internal_nodes():
    run = network_run(0)
    del run["buf_in"]
    with pytest.raises(KeyError):
        fit.switch([run])


def test_switch_refuses_a_route_that_gives_current():
    run = network_run(0)
    run["in_i"], run["ap_in"] = run["ap_in"], run["in_i"]
    run["in_q"], run["buf_in"] = run["buf_in"], run["in_q"]
    with pytest.raises(fit.FitError, match="conductance"):
        fit.switch([run])


def test_bias_takes_the_pin_current_alone():
    found = fit.bias(0.48, 5e-6, 190e-6)
    assert found["rbias"] == pytest.approx(96e3, rel=1e-12, abs=0)
    assert found["idd_ratio"] == pytest.approx(38.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("pin_a", [0.0, -5e-6, math.nan])
def test_bias_refuses_a_bad_pin_current(pin_a):
    with pytest.raises(fit.FitError, match="bias pin current"):
        fit.bias(0.48, pin_a, 190e-6)


# RESISTORS AND PRINTED FIGURES

def test_resistors_take_r1_as_eight_units():
    figures = {f"{name}_ohm": value for name, value in NETWORK.items() if name != "r1"}
    values = fit.resistors(figures)
    assert values["r1"] == pytest.approx(0.8 * NETWORK["ra"])
    assert values["rq"] == NETWORK["rq"]


@pytest.mark.parametrize("bad", [0.0, -1e5, math.nan])
def test_resistors_refuse_a_bad_value(bad):
    figures = {f"{name}_ohm": value for name, value in NETWORK.items() if name != "r1"}
    figures["rb_ohm"] = bad
    with pytest.raises(fit.FitError):
        fit.resistors(figures)


def test_printed_figures_carry_their_units():
    figures = model.printed({"a0": 1000.0, "gbw_ap": 30e6, "r1": 80e3, "ca": 0.8e-12,
                             "runit": 10e3})
    assert figures == pytest.approx({"a0_db": 60.0, "gbw_allpass_mhz": 30.0, "r1_kohm": 80.0,
                                     "ca_ff": 800.0})


# THE MODEL AGAINST ITS OWN FIT

MODEL_VALUES = {"a0": 1400.0, "gbw_ap": 31e6, "fp2_ap": 80e6, "gbw_buf": 30e6, "fp2_buf": 70e6,
                "gbw_sum": 29e6, "fp2_sum": 40e6, "cin": 0.35e-12, "cres": 3e-15, "runit": 10e3,
                **NETWORK, **CAPS, **SWITCH, **WEIGHTS, "rbias": 96e3, "idd_ratio": 37.0}


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed to test the model")
    folder = tmp_path_factory.mktemp("model")
    target = folder / "rakwa.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "rakwa.va"), "-o", str(target)],
                   check=True, capture_output=True)
    return target


def model_nodes(compiled, folder, codes):
    """AC runs of the model alone at the given codes, with its inner nodes written out."""
    cards = " ".join(f"{name}={value:.12g}" for name, value in MODEL_VALUES.items())
    names = {"in_i": "in_i", "in_q": "in_q", "ap_in": "ndut#ap_in", "buf_in": "ndut#buf_in",
             "vcm": "vcm", "ap_inp": "ndut#ap_inp",
             "ap_inn": "ndut#ap_inn", "ap_out": "ndut#ap_out", "buf_inn": "ndut#buf_inn",
             "buf_out": "ndut#buf_out", "sum_inn": "ndut#sum_inn", "out": "out"}
    lines = ["* model against its fit", ".control", f"pre_osdi {compiled}", ".endc",
             "ndut in_i in_q vcm ibias trim0 trim1 trim2 trim3 trim4 en side out vdd 0 rakwa_test",
             f".model rakwa_test rakwa {cards}",
             "vdd vdd 0 dc 1.2", "vcm vcm_src 0 dc 0.35 ac 0", "rvcm vcm_src vcm 100",
             "vsi si 0 dc 0.35 ac 1", "vsq sq 0 dc 0.35 ac 0", "rsi si in_i 1k", "rsq sq in_q 1k",
             "ibias vdd ibias dc 5u", "cload out 0 2p", "rload out vcm 100k",
             "ren en_src en 1k", "rside side_src side 1k"]
    lines += trim.trim_sources(1.2, 0) + bench.mode_sources(1.2)
    lines += [f"rtrim{bit} trim{bit}_src trim{bit} 1k" for bit in range(5)]
    control = [".control", "set wr_vecnames", "set wr_singlescale", "op",
               'echo "ibias_v = $&v(ibias)"']
    runs = [(code, 1, 0, 0) for code in codes] + [(0, 0, 1, 0), (0, 0, 0, 1)]
    for index, (code, i, q, cm) in enumerate(runs):
        control += trim.set_code(1.2, code) + model.drive(i, q, cm) + [trim.SWEEP]
        control += [f"let {name} = v({node})" for name, node in names.items()]
        control += ["let isrc_i = -i(vsi)", "let isrc_q = -i(vsq)",
                    f"wrdata run_{index}.txt {' '.join(list(names) + ['isrc_i', 'isrc_q'])}"]
    control += ["quit 0", ".endc", ".end"]
    deck = folder / "model.sp"
    deck.write_text("\n".join(lines + control) + "\n")
    spice.run(deck, folder)
    return [model.read_run(folder, f"run_{index}") for index in range(len(runs))]


def test_fit_recovers_the_model_that_made_the_runs(compiled, tmp_path):
    codes = list(range(32))
    runs = model_nodes(compiled, tmp_path, codes)
    band = runs[:32]
    cres, cin, loads = fit.allpass_input(
        FREQ, *(np.array([run[name] for run in band]) for name in ("ap_in", "ap_inp", "ap_inn")),
        MODEL_VALUES["r1"])
    assert cres == pytest.approx(MODEL_VALUES["cres"], rel=1e-3, abs=0)
    assert cin == pytest.approx(MODEL_VALUES["cin"], rel=1e-4, abs=0)
    found = fit.bank(loads)
    for name in WEIGHTS:
        assert found[name] == pytest.approx(WEIGHTS[name], rel=0, abs=2e-18), name
    caps = fit.node_caps(runs, MODEL_VALUES, cres, cin)
    for name, value in CAPS.items():
        assert caps[name] == pytest.approx(value, rel=1e-3, abs=0), name
    switch = fit.switch(runs)
    for name, value in SWITCH.items():
        assert switch[name] == pytest.approx(value, rel=1e-3, abs=0), name
    poles = fit.in_place(MODEL_VALUES["a0"], FREQ, band[13]["ap_out"], band[13]["ap_inp"],
                         band[13]["ap_inn"])
    assert poles["gbw"] == pytest.approx(MODEL_VALUES["gbw_ap"], rel=1e-3, abs=0)


def mode_run(compiled, folder, en, side):
    """Supply and bias pin currents, the output impedance and both path outputs at 1 MHz."""
    cards = " ".join(f"{name}={value:.12g}" for name, value in MODEL_VALUES.items())
    lines = ["* model pins en and side", ".control", f"pre_osdi {compiled}", ".endc",
             "ndut in_i in_q vcm ibias 0 0 0 0 0 en side out vdd 0 rakwa_test",
             f".model rakwa_test rakwa {cards}",
             "vdd vdd 0 dc 1.2", "vcm vcm 0 dc 0.35", "rsi si in_i 1k", "rsq sq in_q 1k",
             "vsi si 0 dc 0.35 ac 1", "vsq sq 0 dc 0.35 ac 0",
             "vfeed feed 0 dc 1.2", "rfeed feed meter 100k", "vmeter meter ibias dc 0",
             "iout 0 out dc 0 ac 0", "rload out vcm 100k",
             "ren en_src en 1k", "rside side_src side 1k"]
    lines += bench.mode_sources(1.2, en=en, side=side)
    control = [".control", "op", "let supply = -i(vdd)", "let pin = i(vmeter)",
               'echo "supply_a = $&supply"', 'echo "pin_a = $&pin"',
               "ac lin 1 1meg 1meg", "let ap = mag(v(ndut#ap_out))", "let buf = mag(v(ndut#buf_out))",
               'echo "ap_gain = $&ap"', 'echo "buf_gain = $&buf"',
               "alter vsi ac = 0", "alter iout ac = 1", "ac lin 1 1meg 1meg",
               "let zout = mag(v(out))", 'echo "zout_ohm = $&zout"', "quit 0", ".endc", ".end"]
    deck = folder / "modes.sp"
    deck.write_text("\n".join(lines + control) + "\n")
    return spice.figures(spice.run(deck, folder),
                         ["supply_a", "pin_a", "ap_gain", "buf_gain", "zout_ohm"])


def test_en_low_opens_the_outputs_and_stops_the_currents(compiled, tmp_path):
    (tmp_path / "on").mkdir()
    (tmp_path / "off").mkdir()
    on = mode_run(compiled, tmp_path / "on", en=1, side=0)
    off = mode_run(compiled, tmp_path / "off", en=0, side=0)
    assert on["pin_a"] == pytest.approx(1.2 / (100e3 + MODEL_VALUES["rbias"]), rel=1e-3, abs=0)
    assert on["supply_a"] == pytest.approx(MODEL_VALUES["idd_ratio"] * on["pin_a"], rel=1e-5, abs=0)
    assert abs(off["pin_a"]) < 1e-12 and abs(off["supply_a"]) < 1e-12
    assert on["zout_ohm"] < 10.0 and off["zout_ohm"] > 10e3


def test_side_high_crosses_the_routes(compiled, tmp_path):
    (tmp_path / "low").mkdir()
    (tmp_path / "high").mkdir()
    low = mode_run(compiled, tmp_path / "low", en=1, side=0)
    high = mode_run(compiled, tmp_path / "high", en=1, side=1)
    assert low["ap_gain"] > 0.5 and low["buf_gain"] < 0.01
    assert high["buf_gain"] > 0.5 and high["ap_gain"] < 0.01


def test_stale_model_is_refused(tmp_path, monkeypatch):
    source = tmp_path / "rakwa.va"
    compiled = tmp_path / "rakwa.osdi"
    compiled.write_text("")
    source.write_text("")
    os.utime(compiled, (1000, 1000))
    monkeypatch.setattr(model, "SOURCE", source)
    monkeypatch.setattr(model, "COMPILED", compiled)
    with pytest.raises(spice.SimulationError, match="older"):
        model.compiled_model()
    compiled.unlink()
    with pytest.raises(spice.SimulationError, match="missing"):
        model.compiled_model()
