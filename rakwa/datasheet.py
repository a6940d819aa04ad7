import argparse
import csv
import hashlib
import json
import math
import os
import re
import shlex
import statistics
import subprocess
import sys
import tomllib
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from rakwa import bench, phasor, spice, trim

ROOT = bench.ROOT
CONFIG = Path("signoff/rakwa.toml")
LIMITS = Path("signoff/rakwa.limits.toml")
SIGNOFF_RUN = Path("build/signoff/rakwa")
CORE_CONFIG = Path("signoff/core.toml")
CORE_REPORT = Path("build/signoff/core/report.json")
CORE_GDS = Path("build/layout/core.gds")
BLOCK_CONFIG = Path("signoff/macro.toml")
BLOCK_REPORT = Path("build/signoff/macro/report.json")
BLOCK_GDS = Path("build/layout/rakwa.gds")
BLOCK_LEF = Path("build/layout/rakwa.lef")
BLOCK_VERILOG = Path("design/rakwa.sv")
MACRO_ROWS = ["macro_irr_trimmed", "macro_gain_error", "macro_phase_trimmed", "macro_flatness"]
MODEL_RESULTS = Path("doc/results/model.json")
LOAD_SWEEP = Path("doc/results/load-sweep.csv")
LAYOUT_PICTURE = Path("doc/layout.png")
README = Path("README.md")
DESIGN_TOP = Path("design/rakwa.sp")
OUTPUT = Path("doc/datasheet.md")
PLOTS = Path("doc/datasheet")
RUNS = Path("build/datasheet")
SCRIPT = "rakwa/datasheet.py"
TEMPLATE = Path(__file__).with_name("datasheet_template.md")

CORNERS = ["tt", "ss", "ff"]
TYPICAL = "tt"
TEMPERATURES = ["-40", "-10", "27", "55", "85"]
NOISE_LOW = 0.5e6
NOISE_HIGH = 2e6
NOISE_RTOL = 0.01                  # own integral against ngspice's onoise_total
RESISTOR_TOLERANCE = 0.03
BOLTZMANN = 1.380649e-23
PICTURE_BYTES = 60_000
PICTURE_SIZE = (6.0, 4.0)          # inches at 100 dpi
SAME_DB = 0.1                      # own runs against the sign-off run at the same point
EXTRACTED_MARK = "* core, extracted by Magic"
EXTRACTED_CELL = re.compile(r"(?m)^\* (\S+), extracted by Magic")
LEAVES = {"control", "core", "feedback", "summer", "bias_tree", "side_select"}

MODEL_PARAMETERS = ["unity_gain_mhz", "a0_db", "r1_kohm", "c1_code0_pf", "c1_code31_pf", "c1_step_ff"]
MODEL_SWEEP = ["corner", "code", "draws", "freq_hz", "mean_db", "sigma_db", "low_3sigma_db"]
NOISE_FIGURES = ["idd_ua", "resistor_ohm", "noise_1mhz_nv", "noise_uv", "resistor_noise_nv"]
TRIM_FIGURES = ["code", "codes_below", "codes_above", "phase_deg", "irr_db", "gain_error_pct",
                "flatness_db", "phase_untrimmed_deg", "irr_untrimmed_db"]
CHANNEL_FIGURES = ["irr_db", "wanted_mv", "offset_mv", "idd_ua", "code"]
WAKE_FIGURES = ["wake_us", "off_feedthrough_mv"]
PIN_FIGURES = ["en_pin_ua", "trim_pin_na"]
LOAD_HEADER = ["load_pf", "corner", "temp_c", "pm_allpass_deg", "pm_buffer_deg", "pm_summer_deg"]
LOAD_MARGINS = {"pm_allpass_deg": "pm_allpass", "pm_buffer_deg": "pm_buffer", "pm_summer_deg": "pm_summer"}

PINS = {
    "in_i": ("input", "analog", "I path input, from the I mixer"),
    "in_q": ("input", "analog", "Q path input, from the Q mixer"),
    "vcm": ("input", "analog", "common-mode reference of the op-amps and the output"),
    "ibias": ("input", "current", "bias current, mirrored 1:1 to each op-amp"),
    "trim0": ("input", "static logic", "C1 bank bit 0 (LSB)"),
    "trim1": ("input", "static logic", "C1 bank bit 1"),
    "trim2": ("input", "static logic", "C1 bank bit 2"),
    "trim3": ("input", "static logic", "C1 bank bit 3"),
    "trim4": ("input", "static logic", "C1 bank bit 4 (MSB)"),
    "en": ("input", "CMOS logic", "high runs the IP, low powers it down"),
    "side": ("input", "CMOS logic", "low keeps the tone whose in_q leads in_i by 90 degrees (in_i = A cos wt, in_q = -A sin wt, the tone above the LO when LO_I = cos w_LO t and LO_Q = sin w_LO t), high keeps the tone whose in_q lags in_i by 90 degrees"),
    "out": ("output", "analog", "IF output with the image removed"),
    "vdd": ("supply", "power", "supply"),
    "vss": ("supply", "ground", "ground"),
}


class DatasheetError(Exception):
    """An input of the datasheet is missing, garbled or disagrees with another."""


# PICKING AND STATISTICS

def spread(points: Mapping[str, float], typical: str | None = None):
    """Least and greatest of the points with their places, and the typical point's value."""
    if not points:
        raise DatasheetError("no values to pick from")
    for place, value in points.items():
        if not math.isfinite(value):
            raise DatasheetError(f"value at {place} is not finite: {value}")
    least = min(points, key=lambda place: points[place])
    greatest = max(points, key=lambda place: points[place])
    if typical is not None and typical not in points:
        raise DatasheetError(f"no typical value at {typical}; there are {', '.join(points)}")
    return ((points[least], least), None if typical is None else points[typical],
            (points[greatest], greatest))


def mean_and_sigma(values) -> tuple[float, float]:
    values = [float(value) for value in values]
    if len(values) < 2:
        raise DatasheetError(f"{len(values)} values are too few for a sigma")
    if not all(math.isfinite(value) for value in values):
        raise DatasheetError("a value is not finite")
    return statistics.fmean(values), statistics.stdev(values)


# NOISE

def value_at(freq, values, point: float) -> float:
    freq = np.asarray(freq, dtype=float)
    index = int(np.argmin(abs(freq - point)))
    if abs(freq[index] - point) > 1e-6 * point:
        raise DatasheetError(f"the table has no point at {point:g} Hz")
    return float(np.asarray(values, dtype=float)[index])


def integrated_noise(freq, density, low: float = NOISE_LOW, high: float = NOISE_HIGH) -> float:
    """RMS of a noise density (per root hertz) from low to high, trapezoids on the power density."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 2:
        raise DatasheetError("the noise table needs two or more points of frequency and density")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise DatasheetError("the noise table holds NaN or infinite values")
    if np.any(np.diff(freq) <= 0):
        raise DatasheetError("the noise table's frequencies are not strictly increasing")
    if np.any(density < 0):
        raise DatasheetError("the noise table holds a negative density")
    inside = (freq >= low * (1 - 1e-6)) & (freq <= high * (1 + 1e-6))
    band = freq[inside]
    if len(band) < 2 or abs(band[0] - low) > 1e-6 * low or abs(band[-1] - high) > 1e-6 * high:
        raise DatasheetError(f"the noise table does not have points at both {low:g} and {high:g} Hz")
    power = density[inside] ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(band))))


def thermal_density(resistance: float, temp_c: float) -> float:
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * resistance)


def resistor_noise_ratio(density: float, resistance: float, temp_c: float,
                         tolerance: float = RESISTOR_TOLERANCE) -> float:
    """Noise of the lone resistor unit over sqrt(4kTR); fails unless it is within tolerance of 1."""
    if not (math.isfinite(density) and math.isfinite(resistance)) or resistance <= 0:
        raise DatasheetError(f"resistor check cannot run: density {density}, resistance {resistance}")
    ratio = density / thermal_density(resistance, temp_c)
    if abs(ratio - 1) > tolerance:
        raise DatasheetError(
            f"the lone rppd unit makes {ratio:.4f} times the noise of sqrt(4kTR) at {temp_c:g} C "
            f"(R = {resistance:.6g} ohm), outside {tolerance:.0%}, so the resistors of the noise run "
            f"cannot be trusted")
    return ratio


# READERS

def read_text(path: Path, what: str) -> str:
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{what} {path} cannot be read: {error.strerror}") from error


def read_json(path: Path, what: str) -> dict:
    try:
        data = json.loads(read_text(path, what))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{what} {path} is not JSON: {error}") from error
    if not isinstance(data, dict):
        raise DatasheetError(f"{what} {path} does not hold an object")
    return data


def log_figures(path: Path, names: list[str]) -> dict[str, float]:
    text = read_text(path, "run log")
    try:
        return spice.figures(text, names)
    except spice.SimulationError as error:
        raise DatasheetError(f"{path}: {error}") from error


def read_report(folder: Path) -> dict:
    path = folder / "report.json"
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run `make test` (or `signoff run {CONFIG}`) first")
    report = read_json(path, "sign-off report")
    for key in ("verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
    return report


def read_values(path: Path) -> dict[str, dict[str, float]]:
    """values.csv of a sign-off run as row -> place -> value; a repeated place keeps every value."""
    text = read_text(path, "sign-off values")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path} does not start with the header row,where,value,unit,netlist")
    rows: dict[str, dict[str, float]] = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path} line {number} has {len(fields)} fields, not 5")
        name, where, value = fields[:3]
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path} line {number}: {value!r} is not finite")
        places = rows.setdefault(name, {})
        key = where
        while key in places:
            key += "'"
        places[key] = number_value
    return rows


def read_table_status(path: Path) -> dict[str, str]:
    """Status column of table.md, keyed by the row's about text."""
    text = read_text(path, "sign-off table")
    status = {}
    for line in text.splitlines()[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: cannot read the line {line!r}")
        status[cells[0].replace(r"\|", "|")] = cells[7]
    if not status:
        raise DatasheetError(f"{path} has no rows")
    return status


def read_spec(paths) -> tuple[dict[str, dict], dict[str, dict]]:
    """[[spec]] rows and [[corner]] entries of the locked limits and of the project's own configuration."""
    rows: dict[str, dict] = {}
    corners: dict[str, dict] = {}
    for path in paths:
        try:
            data = tomllib.loads(read_text(path, "specification rows"))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path} is not TOML: {error}") from error
        for key, found in (("spec", rows), ("corner", corners)):
            for entry in data.get(key, []):
                if entry.get("name") in found:
                    raise DatasheetError(f"{path} names the {key} {entry.get('name')} a second time")
                found[entry.get("name")] = entry
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise DatasheetError(f"{', '.join(map(str, paths))} define no corner {', '.join(missing)}")
    return rows, corners


