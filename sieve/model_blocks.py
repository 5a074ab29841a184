"""Block measurements behind the error model, at the corner that signoff gives in the environment."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import measure, model, noise

NETWORKS = ("integrator1_transfer", "integrator2_transfer", "integrator2_hold")
ERROR_LINE = re.compile(r"(?i)^\s*error|singular|timestep too small|aborted|no such vector|can't find|cannot")

STATIC_POINTS = 201
SERVO_LIMIT = 0.3
COMMON_MODE_TOLERANCE = 5e-3
LEAST_SWING = 0.5

STEP_START = 10e-9
STEP_RISE = 1e-9
SETTLE_GUARD = 2e-9
LARGE_STEP = (1.0, 16e-6, 1e-9)
SMALL_STEP = (0.01, 2e-6, 0.5e-9)

# Cin's kick: levels at the source EMF up to 1.8 Vpp, the top of the datasheet's THD plot, their steps and
# holds, and how they are read. The prefilter lags a 40 us raised-cosine step of 0.1 V by 50 mV and overshoots
# by 3 mV, which its poles (about 14 us) had not cleared 60 us later, so the steps are longer and the holds ten
# of those time constants.
CLOCK_HZ = 256e3
PHASE_GAP = 10e-9
EARLY_LEAD = 5e-9
KICK_LEVELS = (0.0, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9)
KICK_FIRST_HOLD = 100e-6
KICK_RISE = 60e-6
KICK_RISE_POINTS = 24
KICK_HOLD = 140e-6
KICK_READ = 6
KICK_AFTER_EDGE = 5e-9

NEXT_STAGE = noise.ROOT / "benches" / "next_stage.spice"
OTA_SCHEMATIC = noise.ROOT / "cells" / "ota_folded.spice"

ARRAYS = {"cin": ("integrator1", "cin"), "cfb": ("integrator1", "cfb"), "ci1": ("integrator1", "ci"),
          "cc": ("integrator2", "cc"), "cd": ("integrator2", "cd"), "ci2": ("integrator2", "ci")}


class BlockError(Exception):
    """A block run that failed, or a result that can't be used."""


# running ngspice

def run(folder, name, circuit, analysis, timeout=900):
    """Write and run one deck; return the path of the data file that its analysis writes."""
    return run_deck(folder, name, f"{circuit}\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                                  f"{analysis}\n.endc\n.end\n", timeout)


def run_deck(folder, name, body, timeout=900, harmless=None):
    """Run a deck whose body follows the corner's header and leaf cells; return the path of its name.dat.

    harmless is a pattern of lines that look like errors and are known not to be (the caller says why)."""
    folder = Path(folder)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BlockError(f"{name}: {missing.args[0]} is not set") from None
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.include {header}\n.include {netlist}\n{body}")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{name}: ngspice ran past {timeout} s") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    bad = [line.strip() for line in output.splitlines()
           if ERROR_LINE.search(line) and not (harmless and harmless.fullmatch(line.strip()))]
    if done.returncode or bad:
        raise BlockError(f"{name}: ngspice " + (bad[0] if bad else f"exit code {done.returncode}"))
    return data


