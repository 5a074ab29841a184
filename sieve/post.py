"""Figures of a channel bench, printed as 'name = value' from what its deck wrote in $SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, model, settle_plan

CLOCK_HZ = 256e3
# The record starts this long after the deck's first saved point (the start of its tran), so that the deck
# alone sets the lead-in and the first sampling edge of the record is always inside the data.
RECORD_AFTER_SAVE = 50e-6
RECORD_SAMPLES = 256
TONES_HZ = (1e3, 2e3, 3e3, 4e3, 5e3)
RIPPLE_HZ = 1e3
DISTORTION_HZ = 1e3
DISTORTION_SAMPLES = 1024
# The load is read this long before sample falls, where it is settled and held; at the edge itself the
# reset of the next stage follows within a nanosecond and one coarse time step would blur the two.
GUARD = 20e-9
# The kick deck reads Cin just after p1e has opened, where the level it holds is fixed.
KICK_RECORD_START = 0.25e-3
KICK_AFTER_EDGE = 5e-9


def sampled(folder, name, columns, samples=RECORD_SAMPLES):
    """The deck's columns at the end of each phase 2 of the record (falling edge of sample)."""
    table = measure.read_table(folder / f"{name}.dat", ["time", "clock", *columns])
    volts = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    edges = measure.crossings(table["time"], table["clock"], volts / 2, "fall")
    start = table["time"][0] + RECORD_AFTER_SAVE
    instants = measure.instants_in(edges, start, samples, 1 / CLOCK_HZ) - GUARD
    return table, instants, {column: measure.at_times(table["time"], table[column], instants) for column in columns}


def response(folder):
    table, instants, samples = sampled(folder, "response", ["out", "emf", "charge"])
    figures = {}
    for frequency in TONES_HZ:
        figures[f"gain_{frequency / 1e3:.0f}k_db"] = measure.gain_db(
            measure.tone(samples["out"], CLOCK_HZ, frequency), measure.tone(samples["emf"], CLOCK_HZ, frequency))
    figures["f3db_hz"] = measure.corner_hz(TONES_HZ[2:], [figures[f"gain_{k}k_db"] for k in (3, 4, 5)])
    stop = instants[0] + RECORD_SAMPLES / CLOCK_HZ
    volts = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    figures["power_mw"] = measure.charge_power_mw(table["time"], table["charge"], volts, instants[0], stop)
    return figures


def ripple(folder):
    table, instants, samples = sampled(folder, "ripple", ["out", "rail"])
    ripple_in = abs(measure.tone(samples["rail"], CLOCK_HZ, RIPPLE_HZ))
    ripple_out = abs(measure.tone(samples["out"], CLOCK_HZ, RIPPLE_HZ))
    if ripple_in < 1e-3:
        raise measure.MeasureError(f"the supply carries only {ripple_in * 1e3:.3g} mV at {RIPPLE_HZ:g} Hz")
    return {"ripple_in_mv": 1e3 * ripple_in, "ripple_out_uv": 1e6 * ripple_out,
            "rejection_db": 20 * math.log10(ripple_in / max(ripple_out, 1e-12)),
            "offset_mv": 1e3 * float(np.mean(samples["out"]))}


def distortion(folder, count=DISTORTION_SAMPLES):
    """THD of the transistor channel's held output, harmonics 2 to 10 as the error model counts them, with the
    record's floor (its largest other bin) beside it, and the gain at the tone. The prefilter's output and
    integrator1's held output, read at the same instants, give the same figures for the split by block."""
    _, _, samples = sampled(folder, "distortion", ["out", "emf", "prefilter", "integrator1"], count)
    figures = {"thd_db": model.thd_db(samples["out"], DISTORTION_HZ, CLOCK_HZ),
               "floor_db": model.floor_db(samples["out"], DISTORTION_HZ, CLOCK_HZ),
               "gain_1k_db": model.gain_db(samples["out"], samples["emf"], DISTORTION_HZ, CLOCK_HZ)}
    for node in ("prefilter", "integrator1", "out"):
        figures.update(harmonics(samples[node], node))
    return figures


def harmonics(samples, label):
    """THD and the third and fifth harmonics of a record of the 1 kHz tone, in dB against the fundamental."""
    figures = {f"thd_{label}_db": model.thd_db(samples, DISTORTION_HZ, CLOCK_HZ)}
    fundamental = abs(measure.tone(samples, CLOCK_HZ, DISTORTION_HZ))
    for order in (3, 5):
        harmonic = abs(measure.tone(samples, CLOCK_HZ, order * DISTORTION_HZ))
        figures[f"hd{order}_{label}_db"] = 20 * math.log10(max(harmonic, 1e-15) / fundamental)
    return figures


