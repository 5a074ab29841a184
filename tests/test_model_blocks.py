import subprocess

import numpy as np
import pytest

from sieve import model_blocks


def write(path, columns, repeats=1):
    names = " ".join(columns)
    rows = np.column_stack(list(columns.values()))
    with open(path, "w") as stream:
        for part in np.array_split(rows, repeats):
            stream.write(f" {names}\n")
            np.savetxt(stream, part)


# data files

def test_table_reads_named_columns(tmp_path):
    write(tmp_path / "a.dat", {"time": np.arange(5.0), "output": 2 * np.arange(5.0)})
    columns = model_blocks.read_table(tmp_path / "a.dat", ("time", "output"), 5)
    assert columns["output"] == pytest.approx([0, 2, 4, 6, 8])


def test_table_skips_the_headers_that_appendwrite_repeats(tmp_path):
    columns = {"frequency": [1e3, 4e3, 16e3], "real_part": [1, 0.9, 0], "imaginary_part": [0, -0.3, -0.7]}
    write(tmp_path / "a.dat", columns, repeats=3)
    columns = model_blocks.read_table(tmp_path / "a.dat", ("frequency", "imaginary_part"), 3)
    assert columns["frequency"] == pytest.approx([1e3, 4e3, 16e3])
    assert columns["imaginary_part"] == pytest.approx([0, -0.3, -0.7])


def test_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(model_blocks.BlockError):
        model_blocks.read_table(tmp_path / "none.dat", ("time",), 1)


def test_table_refuses_an_empty_file(tmp_path):
    (tmp_path / "a.dat").write_text("")
    with pytest.raises(model_blocks.BlockError):
        model_blocks.read_table(tmp_path / "a.dat", ("time",), 1)


def test_table_refuses_garbled_numbers(tmp_path):
    (tmp_path / "a.dat").write_text(" time output\n0 1\n1 2x\n2 3\n")
    with pytest.raises(model_blocks.BlockError):
        model_blocks.read_table(tmp_path / "a.dat", ("time", "output"), 1)


def test_table_refuses_ragged_rows(tmp_path):
    (tmp_path / "a.dat").write_text(" time output\n0 1\n1\n2 3\n")
    with pytest.raises(model_blocks.BlockError):
        model_blocks.read_table(tmp_path / "a.dat", ("time", "output"), 1)


def test_table_refuses_a_missing_column_short_data_and_nan(tmp_path):
    write(tmp_path / "a.dat", {"time": np.arange(5.0), "output": np.arange(5.0)})
    with pytest.raises(model_blocks.BlockError, match="lacks"):
        model_blocks.read_table(tmp_path / "a.dat", ("time", "input"), 5)
    with pytest.raises(model_blocks.BlockError, match="rows"):
        model_blocks.read_table(tmp_path / "a.dat", ("time", "output"), 6)
    write(tmp_path / "a.dat", {"time": np.arange(5.0), "output": [0, 1, np.nan, 3, 4]})
    with pytest.raises(model_blocks.BlockError, match="non-finite"):
        model_blocks.read_table(tmp_path / "a.dat", ("time", "output"), 5)


# runs

def fake_ngspice(monkeypatch, tmp_path, output, code=0, writes=None):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))

    def ngspice(command, cwd, **options):
        if writes:
            (cwd / "x.dat").write_text(writes)
        return subprocess.CompletedProcess(command, code, stdout=output, stderr="")

    monkeypatch.setattr(model_blocks.subprocess, "run", ngspice)


def test_run_fails_on_an_error_line(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, tmp_path, "Note: fine\nError: no such vector v(outq)\n", writes=" time\n0\n")
    with pytest.raises(model_blocks.BlockError, match="no such vector"):
        model_blocks.run(tmp_path, "x", "r1 a 0 1", "op")


