import itertools
import math
from collections.abc import Sequence

import numpy as np

from rakwa import bench

R1_UNITS = 8               # R1 and the 100 kohm resistors share one rppd unit
NETWORK_UNITS = 10
RUNIT = 10e3               # the model's reference length for resistor capacitance


class FitError(ValueError):
    """Block runs that the model cannot be fitted to."""


def _finite(values, name: str) -> np.ndarray:
    array = np.asarray(values)
    if array.size == 0:
        raise FitError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} has NaN or infinite values")
    return array


# RESISTOR TWO-PORT
def resistor_y(r: float, cres: float, s) -> tuple[np.ndarray, np.ndarray]:
    """y11 (= y22) and y12 of a resistor as the model draws it.

    Two halves with 2/3 of its own capacitance in the middle and 1/6 at each
    end, the capacitance being cres for every RUNIT of resistance.
    """
    if r <= 0:
        raise FitError(f"resistance {r} is not positive")
    own = cres * r / RUNIT
    g = 2.0 / r
    middle = g * 2.0 + s * 2.0 / 3.0 * own
    y12 = -g * g / middle
    y11 = g + y12 + s * own / 6.0
    return y11, y12


def _real_lstsq(columns: Sequence[np.ndarray], target: np.ndarray) -> np.ndarray:
    """Real x that best solves sum(x_k columns_k) = target for complex data."""
    matrix = np.column_stack([np.concatenate([np.real(c), np.imag(c)]) for c in columns])
    vector = np.concatenate([np.real(target), np.imag(target)])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise FitError("the runs do not tell the unknowns apart")
    # Scaled columns, so that a femtofarad unknown and a kilohm one weigh alike
    scale = np.linalg.norm(matrix, axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, vector, rcond=None)
    return solution / scale


# OP-AMP
def _poles(a0: float, freq: np.ndarray, gain: np.ndarray) -> dict[str, float]:
    """GBW and second pole from 1/A = (1 + s/w1)(1 + s/w2)/A0, fitted at the given points."""
    s = 2j * math.pi * freq
    inverse = 1.0 / gain - 1.0 / a0
    # inverse = c1 s + c2 s^2, weighted to relative error
    weight = np.abs(gain)
    c1, c2 = _real_lstsq([s * weight, s * s * weight], inverse * weight)
    if c1 <= 0:
        raise FitError("the op-amp gain does not fall with frequency")
    c0 = 1.0 / a0
    if c2 <= 0:
        return {"gbw": 1.0 / (2 * math.pi * c1), "fp2": math.inf}
    # c2 s^2 + c1 s + c0 = c0 (1 + s/w1)(1 + s/w2)
    total, product = c1 / c2, c0 / c2
    root = math.sqrt(max(total * total / 4 - product, 0.0))
    w1, w2 = total / 2 - root, total / 2 + root
    if w1 <= 0:
        raise FitError("the fitted first pole is not positive")
    return {"gbw": a0 * w1 / (2 * math.pi), "fp2": w2 / (2 * math.pi)}


def unity_gain(a0: float, gbw: float, fp2: float) -> float:
    """Frequency at which the two-pole gain falls to one, as the op-amp bench measures GBW."""
    if not (a0 > 1 and gbw > 0 and fp2 > 0):
        raise FitError(f"no unity-gain frequency for A0 {a0}, GBW {gbw}, fp2 {fp2}")
    first = gbw / a0
    if math.isinf(fp2):
        return first * math.sqrt(a0 * a0 - 1)
    # (1 + x/f1^2)(1 + x/f2^2) = A0^2 with x = f^2
    a = 1.0 / (first * first * fp2 * fp2)
    b = 1.0 / (first * first) + 1.0 / (fp2 * fp2)
    c = 1.0 - a0 * a0
    x = 2 * -c / (b + math.sqrt(b * b - 4 * a * c))
    return math.sqrt(x)


