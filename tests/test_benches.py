import math
import re
from pathlib import Path

import numpy as np
import pytest

from rakwa import bench, channel, spice, trim
from rakwa.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent


# CODES

def test_code_bits_are_lsb_first():
    assert bench.code_bits(13) == [1, 0, 1, 1, 0]
    assert bench.code_bits(16) == [0, 0, 0, 0, 1]


@pytest.mark.parametrize("code", [-1, 32])
def test_code_out_of_range_raises(code):
    with pytest.raises(ValueError):
        bench.code_bits(code)


def test_set_code_drives_trim4_for_the_msb():
    lines = trim.set_code(1.2, 16)
    assert "alter vtrim4 dc = 1.2" in lines
    assert "alter vtrim0 dc = 0" in lines


# CORNER ENVIRONMENT

def test_missing_environment_raises():
    with pytest.raises(RuntimeError, match="SIGNOFF_HEADER"):
        bench.corner_from_env({"SIGNOFF_VDD": "1.2"})


def test_corner_reads_environment(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    corner = bench.corner_from_env({
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-40",
        "SIGNOFF_CORNER": "ss"})
    assert (corner.vdd, corner.temp, corner.name) == (1.08, -40.0, "ss")


# TEMPERATURE CHANGE INSIDE ONE RUN

def test_sense_ratio_direction():
    # rppd rises with temperature, so the sense current falls when hot
    assert bench.sense_ratio_expected(85) < 1 < bench.sense_ratio_expected(-40)


def test_temperature_check_accepts_the_expected_ratio():
    bench.check_temperature(1.0, bench.sense_ratio_expected(85), 85)
    bench.check_temperature(1.0, 1.0, 27)


@pytest.mark.parametrize("seen", [1.0, 1 / bench.sense_ratio_expected(85)])
def test_temperature_check_rejects_no_change_or_wrong_sign(seen):
    with pytest.raises(RuntimeError):
        bench.check_temperature(1.0, seen, 85)


def test_temperature_check_rejects_a_move_at_27():
    with pytest.raises(RuntimeError):
        bench.check_temperature(1.0, 1.001, 27)


def one_degree_ratio() -> float:
    return bench.sense_ratio_expected(28)


def test_same_temperature_accepts_solver_noise():
    # A move of 1.001e-6 was seen between two operating points at 27 C with reltol = 1e-4
    bench.check_same_temperature(1.0, 1.0 + 1.001e-6)
    bench.check_same_temperature(1.0, 1.0 - 1.001e-6)
    bench.check_temperature(1.0, 1.0 + 1.001e-6, 27)


@pytest.mark.parametrize("ratio", [one_degree_ratio(), 1 / one_degree_ratio()])
def test_same_temperature_rejects_one_degree(ratio):
    assert abs(ratio - 1) == pytest.approx(1.7e-4, rel=0.01)
    with pytest.raises(RuntimeError):
        bench.check_same_temperature(1.0, ratio)


# TRIM SEARCH ON SYNTHETIC TABLES

def write_table(path, scale_name, scale, vectors):
    names = [scale_name] + [name for name, _ in vectors for _ in (0, 1)]
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for k, value in enumerate(scale):
        fields = [value]
        for _, data in vectors:
            fields += [data[k].real, data[k].imag]
        lines.append(" " + " ".join(f"{field: .9e}" for field in fields) + " ")
    path.write_text("\n".join(lines) + "\n")


def ideal_response(folder, tag, x_scale, gain_error=0.0, ap_weight=1.0, buf_weight=1.0):
    """All-pass with x = x_scale at 1 MHz, buffer -1, summer -(ap_weight ap + buf_weight buf)."""
    freq = np.linspace(trim.SWEEP_LOW, trim.SWEEP_HIGH, trim.SWEEP_POINTS)
    x = x_scale * freq / bench.FREQ
    ap = (1 + gain_error) * (1 - 1j * x) / (1 + 1j * x)
    buf = -np.ones_like(ap)
    one = np.ones_like(ap)
    write_table(folder / f"{tag}_i.txt", "frequency", freq,
                [("vi", one), ("ap", ap), ("outv", -ap_weight * ap)])
    write_table(folder / f"{tag}_q.txt", "frequency", freq,
                [("vq", one), ("buf", buf), ("outv", -buf_weight * buf)])


def test_search_picks_the_code_nearest_quadrature(tmp_path):
    # x runs 0.8 to 1.2 with the code, so code 16 is exact
    for code in range(32):
        ideal_response(tmp_path, f"search_{code}", 0.8 + 0.4 * code / 32)
    code, _ = trim.search(tmp_path)
    assert code == 16


def test_search_follows_the_best_code_when_reversed(tmp_path):
    for code in range(32):
        ideal_response(tmp_path, f"search_{code}", 1.2 - 0.4 * code / 32)
    code, _ = trim.search(tmp_path)
    assert code == 16


def test_response_figures_of_an_ideal_shifter(tmp_path):
    ideal_response(tmp_path, "run_5", 1.0, gain_error=0.01)
    figures = trim.read_response(tmp_path, "run_5").figures()
    assert figures["phase_deg"] == pytest.approx(90.0, abs=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(1.0, abs=1e-6)
    # IRR = 4/e^2 with the phase exact
    assert figures["irr_db"] == pytest.approx(10 * math.log10(4 / 0.01 ** 2), abs=0.05)


@pytest.mark.parametrize("ap_weight, buf_weight, expected", [(1.0, 1.012, -1.186), (1.012, 1.0, 1.2)])
def test_gain_error_counts_unequal_summer_weights(tmp_path, ap_weight, buf_weight, expected):
    # Matched shifter outputs, so only the summer's input weights differ
    ideal_response(tmp_path, "run_7", 1.0, ap_weight=ap_weight, buf_weight=buf_weight)
    figures = trim.read_response(tmp_path, "run_7").figures()
    assert figures["gain_error_pct"] == pytest.approx(expected, abs=1e-3)
    assert figures["phase_deg"] == pytest.approx(90.0, abs=1e-6)
    ratio = ap_weight / buf_weight
    assert figures["irr_db"] == pytest.approx(20 * math.log10(abs((ratio + 1) / (ratio - 1))), abs=1e-6)


def test_missing_code_table_raises(tmp_path):
    for code in range(31):
        ideal_response(tmp_path, f"search_{code}", 1.0)
    with pytest.raises((SimulationError, FileNotFoundError, ValueError)):
        trim.search(tmp_path)


def test_response_without_a_1mhz_point_raises(tmp_path):
    freq = np.array([0.5e6, 2e6])
    one = np.ones(2, dtype=complex)
    write_table(tmp_path / "x_i.txt", "frequency", freq, [("vi", one), ("ap", -1j * one), ("outv", 1j * one)])
    write_table(tmp_path / "x_q.txt", "frequency", freq, [("vq", one), ("buf", -one), ("outv", one)])
    with pytest.raises(SimulationError):
        trim.read_response(tmp_path, "x").figures()


def netlist_of(folder, *blocks):
    path = folder / "n"
    path.write_text("".join(f".subckt {block} a b\n.ends {block}\n" for block in blocks))
    return path


def test_deck_searches_every_code_at_27_and_measures_at_the_run_temperature(tmp_path):
    corner = bench.Corner("ss", 1.08, -40.0, tmp_path / "h", netlist_of(tmp_path, *bench.BLOCKS), tmp_path, "1")
    text = trim.deck(corner)
    assert text.count("_i.txt") == 64
    assert text.index("option temp = 27") < text.index("option temp = -40")
    assert "wrdata search_31_q.txt" in text and "wrdata run_31_q.txt" in text


def test_search_saves_every_vector_that_it_reads(tmp_path):
    corner = bench.Corner("ss", 1.08, -40.0, tmp_path / "h", netlist_of(tmp_path, *bench.BLOCKS), tmp_path, "1")
    text = trim.deck(corner)
    saved = set(next(line for line in text.splitlines() if line.startswith("save ")).split()[1:])
    read = set(re.findall(r"\bv\(([^)]+)\)", text)) | {f"{name}#branch" for name in re.findall(r"\bi\(([^)]+)\)", text)}
    assert read and read <= saved
    assert text.index("save ") < text.index("\nop\n")


def test_deck_at_27_measures_on_the_search(tmp_path):
    corner = bench.Corner("tt", 1.2, 27.0, tmp_path / "h", netlist_of(tmp_path, *bench.BLOCKS), tmp_path, "1")
    assert "run_0_i.txt" not in trim.deck(corner)


def included(text):
    return [Path(line.split(None, 1)[1]).name for line in text.splitlines() if line.startswith(".include")]


def test_circuit_brings_only_the_blocks_that_the_netlist_lacks(tmp_path):
    # The drawn core's configuration lists the core alone
    corner = bench.Corner("tt", 1.2, 27.0, tmp_path / "h", netlist_of(tmp_path, "CORE"), tmp_path, "1")
    names = included(bench.circuit(corner, "test"))
    assert names == ["h", "n", "control.sp", "bias_tree.sp", "opamp.sp", "feedback.sp", "side_select.sp",
                     "summer.sp", "rakwa.sp", "top_wires.sp"]

    corner = bench.Corner("tt", 1.2, 27.0, tmp_path / "h", netlist_of(tmp_path, *bench.BLOCKS), tmp_path, "1")
    text = bench.circuit(corner, "test")
    assert included(text) == ["h", "n", "rakwa.sp", "top_wires.sp"]
    assert "top_wires\n" in text


def test_circuit_of_the_whole_block_brings_no_schematic_and_no_estimated_wires(tmp_path):
    corner = bench.Corner("tt", 1.2, 27.0, tmp_path / "h", netlist_of(tmp_path, "RAKWA"), tmp_path, "1")
    text = bench.circuit(corner, "test")
    assert included(text) == ["h", "n"]
    assert "top_wires" not in text


def subcircuit_ports(path, name):
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            return fields[2:]
    raise AssertionError(f"{path} has no subcircuit {name}")


def top_nets():
    nets = set(subcircuit_ports(ROOT / "design" / "rakwa.sp", "rakwa"))
    for line in (ROOT / "design" / "rakwa.sp").read_text().splitlines():
        if line.startswith("x"):
            nets.update(line.split()[1:-1])
    return nets


def test_top_wires_sit_on_nets_of_the_top_level():
    ports = subcircuit_ports(ROOT / "design" / "top_wires.sp", "top_wires")
    assert len(ports) == len(bench.TOP_WIRE_NETS) + 1 and ports[-1] == "vss"
    for port, net in zip(ports, bench.TOP_WIRE_NETS):
        assert net.removeprefix("xdut.") == port
        assert port in top_nets()


def test_every_top_wire_carries_one_capacitor():
    ports = subcircuit_ports(ROOT / "design" / "top_wires.sp", "top_wires")
    lines = [line.split() for line in (ROOT / "design" / "top_wires.sp").read_text().splitlines()
             if line.lower().startswith("c")]
    loaded = sorted(words[1] for words in lines if words[2] == "vss")
    assert loaded == sorted(ports[:-1])


def test_decks_attach_the_top_wires_as_the_command_benches_do():
    line = "xwires " + " ".join(bench.TOP_WIRE_NETS) + " 0 top_wires"
    for deck in ("off", "wake", "noise", "offset", "pins"):
        assert line in (ROOT / "benches" / f"{deck}.sp").read_text().splitlines()


def test_circuit_fails_without_its_netlist(tmp_path):
    corner = bench.Corner("tt", 1.2, 27.0, tmp_path / "h", tmp_path / "absent", tmp_path, "1")
    with pytest.raises(FileNotFoundError):
        bench.circuit(corner, "test")


# CHANNEL TONES

def source_value(line, time):
    """Value of one SIN source line of the channel deck at a time."""
    fields = re.search(r"sin\(([^)]*)\)", line).group(1).split()
    offset, amplitude, freq, _, _, phase = (float(field) for field in fields)
    return offset + amplitude * math.sin(2 * math.pi * freq * time + math.radians(phase))


def inputs(lines, time):
    by_name = {line.split()[0]: line for line in lines}
    i = source_value(by_name["vwi"], time) + source_value(by_name["vmi"], time)
    q = source_value(by_name["vwq"], time) + source_value(by_name["vmq"], time)
    return i, q


@pytest.mark.parametrize("time", [0.0, 0.13e-6, 0.61e-6])
def test_first_run_puts_both_tones_on_i(time):
    i, q = inputs(channel.tone_lines(+1), time)
    assert i == pytest.approx(2 * bench.TONE_V * math.cos(2 * math.pi * bench.FREQ * time), abs=1e-12)
    assert q == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("time", [0.0, 0.13e-6, 0.61e-6])
def test_second_run_puts_both_tones_on_q(time):
    i, q = inputs(channel.tone_lines(-1), time)
    assert i == pytest.approx(0.0, abs=1e-12)
    assert q == pytest.approx(-2 * bench.TONE_V * math.sin(2 * math.pi * bench.FREQ * time), abs=1e-12)


def test_inverting_alter_matches_the_second_run():
    altered = {line.split()[1]: line for line in channel.invert_image()}
    second = {line.split()[0]: line for line in channel.tone_lines(-1)}
    for name in ("vmi", "vmq"):
        values = altered[f"@{name}[sin]"].split("= [")[1].rstrip(" ]").split()
        assert f"sin({' '.join(values)})" == re.search(r"sin\([^)]*\)", second[name]).group(0)


def exchanged(image_sign):
    """The tone lines after the side-high alters of one run."""
    by_name = {line.split()[0]: line for line in channel.tone_lines(+1)}
    for line in channel.exchange_tones(image_sign, 1.2):
        name = re.match(r"alter @(\w+)\[", line).group(1)
        if name in by_name:
            values = line.split("= [")[1].rstrip(" ]").split()
            by_name[name] = f"{name} x y sin({' '.join(values)})"
    return list(by_name.values())


@pytest.mark.parametrize("time", [0.0, 0.13e-6, 0.61e-6])
def test_side_high_runs_exchange_the_tones(time):
    angle = 2 * math.pi * bench.FREQ * time
    i_3, q_3 = inputs(exchanged(+1), time)
    i_4, q_4 = inputs(exchanged(-1), time)
    # Largest input on in_i, then on in_q
    assert (i_3, q_3) == pytest.approx((2 * bench.TONE_V * math.cos(angle), 0.0), abs=1e-12)
    assert (i_4, q_4) == pytest.approx((0.0, 2 * bench.TONE_V * math.sin(angle)), abs=1e-12)
    # The wanted part is the tone below the LO, (A cos, +A sin)
    assert ((i_3 + i_4) / 2, (q_3 + q_4) / 2) == pytest.approx(
        (bench.TONE_V * math.cos(angle), bench.TONE_V * math.sin(angle)), abs=1e-12)


def test_side_high_runs_set_side_to_vdd():
    for sign in (+1, -1):
        lines = [line for line in channel.exchange_tones(sign, 1.08) if "@vside" in line]
        assert lines == [f"alter @vside[pwl] = [ 0 0 {bench.RAMP_S:g} 1.08 ]"]


# SETTLING

def test_output_phasor_of_a_settled_tone():
    time = np.linspace(0, channel.STOP_S, 16001)
    out = 0.35 + 0.08 * np.cos(2 * np.pi * bench.FREQ * time + 0.3)
    value = channel.output_phasor(time, out)
    assert abs(value) == pytest.approx(0.08, rel=1e-5)
    assert np.angle(value) == pytest.approx(0.3, abs=1e-5)


def test_output_phasor_refuses_a_drifting_tone():
    time = np.linspace(0, channel.STOP_S, 16001)
    out = 0.35 + 0.08 * (1 - np.exp(-time / 3e-6)) * np.cos(2 * np.pi * bench.FREQ * time)
    with pytest.raises(SimulationError):
        channel.output_phasor(time, out)


# STABILITY DECK

# MISMATCH RECORD

def make_sample(runs, number, text):
    folder = runs / "spec" / "trim" / f"tt_temp_27.0_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def figures_text(code, phase, gain, irr, flatness, irr_side_high=50.0):
    return (f"code = {code}\nphase_deg = {phase}\ngain_error_pct = {gain}\n"
            f"irr_db = {irr}\nflatness_db = {flatness}\nirr_side_high_db = {irr_side_high}\n")


def test_record_counts_failures_and_limits(tmp_path):
    from rakwa import record
    make_sample(tmp_path, 1, figures_text(13, 90.1, 0.2, 45.0, 0.05))
    make_sample(tmp_path, 2, figures_text(12, 89.9, -1.5, 33.0, 0.2, irr_side_high=34.0))
    make_sample(tmp_path, 10, "Traceback\nrakwa.spice.SimulationError: timestep too small\n")
    passed, failed = record.read_samples(tmp_path)
    assert sorted(passed) == [1, 2]
    assert failed == {10: "rakwa.spice.SimulationError: timestep too small"}
    text = record.summary(passed, failed, "a test")
    row = next(line for line in text.splitlines() if line.startswith("| irr_db"))
    assert row.split("|")[1:][-2].strip() == "1"
    assert "| 39 |" in row
    row = next(line for line in text.splitlines() if line.startswith("| irr_side_high_db"))
    assert row.split("|")[1:][-2].strip() == "1"
    assert "the default draw" in text
    assert "signoff --seed 11" in record.summary(passed, failed, "a test", "11")


def test_record_without_samples_raises(tmp_path):
    from rakwa import record
    with pytest.raises(FileNotFoundError):
        record.read_samples(tmp_path)


# OPERATING POINT FALLBACK

class FakeRun:
    """Stands in for spice.run: fails with the given errors in turn, then passes."""

    def __init__(self, errors):
        self.errors = list(errors)
        self.decks = []

    def __call__(self, path, folder, stop_on=None):
        self.decks.append(path.read_text())
        self.stops = getattr(self, "stops", []) + [stop_on]
        if self.errors:
            raise SimulationError(self.errors.pop(0))
        return "log"


DECK = f"* deck\n.control\n{trim.SOURCE_STEPPING}\nop\n.endc\n"


def test_stepped_run_passes_first_time(tmp_path, monkeypatch):
    fake = FakeRun([])
    monkeypatch.setattr(spice, "run", fake)
    assert trim.run_stepped(tmp_path / "d.sp", tmp_path, DECK) == ("log", 0)
    assert len(fake.decks) == 1


def test_stepped_run_falls_back_to_a_larger_gmin(tmp_path, monkeypatch):
    fake = FakeRun(["operating point failed in log line 3: Note: Transient op started"])
    monkeypatch.setattr(spice, "run", fake)
    assert trim.run_stepped(tmp_path / "d.sp", tmp_path, DECK) == ("log", 1)
    assert "gmin=1e-11" not in fake.decks[0]
    assert trim.SOURCE_STEPPING + " gmin=1e-11" in fake.decks[1]
    assert fake.stops[1].search("Note: Transient op started")


def test_stepped_run_falls_back_to_gmin_stepping_last(tmp_path, monkeypatch):
    fake = FakeRun(["operating point failed in log line 3: Note: Transient op started"] * 2)
    monkeypatch.setattr(spice, "run", fake)
    assert trim.run_stepped(tmp_path / "d.sp", tmp_path, DECK) == ("log", 2)
    assert trim.SOURCE_STEPPING in fake.decks[0]
    assert trim.SOURCE_STEPPING not in fake.decks[2]
    # The earlier runs stop at the fallback, the last goes to the end and is checked whole
    assert fake.stops[0].search("Note: Transient op started") and fake.stops[2] is None


@pytest.mark.parametrize("errors", [["timestep too small in log line 9: x"],
                                    ["operating point failed in log line 3: x"] * 3])
def test_stepped_run_fails_on_other_errors_or_a_second_fallback(tmp_path, monkeypatch, errors):
    monkeypatch.setattr(spice, "run", FakeRun(errors))
    with pytest.raises(SimulationError):
        trim.run_stepped(tmp_path / "d.sp", tmp_path, DECK)


def test_stepped_run_needs_source_stepping_set_once(tmp_path):
    with pytest.raises(ValueError):
        trim.run_stepped(tmp_path / "d.sp", tmp_path, "* deck\nop\n")


def test_blocks_inside_drawn_parents_come_from_no_schematic(tmp_path):
    drawn = netlist_of(tmp_path, "control", "core", "bias_tree", "feedback", "side_select", "summer")
    assert bench.missing_blocks(drawn) == []
    core_only = netlist_of(tmp_path, "core")
    assert bench.missing_blocks(core_only) == ["control", "bias_tree", "opamp", "feedback", "side_select", "summer"]


@pytest.mark.parametrize("section, sample", [("mos_tt", False), ("mos_tt_mismatch", True), ("res_typ_stat", True)])
def test_mismatch_sample_is_read_from_the_model_sections(tmp_path, section, sample):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib /kit/cornerMOSlv.lib {section}\n.lib /kit/cornerRES.lib res_typ\n.temp 27\n")
    corner = bench.Corner("tt", 1.2, 27.0, header, tmp_path / "n", tmp_path, "1")
    assert bench.mismatch_sample(corner) is sample