def test_run_fails_on_an_exit_code(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, tmp_path, "", code=1)
    with pytest.raises(model_blocks.BlockError, match="exit code"):
        model_blocks.run(tmp_path, "x", "r1 a 0 1", "op")


def test_run_leaves_no_stale_data(tmp_path, monkeypatch):
    (tmp_path / "x.dat").write_text(" time\n0\n1\n")
    fake_ngspice(monkeypatch, tmp_path, "Note: fine\n")
    data = model_blocks.run(tmp_path, "x", "r1 a 0 1", "op")
    with pytest.raises(model_blocks.BlockError):
        model_blocks.read_table(data, ("time",), 1)


# phase networks

def test_phase_loads_from_the_netlists(tmp_path, monkeypatch):
    # 1 fF per um2 and no edge growth, so every MIM is its w l in fF
    monkeypatch.setattr(model_blocks.noise, "mim_law", lambda folder: (1e-15, 0.0))
    (tmp_path / "cells.spice").write_text("* no integrators here\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    unit, band, sense, refresh, following = 22.21**2, 2 * 2 * 49.85**2, 15.66**2, 11.03**2, 31.47**2
    kept_first = band + sense + 40  # the channel's wire to integrator2
    kept_second = band + sense + 340  # integrator2's own wire
    expected = {
        "integrator1_transfer": (kept_first, 2 * unit + refresh),  # Cc and the CMFB refresh
        "integrator2_transfer": (kept_second, 3 * unit),  # Cfb
        "integrator2_hold": (kept_second, 2 * unit + following + refresh),  # Cd, the next stage and the refresh
    }
    found = model_blocks.phase_loads(tmp_path)
    assert set(found) == set(model_blocks.NETWORKS)
    for network, (kept, switched) in expected.items():
        load, found_switched = found[network]
        assert found_switched == pytest.approx(switched * 1e-15, rel=1e-9)
        assert load == pytest.approx((kept + switched) * 1e-15, rel=1e-9)


def test_ota_noise_runs_the_noise_bench_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(model_blocks.noise, "mim_law", lambda folder: (2e-15, 0.1))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "cells.spice").write_text("* no integrators here\n")
    frequency = np.geomspace(1.0, 1e9, 30)
    decks = []

    def ngspice(command, cwd, **options):
        decks.append((cwd / command[-1]).read_text())
        np.savetxt(cwd / "integrator2_hold.dat", np.column_stack([frequency, 1e-8 / np.sqrt(frequency)]))
        return subprocess.CompletedProcess(command, 0, stdout="", stderr="")

    monkeypatch.setattr(model_blocks.subprocess, "run", ngspice)
    found_hz, density = model_blocks.ota_noise(tmp_path, "integrator2_hold")
    assert found_hz == pytest.approx(frequency)
    assert density == pytest.approx(1e-16 / frequency)
    # exactly the noise bench's deck for that network
    feedback, summing, load = model_blocks.network_capacitors(tmp_path, "integrator2_hold")
    assert decks[-1].endswith(model_blocks.noise.ota_deck("integrator2_hold", feedback, summing, load) + "\n.end\n")
    assert f"cloadp outp 0 {load:.6g}" in decks[-1]


def test_ota_noise_leaves_no_stale_data(tmp_path, monkeypatch):
    monkeypatch.setattr(model_blocks.noise, "mim_law", lambda folder: (2e-15, 0.1))
    fake_ngspice(monkeypatch, tmp_path, "", code=1)
    (tmp_path / "cells.spice").write_text("* no integrators here\n")
    np.savetxt(tmp_path / "integrator1_transfer.dat", np.ones((30, 2)))
    with pytest.raises(model_blocks.BlockError):
        model_blocks.ota_noise(tmp_path, "integrator1_transfer")
    assert not (tmp_path / "integrator1_transfer.dat").exists()


# static curve