def distortion_prefilter(folder):
    """THD and odd harmonics of the prefilter's continuous output at each tolerance of its deck, read at the
    channel's sampling rate over four cycles from 1 ms."""
    figures = {}
    instants = 1e-3 + np.arange(DISTORTION_SAMPLES) / CLOCK_HZ
    for tolerance in ("1e-4", "1e-5"):
        table = measure.read_table(folder / f"distortion_prefilter_{tolerance}.dat", ["time", "out", "emf"])
        out = measure.at_times(table["time"], table["out"], instants)
        emf = measure.at_times(table["time"], table["emf"], instants)
        label = tolerance.replace("-", "m")
        figures.update(harmonics(out, label))
        figures[f"gain_1k_{label}_db"] = model.gain_db(out, emf, DISTORTION_HZ, CLOCK_HZ)
    return figures


def distortion_kick(folder):
    """THD and odd harmonics of the level that Cin holds as p1e opens, and of the prefilter's output at the same
    instants, at each tolerance of the kick deck, over one cycle from 0.25 ms."""
    figures = {}
    volts = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    for tolerance in ("1e-4", "1e-5"):
        table = measure.read_table(folder / f"distortion_kick_{tolerance}.dat", ["time", "edge", "held", "out"])
        edges = measure.crossings(table["time"], table["edge"], volts / 2, "fall")
        instants = measure.instants_in(edges, KICK_RECORD_START, RECORD_SAMPLES, 1 / CLOCK_HZ) + KICK_AFTER_EDGE
        label = tolerance.replace("-", "m")
        for node in ("held", "out"):
            figures.update(harmonics(measure.at_times(table["time"], table[node], instants), f"{node}_{label}"))
    return figures


def high_times(time, wave, level):
    """Lengths of the complete high pulses of a clock, in s."""
    rises = measure.crossings(time, wave, level, "rise")
    falls = measure.crossings(time, wave, level, "fall")
    return np.array([falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)])


# nodes judged in each held phase: phase 1 (clk high) and phase 2
SETTLING = {"phase1": ("cin", "cfb", "out2"), "phase2": ("out1", "cc", "cd", "load")}
# Cin tracks the prefilter, a continuous filter, so it is judged only once the prefilter's own step response
# has died away after the input's last step (19 us time constant at its slowest corner).
PREFILTER_NODES = ("cin",)
PREFILTER_SETTLED = 200e-6
LEAST_STEP = 5e-3
# Both the nominal and the held end are read this long before the phase falls, ahead of the early phase's
# edge (at most 11 ns ahead, clocks bench), so that the charge injected there does not count as a residual.
BEFORE_EDGE = 25e-9


def held_phases(time, wave, level, nominal_least=10e-6):
    """(start, end, nominal length) of each phase held longer than nominal_least, from one phase signal."""
    rises = measure.crossings(time, wave, level, "rise")
    falls = measure.crossings(time, wave, level, "fall")
    spans = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
    lengths = np.array([end - start for start, end in spans])
    normal = lengths[lengths < nominal_least]
    if normal.size < 4 or lengths.size == normal.size:
        raise measure.MeasureError("no held phase, or too few normal ones, in the run")
    nominal = float(np.median(normal))
    return [(start, end, nominal) for start, end in spans if end - start >= nominal_least]


def settle(folder, changes=None):
    """Worst residual of every node at the nominal end of each held phase. changes are the input's step times."""
    if changes is None:
        changes = settle_plan.plan()[2]
    names = [name for group in SETTLING.values() for name in group]
    table = measure.read_table(folder / "settle.dat", ["time", "phase1", "phase2", *names])
    volts = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    residuals = {}
    for phase, nodes in SETTLING.items():
        for start, end, nominal in held_phases(table["time"], table[phase], volts / 2):
            times = [start, start + nominal - BEFORE_EDGE, end - BEFORE_EDGE]
            recent = any(0 <= start - change < PREFILTER_SETTLED for change in changes)
            for node in nodes:
                if node in PREFILTER_NODES and recent:
                    continue
                first, early, final = measure.at_times(table["time"], table[node], times)
                if abs(final - first) >= LEAST_STEP:
                    residuals[f"{node}@{start * 1e6:.1f}us"] = measure.residual_pct(early, final, first)
    if not residuals:
        raise measure.MeasureError("no held phase moved any node by a judged step")
    worst_name, worst_value = measure.worst(residuals, "max")
    figures = {f"{node}_error_pct": measure.worst({key: value for key, value in residuals.items() if key.startswith(node + "@")}, "max")[1]
               for group in SETTLING.values() for node in group if any(key.startswith(node + "@") for key in residuals)}
    print(f"worst residual in {worst_name}")
    return figures | {"steps_judged": len(residuals), "error_pct": worst_value}


BENCHES = {"response": response, "ripple": ripple, "settle": settle, "distortion": distortion,
           "distortion_prefilter": distortion_prefilter, "distortion_kick": distortion_kick}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m sieve.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
        log = folder / "run.log"
        if log.exists():
            figures["cpu_s"] = measure.cpu_seconds(log.read_text(errors="replace"))
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