def read_codes(path: Path) -> dict[int, dict[str, float]]:
    text = read_text(path, "code table")
    lines = [line.split(",") for line in text.splitlines() if line.strip()]
    header = ["code", "phase_deg", "gain_error_pct", "irr_db", "picked"]
    if not lines or lines[0] != header:
        raise DatasheetError(f"{path} does not start with the header {','.join(header)}")
    table = {}
    for number, fields in enumerate(lines[1:], start=2):
        try:
            code, phase, gain, irr, picked = fields
            table[int(code)] = {"phase_deg": float(phase), "gain_error_pct": float(gain),
                                "irr_db": float(irr), "picked": int(picked)}
        except ValueError:
            raise DatasheetError(f"{path} line {number} cannot be read: {','.join(fields)}") from None
    if sorted(table) != list(range(2 ** bench.BITS)):
        raise DatasheetError(f"{path} does not hold every code 0 to {2 ** bench.BITS - 1} once")
    picked = [code for code, row in table.items() if row["picked"] == 1]
    if len(picked) != 1:
        raise DatasheetError(f"{path} marks {len(picked)} codes as picked, not one")
    return table


def read_load_sweep(path: Path, limits: Mapping[str, float]) -> dict:
    """Largest swept load with every phase margin at its limit, at every corner and temperature.

    limits holds the least margin of each column. A load counts only if every smaller swept load passes too.
    """
    lines = [line for line in read_text(path, "load sweep").splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split(",") != LOAD_HEADER:
        raise DatasheetError(f"{path} does not start with the header {','.join(LOAD_HEADER)}")
    margins: dict[float, dict[tuple[str, float], dict[str, float]]] = {}
    for number, line in enumerate(lines[1:], start=2):
        try:
            load, corner, temp, *numbers = line.split(",")
            load, point = float(load), (corner, float(temp))
            found = dict(zip(LOAD_HEADER[3:], map(float, numbers), strict=True))
        except ValueError:
            raise DatasheetError(f"{path} line {number} cannot be read: {line}") from None
        if not all(math.isfinite(value) for value in [load, point[1], *found.values()]):
            raise DatasheetError(f"{path} line {number} is not finite: {line}")
        if point in margins.setdefault(load, {}):
            raise DatasheetError(f"{path} has {load:g} pF at {corner} and {point[1]:g} C twice")
        margins[load][point] = found
    if not margins:
        raise DatasheetError(f"{path} holds no load")

    places = set().union(*margins.values())
    for load, points in margins.items():
        absent = [corner for corner in CORNERS if corner not in {place[0] for place in points}]
        if absent:
            raise DatasheetError(f"{path} has no run at {load:g} pF and corner {', '.join(absent)}")
        if set(points) != places:
            missing = sorted(places - set(points))
            raise DatasheetError(f"{path} has no run at {load:g} pF and {missing[0][0]}, {missing[0][1]:g} C")

    largest = None
    for load in sorted(margins):
        if any(value < limits[column] for values in margins[load].values() for column, value in values.items()):
            break
        largest = load
    if largest is None:
        raise DatasheetError(f"no load in {path} keeps every phase margin at its limit")
    return {"load_pf": largest, "corners": sorted({place[0] for place in places}, key=corner_order),
            "temps": sorted({place[1] for place in places}), "limits": dict(limits), "path": Path(path)}


def corner_order(name: str) -> tuple[int, str]:
    return (CORNERS.index(name) if name in CORNERS else len(CORNERS), name)


def read_model(path: Path) -> dict:
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run `make model` first")
    data = read_json(path, "model results")

    def need(mapping, key, where):
        if not isinstance(mapping, dict) or key not in mapping:
            raise DatasheetError(f"{path} has no {where}{key}: run `make model` again")
        return mapping[key]

    def number(value, where):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{path}: {where} is not a number: {value!r}")
        return float(value)

    model = {"generated_by": need(data, "generated_by", ""), "corners": {}, "irr_sweep": {}}
    corners = need(data, "corners", "")
    for name in CORNERS:
        corner = need(corners, name, "corners.")
        parameters = need(corner, "parameters", f"corners.{name}.")
        model["corners"][name] = {
            "phase_delta_deg": number(need(corner, "phase_delta_deg", f"corners.{name}."),
                                      f"corners.{name}.phase_delta_deg"),
            "code": int(number(need(corner, "code", f"corners.{name}."), f"corners.{name}.code")),
            "parameters": {key: number(need(parameters, key, f"corners.{name}.parameters."),
                                       f"corners.{name}.parameters.{key}") for key in MODEL_PARAMETERS},
        }
    sweep = need(data, "irr_sweep", "")
    for key in MODEL_SWEEP:
        need(sweep, key, "irr_sweep.")
    curves = {}
    for key in ("freq_hz", "mean_db", "sigma_db", "low_3sigma_db"):
        values = sweep[key]
        if not isinstance(values, list) or len(values) < 2:
            raise DatasheetError(f"{path}: irr_sweep.{key} is not a list of two or more numbers")
        curves[key] = np.array([number(value, f"irr_sweep.{key}") for value in values])
    if len({len(values) for values in curves.values()}) != 1:
        raise DatasheetError(f"{path}: the irr_sweep lists differ in length")
    model["irr_sweep"] = {"corner": str(sweep["corner"]),
                          "code": int(number(sweep["code"], "irr_sweep.code")),
                          "draws": int(number(sweep["draws"], "irr_sweep.draws")), **curves}
    return model


def netlist_of(folder: Path) -> str:
    """How a run simulated the design, from the cells that signoff gave it."""
    text = read_text(Path(folder) / "cells.spice", "run netlist")
    cells = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    extracted = set(EXTRACTED_CELL.findall(text))
    if "rakwa" in extracted:
        return "extracted whole block"
    if LEAVES <= extracted:
        return "extracted leaves"
    if "core" in extracted:
        return "extracted core"
    if cells == ["opamp"]:
        return "op-amp schematic"
    if not cells:
        raise DatasheetError(f"{folder}/cells.spice defines no cell")
    return "schematic"


def run_folder(runs: Path, bench_name: str, where: str) -> Path:
    folder = runs / "spec" / bench_name / re.sub(r"[^\w.+-]", "_", where)
    if not folder.is_dir():
        raise DatasheetError(f"run folder {folder} is missing")
    return folder


def temperature_folders(runs: Path, bench_name: str) -> dict[tuple[str, float], Path]:
    found = {}
    for folder in sorted((runs / "spec" / bench_name).glob("*_temp_*")):
        match = re.fullmatch(r"(\w+?)_temp_(-?\d+(?:\.\d*)?)", folder.name)
        if match:
            found[(match[1], float(match[2]))] = folder
    return found


def sample_folders(runs: Path, bench_name: str, corner: str = TYPICAL) -> list[Path]:
    folders = list((runs / "spec" / bench_name).glob(f"{corner}_sample_*"))
    return sorted(folders, key=lambda folder: int(folder.name.rsplit("_", 1)[1]))


def deck_temperature(deck: Path) -> float:
    match = re.search(r"(?im)^\.temp\s+(\S+)", read_text(deck, "run deck"))
    if not match:
        raise DatasheetError(f"{deck} sets no .temp")
    return float(match[1])


def check_solver(log: Path) -> None:
    """Every analysis of the run must use Sparse, because KLU gives wrong .noise results."""
    solvers = re.findall(r"Using (\S+).* as Direct Linear Solver", read_text(log, "run log"))
    if not solvers:
        raise DatasheetError(f"{log} does not say which linear solver ran")
    if any(solver.upper() != "SPARSE" for solver in solvers):
        raise DatasheetError(f"{log} ran with {', '.join(sorted(set(solvers)))}, not Sparse")


def drawn_area(gds: Path, report: Path, top: str) -> dict:
    if not gds.exists():
        raise DatasheetError(f"{gds} is missing: run `make layout` first")
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout(); layout.read(sys.argv[1])\n"
              "tops = layout.top_cells()\n"
              "box = tops[0].dbbox()\n"
              "print(len(tops), tops[0].name, box.width(), box.height())\n")
    python = os.environ.get("PYTHON_EXE") or sys.executable
    result = subprocess.run([python, "-c", script, str(gds)], capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"KLayout's Python module could not read {gds}: {result.stderr.strip()[-300:]}")
    try:
        count, name, width, height = result.stdout.split()
        width, height = float(width), float(height)
    except ValueError:
        raise DatasheetError(f"cannot read the size of {gds}: {result.stdout.strip()!r}") from None
    if int(count) != 1 or name != top:
        raise DatasheetError(f"{gds} should have the one top cell {top}, not {count} starting with {name}")
    area = {"width_um": width, "height_um": height, "area_um2": width * height, "report": None}
    if report.exists():
        figure = read_json(report, f"{top} sign-off report").get("figures", {}).get(f"{top}.area_um2")
        if figure is not None:
            if abs(figure - area["area_um2"]) > 1e-3 * figure:
                raise DatasheetError(f"{gds} has {area['area_um2']:.1f} um2 but {report} gives "
                                     f"{figure:.1f} um2: run `make test` again")
            area["report"] = figure
    return area


