import sys
from dataclasses import dataclass

import numpy as np

from rakwa import bench, phasor, spice

SWEEP_POINTS = 13          # 0.5 to 2 MHz in 125 kHz steps, 1 MHz on a point
SWEEP_LOW = 0.5e6
SWEEP_HIGH = 2e6
SWEEP = f"ac lin {SWEEP_POINTS} {SWEEP_LOW:g} {SWEEP_HIGH:g}"
BAND_POINTS = 25           # 0.75 to 1.35 MHz in 25 kHz steps, for the datasheet's curve
BAND_LOW = 0.75e6
BAND_HIGH = 1.35e6
BAND = f"ac lin {BAND_POINTS} {BAND_LOW:g} {BAND_HIGH:g}"


@dataclass
class PathResponse:
    """AC response of one code: the I run (V_I driven) and the Q run (V_Q driven)."""
    freq: np.ndarray
    v_i: np.ndarray
    ap: np.ndarray
    out_i: np.ndarray
    v_q: np.ndarray
    buf: np.ndarray
    out_q: np.ndarray

    def at(self, freq: float) -> int:
        index = int(np.argmin(abs(self.freq - freq)))
        if abs(self.freq[index] - freq) > 1e-6 * freq:
            raise spice.SimulationError(f"no AC point at {freq:g} Hz")
        return index

    def figures(self, freq: float = bench.FREQ) -> dict[str, float]:
        k = self.at(freq)
        h_i = self.out_i[k] / self.v_i[k]
        h_q = self.out_q[k] / self.v_q[k]
        return {
            "phase_deg": phasor.phase_difference_deg(self.ap[k], self.v_i[k], self.buf[k], self.v_q[k]),
            "irr_db": phasor.irr_db(h_i, h_q),
            # Whole paths, so that the summer's input weights count
            "gain_error_pct": phasor.gain_error_pct(self.out_i[k], self.v_i[k], self.out_q[k], self.v_q[k]),
        }


def trim_sources(vdd: float, code: int, ramp: bool = False) -> list[str]:
    lines = []
    for bit, level in enumerate(bench.code_bits(code)):
        if ramp:
            lines.append(f"vtrim{bit} trim{bit}_src 0 pwl(0 0 {bench.RAMP_S:g} {level * vdd:g})")
        else:
            lines.append(f"vtrim{bit} trim{bit}_src 0 dc {level * vdd:g}")
    return lines


def set_code(vdd: float, code: int) -> list[str]:
    return [f"alter vtrim{bit} dc = {level * vdd:g}"
            for bit, level in enumerate(bench.code_bits(code))]


def ac_pair(tag: str, analysis: str, ap: str = "xdut.ap_out", buf: str = "xdut.buf_out") -> list[str]:
    """Two AC runs, one for each input, each written to its own table."""
    return [
        "alter vsi ac = 1",
        "alter vsq ac = 0",
        analysis,
        "let vi = v(si)",
        f"let ap = v({ap})",
        "let outv = v(out)",
        f"wrdata {tag}_i.txt vi ap outv",
        "alter vsi ac = 0",
        "alter vsq ac = 1",
        analysis,
        "let vq = v(sq)",
        f"let buf = v({buf})",
        "let outv = v(out)",
        f"wrdata {tag}_q.txt vq buf outv",
    ]


# The search keeps only the vectors that it writes, because ngspice holds every AC
# run in memory: 1.6 GB for the 64 runs at 27 C on the extracted core, without this.
# Every AC recomputes the operating point, and source stepping reaches it about twice
# as fast as gmin stepping here, with the same tables to within reltol. noopiter skips
# the plain Newton attempt that precedes it. That attempt failed at every operating
# point anyway, and with the control leaf in place it sometimes met a singular matrix
# at the bank's bottom plates, which the measurement package refuses.
SOURCE_STEPPING = "option gminsteps=0 noopiter"
SEARCH_SETUP = [
    "set wr_vecnames",
    "set wr_singlescale",
    "save si sq xdut.ap_out xdut.buf_out out vsense#branch",
    SOURCE_STEPPING,
]