def read_table(path, names, least_rows):
    """Columns of a wrdata file with wr_singlescale and wr_vecnames, its header repeated where appendwrite was set."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BlockError(f"{path}: {error}") from None
    if not lines:
        raise BlockError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    body = [row for row in lines[1:] if [word.lower() for word in row] != header]
    try:
        rows = np.array(body, dtype=float).reshape(len(body), -1) if body else np.empty((0, len(header)))
    except ValueError:
        raise BlockError(f"{path}: unreadable numbers or ragged rows") from None
    if rows.shape[1] != len(header):
        raise BlockError(f"{path}: {len(header)} names over {rows.shape[1]} columns")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise BlockError(f"{path} lacks {', '.join(missing)}")
    if len(rows) < least_rows:
        raise BlockError(f"{path}: {len(rows)} rows, at least {least_rows} needed")
    if not np.all(np.isfinite(rows)):
        raise BlockError(f"{path}: non-finite values")
    return {name: rows[:, header.index(name.lower())] for name in names}


def circuit_of(deck):
    """The element lines of a noise deck, without its analysis."""
    circuit, found, _ = deck.partition("\n.control")
    if not found:
        raise BlockError("the noise deck has no .control section to take off")
    return circuit


def replaced(text, old, new):
    if text.count(old) != 1:
        raise BlockError(f"expected {old.strip()!r} once in the deck")
    return text.replace(old, new)


# capacitor networks

def network_capacitors(folder, network):
    """Feedback, summing-node and load capacitance a side of one phase network, as the noise bench builds them."""
    if network not in NETWORKS:
        raise BlockError(f"network is one of {', '.join(NETWORKS)}, not {network!r}")
    try:
        return noise.phase_networks(noise.mim_law(Path(folder)))[network]
    except (noise.NoiseError, OSError) as error:
        raise BlockError(str(error)) from None


def phase_loads(folder):
    """Load a side on the OTA's output in each phase network, CI aside, and the part of it that the phase switches
    on as it starts, in F: {network: (load, switched)}. Every switched capacitor was reset to vcm or vcmi the phase
    before."""
    try:
        law = noise.mim_law(Path(folder))
        capacitors, _, wire, _ = noise.integrator_capacitors(law)
        first, second = noise.netlist_text("integrator1"), noise.netlist_text("integrator2")
        channel = noise.netlist_text("channel")
        next_stage, ota = NEXT_STAGE.read_text(), OTA_SCHEMATIC.read_text()
    except (noise.NoiseError, OSError) as error:
        raise BlockError(str(error)) from None

    # An extracted ota_folded renames its instances, so its band capacitors come from the schematic.
    band = 2 * noise.capacitance(ota, r"xband_[pn]", law)
    sides = {"first": first, "second": second}
    sense = {side: noise.capacitance(text, r"xsense_p", law) for side, text in sides.items()}
    refresh = {side: noise.capacitance(text, r"xrefresh_p", law) for side, text in sides.items()}
    following = noise.capacitance(next_stage, r"xloadp", law)
    if min(band, following, *sense.values(), *refresh.values()) <= 0:
        raise BlockError("the OTA's band capacitors, the CMFB capacitors or the next stage's were not found")

    # integrator1's output also carries the channel's wire to integrator2
    kept = {"first": band + sense["first"] + wire["first"] + noise.capacitance(channel, r"cw_v1p", law),
            "second": band + sense["second"] + wire["second"]}
    switched = {"integrator1_transfer": ("first", capacitors.cc + refresh["first"]),
                "integrator2_transfer": ("second", capacitors.cfb),
                "integrator2_hold": ("second", capacitors.cd + following + refresh["second"])}
    return {network: (kept[side] + value, value) for network, (side, value) in switched.items()}


# static curve

def ota_static(folder, network):
    """Differential output (increasing, in V) and the differential input that holds it, over the OTA's reach.

    The sweep is of an output target. An ideal servo with a gain of 1e4 drives the summing nodes (around vcmi)
    until the output meets it, and we read the input back. The servo is limited to 0.3 V so that it stays sane
    past the OTA's reach, and those points are dropped. The common-mode servo is noise.ota_deck's. The network's
    capacitors are open at DC, so every network gives the same curve.
    """
    feedback, summing, load = network_capacitors(folder, network)
    name = f"{network}_static"
    circuit = circuit_of(noise.ota_deck(name, feedback, summing, load))

    # a DC run alone, so the common-mode servo can be fifty times stiffer than the noise deck's
    circuit = replaced(circuit, "v(cmref) + 20*(", "v(cmref) + 1000*(") + f"""
