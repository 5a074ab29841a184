import numpy as np
import pytest

from sieve import divider_channel as bench
from sieve import measure
from test_post import write

STEP = 20e-9
GAP = 40e-9
STOP = 2.87e-3
CORNER_HZ = 2000.0


def butterworth_db(frequency):
    return -10 * np.log10(1 + (frequency / CORNER_HZ) ** 4)


def clocked_channel(drop=None, short=None, unknown=None):
    """The channel's clocks as the divider's settings give them, and an output of second-order Butterworth
    gains at each tone. drop removes the sampling edge of one period, short = (period, high time) shortens one
    phase 1, unknown = (start, length) holds the divided clock at half the supply."""
    time = np.arange(0.0, STOP, STEP)
    starts = bench.period_starts(STOP)
    ends = np.append(starts[1:], STOP + 1e-6)
    logic, phase1, phase2 = (np.zeros_like(time) for _ in range(3))
    phase2[(time >= 10e-6) & (time < starts[0] + GAP)] = 1.8
    for index, (begin, end) in enumerate(zip(starts, ends)):
        middle = begin + (end - begin) / 2
        logic[(time >= begin) & (time < middle)] = 1.8
        high1 = short[1] if short and index == short[0] else middle - begin - 3 * GAP
        phase1[(time >= begin + 2 * GAP) & (time < begin + 2 * GAP + high1)] = 1.8
        if index != drop:
            phase2[(time >= middle + GAP) & (time < end + GAP)] = 1.8
        else:
            phase2[(time >= middle + GAP) & (time < end + GAP)] = 0.0
    if unknown:
        logic[(time >= unknown[0]) & (time < unknown[0] + unknown[1])] = 0.9
    emf = sum(0.05 * np.sin(2 * np.pi * f * time) for f in bench.TONES_HZ)
    out = sum(0.05 * 10 ** (butterworth_db(f) / 20) * np.sin(2 * np.pi * f * time) for f in bench.TONES_HZ)
    select = np.where(time > (bench.SELECT_EDGE - 0.5) / bench.MASTER_HZ, 1.8, 0.0)
    return {"time": time, "clock": phase2, "phase1": phase1, "divided": logic, "logic": logic, "select": select,
            "out": out, "emf": emf}


@pytest.fixture
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def test_settings_give_fast_then_slow_periods():
    starts = bench.period_starts(100e-6)
    master = 1 / bench.MASTER_HZ
    assert starts[0] == pytest.approx((bench.RELEASE_EDGE + 1.5) * master)
    periods = np.round(np.diff(starts) / master).astype(int)
    assert set(periods[:8]) == {4} and set(periods[-3:]) == {8}
    changed = starts[1:][periods == 8][0] - periods[periods == 8][0] * master
    assert changed > (bench.SELECT_EDGE - 0.5) * master


def test_corner_gain_phases_and_edges(tmp_path, supply):
    write(tmp_path / "divider_channel.dat", clocked_channel())
    found = bench.figures(tmp_path)
    assert found["corner_2k_hz"] == pytest.approx(CORNER_HZ, abs=5)
    assert found["gain_1000_db"] == pytest.approx(butterworth_db(1000), abs=1e-3)
    assert found["phase_us"] == pytest.approx(1e6 * (2 / bench.MASTER_HZ - 3 * GAP), abs=2e6 * STEP)
    assert found["sampling_edges_error"] == 0
    assert found["unknown_ns"] < 5


def test_a_lost_sampling_edge_is_counted(tmp_path, supply):
    write(tmp_path / "divider_channel.dat", clocked_channel(drop=40))
    assert bench.figures(tmp_path)["sampling_edges_error"] == -1


def test_a_short_phase_across_the_change_is_found(tmp_path, supply):
    write(tmp_path / "divider_channel.dat", clocked_channel(short=(9, 0.9e-6)))
    assert bench.figures(tmp_path)["phase_us"] == pytest.approx(0.9, abs=0.05)


def test_an_unknown_divided_clock_fails(tmp_path, supply):
    write(tmp_path / "divider_channel.dat", clocked_channel(unknown=(100e-6, 1e-6)))
    with pytest.raises(measure.MeasureError):
        bench.figures(tmp_path)


def test_pulse_sources_carry_every_edge():
    text = bench.pulse_sources(100e-6, 1.8)
    values = text.split("pwl(")[1].split(")")[0].split()
    times = np.array(values[0::2], dtype=float)
    assert np.all(np.diff(times) > 0)
    assert len(times) == 1 + 4 * len(bench.period_starts(100e-6))


def test_the_time_reversal_report_is_the_only_harmless_line():
    assert bench.TIME_REVERSAL.fullmatch("Error: time reversal (2.88e-05->2.87e-05) in Icarus Shim VPI!")
    assert not bench.TIME_REVERSAL.fullmatch("Error: d_cosim failed to load simulation binary.")
