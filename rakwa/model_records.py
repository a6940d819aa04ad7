import json
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rakwa import bench, model, phasor, spice

CORNERS = ("tt", "ss", "ff")
RECORD_CORNER = "tt"
DRAWS = 1000
BATCH = 50
SEED = 20261223            # fixed, so that every run of make model draws the same set
STEP = 1e-3                # relative change of R1 for the phase sensitivity
CODES_AROUND = 2
SWEEP_POINTS = 151         # 10 kHz steps, since the rejection peaks sharply at 1 MHz
TABLE_MHZ = (0.5, 0.75, 0.9, 0.95, 1.0, 1.05, 1.1, 1.25, 1.5, 1.75, 2.0)
SWEEP = f"ac lin {SWEEP_POINTS} 0.5meg 2meg"

# Transistor mismatch runs, in the order they are preferred
MISMATCH_RUNS = ("build/mismatch/spec/trim", "build/signoff/rakwa/spec/trim")
OWN_MISMATCH = "build/model/mismatch"
OWN_SAMPLES = 30

CARD = re.compile(r"^\.model\s+rakwa_fitted\s+rakwa\s+(.*)$", re.MULTILINE)
KIT_LIBRARY = re.compile(r"^\.lib\s+(\S+)", re.MULTILINE)

# Compiled device models of the kit, as its own .spiceinit loads them
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class RecordError(RuntimeError):
    """A model record that cannot be made."""


# BENCH RESULTS
def corner_figures(runs: Path, corner: str) -> dict[str, float]:
    log = runs / "spec" / "model" / corner / "command.log"
    if not log.is_file():
        raise RecordError(f"{log} is missing")
    return spice.figures(log.read_text(), ["phase_delta_deg", "phase_delta_trimmed_deg",
                                           "phase_delta_band_deg", "code", "unity_gain_mhz", "a0_db",
                                           "r1_kohm", "c1_code0_pf", "c1_code31_pf", "c1_step_ff",
                                           "irr_model_db", "irr_transistors_db",
                                           "gain_error_model_pct", "gain_error_transistors_pct"])


def all_figures(runs: Path, corner: str) -> dict[str, float]:
    return spice.figures((runs / "spec" / "model" / corner / "command.log").read_text())


def fitted_card(runs: Path, corner: str) -> dict[str, float]:
    """The fitted parameters exactly as the model bench gave them to ngspice."""
    deck = runs / "spec" / "model" / corner / "model" / "model.sp"
    if not deck.is_file():
        raise RecordError(f"{deck} is missing")
    found = CARD.search(deck.read_text())
    if not found:
        raise RecordError(f"{deck} has no .model card of the fitted model")
    values = {}
    for field in found.group(1).split():
        name, _, value = field.partition("=")
        try:
            values[name] = float(value)
        except ValueError as error:
            raise RecordError(f"{deck}: parameter {field!r} is not a number") from error
    return values


# SPREADS FROM THE TRANSISTORS
@dataclass
class Spreads:
    phase_sigma_deg: float
    gain_sigma_pct: float
    samples: int
    source: str


def spreads(folder: Path) -> Spreads:
    """Sigma of the untrimmed phase and of the gain error over the samples of a trim run."""
    logs = sorted(folder.glob("*sample_*/command.log"))
    if len(logs) < 10:
        raise RecordError(f"{folder} holds {len(logs)} mismatch samples, at least 10 are needed")
    phases, gains = [], []
    for log in logs:
        figures = spice.figures(log.read_text(), ["phase_untrimmed_deg", "gain_error_pct"])
        phases.append(figures["phase_untrimmed_deg"])
        gains.append(figures["gain_error_pct"])
    try:
        source = str(folder.resolve().relative_to(bench.ROOT))
    except ValueError:
        source = str(folder)
    return Spreads(statistics.stdev(phases), statistics.stdev(gains), len(logs), source)


def find_spreads(root: Path, run_own) -> Spreads:
    for relative in MISMATCH_RUNS:
        folder = root / relative
        if len(list(folder.glob("*sample_*/command.log"))) >= 10:
            return spreads(folder)
    run_own()
    return spreads(root / OWN_MISMATCH / "spec" / "trim")


# MODEL DECKS
def cards(values: dict[str, float]) -> str:
    return " ".join(f"{name}={value:.9g}" for name, value in sorted(values.items()))


