import numpy as np
import pytest

from sieve import edge_census


def test_times_read_as_ngspice_writes_them():
    assert edge_census.spice_number("80u") == pytest.approx(80e-6)
    assert edge_census.spice_number("1.2m") == pytest.approx(1.2e-3)
    assert edge_census.spice_number("8e-5") == pytest.approx(8e-5)
    with pytest.raises(SystemExit):
        edge_census.spice_number("80 us")


def test_points_after_edges_are_counted():
    half = edge_census.CLOCK_PERIOD / 2
    start = edge_census.CLOCK_START + 10 * half
    edges = start + half * np.arange(1, 5)
    near = np.concatenate([edge + np.array([1e-9, 20e-9, 90e-9]) for edge in edges])
    far = edges + 500e-9
    times = np.sort(np.concatenate([[start], near, far]))
    accepted, counted, shortest = edge_census.edge_share(times, start, edges[-1] + 600e-9)
    assert accepted == len(near) + len(far)
    assert counted == len(near)
    assert shortest == pytest.approx(19e-9, rel=1e-6)


def test_two_reports_are_needed():
    report = "\n".join(f"{name} = {value}" for name, value in zip(edge_census.COUNTERS, (10, 5, 1)))
    blocks = edge_census.read_counters(report + "\n" + report.replace("10", "30"))
    assert blocks[1]["Transient iterations"] - blocks[0]["Transient iterations"] == 20
    with pytest.raises(SystemExit):
        edge_census.read_counters(report)


def test_the_corner_supply_after_the_control_block_stays():
    deck = "* t\nr1 a 0 1\n.control\ntran 1n 1u\n.endc\n.param vdd=1.98\n.end\n"
    written = edge_census.census_deck(deck, 1e-7, 2e-7, "trace.dat")
    assert written.index(".param vdd=1.98") > written.index(".endc")
    assert written.rstrip().endswith(".end")
    assert [line for line in written.splitlines() if line.strip() == ".end"] == [".end"]
