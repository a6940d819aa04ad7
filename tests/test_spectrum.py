import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from rakwa.phasor import irr_db
from rakwa.spectrum import channel_irr_db, mean, separate, tone
from rakwa.spice import read_table

CASES = Path(__file__).parent / "cases"
FREQ = 1e6
PERIOD = 1 / FREQ


def uniform_time(stop: float, points_per_cycle: int) -> np.ndarray:
    return np.arange(0, stop * (1 + 1e-12), PERIOD / points_per_cycle)


def uneven_time(stop: float) -> np.ndarray:
    """Steps of 5 to 15 ns plus a burst of tiny steps, as ngspice takes near a breakpoint."""
    time = [0.0]
    while time[-1] < stop:
        time.append(time[-1] + 10e-9 * (1 + 0.5 * math.sin(2 * math.pi * time[-1] / 1.7e-6)))
    burst = 3.1e-6 + np.geomspace(1e-15, 5e-9, 12)
    return np.unique(np.concatenate([time, burst]))


def cosine(time, amplitude, phase, offset=0.0, harmonics=True):
    wave = offset + amplitude * np.cos(2 * np.pi * FREQ * time + phase)
    if harmonics:
        wave += 0.2 * amplitude * np.cos(2 * np.pi * 2 * FREQ * time + 0.3)
        wave += 0.1 * amplitude * np.sin(2 * np.pi * 3 * FREQ * time)
    return wave


# PHASOR OF A TONE

@pytest.mark.parametrize("amplitude, phase", [(0.08, 0.0), (0.08, 1.2), (0.5, -2.5), (1e-3, math.pi)])
def test_tone_uniform(amplitude, phase):
    time = uniform_time(8e-6, 100)
    value = cosine(time, amplitude, phase, offset=0.6)
    result = tone(time, value, FREQ, 2e-6, 4)
    assert abs(result - cmath.rect(amplitude, phase)) < 1e-6 * amplitude


def test_tone_sine_is_minus_j():
    time = uniform_time(4e-6, 200)
    assert abs(tone(time, np.sin(2 * np.pi * FREQ * time), FREQ, 1e-6, 2) - (-1j)) < 1e-7
    assert abs(tone(time, -np.sin(2 * np.pi * FREQ * time), FREQ, 1e-6, 2) - 1j) < 1e-7


def test_tone_uneven_steps():
    time = uneven_time(8e-6)
    assert np.min(np.diff(time)) < 1e-14
    value = cosine(time, 0.04, 0.7, offset=0.6)
    for start in (0.0, 2.95e-6, 3.1e-6):
        assert abs(tone(time, value, FREQ, start, 3) - cmath.rect(0.04, 0.7)) < 1e-5 * 0.04


def test_tone_phase_refers_to_time_zero():
    time = uniform_time(8e-6, 100)
    value = cosine(time, 1.0, 0.4)
    first = tone(time, value, FREQ, 0.0, 1)
    later = tone(time, value, FREQ, 3.37e-6, 2)
    assert abs(first - later) < 1e-6


def test_tone_sparse_data_is_coarse_but_accepted():
    time = uniform_time(4e-6, 20)
    result = tone(time, cosine(time, 1.0, 0.3, harmonics=False), FREQ, 1e-6, 2)
    assert abs(result - cmath.rect(1.0, 0.3)) < 1e-3


def test_tone_of_other_frequency():
    time = uniform_time(8e-6, 100)
    value = np.cos(2 * np.pi * 2 * FREQ * time - 0.5)
    assert abs(tone(time, value, 2 * FREQ, 1e-6, 6) - cmath.rect(1.0, -0.5)) < 1e-5
    assert abs(tone(time, value, FREQ, 1e-6, 3)) < 1e-6


# MEAN

def test_mean_over_whole_cycles():
    time = uneven_time(8e-6)
    value = cosine(time, 0.3, 0.9, offset=0.6013)
    assert mean(time, value, 1.234e-6, 5, FREQ) == pytest.approx(0.6013, abs=1e-7)


def test_mean_of_ramp():
    time = uniform_time(4e-6, 50)
    assert mean(time, 2.0 * time / 1e-6, 1e-6, 2, FREQ) == pytest.approx(4.0, abs=1e-9)


# BAD WAVEFORMS

def bad_waveforms():
    time = uniform_time(6e-6, 100)
    value = np.cos(2 * np.pi * FREQ * time)
    with_nan = value.copy()
    with_nan[250] = np.nan
    repeated = time.copy()
    repeated[300] = repeated[299]
    backwards = time.copy()
    backwards[[300, 301]] = backwards[[301, 300]]
    sparse = uniform_time(6e-6, 15)
    return [
        pytest.param(time, value, -1e-7, 2, id="starts before data"),
        pytest.param(time, value, 4.5e-6, 2, id="ends after data"),
        pytest.param(time, value, 1e-6, 0, id="no cycles"),
        pytest.param(time, value, 1e-6, 1.5, id="fractional cycles"),
        pytest.param(time, with_nan, 1e-6, 2, id="nan"),
        pytest.param(repeated, value, 1e-6, 3, id="repeated time"),
        pytest.param(backwards, value, 1e-6, 3, id="time goes back"),
        pytest.param(time[:-1], value, 1e-6, 2, id="length mismatch"),
        pytest.param(sparse, np.cos(2 * np.pi * FREQ * sparse), 1e-6, 2, id="15 points per cycle"),
        pytest.param(time[:2], value[:2], 0.0, 1, id="two points"),
    ]