vsweep sweep 0 0
btarget target 0 v = v(sweep)*{{vdd}}
bservo drive 0 v = {SERVO_LIMIT}*tanh(1e4*(v(target) - v(outp,outn))/{SERVO_LIMIT})
edrivep sump vcmi drive 0 0.5
edriven sumn vcmi drive 0 -0.5
.options reltol=1e-6
"""
    # Every point of this sweep falls back to gmin stepping, about 40 ms each.
    step = 2 / (STATIC_POINTS - 1)
    analysis = f"""dc vsweep -1 1 {step:.6g}
let target = v(target)
let output = v(outp,outn)
let input = v(sump,sumn)
let common = (v(outp)+v(outn))/2 - v(vcm)
wrdata {name}.dat target output input common"""
    columns = read_table(run(folder, name, circuit, analysis), ("target", "output", "input", "common"),
                         STATIC_POINTS)
    return static_curve(columns["target"], columns["output"], columns["input"], columns["common"])


def static_curve(target, output, input_v, common):
    """The points where the servo held the output on its target, checked to be one monotonic curve."""
    held = (np.abs(input_v) < 0.9 * SERVO_LIMIT) & (np.abs(output - target) < 1e-3)
    if held.sum() < 10:
        raise BlockError(f"the servo held the output at only {held.sum()} points")
    first, last = np.flatnonzero(held)[[0, -1]]
    if not held[first:last + 1].all():
        raise BlockError("the servo lost the output inside the OTA's reach")
    output, input_v, common = output[first:last + 1], input_v[first:last + 1], common[first:last + 1]
    if np.max(np.abs(common)) > COMMON_MODE_TOLERANCE:
        raise BlockError(f"output common mode off vdd/2 by {1e3 * np.max(np.abs(common)):.3g} mV")
    if np.any(np.diff(output) <= 0) or np.any(np.diff(input_v) <= 0):
        raise BlockError("the static curve is not monotonic")
    if output[0] > -LEAST_SWING or output[-1] < LEAST_SWING:
        raise BlockError(f"the OTA reaches only {output[0]:.3g} V to {output[-1]:.3g} V")
    return output, input_v


def gain_at(output_v, input_v, level):
    """Incremental gain dVout/dVin of a static curve at an output level."""
    if not output_v[0] <= level <= output_v[-1]:
        raise BlockError(f"{level:g} V is outside the curve, {output_v[0]:.3g} V to {output_v[-1]:.3g} V")
    return float(np.interp(level, output_v, np.gradient(output_v, input_v)))


# step response

def ota_step(folder, network):
    """Slew rates in V/s from a 1 V output step and the closed-loop time constant in s from a 10 mV one.

    The step is a voltage step through the whole summing-node capacitance of the network, so that the loop is
    exactly noise.ota_deck's. slew_rate is the peak rate after the input edge, and midway_slew_rate the rate
    where the output is halfway from where the edge left it to its final value.
    """
    feedback, summing, load = network_capacitors(folder, network)
    large = step_response(folder, network, "large", feedback, summing, load, *LARGE_STEP)
    small = step_response(folder, network, "small", feedback, summing, load, *SMALL_STEP)
    start = STEP_START + STEP_RISE + SETTLE_GUARD
    peak, midway = slew_rates(*large, start)
    return {"slew_rate": peak, "midway_slew_rate": midway, "time_constant": time_constant(*small, start)}


def step_response(folder, network, size, feedback, summing, load, output_step, stop, largest_step):
    """Time and differential output after a charge step through the summing-node capacitance."""
    name = f"{network}_step_{size}"
    circuit = circuit_of(noise.ota_deck(name, feedback, summing, load))
    circuit = replaced(circuit, "csumn sumn 0 ", "csumn sumn stepn ")
    circuit = replaced(circuit, "csump sump 0 ", "csump sump stepp ")
    source = output_step * feedback / summing / 2
    edge = f"0 0 {STEP_START:.6g} 0 {STEP_START + STEP_RISE:.6g}"

    # The servo's 1 Gohm leaves the common mode free for about a millisecond, so we shunt it for the transient.
    circuit += f"""