def servo_sweep(gain=1e4, reach=1.6, points=201):
    """What the static deck writes for an OTA of tanh shape, with the servo's limit past its reach."""
    target = np.linspace(-1.8, 1.8, points)
    wanted = np.clip(target, -0.999 * reach, 0.999 * reach)
    input_v = np.arctanh(wanted / reach) * reach / gain
    input_v = np.where(np.abs(target) < reach, input_v, np.sign(target) * model_blocks.SERVO_LIMIT)
    output = np.where(np.abs(target) < reach, target - input_v / 1e4, reach * np.tanh(input_v * gain / reach))
    return target, output, input_v, np.zeros(points)


def test_static_curve_keeps_the_held_points():
    target, output, input_v, common = servo_sweep()
    found_output, found_input = model_blocks.static_curve(target, output, input_v, common)
    assert found_output[0] < -1.5 and found_output[-1] > 1.5
    assert np.all(np.abs(found_output) < 1.6)
    assert np.all(np.diff(found_output) > 0) and np.all(np.diff(found_input) > 0)
    assert model_blocks.gain_at(found_output, found_input, 0.0) == pytest.approx(1e4, rel=1e-3)
    # d(out)/d(in) of a tanh is gain (1 - (out/reach)^2)
    assert model_blocks.gain_at(found_output, found_input, 1.2) == pytest.approx(1e4 * (1 - 0.75 ** 2), rel=0.02)


def test_static_curve_refuses_a_fold():
    target, output, input_v, common = servo_sweep()
    input_v[100:103] = input_v[100:103][::-1]
    with pytest.raises(model_blocks.BlockError, match="monotonic"):
        model_blocks.static_curve(target, output, input_v, common)


def test_static_curve_refuses_a_common_mode_off_target():
    target, output, input_v, common = servo_sweep()
    common[100] = 0.44
    with pytest.raises(model_blocks.BlockError, match="common mode"):
        model_blocks.static_curve(target, output, input_v, common)


def test_static_curve_refuses_a_short_reach():
    with pytest.raises(model_blocks.BlockError, match="reaches only"):
        model_blocks.static_curve(*servo_sweep(reach=0.3))


def test_gain_refuses_a_level_off_the_curve():
    with pytest.raises(model_blocks.BlockError):
        model_blocks.gain_at(np.linspace(-1, 1, 11), np.linspace(-1e-4, 1e-4, 11), 1.2)


# step response

TAU = 84e-9
START = model_blocks.STEP_START + model_blocks.STEP_RISE


def slewing(rate=0.35e6, kick=-1.33, final=1.0, stop=16e-6):
    """A feedthrough kick at START, a ramp at rate, then an exponential that joins it with the same slope."""
    time = np.linspace(0, stop, 32001)
    knee = final - rate * TAU
    ramp_end = START + (knee - kick) / rate
    wave = np.where(time < START, 0.0, kick + rate * (time - START))
    tail = final - (final - knee) * np.exp(-(time - ramp_end) / TAU)
    return time, np.where(time < ramp_end, wave, tail), ramp_end


def test_slew_rates_of_a_ramp():
    time, wave, _ = slewing()
    peak, midway = model_blocks.slew_rates(time, wave, START + 1e-9)
    assert peak == pytest.approx(0.35e6, rel=0.01)
    assert midway == pytest.approx(0.35e6, rel=0.01)


def test_slew_rates_of_a_falling_ramp_are_positive():
    time, wave, _ = slewing()
    peak, midway = model_blocks.slew_rates(time, -wave, START + 1e-9)
    assert peak == pytest.approx(0.35e6, rel=0.01)
    assert midway == pytest.approx(0.35e6, rel=0.01)


def test_slew_rates_refuse_a_step_that_has_not_settled():
    time, wave, _ = slewing(stop=5e-6)
    with pytest.raises(model_blocks.BlockError, match="settled"):
        model_blocks.slew_rates(time, wave, START + 1e-9)