# Fallbacks in turn where source stepping fails. With the control leaf in place it fails
# at ss and -40 C with the default gmin and converges with ten times that gmin, which
# moved the all-pass phase by 0.0035 degree at ss and 27 C. gmin stepping ahead of
# source stepping is the last resort, about 2.7 times slower.
FALLBACKS = [SOURCE_STEPPING + " gmin=1e-11", "* gmin stepping, then source stepping"]


def run_stepped(path, folder, text: str) -> tuple[str, int]:
    """Run a deck that reaches its operating points by source stepping alone.

    Where source stepping fails and ngspice falls back to its transient op, it is
    stopped there and the deck is run again with the next of FALLBACKS. The second
    value counts the reruns. Any other failure, or a transient op in the last
    rerun, fails.
    """
    if text.count(SOURCE_STEPPING) != 1:
        raise ValueError("the deck does not set source stepping exactly once")
    decks = [text] + [text.replace(SOURCE_STEPPING, fallback) for fallback in FALLBACKS]
    for reruns, deck in enumerate(decks):
        path.write_text(deck)
        if reruns == len(decks) - 1:
            return spice.run(path, folder), reruns
        try:
            return spice.run(path, folder, stop_on=spice.ERROR_PATTERNS["operating point failed"]), reruns
        except spice.SimulationError as error:
            if not str(error).startswith("operating point failed"):
                raise


def ac_sources(vdd: float, code: int, side: int = 0) -> list[str]:
    """Supply, common mode, both inputs with I driven, bias generator and CMOS pins."""
    return [
        "",
        "* SOURCES",
        "vdd vdd 0 dc {vdd}",
        f"vcm vcm_src 0 dc {bench.VCM:g}",
        f"vsi si 0 dc {bench.VCM:g} ac 1",
        f"vsq sq 0 dc {bench.VCM:g} ac 0",
    ] + bench.bias_generator() + trim_sources(vdd, code) + bench.mode_sources(vdd, side=side)


def search_lines(vdd: float) -> list[str]:
    lines = [f"option temp = {bench.TRIM_TEMP:g}",
             "op",
             "let sense = -i(vsense)",
             'echo "sense_search = $&sense"']
    for code in range(2 ** bench.BITS):
        lines += set_code(vdd, code)
        lines += ac_pair(f"search_{code}", SWEEP)
    return lines


def deck(corner: bench.Corner) -> str:
    """One ngspice run: the search at 27 C, then every code at the run temperature.

    Both halves share one netlist load, so a mismatch sample keeps its draw.
    At 27 C the search itself is the measurement.
    """
    vdd = corner.vdd
    text = bench.circuit(corner, "Rakwa trim search")
    sources = ac_sources(vdd, bench.TYPICAL_CODE)
    control = [".control"] + SEARCH_SETUP
    control += search_lines(vdd)
    control += [f"option temp = {corner.temp:g}",
                "op",
                "let sense = -i(vsense)",
                'echo "sense_run = $&sense"']
    if corner.temp != bench.TRIM_TEMP:
        for code in range(2 ** bench.BITS):
            control += set_code(vdd, code)
            control += ac_pair(f"run_{code}", SWEEP)
    control += ["quit 0", ".endc", ".end"]
    return text + "\n".join(sources) + "\n" + "\n".join(control) + "\n"


def side_high_deck(corner: bench.Corner, code: int) -> str:
    """A second run at the picked code with side high, I then Q driven at 1 MHz.

    At 27 C it first takes the band with side low, for the datasheet's curve, except
    in a mismatch sample, where nothing reads it. The trim code does not depend on
    the side, so the search is not repeated. As in the search, the operating point
    at the run temperature starts from the one at 27 C.
    """
    vdd = corner.vdd
    text = bench.circuit(corner, "Rakwa trim bench, side high")
    sources = ac_sources(vdd, code, side=1)
    control = [".control"] + SEARCH_SETUP + [f"option temp = {bench.TRIM_TEMP:g}"]
    if corner.temp == bench.TRIM_TEMP and not bench.mismatch_sample(corner):
        control += ["alter vside dc = 0"] + ac_pair("band", BAND) + [f"alter vside dc = {vdd:g}"]
    control += [
        "op",
        f"option temp = {corner.temp:g}",
        "op",
        "let sense = -i(vsense)",
        'echo "sense_side_high = $&sense"',
    ]
    control += ac_pair("side_high", f"ac lin 1 {bench.FREQ:g} {bench.FREQ:g}")
    control += ["quit 0", ".endc", ".end"]
    return text + "\n".join(sources) + "\n" + "\n".join(control) + "\n"