rfastcmfb cmfb holdcmfb 100
vstepp stepp 0 pwl {edge} {source:.6g}
vstepn stepn 0 pwl {edge} {-source:.6g}
.options reltol=1e-5
"""
    analysis = f"""tran 0.1n {stop:.6g} 0 {largest_step:.6g}
let output = v(outp,outn)
wrdata {name}.dat output"""
    columns = read_table(run(folder, name, circuit, analysis), ("time", "output"), 500)
    time = columns["time"]
    if np.any(np.diff(time) <= 0) or time[-1] < 0.99 * stop:
        raise BlockError(f"{name}: the record is broken or ends at {time[-1]:.3g} s")
    return time, columns["output"]


def final_value(time, wave, span):
    """Mean of the last 5 % of the record, which must be flat within 0.1 % of span."""
    tail = time >= time[-1] - 0.05 * (time[-1] - time[0])
    if tail.sum() < 5 or np.ptp(wave[tail]) > 1e-3 * abs(span):
        raise BlockError("the step has not settled by the end of the record")
    return float(np.mean(wave[tail]))


def slew_rates(time, wave, start):
    """Peak rate toward the final value after start, and the rate halfway there, both in V/s."""
    keep = time >= start
    time, wave = time[keep], wave[keep]
    if len(time) < 20:
        raise BlockError("too few points after the input edge")
    final = final_value(time, wave, wave[-1] - wave[0])
    direction = np.sign(final - wave[0])
    rate = direction * np.gradient(wave, time)
    level = (wave[0] + final) / 2
    crossed = measure.crossings(time, wave, level, "rise" if direction > 0 else "fall")
    if not len(crossed):
        raise BlockError("the output never crossed halfway to its final value")
    return float(rate.max()), float(np.interp(crossed[0], time, rate))


def time_constant(time, wave, start, upper=0.3, lower=0.003):
    """Time constant in s of the exponential tail: the error to the final value between upper and lower of its
    value at start, fitted on a log scale."""
    keep = time >= start
    time, wave = time[keep], wave[keep]
    if len(time) < 20:
        raise BlockError("too few points after the input edge")
    final = final_value(time, wave, wave[-1] - wave[0])
    error = np.abs(wave - final)
    inside = (error < upper * error[0]) & (error > lower * error[0])
    if not inside.any():
        raise BlockError("the step has no tail to fit")

    # first stretch only, to keep the noise near the final value out
    first = int(np.argmax(inside))
    after = np.flatnonzero(~inside[first:])
    window = slice(first, first + (after[0] if len(after) else len(inside) - first))
    if window.stop - window.start < 20:
        raise BlockError(f"the tail has only {window.stop - window.start} points")
    slope, offset = np.polyfit(time[window], np.log(error[window]), 1)
    residual = np.log(error[window]) - (slope * time[window] + offset)
    if slope >= 0 or np.max(np.abs(residual)) > 0.1:
        raise BlockError("the tail is not a single exponential")
    return float(-1 / slope)


# prefilter

def prefilter_response(folder, frequencies):
    """Complex differential transfer from the source EMF to the prefilter's output at each frequency in Hz."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if not len(frequencies) or not np.all(np.isfinite(frequencies) & (frequencies > 0)):
        raise BlockError("frequencies must be positive and finite")
    name = "prefilter_response"
    circuit = circuit_of(noise.prefilter_deck())
    circuit = replaced(circuit, "vsp sp 0 dc 0.9 ac 1\n", "vsp sp 0 dc 0.9 ac 0.5\n")
    circuit = replaced(circuit, "vsn sn 0 dc 0.9\n", "vsn sn 0 dc 0.9 ac 0.5 180\n")

    # one ac run a frequency, since ngspice takes no list
    lines = ["set appendwrite"]
    for frequency in frequencies:
        lines += [f"ac lin 1 {frequency:.12g} {frequency:.12g}",
                  "let real_part = real(v(outp,outn)/v(sp,sn))",
                  "let imaginary_part = imag(v(outp,outn)/v(sp,sn))",
                  f"wrdata {name}.dat real_part imaginary_part"]
    columns = read_table(run(folder, name, circuit, "\n".join(lines)),
                         ("frequency", "real_part", "imaginary_part"), len(frequencies))
    if len(columns["frequency"]) != len(frequencies) or not np.allclose(columns["frequency"], frequencies,
                                                                        rtol=1e-9):
        raise BlockError(f"{name}: the frequencies written are not those asked for")
    return columns["real_part"] + 1j * columns["imaginary_part"]


