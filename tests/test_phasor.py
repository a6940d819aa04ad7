import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from rakwa.phasor import (
    codes_to_ends,
    flatness_db,
    gain_error_pct,
    irr_db,
    irr_side_high_db,
    phase_difference_deg,
    pick_code,
)
from rakwa.spice import read_table

CASES = Path(__file__).parent / "cases"

SOURCE_R = 1e3
R1 = 10e3
C1 = 15.91549431e-12  # x = 1 at 1 MHz
Q_INPUT_R = 10e3


def shifter(freq):
    """ap / V_I and buf / V_Q of the ideal shifter in tests/cases/shifter.inc."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    x = omega * R1 * C1
    input_z = R1 + 1 / (1j * omega * C1)
    divider = input_z / (SOURCE_R + input_z)
    allpass = (1 - 1j * x) / (1 + 1j * x)
    return divider * allpass, -Q_INPUT_R / (SOURCE_R + Q_INPUT_R) * np.ones_like(x)


# Closed forms at 1 MHz, where the capacitor reactance equals R1
DIVIDER_PHASE_DEG = -45.0 + math.degrees(math.atan(10 / 11))
DIVIDER_GAIN = math.sqrt(200 / 221)
PHASE_1MEG_DEG = 45.0 + math.degrees(math.atan(10 / 11))
GAIN_ERROR_1MEG_PCT = (DIVIDER_GAIN * 11 / 10 - 1) * 100


# PHASE DIFFERENCE

def test_phase_ideal_is_90():
    v_i = 0.8 * cmath.exp(-1j * math.radians(20))
    v_q = 0.5 * cmath.exp(1j * math.radians(30))
    assert phase_difference_deg(-1j * v_i, v_i, -v_q, v_q) == pytest.approx(90.0, abs=1e-9)


def test_phase_with_source_divider():
    v_i = 0.8 * cmath.exp(-1j * math.radians(20))
    v_q = 0.5 * cmath.exp(1j * math.radians(30))
    i_gain, q_gain = shifter(1e6)
    ap, buf = complex(i_gain) * v_i, complex(q_gain) * v_q

    assert PHASE_1MEG_DEG == pytest.approx(87.2737, abs=1e-4)
    assert phase_difference_deg(ap, v_i, buf, v_q) == pytest.approx(PHASE_1MEG_DEG, abs=1e-6)

    # Swapped I and Q
    assert phase_difference_deg(buf, v_q, ap, v_i) == pytest.approx(360 - PHASE_1MEG_DEG, abs=1e-6)


def test_phase_uses_source_not_pin():
    v_i = 1.0
    i_gain, q_gain = shifter(1e6)
    ap = complex(i_gain) * v_i
    pin = v_i * cmath.rect(DIVIDER_GAIN, math.radians(DIVIDER_PHASE_DEG))
    from_pin = phase_difference_deg(ap, pin, complex(q_gain), 1.0)
    assert from_pin == pytest.approx(90.0, abs=1e-6)
    assert phase_difference_deg(ap, v_i, complex(q_gain), 1.0) - from_pin == pytest.approx(
        DIVIDER_PHASE_DEG, abs=1e-6
    )


@pytest.mark.parametrize(
    "angle_deg, expected",
    [(0.0, 0.0), (-1e-15, 0.0), (-90.0, 270.0), (179.0, 179.0), (-179.0, 181.0), (359.5, 359.5)],
)
def test_phase_wraps_into_0_360(angle_deg, expected):
    result = phase_difference_deg(cmath.exp(1j * math.radians(angle_deg)), 1.0, 1.0, 1.0)
    assert 0.0 <= result < 360.0
    assert result == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize(
    "arguments",
    [(1j, 0, 1, 1), (1j, 1, 1, 0), (0, 1, 1, 1), (1j, 1, 0, 1), (complex("nan"), 1, 1, 1), (1j, 1, math.inf, 1)],
)
def test_phase_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        phase_difference_deg(*arguments)


# GAIN ERROR

def test_gain_error_with_source_divider():
    i_gain, q_gain = shifter(1e6)
    assert GAIN_ERROR_1MEG_PCT == pytest.approx(4.643, abs=1e-3)
    assert gain_error_pct(complex(i_gain) * 0.8, 0.8, complex(q_gain) * 0.5j, 0.5j) == pytest.approx(
        GAIN_ERROR_1MEG_PCT, abs=1e-9
    )

    # Swapped I and Q
    swapped = (1 / (1 + GAIN_ERROR_1MEG_PCT / 100) - 1) * 100
    assert gain_error_pct(complex(q_gain), 1.0, complex(i_gain), 1.0) == pytest.approx(swapped, abs=1e-9)


def test_gain_error_known_values():
    assert gain_error_pct(2.0, 1.0, 1.0, 1.0) == pytest.approx(100.0)
    assert gain_error_pct(1.0, 1.0, 2.0, 1.0) == pytest.approx(-50.0)
    assert gain_error_pct(-1.01j, 1.0, -1.0, 1.0) == pytest.approx(1.0)
    assert gain_error_pct(1.0, 2.0, 1.0, 1.0) == pytest.approx(-50.0)


def test_gain_error_rejects_bad_input():
    with pytest.raises(ValueError):
        gain_error_pct(1.0, 1.0, 0.0, 1.0)
    with pytest.raises(ValueError):
        gain_error_pct(complex("nan"), 1.0, 1.0, 1.0)
    with pytest.raises(ValueError):
        gain_error_pct(1.0, 0.0, 1.0, 1.0)


# IMAGE REJECTION

def exact_irr_db(gain_error: float, phase_error: float) -> float:
    gain = 1 + gain_error
    cosine = math.cos(phase_error)
    return 10 * math.log10((1 + gain**2 + 2 * gain * cosine) / (1 + gain**2 - 2 * gain * cosine))


def test_irr_ideal_and_inverted():
    assert irr_db(1j, 1.0) == math.inf
    assert irr_db(-1j, 1.0) == -math.inf

    # Swapped I and Q turns the ideal pair into an image pass
    assert irr_db(1.0, 1j) == -math.inf


@pytest.mark.parametrize("gain_error", [2e-3, -2e-3])
@pytest.mark.parametrize("phase_error", [3e-3, -3e-3])
def test_irr_small_errors(gain_error, phase_error):
    h_i = 1j * (1 + gain_error) * cmath.exp(1j * phase_error)
    result = irr_db(h_i, 1.0)
    assert result == pytest.approx(exact_irr_db(gain_error, phase_error), abs=1e-9)

    # IRR = 4 / (e^2 + theta^2), inverted from equation 10 of
    # "Design and simulation of 90 degree phase shifter", section 4.2
    approximate = 10 * math.log10(4 / (gain_error**2 + phase_error**2))
    assert result == pytest.approx(approximate, abs=0.02)


def test_irr_side_high_exchanges_the_terms():
    # Side high keeps the tone below the LO, whose pattern is H_I = -j H_Q
    assert irr_side_high_db(1j, 1.0) <= -40
    assert irr_side_high_db(1.0, 1j) >= 40
    assert irr_side_high_db(1.0, 1.01j) == pytest.approx(46.064, abs=1e-3)
    assert irr_side_high_db(1.01j, 1.0) == pytest.approx(-46.064, abs=1e-3)


@pytest.mark.parametrize("h_i, h_q", [(1.02j, 1.0), (1.0, 0.98j), (1 + 0.01j, 1j), (0.3, 2j)])
def test_irr_side_high_is_the_reciprocal_on_one_pair(h_i, h_q):
    assert irr_side_high_db(h_i, h_q) == pytest.approx(-irr_db(h_i, h_q), abs=1e-9)


@pytest.mark.parametrize("arguments", [(0, 0), (float("nan"), 1.0), (1.0, complex("inf"))])
def test_irr_side_high_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        irr_side_high_db(*arguments)


def test_irr_scales_with_common_gain():
    h_i = 1j * 1.01 * cmath.exp(0.02j)
    reference = irr_db(h_i, 1.0)
    factor = 0.3 * cmath.exp(1.1j)
    assert irr_db(factor * h_i, factor * 1.0) == pytest.approx(reference, abs=1e-9)
    assert irr_db(h_i, 1.0) != pytest.approx(irr_db(h_i, 0.5), abs=1.0)


def test_irr_of_shifter_at_1meg():
    i_gain, q_gain = shifter(1e6)
    divider = cmath.rect(DIVIDER_GAIN, math.radians(DIVIDER_PHASE_DEG))
    expected = 20 * math.log10(abs(divider + 10 / 11) / abs(divider - 10 / 11))
    assert expected == pytest.approx(29.66, abs=0.01)
    assert irr_db(-complex(i_gain), -complex(q_gain)) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("arguments", [(0, 0), (complex("nan"), 1), (1j, float("nan")), (math.inf, 1)])
def test_irr_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        irr_db(*arguments)


# FLATNESS

def flat_band(deviation_db):
    """Gains with the given I over Q ratio in dB, Q gain 0.9 at 45 degrees."""
    q_gain = 0.9 * np.exp(0.25j * np.pi) * np.ones(len(deviation_db))
    i_gain = q_gain * 10 ** (np.asarray(deviation_db) / 20) * 1j
    return i_gain, q_gain


def test_flatness_constant():
    freq = np.linspace(0.25e6, 4e6, 16)
    i_gain, q_gain = flat_band(np.full(16, -0.4))
    assert flatness_db(freq, i_gain, q_gain) == pytest.approx(0.4, abs=1e-12)
    assert flatness_db(freq, np.abs(i_gain), np.abs(q_gain)) == pytest.approx(0.4, abs=1e-12)


@pytest.mark.parametrize(
    "low_db, high_db, expected",
    [(0.3, -0.7, 0.7), (-0.7, 0.3, 0.7), (0.7, -0.3, 0.7), (-0.3, 0.7, 0.7)],
)
def test_flatness_peak_at_either_end(low_db, high_db, expected):
    freq = np.array([0.4e6, 0.5e6, 1e6, 2e6, 2.5e6])
    i_gain, q_gain = flat_band([3.0, low_db, 0.1, high_db, -4.0])
    assert flatness_db(freq, i_gain, q_gain) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("first, second", [(0.2, -0.5), (-0.5, 0.2)])
def test_flatness_peak_inside(first, second):
    freq = np.array([0.5e6, 0.8e6, 1.2e6, 2e6])
    i_gain, q_gain = flat_band([0.0, first, second, 0.0])
    assert flatness_db(freq, i_gain, q_gain) == pytest.approx(0.5, abs=1e-12)


def test_flatness_band_edge_between_points():
    # 2 dB at 0.4 MHz falling to 0 at 0.6 MHz, linear in log frequency
    freq = np.array([0.4e6, 0.6e6, 1e6, 3e6])
    i_gain, q_gain = flat_band([2.0, 0.0, 0.0, 0.0])
    expected = 2.0 * math.log(0.6 / 0.5) / math.log(0.6 / 0.4)
    assert flatness_db(freq, i_gain, q_gain) == pytest.approx(expected, abs=1e-12)


def test_flatness_custom_band():
    freq = np.array([0.5e6, 1e6, 2e6])
    i_gain, q_gain = flat_band([0.9, 0.1, 0.2])
    assert flatness_db(freq, i_gain, q_gain, low=1e6, high=2e6) == pytest.approx(0.2, abs=1e-12)


def test_flatness_from_ngspice_sweep():
    table = read_table(CASES / "allpass_ac.dat")
    result = flatness_db(
        table["frequency"], table["v(x1.ap)"] / table["v(si)"], table["v(x1.buf)"] / table["v(sq)"]
    )

    # Largest at 0.5 MHz, where the reactance is 20 kohm
    expected = 10 * math.log10(1.21 * 5 / 5.21)
    assert result == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize(
    "freq, i_gain, q_gain",
    [
        ([0.5e6, 1e6, 2e6], [1, 1], [1, 1, 1]),
        ([0.5e6, 1e6, 2e6], [1, 1, 1], [1, 1]),
        ([], [], []),
        ([0.5e6, 1e6, 2e6], [1, float("nan"), 1], [1, 1, 1]),
        ([0.5e6, float("nan"), 2e6], [1, 1, 1], [1, 1, 1]),
        ([0.6e6, 1e6, 2e6], [1, 1, 1], [1, 1, 1]),
        ([0.5e6, 1e6, 1.9e6], [1, 1, 1], [1, 1, 1]),
        ([0.5e6, 2e6, 1e6], [1, 1, 1], [1, 1, 1]),
        ([0.5e6, 1e6, 2e6], [1, 1, 1], [1, 0, 1]),
    ],
)
def test_flatness_rejects_bad_input(freq, i_gain, q_gain):
    with pytest.raises(ValueError):
        flatness_db(freq, i_gain, q_gain)


# TRIM CODE

def irr_table(peaks: dict[int, float]) -> dict[int, float]:
    table = {code: 20.0 + 0.1 * code for code in range(32)}
    table.update(peaks)
    return table


@pytest.mark.parametrize("best, second", [(5, 20), (20, 5)])
def test_pick_code_largest(best, second):
    assert pick_code(irr_table({best: 45.0, second: 44.0})) == best


def test_pick_code_ends():
    assert pick_code(irr_table({0: 60.0})) == 0
    assert pick_code({code: float(code) for code in range(32)}) == 31
    assert pick_code({code: -float(code) for code in range(32)}) == 0


def test_pick_code_tie_takes_lower():
    table = irr_table({7: 50.0, 12: 50.0})
    assert pick_code(table) == 7
    assert pick_code(dict(reversed(list(table.items())))) == 7


def test_pick_code_infinite_irr():
    assert pick_code(irr_table({9: 50.0, 23: math.inf})) == 23


def test_pick_code_pairs_and_bits():
    pairs = [(code, -abs(code - 3)) for code in reversed(range(8))]
    assert pick_code(pairs, bits=3) == 3


@pytest.mark.parametrize(
    "table",
    [
        {code: 1.0 for code in range(31)},
        {code: 1.0 for code in range(1, 32)},
        {**{code: 1.0 for code in range(32)}, 32: 2.0},
        {**{code: 1.0 for code in range(32)}, -1: 2.0},
        {**{code: 1.0 for code in range(32)}, 4: float("nan")},
        [(code, 1.0) for code in range(32)] + [(17, 1.0)],
        [(float(code), 1.0) for code in range(32)],
        {},
    ],
)
def test_pick_code_rejects_bad_tables(table):
    with pytest.raises(ValueError):
        pick_code(table)


@pytest.mark.parametrize("code, ends", [(0, (0, 31)), (31, (31, 0)), (12, (12, 19))])
def test_codes_to_ends(code, ends):
    assert codes_to_ends(code) == ends


def test_codes_to_ends_other_width():
    assert codes_to_ends(2, bits=3) == (2, 5)


@pytest.mark.parametrize("code", [-1, 32, 2.0, True])
def test_codes_to_ends_rejects_bad_code(code):
    with pytest.raises(ValueError):
        codes_to_ends(code)
