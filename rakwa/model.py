import math
import sys
from pathlib import Path

import numpy as np

from rakwa import bench, fit, spice, trim

SOURCE = bench.ROOT / "model" / "rakwa.va"
COMPILED = bench.ROOT / "build" / "model" / "rakwa.osdi"

BAND = trim.SWEEP

# Nodes of the IP in place, by the names that the fit uses
NODES = {
    "in_i": "in_i",
    "in_q": "in_q",
    "ap_in": "xdut.ap_in",
    "buf_in": "xdut.buf_in",
    "vcm": "vcm",
    "ap_inp": "xdut.xcore.ap_inp",
    "ap_inn": "xdut.ap_inn",
    "ap_out": "xdut.ap_out",
    "buf_inn": "xdut.buf_inn",
    "buf_out": "xdut.buf_out",
    "sum_inn": "xdut.xsum.sum_inn",
    "out": "out",
}

RESISTORS = ("ra", "rb", "ri", "rf", "rp", "rq", "rs")

# Load of the all-pass op-amp in place: Rb and the summer input in parallel,
# Cb with the bottom plates and wiring
OPAMP_LOAD_OHM = 50e3
OPAMP_LOAD_F = 0.77e-12


def compiled_model() -> Path:
    """The compiled model, which must be newer than its source."""
    if not COMPILED.is_file():
        raise spice.SimulationError(f"{COMPILED} is missing: run make model-osdi")
    if COMPILED.stat().st_mtime < SOURCE.stat().st_mtime:
        raise spice.SimulationError(f"{COMPILED} is older than {SOURCE}: run make model-osdi")
    return COMPILED


def sources(vdd: float, code: int) -> list[str]:
    return [
        "",
        "* SOURCES",
        "vdd vdd 0 dc {vdd}",
        f"vcm vcm_src 0 dc {bench.VCM:g} ac 0",
        f"vsi si 0 dc {bench.VCM:g} ac 1",
        f"vsq sq 0 dc {bench.VCM:g} ac 0",
    ] + bench.bias_generator() + trim.trim_sources(vdd, code) + bench.mode_sources(vdd)


# BLOCK RUNS
def drive(i: float, q: float, cm: float) -> list[str]:
    return [f"alter vsi ac = {i:g}", f"alter vsq ac = {q:g}", f"alter vcm ac = {cm:g}"]


def write_nodes(tag: str) -> list[str]:
    lines = [f"let {name} = v({node})" for name, node in NODES.items()]
    lines += ["let isrc_i = -i(vsi)", "let isrc_q = -i(vsq)"]
    return lines + [f"wrdata {tag}.txt {' '.join(list(NODES) + ['isrc_i', 'isrc_q'])}"]


def fit_deck(corner: bench.Corner) -> str:
    """The IP in place at the run corner: every code across the band, then Q and vcm runs."""
    text = bench.circuit(corner, "Rakwa model fit, the IP in place")
    saved = " ".join(list(NODES.values()) + ["si", "sq", "ibias", "vsi#branch", "vsq#branch",
                                              "vdd#branch", "vgen_meter#branch"])
    # As in the trim bench, the operating point at the run temperature starts
    # from the one at 27 C, which source stepping reaches on its own.
    control = [".control", "set wr_vecnames", "set wr_singlescale", f"save {saved}",
               trim.SOURCE_STEPPING, f"option temp = {bench.TRIM_TEMP:g}", "op",
               f"option temp = {corner.temp:g}", "op",
               "let supply_a = -i(vdd)",
               "let bias_a = i(vgen_meter)",
               "let bias_v = v(ibias)",
               'echo "supply_a = $&supply_a"',
               'echo "bias_a = $&bias_a"',
               'echo "bias_v = $&bias_v"']
    control += drive(1, 0, 0)
    for code in range(2 ** bench.BITS):
        control += trim.set_code(corner.vdd, code) + [BAND] + write_nodes(f"band_{code}")
    control += trim.set_code(corner.vdd, bench.TYPICAL_CODE)
    control += drive(0, 1, 0) + [BAND] + write_nodes("band_q")
    control += drive(0, 0, 1) + [BAND] + write_nodes("band_cm")
    control += ["quit 0", ".endc", ".end"]
    return text + "\n".join(sources(corner.vdd, bench.TYPICAL_CODE)) + "\n" + "\n".join(control) + "\n"