def prefilter_noise(folder):
    """Frequency in Hz and one-sided output noise in V^2/Hz on integrator1's Cin, from noise.prefilter_deck."""
    folder = Path(folder)
    (folder / "prefilter.dat").unlink(missing_ok=True)
    try:
        return noise.simulate(folder, "prefilter", noise.prefilter_deck())
    except noise.NoiseError as error:
        raise BlockError(str(error)) from None


# Cin's kick on the prefilter

def kick_levels():
    """Differential levels at the source EMF for the kick run, and the PWL of that source: a hold at 0 V, then
    raised-cosine steps to each level and a hold there."""
    points, start = [(0.0, 0.0)], KICK_FIRST_HOLD
    for previous, level in zip(KICK_LEVELS, KICK_LEVELS[1:]):
        points.append((start, previous))
        for k in range(1, KICK_RISE_POINTS + 1):
            share = 0.5 * (1 - np.cos(np.pi * k / KICK_RISE_POINTS))
            points.append((start + k * KICK_RISE / KICK_RISE_POINTS, previous + share * (level - previous)))
        start += KICK_RISE + KICK_HOLD
    points.append((start, KICK_LEVELS[-1]))
    return points, start


def prefilter_kick(folder):
    """Differential levels at the source EMF (V), the levels that Cin holds at the end of phase 1 there (V), and
    the same prefilter's output on a plain load at the same instants (V).

    The prefilter drives integrator1's own input network, whose switches run on ideal phases and whose summing
    nodes, feedback inputs and outputs sit on sources, so that Cin draws its charge from the prefilter as in the
    channel. A second prefilter on the same source drives Cin behind its 20 kohm as a plain capacitor, as the
    prefilter's .ac run does. The prefilter rings for tens of microseconds after each step, and slower parts of
    its settling reach a few tens of microvolts, so only the difference between the two is read. Each level is the
    mean over the last KICK_READ periods of its hold.
    """
    name = "prefilter_kick"
    points, stop = kick_levels()
    level = " ".join(f"{time:.9g} {value:.9g}" for time, value in points)
    period = 1 / CLOCK_HZ
    on = period / 2 - 2 * PHASE_GAP
    phases = []
    for phase, delay in (("p1", PHASE_GAP), ("p2", period / 2 + PHASE_GAP)):
        phases += [f"v{phase} {phase} 0 pulse(0 {{vdd}} {delay:.9g} 1n 1n {on:.9g} {period:.9g})",
                   f"v{phase}b {phase}b 0 pulse({{vdd}} 0 {delay:.9g} 1n 1n {on:.9g} {period:.9g})",
                   f"v{phase}e {phase}e 0 pulse(0 {{vdd}} {delay:.9g} 1n 1n {on - EARLY_LEAD:.9g} {period:.9g})"]
    lines = "\n".join(phases)
    circuit = f""".include {noise.ROOT}/cells/prefilter.spice
.include {noise.ROOT}/cells/integrator1.spice
vsupply vdd 0 {{vdd}}
vcm vcm 0 {{vdd/2}}
vcmi vcmi 0 {{0.15*vdd}}
vlevel level 0 pwl({level})
bemfp emfp 0 v = 0.9 + v(level) / 2
bemfn emfn 0 v = 0.9 - v(level) / 2

* on integrator1's input network
ibias vdd ibias 10u
rsourcep emfp inp 1k
rsourcen emfn inn 1k
xprefilter inp inn up un vcm ibias vdd 0 prefilter
{lines}
vsump sump 0 {{0.15*vdd}}
vsumn sumn 0 {{0.15*vdd}}
voutp outp 0 {{vdd/2}}
voutn outn 0 {{vdd/2}}
vcmfb cmfb 0 {{vdd/2}}
vcmref cmref 0 {{vdd/2}}
xnetwork up un vcm vcm outp outn sump sumn cmfb cmref p1 p1b p1e p2 p2b p2e vcm vcmi vdd 0 integrator1_network

* on a plain load
ibias_plain vdd ibias_plain 10u
rsource_plainp emfp inp_plain 1k
rsource_plainn emfn inn_plain 1k
xplain inp_plain inn_plain up_plain un_plain vcm ibias_plain vdd 0 prefilter
risop up_plain platep 20k
rison un_plain platen 20k
xloadp platep vcmi sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
xloadn platen vcmi sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
.options reltol=1e-5
"""
    # KLU stalls the time step at the first phase edge with both prefilters in the deck; the default solver runs.
    analysis = f"""save v(p1e) v(xnetwork.plate_inp) v(xnetwork.plate_inn) v(xnetwork.right_n) v(xnetwork.right_p)
+ v(platep) v(platen) v(level)
tran 100n {stop:.9g}
let edge = v(p1e)
let held = v(xnetwork.plate_inp, xnetwork.right_n) - v(xnetwork.plate_inn, xnetwork.right_p)
let plain = v(platep, platen)
let level = v(level)
wrdata {name}.dat edge held plain level"""
    columns = read_table(run(folder, name, circuit, analysis, timeout=3600),
                         ("time", "edge", "held", "plain", "level"), 1000)
    volts = float(np.max(columns["edge"]))
    edges = measure.crossings(columns["time"], columns["edge"], volts / 2, "fall")
    held = measure.at_times(columns["time"], columns["held"], edges + KICK_AFTER_EDGE)
    plain = measure.at_times(columns["time"], columns["plain"], edges + KICK_AFTER_EDGE)
    source = measure.at_times(columns["time"], columns["level"], edges)
    found = []
    for index, value in enumerate(KICK_LEVELS):
        end = KICK_FIRST_HOLD + index * (KICK_RISE + KICK_HOLD)
        chosen = (edges > end - KICK_READ * period) & (edges < end)
        if chosen.sum() < KICK_READ - 1 or np.ptp(source[chosen]) > 1e-12:
            raise BlockError(f"{name}: level {value:g} V has {chosen.sum()} steady sampling edges")
        found.append((float(np.mean(held[chosen])), float(np.mean(plain[chosen]))))
    held, plain = np.array(found).T
    return np.array(KICK_LEVELS), held, plain