def side_high_irr(corner: bench.Corner, code: int, sense_run: float) -> tuple[float, int]:
    folder = corner.folder / "side_high"
    folder.mkdir(exist_ok=True)
    log, retried = run_stepped(folder / "side_high.sp", folder, side_high_deck(corner, code))
    sense = spice.figure(log, "sense_side_high")
    bench.check_same_temperature(sense_run, sense)
    response = read_response(folder, "side_high")
    k = response.at(bench.FREQ)
    return phasor.irr_side_high_db(response.out_i[k] / response.v_i[k],
                                   response.out_q[k] / response.v_q[k]), retried


def read_response(folder, tag: str) -> PathResponse:
    run_i = spice.read_table(folder / f"{tag}_i.txt")
    run_q = spice.read_table(folder / f"{tag}_q.txt")
    freq_i = np.real(run_i["frequency"])
    freq_q = np.real(run_q["frequency"])
    if freq_i.shape != freq_q.shape or not np.allclose(freq_i, freq_q):
        raise spice.SimulationError(f"{tag}: I and Q runs have different frequencies")
    return PathResponse(freq_i, run_i["vi"], run_i["ap"], run_i["outv"],
                        run_q["vq"], run_q["buf"], run_q["outv"])


def search(folder) -> tuple[int, dict[int, PathResponse]]:
    responses = {code: read_response(folder, f"search_{code}") for code in range(2 ** bench.BITS)}
    irr = {code: response.figures()["irr_db"] for code, response in responses.items()}
    return phasor.pick_code(irr), responses


def write_code_table(path, responses: dict[int, PathResponse], picked: int) -> None:
    """The search's phase, gain error and image rejection at 1 MHz and 27 C, one line a code."""
    lines = ["code,phase_deg,gain_error_pct,irr_db,picked"]
    for code, response in sorted(responses.items()):
        figures = response.figures()
        lines.append(f"{code},{figures['phase_deg']:.4f},{figures['gain_error_pct']:.4f},"
                     f"{figures['irr_db']:.3f},{int(code == picked)}")
    path.write_text("\n".join(lines) + "\n")


def measure(corner: bench.Corner) -> dict[str, float]:
    folder = corner.folder
    log, retried = run_stepped(folder / "trim.sp", folder, deck(corner))
    found = spice.figures(log, ["sense_search", "sense_run"])
    bench.check_temperature(found["sense_search"], found["sense_run"], corner.temp)

    code, responses = search(folder)
    write_code_table(folder / "codes.csv", responses, code)
    run = "search" if corner.temp == bench.TRIM_TEMP else "run"
    trimmed = read_response(folder, f"{run}_{code}")
    untrimmed = read_response(folder, f"{run}_{bench.TYPICAL_CODE}")
    below, above = phasor.codes_to_ends(code)
    result = {"code": code, "codes_below": below, "codes_above": above}
    result.update(trimmed.figures())
    result["flatness_db"] = phasor.flatness_db(
        trimmed.freq, trimmed.ap / trimmed.v_i, trimmed.buf / trimmed.v_q,
        SWEEP_LOW, SWEEP_HIGH)
    before = untrimmed.figures()
    result["phase_untrimmed_deg"] = before["phase_deg"]
    result["irr_untrimmed_db"] = before["irr_db"]
    result["irr_side_high_db"], retried_side = side_high_irr(corner, code, found["sense_run"])
    result["gmin_reruns"] = retried + retried_side
    return result


if __name__ == "__main__":
    sys.exit(bench.main(measure))
