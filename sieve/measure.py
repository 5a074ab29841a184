"""Figures of the channel benches, taken from ngspice waveforms."""

import math
import re

import numpy as np

BUTTERWORTH_CORNER_DB = -10 * math.log10(2)


class MeasureError(Exception):
    """A waveform or data file that can't give the figure asked for."""


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if not rows.size or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names over {rows.shape[1] if rows.size else 0} columns")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)} (has {', '.join(header)})")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{path}: non-finite values or time running backwards")
    return {name: columns[name.lower()] for name in names}


def crossings(time, wave, level, edge):
    """Interpolated times where the wave crosses level, rising or falling."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    above = wave > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def at_times(time, wave, instants):
    """The wave, linearly interpolated at each instant."""
    instants = np.asarray(instants)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, wave)


def instants_in(edges, start, count, period):
    """count edges from the first one at or after start, checked to be one period apart."""
    chosen = edges[edges >= start][:count]
    if len(chosen) < count:
        raise MeasureError(f"only {len(chosen)} sampling edges after {start:g} s, {count} needed")
    spacing = np.diff(chosen)
    if np.any(np.abs(spacing - period) > 0.01 * period):
        raise MeasureError(f"sampling edges {spacing.min():.4g} to {spacing.max():.4g} s apart, not {period:.4g} s")
    return chosen


def tone(samples, rate, frequency):
    """Complex peak amplitude of a tone by a coherent DFT; the record must hold whole cycles."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2 or not np.all(np.isfinite(samples)):
        raise MeasureError("a tone needs a record of finite samples")
    cycles = samples.size * frequency / rate
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1 or 2 * round(cycles) >= samples.size:
        raise MeasureError(f"{frequency:g} Hz does not fit the record coherently ({cycles:.6g} cycles)")
    phase = np.exp(-2j * np.pi * round(cycles) * np.arange(samples.size) / samples.size)
    return 2 * np.dot(samples, phase) / samples.size


def gain_db(output, reference):
    if reference == 0 or output == 0:
        raise MeasureError("a gain needs two non-zero tones")
    return 20 * math.log10(abs(output) / abs(reference))


def corner_hz(frequencies, gains_db, level=BUTTERWORTH_CORNER_DB):
    """Where a quadratic in log frequency through three gains crosses level, inside their span."""
    if len(frequencies) != 3 or len(gains_db) != 3:
        raise MeasureError("the corner fit takes exactly three gains")
    order = np.argsort(frequencies)
    x = np.log(np.asarray(frequencies, dtype=float)[order])
    y = np.asarray(gains_db, dtype=float)[order]
    if not np.all(np.isfinite(y)) or len(set(x)) < 3:
        raise MeasureError("the corner fit needs three finite gains at three frequencies")
    roots = np.roots(np.polyfit(x, y - level, 2))
    inside = [root.real for root in roots if abs(root.imag) < 1e-12 and x[0] <= root.real <= x[-1]]
    if len(inside) != 1:
        raise MeasureError(f"the fitted gain crosses {level:.3f} dB {len(inside)} times between "
                           f"{math.exp(x[0]):g} and {math.exp(x[-1]):g} Hz")
    return math.exp(inside[0])


def charge_power_mw(time, charge, volts, start, stop):
    """Mean power from the charge (C) drawn from the supply by start and by stop, in mW.

    The bench integrates the supply current on a capacitor, so the charge comes from the
    simulator's own integration and holds at any time step.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the power window {start:g} to {stop:g} s lies outside the run")
    drawn = np.interp(stop, time, charge) - np.interp(start, time, charge)
    return 1e3 * volts * drawn / (stop - start)


def residual_pct(final, settled, start):
    """What is left of a step at the end of a phase, as a share of the step."""
    step = settled - start
    if step == 0:
        raise MeasureError("a settling residual needs a step")
    return 100 * abs(final - settled) / abs(step)


def worst(named, direction):
    """(name, value) of the greatest ('max') or least ('min') value."""
    if not named:
        raise MeasureError("nothing to pick a worst from")
    pick = {"max": max, "min": min}[direction]
    return pick(named.items(), key=lambda item: item[1])


def cpu_seconds(log_text):
    """ngspice's analysis time, from the log that rusage printed to."""
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", log_text)
    if not found:
        raise MeasureError("the log has no analysis time")
    return sum(float(value) for value in found)


def print_figures(figures):
    """A bench's figures as 'name = value' lines, which the sign-off reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