def kick_curve(levels, held, plain, orders=model.KICK_ORDERS):
    """Coefficients k of the error that the kick leaves on the sampled level u, e(u) = sum k_i u^i over the odd
    orders above one, and the kick's own gain error at the sampling node, from the held levels and the plain
    prefilter's output at each source level (all differential and odd in the level).

    The plain prefilter is linear, plain = g v. We fit held - plain = e1 v + e3 v^3 + ... on the levels and their
    mirror, then express the orders above one in the linear output u = g v.
    """
    levels, held, plain = (np.asarray(values, dtype=float) for values in (levels, held, plain))
    if levels.size < len(orders) + 2 or np.any(np.diff(levels) <= 0) or levels[0] != 0:
        raise BlockError("the kick's levels must start at 0 V and rise, more of them than the fit's orders")
    if max(abs(held[0]), abs(plain[0])) > 1e-4 * np.max(np.abs(plain)):
        raise BlockError(f"the held level at 0 V is {held[0]:.3g} V, so the two halves are not alike")
    gain = float(np.dot(levels, plain) / np.dot(levels, levels))
    if gain <= 0 or np.max(np.abs(plain - gain * levels)) > 1e-3 * np.max(np.abs(plain)):
        raise BlockError("the plain prefilter's output does not follow its source in a line")
    mirrored = np.concatenate([-levels[:0:-1], levels])
    error = held - plain
    values = np.concatenate([-error[:0:-1], error])
    powers = (1, *orders)
    fit = np.linalg.lstsq(np.stack([mirrored ** order for order in powers], axis=1), values, rcond=None)[0]
    return np.array([coefficient / gain ** order for coefficient, order in zip(fit[1:], orders)]), fit[0] / gain


