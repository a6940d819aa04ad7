import sys

import numpy as np

from rakwa import bench, spectrum, spice, trim

STEP_S = 2e-9
STOP_S = 16e-6
WINDOW_START_S = 6e-6
WINDOW_CYCLES = 10
SETTLED_PHASOR = 2e-3      # relative change of the output phasor between window halves
SETTLED_MEAN_V = 0.5e-3


def search_deck(corner: bench.Corner) -> str:
    text = bench.circuit(corner, "Rakwa channel trim search")
    sources = trim.ac_sources(corner.vdd, bench.TYPICAL_CODE)
    control = [".control"] + trim.SEARCH_SETUP
    control += trim.search_lines(corner.vdd)
    control += ["quit 0", ".endc", ".end"]
    return text + "\n".join(sources) + "\n" + "\n".join(control) + "\n"


def tone_source(name: str, plus: str, minus: str, amplitude: float, phase_deg: float) -> str:
    return f"{name} {plus} {minus} sin(0 {amplitude:g} {bench.FREQ:g} 0 0 {phase_deg:g})"


def tone_lines(image_sign: int) -> list[str]:
    """Mixer outputs for a wanted tone above the LO and its image, both at phase zero.

    I = A cos(w t) + s A cos(w t) and Q = -A sin(w t) + s A sin(w t), s the image's sign.
    """
    amplitude = bench.TONE_V
    return [
        tone_source("vwi", "si", "mi", amplitude, 90),
        tone_source("vmi", "mi", "ci", image_sign * amplitude, 90),
        f"vci ci 0 dc {bench.VCM:g}",
        tone_source("vwq", "sq", "mq", -amplitude, 0),
        tone_source("vmq", "mq", "cq", image_sign * amplitude, 0),
        f"vcq cq 0 dc {bench.VCM:g}",
    ]


def invert_image() -> list[str]:
    amplitude = bench.TONE_V
    return [
        f"alter @vmi[sin] = [ 0 {-amplitude:g} {bench.FREQ:g} 0 0 90 ]",
        f"alter @vmq[sin] = [ 0 {-amplitude:g} {bench.FREQ:g} 0 0 0 ]",
    ]


def exchange_tones(image_sign: int, vdd: float) -> list[str]:
    """Side high, with the tone below the LO wanted and the one above it as the image.

    I = A cos(w t) + s A cos(w t) and Q = A sin(w t) - s A sin(w t), s the image's sign.
    """
    amplitude = bench.TONE_V
    return [
        f"alter @vside[pwl] = [ 0 0 {bench.RAMP_S:g} {vdd:g} ]",
        f"alter @vwq[sin] = [ 0 {amplitude:g} {bench.FREQ:g} 0 0 0 ]",
        f"alter @vmi[sin] = [ 0 {image_sign * amplitude:g} {bench.FREQ:g} 0 0 90 ]",
        f"alter @vmq[sin] = [ 0 {-image_sign * amplitude:g} {bench.FREQ:g} 0 0 0 ]",
    ]


def transient_run(analysis: str, number: int) -> list[str]:
    return [
        analysis,
        "let outv = v(out)",
        # The bias reference counts in the supply current, as the receiver's generator feeds it
        "let supply = -i(vdd) + i(vgen_meter)",
        f"wrdata tran_{number}.txt outv supply",
    ]


def transient_deck(corner: bench.Corner, code: int) -> str:
    text = bench.circuit(corner, "Rakwa channel transient")
    sources = [
        "",
        "* SUPPLY RAMP FROM ZERO",
        f"vdd vdd 0 pwl(0 0 {bench.RAMP_S:g} {{vdd}})",
        f"vcm vcm_src 0 dc {bench.VCM:g}",
    ] + bench.bias_generator(ramp=True) + [
        "",
        "* TONES",
    ] + tone_lines(+1) + trim.trim_sources(corner.vdd, code, ramp=True)
    sources += bench.mode_sources(corner.vdd, ramp=True)
    analysis = f"tran {STEP_S:g} {STOP_S:g} 0 {STEP_S:g}"
    control = [
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "save out si sq vdd#branch vgen_meter#branch",
    ] + transient_run(analysis, 1) + invert_image() + transient_run(analysis, 2)
    control += exchange_tones(+1, corner.vdd) + transient_run(analysis, 3)
    control += exchange_tones(-1, corner.vdd) + transient_run(analysis, 4)
    control += ["quit 0", ".endc", ".end"]
    return text + "\n".join(sources) + "\n" + "\n".join(control) + "\n"


def output_phasor(time: np.ndarray, out: np.ndarray) -> complex:
    """Phasor over the whole window, after checking that its two halves agree."""
    half = WINDOW_CYCLES // 2
    early = spectrum.tone(time, out, bench.FREQ, WINDOW_START_S, half)
    late = spectrum.tone(time, out, bench.FREQ, WINDOW_START_S + half / bench.FREQ, half)
    early_mean = spectrum.mean(time, out, WINDOW_START_S, half, bench.FREQ)
    late_mean = spectrum.mean(time, out, WINDOW_START_S + half / bench.FREQ, half, bench.FREQ)
    if abs(late - early) > SETTLED_PHASOR * abs(late) or abs(late_mean - early_mean) > SETTLED_MEAN_V:
        raise spice.SimulationError(
            f"output has not settled: phasor {abs(early):.6g} then {abs(late):.6g}, "
            f"mean {early_mean:.6g} then {late_mean:.6g}")
    return spectrum.tone(time, out, bench.FREQ, WINDOW_START_S, WINDOW_CYCLES)


def measure(corner: bench.Corner) -> dict[str, float]:
    search_folder = corner.folder / "search"
    search_folder.mkdir(exist_ok=True)
    _, retried = trim.run_stepped(search_folder / "search.sp", search_folder, search_deck(corner))
    code, _ = trim.search(search_folder)

    tran_folder = corner.folder / "transient"
    tran_folder.mkdir(exist_ok=True)
    path = tran_folder / "channel.sp"
    path.write_text(transient_deck(corner, code))
    spice.run(path, tran_folder)

    runs = [spice.read_table(tran_folder / f"tran_{run}.txt") for run in (1, 2, 3, 4)]
    phasors = [output_phasor(np.real(run["time"]), np.real(run["outv"])) for run in runs]
    wanted, image = spectrum.separate(phasors[0], phasors[1])
    wanted_high, image_high = spectrum.separate(phasors[2], phasors[3])
    first = runs[0]
    time = np.real(first["time"])
    offset = spectrum.mean(time, np.real(first["outv"]), WINDOW_START_S, WINDOW_CYCLES, bench.FREQ)
    supply = spectrum.mean(time, np.real(first["supply"]), WINDOW_START_S, WINDOW_CYCLES, bench.FREQ)
    return {
        "irr_db": spectrum.channel_irr_db(wanted, image),
        "wanted_mv": abs(wanted) * 1e3,
        "offset_mv": (offset - bench.VCM) * 1e3,
        "idd_ua": supply * 1e6,
        "code": code,
        "irr_side_high_db": spectrum.channel_irr_db(wanted_high, image_high),
        "wanted_side_high_mv": abs(wanted_high) * 1e3,
        "gmin_reruns": retried,
    }


if __name__ == "__main__":
    sys.exit(bench.main(measure))