def open_loop(freq, gain, low: float = 0.2e6, high: float = 5e6) -> dict[str, float]:
    """A0, GBW and second pole of an open-loop response.

    A0 is the gain at the lowest frequency, which must be 100 Hz or below.
    The poles are fitted between low and high, where the loops use the op-amp.
    """
    freq = _finite(np.asarray(freq, dtype=float), "frequency")
    gain = _finite(np.asarray(gain, dtype=complex), "open-loop gain")
    if freq.shape != gain.shape:
        raise FitError("frequency and gain differ in length")
    if np.any(np.diff(freq) <= 0):
        raise FitError("frequencies are not increasing")
    band = (freq >= low) & (freq <= high)
    if band.sum() < 3:
        raise FitError(f"fewer than three points between {low:g} and {high:g} Hz")
    a0 = abs(gain[0])
    if freq[0] > 100.0 or a0 <= 1:
        raise FitError(f"no open-loop gain at low frequency (|A| = {a0:g} at {freq[0]:g} Hz)")
    return {"a0": a0, **_poles(a0, freq[band], gain[band])}


def in_place(a0: float, freq, output, plus, minus) -> dict[str, float]:
    """GBW and second pole of an op-amp in its loop, from its output and input voltages.

    The arrays may hold several runs one after another. A0 comes from the
    open-loop run, since in a closed loop it shows only below the band.
    """
    freq = _finite(np.ravel(np.asarray(freq, dtype=float)), "frequency")
    output, plus, minus = (_finite(np.ravel(np.asarray(v, dtype=complex)), name)
                           for v, name in ((output, "output"), (plus, "plus input"),
                                           (minus, "minus input")))
    if not freq.shape == output.shape == plus.shape == minus.shape:
        raise FitError("op-amp voltages and frequency do not line up")
    if freq.size < 3:
        raise FitError("fewer than three points for the op-amp in place")
    difference = plus - minus
    if np.any(difference == 0):
        raise FitError("the op-amp inputs are equal")
    return _poles(a0, freq, output / difference)


# RESISTORS
def resistors(figures: dict[str, float]) -> dict[str, float]:
    """Resistor values from the networks' DC run, and R1 as 8/10 of Ra.

    R1 sits inside the drawn core with no pin at ap_inp, so it is taken as
    eight of the ten rppd units that make Ra. It sets only the source loading,
    since the fit of ap_inp finds R1 C1 itself.
    """
    values = {}
    for name in ("ra", "rb", "ri", "rf", "rp", "rq", "rs"):
        value = figures[f"{name}_ohm"]
        if not (math.isfinite(value) and value > 0):
            raise FitError(f"{name} = {value!r} ohm is not a positive resistance")
        values[name] = value
    values["r1"] = values["ra"] * R1_UNITS / NETWORK_UNITS
    return values


# R1 AND C1
def allpass_input(freq, v_in, v_plus, v_minus, r1: float) -> tuple[float, float, np.ndarray]:
    """R1's own capacitance (as cres), the op-amp input capacitance and C1 for each code.

    v_in, v_plus and v_minus are (codes, frequencies) arrays of in_i, ap_inp
    and ap_inn. Kirchhoff's law at ap_inp is linear in C1 and in the
    capacitance between the op-amp inputs once R1 is known, so cres is
    searched and the rest solved by least squares. C1 holds the bank, the
    op-amp's gate to drain capacitance and the wiring.
    """
    freq = _finite(np.asarray(freq, dtype=float), "frequency")
    arrays = [_finite(np.atleast_2d(np.asarray(v, dtype=complex)), name)
              for v, name in ((v_in, "in_i"), (v_plus, "ap_inp"), (v_minus, "ap_inn"))]
    v_in, v_plus, v_minus = arrays
    if not v_in.shape == v_plus.shape == v_minus.shape or v_in.shape[1] != freq.size:
        raise FitError("in_i, ap_inp, ap_inn and frequency do not line up")
    codes = v_in.shape[0]
    s = np.broadcast_to(2j * math.pi * freq, v_in.shape)
    rows = v_in.size

    # One column a code for C1, the last for the input capacitance
    matrix = np.zeros((rows, codes + 1), dtype=complex)
    for code in range(codes):
        matrix[code * freq.size:(code + 1) * freq.size, code] = s[code] * v_plus[code]
    matrix[:, codes] = (s * (v_plus - v_minus)).ravel()
    real_matrix = np.vstack([np.real(matrix), np.imag(matrix)])
    scale = np.linalg.norm(real_matrix, axis=0)

    def solve(cres):
        y11, y12 = resistor_y(r1, cres, s)
        target = -(y12 * v_in + y11 * v_plus).ravel()
        vector = np.concatenate([np.real(target), np.imag(target)])
        solution, *_ = np.linalg.lstsq(real_matrix / scale, vector, rcond=None)
        solution = solution / scale
        return solution, float(np.sum((real_matrix @ solution - vector) ** 2))

    # Golden-section search on cres, from none to 100 fF per RUNIT
    low, high = 0.0, 100e-15
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if solve(left)[1] < solve(right)[1]:
            high = right
        else:
            low = left
    cres = (low + high) / 2
    solution, _ = solve(cres)
    loads, cin = solution[:codes], solution[codes]
    if np.any(loads <= 0) or cin < 0:
        raise FitError(f"ap_inp gives C1 from {loads.min():.4g} F and an input capacitance of {cin:.4g} F")
    return cres, cin, loads


