import math

import numpy as np

MIN_POINTS_PER_CYCLE = 20
RESAMPLE_POINTS = 512  # per cycle

# Window ends may overshoot the data by this fraction of a period (float rounding)
WINDOW_SLACK = 1e-9


def _check_waveform(time, value) -> tuple[np.ndarray, np.ndarray]:
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)
    if time.ndim != 1 or value.ndim != 1 or len(time) != len(value):
        raise ValueError("time and value must be one-dimensional and of equal length")
    if len(time) < 3:
        raise ValueError("fewer than three time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("NaN or infinite value in the waveform")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, value


def _slopes(time: np.ndarray, value: np.ndarray) -> np.ndarray:
    """Derivative at every point from the parabola through it and its neighbours."""
    step = np.diff(time)
    secant = np.diff(value) / step
    slope = np.empty(len(value), dtype=secant.dtype)
    slope[1:-1] = (step[1:] * secant[:-1] + step[:-1] * secant[1:]) / (step[:-1] + step[1:])
    slope[0] = secant[0] + (secant[0] - secant[1]) * step[0] / (step[0] + step[1])
    slope[-1] = secant[-1] + (secant[-1] - secant[-2]) * step[-1] / (step[-1] + step[-2])
    return slope


def _hermite(time: np.ndarray, value: np.ndarray, points: np.ndarray) -> np.ndarray:
    """Cubic Hermite interpolation of the waveform at points."""
    slope = _slopes(time, value)
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    step = time[index + 1] - time[index]
    u = (points - time[index]) / step
    return (
        (2 * u**3 - 3 * u**2 + 1) * value[index]
        + (u**3 - 2 * u**2 + u) * step * slope[index]
        + (3 * u**2 - 2 * u**3) * value[index + 1]
        + (u**3 - u**2) * step * slope[index + 1]
    )


def _resample(time, value, freq: float, start: float, cycles: int) -> tuple[np.ndarray, np.ndarray]:
    """The waveform on a uniform grid over whole cycles from start.

    ngspice time points are not uniform. A cubic through the points follows
    the waveform far closer than straight lines, whose error would scale the
    phasor by about 1 - (w h)^2 / 12 for a step h.
    """
    time, value = _check_waveform(time, value)
    if not (math.isfinite(freq) and freq > 0):
        raise ValueError(f"bad frequency {freq!r}")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")

    # Window inside the data
    period = 1.0 / freq
    stop = start + cycles * period
    slack = WINDOW_SLACK * period
    if not math.isfinite(start) or start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(
            f"window {start:g} to {stop:g} s is not inside the data ({time[0]:g} to {time[-1]:g} s)"
        )

    # Density of the data in the window
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < MIN_POINTS_PER_CYCLE * cycles:
        raise ValueError(
            f"only {inside} points in {cycles} cycles, need {MIN_POINTS_PER_CYCLE} per cycle"
        )

    # Midpoints, so that a drift in the waveform does not bias the mean
    grid = start + (np.arange(cycles * RESAMPLE_POINTS) + 0.5) * (period / RESAMPLE_POINTS)
    grid = np.clip(grid, time[0], time[-1])
    return grid, _hermite(time, value, grid)


def tone(time, value, freq: float, start: float, cycles: int) -> complex:
    """Phasor at freq (A e^{jp} for A cos(w t + p)) over whole cycles from start.

    The phase is referred to t = 0.
    """
    grid, samples = _resample(time, value, freq, start, cycles)
    return complex(2.0 * np.mean(samples * np.exp(-2j * math.pi * freq * grid)))


def mean(time, value, start: float, cycles: int, freq: float) -> float:
    """Average of the waveform over the same whole cycles as tone()."""
    grid, samples = _resample(time, value, freq, start, cycles)
    if np.iscomplexobj(samples):
        raise ValueError("mean of a complex waveform")
    return float(np.mean(samples))


def separate(out_1: complex, out_2: complex) -> tuple[complex, complex]:
    """Wanted and image output phasors from the two runs.

    Run 1 drives wanted plus image, run 2 wanted minus image.
    """
    out_1 = complex(out_1)
    out_2 = complex(out_2)
    return (out_1 + out_2) / 2, (out_1 - out_2) / 2


def channel_irr_db(wanted: complex, image: complex) -> float:
    """20 log10(|wanted| / |image|); inf when the image is exactly zero."""
    wanted = abs(complex(wanted))
    image = abs(complex(image))
    if math.isnan(wanted) or math.isnan(image):
        raise ValueError("NaN phasor")
    if wanted == 0 and image == 0:
        raise ValueError("both wanted and image are zero")
    if image == 0:
        return math.inf
    if wanted == 0:
        return -math.inf
    return 20.0 * math.log10(wanted / image)
