import math

import numpy as np
import pytest

from sieve import measure


def butterworth_db(frequency, corner):
    return -10 * math.log10(1 + (frequency / corner) ** 4)


# tones

def test_tone_gives_peak_amplitude_and_phase():
    n = np.arange(256)
    samples = 0.3 * np.cos(2 * np.pi * 2e3 * n / 256e3 + 0.7) + 0.1
    found = measure.tone(samples, 256e3, 2e3)
    assert abs(found) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(found) == pytest.approx(0.7, abs=1e-9)


def test_tone_sees_a_sign_change():
    n = np.arange(256)
    plus = measure.tone(np.sin(2 * np.pi * 3e3 * n / 256e3), 256e3, 3e3)
    minus = measure.tone(-np.sin(2 * np.pi * 3e3 * n / 256e3), 256e3, 3e3)
    assert abs(np.angle(plus / minus)) == pytest.approx(np.pi, abs=1e-9)


def test_tone_separates_neighbours():
    n = np.arange(256)
    samples = 0.05 * np.sin(2 * np.pi * 1e3 * n / 256e3) + 0.02 * np.sin(2 * np.pi * 2e3 * n / 256e3)
    assert abs(measure.tone(samples, 256e3, 1e3)) == pytest.approx(0.05, rel=1e-9)
    assert abs(measure.tone(samples, 256e3, 2e3)) == pytest.approx(0.02, rel=1e-9)


def test_tone_refuses_a_record_that_is_not_coherent():
    with pytest.raises(measure.MeasureError):
        measure.tone(np.ones(250), 256e3, 1e3)


def test_tone_refuses_missing_or_broken_samples():
    with pytest.raises(measure.MeasureError):
        measure.tone([], 256e3, 1e3)
    with pytest.raises(measure.MeasureError):
        measure.tone([0.0] * 128 + [math.nan] * 128, 256e3, 1e3)


def test_gain_db():
    assert measure.gain_db(0.5, 1.0) == pytest.approx(-6.0206, abs=1e-4)
    assert measure.gain_db(-2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.gain_db(1.0, 0)


# edges and sampling

def square(period, count, rise_first=True, step=1e-9):
    time = np.arange(0, period * count, step)
    high = (time % period) < period / 2
    return time, np.where(high if rise_first else ~high, 1.8, 0.0)


def test_crossings_tell_rising_from_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert measure.crossings(time, wave, 0.9, "rise") == pytest.approx([0.5])
    assert measure.crossings(time, wave, 0.9, "fall") == pytest.approx([2.5])
    with pytest.raises(ValueError):
        measure.crossings(time, wave, 0.9, "both")


def test_instants_in_counts_whole_periods():
    edges = np.arange(10) * 4.0 + 1.0
    assert list(measure.instants_in(edges, 4.5, 3, 4.0)) == [5.0, 9.0, 13.0]
    with pytest.raises(measure.MeasureError):
        measure.instants_in(edges, 30.0, 3, 4.0)
    with pytest.raises(measure.MeasureError):
        measure.instants_in(np.array([1.0, 5.0, 10.0]), 0, 3, 4.0)


def test_at_times_interpolates_and_stays_inside():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.at_times(time, np.array([0.0, 1.0, 3.0]), [0.5, 1.5]) == pytest.approx([0.5, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.at_times(time, time, [2.5])


# corner

def test_corner_of_a_butterworth():
    for corner in (3880.0, 4000.0, 4120.0):
        gains = [butterworth_db(f, corner) for f in (3e3, 4e3, 5e3)]
        assert measure.corner_hz([3e3, 4e3, 5e3], gains) == pytest.approx(corner, rel=5e-4)


def test_corner_ignores_the_order_of_its_points():
    gains = [butterworth_db(f, 3950.0) for f in (5e3, 3e3, 4e3)]
    assert measure.corner_hz([5e3, 3e3, 4e3], gains) == pytest.approx(3950.0, rel=5e-4)


def test_corner_refuses_a_response_that_never_crosses():
    with pytest.raises(measure.MeasureError):
        measure.corner_hz([3e3, 4e3, 5e3], [-0.1, -0.2, -0.3])
    with pytest.raises(measure.MeasureError):
        measure.corner_hz([3e3, 4e3], [-1.0, -3.0])
    with pytest.raises(measure.MeasureError):
        measure.corner_hz([3e3, 4e3, 5e3], [-1.0, math.nan, -6.0])


# power, residual, worst

def test_power_from_the_drawn_charge():
    time = np.linspace(0, 4e-6, 401)
    charge = 100e-6 * time + 20e-12 * np.floor(time / 1e-6)
    assert measure.charge_power_mw(time, charge, 1.8, 0, 4e-6) == pytest.approx(1.8 * (0.1 + 0.02 * 4 / 4), rel=1e-6)
    assert measure.charge_power_mw(time, charge, 1.8, 0.5e-6, 2.5e-6) == pytest.approx(1.8 * (0.1 + 0.02), rel=1e-6)
    assert measure.charge_power_mw(time, -charge, 1.8, 0.5e-6, 2.5e-6) < 0
    with pytest.raises(measure.MeasureError):
        measure.charge_power_mw(time, charge, 1.8, 1e-6, 5e-6)


def test_residual_is_a_share_of_the_step():
    assert measure.residual_pct(1.0005, 1.0, 0.0) == pytest.approx(0.05)
    assert measure.residual_pct(0.9995, 1.0, 2.0) == pytest.approx(0.05)
    with pytest.raises(measure.MeasureError):
        measure.residual_pct(1.0, 1.0, 1.0)


def test_worst_in_either_order():
    assert measure.worst({"a": 0.02, "b": 0.04}, "max") == ("b", 0.04)
    assert measure.worst({"b": 0.04, "a": 0.02}, "max") == ("b", 0.04)
    assert measure.worst({"a": 61.0, "b": 58.0}, "min") == ("b", 58.0)
    assert measure.worst({"b": 58.0, "a": 61.0}, "min") == ("b", 58.0)
    with pytest.raises(measure.MeasureError):
        measure.worst({}, "max")


# files

def test_read_table(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time out clock\n 0 1 2\n 1e-6 3 4\n")
    table = measure.read_table(path, ["time", "out"])
    assert list(table["out"]) == [1.0, 3.0]


def test_read_table_refuses_garbled_or_missing_input(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.dat", ["time"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time out\n 0 1\n 1e-6 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled, ["time", "out"])
    short = tmp_path / "short.dat"
    short.write_text(" time out\n 0 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(short, ["time", "clock"])
    backwards = tmp_path / "backwards.dat"
    backwards.write_text(" time out\n 1 1\n 0 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(backwards, ["time", "out"])


def test_cpu_seconds():
    assert measure.cpu_seconds("Total analysis time (seconds) = 12.5\n") == 12.5
    with pytest.raises(measure.MeasureError):
        measure.cpu_seconds("nothing here")