def bit_pairs(bits: int = bench.BITS) -> list[tuple[int, int]]:
    return list(itertools.combinations(range(bits), 2))


def bank(loads: np.ndarray, bits: int = bench.BITS) -> dict[str, float]:
    """C1 with every bit off, the weight of each bit and the coupling of each pair of bits.

    A pair adds its coupling whenever exactly one of its bits is on, because
    the capacitance between an on unit's grounded bottom node and an off
    unit's floating one then reaches ap_inp. Fitted by least squares over the codes.
    """
    loads = _finite(np.asarray(loads, dtype=float), "C1 by code")
    if loads.shape != (2 ** bits,):
        raise FitError(f"C1 needs all {2 ** bits} codes, got {loads.shape}")
    pairs = bit_pairs(bits)
    design = []
    for code in range(2 ** bits):
        on = bench.code_bits(code, bits)
        design.append([1.0] + on + [float(on[i] != on[j]) for i, j in pairs])
    solution, *_ = np.linalg.lstsq(np.array(design), loads, rcond=None)
    weights = {"c1_fixed": solution[0]}
    weights.update({f"c1_bit{bit}": solution[1 + bit] for bit in range(bits)})
    if any(value <= 0 for value in weights.values()):
        raise FitError(f"a bank weight is not positive: {weights}")
    weights.update({f"c1_cross{i}{j}": solution[1 + bits + index]
                    for index, (i, j) in enumerate(pairs)})
    return weights


# SIDE SELECT
def switch(runs: Sequence[dict]) -> dict[str, float]:
    """On-resistance of the side-select routes and the capacitance of each input pin.

    The runs are taken with side low, so in_i feeds ap_in and in_q feeds buf_in.
    At each pin the source current charges the pin's capacitance and crosses the
    route that is on, which carries the drop from the pin to its internal node
    over ron. The four routes are the same switch, so one ron serves both.
    """
    def stack(name):
        return _finite(np.concatenate([np.asarray(run[name], dtype=complex) for run in runs]), name)

    s = np.concatenate([2j * math.pi * np.asarray(run["freq"], dtype=float) for run in runs])
    v = {name: stack(name) for name in ("in_i", "in_q", "ap_in", "buf_in", "isrc_i", "isrc_q")}
    if not all(value.shape == s.shape for value in v.values()):
        raise FitError("pin voltages, source currents and frequency do not line up")
    zero = np.zeros_like(s)
    conductance, c_in_i, c_in_q = _real_lstsq(
        [np.concatenate([v["in_i"] - v["ap_in"], v["in_q"] - v["buf_in"]]),
         np.concatenate([s * v["in_i"], zero]),
         np.concatenate([zero, s * v["in_q"]])],
        np.concatenate([v["isrc_i"], v["isrc_q"]]))
    if not conductance > 0:
        raise FitError(f"the side-select routes give a conductance of {conductance:.4g} S")
    return {"ron": 1.0 / conductance, "c_in_i": c_in_i, "c_in_q": c_in_q}