@pytest.mark.parametrize("time, value, start, cycles", bad_waveforms())
def test_bad_waveforms_raise(time, value, start, cycles):
    with pytest.raises(ValueError):
        tone(time, value, FREQ, start, cycles)
    with pytest.raises(ValueError):
        mean(time, value, start, cycles, FREQ)


def test_window_up_to_last_point():
    time = uniform_time(3e-6, 100)
    value = np.cos(2 * np.pi * FREQ * time)
    assert abs(tone(time, value, FREQ, 1e-6, 2) - 1.0) < 1e-6


# CHANNEL SEPARATION

def test_separate_known_phasors():
    wanted = 0.074 * cmath.exp(1.3j)
    image = 0.0021 * cmath.exp(-0.4j)
    result = separate(wanted + image, wanted - image)
    assert abs(result[0] - wanted) < 1e-15
    assert abs(result[1] - image) < 1e-15

    # Runs swapped: the image changes sign only
    swapped = separate(wanted - image, wanted + image)
    assert abs(swapped[1] + image) < 1e-15


def test_channel_irr_known_ratio():
    assert channel_irr_db(0.1, 0.001) == pytest.approx(40.0, abs=1e-12)
    assert channel_irr_db(0.001j, 0.1) == pytest.approx(-40.0, abs=1e-12)
    assert channel_irr_db(0.2, 0.001) - channel_irr_db(0.1, 0.001) == pytest.approx(
        20 * math.log10(2), abs=1e-12
    )
    assert channel_irr_db(0.1, 0) == math.inf


def test_channel_irr_rejects_bad_input():
    with pytest.raises(ValueError):
        channel_irr_db(0, 0)
    with pytest.raises(ValueError):
        channel_irr_db(complex("nan"), 0.1)


# NGSPICE TRANSIENT

def shifter_at_1meg() -> tuple[complex, complex]:
    """H_I and H_Q of the ideal shifter in tests/cases/shifter.inc at 1 MHz."""
    input_z = 10e3 - 10e3j
    return 1j * input_z / (1e3 + input_z), 10 / 11


def test_channel_runs_from_ngspice():
    table = read_table(CASES / "channel_tran.dat")
    time = table["time"]
    out_1 = tone(time, table["v(out1)"], FREQ, 5e-6, 1)
    out_2 = tone(time, table["v(out2)"], FREQ, 5e-6, 1)
    wanted, image = separate(out_1, out_2)

    # 40 mV per tone into the ideal shifter
    h_i, h_q = shifter_at_1meg()
    expected_wanted = 0.04 * (h_i + 1j * h_q)
    expected_image = 0.04 * (h_i - 1j * h_q)
    assert abs(wanted) * 1000 == pytest.approx(abs(expected_wanted) * 1000, rel=2e-4)
    assert abs(wanted) * 1000 == pytest.approx(74.39, abs=0.01)

    # The phase of the transient solution itself is off by about (w h)^2 / 12 for h = 10 ns
    assert abs(wanted - expected_wanted) < 5e-4 * abs(expected_wanted)
    assert abs(image - expected_image) < 0.02 * abs(expected_image)
    assert channel_irr_db(wanted, image) == pytest.approx(irr_db(h_i, h_q), abs=0.1)

    # Offset against the 0.6 V reference
    for name in ("v(out1)", "v(out2)"):
        offset_mv = (mean(time, table[name], 5e-6, 1, FREQ) - 0.6) * 1000
        assert offset_mv == pytest.approx(1.3, abs=1e-6)


def test_channel_irr_matches_ac_sweep():
    ac = read_table(CASES / "allpass_ac.dat")
    point = int(np.argmin(np.abs(ac["frequency"] - FREQ)))
    assert ac["frequency"][point] == FREQ
    h_i = -ac["v(x1.ap)"][point] / ac["v(si)"][point]
    h_q = -ac["v(x1.buf)"][point] / ac["v(sq)"][point]

    tran = read_table(CASES / "channel_tran.dat")
    wanted, image = separate(
        tone(tran["time"], tran["v(out1)"], FREQ, 5e-6, 1),
        tone(tran["time"], tran["v(out2)"], FREQ, 5e-6, 1),
    )
    assert channel_irr_db(wanted, image) == pytest.approx(irr_db(h_i, h_q), abs=0.1)