# OTA noise

def ota_noise(folder, network):
    """Frequency in Hz and one-sided noise in V^2/Hz at the summing node of one phase network, from the noise
    bench's own deck, noise.ota_deck."""
    feedback, summing, load = network_capacitors(folder, network)
    folder = Path(folder)
    (folder / f"{network}.dat").unlink(missing_ok=True)
    try:
        return noise.simulate(folder, network, noise.ota_deck(network, feedback, summing, load))
    except noise.NoiseError as error:
        raise BlockError(str(error)) from None


# capacitors

def capacitors(folder):
    """The biquad's capacitors at this corner, and the relative mismatch sigma of one unit of each array and of
    each whole capacitor, as dicts keyed by the Capacitors field names."""
    try:
        law = noise.mim_law(Path(folder))
        found, _, _, _ = noise.integrator_capacitors(law)
    except noise.NoiseError as error:
        raise BlockError(str(error)) from None
    coefficient = mim_mismatch()
    unit_sigma, sigma = {}, {}
    for name, (cell, prefix) in ARRAYS.items():
        text = noise.netlist_text(cell)
        # with 1 F/um2 the law gives the area that the kit's mismatch sees, edge growth included
        unit = noise.capacitance(text, rf"x{prefix}_n1", (1.0, law[1]))
        total = noise.capacitance(text, rf"x{prefix}_n(\d+|_trim)", (1.0, law[1]))
        if unit <= 0 or total < unit:
            raise BlockError(f"{name}: no unit x{prefix}_n1 in {cell}")
        unit_sigma[name] = coefficient / np.sqrt(unit)
        sigma[name] = coefficient / np.sqrt(total)
    return found, unit_sigma, sigma


def mim_mismatch():
    """sw_mm_cmim times the header's mismatch_factor, the relative sigma of a MIM capacitor of 1 um2.

    The kit's cap_mim_m3_1 scales it by 1/sqrt(w l) with the edge growth, which we check in its text.
    """
    try:
        path = Path(os.environ["SIGNOFF_HEADER"])
        header = path.read_text()
    except (KeyError, OSError) as error:
        raise BlockError(f"the header can't be read: {error}") from None
    factor = re.search(r"(?im)^\.param\s+mismatch_factor\s*=\s*([-+0-9.e]+)\s*$", header)
    coefficient, scaled = None, False
    for include in re.findall(r"(?im)^\.include\s+(\S+)", header):
        try:
            text = (path.parent / include.strip("'\"")).read_text()
        except OSError as error:
            raise BlockError(f"the header's include can't be read: {error}") from None
        value = re.search(r"(?i)\bsw_mm_cmim\s*=\s*([-+0-9.e]+)", text)
        if value:
            coefficient = float(value.group(1))
        scaled |= bool(re.search(r"(?i)sw_mm_cmim\s*/\s*sqrt\(\s*wc\s*\*\s*lc\s*\*\s*mult\s*\)", text))
    if factor is None or coefficient is None or not scaled:
        raise BlockError("the header's models give no mismatch_factor, sw_mm_cmim or its 1/sqrt(area) law")
    return float(factor.group(1)) * coefficient