# BIAS AND SUPPLY
def bias(pin_v: float, pin_a: float, supply_a: float) -> dict[str, float]:
    """Bias pin resistance and the supply current as a multiple of the pin current."""
    for name, value in (("bias pin voltage", pin_v), ("bias pin current", pin_a),
                        ("supply current", supply_a)):
        if not (math.isfinite(value) and value > 0):
            raise FitError(f"{name} of {value!r} is not a positive number")
    return {"rbias": pin_v / pin_a, "idd_ratio": supply_a / pin_a}


# NODE CAPACITANCES
def node_caps(runs: Sequence[dict], values: dict[str, float], cres: float, cin: float) -> dict[str, float]:
    """Capacitances of the compensated networks, the summer and the internal inputs.

    Each run holds complex node voltages over the frequency "freq", with side
    low. Kirchhoff's current law at ap_inn, buf_inn, sum_inn, ap_in and buf_in,
    with the model's resistors and ron, gives equations linear in the
    capacitances, solved by least squares over every run.
    """
    def stack(name):
        return np.concatenate([np.asarray(run[name], dtype=complex) for run in runs])

    s = np.concatenate([2j * math.pi * np.asarray(run["freq"], dtype=float) for run in runs])
    v = {name: stack(name) for name in
         ("in_i", "in_q", "ap_in", "buf_in", "vcm", "ap_inp", "ap_inn", "ap_out", "buf_inn",
          "buf_out", "sum_inn", "out")}
    y = {name: resistor_y(values[name], cres, s) for name in
         ("r1", "ra", "rb", "ri", "rf", "rp", "rq", "rs")}
    fitted = {}

    # Currents out of each node; the capacitors are the unknowns
    ca, cb, fitted["cn_ap"] = _real_lstsq(
        [s * (v["ap_inn"] - v["ap_in"]), s * (v["ap_inn"] - v["ap_out"]), s * v["ap_inn"]],
        -(y["ra"][1] * v["ap_in"] + y["ra"][0] * v["ap_inn"]
          + y["rb"][0] * v["ap_inn"] + y["rb"][1] * v["ap_out"]
          + s * cin * (v["ap_inn"] - v["ap_inp"])))
    fitted["ca"], fitted["cb"] = ca, cb
    fitted["ci"], fitted["cf"], fitted["cn_buf"] = _real_lstsq(
        [s * (v["buf_inn"] - v["buf_in"]), s * (v["buf_inn"] - v["buf_out"]), s * v["buf_inn"]],
        -(y["ri"][1] * v["buf_in"] + y["ri"][0] * v["buf_inn"]
          + y["rf"][0] * v["buf_inn"] + y["rf"][1] * v["buf_out"]
          + s * cin * (v["buf_inn"] - v["vcm"])))
    fitted["cl"], fitted["cn_sum"] = _real_lstsq(
        [s * (v["sum_inn"] - v["out"]), s * v["sum_inn"]],
        -(y["rp"][1] * v["ap_out"] + y["rp"][0] * v["sum_inn"]
          + y["rq"][1] * v["buf_out"] + y["rq"][0] * v["sum_inn"]
          + y["rs"][0] * v["sum_inn"] + y["rs"][1] * v["out"]
          + s * cin * (v["sum_inn"] - v["vcm"])))

    # Internal inputs: what the route brings less what R1, Ra and Ca, or Rin and Ci, draw
    conductance = 1.0 / values["ron"]
    (fitted["c_ap_in"],) = _real_lstsq(
        [s * v["ap_in"]],
        conductance * (v["in_i"] - v["ap_in"])
        - (y["r1"][0] * v["ap_in"] + y["r1"][1] * v["ap_inp"]
           + y["ra"][0] * v["ap_in"] + y["ra"][1] * v["ap_inn"]
           + s * ca * (v["ap_in"] - v["ap_inn"])))
    (fitted["c_buf_in"],) = _real_lstsq(
        [s * v["buf_in"]],
        conductance * (v["in_q"] - v["buf_in"])
        - (y["ri"][0] * v["buf_in"] + y["ri"][1] * v["buf_inn"]
           + s * fitted["ci"] * (v["buf_in"] - v["buf_inn"])))
    return fitted