def networks_deck(corner: bench.Corner) -> str:
    """The feedback networks and the summer at DC, 0.1 V across each resistor."""
    lines = bench.includes(corner, "Rakwa model fit, resistor networks at DC", ["opamp", "feedback", "summer"])
    lines += [
        f".options {bench.spice_options()}",
        "vdd vdd 0 dc {vdd}",
        "",
        "* FEEDBACK NETWORKS",
        "xfb fb_in_i fb_in_q fb_ap_inn fb_ap_out fb_buf_inn fb_buf_out 0 feedback",
        "vin_i fb_in_i 0 dc 0.45",
        "vap_inn fb_ap_inn 0 dc 0.35",
        "vap_out fb_ap_out 0 dc 0.25",
        "vin_q fb_in_q 0 dc 0.45",
        "vbuf_inn fb_buf_inn 0 dc 0.35",
        "vbuf_out fb_buf_out 0 dc 0.25",
        "",
        "* SUMMER, its amplifier holding sum_inn",
        "xsum sum_ap sum_buf sum_vcm sum_out sum_out sum_bias vdd vdd 0 summer",
        f"vsum_ap sum_ap 0 dc {bench.VCM + 0.05:g}",
        f"vsum_buf sum_buf 0 dc {bench.VCM + 0.05:g}",
        f"vsum_vcm sum_vcm 0 dc {bench.VCM:g}",
        "isum_bias sum_bias 0 dc 5u",
        ".control",
        "op",
        "let ra_ohm = 0.1 / -i(vin_i)",
        "let rb_ohm = 0.1 / i(vap_out)",
        "let ri_ohm = 0.1 / -i(vin_q)",
        "let rf_ohm = 0.1 / i(vbuf_out)",
        "let rp_ohm = (v(sum_ap) - v(xsum.sum_inn)) / -i(vsum_ap)",
        "let rq_ohm = (v(sum_buf) - v(xsum.sum_inn)) / -i(vsum_buf)",
        "let rs_ohm = (v(xsum.sum_inn) - v(sum_out)) / -(i(vsum_ap) + i(vsum_buf))",
    ] + [f'echo "{name}_ohm = $&{name}_ohm"' for name in RESISTORS] + [
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def opamp_deck(corner: bench.Corner) -> str:
    """Open loop of one op-amp with a DC servo, loaded as the all-pass loads it."""
    lines = bench.includes(corner, "Rakwa model fit, op-amp open loop", ["opamp"])
    lines += [
        f".options {bench.spice_options()}",
        "vdd vdd 0 dc {vdd}",
        "ibias bias 0 dc 5u",
        "rbias bias 0 5meg",
        "cbias bias 0 50f",
        f"vcm cm 0 dc {bench.VCM:g} ac 1",
        f"vref ref 0 dc {bench.VCM:g}",
        "rservo out servo 1g",
        "cservo servo ref 1",
        "eservo inn 0 servo 0 1",
        "xdut cm inn out bias vdd vdd 0 opamp",
        f"cload out 0 {OPAMP_LOAD_F:g}",
        f"rload out ref {OPAMP_LOAD_OHM:g}",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "op",
        "let offset = v(out) - v(inn)",
        'echo "servo_offset = $&offset"',
        "ac dec 20 10 100meg",
        "let gain = v(out) / (v(cm) - v(inn))",
        "wrdata opamp.txt gain",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(folder: Path, name: str, text: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    return spice.run(path, folder)


def read_run(folder: Path, tag: str) -> dict[str, np.ndarray]:
    table = spice.read_table(folder / f"{tag}.txt")
    missing = [name for name in list(NODES) + ["isrc_i", "isrc_q"] if name not in table]
    if missing:
        raise spice.SimulationError(f"{tag}: missing vectors {missing}")
    table["freq"] = np.real(table["frequency"])
    return table


# FIT
def parameters(corner: bench.Corner, folder: Path) -> dict[str, float]:
    """Every model parameter, from the block runs at the run corner."""
    log = run_deck(folder / "opamp", "opamp", opamp_deck(corner))
    offset = spice.figure(log, "servo_offset")
    if abs(offset) > 1e-3:
        raise spice.SimulationError(f"op-amp servo left {offset:g} V")
    table = spice.read_table(folder / "opamp" / "opamp.txt")
    loop = fit.open_loop(np.real(table["frequency"]), table["gain"])
    values = {"a0": loop["a0"]}

    (folder / "fit").mkdir(parents=True, exist_ok=True)
    log, _ = trim.run_stepped(folder / "fit" / "fit.sp", folder / "fit", fit_deck(corner))
    bias_point = spice.figures(log, ["supply_a", "bias_a", "bias_v"])
    place = folder / "fit"
    log = run_deck(folder / "networks", "networks", networks_deck(corner))
    values.update(fit.resistors(spice.figures(log, [f"{name}_ohm" for name in RESISTORS])))

    codes = range(2 ** bench.BITS)
    band = [read_run(place, f"band_{code}") for code in codes]
    freq = band[0]["freq"]
    cres, cin, loads = fit.allpass_input(
        freq, *(np.array([run[name] for run in band]) for name in ("ap_in", "ap_inp", "ap_inn")),
        values["r1"])
    values.update(cres=cres, cin=cin, runit=fit.RUNIT)
    values.update(fit.bank(loads))

    # Each op-amp in its own loop: the all-pass over every code, the others in the Q run
    quadrature = read_run(place, "band_q")
    loops = {
        "ap": (band, "ap_out", "ap_inp", "ap_inn"),
        "buf": ([quadrature], "buf_out", "vcm", "buf_inn"),
        "sum": ([band[bench.TYPICAL_CODE], quadrature], "out", "vcm", "sum_inn"),
    }
    for name, (runs, output, plus, minus) in loops.items():
        poles = fit.in_place(values["a0"], *(np.concatenate([run[key] for run in runs])
                                             for key in ("freq", output, plus, minus)))
        values[f"gbw_{name}"], values[f"fp2_{name}"] = poles["gbw"], poles["fp2"]
    runs = band + [quadrature, read_run(place, "band_cm")]
    values.update(fit.switch(runs))
    values.update(fit.node_caps(runs, values, cres, cin))
    values.update(fit.bias(bias_point["bias_v"], bias_point["bias_a"], bias_point["supply_a"]))
    # Couplings between bits may come out a little below zero, every other parameter may not
    negative = [name for name, value in values.items()
                if not value >= 0 and not name.startswith("c1_cross")]
    if negative:
        raise fit.FitError(f"fitted parameters below zero: {negative}")
    return values


# MODEL RUN
def model_deck(corner: bench.Corner, values: dict[str, float]) -> str:
    model = compiled_model()
    cards = " ".join(f"{name}={value:.9g}" for name, value in sorted(values.items())
                     if math.isfinite(value))
    # A fit with no second pole leaves it far away
    cards += "".join(f" {name}=1e15" for name, value in sorted(values.items())
                     if not math.isfinite(value))
    lines = [
        "* Rakwa Verilog-A model in the trim bench's place",
        ".control",
        f"pre_osdi {model}",
        ".endc",
        f".include {corner.header}",
        f".options {bench.spice_options()}",
        "",
        "* DEVICE UNDER TEST",
        "ndut in_i in_q vcm ibias trim0 trim1 trim2 trim3 trim4 en side out vdd 0 rakwa_fitted",
        f".model rakwa_fitted rakwa {cards}",
    ]
    text = "\n".join(lines) + "\n" + bench.surroundings()
    control = [".control", "set wr_vecnames", "set wr_singlescale", "op"]
    for code in range(2 ** bench.BITS):
        control += trim.set_code(corner.vdd, code)
        control += trim.ac_pair(f"model_{code}", BAND, ap="ndut#ap_out", buf="ndut#buf_out")
    control += ["quit 0", ".endc", ".end"]
    return text + "\n".join(sources(corner.vdd, bench.TYPICAL_CODE)) + "\n" + "\n".join(control) + "\n"


FIGURE_UNITS = {
    # name in the model: (printed name, scale)
    "a0": ("a0_db", None),
    "gbw_ap": ("gbw_allpass_mhz", 1e-6),
    "gbw_buf": ("gbw_buffer_mhz", 1e-6),
    "gbw_sum": ("gbw_summer_mhz", 1e-6),
    "fp2_ap": ("fp2_allpass_mhz", 1e-6),
    "fp2_buf": ("fp2_buffer_mhz", 1e-6),
    "fp2_sum": ("fp2_summer_mhz", 1e-6),
    "r1": ("r1_kohm", 1e-3),
    "ra": ("ra_kohm", 1e-3),
    "rb": ("rb_kohm", 1e-3),
    "ri": ("ri_kohm", 1e-3),
    "rf": ("rf_kohm", 1e-3),
    "rp": ("rp_kohm", 1e-3),
    "rq": ("rq_kohm", 1e-3),
    "rs": ("rs_kohm", 1e-3),
    "ron": ("ron_ohm", 1.0),
    "rbias": ("rbias_kohm", 1e-3),
    "idd_ratio": ("idd_ratio", 1.0),
}


def printed(values: dict[str, float]) -> dict[str, float]:
    """The fitted parameters as figures in engineering units (capacitances in fF)."""
    figures = {}
    for name, value in values.items():
        if name == "runit":
            continue
        if name in FIGURE_UNITS:
            label, scale = FIGURE_UNITS[name]
            figures[label] = 20 * math.log10(value) if scale is None else value * scale
        else:
            figures[f"{name}_ff"] = value * 1e15
    return figures


def measure(corner: bench.Corner) -> dict[str, float]:
    folder = corner.folder

    # Transistors: the trim bench's own search and every code at the run temperature
    transistors = folder / "transistors"
    transistors.mkdir(exist_ok=True)
    log, _ = trim.run_stepped(transistors / "trim.sp", transistors, trim.deck(corner))
    found = spice.figures(log, ["sense_search", "sense_run"])
    bench.check_temperature(found["sense_search"], found["sense_run"], corner.temp)
    code, _ = trim.search(transistors)
    run = "search" if corner.temp == bench.TRIM_TEMP else "run"

    values = parameters(corner, folder)
    run_deck(folder / "model", "model", model_deck(corner, values))

    deltas, band_deltas = [], []
    for each in range(2 ** bench.BITS):
        measured = trim.read_response(transistors, f"{run}_{each}")
        modelled = trim.read_response(folder / "model", f"model_{each}")
        if not np.allclose(measured.freq, modelled.freq):
            raise spice.SimulationError("model and transistor runs have different frequencies")
        deltas.append(abs(modelled.figures()["phase_deg"] - measured.figures()["phase_deg"]))
        if each == code:
            band_deltas = [abs(modelled.figures(f)["phase_deg"] - measured.figures(f)["phase_deg"])
                           for f in measured.freq]
            model_at_code = modelled.figures()
            transistors_at_code = measured.figures()

    result = {
        "phase_delta_deg": max(deltas),
        "phase_delta_trimmed_deg": deltas[code],
        "phase_delta_band_deg": max(band_deltas),
        "code": code,
        "worst_code": int(np.argmax(deltas)),
        "irr_model_db": model_at_code["irr_db"],
        "irr_transistors_db": transistors_at_code["irr_db"],
        "gain_error_model_pct": model_at_code["gain_error_pct"],
        "gain_error_transistors_pct": transistors_at_code["gain_error_pct"],
        "c1_code0_pf": values["c1_fixed"] * 1e12,
        "c1_code31_pf": (values["c1_fixed"] + sum(values[f"c1_bit{bit}"]
                                                  for bit in range(bench.BITS))) * 1e12,
    }
    result["c1_step_ff"] = (result["c1_code31_pf"] - result["c1_code0_pf"]) * 1e3 / (2 ** bench.BITS - 1)
    # The op-amp bench's GBW is the unity-gain frequency, so the model's is taken the same way
    result["unity_gain_mhz"] = min(fit.unity_gain(values["a0"], values[f"gbw_{name}"],
                                                  values[f"fp2_{name}"])
                                   for name in ("ap", "buf", "sum")) * 1e-6
    result.update(printed(values))
    return result


if __name__ == "__main__":
    sys.exit(bench.main(measure))