def top_pins(path: Path) -> list[str]:
    match = re.search(r"(?im)^\.subckt\s+rakwa\s+(.*)$", read_text(path, "top level"))
    if not match:
        raise DatasheetError(f"{path} has no .subckt rakwa line")
    return match[1].split()


def block_diagram(path: Path) -> str:
    for block in re.findall(r"(?ms)^```\n(.*?)^```", read_text(path, "README")):
        if "in_i" in block and "out" in block and "trim" in block:
            return block.rstrip("\n")
    raise DatasheetError(f"{path} has no block diagram")


def deck_value(text: str, pattern: str, where: Path) -> str:
    match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise DatasheetError(f"{where} has no line matching {pattern!r}")
    return match[1]


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text: str) -> float:
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise DatasheetError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SPICE_SCALE.get(match[2] or "", 1.0)


def changed_inputs(report: dict) -> list[str]:
    """Project files that the sign-off run read and that have changed since; build outputs are left out."""
    changed = []
    for name, digest in sorted(report["inputs"].items()):
        if name.startswith("build/"):
            continue
        path = Path(name)
        if not path.exists() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


# OWN RUNS

@dataclass(frozen=True)
class OwnRun:
    label: str
    arguments: tuple[str, ...]
    folder: Path

    def command(self, signoff: str = "signoff") -> str:
        return shlex.join([signoff, *self.arguments])


def own_runs(config: Path, samples: int, jobs: int) -> dict[str, OwnRun]:
    def sim(label, *words):
        folder = RUNS / label
        return OwnRun(label, ("sim", str(config), *words, "-j", str(jobs), "--out", str(folder)), folder)

    return {
        "noise": sim("noise", "noise", "--corner", TYPICAL),
        "offset": sim("offset", "offset", "--corner", TYPICAL, "--samples", str(samples)),
        "temperature": sim("temperature", "trim", "--corner", ",".join(CORNERS),
                           "--at", "temp=" + ",".join(TEMPERATURES), "--samples", "0"),
    }


