import math

import numpy as np
import pytest

from sieve import measure, post
from test_post import write

STEP = 5e-9
GAP = 10e-9


def divided_channel(switch_at=0.6017e-3, stop=1.36e-3, gains=(-3.0, -12.3), short=None):
    """Clocks of the channel at 256 kHz, then at 128 kHz from the first period that starts after switch_at; the
    output is the source times each setting's gain. short = (period index, high time) shortens one phase 1."""
    starts, start, index = [], 0.0, 0
    while start < stop:
        period = 1 / 256e3 if start < switch_at else 1 / 128e3
        starts.append((start, period))
        start += period
    time = np.arange(0.0, stop, STEP)
    divided, phase1, phase2 = (np.zeros_like(time) for _ in range(3))
    for index, (begin, period) in enumerate(starts):
        middle, end = begin + period / 2, begin + period
        high1 = short[1] if short and index == short[0] else period / 2 - 2 * GAP
        divided[(time >= begin) & (time < middle)] = 1.8
        phase1[(time >= begin + GAP) & (time < begin + GAP + high1)] = 1.8
        phase2[(time >= middle + GAP) & (time < end - GAP)] = 1.8
    emf = 0.05 * np.sin(2 * np.pi * 4e3 * time)
    switched = next((begin for begin, period in starts if period > 1 / 256e3), stop)
    gain = np.where(time < switched, 10 ** (gains[0] / 20), 10 ** (gains[1] / 20))
    return {"time": time, "clock": phase2, "phase1": phase1, "divided": divided, "out": gain * emf, "emf": emf}


def test_phases_and_tones_at_both_settings(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write(tmp_path / "divider_channel.dat", divided_channel())
    figures = post.divider_channel(tmp_path)
    assert figures["tone_fast_db"] == pytest.approx(-3.0, abs=1e-3)
    assert figures["tone_slow_db"] == pytest.approx(-12.3, abs=1e-3)
    assert figures["gap_ns"] == pytest.approx(10, abs=2 * STEP * 1e9)
    assert figures["phase_us"] == pytest.approx(1e6 * (1 / 512e3 - 2 * GAP), abs=2 * STEP * 1e6)
    assert figures["divided_min_us"] == pytest.approx(1e6 / 512e3, abs=2 * STEP * 1e6)
    assert figures["divided_max_us"] == pytest.approx(1e6 / 256e3, abs=2 * STEP * 1e6)


def test_a_short_phase_after_the_change_is_found(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write(tmp_path / "divider_channel.dat", divided_channel(short=(160, 0.9e-6)))
    assert post.divider_channel(tmp_path)["phase_us"] == pytest.approx(0.9, abs=0.02)


def test_a_run_that_never_changes_setting_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write(tmp_path / "divider_channel.dat", divided_channel(switch_at=2e-3))
    with pytest.raises(measure.MeasureError):
        post.divider_channel(tmp_path)
