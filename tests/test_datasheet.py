import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from rakwa import bench, datasheet
from rakwa.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
MODEL_CASE = CASES / "model_results.json"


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
    wanted = re.compile(r"^(xdut|cload|rload|rs[iq]|rvcm|ribias|cibias|rtrim\d)\b")
    return [line for line in bench.circuit(corner, "x").splitlines() if wanted.match(line)]


def normal(line: str) -> tuple:
    """Words of a netlist line, with numbers as values, so that 1k and 1000 are the same."""
    words = []
    for word in line.lower().split():
        try:
            words.append(datasheet.spice_number(word))
        except DatasheetError:
            words.append(word)
    return tuple(words)


@pytest.mark.parametrize("deck", ["noise.sp", "offset.sp"])
def test_decks_carry_the_bench_circuit(tmp_path, deck):
    text = {normal(line) for line in (ROOT / "benches" / deck).read_text().splitlines()}
    lines = bench_lines(tmp_path)
    assert len(lines) == 13
    assert [line for line in lines if normal(line) not in text] == []


def test_noise_sweep_has_1_mhz_at_the_printed_index():
    text = (ROOT / "benches" / "noise.sp").read_text()
    points, start, stop = re.search(r"noise v\(out\) vsi lin (\d+) (\S+) (\S+)", text).groups()
    index = int(re.search(r"noise_1mhz_nv = 1e9 \* onoise_spectrum\[(\d+)\]", text)[1])
    freq = np.linspace(datasheet.spice_number(start), datasheet.spice_number(stop), int(points))
    assert freq[index] == pytest.approx(1e6)
    assert (freq[0], freq[-1]) == (datasheet.NOISE_LOW, datasheet.NOISE_HIGH)