def check_config(config: Path) -> None:
    try:
        data = tomllib.loads(read_text(config, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{config} is not TOML: {error}") from error
    names = {entry.get("name") for entry in data.get("bench", [])}
    for name in ("trim", "noise", "offset"):
        if name not in names:
            raise DatasheetError(f"{config} has no [[bench]] named {name}; the datasheet needs "
                                 f"benches/noise.sp and benches/offset.sp as benches noise and offset")


def run_own(run: OwnRun, signoff: str) -> None:
    # signoff sim exits non-zero on a failed run and on an unmet row, and either stops the datasheet.
    log = run.folder.with_suffix(".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    print(f"datasheet: {run.command(signoff)}", flush=True)
    with open(log, "w") as stream:
        stream.write(run.command(signoff) + "\n")
        stream.flush()
        status = subprocess.run([signoff, *run.arguments], cwd=ROOT, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        lines = [line for line in read_text(log, "run output").splitlines() if line.strip()]
        raise DatasheetError(f"`{run.command(signoff)}` exited with {status}: {lines[-1] if lines else ''} "
                             f"(see {log})")


# FIGURES FROM THE SIGN-OFF RUN

@dataclass
class Row:
    parameter: str
    conditions: str
    unit: str
    digits: int
    minimum: tuple[float, str] | None
    typical: float | None
    maximum: tuple[float, str] | None
    limit: str
    netlist: str
    run: str
    status: str = ""


def place_words(where: str) -> str:
    """'tt temp=85' as 'tt, 85 C' and 'tt sample 26' as 'tt, sample 26'."""
    where = where.rstrip("'")
    corner = where.split()[0].rstrip(",")
    temp = re.search(r"temp=(-?[\d.]+)", where)
    sample = re.search(r"sample (\d+)", where)
    if temp:
        return f"{corner}, {float(temp[1]):g} C"
    if sample:
        return f"{corner}, sample {sample[1]}"
    return corner


def limit_words(row: dict, offset: float = 0.0) -> str:
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low - offset:g} to {high - offset:g}"
    if low is not None:
        return f"at least {low - offset:g}"
    if high is not None:
        return f"at most {high - offset:g}"
    return ""


class SignoffFigures:
    """Everything that the datasheet takes from one sign-off run, read at once.

    The sign-off folder is emptied by every new `signoff run`, which may start while the
    datasheet's own runs take their minutes, so nothing is read from it later and
    unchanged() must hold before the datasheet is written.
    """

    def __init__(self, runs: Path, spec_files=(LIMITS, CONFIG)):
        self.runs = runs
        self.report = read_report(runs)
        self.digest = hashlib.sha256((runs / "report.json").read_bytes()).hexdigest()
        self.values = read_values(runs / "spec" / "values.csv")
        self.status = read_table_status(runs / "spec" / "table.md")
        self.rows, self.corners = read_spec(spec_files)
        self.netlists = {(folder.parent.name, folder.name): netlist_of(folder)
                         for folder in sorted((runs / "spec").glob("*/*")) if folder.is_dir()}
        self.trim = {corner: log_figures(run_folder(runs, "trim", f"{corner} temp=27") / "command.log",
                                         TRIM_FIGURES) for corner in CORNERS}
        self.channel = {corner: log_figures(run_folder(runs, "channel", corner) / "command.log",
                                            CHANNEL_FIGURES) for corner in CORNERS}
        self.codes = {corner: read_codes(run_folder(runs, "trim", f"{corner} temp=27") / "codes.csv")
                      for corner in CORNERS}
        self.wake = {corner: {**log_figures(run_folder(runs, "wake", corner) / "post.log", WAKE_FIGURES),
                              **log_figures(run_folder(runs, "wake", corner) / "run.log", PIN_FIGURES)}
                     for corner in CORNERS}
        folders = sample_folders(runs, "trim")
        if not folders:
            raise DatasheetError(f"{runs}/spec/trim has no mismatch samples")
        self.gain = [log_figures(folder / "command.log", ["gain_error_pct"])["gain_error_pct"]
                     for folder in folders]
        self.temperature = {point: log_figures(folder / "command.log", ["irr_db"])["irr_db"]
                            for point, folder in temperature_folders(runs, "trim").items()}
        typical = run_folder(runs, "trim", "tt temp=27")
        self.code = int(self.trim[TYPICAL]["code"])
        self.sweep = transistor_sweep(typical, self.code)
        self.circuit = bench_circuit(typical / "trim.sp")

    def unchanged(self) -> None:
        path = self.runs / "report.json"
        if not path.exists() or hashlib.sha256(path.read_bytes()).hexdigest() != self.digest:
            raise DatasheetError(f"a new sign-off run replaced {self.runs} while the datasheet was built: "
                                 f"run `make datasheet` again once it has finished")

    def points(self, name: str) -> dict[str, float]:
        if name not in self.values:
            raise DatasheetError(f"{self.runs}/spec/values.csv has no row {name}")
        return self.values[name]

    def netlist(self, bench_name: str, places) -> str:
        words = set()
        for where in places:
            key = (bench_name, re.sub(r"[^\w.+-]", "_", where.rstrip("'")))
            if key not in self.netlists:
                raise DatasheetError(f"run folder {self.runs}/spec/{key[0]}/{key[1]} is missing")
            words.add(self.netlists[key])
        if len(words) != 1:
            raise DatasheetError(f"bench {bench_name} ran on {', '.join(sorted(words))} at different places")
        return words.pop()

    def row_status(self, name: str) -> str:
        about = self.rows[name].get("about", name)
        if about not in self.status:
            raise DatasheetError(f"{self.runs}/spec/table.md has no row '{about}'")
        words = self.status[about]
        # signoff words every row of kind models as met on the schematic, whatever the netlist.
        return words.replace(" on the schematic", "")

    def spec_row(self, name: str, parameter: str, conditions: str, digits: int, bench_name: str,
                 typical: str | None = "tt temp=27", also=(), offset: float = 0.0) -> Row:
        points = {where: value - offset for where, value in self.points(name).items()}
        for extra in also:
            points.update({where: value - offset for where, value in self.points(extra).items()})
        if typical == "mean":
            least, _, greatest = spread(points)
            typ = statistics.fmean(points.values())
        else:
            least, typ, greatest = spread(points, typical)
        row = self.rows[name]
        return Row(parameter, conditions, row.get("unit", ""), digits,
                   (least[0], place_words(least[1])), typ, (greatest[0], place_words(greatest[1])),
                   limit_words(row, offset), self.netlist(bench_name, points), "sign-off",
                   self.row_status(name))


def corner_row(parameter, conditions, unit, digits, points: dict[str, float], limit, netlist, run,
               status="") -> Row:
    least, typ, greatest = spread(points, TYPICAL)
    return Row(parameter, conditions, unit, digits, (least[0], least[1]), typ, (greatest[0], greatest[1]),
               limit, netlist, run, status)


def statistic_row(parameter, conditions, unit, digits, values, limit, netlist, run, status="") -> Row:
    mean, sigma = mean_and_sigma(values)
    return Row(parameter, conditions, unit, digits, (mean - 3 * sigma, "mean - 3 sigma"), mean,
               (mean + 3 * sigma, "mean + 3 sigma"), limit, netlist, run, status)


def check_one_run(signoff: SignoffFigures) -> None:
    """The logs, the code tables and values.csv must come from the one sign-off run."""
    for corner in CORNERS:
        if abs(signoff.trim[corner]["phase_deg"] - signoff.points("phase_trimmed")[f"{corner} temp=27"]) > 1e-3:
            raise DatasheetError(f"the trim log at {corner} and values.csv disagree on the trimmed phase")
        if signoff.codes[corner][int(signoff.trim[corner]["code"])]["picked"] != 1:
            raise DatasheetError(f"codes.csv at {corner} did not mark the code that the trim log gives")

    mean, sigma = mean_and_sigma(signoff.gain)
    reported = sorted(signoff.points("gain_mismatch").values())
    bounds = [mean - 3 * sigma, mean + 3 * sigma]
    if len(reported) != 2 or max(abs(a - b) for a, b in zip(reported, bounds)) > 1e-6:
        raise DatasheetError("the gain mismatch of the trim samples disagrees with values.csv")

    if abs(signoff.channel[TYPICAL]["idd_ua"] - signoff.points("supply_current")["tt"]) > 1e-3:
        raise DatasheetError("the channel log at tt and values.csv disagree on the supply current")

    every, typical = signoff.points("idd_off").get("tt"), signoff.points("idd_off_typical").get("tt")
    if every is None or typical is None or abs(every - typical) > 1e-6 * max(abs(every), 1.0):
        raise DatasheetError(f"values.csv gives idd_off {every} and idd_off_typical {typical} at tt, "
                             f"which must be the one figure")


def phase_rows(signoff: SignoffFigures) -> list[Row]:
    trim_logs = signoff.trim
    trim_net = signoff.netlist("trim", [f"{corner} temp=27" for corner in CORNERS])
    gain = signoff.gain
    untrimmed_phase = {corner: trim_logs[corner]["phase_untrimmed_deg"] - 90 for corner in CORNERS}
    untrimmed_irr = {corner: trim_logs[corner]["irr_untrimmed_db"] for corner in CORNERS}
    return [
        corner_row("I/Q phase error before trim", f"27 C, code {bench.TYPICAL_CODE}", "deg", 2,
                   untrimmed_phase, "", trim_net, "sign-off"),
        corner_row("Image rejection before trim", f"27 C, code {bench.TYPICAL_CODE}", "dB", 1,
                   untrimmed_irr, "", trim_net, "sign-off"),
        signoff.spec_row("phase_trimmed", "I/Q phase error after trim", "27 C, code picked at 27 C", 2,
                         "trim", offset=90.0),
        signoff.spec_row("irr_trimmed", "Image rejection after trim", "27 C, code picked at 27 C", 1, "trim"),
        signoff.spec_row("irr_temperature", "Image rejection over temperature",
                         "-40, 27 and 85 C, code picked at 27 C", 1, "trim", also=["irr_trimmed"]),
        statistic_row("Path gain mismatch", f"27 C, tt, {len(gain)} mismatch samples", "%", 3, gain,
                      limit_words(signoff.rows["gain_mismatch"]) + " (mean and 3 sigma)", trim_net,
                      "sign-off", signoff.row_status("gain_mismatch")),
        signoff.spec_row("irr_mismatch", "Image rejection over mismatch (stretch)",
                         f"27 C, tt, {len(gain)} mismatch samples, least, mean and greatest", 1, "trim",
                         typical="mean"),
        signoff.spec_row("ratio_flatness", "All-pass to buffer magnitude ratio flatness",
                         "0.5 to 2 MHz, -40, 27 and 85 C", 3, "trim"),
    ]


def opamp_rows(signoff: SignoffFigures, load: dict) -> list[Row]:
    return [
        signoff.spec_row("pm_allpass", "All-pass op-amp phase margin", "in place, -40, 27 and 85 C", 1, "stability"),
        signoff.spec_row("pm_buffer", "Buffer op-amp phase margin", "in place, -40, 27 and 85 C", 1, "stability"),
        signoff.spec_row("pm_summer", "Summer op-amp phase margin", "in place, -40, 27 and 85 C", 1, "stability"),
        load_row(load),
        signoff.spec_row("opamp_gbw", "Op-amp gain-bandwidth product", "summer load, -40, 27 and 85 C", 1, "opamp"),
        signoff.spec_row("tail_saturation", "Op-amp tail margin", "0.41 V common mode, corner temperature",
                         0, "opamp", typical="tt"),
    ]


def channel_rows(signoff: SignoffFigures, offset: dict) -> list[Row]:
    channel_logs = signoff.channel
    channel_net = signoff.netlist("channel", CORNERS)
    idd = {corner: channel_logs[corner]["idd_ua"] for corner in CORNERS}
    return [
        signoff.spec_row("function_corners", "Image rejection, wanted and image tones",
                         f"{bench.TONE_V * 1e3:g} mV tones, corner temperature, code picked at 27 C", 1,
                         "channel", typical="tt"),
        corner_row("Supply current", "en high, bias reference included, corner temperature", "uA", 0, idd,
                   limit_words(signoff.rows["supply_current"]) + " at tt", channel_net, "sign-off",
                   signoff.row_status("supply_current")),
        corner_row("Output offset, no mismatch", "code picked at 27 C, transient mean", "mV", 2,
                   {corner: channel_logs[corner]["offset_mv"] for corner in CORNERS}, "", channel_net,
                   "sign-off"),
        statistic_row("Output offset over mismatch", f"tt, 27 C, code {bench.TYPICAL_CODE}, "
                      f"{len(offset['values'])} samples, operating point", "mV", 2, offset["values"], "",
                      offset["netlist"], "offset"),
    ]


def trim_rows(signoff: SignoffFigures, model: dict) -> list[Row]:
    codes = signoff.codes
    trim_net = signoff.netlist("trim", [f"{corner} temp=27" for corner in CORNERS])
    first = {corner: codes[corner][0]["phase_deg"] for corner in CORNERS}
    last = {corner: codes[corner][2 ** bench.BITS - 1]["phase_deg"] for corner in CORNERS}
    step = {corner: (last[corner] - first[corner]) / (2 ** bench.BITS - 1) for corner in CORNERS}
    span = {corner: trim_span(codes[corner]) for corner in CORNERS}
    parameters = {corner: model["corners"][corner]["parameters"] for corner in CORNERS}
    return [
        corner_row("I/Q phase at code 0", "1 MHz, 27 C", "deg", 2, first, "", trim_net, "sign-off"),
        corner_row("I/Q phase at code 31", "1 MHz, 27 C", "deg", 2, last, "", trim_net, "sign-off"),
        corner_row("Mean phase step", "1 MHz, 27 C, code 0 to 31", "deg", 3, step, "", trim_net, "sign-off"),
        corner_row("R1C1 error that code 0 nulls", "1 MHz, 27 C, relative to the corner's R1C1", "%", 1,
                   {corner: span[corner][0] for corner in CORNERS}, "", trim_net, "sign-off"),
        corner_row("R1C1 error that code 31 nulls", "1 MHz, 27 C, relative to the corner's R1C1", "%", 1,
                   {corner: span[corner][1] for corner in CORNERS}, "", trim_net, "sign-off"),
        corner_row("Mean R1C1 step", "1 MHz, 27 C, code 0 to 31, geometric mean", "%", 2,
                   {corner: span[corner][2] for corner in CORNERS}, "", trim_net, "sign-off"),
        corner_row("C1 at code 0", "fitted", "pF", 3,
                   {corner: parameters[corner]["c1_code0_pf"] for corner in CORNERS}, "", "model", "model"),
        corner_row("C1 at code 31", "fitted", "pF", 3,
                   {corner: parameters[corner]["c1_code31_pf"] for corner in CORNERS}, "", "model", "model"),
        corner_row("C1 step", "fitted", "fF", 2,
                   {corner: parameters[corner]["c1_step_ff"] for corner in CORNERS}, "", "model", "model"),
        corner_row("Model against transistors, I/Q phase", "1 MHz, all 32 codes, corner temperature", "deg", 3,
                   {corner: model["corners"][corner]["phase_delta_deg"] for corner in CORNERS},
                   limit_words(signoff.rows["model_agreement"]), "model", "model",
                   signoff.row_status("model_agreement")),
    ]


def power_down_rows(signoff: SignoffFigures) -> list[Row]:
    return [
        signoff.spec_row("idd_off", "Supply current from vdd, powered down",
                         "en low, bias generator on, corner temperature", 1, "off", typical="tt"),
        signoff.spec_row("idd_off_typical", "Supply current from vdd, powered down, at typical",
                         "en low, bias generator on, tt, 27 C", 1, "off", typical="tt"),
        signoff.spec_row("wake", "Wake-up time", "en rising until every whole-cycle amplitude of out stays "
                         "within 1% of its final value, corner temperature", 2, "wake", typical="tt"),
    ]


def pin_rows(signoff: SignoffFigures) -> list[Row]:
    feedthrough = {corner: signoff.wake[corner]["off_feedthrough_mv"] for corner in CORNERS}
    return [
        corner_row("Tone at out, powered down", f"en low, {bench.TONE_V * 1e3:g} mV wanted and image tones on "
                   "in_i and in_q as in the wake-up run, 1 MHz amplitude over the off window, corner temperature",
                   "mV", 2, feedthrough, "", signoff.netlist("wake", CORNERS), "sign-off"),
        signoff.spec_row("pins_midrail_off", "Supply current from vdd, powered down, pins at mid-rail",
                         "en low, trim0 to trim4 and side at vdd/2, corner temperature", 1, "pins", typical="tt"),
        signoff.spec_row("pins_midrail_on", "Supply current, pins at mid-rail",
                         "en high, trim0 to trim4 and side at vdd/2, bias reference included, corner temperature",
                         0, "pins", typical="tt"),
        signoff.spec_row("en_open", "Supply current from vdd, en open",
                         "en let go from vdd/2, 100 us later, other pins driven, corner temperature", 1, "pins",
                         typical="tt"),
    ]


def side_rows(signoff: SignoffFigures) -> list[Row]:
    return [
        signoff.spec_row("irr_side_high", "Image rejection after trim, side high",
                         "27 C, code picked at 27 C, tone below the LO kept", 1, "trim"),
        signoff.spec_row("function_side_high", "Image rejection, side high, wanted and image tones",
                         f"{bench.TONE_V * 1e3:g} mV tones exchanged, tt, 27 C, code picked at 27 C", 1,
                         "channel", typical="tt"),
        signoff.spec_row("side_switch_ohm", "Side-select route on-resistance",
                         "each route at 0.27 and 0.43 V, corner temperature", 1, "side_switch", typical="tt"),
        signoff.spec_row("side_switch_off", "Side-select route off resistance",
                         "each route that is off, at 0.27 and 0.43 V, corner temperature", 0, "side_switch",
                         typical="tt"),
    ]


def trim_span(table: Mapping[int, Mapping[str, float]]) -> tuple[float, float, float]:
    """R1C1 errors in percent that code 0 and the last code null, and the mean step per code.

    At code k the all-pass runs at w R1 C1 = x_k, and a part whose R1C1 is (1 + e) times
    the corner's is trimmed by the code with (1 + e) x_k = 1.
    """
    last = 2 ** bench.BITS - 1
    scale = []
    for code in (0, last):
        phase = table[code]["phase_deg"]
        if not 0 < phase < 180:
            raise DatasheetError(f"the I/Q phase at code {code} is {phase:g} deg, outside 0 to 180")
        # The I/Q phase is 180 degrees less the all-pass lag 2 atan(w R1 C1), so x is
        # tan(90 - phase / 2), the reciprocal of tan(phase / 2).
        scale.append(math.tan(math.radians(90 - phase / 2)))
    if scale[1] <= scale[0]:
        raise DatasheetError(f"the I/Q phase does not fall from code 0 to code {last}, so the bank has no span")
    return 100 * (1 / scale[0] - 1), 100 * (1 / scale[1] - 1), 100 * ((scale[1] / scale[0]) ** (1 / last) - 1)


def margin_limits(rows: Mapping[str, dict]) -> dict[str, float]:
    """Least phase margin of each load sweep column, from the specification row of that op-amp."""
    limits = {}
    for column, name in LOAD_MARGINS.items():
        if name not in rows or rows[name].get("min") is None:
            raise DatasheetError(f"the specification has no least value for {name}")
        limits[column] = float(rows[name]["min"])
    return limits


def load_row(load: dict) -> Row:
    limits = sorted(set(load["limits"].values()))
    limit = f"{limits[0]:g}" if len(limits) == 1 else f"{limits[0]:g} to {limits[-1]:g}"
    temps = [f"{temp:g}" for temp in load["temps"]]
    temp_words = f"{', '.join(temps[:-1])} and {temps[-1]}" if len(temps) > 1 else temps[0]
    conditions = (f"stability bench over the load, every phase margin at least {limit} deg at this and "
                  f"every smaller load, {', '.join(load['corners'])}, {temp_words} C")
    return Row("Largest load capacitance on out", conditions, "pF", 2, None, None, (load["load_pf"], ""), "",
               "extracted leaves", "load sweep")


def electrical_rows(signoff: SignoffFigures, model: dict, offset: dict, load: dict) -> dict[str, list[Row]]:
    """Rows of the electrical tables, keyed by the template field of their group."""
    check_one_run(signoff)
    return {"phase_rows": phase_rows(signoff), "opamp_rows": opamp_rows(signoff, load),
            "channel_rows": channel_rows(signoff, offset), "power_down_rows": power_down_rows(signoff) + pin_rows(signoff),
            "side_rows": side_rows(signoff), "trim_rows": trim_rows(signoff, model)}


# OWN RUNS, READ BACK

def read_noise(folder: Path) -> dict:
    run = run_folder(folder, "noise", TYPICAL)
    log = run / "run.log"
    check_solver(log)
    printed = log_figures(log, NOISE_FIGURES)
    output = spice.read_table(run / "noise_out.txt")
    resistor = spice.read_table(run / "noise_resistor.txt")
    deck = read_text(run / "run.sp", "run deck")
    temp_c = deck_temperature(run / "run.sp")
    freq = np.real(output["frequency"])
    density = np.real(output["onoise_spectrum"])
    result = {
        "netlist": netlist_of(run),
        "temp_c": temp_c,
        "density_nv": 1e9 * value_at(freq, density, bench.FREQ),
        "integrated_uv": 1e6 * integrated_noise(freq, density),
        "ngspice_uv": printed["noise_uv"],
        "resistor_ohm": printed["resistor_ohm"],
        "resistor_nv": 1e9 * value_at(np.real(resistor["frequency"]), np.real(resistor["onoise_spectrum"]),
                                        bench.FREQ),
        "folder": run,
        "step_hz": float(np.min(np.diff(freq))),
        "resistor_current": spice_number(deck_value(deck, r"^ira\s+0\s+ra\s+dc\s+(\S+)", run / "run.sp")),
    }
    if not np.allclose(np.diff(freq), result["step_hz"]):
        raise DatasheetError(f"{run}/noise_out.txt is not in even steps")
    result["thermal_nv"] = 1e9 * thermal_density(result["resistor_ohm"], temp_c)
    result["resistor_ratio"] = resistor_noise_ratio(result["resistor_nv"] * 1e-9, result["resistor_ohm"], temp_c)
    if abs(result["integrated_uv"] - result["ngspice_uv"]) > NOISE_RTOL * result["ngspice_uv"]:
        raise DatasheetError(f"integrated noise {result['integrated_uv']:.4g} uV and ngspice's "
                             f"{result['ngspice_uv']:.4g} uV differ by more than {NOISE_RTOL:.0%}")
    if abs(result["density_nv"] - printed["noise_1mhz_nv"]) > 1e-4 * printed["noise_1mhz_nv"]:
        raise DatasheetError(f"{log} and noise_out.txt disagree on the density at 1 MHz")
    return result


def read_offset(folder: Path, samples: int) -> dict:
    folders = sample_folders(folder, "offset")
    numbers = [int(run.name.rsplit("_", 1)[1]) for run in folders]
    if numbers != list(range(1, samples + 1)):
        raise DatasheetError(f"{folder}/spec/offset holds samples {numbers[:3]}... not 1 to {samples}")
    values = []
    for run in folders:
        deck = read_text(run / "run.sp", "run deck")
        if "mos_tt_mismatch" not in deck:
            raise DatasheetError(f"{run}/run.sp does not load the kit's mismatch models")
        values.append(log_figures(run / "run.log", ["offset_mv"])["offset_mv"])
    if len(set(values)) == 1:
        raise DatasheetError(f"every offset sample in {folder} is the same, so mismatch was not drawn")
    words = {netlist_of(run) for run in folders}
    if len(words) != 1:
        raise DatasheetError(f"the offset samples ran on {', '.join(sorted(words))}")
    mean, sigma = mean_and_sigma(values)
    return {"values": values, "mean": mean, "sigma": sigma, "netlist": words.pop()}


def read_temperature(folder: Path, signoff: SignoffFigures) -> dict[str, dict[float, float]]:
    found = temperature_folders(folder, "trim")
    codes = {corner: figures["code"] for corner, figures in signoff.trim.items()}
    curves: dict[str, dict[float, float]] = {}
    for corner in CORNERS:
        code = codes[corner]
        for temp in map(float, TEMPERATURES):
            if (corner, temp) not in found:
                raise DatasheetError(f"{folder}/spec/trim has no run at {corner} and {temp:g} C")
            figures = log_figures(found[(corner, temp)] / "command.log", ["code", "irr_db"])
            if figures["code"] != code:
                raise DatasheetError(f"the temperature run picked code {figures['code']:g} at {corner}, "
                                     f"the sign-off run {code:g}: run `make test` again")
            if (corner, temp) in signoff.temperature:
                other = signoff.temperature[(corner, temp)]
                if abs(other - figures["irr_db"]) > SAME_DB:
                    raise DatasheetError(f"at {corner} and {temp:g} C the temperature run gives "
                                         f"{figures['irr_db']:.2f} dB and the sign-off run {other:.2f} dB")
            curves.setdefault(corner, {})[temp] = figures["irr_db"]
    return curves


# PLOTS

def new_axes():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=PICTURE_SIZE, dpi=100)
    axes.grid(True, alpha=0.3)
    return pyplot, figure, axes


def save(pyplot, figure, path: Path) -> None:
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)
    size = path.stat().st_size
    if size > PICTURE_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over {PICTURE_BYTES}")


def plot_phase_codes(codes, path: Path) -> None:
    pyplot, figure, axes = new_axes()
    for corner in CORNERS:
        table = codes[corner]
        picked = next(code for code, row in table.items() if row["picked"])
        axes.plot(list(table), [row["phase_deg"] for row in table.values()], marker=".", label=corner)
        axes.plot([picked], [table[picked]["phase_deg"]], "k", marker="o", fillstyle="none", linestyle="none")
    axes.axhline(90, color="grey", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("I/Q phase at 1 MHz (deg)")
    axes.set_title("I/Q phase against trim code, 27 C (circles: picked code)", fontsize=10)
    axes.legend()
    save(pyplot, figure, path)


def transistor_sweep(folder: Path, code: int) -> tuple[np.ndarray, np.ndarray]:
    """Image rejection of the picked code: the band run's 25 kHz points, and the search's outside the band."""
    def irr_of(response):
        return np.array([phasor.irr_db(out_i / v_i, out_q / v_q) for out_i, v_i, out_q, v_q in
                         zip(response.out_i, response.v_i, response.out_q, response.v_q)])

    search = trim.read_response(folder, f"search_{code}")
    band = trim.read_response(folder / "side_high", "band")
    if len(band.freq) != trim.BAND_POINTS or not np.isclose(band.freq[0], trim.BAND_LOW):
        raise DatasheetError(f"{folder / 'side_high'}: the band run holds {len(band.freq)} points")
    outside = (search.freq < trim.BAND_LOW * (1 - 1e-6)) | (search.freq > trim.BAND_HIGH * (1 + 1e-6))
    freq = np.concatenate([search.freq[outside], band.freq])
    irr = np.concatenate([irr_of(search)[outside], irr_of(band)])
    order = np.argsort(freq)
    return freq[order], irr[order]


def plot_irr_frequency(freq, irr, code, sweep, path: Path) -> None:
    pyplot, figure, axes = new_axes()
    axes.plot(freq / 1e6, irr, marker=".", label=f"transistors, extracted leaves, tt, code {code}")
    axes.plot(sweep["freq_hz"] / 1e6, sweep["mean_db"], label=f"model, mean of {sweep['draws']} draws")
    axes.plot(sweep["freq_hz"] / 1e6, sweep["low_3sigma_db"], linestyle="--", label="model, mean - 3 sigma")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("image rejection (dB)")
    axes.set_title(f"Image rejection against frequency, 27 C, model at {sweep['corner']} "
                   f"code {sweep['code']}", fontsize=10)
    axes.legend(fontsize=8)
    save(pyplot, figure, path)


def plot_irr_temperature(curves, limit: float, path: Path) -> None:
    pyplot, figure, axes = new_axes()
    for corner, points in curves.items():
        axes.plot(list(points), list(points.values()), marker="o", label=corner)
    axes.axhline(limit, color="grey", linewidth=0.8, linestyle="--", label=f"{limit:g} dB limit")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("image rejection at 1 MHz (dB)")
    axes.set_title("Image rejection against temperature, code picked at 27 C", fontsize=10)
    axes.legend()
    save(pyplot, figure, path)


# DOCUMENT

def number_text(value: float, digits: int) -> str:
    return f"{value:,.{digits}f}"


def cell(bound, digits: int) -> str:
    if bound is None:
        return ""
    value, place = bound
    return f"{number_text(value, digits)} ({place})" if place else number_text(value, digits)


def table_lines(lines: list[list[str]]) -> str:
    return "\n".join("| " + " | ".join(line) + " |" for line in lines)


def row_lines(rows: list[Row]) -> list[list[str]]:
    return [[row.parameter, row.conditions, cell(row.minimum, row.digits),
             "" if row.typical is None else number_text(row.typical, row.digits), cell(row.maximum, row.digits),
             row.unit, row.limit, row.status, row.netlist, row.run] for row in rows]


def read_template(path: Path) -> dict[str, Template]:
    """Parts of the template file, each opened by a line <!-- part: name -->."""
    text = read_text(path, "datasheet template")
    pieces = re.split(r"(?m)^<!-- part: (\w+) -->\n", text)
    if pieces[0].strip() or len(pieces) < 3:
        raise DatasheetError(f"{path} does not start with a <!-- part: name --> line")
    parts = {}
    for name, body in zip(pieces[1::2], pieces[2::2]):
        if name in parts:
            raise DatasheetError(f"{path} has two parts named {name}")
        parts[name] = Template(body.rstrip("\n"))
    return parts


def part(parts: Mapping[str, Template], name: str) -> Template:
    if name not in parts:
        raise DatasheetError(f"the datasheet template has no part {name}")
    return parts[name]


def fill(template: Template, fields: Mapping[str, str], name: str = "document") -> str:
    """The template with every field filled; a field missing on either side fails."""
    if not template.is_valid():
        raise DatasheetError(f"the template part {name} has a $ that names no field (write $$ for a $)")
    named = set(template.get_identifiers())
    missing = sorted(named - set(fields))
    if missing:
        raise DatasheetError(f"the template part {name} names {', '.join(missing)}, which the script does not supply")
    unused = sorted(set(fields) - named)
    if unused:
        raise DatasheetError(f"the template part {name} does not use {', '.join(unused)}")
    return template.substitute(fields)


def intro_fields(inputs: dict, parts) -> dict[str, str]:
    return {"script": SCRIPT, "config": str(CONFIG), "diagram": inputs["diagram"]}


def supply_range(corners: dict) -> tuple[float, float]:
    return min(corners[name]["vdd"] for name in CORNERS), max(corners[name]["vdd"] for name in CORNERS)


def pin_fields(inputs: dict, parts) -> dict[str, str]:
    deck = inputs["signoff"].circuit
    vdd_low, vdd_high = supply_range(inputs["signoff"].corners)
    ranges = {
        "in_i": f"{deck['vcm']:g} V common mode, {bench.TONE_V * 1e3:g} mV tones in the benches",
        "in_q": f"{deck['vcm']:g} V common mode, {bench.TONE_V * 1e3:g} mV tones in the benches",
        "vcm": f"{deck['vcm']:g} V",
        "ibias": f"{deck['ibias'] * 1e6:g} uA into the pin",
        "out": f"vcm plus the offset, into {deck['cload'] * 1e12:g} pF and {deck['rload'] / 1e3:g} kohm to vcm",
        "vdd": f"{vdd_low:g} to {vdd_high:g} V",
        "vss": "0 V",
    }
    ranges.update({f"trim{bit}": "0 or vdd, held" for bit in range(bench.BITS)})
    ranges.update({"en": "0 or vdd", "side": "0 or vdd"})
    lines = [[f"`{pin}`", *PINS[pin][:2], ranges[pin], PINS[pin][2]] for pin in inputs["pins"]]
    return {"pin_lines": table_lines(lines), "cmos_lines": table_lines(cmos_lines(inputs["signoff"]))}


def current_words(points: Mapping[str, float], unit: str, digits: int) -> str:
    """'1.10 uA at tt, 0.68 (ss) to 1.78 (ff)' from figures at each corner."""
    least, typ, greatest = spread(points, TYPICAL)
    return (f"{typ:.{digits}f} {unit} at {TYPICAL}, {least[0]:.{digits}f} ({least[1]}) to "
            f"{greatest[0]:.{digits}f} ({greatest[1]})")


def cmos_lines(signoff: SignoffFigures) -> list[list[str]]:
    en = current_words({corner: signoff.wake[corner]["en_pin_ua"] for corner in CORNERS}, "uA", 2)
    gate = current_words({corner: signoff.wake[corner]["trim_pin_na"] for corner in CORNERS}, "nA", 2)
    undefined = ("no defined level; with en low no level draws supply current, with en high a level near "
                 "vdd/2 draws current in one gate of the control leaf")
    return [
        ["`en`", "0 or vdd", "pulled to vss by about 1 Mohm, so the IP powers down", f"{en} (the pull-down)",
         "low: every op-amp's bias line at vdd, the bias pin opened, the mirror gates at vss"],
        ["`trim0` to `trim4`", "0 or vdd, held", undefined, f"{gate} (gate leakage, trim0)",
         "ignored: every bank bit off"],
        ["`side`", "0 or vdd", undefined, "gate leakage, as a trim pin", "ignored: the straight routes on"],
    ]


def condition_fields(inputs: dict, parts) -> dict[str, str]:
    corners = inputs["signoff"].corners
    deck = inputs["signoff"].circuit
    vdd_low, vdd_high = supply_range(corners)
    temps = sorted(corners[name]["temp"] for name in CORNERS)
    lines = [[name, corners[name]["process"], f"{corners[name]['vdd']:g} V", f"{corners[name]['temp']:g} C",
              corners[name].get("res", "typical"), corners[name].get("cap", "typical")] for name in CORNERS]
    return {
        "vdd_low": f"{vdd_low:g}", "vdd_high": f"{vdd_high:g}", "vdd_typical": f"{corners['tt']['vdd']:g}",
        "temp_low": f"{temps[0]:g}", "temp_high": f"{temps[-1]:g}", "temp_typical": f"{corners['tt']['temp']:g}",
        "vcm": f"{deck['vcm']:g}",
        "source_kohm": f"{deck['source'] / 1e3:g}",
        "cload_pf": f"{deck['cload'] * 1e12:g}",
        "rload_kohm": f"{deck['rload'] / 1e3:g}",
        "ibias_ua": f"{deck['ibias'] * 1e6:g}",
        "rtrim_kohm": f"{deck['rtrim'] / 1e3:g}",
        "corner_lines": table_lines(lines),
    }


def electrical_fields(inputs: dict, parts) -> dict[str, str]:
    return {group: table_lines(row_lines(rows)) for group, rows in inputs["rows"].items()}


def area_fields(inputs: dict, parts) -> dict[str, str]:
    area, core = inputs["area"], inputs["core_area"]
    check = "" if area["report"] is None else fill(part(parts, "area_check"),
                                                    {"block_config": str(BLOCK_CONFIG)}, "area_check")
    return {"block_width": f"{area['width_um']:.1f}", "block_height": f"{area['height_um']:.1f}",
            "block_area": f"{area['area_um2']:,.0f}", "block_gds": str(BLOCK_GDS), "area_check": check,
            "core_width": f"{core['width_um']:.1f}", "core_height": f"{core['height_um']:.1f}",
            "core_area": f"{core['area_um2']:,.0f}", "block_lef": str(BLOCK_LEF),
            "block_verilog": str(BLOCK_VERILOG), "core_gds": str(CORE_GDS),
            "block_config": str(BLOCK_CONFIG), "macro_lines": table_lines(inputs["macro"])}


def macro_lines(report: Path, rows: dict) -> list[list[str]]:
    """The whole block's rows, as the last run of its own configuration printed them."""
    if not report.exists():
        raise DatasheetError(f"{report} is missing: run `make test` first")
    items = {item["name"]: item for item in read_json(report, "whole block sign-off report")
             .get("checks", {}).get("spec", {}).get("items", [])}
    lines = []
    for name in MACRO_ROWS:
        if name not in items:
            raise DatasheetError(f"{report} has no spec row {name}")
        about = rows.get(name, {}).get("about")
        if about is None:
            raise DatasheetError(f"the whole block's configuration has no row {name}")
        lines.append([name, about, items[name]["status"], items[name]["text"]])
    return lines


def noise_fields(inputs: dict, parts) -> dict[str, str]:
    noise = inputs["noise"]
    return {
        "noise_temp": f"{noise['temp_c']:g}",
        "noise_netlist": noise["netlist"],
        "typical_code": str(bench.TYPICAL_CODE),
        "resistor_tolerance": f"{RESISTOR_TOLERANCE:.0%}",
        "resistor_current_ua": f"{noise['resistor_current'] * 1e6:g}",
        "noise_density": f"{noise['density_nv']:.1f}",
        "noise_integrated": f"{noise['integrated_uv']:.1f}",
        "noise_ngspice": f"{noise['ngspice_uv']:.1f}",
        "resistor_ohm": f"{noise['resistor_ohm']:,.0f}",
        "resistor_noise": f"{noise['resistor_nv']:.3f}",
        "resistor_thermal": f"{noise['thermal_nv']:.3f}",
        "resistor_ratio": f"{noise['resistor_ratio']:.4f}",
        "band_low": f"{NOISE_LOW / 1e6:g}",
        "band_high": f"{NOISE_HIGH / 1e6:g}",
        "noise_step_khz": f"{noise['step_hz'] / 1e3:g}",
        "noise_folder": str(noise["folder"]),
        "noise_rtol": f"{NOISE_RTOL:.0%}",
    }


def offset_fields(inputs: dict, parts) -> dict[str, str]:
    offset = inputs["offset"]
    return {
        "offset_samples": str(len(offset["values"])),
        "offset_netlist": offset["netlist"],
        "offset_mean": f"{offset['mean']:.3f}",
        "offset_sigma": f"{offset['sigma']:.3f}",
        "offset_low": f"{offset['mean'] - 3 * offset['sigma']:.2f}",
        "offset_high": f"{offset['mean'] + 3 * offset['sigma']:.2f}",
    }


def rejection_fields(inputs: dict, parts) -> dict[str, str]:
    trim_logs = inputs["signoff"].trim
    sweep = inputs["model"]["irr_sweep"]
    lines = [[corner, f"{trim_logs[corner]['code']:g}"] +
             [f"{inputs['temperature'][corner][float(temp)]:.1f} dB" for temp in TEMPERATURES]
             for corner in CORNERS]
    return {
        "frequency_plot": inputs["plots"]["frequency"].name,
        "sweep_code": f"{trim_logs['tt']['code']:g}",
        "model_draws": str(sweep["draws"]),
        "model_corner": sweep["corner"],
        "model_code": str(sweep["code"]),
        "irr_band_low": f"{inputs['sweep'][0]:.1f}",
        "irr_band_high": f"{inputs['sweep'][1]:.1f}",
        "temperature_plot": inputs["plots"]["temperature"].name,
        "same_db": f"{SAME_DB:g}",
        "temperature_header": " | ".join(f"{float(temp):g} C" for temp in TEMPERATURES),
        "temperature_rule": "---|" * len(TEMPERATURES),
        "temperature_lines": table_lines(lines),
    }


def trimming_fields(inputs: dict, parts) -> dict[str, str]:
    trim_logs = inputs["signoff"].trim
    lines = [[corner, f"{logs['code']:g}", f"{logs['codes_below']:g}", f"{logs['codes_above']:g}",
              f"{logs['phase_untrimmed_deg']:.2f} deg", f"{logs['phase_deg']:.2f} deg",
              f"{logs['irr_untrimmed_db']:.1f} dB", f"{logs['irr_db']:.1f} dB"]
             for corner, logs in trim_logs.items()]
    low = min(CORNERS, key=lambda corner: trim_logs[corner]["code"])
    high = max(CORNERS, key=lambda corner: trim_logs[corner]["code"])
    return {
        "code_count": str(2 ** bench.BITS),
        "codes_plot": inputs["plots"]["codes"].name,
        "trim_lines": table_lines(lines),
        "low_corner": low, "low_code": f"{trim_logs[low]['code']:g}",
        "high_corner": high, "high_code": f"{trim_logs[high]['code']:g}",
    }


def model_fields(inputs: dict, parts) -> dict[str, str]:
    corners = inputs["model"]["corners"]
    lines = [[corner, str(corners[corner]["code"])] +
             [f"{corners[corner]['parameters'][key]:.4g}" for key in MODEL_PARAMETERS] +
             [f"{corners[corner]['phase_delta_deg']:.3f}"] for corner in CORNERS]
    return {"model_by": inputs["model"]["generated_by"], "model_lines": table_lines(lines),
            "layout_picture": str(LAYOUT_PICTURE), "load_sweep_path": str(inputs["load"]["path"])}


def run_fields(inputs: dict, parts) -> dict[str, str]:
    signoff: SignoffFigures = inputs["signoff"]
    lines = []
    if inputs["area"]["report"] is not None:
        lines.append(fill(part(parts, "core_run"), {"core_config": str(CORE_CONFIG),
                                                    "core_report": str(CORE_REPORT)}, "core_run"))
    lines.append(table_lines([[label, f"`{run.command(inputs['signoff_command'])}`", f"`{run.folder}`"]
                              for label, run in inputs["runs"].items()]))
    notes = []
    unpassed = [f"{name} ({check['status']})" for name, check in signoff.report["checks"].items()
                if check.get("status") not in ("pass", "n/a")]
    if unpassed:
        notes.append(fill(part(parts, "unpassed"), {"checks": ", ".join(unpassed)}, "unpassed"))
    if inputs["changed"]:
        notes.append(fill(part(parts, "changed"),
                          {"files": ", ".join(f"`{name}`" for name in inputs["changed"])}, "changed"))
    return {"signoff_folder": str(signoff.runs), "run_lines": "\n".join(lines),
            "model_path": str(inputs["model"]["path"]), "verdict": signoff.report["verdict"],
            "run_notes": "".join("\n" + note for note in notes)}


FIELD_GROUPS = [intro_fields, pin_fields, condition_fields, electrical_fields, area_fields, noise_fields,
                offset_fields, rejection_fields, trimming_fields, model_fields, run_fields]


def write(inputs: dict, path: Path, template: Path = TEMPLATE) -> str:
    parts = read_template(template)
    fields: dict[str, str] = {}
    for group in FIELD_GROUPS:
        found = group(inputs, parts)
        repeated = sorted(set(found) & set(fields))
        if repeated:
            raise DatasheetError(f"{group.__name__} supplies {', '.join(repeated)} a second time")
        fields.update(found)
    document = fill(part(parts, "document"), fields) + "\n"
    path.write_text(document)
    return document


def bench_circuit(deck_path: Path) -> dict[str, float]:
    """The bench sources and loads as a trim run simulated them."""
    deck = read_text(deck_path, "trim deck")
    deck_value(deck, r"^(vgen_meter)\s+gen_out\s+ibias\b", deck_path)
    circuit = {
        "vcm": spice_number(deck_value(deck, r"^vcm\s+vcm_src\s+0\s+dc\s+(\S+)", deck_path)),
        "source": spice_number(deck_value(deck, r"^rsi\s+si\s+in_i\s+(\S+)", deck_path)),
        "cload": spice_number(deck_value(deck, r"^cload\s+out\s+0\s+(\S+)", deck_path)),
        "rload": spice_number(deck_value(deck, r"^rload\s+out\s+vcm\s+(\S+)", deck_path)),
        "ibias": spice_number(deck_value(deck, r"^igen\s+gen_vdd\s+gen_n\s+dc\s+(\S+)", deck_path)),
        "rtrim": spice_number(deck_value(deck, r"^rtrim0\s+\S+\s+trim0\s+(\S+)", deck_path)),
    }
    for pin in ("en", "side"):
        driver = spice_number(deck_value(deck, rf"^r{pin}\s+{pin}_src\s+{pin}\s+(\S+)", deck_path))
        if driver != circuit["rtrim"]:
            raise DatasheetError(f"{deck_path} drives {pin} through {driver:g} ohm and trim0 through "
                                 f"{circuit['rtrim']:g} ohm, but the datasheet gives the logic pins one resistor")
    return circuit


def build(config: Path, samples: int, jobs: int, signoff_command: str, model_path: Path = MODEL_RESULTS) -> str:
    """Check the inputs, make the own runs and write the datasheet; paths are from the project's root."""
    signoff = SignoffFigures(SIGNOFF_RUN, [LIMITS, CONFIG])
    model = read_model(model_path)
    model["path"] = model_path
    if not LAYOUT_PICTURE.exists():
        raise DatasheetError(f"{LAYOUT_PICTURE} is missing: run `make layout-png`")
    pins = top_pins(DESIGN_TOP)
    if sorted(pins) != sorted(PINS):
        raise DatasheetError(f"{DESIGN_TOP} has the pins {' '.join(pins)}, the datasheet describes "
                             f"{' '.join(PINS)}")
    area = drawn_area(BLOCK_GDS, BLOCK_REPORT, "rakwa")
    core = drawn_area(CORE_GDS, CORE_REPORT, "core")
    macro_spec, _ = read_spec([BLOCK_CONFIG, Path("signoff/macro.limits.toml")])
    macro = macro_lines(BLOCK_REPORT, macro_spec)
    if not LOAD_SWEEP.exists():
        raise DatasheetError(f"{LOAD_SWEEP} is missing: run `make load-sweep` first")
    load = read_load_sweep(LOAD_SWEEP, margin_limits(signoff.rows))
    runs = own_runs(config, samples, jobs)
    check_config(config)
    for own in runs.values():
        run_own(own, signoff_command)

    noise = read_noise(runs["noise"].folder)
    offset = read_offset(runs["offset"].folder, samples)
    temperature = read_temperature(runs["temperature"].folder, signoff)
    rows = electrical_rows(signoff, model, offset, load)

    PLOTS.mkdir(parents=True, exist_ok=True)
    plots = {"codes": PLOTS / "phase_codes.png", "frequency": PLOTS / "irr_frequency.png",
             "temperature": PLOTS / "irr_temperature.png"}
    plot_phase_codes(signoff.codes, plots["codes"])
    freq, irr = signoff.sweep
    plot_irr_frequency(freq, irr, signoff.code, model["irr_sweep"], plots["frequency"])
    band_ends = (value_at(freq, irr, NOISE_LOW), value_at(freq, irr, NOISE_HIGH))
    plot_irr_temperature(temperature, signoff.rows["irr_temperature"]["min"], plots["temperature"])

    changed = changed_inputs(signoff.report)
    for name in changed:
        print(f"datasheet: note: {name} has changed since the sign-off run read it", file=sys.stderr)
    inputs = {"signoff": signoff, "model": model, "pins": pins, "area": area, "core_area": core,
              "macro": macro, "runs": runs, "noise": noise,
              "offset": offset, "temperature": temperature, "rows": rows, "plots": plots, "load": load,
              "diagram": block_diagram(README), "changed": changed,
              "signoff_command": signoff_command, "sweep": band_ends}
    signoff.unchanged()
    return write(inputs, OUTPUT)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rakwa.datasheet")
    parser.add_argument("--config", type=Path, default=CONFIG, help="configuration of the datasheet's own runs")
    parser.add_argument("--samples", type=int, default=200, help="mismatch samples of the offset run")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command")
    parser.add_argument("--model", type=Path, default=MODEL_RESULTS, help="the model results")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be 2 or more")
    os.chdir(ROOT)
    try:
        build(args.config, args.samples, args.jobs, args.signoff, args.model)
    except (DatasheetError, spice.SimulationError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {OUTPUT} and {PLOTS}/")
    return 0


if __name__ == "__main__":
    sys.exit(main())
