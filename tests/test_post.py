import math

import numpy as np
import pytest

from sieve import post

PERIOD = 1 / 256e3


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


def held_channel(gain_of, steps=40, periods=400, tones=post.TONES_HZ):
    """sample is high in the second half of each period. The load holds the output there and a little past
    the falling edge, and is reset to 0 for the rest of the first half."""
    index = np.arange(periods * steps)
    time = index * PERIOD / steps
    clock = np.where(index % steps >= steps // 2, 1.8, 0.0)
    emf = sum(0.05 * np.sin(2 * np.pi * f * time) for f in tones)
    held_at = ((index - 2) // steps + 1) * PERIOD
    out = sum(0.05 * 10 ** (gain_of(f) / 20) * np.sin(2 * np.pi * f * held_at) for f in tones)
    out = np.where((clock > 0.9) | (index % steps < 2), out, 0.0)
    return time, clock, emf, out


def test_response_reads_gains_at_the_falling_edge(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time, clock, emf, out = held_channel(lambda f: -10 * math.log10(1 + (f / 4000) ** 4))
    write(tmp_path / "response.dat", {"time": time, "clock": clock, "out": out, "emf": emf, "charge": 250e-6 * time})
    figures = post.response(tmp_path)
    assert figures["gain_2k_db"] == pytest.approx(-0.2633, abs=0.01)
    assert figures["f3db_hz"] == pytest.approx(4000, rel=2e-3)
    assert figures["power_mw"] == pytest.approx(0.45, rel=1e-6)


def test_response_record_follows_the_first_saved_point(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time, clock, emf, out = held_channel(lambda f: -10 * math.log10(1 + (f / 4000) ** 4))
    late = time >= 100 * PERIOD
    write(tmp_path / "response.dat", {"time": time[late], "clock": clock[late], "out": out[late], "emf": emf[late],
                                      "charge": 250e-6 * time[late] + 1e-9})
    figures = post.response(tmp_path)
    assert figures["f3db_hz"] == pytest.approx(4000, rel=2e-3)
    assert figures["power_mw"] == pytest.approx(0.45, rel=1e-6)
    short = time < 300 * PERIOD
    write(tmp_path / "response.dat", {"time": time[late & short], "clock": clock[late & short],
                                      "out": out[late & short], "emf": emf[late & short], "charge": time[late & short]})
    with pytest.raises(post.measure.MeasureError):
        post.response(tmp_path)


def test_response_fails_when_the_edges_are_swapped(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time, clock, emf, out = held_channel(lambda f: 0.0)
    write(tmp_path / "response.dat", {"time": time, "clock": 1.8 - clock, "out": out, "emf": emf, "charge": np.zeros_like(time)})
    with pytest.raises(post.measure.MeasureError):
        post.response(tmp_path)


def test_ripple_rejection(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time, clock, _, _ = held_channel(lambda f: 0.0)
    supply = 1.8 + 0.02 * np.sin(2 * np.pi * 1e3 * time)
    out = 0.002 + 20e-6 * np.sin(2 * np.pi * 1e3 * time)
    write(tmp_path / "ripple.dat", {"time": time, "clock": clock, "out": out, "rail": supply})
    figures = post.ripple(tmp_path)
    assert figures["rejection_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(2.0, abs=1e-3)


def test_main_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["response"]) == 1
    assert post.main(["nonsense"]) == 2


def held_run(tau, hold_period=6, periods=10, step=0.2):
    """phase1 high in the first half of each period and phase2 in the other. Phase 1 is held 20 us long in one
    period and phase 2 two periods later. Every node swings between 0 and step, one way in each phase, settling
    with time constant tau."""
    half, dt = PERIOD / 2, 1e-9
    edges, time = [], 0.0
    for index in range(periods):
        edges.append((time, 1.8))
        time += half + 20e-6 * (index == hold_period)
        edges.append((time, 0.0))
        time += half + 20e-6 * (index == hold_period + 2)
    grid = np.arange(0, time, dt)
    starts = np.array([t for t, v in edges])
    which = np.searchsorted(starts, grid, side="right") - 1
    phase1 = np.array([edges[i][1] for i in which])
    since = grid - starts[which]
    target = np.where(which % 2 == 0, step, 0.0)
    node = target + (step - 2 * target) * np.exp(-since / tau)
    columns = {"time": grid, "phase1": phase1, "phase2": 1.8 - phase1}
    for name in ("cin", "cfb", "out2", "out1", "cc", "cd", "load"):
        columns[name] = node
    return columns


def test_settle_finds_the_residual_of_a_held_phase(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    tau = 200e-9
    write(tmp_path / "settle.dat", held_run(tau))
    figures = post.settle(tmp_path, changes=[])
    nominal = PERIOD / 2 - post.BEFORE_EDGE
    assert figures["error_pct"] == pytest.approx(100 * np.exp(-nominal / tau), rel=0.05)
    assert figures["cin_error_pct"] == pytest.approx(figures["error_pct"], rel=0.01)
    assert figures["out1_error_pct"] == pytest.approx(figures["error_pct"], rel=0.01)


def test_settle_refuses_a_run_without_held_phases(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    columns = held_run(100e-9, hold_period=99)
    write(tmp_path / "settle.dat", columns)
    with pytest.raises(post.measure.MeasureError):
        post.settle(tmp_path, changes=[])


def test_settle_skips_cin_just_after_an_input_step(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write(tmp_path / "settle.dat", held_run(200e-9))
    figures = post.settle(tmp_path, changes=[1e-6])
    assert "cin_error_pct" not in figures
    assert "cfb_error_pct" in figures
    assert "cin_error_pct" in post.settle(tmp_path, changes=[])
