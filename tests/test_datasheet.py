import json
import math
import re
import statistics
from pathlib import Path
from string import Template

import numpy as np
import pytest

from rakwa import bench, datasheet, trim
from rakwa.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
MODEL_CASE = CASES / "model_results.json"
SPEC_FILES = [ROOT / datasheet.LIMITS, ROOT / datasheet.CONFIG]


# MINIMUM, TYPICAL AND MAXIMUM

def test_spread_picks_least_and_greatest_in_either_order():
    assert datasheet.spread({"tt": 2.0, "ss": 1.0, "ff": 3.0}, "tt") == ((1.0, "ss"), 2.0, (3.0, "ff"))
    assert datasheet.spread({"tt": 2.0, "ss": 3.0, "ff": 1.0}, "tt") == ((1.0, "ff"), 2.0, (3.0, "ss"))


def test_spread_keeps_the_typical_value_apart_from_the_bounds():
    assert datasheet.spread({"ss": -5.0, "tt": 7.0, "ff": 4.0}, "tt") == ((-5.0, "ss"), 7.0, (7.0, "tt"))


@pytest.mark.parametrize("points", [{}, {"tt": 1.0, "ss": math.nan}])
def test_spread_refuses_empty_or_nan(points):
    with pytest.raises(DatasheetError):
        datasheet.spread(points, "tt")


def test_spread_needs_its_typical_point():
    with pytest.raises(DatasheetError, match="typical"):
        datasheet.spread({"ss": 1.0, "ff": 2.0}, "tt")


def test_mean_and_sigma_of_a_known_set():
    mean, sigma = datasheet.mean_and_sigma([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))


# NOISE

def test_flat_density_integrates_to_density_times_root_bandwidth():
    freq = np.linspace(0.5e6, 2e6, 61)
    density = np.full(61, 100e-9)
    assert datasheet.integrated_noise(freq, density) == pytest.approx(100e-9 * math.sqrt(1.5e6), rel=1e-9)


def test_rising_density_integrates_its_power():
    # Power rising as f: the integral is a (f2^2 - f1^2) / 2, which trapezoids give exactly.
    freq = np.linspace(0.25e6, 3e6, 111)
    density = np.sqrt(1e-20 * freq)
    expected = math.sqrt(1e-20 * (2e6 ** 2 - 0.5e6 ** 2) / 2)
    assert datasheet.integrated_noise(freq, density, 0.5e6, 2e6) == pytest.approx(expected, rel=1e-9)


def test_noise_table_short_of_the_band_fails():
    freq = np.linspace(0.5e6, 1.5e6, 41)
    with pytest.raises(DatasheetError, match="points at both"):
        datasheet.integrated_noise(freq, np.full(41, 1e-9))


def test_thermal_density_of_10_kohm_at_27_c():
    assert datasheet.thermal_density(10e3, 27.0) == pytest.approx(12.875e-9, rel=1e-4)


def test_noisy_resistor_passes_the_check():
    density = datasheet.thermal_density(9999.84, 27.0)
    assert datasheet.resistor_noise_ratio(density, 9999.84, 27.0) == pytest.approx(1.0)


@pytest.mark.parametrize("density", [0.0, 1e-15, 12.875e-9 / math.sqrt(2), 12.875e-9 * math.sqrt(2)])
def test_silent_or_wrong_resistor_fails_the_check(density):
    with pytest.raises(DatasheetError, match="cannot be trusted"):
        datasheet.resistor_noise_ratio(density, 10e3, 27.0)


def test_resistor_check_that_cannot_run_fails():
    with pytest.raises(DatasheetError, match="cannot run"):
        datasheet.resistor_noise_ratio(math.nan, 10e3, 27.0)


# INPUT FILES

def test_model_case_reads():
    model = datasheet.read_model(MODEL_CASE)
    assert model["corners"]["ss"]["parameters"]["c1_step_ff"] == 22.22
    assert len(model["irr_sweep"]["freq_hz"]) == len(model["irr_sweep"]["low_3sigma_db"])


def test_missing_model_results_fail(tmp_path):
    with pytest.raises(DatasheetError, match="make model"):
        datasheet.read_model(tmp_path / "model.json")


@pytest.mark.parametrize("drop", [("corners", "ff"), ("corners", "tt", "parameters", "c1_code31_pf"),
                                  ("irr_sweep", "low_3sigma_db"), ("generated_by",)])
def test_model_results_without_a_key_fail(tmp_path, drop):
    data = json.loads(MODEL_CASE.read_text())
    parent = data
    for key in drop[:-1]:
        parent = parent[key]
    del parent[drop[-1]]
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    with pytest.raises(DatasheetError, match=drop[-1]):
        datasheet.read_model(path)


