import math
import os
import sys
from pathlib import Path

import numpy as np

from rakwa import bench, spectrum, spice

TOLERANCE = 0.01           # of the final wanted amplitude
WINDOW_STEP = 0.1          # of a period, between the starts of two windows
FINAL_CYCLES = 4
SETTLED = 2e-3             # relative change of the final amplitude between its halves
OFF_SETTLE_S = 5e-6        # from en falling to the start of the off window


def rising_edge(time, en) -> float:
    """Time at which en last crosses half of its final level upwards.

    en may fall before that, but it must rise exactly once and stay high.
    """
    time = np.asarray(time, dtype=float)
    en = np.asarray(en, dtype=float)
    if len(time) != len(en) or len(time) < 2:
        raise ValueError("en and time differ in length or are too short")
    level = 0.5 * en[-1]
    if not en[-1] > 0:
        raise ValueError(f"en ends at {en[-1]:g} V, not high")
    above = en >= level
    changes = np.flatnonzero(above[1:] != above[:-1])
    rises = [k for k in changes if above[k + 1]]
    if len(rises) != 1 or changes[-1] != rises[0]:
        raise ValueError(f"en rises {len(rises)} times and crosses {len(changes)} times, "
                         "not once up at the end")
    k = rises[0]
    return float(time[k] + (level - en[k]) * (time[k + 1] - time[k]) / (en[k + 1] - en[k]))


def falling_edge(time, en) -> float:
    """Time at which en first crosses half of vdd downwards, vdd being en's first level."""
    time = np.asarray(time, dtype=float)
    en = np.asarray(en, dtype=float)
    level = 0.5 * en[0]
    below = np.flatnonzero(en < level)
    if not en[0] > 0 or len(below) == 0:
        raise ValueError("en does not start high and fall")
    k = below[0] - 1
    return float(time[k] + (level - en[k]) * (time[k + 1] - time[k]) / (en[k + 1] - en[k]))


def off_amplitude(time, out, en, freq: float = bench.FREQ) -> float:
    """Tone at out in power-down, over the whole cycles from OFF_SETTLE_S after en falls until it rises."""
    start = falling_edge(time, en) + OFF_SETTLE_S
    cycles = int((rising_edge(time, en) - start) * freq)
    if cycles < 2:
        raise ValueError(f"the off window holds {cycles} whole cycles")
    return abs(spectrum.tone(np.asarray(time, dtype=float), np.asarray(out, dtype=float), freq, start, cycles))


def final_amplitude(time, out, freq: float = bench.FREQ) -> float:
    """Amplitude over the last whole cycles, after checking that their two halves agree."""
    period = 1.0 / freq
    half = FINAL_CYCLES // 2
    start = time[-1] - FINAL_CYCLES * period
    early = abs(spectrum.tone(time, out, freq, start, half))
    late = abs(spectrum.tone(time, out, freq, start + half * period, half))
    if abs(late - early) > SETTLED * late:
        raise ValueError(f"out has not settled by the end: {early:.6g} then {late:.6g} V")
    return abs(spectrum.tone(time, out, freq, start, FINAL_CYCLES))


def wake_time(time, out, en, freq: float = bench.FREQ, tolerance: float = TOLERANCE) -> float:
    """Time from en rising to the end of the last whole-cycle window outside tolerance.

    Windows of one period start every WINDOW_STEP of a period from the edge. A
    window can only be read once it has ended, so the least answer is one period.
    """
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    edge = rising_edge(time, en)
    final = final_amplitude(time, out, freq)
    if not final > 0:
        raise ValueError("no wanted tone at the output")
    period = 1.0 / freq
    last_start = time[-1] - (FINAL_CYCLES + 1) * period
    starts = edge + period * WINDOW_STEP * np.arange(int((last_start - edge) / (period * WINDOW_STEP)) + 1)
    if len(starts) < 2:
        raise ValueError("the run ends too soon after en rises")
    amplitudes = np.array([abs(spectrum.tone(time, out, freq, start, 1)) for start in starts])
    outside = np.flatnonzero(abs(amplitudes - final) > tolerance * final)
    if len(outside) == 0:
        return period
    if outside[-1] == len(starts) - 1:
        raise ValueError("out is still outside the tolerance at the last window")
    return float(starts[outside[-1]] + period - edge)


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        raise RuntimeError("SIGNOFF_DIR is not a folder")
    table = spice.read_table(folder / "wake.txt")
    time, out, en = (np.real(table[name]) for name in ("time", "outv", "env"))
    final = final_amplitude(time, out)
    print(f"wake_us = {wake_time(time, out, en) * 1e6:.6g}")
    print(f"wanted_mv = {final * 1e3:.6g}")
    print(f"off_feedthrough_mv = {off_amplitude(time, out, en) * 1e3:.6g}")
    return 0 if math.isfinite(final) else 1


if __name__ == "__main__":
    sys.exit(main())
