import cmath
import math
from collections.abc import Iterable, Mapping

import numpy as np

# Relative slack on band edges, to absorb the 9 digits wrdata prints
FREQ_RTOL = 1e-6


def _finite_complex(value: complex, name: str) -> complex:
    number = complex(value)
    if not (math.isfinite(number.real) and math.isfinite(number.imag)):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _ratio(numerator: complex, denominator: complex, name: str) -> complex:
    numerator = _finite_complex(numerator, name)
    denominator = _finite_complex(denominator, f"source of {name}")
    if denominator == 0:
        raise ValueError(f"source voltage of {name} is zero")
    return numerator / denominator


def phase_difference_deg(ap: complex, v_i: complex, buf: complex, v_q: complex) -> float:
    """Phase of ap/v_i minus phase of buf/v_q, in degrees within [0, 360).

    v_i and v_q are the source voltages behind the source resistors.
    """
    i_gain = _ratio(ap, v_i, "ap")
    q_gain = _ratio(buf, v_q, "buf")
    if i_gain == 0 or q_gain == 0:
        raise ValueError("phase of a zero phasor is undefined")

    difference = math.degrees(cmath.phase(i_gain * q_gain.conjugate())) % 360.0

    # A tiny negative angle rounds up to exactly 360 in the modulo
    if difference >= 360.0:
        difference = 0.0
    return difference


def gain_error_pct(i_out: complex, v_i: complex, q_out: complex, v_q: complex) -> float:
    """Gain of the I path over the gain of the Q path, minus one, in percent.

    i_out and q_out are the path outputs for the sources v_i and v_q.
    """
    i_gain = abs(_ratio(i_out, v_i, "I path output"))
    q_gain = abs(_ratio(q_out, v_q, "Q path output"))
    if q_gain == 0:
        raise ValueError("Q path gain is zero")
    return (i_gain / q_gain - 1.0) * 100.0


def _rejection_db(wanted: complex, image: complex) -> float:
    wanted, image = abs(wanted), abs(image)
    if wanted == 0 and image == 0:
        raise ValueError("both wanted and image terms are zero")
    if image == 0:
        return math.inf
    if wanted == 0:
        return -math.inf
    return 20.0 * math.log10(wanted / image)


def irr_db(h_i: complex, h_q: complex) -> float:
    """Image rejection 10 log10(|H_I + j H_Q|^2 / |H_I - j H_Q|^2) in dB.

    Returns inf when the image term is exactly zero and -inf when only the
    wanted term is. Raises ValueError when both are zero or an input is NaN.
    """
    h_i = _finite_complex(h_i, "h_i")
    h_q = _finite_complex(h_q, "h_q")
    return _rejection_db(h_i + 1j * h_q, h_i - 1j * h_q)


def irr_side_high_db(h_i: complex, h_q: complex) -> float:
    """Image rejection with side high, 10 log10(|H_I - j H_Q|^2 / |H_I + j H_Q|^2) in dB.

    With the routes crossed the tone below the LO is kept, so the wanted and
    image terms of irr_db exchange. Only runs taken with side high may use it,
    because on side-low runs it reads the reciprocal.
    """
    h_i = _finite_complex(h_i, "h_i")
    h_q = _finite_complex(h_q, "h_q")
    return _rejection_db(h_i - 1j * h_q, h_i + 1j * h_q)


def flatness_db(
    freq: Iterable[float],
    ap_over_vi: Iterable[complex],
    buf_over_vq: Iterable[complex],
    low: float = 0.5e6,
    high: float = 2e6,
) -> float:
    """Peak of |20 log10(|ap/v_i| / |buf/v_q|)| over low..high, ends included.

    The gains may be complex or magnitudes. When a band edge falls between
    two frequency points, the dB ratio there is interpolated linearly in
    log frequency, so the edge always counts.
    """
    freq = np.asarray(freq, dtype=float)
    i_gain = np.abs(np.asarray(ap_over_vi))
    q_gain = np.abs(np.asarray(buf_over_vq))

    # Input checks
    if freq.ndim != 1 or i_gain.ndim != 1 or q_gain.ndim != 1:
        raise ValueError("frequency and gains must be one-dimensional")
    if not len(freq) == len(i_gain) == len(q_gain):
        raise ValueError(
            f"length mismatch: {len(freq)} frequencies, {len(i_gain)} I gains, {len(q_gain)} Q gains"
        )
    if len(freq) == 0:
        raise ValueError("no frequency points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(i_gain)) and np.all(np.isfinite(q_gain))):
        raise ValueError("NaN or infinite value in the data")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies are not strictly increasing")
    if np.any(freq <= 0):
        raise ValueError("frequencies must be positive")
    if not 0 < low < high:
        raise ValueError(f"bad band {low} to {high}")
    if freq[0] > low * (1 + FREQ_RTOL) or freq[-1] < high * (1 - FREQ_RTOL):
        raise ValueError(f"data spans {freq[0]:g} to {freq[-1]:g} Hz, band is {low:g} to {high:g} Hz")
    if np.any(i_gain == 0) or np.any(q_gain == 0):
        raise ValueError("zero gain in the data")

    deviation = 20.0 * np.log10(i_gain / q_gain)

    # Points inside the band plus both edges
    inside = (freq >= low * (1 - FREQ_RTOL)) & (freq <= high * (1 + FREQ_RTOL))
    edges = np.interp(np.log([low, high]), np.log(freq), deviation)
    return float(np.max(np.abs(np.concatenate([deviation[inside], edges]))))


def _check_bits(bits: int) -> int:
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits < 1:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")
    return 1 << int(bits)


def _check_code(code: int, count: int) -> int:
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise ValueError(f"trim code must be an integer, got {code!r}")
    if not 0 <= code < count:
        raise ValueError(f"trim code {code} outside 0..{count - 1}")
    return int(code)


def pick_code(
    irr_by_code: Mapping[int, float] | Iterable[tuple[int, float]], bits: int = 5
) -> int:
    """Trim code with the largest IRR in dB.

    Every code 0..2**bits - 1 must be given exactly once with a non-NaN IRR.
    A sequence of (code, irr) pairs is accepted too, so that repeated codes
    can be caught. On a tie the lower code wins.
    """
    count = _check_bits(bits)
    pairs = irr_by_code.items() if isinstance(irr_by_code, Mapping) else irr_by_code

    table: dict[int, float] = {}
    for code, irr in pairs:
        code = _check_code(code, count)
        if code in table:
            raise ValueError(f"trim code {code} given twice")
        irr = float(irr)
        if math.isnan(irr):
            raise ValueError(f"IRR of trim code {code} is NaN")
        table[code] = irr

    missing = sorted(set(range(count)) - set(table))
    if missing:
        raise ValueError(f"trim codes missing: {missing}")

    best = 0
    for code in range(1, count):
        if table[code] > table[best]:
            best = code
    return best


def codes_to_ends(code: int, bits: int = 5) -> tuple[int, int]:
    """Trim steps left below and above a code: (code, 2**bits - 1 - code)."""
    count = _check_bits(bits)
    code = _check_code(code, count)
    return code, count - 1 - code