def copies_deck(header: Path, draws: list[dict[str, float]],
                codes: list[int] | None, analysis: str, with_phase: bool = False) -> str:
    """Many copies of the model, each in the trim bench's surroundings, in one netlist.

    Every copy has en high and side low through 1 kohm and its own bias
    generator, as the benches feed the IP. The copies share only ideal sources,
    so they do not load one another. With codes None the trim pins of every
    copy follow one set of trim sources, which the deck steps through every
    code; otherwise each copy is tied to its own code.
    """
    vdd = header_vdd(header)
    # The corner's header brings the kit MOS of the bias generators. The deck
    # runs outside signoff, so it loads the kit's compiled models and holds
    # ngspice to one thread itself.
    lines = ["* Rakwa model, copies for the long records", ".control", "set num_threads=1"]
    lines += [f"pre_osdi {path}" for path in kit_osdi(header) + [model.compiled_model()]]
    lines += [".endc", f".include {header}",
              f".options {bench.spice_options()}",
              f"vdd vdd 0 dc {vdd:g}", f"vcm vcm_src 0 dc {bench.VCM:g}",
              f"vsi si 0 dc {bench.VCM:g} ac 1", f"vsq sq 0 dc {bench.VCM:g} ac 0"]
    lines += [f"vtrim{bit} trim{bit} 0 dc 0" for bit in range(bench.BITS)]
    lines += bench.mode_sources(vdd)
    lines += [".subckt bias_feed ibias"] + bench.bias_generator() + [".ends bias_feed", ""]
    saved = []
    for index, values in enumerate(draws):
        if codes is None:
            trims = " ".join(f"trim{bit}" for bit in range(bench.BITS))
        else:
            trims = " ".join("vdd" if level else "0" for level in bench.code_bits(codes[index]))
        lines += [
            f"n{index} in_i{index} in_q{index} vcm{index} ibias{index} {trims} en{index} side{index} "
            f"out{index} vdd 0 draw{index}",
            f".model draw{index} rakwa {cards(values)}",
            f"rsi{index} si in_i{index} {bench.SOURCE_OHM:g}",
            f"rsq{index} sq in_q{index} {bench.SOURCE_OHM:g}",
            f"rvcm{index} vcm_src vcm{index} 100",
            f"xfeed{index} ibias{index} bias_feed",
            f"cibias{index} ibias{index} 0 0.2p",
            f"ren{index} en_src en{index} 1k",
            f"rside{index} side_src side{index} 1k",
            f"cload{index} out{index} 0 2p",
            f"rload{index} out{index} vcm{index} 100k",
        ]
        saved.append(f"out{index}")
        if with_phase:
            saved += [f"n{index}#ap_out", f"n{index}#buf_out"]
    control = [".control", "set wr_vecnames", "set wr_singlescale", f"save {' '.join(saved)}", "op"]
    steps = [None] if codes is not None else list(range(2 ** bench.BITS))
    for code in steps:
        tag = "fixed"
        if code is not None:
            control += [f"alter vtrim{bit} dc = {level * vdd:g}"
                        for bit, level in enumerate(bench.code_bits(code))]
            tag = f"code_{code}"
        control += ["alter vsi ac = 1", "alter vsq ac = 0", analysis,
                    f"wrdata {tag}_i.txt {' '.join(saved)}",
                    "alter vsi ac = 0", "alter vsq ac = 1", analysis,
                    f"wrdata {tag}_q.txt {' '.join(saved)}"]
    control += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n" + "\n".join(control) + "\n"


def run_copies(folder: Path, text: str) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "copies.sp"
    deck.write_text(text)
    spice.run(deck, folder)


def read_pair(folder: Path, tag: str) -> tuple[np.ndarray, dict, dict]:
    run_i = spice.read_table(folder / f"{tag}_i.txt")
    run_q = spice.read_table(folder / f"{tag}_q.txt")
    return np.real(run_i["frequency"]), run_i, run_q


def irr_table(run_i: dict, run_q: dict, count: int) -> np.ndarray:
    """Image rejection in dB, one row a copy, one column a frequency (sources are 1 V)."""
    rows = []
    for index in range(count):
        h_i, h_q = run_i[f"out{index}"], run_q[f"out{index}"]
        rows.append([phasor.irr_db(i, q) for i, q in zip(np.atleast_1d(h_i), np.atleast_1d(h_q))])
    return np.array(rows)


