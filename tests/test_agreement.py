import math

import pytest

from sieve import agreement, measure
from test_post import held_channel, write


def butterworth(frequency):
    return -10 * math.log10(1 + (frequency / 4000) ** 4)


def test_gains_of_both_tones_from_the_shortest_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time, clock, emf, out = held_channel(butterworth, periods=200, tones=agreement.TONES_HZ)
    write(tmp_path / "agreement.dat", {"time": time, "clock": clock, "out": out, "emf": emf})
    gains = agreement.read_gains(tmp_path)
    # the held output lags the source by up to a period, which moves a tone's phase and not its size
    assert gains[2e3] == pytest.approx(butterworth(2e3), abs=1e-3)
    assert gains[4e3] == pytest.approx(butterworth(4e3), abs=1e-3)
    assert gains[4e3] == pytest.approx(-3.0103, abs=1e-3)


def test_a_record_too_short_for_128_samples_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time, clock, emf, out = held_channel(butterworth, periods=100, tones=agreement.TONES_HZ)
    write(tmp_path / "agreement.dat", {"time": time, "clock": clock, "out": out, "emf": emf})
    with pytest.raises(measure.MeasureError):
        agreement.read_gains(tmp_path)


def test_the_deck_includes_the_channel_levels_once():
    assert len(agreement.INPUTS.findall(agreement.DECK.read_text())) == 1