def test_time_constant_of_an_exponential():
    time = np.linspace(0, 2e-6, 4001)
    wave = np.where(time < START, 0.0, 0.01 - 0.0233 * np.exp(-(time - START) / TAU))
    wave += 1e-8 * np.random.default_rng(1).standard_normal(len(time))
    assert model_blocks.time_constant(time, wave, START + 2e-9) == pytest.approx(TAU, rel=0.01)


def test_time_constant_of_the_tail_after_a_slew():
    time, wave, ramp_end = slewing()
    assert model_blocks.time_constant(time, wave, ramp_end) == pytest.approx(TAU, rel=0.01)


def test_time_constant_refuses_a_ringing_tail():
    time = np.linspace(0, 2e-6, 4001)
    wave = 0.01 - 0.0233 * np.exp(-time / TAU) * np.cos(2 * np.pi * time / 150e-9)
    with pytest.raises(model_blocks.BlockError):
        model_blocks.time_constant(time, wave, 0.0)


def test_time_constant_refuses_a_record_too_short():
    time = np.linspace(0, 0.3e-6, 601)
    wave = 0.01 - 0.0233 * np.exp(-time / TAU)
    with pytest.raises(model_blocks.BlockError, match="settled"):
        model_blocks.time_constant(time, wave, 0.0)


# MIM mismatch

def test_mim_mismatch_from_the_header(tmp_path, monkeypatch):
    (tmp_path / "global.spice").write_text(".param\n+ sw_mm_cvpp = 9.000e-03\n+ sw_mm_cmim = 4.700e-03 ;  MIM\n")
    (tmp_path / "caps.spice").write_text("+ carea = {sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*"
                                         "AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))}\n")
    header = tmp_path / "header.spice"
    header.write_text(f".param mismatch_factor=2\n.include {tmp_path}/global.spice\n.include caps.spice\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert model_blocks.mim_mismatch() == pytest.approx(9.4e-3)
    header.write_text(f".param mismatch_factor=1\n.include {tmp_path}/global.spice\n")
    with pytest.raises(model_blocks.BlockError):
        model_blocks.mim_mismatch()


# Cin's kick on the prefilter

def test_kick_curve_finds_the_odd_orders_in_the_linear_output():
    levels = np.array([0.0, 0.15, 0.3, 0.45, 0.6])
    gain, k3, k5 = 0.9992, -5e-4, 2e-4
    plain = gain * levels
    held = plain * (1 + 8e-5) + k3 * plain**3 + k5 * plain**5
    found, gain_error = model_blocks.kick_curve(levels, held, plain)
    assert gain_error == pytest.approx(8e-5, rel=1e-6)
    assert found == pytest.approx([k3, k5], rel=1e-6)


def test_kick_curve_refuses_unbalanced_halves_a_bent_reference_and_too_few_levels():
    levels = np.array([0.0, 0.15, 0.3, 0.45, 0.6])
    with pytest.raises(model_blocks.BlockError, match="halves"):
        model_blocks.kick_curve(levels, levels + 1e-3, levels)
    with pytest.raises(model_blocks.BlockError, match="line"):
        model_blocks.kick_curve(levels, levels, levels + 2e-2 * levels**3)
    with pytest.raises(model_blocks.BlockError, match="levels"):
        model_blocks.kick_curve(levels[:3], levels[:3], levels[:3])


def test_kick_levels_hold_each_level_before_and_after_its_step():
    points, stop = model_blocks.kick_levels()
    times, values = np.array(points).T
    assert np.all(np.diff(times) > 0) and times[-1] == pytest.approx(stop)
    for index, level in enumerate(model_blocks.KICK_LEVELS):
        end = model_blocks.KICK_FIRST_HOLD + index * (model_blocks.KICK_RISE + model_blocks.KICK_HOLD)
        window = np.linspace(end - model_blocks.KICK_HOLD, end, 50)
        assert np.interp(window, times, values) == pytest.approx(level, abs=1e-12)