def kit_osdi(header: Path) -> list[Path]:
    """The kit's compiled models, found beside the model libraries that the header names."""
    found = KIT_LIBRARY.search(header.read_text())
    if not found:
        raise RecordError(f"{header} names no kit library")
    folder = Path(found.group(1)).parent.parent / "osdi"
    files = [folder / name for name in KIT_OSDI]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise RecordError(f"kit models {missing} are missing")
    return files


def header_vdd(header: Path) -> float:
    found = re.search(r"^\.param vdd=(\S+)", header.read_text(), re.MULTILINE)
    if not found:
        raise RecordError(f"{header} sets no vdd")
    return float(found.group(1))


# LONG RECORDS
def sensitivity(folder: Path, header: Path, values: dict, code: int) -> float:
    """I/Q phase change at 1 MHz for a relative change of R1 C1, in degrees per unit."""
    stepped = dict(values, r1=values["r1"] * (1 + STEP))
    run_copies(folder, copies_deck(header, [values, stepped], [code, code],
                                   "ac lin 1 1meg 1meg", with_phase=True))
    _, run_i, run_q = read_pair(folder, "fixed")
    phases = [phasor.phase_difference_deg(complex(run_i[f"n{index}#ap_out"][0]), 1.0,
                                          complex(run_q[f"n{index}#buf_out"][0]), 1.0)
              for index in range(2)]
    return (phases[1] - phases[0]) / STEP


def draw_set(values: dict, spread: Spreads, slope: float, count: int) -> tuple[list, np.ndarray]:
    """Mismatch draws: R1 C1 from the untrimmed phase spread, the Q weight from the gain spread."""
    if slope == 0 or not math.isfinite(slope):
        raise RecordError(f"phase sensitivity to R1 C1 is {slope}")
    generator = np.random.default_rng(SEED)
    tau = generator.normal(0.0, spread.phase_sigma_deg / abs(slope), count)
    gain = generator.normal(0.0, spread.gain_sigma_pct / 100.0, count)
    draws = [dict(values, r1=values["r1"] * (1 + t), rq=values["rq"] * (1 + g))
             for t, g in zip(tau, gain)]
    return draws, np.column_stack([tau, gain])


def trim_and_sweep(folder: Path, header: Path, draws: list) -> tuple:
    """Trim every draw at 1 MHz as the search does, then sweep it at its own code."""
    run_copies(folder / "search", copies_deck(header, draws, None, "ac lin 1 1meg 1meg"))
    by_code = []
    for code in range(2 ** bench.BITS):
        _, run_i, run_q = read_pair(folder / "search", f"code_{code}")
        by_code.append(irr_table(run_i, run_q, len(draws))[:, 0])
    by_code = np.array(by_code)
    codes = [phasor.pick_code({code: by_code[code, index] for code in range(2 ** bench.BITS)})
             for index in range(len(draws))]

    run_copies(folder / "sweep", copies_deck(header, draws, codes, SWEEP))
    freq, run_i, run_q = read_pair(folder / "sweep", "fixed")
    return freq, irr_table(run_i, run_q, len(draws)), codes


def mismatch_record(folder: Path, header: Path, draws: list) -> dict:
    """The draws in batches, since one netlist of a thousand copies solves far slower."""
    tables, codes = [], []
    for start in range(0, len(draws), BATCH):
        freq, table, picked = trim_and_sweep(folder / f"batch_{start // BATCH}", header,
                                             draws[start:start + BATCH])
        tables.append(table)
        codes += picked
    table = np.vstack(tables)
    mean, sigma = table.mean(axis=0), table.std(axis=0, ddof=1)
    return {"freq_hz": freq.tolist(), "mean_db": mean.tolist(), "sigma_db": sigma.tolist(),
            "low_3sigma_db": (mean - 3 * sigma).tolist(), "least_db": table.min(axis=0).tolist(),
            "codes": codes}


def codes_record(folder: Path, header: Path, values: dict, picked: int) -> dict:
    """Image rejection across the band at the codes around the picked one, no mismatch."""
    codes = [code for code in range(picked - CODES_AROUND, picked + CODES_AROUND + 1)
             if 0 <= code < 2 ** bench.BITS]
    run_copies(folder, copies_deck(header, [values] * len(codes), codes, SWEEP))
    freq, run_i, run_q = read_pair(folder, "fixed")
    table = irr_table(run_i, run_q, len(codes))
    return {"freq_hz": freq.tolist(), "codes": codes, "irr_db": table.tolist()}