def test_garbled_model_results_fail(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(MODEL_CASE.read_text()[:200])
    with pytest.raises(DatasheetError, match="not JSON"):
        datasheet.read_model(path)


def test_missing_report_asks_for_make_test(tmp_path):
    with pytest.raises(DatasheetError, match="make test"):
        datasheet.read_report(tmp_path)


def test_garbled_values_fail():
    with pytest.raises(DatasheetError, match="line 3"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")


def test_values_without_their_header_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("phase_trimmed,tt temp=27,89.6763,deg,schematic\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(path)


def test_code_table_short_of_a_code_fails(tmp_path):
    lines = ["code,phase_deg,gain_error_pct,irr_db,picked"]
    lines += [f"{code},{100 - code},0,{20 + code},{int(code == 13)}" for code in range(31)]
    path = tmp_path / "codes.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match="every code"):
        datasheet.read_codes(path)


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot be read"):
        datasheet.log_figures(tmp_path / "command.log", ["code"])


def test_netlist_words_follow_the_cells(tmp_path):
    (tmp_path / "cells.spice").write_text(f"{datasheet.EXTRACTED_MARK}\n.subckt core a b\n.ends\n")
    assert datasheet.netlist_of(tmp_path) == "extracted core"
    leaves = "".join(f"* {leaf}, extracted by Magic\n.subckt {leaf} a b\n.ends\n" for leaf in sorted(datasheet.LEAVES))
    (tmp_path / "cells.spice").write_text(leaves)
    assert datasheet.netlist_of(tmp_path) == "extracted leaves"
    (tmp_path / "cells.spice").write_text(leaves.replace("* summer, extracted by Magic\n", ""))
    assert datasheet.netlist_of(tmp_path) == "extracted core"
    (tmp_path / "cells.spice").write_text("* rakwa, extracted by Magic\n.subckt rakwa a b\n.ends\n")
    assert datasheet.netlist_of(tmp_path) == "extracted whole block"
    (tmp_path / "cells.spice").write_text("* opamp\n.subckt opamp inp inn out bias vdd vss\n.ends\n")
    assert datasheet.netlist_of(tmp_path) == "op-amp schematic"


def test_klu_run_fails_the_solver_check(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n")
    with pytest.raises(DatasheetError, match="not Sparse"):
        datasheet.check_solver(log)


# DECKS

def bench_lines(tmp_path) -> list[str]:
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("".join(f".subckt {block}\n.ends\n" for block in bench.BLOCKS))
    corner = bench.Corner("tt", 1.2, 27.0, header, netlist, tmp_path, "")
    wanted = re.compile(r"^(xdut|cload|rload|rs[iq]|rvcm|cibias|rtrim\d|ren|rside|[vix]gen\w*)\b")
    text = bench.circuit(corner, "x") + "\n".join(bench.bias_generator())
    return [line for line in text.splitlines() if wanted.match(line)]


def normal(line: str) -> tuple:
    """Words of a netlist line, with numbers as values, so that 1k and 1000 are the same."""
    words = []
    for word in line.lower().split():
        try:
            words.append(float(f"{datasheet.spice_number(word):.9g}"))
        except DatasheetError:
            words.append(word)
    return tuple(words)


@pytest.mark.parametrize("deck", ["noise.sp", "offset.sp", "off.sp", "wake.sp"])
def test_decks_carry_the_bench_circuit(tmp_path, deck):
    text = {normal(line) for line in (ROOT / "benches" / deck).read_text().splitlines()}
    lines = bench_lines(tmp_path)
    assert len(lines) == 21
    assert [line for line in lines if normal(line) not in text] == []


def test_noise_sweep_has_1_mhz_at_the_printed_index():
    text = (ROOT / "benches" / "noise.sp").read_text()
    points, start, stop = re.search(r"noise v\(out\) vsi lin (\d+) (\S+) (\S+)", text).groups()
    index = int(re.search(r"noise_1mhz_nv = 1e9 \* onoise_spectrum\[(\d+)\]", text)[1])
    freq = np.linspace(datasheet.spice_number(start), datasheet.spice_number(stop), int(points))
    assert freq[index] == pytest.approx(1e6)
    assert (freq[0], freq[-1]) == (datasheet.NOISE_LOW, datasheet.NOISE_HIGH)


# TEMPLATE

def test_fill_puts_each_field_in_place():
    assert datasheet.fill(Template("$a and ${b}c"), {"a": "1", "b": "2"}) == "1 and 2c"


def test_fill_with_a_field_missing_fails():
    with pytest.raises(DatasheetError, match="names b, which the script does not supply"):
        datasheet.fill(Template("$a and $b"), {"a": "1"})


def test_fill_with_a_field_left_over_fails():
    with pytest.raises(DatasheetError, match="does not use b"):
        datasheet.fill(Template("$a"), {"a": "1", "b": "2"})


def test_fill_with_a_stray_dollar_fails():
    with pytest.raises(DatasheetError, match="names no field"):
        datasheet.fill(Template("costs $ 5 and $a"), {"a": "1"})


def test_template_parts_are_read_apart(tmp_path):
    path = tmp_path / "template.md"
    path.write_text("<!-- part: document -->\n# Title\n\n$body\n\n<!-- part: note -->\nA note on $what.\n")
    parts = datasheet.read_template(path)
    assert parts["document"].template == "# Title\n\n$body"
    assert parts["note"].template == "A note on $what."
    with pytest.raises(DatasheetError, match="no part other"):
        datasheet.part(parts, "other")


@pytest.mark.parametrize("text", ["# Title\n<!-- part: document -->\n$body\n",
                                  "<!-- part: a -->\nx\n<!-- part: a -->\ny\n"])
def test_garbled_template_fails(tmp_path, text):
    path = tmp_path / "template.md"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_template(path)


def test_template_fields_are_valid():
    for name, template in datasheet.read_template(datasheet.TEMPLATE).items():
        assert template.is_valid(), name


# SPECIFICATION ROWS

def test_spec_rows_come_from_the_limits_and_the_configuration():
    rows, corners = datasheet.read_spec(SPEC_FILES)
    assert rows["pm_summer"]["min"] == 60.0
    assert rows["idd_off_typical"]["max"] == 10.0
    assert rows["side_switch_off"]["unit"] == "Mohm"
    assert corners["ss"]["vdd"] == 1.08


def test_spec_row_named_twice_fails(tmp_path):
    extra = tmp_path / "extra.toml"
    extra.write_text('[[spec]]\nname = "pm_summer"\nfigure = "stability.pm_summer_deg"\nmin = 50.0\n')
    with pytest.raises(DatasheetError, match="pm_summer a second time"):
        datasheet.read_spec([SPEC_FILES[0], extra])


def test_spec_without_the_corners_fails():
    with pytest.raises(DatasheetError, match="no corner tt, ss, ff"):
        datasheet.read_spec([SPEC_FILES[1]])


def test_margin_limits_come_from_the_phase_margin_rows():
    rows, _ = datasheet.read_spec(SPEC_FILES)
    assert datasheet.margin_limits(rows) == {column: 60.0 for column in datasheet.LOAD_MARGINS}
    del rows["pm_buffer"]["min"]
    with pytest.raises(DatasheetError, match="pm_buffer"):
        datasheet.margin_limits(rows)


# PINS AND BENCH CIRCUIT

def test_pin_table_describes_every_pin_of_the_design():
    pins = datasheet.top_pins(ROOT / datasheet.DESIGN_TOP)
    assert sorted(pins) == sorted(datasheet.PINS)
    assert pins[9:11] == ["en", "side"]


def trim_deck(tmp_path) -> str:
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("".join(f".subckt {block}\n.ends\n" for block in bench.BLOCKS))
    return trim.deck(bench.Corner("tt", 1.2, 27.0, header, netlist, tmp_path, ""))


def test_bench_circuit_reads_the_trim_deck(tmp_path):
    path = tmp_path / "trim.sp"
    path.write_text(trim_deck(tmp_path))
    assert datasheet.bench_circuit(path) == pytest.approx(
        {"vcm": 0.35, "source": 1e3, "cload": 2e-12, "rload": 100e3, "ibias": 5e-6, "rtrim": 1e3})


@pytest.mark.parametrize("line, change", [("rside side_src side 1k", "rside side_src side 2k"),
                                          ("ren en_src en 1k", "* no en driver"),
                                          ("vgen_meter gen_out ibias dc 0", "* no bias generator")])
def test_trim_deck_without_its_logic_drivers_or_bias_fails(tmp_path, line, change):
    path = tmp_path / "trim.sp"
    text = trim_deck(tmp_path)
    assert line in text
    path.write_text(text.replace(line, change))
    with pytest.raises(DatasheetError):
        datasheet.bench_circuit(path)


# TRIM SPAN

def phases_for(scale_low: float, scale_high: float) -> dict[int, dict[str, float]]:
    """Code table whose ends put the all-pass at w R1 C1 = scale_low and scale_high."""
    last = 2 ** bench.BITS - 1
    table = {code: {"phase_deg": 90.0} for code in range(last + 1)}
    table[0]["phase_deg"] = 180 - 2 * math.degrees(math.atan(scale_low))
    table[last]["phase_deg"] = 180 - 2 * math.degrees(math.atan(scale_high))
    return table


def test_trim_span_of_a_known_bank():
    low, high, step = datasheet.trim_span(phases_for(0.8, 1.25))
    assert low == pytest.approx(25.0)
    assert high == pytest.approx(-20.0)
    assert step == pytest.approx(100 * (1.5625 ** (1 / 31) - 1))


def test_trim_span_at_typical_on_the_extracted_core():
    table = {code: {"phase_deg": 90.0} for code in range(32)}
    table[0]["phase_deg"], table[31]["phase_deg"] = 102.54, 76.00
    low, high, step = datasheet.trim_span(table)
    assert (round(low, 1), round(high, 1), round(step, 2)) == (24.7, -21.9, 1.52)


@pytest.mark.parametrize("ends", [(76.0, 102.54), (180.0, 76.0), (math.nan, 76.0)])
def test_trim_span_of_a_reversed_or_impossible_table_fails(ends):
    table = {code: {"phase_deg": 90.0} for code in range(32)}
    table[0]["phase_deg"], table[31]["phase_deg"] = ends
    with pytest.raises(DatasheetError):
        datasheet.trim_span(table)


# LOAD SWEEP

LIMITS_60 = {column: 60.0 for column in datasheet.LOAD_MARGINS}


def sweep_lines(margins: dict[float, float]) -> list[str]:
    """Every corner at -40, 27 and 85 C; the summer margin at ff and 85 C is the one given per load."""
    lines = []
    for load, least in margins.items():
        for corner in datasheet.CORNERS:
            for temp in (-40, 27, 85):
                summer = least if (corner, temp) == ("ff", 85) else least + 5
                lines.append(f"{load:g},{corner},{temp},80.1,79.5,{summer:g}")
    return lines


def write_sweep(path: Path, lines: list[str]) -> Path:
    path.write_text("\n".join(["# Generated for the tests", ",".join(datasheet.LOAD_HEADER), *lines]) + "\n")
    return path


def test_largest_load_of_a_known_sweep(tmp_path):
    path = write_sweep(tmp_path / "sweep.csv", sweep_lines({2: 66.0, 3: 62.0, 4: 60.0, 5: 58.5}))
    load = datasheet.read_load_sweep(path, LIMITS_60)
    assert load["load_pf"] == 4.0
    assert load["corners"] == ["tt", "ss", "ff"]
    assert load["temps"] == [-40.0, 27.0, 85.0]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_load_does_not_depend_on_the_line_order(tmp_path, order):
    lines = sweep_lines({2: 66.0, 2.5: 63.0, 3: 59.0})[::order]
    assert datasheet.read_load_sweep(write_sweep(tmp_path / "sweep.csv", lines), LIMITS_60)["load_pf"] == 2.5


def test_load_passing_only_above_a_failing_one_is_not_taken(tmp_path):
    path = write_sweep(tmp_path / "sweep.csv", sweep_lines({2: 66.0, 3: 59.0, 4: 61.0}))
    assert datasheet.read_load_sweep(path, LIMITS_60)["load_pf"] == 2.0


def test_each_column_is_held_to_its_own_limit(tmp_path):
    path = write_sweep(tmp_path / "sweep.csv", sweep_lines({2: 66.0, 3: 62.0}))
    limits = {**LIMITS_60, "pm_summer_deg": 65.0}
    assert datasheet.read_load_sweep(path, limits)["load_pf"] == 2.0


def test_sweep_where_no_load_passes_fails(tmp_path):
    path = write_sweep(tmp_path / "sweep.csv", sweep_lines({2: 59.9, 3: 61.0}))
    with pytest.raises(DatasheetError, match="no load"):
        datasheet.read_load_sweep(path, LIMITS_60)


def test_load_with_a_corner_missing_fails(tmp_path):
    lines = [line for line in sweep_lines({2: 66.0, 3: 62.0}) if not line.startswith("3,ss,")]
    with pytest.raises(DatasheetError, match="3 pF and corner ss"):
        datasheet.read_load_sweep(write_sweep(tmp_path / "sweep.csv", lines), LIMITS_60)


def test_load_with_a_temperature_missing_fails(tmp_path):
    lines = [line for line in sweep_lines({2: 66.0, 3: 62.0}) if not line.startswith("2,tt,85,")]
    with pytest.raises(DatasheetError, match="2 pF and tt, 85 C"):
        datasheet.read_load_sweep(write_sweep(tmp_path / "sweep.csv", lines), LIMITS_60)


@pytest.mark.parametrize("line", ["2,tt,27,80.1,79.5", "2,tt,27,80.1,79.5,nan", "2,tt,hot,80.1,79.5,70",
                                  "2,tt,-40,80.1,79.5,70"])
def test_garbled_or_repeated_sweep_line_fails(tmp_path, line):
    lines = sweep_lines({2: 66.0}) + [line]
    with pytest.raises(DatasheetError):
        datasheet.read_load_sweep(write_sweep(tmp_path / "sweep.csv", lines), LIMITS_60)


def test_sweep_without_its_header_or_file_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("\n".join(sweep_lines({2: 66.0})) + "\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_load_sweep(path, LIMITS_60)
    with pytest.raises(DatasheetError, match="cannot be read"):
        datasheet.read_load_sweep(tmp_path / "absent.csv", LIMITS_60)


# SYNTHETIC SIGN-OFF RUN

EXTRACTED = f"{datasheet.EXTRACTED_MARK}\n.subckt core a b\n.ends\n.subckt bias_tree a\n.ends\n"
SCHEMATIC = ".subckt side_select a b\n.ends\n"
OPAMP = ".subckt opamp inp inn out bias vdd vss\n.ends\n"
PHASE_ENDS = {"tt": (102.54, 76.00), "ss": (92.22, 66.01), "ff": (113.39, 87.49)}
TRIM_LOGS = {
    "tt": {"code": 13, "codes_below": 13, "codes_above": 18, "phase_deg": 89.6763, "irr_db": 51.7,
           "gain_error_pct": 0.03, "flatness_db": 0.083, "phase_untrimmed_deg": 89.6763, "irr_untrimmed_db": 51.7},
    "ss": {"code": 2, "codes_below": 2, "codes_above": 29, "phase_deg": 90.0012, "irr_db": 54.4,
           "gain_error_pct": 0.02, "flatness_db": 0.09, "phase_untrimmed_deg": 79.25, "irr_untrimmed_db": 20.6},
    "ff": {"code": 27, "codes_below": 27, "codes_above": 4, "phase_deg": 90.2601, "irr_db": 50.5,
           "gain_error_pct": 0.05, "flatness_db": 0.078, "phase_untrimmed_deg": 101.12, "irr_untrimmed_db": 20.2},
}
CHANNEL_LOGS = {
    "tt": {"irr_db": 50.6, "wanted_mv": 40.1, "offset_mv": 0.15, "idd_ua": 192.3, "code": 13},
    "ss": {"irr_db": 45.1, "wanted_mv": 39.8, "offset_mv": 0.2, "idd_ua": 186.0, "code": 2},
    "ff": {"irr_db": 50.2, "wanted_mv": 40.3, "offset_mv": 0.41, "idd_ua": 197.4, "code": 27},
}
GAINS = [0.035 + 0.14 * math.sin(1.7 * sample) for sample in range(30)]
TRIM_DECK = ("vcm vcm_src 0 dc 0.35\nrsi si in_i 1000\ncload out 0 2p\nrload out vcm 100k\nigen gen_vdd gen_n dc 5u\n"
             "vgen_meter gen_out ibias dc 0\nrtrim0 trim0_src trim0 1k\nren en_src en 1k\nrside side_src side 1k\n")


def each_corner(values) -> dict[str, float]:
    return dict(zip(datasheet.CORNERS, values))


def at_temps(base: float, slope: float, shift: dict[str, float]) -> dict[str, float]:
    return {f"{corner} temp={temp}": base + shift[corner] + slope * temp
            for corner in datasheet.CORNERS for temp in (-40, 27, 85)}


def case_points() -> dict[str, tuple[str, str, dict[str, float]]]:
    """Row -> (bench, netlist of its runs, place -> value) of a sign-off run."""
    mean, sigma = statistics.fmean(GAINS), statistics.stdev(GAINS)
    trimmed = {f"{corner} temp=27": logs for corner, logs in TRIM_LOGS.items()}
    return {
        "phase_trimmed": ("trim", EXTRACTED, {place: logs["phase_deg"] for place, logs in trimmed.items()}),
        "irr_trimmed": ("trim", EXTRACTED, {place: logs["irr_db"] for place, logs in trimmed.items()}),
        "irr_temperature": ("trim", EXTRACTED, {"tt temp=-40": 52.5, "tt temp=85": 41.7, "ss temp=-40": 44.9,
                                                "ss temp=85": 44.6, "ff temp=-40": 42.5, "ff temp=85": 49.2}),
        "ratio_flatness": ("trim", EXTRACTED, at_temps(0.08, 1e-4, {"tt": 0.0, "ss": 0.001, "ff": 0.002})),
        "gain_mismatch": ("trim", EXTRACTED, {"tt low": mean - 3 * sigma, "tt high": mean + 3 * sigma}),
        "irr_mismatch": ("trim", EXTRACTED, {f"tt sample {sample + 1}": 50.4 + 2 * math.cos(1.3 * sample)
                                             for sample in range(30)}),
        "pm_allpass": ("stability", EXTRACTED, at_temps(82.6, -0.03, {"tt": 0, "ss": 4, "ff": -3})),
        "pm_buffer": ("stability", EXTRACTED, at_temps(81.7, -0.03, {"tt": 0, "ss": 4, "ff": -3})),
        "pm_summer": ("stability", EXTRACTED, at_temps(72.3, -0.03, {"tt": 0, "ss": 4, "ff": -3})),
        "opamp_gbw": ("opamp", OPAMP, at_temps(26.6, -0.05, {"tt": 0, "ss": -4, "ff": 6})),
        "tail_saturation": ("opamp", OPAMP, each_corner([271.0, 93.0, 462.0])),
        "function_corners": ("channel", EXTRACTED, {corner: logs["irr_db"] for corner, logs in CHANNEL_LOGS.items()}),
        "supply_current": ("channel", EXTRACTED, {"tt": CHANNEL_LOGS["tt"]["idd_ua"]}),
        "idd_off": ("off", EXTRACTED, each_corner([3.2, 1.1, 150.0])),
        "idd_off_typical": ("off", EXTRACTED, {"tt": 3.2}),
        "wake": ("wake", EXTRACTED, each_corner([2.1, 3.4, 1.6])),
        "irr_side_high": ("trim", EXTRACTED, each_corner([51.2, 53.9, 50.1])),
        "function_side_high": ("channel", EXTRACTED, {"tt": 50.3}),
        "side_switch_ohm": ("side_switch", SCHEMATIC, {"tt": 41.0, "tt'": 44.5, "ss": 62.0, "ss'": 66.8,
                                                       "ff": 30.2, "ff'": 33.0}),
        "side_switch_off": ("side_switch", SCHEMATIC, each_corner([850.0, 4200.0, 95.0])),
        "pins_midrail_off": ("pins", EXTRACTED, each_corner([5.5, 0.3, 146.0])),
        "pins_midrail_on": ("pins", EXTRACTED, each_corner([202.1, 182.3, 224.0])),
        "en_open": ("pins", EXTRACTED, each_corner([5.4, 0.3, 142.6])),
    }


def write_signoff_case(folder: Path, points: dict) -> Path:
    spec = folder / "spec"
    spec.mkdir(parents=True)
    points = {**points, "irr_side_high": (points["irr_side_high"][0], points["irr_side_high"][1],
                                          {f"{corner} temp=27": value
                                           for corner, value in points["irr_side_high"][2].items()})}
    values = ["row,where,value,unit,netlist"]
    for name, (bench_name, cells, places) in points.items():
        for where, value in places.items():
            values.append(f"{name},{where.rstrip(chr(39))},{value!r},x,layout")
            run = spec / bench_name / re.sub(r"[^\w.+-]", "_", where.rstrip("'"))
            run.mkdir(parents=True, exist_ok=True)
            (run / "cells.spice").write_text(cells)
    (spec / "values.csv").write_text("\n".join(values) + "\n")

    rows, _ = datasheet.read_spec(SPEC_FILES)
    words = {"irr_mismatch": "met (stretch)", "irr_temperature": "met on the schematic"}
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
    table += [f"| {row['about'].replace('|', chr(92) + '|')} | x | 1 | x | tt | 1 | 2 | {words.get(name, 'met')} |"
              for name, row in rows.items()]
    (spec / "table.md").write_text("\n".join(table) + "\n")

    trim_runs = spec / "trim"
    for corner, logs in TRIM_LOGS.items():
        run = trim_runs / f"{corner}_temp_27"
        (run / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in logs.items()))
        first, last = PHASE_ENDS[corner]
        lines = ["code,phase_deg,gain_error_pct,irr_db,picked"]
        lines += [f"{code},{first + (last - first) * code / 31!r},0.01,{30 + code / 2},{int(code == logs['code'])}"
                  for code in range(32)]
        (run / "codes.csv").write_text("\n".join(lines) + "\n")
    for where, value in points["irr_temperature"][2].items():
        corner, temp = where.split(" temp=")
        (trim_runs / f"{corner}_temp_{temp}" / "command.log").write_text(
            f"code = {TRIM_LOGS[corner]['code']}\nirr_db = {value}\n")
    for sample, gain in enumerate(GAINS, start=1):
        (trim_runs / f"tt_sample_{sample}" / "command.log").write_text(f"gain_error_pct = {gain!r}\n")
    for corner, logs in CHANNEL_LOGS.items():
        (spec / "channel" / corner / "command.log").write_text(
            "".join(f"{name} = {value}\n" for name, value in logs.items()))
    for corner, (feedthrough, en_pin) in zip(datasheet.CORNERS, ((3.7, 1.10), (2.7, 0.68), (5.1, 1.78))):
        (spec / "wake" / corner / "post.log").write_text(f"wake_us = 1.7\noff_feedthrough_mv = {feedthrough}\n")
        (spec / "wake" / corner / "run.log").write_text(f"en_pin_ua = {en_pin}\ntrim_pin_na = 0.1\n")

    typical = trim_runs / "tt_temp_27"
    (typical / "side_high").mkdir()
    for path, freq in ((typical / "search_13", np.linspace(0.5e6, 2e6, 13)),
                       (typical / "side_high" / "band", np.linspace(0.75e6, 1.35e6, 25))):
        allpass = -(1 - 1j * freq / 1e6) / (1 + 1j * freq / 1e6)
        for tag, source, node, response in (("i", "vi", "ap", allpass), ("q", "vq", "buf", -np.ones(len(freq)) + 0j)):
            lines = [f"frequency {source} {source} {node} {node} outv outv"]
            lines += [f"{f:.9e} 1 0 {h.real:.9e} {h.imag:.9e} {-h.real:.9e} {-h.imag:.9e}"
                      for f, h in zip(freq, response * (1j if tag == "i" else 1))]
            Path(f"{path}_{tag}.txt").write_text("\n".join(lines) + "\n")
    (typical / "trim.sp").write_text(TRIM_DECK)
    report = {"verdict": "OPEN", "figures": {}, "inputs": {},
              "checks": {"spec": {"status": "pass"}, "faults": {"status": "open"}}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def case_rows(tmp_path, points=None) -> dict[str, list]:
    signoff = datasheet.SignoffFigures(write_signoff_case(tmp_path / "signoff", points or case_points()),
                                       SPEC_FILES)
    offset = {"values": [0.5 + math.sin(sample) for sample in range(200)], "netlist": "extracted core"}
    load = datasheet.read_load_sweep(write_sweep(tmp_path / "sweep.csv", sweep_lines({2: 66.0, 3: 61.0})),
                                     LIMITS_60)
    return datasheet.electrical_rows(signoff, datasheet.read_model(MODEL_CASE), offset, load)


def find_row(rows, parameter: str):
    return next(row for group in rows.values() for row in group if row.parameter == parameter)


def test_signoff_case_gives_every_group(tmp_path):
    rows = case_rows(tmp_path)
    assert list(rows) == ["phase_rows", "opamp_rows", "channel_rows", "power_down_rows", "side_rows", "trim_rows"]
    assert [row.limit for row in rows["power_down_rows"]] == ["at most 200", "at most 10", "at most 5", "",
                                                              "at most 200", "at most 330", "at most 200"]
    assert [row.unit for row in rows["side_rows"]] == ["dB", "dB", "ohm", "Mohm"]
    assert find_row(rows, "Supply current").conditions.startswith("en high")


@pytest.mark.parametrize("values, least, greatest", [([3.2, 1.1, 150.0], (1.1, "ss"), (150.0, "ff")),
                                                     ([3.2, 150.0, 1.1], (1.1, "ff"), (150.0, "ss"))])
def test_off_current_row_picks_least_and_greatest(tmp_path, values, least, greatest):
    points = case_points()
    points["idd_off"] = ("off", EXTRACTED, each_corner(values))
    row = find_row(case_rows(tmp_path, points), "Supply current from vdd, powered down")
    assert (row.minimum, row.typical, row.maximum) == (least, 3.2, greatest)
    assert (row.netlist, row.run, row.status) == ("extracted core", "sign-off", "met")


def test_off_current_rows_of_one_figure_must_agree(tmp_path):
    points = case_points()
    points["idd_off_typical"] = ("off", EXTRACTED, {"tt": 3.3})
    with pytest.raises(DatasheetError, match="idd_off_typical"):
        case_rows(tmp_path, points)


def test_side_rows_read_their_places_and_netlists(tmp_path):
    rows = case_rows(tmp_path)
    switch = find_row(rows, "Side-select route on-resistance")
    assert (switch.minimum, switch.typical, switch.maximum) == ((30.2, "ff"), 41.0, (66.8, "ss"))
    assert switch.netlist == "schematic"
    side = find_row(rows, "Image rejection after trim, side high")
    assert (side.minimum, side.maximum) == ((50.1, "ff, 27 C"), (53.9, "ss, 27 C"))
    assert find_row(rows, "Image rejection, side high, wanted and image tones").typical == 50.3


def test_side_row_missing_from_the_run_fails(tmp_path):
    points = case_points()
    del points["side_switch_off"]
    with pytest.raises(DatasheetError, match="no row side_switch_off"):
        case_rows(tmp_path, points)


def test_trim_span_rows_at_each_corner(tmp_path):
    rows = case_rows(tmp_path)
    code_0 = find_row(rows, "R1C1 error that code 0 nulls")
    code_31 = find_row(rows, "R1C1 error that code 31 nulls")
    assert round(code_0.typical, 1) == 24.7 and round(code_31.typical, 1) == -21.9
    assert code_0.minimum[1] == "ss" and code_0.maximum[1] == "ff"
    assert round(find_row(rows, "Mean R1C1 step").typical, 2) == 1.52


def test_load_row_gives_the_largest_load(tmp_path):
    row = find_row(case_rows(tmp_path), "Largest load capacitance on out")
    assert row.maximum == (3.0, "")
    assert datasheet.cell(row.maximum, row.digits) == "3.00"
    assert row.conditions.endswith("tt, ss, ff, -40, 27 and 85 C")
    assert row.netlist == "extracted leaves"


def test_document_of_the_signoff_case(tmp_path):
    rows = case_rows(tmp_path)
    signoff = datasheet.SignoffFigures(tmp_path / "signoff", SPEC_FILES)
    runs = datasheet.own_runs(datasheet.CONFIG, 200, 3)
    noise = {"netlist": "extracted core", "temp_c": 27.0, "density_nv": 129.4, "integrated_uv": 153.4,
             "ngspice_uv": 153.4, "resistor_ohm": 1e4, "resistor_nv": 12.875, "folder": Path("noise"),
             "step_hz": 25e3, "resistor_current": 1e-6, "thermal_nv": 12.875, "resistor_ratio": 1.0}
    offset = {"values": [1.0, 2.0], "mean": 1.5, "sigma": 0.7, "netlist": "extracted core"}
    model = {**datasheet.read_model(MODEL_CASE), "path": MODEL_CASE}
    inputs = {"signoff": signoff, "model": model, "pins": datasheet.top_pins(ROOT / datasheet.DESIGN_TOP),
              "area": {"width_um": 219.5, "height_um": 257.9, "area_um2": 56.6e3, "report": None},
              "core_area": {"width_um": 150.0, "height_um": 160.0, "area_um2": 24e3, "report": None},
              "macro": [["macro_gain_error", "Path gain mismatch", "pass", "0.43 % (at most 0.6) at ss"]],
              "runs": runs,
              "noise": noise, "offset": offset,
              "temperature": {corner: {float(temp): 45.0 for temp in datasheet.TEMPERATURES}
                              for corner in datasheet.CORNERS},
              "rows": rows, "plots": {name: Path(f"{name}.png") for name in ("codes", "frequency", "temperature")},
              "load": {"path": datasheet.LOAD_SWEEP}, "diagram": "in_i -> out", "changed": ["design/core.sp"],
              "signoff_command": "signoff", "sweep": (9.6, 9.3)}
    document = datasheet.write(inputs, tmp_path / "datasheet.md")
    assert "$" not in document and document.endswith(".\n")
    assert "| `en` | input | CMOS logic | 0 or vdd | high runs the IP, low powers it down |" in document
    assert "### Power-down\n" in document and "### Image-side select\n" in document
    assert "| Largest load capacitance on out |" in document
    assert "| load sweep | `make load-sweep` | `doc/results/load-sweep.csv` |" in document
    assert "Its checks that did not pass are faults (open).\nThese files have changed" in document
    assert "core sign-off" not in document
    assert "| macro_gain_error | Path gain mismatch | pass | 0.43 % (at most 0.6) at ss |" in document
    assert "The whole block is 219.5 by 257.9 um (56,600 um2)" in document


def macro_report(path, names):
    items = [{"name": name, "status": "pass", "text": f"{index} dB"} for index, name in enumerate(names)]
    path.write_text(json.dumps({"checks": {"spec": {"items": items}}}))
    return path


def test_macro_lines_take_every_whole_block_row_in_order(tmp_path):
    report = macro_report(tmp_path / "report.json", reversed(datasheet.MACRO_ROWS))
    rows = {name: {"about": f"about {name}"} for name in datasheet.MACRO_ROWS}
    lines = datasheet.macro_lines(report, rows)
    assert [line[0] for line in lines] == datasheet.MACRO_ROWS
    assert lines[0][1] == "about macro_irr_trimmed" and lines[0][3] == "3 dB"


def test_macro_lines_fail_on_a_missing_row_or_report(tmp_path):
    rows = {name: {"about": name} for name in datasheet.MACRO_ROWS}
    report = macro_report(tmp_path / "report.json", datasheet.MACRO_ROWS[1:])
    with pytest.raises(DatasheetError, match="no spec row macro_irr_trimmed"):
        datasheet.macro_lines(report, rows)
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.macro_lines(tmp_path / "absent.json", rows)


def test_cmos_pin_table_gives_the_pull_down_current(tmp_path):
    signoff = datasheet.SignoffFigures(write_signoff_case(tmp_path / "signoff", case_points()), SPEC_FILES)
    lines = datasheet.cmos_lines(signoff)
    assert [line[0] for line in lines] == ["`en`", "`trim0` to `trim4`", "`side`"]
    assert lines[0][3] == "1.10 uA at tt, 0.68 (ss) to 1.78 (ff) (the pull-down)"
    assert "pulled to vss" in lines[0][2]
