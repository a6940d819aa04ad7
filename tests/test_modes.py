import math

import numpy as np
import pytest

from rakwa import bench, load_sweep, wake

PERIOD = 1 / bench.FREQ
EDGE = 3e-6


# WAKE-UP TIME

def waveform(envelope, stop=18e-6, points=36001):
    time = np.linspace(0, stop, points)
    en = np.where(time < EDGE, 0.0, 1.2)
    out = 0.35 + envelope(time) * np.cos(2 * np.pi * bench.FREQ * time + 0.4)
    return time, out, en


def rising(tau):
    return lambda time: 0.08 * np.where(time < EDGE, 0.0, 1 - np.exp(-(time - EDGE) / tau))


def expected_wake(tau):
    # A one-period window from s averages the envelope to 1 - (tau/T) e^(-s/tau) (1 - e^(-T/tau)).
    # The window's phasor also carries a small part of the envelope's slope, so the
    # answer is held to two window steps.
    start = tau * math.log(tau / PERIOD * (1 - math.exp(-PERIOD / tau)) / wake.TOLERANCE)
    return start + PERIOD


@pytest.mark.parametrize("tau", [0.3e-6, 0.6e-6])
def test_wake_of_an_exponential_envelope(tau):
    time, out, en = waveform(rising(tau))
    assert wake.wake_time(time, out, en) == pytest.approx(expected_wake(tau), abs=2 * wake.WINDOW_STEP * PERIOD)


def test_slower_envelope_wakes_later():
    fast = wake.wake_time(*waveform(rising(0.3e-6)))
    slow = wake.wake_time(*waveform(rising(0.6e-6)))
    assert slow > 1.5 * fast


@pytest.mark.parametrize("bump_at", [6e-6, 9e-6])
def test_wake_takes_the_last_window_outside(bump_at):
    # A late 3% bump must set the time, whether it comes before or after the envelope settles
    def envelope(time):
        bump = 0.03 * np.exp(-((time - bump_at) / 0.2e-6) ** 2)
        return rising(0.3e-6)(time) * (1 + bump)
    result = wake.wake_time(*waveform(envelope))
    assert bump_at - EDGE < result < bump_at - EDGE + 2 * PERIOD


def test_wake_refuses_an_output_that_never_settles():
    with pytest.raises(ValueError):
        wake.wake_time(*waveform(rising(5e-6)))


def test_wake_refuses_en_that_never_rises():
    time, out, en = waveform(rising(0.3e-6))
    with pytest.raises(ValueError):
        wake.wake_time(time, out, np.zeros_like(en))


def test_wake_refuses_en_that_bounces():
    time, out, en = waveform(rising(0.3e-6))
    en = en.copy()
    en[(time > 5e-6) & (time < 5.1e-6)] = 0.0
    with pytest.raises(ValueError):
        wake.wake_time(time, out, en)


def test_edge_after_a_power_down_is_the_rise():
    time = np.linspace(0, 6, 7)
    en = np.array([1.2, 1.2, 0.0, 0.0, 0.0, 1.2, 1.2])
    assert wake.rising_edge(time, en) == pytest.approx(4.5)


@pytest.mark.parametrize("en", [[0, 0, 1.2, 1.2, 1.2, 0, 0], [0, 1.2, 1.2, 0, 0, 1.2, 1.2]])
def test_edge_refuses_en_that_ends_low_or_rises_twice(en):
    with pytest.raises(ValueError):
        wake.rising_edge(np.linspace(0, 6, 7), np.array(en, dtype=float))


def test_off_amplitude_reads_the_power_down_window():
    time = np.linspace(0, 30e-6, 60001)
    en = np.where((time > 1e-6) & (time < 21e-6), 0.0, 1.2)
    level = np.where(en > 0, 0.08, 0.004)
    out = 0.35 + level * np.cos(2 * np.pi * bench.FREQ * time)
    assert wake.off_amplitude(time, out, en) == pytest.approx(0.004, rel=1e-3)


def test_off_amplitude_refuses_a_short_window():
    time = np.linspace(0, 12e-6, 24001)
    en = np.where((time > 1e-6) & (time < 7e-6), 0.0, 1.2)
    with pytest.raises(ValueError):
        wake.off_amplitude(time, 0.35 + 0 * time, en)


def test_edge_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert wake.rising_edge(time, np.array([0.0, 0.0, 1.2, 1.2])) == pytest.approx(1.5)


# LOAD SWEEP

def values_file(path, margins, rows=load_sweep.ROWS):
    lines = ["row,where,value,unit,netlist"]
    for (load, corner, temp), value in margins.items():
        for row in rows:
            lines.append(f"{row},{corner} cload={load}p temp={temp},{value},deg,schematic")
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep(margin_by_load):
    return {(load, corner, temp): margin_by_load[load] + (0.5 if corner == "tt" else 0.0)
            for load in margin_by_load for corner in ("tt", "ff") for temp in (-40, 85)}


@pytest.mark.parametrize("order", [(2, 3, 4), (4, 3, 2)])
def test_largest_load_whatever_the_file_order(tmp_path, order):
    margins = {2: 66.0, 3: 61.0, 4: 57.0}
    points = load_sweep.read_values(values_file(tmp_path / "v.csv", sweep({k: margins[k] for k in order})))
    assert load_sweep.largest_load(points) == 3


def test_worst_place_sets_the_load(tmp_path):
    points = load_sweep.read_values(values_file(tmp_path / "v.csv", sweep({2: 66.0, 3: 61.0})))
    points[(3.0, "ff", 85.0)]["pm_summer"] = 59.9
    assert load_sweep.largest_load(points) == 2


def test_no_passing_load_fails(tmp_path):
    points = load_sweep.read_values(values_file(tmp_path / "v.csv", sweep({2: 59.0})))
    with pytest.raises(ValueError):
        load_sweep.largest_load(points)


def test_missing_margin_fails(tmp_path):
    with pytest.raises(ValueError):
        load_sweep.read_values(values_file(tmp_path / "v.csv", sweep({2: 66.0}), rows=["pm_allpass"]))


def test_missing_place_fails(tmp_path):
    margins = sweep({2: 66.0, 3: 61.0})
    del margins[(3, "ff", 85)]
    with pytest.raises(ValueError):
        load_sweep.read_values(values_file(tmp_path / "v.csv", margins))


def test_garbled_place_fails(tmp_path):
    path = tmp_path / "v.csv"
    path.write_text("row,where,value,unit,netlist\npm_summer,tt temp=27,65,deg,schematic\n")
    with pytest.raises(ValueError):
        load_sweep.read_values(path)


def test_record_round_trip(tmp_path):
    points = load_sweep.read_values(values_file(tmp_path / "v.csv", sweep({2: 66.0, 2.5: 63.0})))
    load_sweep.write(points, tmp_path / "record.csv")
    lines = (tmp_path / "record.csv").read_text().splitlines()
    assert lines[0].startswith("# Generated by make load-sweep")
    assert lines[1] == ",".join(load_sweep.HEADER)
    assert lines[2] == "2,ff,-40,66.00,66.00,66.00"
    assert len(lines) == 2 + 8