# REPORT
def plot(path: Path, record: dict, around: dict, draws: int) -> None:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    freq = np.array(record["freq_hz"]) / 1e6
    axes.plot(freq, record["mean_db"], color="black", label=f"mean of {draws} draws")
    axes.plot(freq, record["low_3sigma_db"], color="black", linestyle="--", label="mean - 3 sigma")
    for code, row in zip(around["codes"], around["irr_db"]):
        axes.plot(np.array(around["freq_hz"]) / 1e6, row, linewidth=0.8, label=f"code {code}")
    axes.axhline(35.0, color="grey", linewidth=0.6)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Image rejection (dB)")
    axes.set_title("Model, tt, 27 C", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def report(results: dict, failures: dict, spread: Spreads | None, slope: float | None,
           record: dict | None, around: dict | None, log_text: str,
           printed: dict[str, dict[str, float]] | None = None) -> str:
    lines = [
        "# Verilog-A model",
        "",
        "Generated by rakwa/model_records.py (`make model`). The model bench ran at every corner "
        "(`signoff sim signoff/rakwa.toml model`), with every drawn leaf from its own extracted layout "
        "and the open-loop op-amp from its schematic, and fitted the model at each corner from its own "
        "block runs. The long records below are model results, at tt and 27 C.",
        "",
        "## Agreement with the transistors",
        "",
        "The phase figures are |model - transistors| of the I/Q phase at 1 MHz, over all 32 codes "
        "at the corner's temperature, at the code that the transistor search picked at 27 C, and "
        "over 0.5 to 2 MHz at that code.",
        "",
        "| Corner | Code | All codes | Trimmed code | Band, trimmed code | IRR model / transistors "
        "| Gain error model / transistors | Least unity gain | A0 | C1 code 0 to 31 | C1 step |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        if corner in failures:
            lines.append(f"| {corner} | failed: {failures[corner]} | | | | | | | | | |")
            continue
        f = results[corner]
        lines.append(
            f"| {corner} | {f['code']:.0f} | {f['phase_delta_deg']:.3f} deg "
            f"| {f['phase_delta_trimmed_deg']:.3f} deg | {f['phase_delta_band_deg']:.3f} deg "
            f"| {f['irr_model_db']:.1f} / {f['irr_transistors_db']:.1f} dB "
            f"| {f['gain_error_model_pct']:+.3f} / {f['gain_error_transistors_pct']:+.3f} % "
            f"| {f['unity_gain_mhz']:.1f} MHz | {f['a0_db']:.1f} dB "
            f"| {f['c1_code0_pf']:.3f} to {f['c1_code31_pf']:.3f} pF | {f['c1_step_ff']:.1f} fF |")
    if printed:
        corners = [corner for corner in CORNERS if corner in printed]
        shown = {"phase_delta_deg", "phase_delta_trimmed_deg", "phase_delta_band_deg", "code",
                 "worst_code", "unity_gain_mhz", "irr_model_db", "irr_transistors_db",
                 "gain_error_model_pct", "gain_error_transistors_pct", "c1_code0_pf",
                 "c1_code31_pf", "c1_step_ff"}
        names = [name for name in printed[corners[0]] if name not in shown]
        lines += ["", "## Fitted parameters", "",
                  "As the model bench prints them (capacitances in fF, resistances in kohm).", "",
                  "| Parameter | " + " | ".join(corners) + " |",
                  "|---|" + "---|" * len(corners)]
        for name in names:
            lines.append(f"| {name} | " + " | ".join(f"{printed[corner][name]:.5g}"
                                                   for corner in corners) + " |")
    lines += ["", "## Image rejection over mismatch (model result)", ""]
    if record is None:
        lines.append("Not run, because the model bench failed at tt.")
    else:
        lines += [
            f"{len(record['codes'])} draws with a fixed seed. Each draw moves R1 C1 and the summer's Q "
            f"weight by normal draws whose sigmas come from the transistor mismatch run in "
            f"`{spread.source}` ({spread.samples} samples): the untrimmed phase sigma of "
            f"{spread.phase_sigma_deg:.4f} deg, divided by the model's phase slope of "
            f"{slope:.2f} deg per unit of R1 C1, gives {spread.phase_sigma_deg / abs(slope) * 100:.3f} % "
            f"on R1 C1, and the gain error sigma of {spread.gain_sigma_pct:.4f} % goes on the Q weight. "
            f"Every draw is trimmed as the search does, at 1 MHz over all 32 codes, and then swept "
            f"at its own code.",
            "",
            "| Frequency | Mean | Sigma | Mean - 3 sigma | Least |",
            "|---|---|---|---|---|",
        ]
        freq = np.array(record["freq_hz"])
        for index in [int(np.argmin(abs(freq - value * 1e6))) for value in TABLE_MHZ]:
            lines.append(f"| {freq[index] / 1e6:.2f} MHz | {record['mean_db'][index]:.1f} dB "
                         f"| {record['sigma_db'][index]:.2f} dB | {record['low_3sigma_db'][index]:.1f} dB "
                         f"| {record['least_db'][index]:.1f} dB |")
        counts = np.bincount(record["codes"], minlength=2 ** bench.BITS)
        picked = ", ".join(f"{code} ({count})" for code, count in enumerate(counts) if count)
        lines += ["", f"Codes picked (draws): {picked}.", "",
                  "## Codes around the picked one (model result, no mismatch)", "",
                  "| Code | 0.5 MHz | 0.9 MHz | 1 MHz | 1.1 MHz | 2 MHz |",
                  "|---|---|---|---|---|---|"]
        freq = np.array(around["freq_hz"])
        columns = [int(np.argmin(abs(freq - value))) for value in (0.5e6, 0.9e6, 1e6, 1.1e6, 2e6)]
        for code, row in zip(around["codes"], around["irr_db"]):
            lines.append(f"| {code} | " + " | ".join(f"{row[column]:.1f} dB" for column in columns) + " |")
        lines += ["", "![Image rejection of the model](model-irr.png)"]
    lines += ["", "## Sign-off output", "", "```", log_text.strip(), "```", ""]
    return "\n".join(lines)


def run_own_mismatch(root: Path) -> None:
    import subprocess
    subprocess.run(["signoff", "sim", "signoff/rakwa.toml", "trim", "--corner", "tt", "--at",
                    "temp=27", "--samples", str(OWN_SAMPLES), "--out", OWN_MISMATCH],
                   cwd=root, check=False)


def main(argv: list[str]) -> int:
    if len(argv) != 7:
        print("usage: python3 -m rakwa.model_records BENCH_LOG BENCH_RUNS RECORDS REPORT JSON PNG",
              file=sys.stderr)
        return 2
    log, runs, folder, markdown, summary, picture = (Path(arg).resolve() for arg in argv[1:])
    log_text = log.read_text() if log.is_file() else f"{log} is missing"
    results, failures = {}, {}
    for corner in CORNERS:
        try:
            results[corner] = corner_figures(runs, corner)
        except (RecordError, spice.SimulationError) as error:
            failures[corner] = str(error)

    spread = slope = record = around = None
    if RECORD_CORNER in results:
        values = fitted_card(runs, RECORD_CORNER)
        header = runs / "spec" / "model" / RECORD_CORNER / "header.spice"
        code = int(results[RECORD_CORNER]["code"])
        slope = sensitivity(folder / "sensitivity", header, values, code)
        spread = find_spreads(bench.ROOT, lambda: run_own_mismatch(bench.ROOT))
        draws, _ = draw_set(values, spread, slope, DRAWS)
        record = mismatch_record(folder / "mismatch", header, draws)
        around = codes_record(folder / "codes", header, values, code)
        plot(picture, record, around, DRAWS)

    printed = {corner: all_figures(runs, corner) for corner in results}
    markdown.write_text(report(results, failures, spread, slope, record, around, log_text, printed))
    data = {"generated_by": "make model (rakwa/model_records.py)",
            "corners": {corner: {"phase_delta_deg": figures["phase_delta_deg"],
                                 "code": int(figures["code"]),
                                 "parameters": {name: figures[name] for name in
                                                ("unity_gain_mhz", "a0_db", "r1_kohm", "c1_code0_pf",
                                                 "c1_code31_pf", "c1_step_ff")}}
                        for corner, figures in results.items()},
            "failures": failures}
    if record is not None:
        data["irr_sweep"] = {"corner": RECORD_CORNER, "code": int(results[RECORD_CORNER]["code"]),
                             "draws": DRAWS, **{key: record[key] for key in
                                                ("freq_hz", "mean_db", "sigma_db", "low_3sigma_db",
                                                 "least_db")},
                             "spreads": {"phase_sigma_deg": spread.phase_sigma_deg,
                                         "gain_sigma_pct": spread.gain_sigma_pct,
                                         "samples": spread.samples, "source": spread.source}}
        data["codes_around"] = around
    summary.write_text(json.dumps(data, indent=1) + "\n")
    print(f"{markdown}: {len(results)} corners fitted, {len(failures)} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
