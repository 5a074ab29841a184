"""Error model of the channel: the biquad's difference equations, charge transfer by charge transfer."""

import bisect
import dataclasses
import math
import sys
from fractions import Fraction

import numpy as np

from . import biquad, measure, noise_model

CAPACITORS = ("cin", "cfb", "ci1", "cc", "cd", "ci2")
PHASES = ("transfer1", "transfer2", "hold2")
SETTLE_PERIODS = 1024  # 4 ms, some 70 time constants of the biquad's poles, before a record starts
THD_TONE = (1e3, 0.5, 0.0)  # 1 kHz at 1 Vpp differential at the source EMF
THD_CYCLES = 16
SNR_CYCLES = 64
NOISE_CYCLES = 1024  # some 4000 bins in the band, so the rms of the noise scatters by about 1 %
HARMONICS = range(2, 11)
BAND_HZ = noise_model.BAND_HZ
NEWTON_STEPS = 12
KICK_ORDERS = (3, 5)


class ModelError(Exception):
    """A run that leaves the measured range of an OTA, or that can't be set up."""


class ParameterError(ModelError):
    """A parameter set with a missing, non-finite or garbled value."""


@dataclasses.dataclass(frozen=True, eq=False)
class Parameters:
    """Everything the model takes. Voltages are differential; capacitors are one side's.

    An OTA's input_v is its summing node in the sense of s1 and s2: the node that faces the positive output through
    CI (sumn in noise.ota_deck) minus the other, v(sumn, sump) against v(outp, outn). It is about -output_v / gain.
    """

    cin_f: float = None  # input sampling capacitor of integrator1, F (3 pF is 3e-12)
    cfb_f: float = None  # feedback capacitor of integrator1, samples integrator2's output, F
    ci1_f: float = None  # integrating capacitor of integrator1, F
    cc_f: float = None  # coupling capacitor of integrator2, samples integrator1's output, F
    cd_f: float = None  # damping capacitor of integrator2, samples its own held output, F
    ci2_f: float = None  # integrating capacitor of integrator2, F
    cin_sigma: float = None  # relative 1-sigma error of Cin on one side (0.001 is 0.1 %)
    cfb_sigma: float = None  # the same for Cfb
    ci1_sigma: float = None  # the same for CI1
    cc_sigma: float = None  # the same for Cc
    cd_sigma: float = None  # the same for Cd
    ci2_sigma: float = None  # the same for CI2
    ota1_output_v: np.ndarray = None  # outputs of integrator1's OTA, increasing, V
    ota1_input_v: np.ndarray = None  # summing node that holds each output in DC, sense of s1 (falls as output rises), V
    ota2_output_v: np.ndarray = None  # outputs of integrator2's OTA, increasing, V
    ota2_input_v: np.ndarray = None  # summing node that holds each output in DC, sense of s2 and h2, V
    transfer1_slew_v_per_s: float = None  # slew rate of integrator1's output as it transfers in phase 2, V/s
    transfer1_tau_s: float = None  # small-signal closed-loop time constant of that network, s
    transfer1_time_s: float = None  # time that phase 2 leaves integrator1 to settle, s
    transfer2_slew_v_per_s: float = None  # slew rate of integrator2's output as it transfers in phase 1, V/s
    transfer2_tau_s: float = None  # small-signal closed-loop time constant of that network, s
    transfer2_time_s: float = None  # time that phase 1 leaves integrator2 to settle, s
    hold2_slew_v_per_s: float = None  # slew rate of integrator2's output as it holds in phase 2, V/s
    hold2_tau_s: float = None  # small-signal closed-loop time constant of that network, s
    hold2_time_s: float = None  # time that phase 2 leaves integrator2's held output to settle, s
    transfer1_load_f: float = None  # load on integrator1's output in phase 2 but CI1, the OTA's own included, F
    transfer1_switched_f: float = None  # the part of that load switched on at 0 V as the phase starts, F
    transfer2_load_f: float = None  # the same for integrator2's output in phase 1, F
    transfer2_switched_f: float = None  # its part switched on as phase 1 starts, F
    hold2_load_f: float = None  # the same for integrator2's output in phase 2, F
    hold2_switched_f: float = None  # its part switched on as phase 2 starts, F
    prefilter_hz: np.ndarray = None  # frequencies of the prefilter's measured response, increasing, Hz
    prefilter_gain: np.ndarray = None  # complex transfer from the source EMF to the sampled node there, V/V
    prefilter_kick: np.ndarray = None  # k3 and k5 of the error Cin's kick leaves on u, k3 u^3 + k5 u^5, 1/V^2 and 1/V^4
    prefilter_noise_hz: np.ndarray = None  # frequencies of its output noise, increasing, 0 to half the clock, Hz
    prefilter_noise_v2_per_hz: np.ndarray = None  # that noise folded to baseband, one-sided density, V^2/Hz
    ota_noise_hz: np.ndarray = None  # frequencies of the OTAs' noise at their summing nodes, 0 to half the clock, Hz
    transfer1_noise_v2_per_hz: np.ndarray = None  # integrator1's OTA in phase 2 (s1), folded, one-sided, V^2/Hz
    transfer2_noise_v2_per_hz: np.ndarray = None  # integrator2's OTA in phase 1 (s2), the same
    hold2_noise_v2_per_hz: np.ndarray = None  # integrator2's OTA in phase 2 (h2), the same
    temp_c: float = None  # temperature of the kT/C noise, C
    noise: bool = False  # whether kT/C, prefilter and OTA noise are added
    noise_seed: int = 1  # seed of the Generator that draws the noise
    mismatch_seed: int = 0  # seed of the Generator that draws the capacitor errors
    clock_hz: float = biquad.CLOCK_HZ  # clock frequency, Hz


@dataclasses.dataclass(frozen=True, eq=False)
class Record:
    """What a run gives, one sample a period, the record alone (the settling-in periods dropped)."""

    output: np.ndarray  # y, the held output at the end of each phase 2, V
    source: np.ndarray  # the source EMF at the instant Cin samples it in the same period, V
    x1: np.ndarray  # integrator1's output as Cc samples it, V
    x2: np.ndarray  # integrator2's output as Cfb samples it, V
    draw: dict  # relative error of each capacitor on each side, {"cin_p": ..., "cin_n": ...}
    capacitors: biquad.Capacitors  # what the differential channel sees: each capacitor times 1 + the mean error


# parameters

OTA_NOISE = tuple(f"{phase}_noise_v2_per_hz" for phase in PHASES)
ARRAYS = ("ota1_output_v", "ota1_input_v", "ota2_output_v", "ota2_input_v", "prefilter_hz", "prefilter_gain",
          "prefilter_kick", "prefilter_noise_hz", "prefilter_noise_v2_per_hz", "ota_noise_hz", *OTA_NOISE)


def is_number(value):
    return isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, (bool, np.bool_))


def check(params):
    """Raise ParameterError naming every missing, non-finite or garbled value of a parameter set."""
    if not isinstance(params, Parameters):
        raise ParameterError(f"a parameter set is a model.Parameters, not {type(params).__name__}")
    problems = []
    arrays = {}
    for field in dataclasses.fields(params):
        value = getattr(params, field.name)
        if value is None:
            problems.append(f"{field.name} is missing")
        elif field.name in ARRAYS:
            kind = complex if field.name == "prefilter_gain" else float
            try:
                array = np.asarray(value, dtype=kind)
            except (TypeError, ValueError):
                problems.append(f"{field.name} is not an array of numbers")
                continue
            if array.ndim != 1 or array.size < 2:
                problems.append(f"{field.name} needs at least two values in one row")
            elif not np.all(np.isfinite(array)):
                problems.append(f"{field.name} holds a non-finite value")
            else:
                arrays[field.name] = array
        elif field.name == "noise":
            if not isinstance(value, (bool, np.bool_)):
                problems.append(f"noise is True or False, not {value!r}")
        elif field.name.endswith("_seed"):
            if not isinstance(value, (int, np.integer)) or isinstance(value, (bool, np.bool_)) or value < 0:
                problems.append(f"{field.name} is a whole number, 0 or more, not {value!r}")
        elif not is_number(value) or not math.isfinite(value):
            problems.append(f"{field.name} is not a finite number: {value!r}")
    values = {field.name: getattr(params, field.name) for field in dataclasses.fields(params)}
    scalar = {name: value for name, value in values.items() if is_number(value) and math.isfinite(value)}
    for name in CAPACITORS:
        value = scalar.get(f"{name}_f")
        if value is not None and not 0 < value < 1e-9:
            problems.append(f"{name}_f = {value!r} is not a capacitance in farads (3 pF is 3e-12)")
        value = scalar.get(f"{name}_sigma")
        if value is not None and not 0 <= value < 0.05:
            problems.append(f"{name}_sigma = {value!r} is not a relative error (0.001 is 0.1 %)")
    clock = scalar.get("clock_hz")
    if clock is not None and clock <= 0:
        problems.append(f"clock_hz = {clock!r} is not a frequency")
    for phase in PHASES:
        for quantity in ("slew_v_per_s", "tau_s", "time_s"):
            value = scalar.get(f"{phase}_{quantity}")
            if value is not None and value <= 0:
                problems.append(f"{phase}_{quantity} = {value!r} must be positive")
        value = scalar.get(f"{phase}_time_s")
        if value is not None and clock is not None and clock > 0 and value > 0.5 / clock:
            problems.append(f"{phase}_time_s = {value!r} is longer than half a clock period")
        load, switched = scalar.get(f"{phase}_load_f"), scalar.get(f"{phase}_switched_f")
        if load is not None and not 0 < load < 1e-9:
            problems.append(f"{phase}_load_f = {load!r} is not a capacitance in farads (3 pF is 3e-12)")
        if switched is not None and (switched < 0 or load is not None and switched > load):
            problems.append(f"{phase}_switched_f = {switched!r} is not a part of {phase}_load_f")
    temp = scalar.get("temp_c")
    if temp is not None and temp <= -273.15:
        problems.append(f"temp_c = {temp!r} lies below absolute zero")
    for grid in ("ota1_output_v", "ota2_output_v", "prefilter_hz", "prefilter_noise_hz", "ota_noise_hz"):
        values = arrays.get(grid)
        if values is not None and (np.any(np.diff(values) <= 0) or (grid.endswith("_hz") and values[0] < 0)):
            problems.append(f"{grid} does not increase" + (" from 0 or above" if grid.endswith("_hz") else ""))
    pairs = (("ota1_output_v", "ota1_input_v"), ("ota2_output_v", "ota2_input_v"), ("prefilter_hz", "prefilter_gain"),
             ("prefilter_noise_hz", "prefilter_noise_v2_per_hz"), *(("ota_noise_hz", name) for name in OTA_NOISE))
    for grid, data in pairs:
        if grid in arrays and data in arrays and arrays[grid].size != arrays[data].size:
            problems.append(f"{grid} has {arrays[grid].size} values, {data} {arrays[data].size}")
    for ota in ("ota1", "ota2"):
        summing = arrays.get(f"{ota}_input_v")
        if summing is not None and np.any(np.diff(summing) > 0):
            problems.append(f"{ota}_input_v rises with the output somewhere: it is the summing node in the sense of "
                            f"s1 and s2, which falls as the output rises (a swapped sign, or no gain there)")
    kick = arrays.get("prefilter_kick")
    if kick is not None and kick.size != len(KICK_ORDERS):
        problems.append(f"prefilter_kick holds {kick.size} coefficients, one for each of the orders {KICK_ORDERS}")
    for grid in ("prefilter_noise_hz", "ota_noise_hz"):
        top = arrays.get(grid)
        if top is not None and clock is not None and top[-1] > clock / 2:
            problems.append(f"{grid} reaches {top[-1]:g} Hz, beyond half the clock: it is a folded density")
    for name in ("prefilter_noise_v2_per_hz", *OTA_NOISE):
        density = arrays.get(name)
        if density is not None and np.any(density < 0):
            problems.append(f"{name} holds a negative density")
    if problems:
        raise ParameterError("; ".join(problems))


def text(value):
    if value is None:
        return "missing"
    if isinstance(value, (bool, np.bool_)):
        return str(int(value))
    if isinstance(value, (int, np.integer)):
        return str(value)
    array = np.asarray(value)
    if array.ndim == 0:
        number = array.item()
        return f"{number.real:.6g}{number.imag:+.6g}j" if isinstance(number, complex) else f"{number:.6g}"
    return " ".join(text(item) for item in array.tolist())


def print_parameters(params, file=None):
    """Every parameter as a 'name = value' line; an array's values follow its name on one line."""
    for field in dataclasses.fields(params):
        print(f"{field.name} = {text(getattr(params, field.name))}", file=file or sys.stdout)


def print_draw(draw, file=None):
    """The mismatch draw as 'name = value' lines, the relative error of each capacitor on each side."""
    for name, value in draw.items():
        print(f"{name}_error = {value:.6g}", file=file or sys.stdout)


def gain_curve(output_v, gain):
    """(output_v, input_v) of an OTA of the given gain (V/V, a number or one for each output) at each output."""
    output_v = np.asarray(output_v, dtype=float)
    return output_v, -output_v / np.asarray(gain, dtype=float)


def ideal(**changes):
    """Parameters of the ideal channel: design capacitors, 1e9 gain, settled at once, no mismatch, no noise, a flat
    prefilter of unity that Cin's kick leaves alone. Keyword arguments replace fields.

    Each output carries the OTA's own 20 pF and the design capacitor that its phase switches on (Cc, Cfb, and Cd
    with a 2 pF next stage). The kick they make only shows once a phase settles slowly.
    """
    design = biquad.design()
    output_v, input_v = gain_curve([-4.0, 4.0], 1e9)
    found = Parameters(
        **{f"{name}_f": getattr(design, name) for name in CAPACITORS},
        **{f"{name}_sigma": 0.0 for name in CAPACITORS},
        ota1_output_v=output_v, ota1_input_v=input_v, ota2_output_v=output_v, ota2_input_v=input_v,
        **{f"{phase}_{quantity}": value for phase in PHASES
           for quantity, value in (("slew_v_per_s", 1e15), ("tau_s", 1e-15), ("time_s", 1.8e-6))},
        prefilter_hz=np.array([0.0, 10e6]), prefilter_gain=np.array([1.0 + 0j, 1.0 + 0j]),
        prefilter_kick=np.zeros(len(KICK_ORDERS)),
        **{f"{phase}_{quantity}": value for phase, switched in zip(PHASES, (design.cc, design.cfb, design.cd + 2e-12))
           for quantity, value in (("load_f", 20e-12 + switched), ("switched_f", switched))},
        prefilter_noise_hz=np.array([0.0, biquad.CLOCK_HZ / 2]), prefilter_noise_v2_per_hz=np.zeros(2),
        ota_noise_hz=np.array([0.0, biquad.CLOCK_HZ / 2]), **{name: np.zeros(2) for name in OTA_NOISE}, temp_c=27.0)
    return dataclasses.replace(found, **changes)


def draw_mismatch(params):
    """Relative error of each capacitor on each side, {"cin_p": ..., "cin_n": ...}, from the mismatch seed."""
    generator = np.random.default_rng(params.mismatch_seed)
    errors = generator.standard_normal((len(CAPACITORS), 2))
    return {f"{name}_{side}": float(errors[row, column] * getattr(params, f"{name}_sigma"))
            for row, name in enumerate(CAPACITORS) for column, side in enumerate("pn")}


def channel_capacitors(params, draw):
    """The capacitors that the differential channel sees: each one times 1 + the mean of its two sides' errors."""
    return biquad.Capacitors(**{name: getattr(params, f"{name}_f") * (1 + (draw[f"{name}_p"] + draw[f"{name}_n"]) / 2)
                                for name in CAPACITORS})


# the parts of a period

class Curve:
    """An OTA's static curve, linear between its points: the summing node s that holds an output x."""

    def __init__(self, name, output_v, input_v):
        self.name = name
        self.x = [float(value) for value in output_v]
        self.s = [float(value) for value in input_v]
        self.slope = [(self.s[i + 1] - self.s[i]) / (self.x[i + 1] - self.x[i]) for i in range(len(self.x) - 1)]

    def at(self, x):
        """(s, ds/dx) at x; beyond the ends the end segments continue, for Newton's steps only."""
        i = min(max(bisect.bisect_right(self.x, x) - 1, 0), len(self.slope) - 1)
        return self.s[i] + self.slope[i] * (x - self.x[i]), self.slope[i]


# Settling
#
# While integrator1 transfers, its summing node meets only CI1 and Cs = Cin + Cfb, so its charge is
# fixed whatever the output does:
#
#     CI1 (s - x) + Cs s = Q        so        x - (1 + k1) s = -Q / CI1   throughout the phase.
#
# The static end (x_static, s_static = ota(x_static)) lies on the same line. If the output falls short of it
# by e when the phase ends, then
#
#     x1[n] = x_static - e,         s1[n] = s_static - e / (1 + k1),
#
# so the difference equation holds as written with the frozen s1[n]. The charge Cs e / (1 + k1) is still on Cs,
# not yet transferred, when Cs leaves the node; Cs is grounded in the next phase and that charge is lost for
# good. Cc samples the short output x1[n]. In the hold phase that follows only CI1 is left on the node, so
# x1 - s1 keeps its value and the output recovers e / (1 + k1) of the error: the part k1 / (1 + k1) of e stays
# in the integrator's state. Integrator2's transfer is the same with Cs = Cc + Cd and k2 (Cfb samples the short
# x2[n]). Integrator2's hold phase moves no charge at all: y - h2 = x2 - s2 throughout, so its error e only makes
# the held y short, h2 = h2_static - e, and nothing of it carries into the next period.
#
# The step starts where the switching leaves the output. The switches close in a few ns, before the OTA can
# move much charge, so the output node keeps its charge while Cs steps the summing node and the loads that the
# phase switches on share theirs. Each of those was reset the phase before and arrives at 0 V differential:
#
#     phase 2, integrator1 transfers:   Cc and integrator1's CMFB refresh capacitors
#     phase 1, integrator2 transfers:   Cfb
#     phase 2, integrator2 holds:       Cd, the next stage and integrator2's CMFB refresh capacitors
#
# The rest of the load, CL_kept of CL, stays on with what it held: the OTA's own 10 pF across its outputs (20 pF a
# side), the CMFB sense capacitors and the wire. Before the phase the output is x0 and CI holds m = x0 - s0. With
# g = 1 + k in a transfer and 1 in the hold, the summing node's line x - g s = rest and the output node's charge
#
#     CI (x - s) + CL x = CI m + CL_kept x0
#
# give the start   x = (m + l_kept x0 - rest / g) / (1 - 1/g + l),   with l = CL / CI and l_kept = CL_kept / CI.
#
# In a transfer the output first jumps against its step: 1.36 times the step for integrator1 with no load
# switched, where the 1 V record of model_blocks.ota_step at tt falls 1.33 V. In the hold, y drops to
# CL_kept / CL of x2 before the OTA pulls it back.
# Neglected: the parasitic capacitance of the summing nodes and the OTA's input capacitance (they would share the
# charge not transferred, and soften the jump); the summing-node voltage that Cfb and Cd carry into the kick
# (taken as 0 V); integrator1's settling in its own hold phase (taken as complete, it drives nothing that
# samples); slew rates that differ for rising and falling steps, and slew rate and time constant that change
# with swing.

def static_end(curve, gain, rest):
    """(x, s) with x = rest + gain s and s = curve(x): the end of a phase once settled.

    f(x) = x - gain s(x) - rest has slope 1 - gain s'(x), at least 1 since the curve falls, and close to 1 wherever
    the OTA has gain; so Newton's method needs a few steps, and is exact once it is in the right segment.
    """
    x = rest
    for _ in range(NEWTON_STEPS):
        s, slope = curve.at(x)
        step = (x - gain * s - rest) / (1 - gain * slope)
        x -= step
        if abs(step) <= 1e-13 * (1 + abs(x)):
            break
    else:
        raise ModelError(f"{curve.name}: Newton's method did not settle at {rest:.6g} V")
    if not curve.x[0] <= x <= curve.x[-1]:
        raise ModelError(f"{curve.name}'s output reaches {x:.4g} V, outside its measured curve "
                         f"({curve.x[0]:.4g} to {curve.x[-1]:.4g} V)")
    return x, curve.at(x)[0]


def kicked_start(output, charge, rest, gain, load, switched):
    """The output once a phase's switches have closed and before the OTA has moved any charge.

    output and charge (x0 and m) are the output and x - s before the phase, rest and gain the summing node's line
    x - gain s = rest in the phase, load and switched the load on the output and its part switched on at 0 V, both
    over the feedback capacitor.
    """
    return (charge + (load - switched) * output - rest / gain) / (1 - 1 / gain + load)


def settling_error(step, slew_v_per_s, tau_s, time_s):
    """What is left of a step at the end of a phase, with the step's sign.

    A step larger than slew rate times time constant slews until that much is left, where the exponential's
    slope equals the slew rate, then settles exponentially; a smaller one settles exponentially from the start.
    """
    size, knee = abs(step), slew_v_per_s * tau_s
    if size <= knee:
        left = size * math.exp(-time_s / tau_s)
    else:
        slewing = (size - knee) / slew_v_per_s
        left = size - slew_v_per_s * time_s if slewing >= time_s else knee * math.exp(-(time_s - slewing) / tau_s)
    return math.copysign(left, step)


# Cin's kick on the prefilter
#
# Cin's left plate is reset to vcm in phase 2, so every phase 1 starts by drawing Cin u/2 a side from the
# prefilter's output through the 20 kohm isolation resistor, a pulse of up to 12 uA at 1 Vpp that fades with
# 60 ns. The Miller OTA, the one nonlinear part of the prefilter, answers it with a disturbance that is not quite
# linear in the pulse, and what R2 and C2 pass of it into the filter's own capacitors is still there when p1e
# opens. That part relaxes with the prefilter's poles (some 14 us, four clock periods), so at 1 kHz it follows
# the level of the last few samples, and the level that Cin holds is
#
#     u_s = u + k3 u^3 + k5 u^5
#
# with u the prefilter's linear output. The even orders cancel between the halves. k3 and k5 come from the
# prefilter driving integrator1's own input network at held levels (model_blocks.prefilter_kick). The part
# linear in u is a gain error of a few parts in 1e5 there and is left out, because the prefilter's measured
# response carries the gain.

def kick_error(coefficients, level):
    """What Cin's kick leaves on the sampled level (V, differential), from coefficients of KICK_ORDERS."""
    level = np.asarray(level, dtype=float)
    return sum(float(k) * level ** order for k, order in zip(coefficients, KICK_ORDERS))


def prefilter_response(params, frequencies):
    """The prefilter's complex response at each frequency: magnitude and unwrapped phase, linear between points."""
    frequencies = np.asarray(frequencies, dtype=float)
    grid = np.asarray(params.prefilter_hz, dtype=float)
    if np.any(frequencies < grid[0]) or np.any(frequencies > grid[-1]):
        raise ModelError(f"a tone lies outside the prefilter's response ({grid[0]:g} to {grid[-1]:g} Hz)")
    gain = np.asarray(params.prefilter_gain, dtype=complex)
    magnitude = np.interp(frequencies, grid, np.abs(gain))
    phase = np.interp(frequencies, grid, np.unwrap(np.angle(gain)))
    return magnitude * np.exp(1j * phase)


def shaped_noise(grid_hz, density, count, clock_hz, generator):
    """count samples of Gaussian noise whose one-sided density is the given one, held flat beyond its grid.

    White samples of unit variance are shaped in the frequency domain: a flat density D gives variance D clock / 2.
    """
    spectrum = np.fft.rfft(generator.standard_normal(count))
    frequencies = np.fft.rfftfreq(count, 1 / clock_hz)
    shape = np.sqrt(np.interp(frequencies, grid_hz, density) * clock_hz / 2)
    return np.fft.irfft(spectrum * shape, count)


def check_tones(tones):
    tones = [tuple(tone) for tone in tones]
    if not tones or any(len(tone) != 3 or not all(is_number(part) and math.isfinite(part) for part in tone)
                        or tone[0] < 0 for tone in tones):
        raise ModelError(f"tones are (frequency Hz, amplitude V, phase rad) with finite numbers, not {tones!r}")
    return tones


def run(params, tones, samples, settle_periods=SETTLE_PERIODS):
    """The channel's held output for a sum of tones (frequency Hz, peak amplitude V at the source EMF, phase rad
    of a cosine), after settle_periods periods from rest. Time 0 is the first sample of the record."""
    check(params)
    tones = check_tones(tones)
    if not isinstance(samples, (int, np.integer)) or samples < 1 or not isinstance(settle_periods, (int, np.integer)) \
            or settle_periods < 0:
        raise ModelError(f"a run needs a whole number of samples (at least 1) and of settling-in periods, not "
                         f"{samples!r} and {settle_periods!r}")
    total = settle_periods + samples
    time = (np.arange(total) - settle_periods) / params.clock_hz
    source = np.zeros(total)
    sampled = np.zeros(total)
    for (frequency, amplitude, phase), response in zip(tones, prefilter_response(params, [tone[0] for tone in tones])):
        source += amplitude * np.cos(2 * np.pi * frequency * time + phase)
        sampled += abs(response) * amplitude * np.cos(2 * np.pi * frequency * time + phase + np.angle(response))
    sampled = sampled + kick_error(params.prefilter_kick, sampled)
    draw = draw_mismatch(params)
    capacitors = channel_capacitors(params, draw)
    entries = np.zeros((4, total))  # eu, ef, ec, ed
    summing = np.zeros((3, total))  # s1, s2, h2
    if params.noise:
        generator = np.random.default_rng(params.noise_seed)
        deviations = [math.sqrt(4 * noise_model.kt_over_c(getattr(capacitors, name), params.temp_c))
                      for name in ("cin", "cfb", "cc", "cd")]
        entries = generator.standard_normal((4, total)) * np.array(deviations)[:, None]
        sampled = sampled + shaped_noise(np.asarray(params.prefilter_noise_hz, dtype=float),
                                         np.asarray(params.prefilter_noise_v2_per_hz, dtype=float), total,
                                         params.clock_hz, generator)
        # drawn after the others, so that a seed keeps its kT/C and prefilter sequences
        summing = np.array([shaped_noise(np.asarray(params.ota_noise_hz, dtype=float),
                                         np.asarray(getattr(params, name), dtype=float), total, params.clock_hz,
                                         generator) for name in OTA_NOISE])
    y_out, x1_out, x2_out = step_all(params, capacitors, sampled.tolist(), *(row.tolist() for row in entries),
                                     *(row.tolist() for row in summing))
    kept = slice(settle_periods, None)
    return Record(output=np.array(y_out)[kept], source=source[kept], x1=np.array(x1_out)[kept],
                  x2=np.array(x2_out)[kept], draw=draw, capacitors=capacitors)


def step_all(params, capacitors, u, eu, ef, ec, ed, n1, n2, nh):
    """The difference equations, one period a step, from rest. n1, n2 and nh are the OTAs' noise at the summing
    node as each phase ends (s1, s2, h2). Returns the lists y, x1, x2."""
    r = capacitors.ratios
    a, b, c, d, k1, k2 = r["a"], r["b"], r["c"], r["d"], r["k1"], r["k2"]
    ota1 = Curve("integrator1", params.ota1_output_v, params.ota1_input_v)
    ota2 = Curve("integrator2", params.ota2_output_v, params.ota2_input_v)
    phase = {name: (getattr(params, f"{name}_slew_v_per_s"), getattr(params, f"{name}_tau_s"),
                    getattr(params, f"{name}_time_s")) for name in PHASES}
    feedback = {"transfer1": capacitors.ci1, "transfer2": capacitors.ci2, "hold2": capacitors.ci2}
    load = {name: (getattr(params, f"{name}_load_f") / feedback[name], getattr(params, f"{name}_switched_f") /
                   feedback[name]) for name in PHASES}
    # m1 = x1 - s1 and m2 = x2 - s2 = y - h2: what each integrating capacitor holds, over its value
    x1 = y = m1 = m2 = 0.0
    y_out, x1_out, x2_out = [], [], []

    # The OTA's noise moves where the summing node settles, s = ota(x) + noise, so the line x - g s = rest ends
    # where x - g ota(x) = rest + g noise. The kick depends on the charge alone and takes rest as it is.
    for n in range(len(u)):
        # phase 1, integrator2 transfers: x2[n+1] = x2[n] - s2[n] + c (x1 + ec) - d (y + ed) + (1 + k2) s2[n+1]
        rest = m2 + c * (x1 + ec[n]) - d * (y + ed[n])
        x_static, s_static = static_end(ota2, 1 + k2, rest + (1 + k2) * n2[n])
        start = kicked_start(y, m2, rest, 1 + k2, *load["transfer2"])
        e = settling_error(x_static - start, *phase["transfer2"])
        x2, s2 = x_static - e, s_static + n2[n] - e / (1 + k2)

        # phase 2, integrator1 transfers: x1[n] = x1[n-1] - s1[n-1] + a (u + eu) - b (x2 + ef) + (1 + k1) s1[n]
        held, _ = static_end(ota1, 1.0, m1)  # its output at the end of its hold phase 1
        rest = m1 + a * (u[n] + eu[n]) - b * (x2 + ef[n])
        x_static, s_static = static_end(ota1, 1 + k1, rest + (1 + k1) * n1[n])
        start = kicked_start(held, m1, rest, 1 + k1, *load["transfer1"])
        e = settling_error(x_static - start, *phase["transfer1"])
        x1, s1 = x_static - e, s_static + n1[n] - e / (1 + k1)
        m1 = x1 - s1

        # phase 2, integrator2 holds: y[n] = x2[n] - s2[n] + h2[n]
        m2 = x2 - s2
        y_static, _ = static_end(ota2, 1.0, m2 + nh[n])
        start = kicked_start(x2, m2, m2, 1.0, *load["hold2"])
        y = y_static - settling_error(y_static - start, *phase["hold2"])
        y_out.append(y)
        x1_out.append(x1)
        x2_out.append(x2)
    return y_out, x1_out, x2_out


# measurement

def spectrum(samples, frequency_hz, rate):
    """(peak amplitude of every rfft bin, bin of the frequency); the record must hold whole cycles of it."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 4 or not np.all(np.isfinite(samples)):
        raise measure.MeasureError("a spectrum needs a record of finite samples")
    cycles = samples.size * frequency_hz / rate
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1 or 2 * round(cycles) >= samples.size:
        raise measure.MeasureError(f"{frequency_hz:g} Hz does not fit the record in whole cycles ({cycles:.6g})")
    return 2 * np.abs(np.fft.rfft(samples)) / samples.size, int(round(cycles))


def harmonic_bins(fundamental, count):
    """Bins of harmonics 2 to 10 of a fundamental in bin fundamental of a record of count samples, folded."""
    found = set()
    for order in HARMONICS:
        place = order * fundamental % count
        place = min(place, count - place)
        if place in (0, fundamental):
            raise measure.MeasureError(f"harmonic {order} falls on {'DC' if place == 0 else 'the fundamental'}")
        found.add(place)
    return sorted(found)


def thd_db(samples, fundamental_hz, rate=biquad.CLOCK_HZ):
    """Harmonics 2 to 10 of the fundamental (folded by the sampling where they lie beyond half the rate), in dB
    against the fundamental: negative, the more so the cleaner."""
    amplitude, fundamental = spectrum(samples, fundamental_hz, rate)
    if amplitude[fundamental] == 0:
        raise measure.MeasureError(f"the record holds nothing at {fundamental_hz:g} Hz")
    harmonics = sum(amplitude[place] ** 2 for place in harmonic_bins(fundamental, len(samples)))
    if harmonics == 0:
        raise measure.MeasureError("the record holds no harmonic at all, not even rounding")
    return 10 * math.log10(harmonics / amplitude[fundamental] ** 2)


def floor_db(samples, fundamental_hz, rate=biquad.CLOCK_HZ):
    """The largest bin that is neither DC, the fundamental nor one of its harmonics 2 to 10, in dB against it."""
    amplitude, fundamental = spectrum(samples, fundamental_hz, rate)
    others = np.ones(amplitude.size, dtype=bool)
    others[[0, fundamental, *harmonic_bins(fundamental, len(samples))]] = False
    largest = np.max(amplitude[others]) if np.any(others) else 0.0
    if amplitude[fundamental] == 0 or largest == 0:
        raise measure.MeasureError("a floor needs a fundamental and something beside it")
    return 20 * math.log10(largest / amplitude[fundamental])


def band_noise(samples, signal_hz, rate=biquad.CLOCK_HZ, band=BAND_HZ):
    """(peak amplitude of the signal, rms of every other bin in the band), harmonics 2 to 10 and DC left out."""
    amplitude, signal = spectrum(samples, signal_hz, rate)
    frequencies = np.arange(amplitude.size) * rate / len(samples)
    chosen = (frequencies >= band[0]) & (frequencies <= band[1])
    chosen[[0, signal, *harmonic_bins(signal, len(samples))]] = False
    if not np.any(chosen):
        raise measure.MeasureError(f"no bin of the record is left between {band[0]:g} and {band[1]:g} Hz")
    return float(amplitude[signal]), math.sqrt(float(np.sum(amplitude[chosen] ** 2)) / 2)


def snr_db(samples, signal_hz, rate=biquad.CLOCK_HZ, band=BAND_HZ):
    """The signal's bin against the sum of every other bin in the band, harmonics 2 to 10 and DC left out."""
    signal, noise = band_noise(samples, signal_hz, rate, band)
    if noise == 0 or signal == 0:
        raise measure.MeasureError("an SNR needs both a signal and noise in the record")
    return 20 * math.log10(signal / (math.sqrt(2) * noise))


def gain_db(output, source, frequency_hz, rate=biquad.CLOCK_HZ):
    """Gain from the source's tone to the output's at frequency_hz, records of equal length in whole cycles."""
    if len(output) != len(source):
        raise measure.MeasureError(f"the output has {len(output)} samples, the source {len(source)}")
    return measure.gain_db(measure.tone(output, rate, frequency_hz), measure.tone(source, rate, frequency_hz))


# cases

def record_samples(frequency_hz, clock_hz, least):
    """The fewest samples, at least least, that hold whole cycles of frequency_hz."""
    ratio = Fraction(frequency_hz).limit_denominator(10**6) / Fraction(clock_hz).limit_denominator(10**6)
    if ratio <= 0 or ratio.denominator > 2**20:
        raise ModelError(f"{frequency_hz:g} Hz makes no coherent record at a {clock_hz:g} Hz clock")
    return ratio.denominator * -(-least // ratio.denominator)


def thd_case(params, settle_periods=SETTLE_PERIODS, cycles=THD_CYCLES):
    """The model's THD case without noise: 1 kHz at 1 Vpp differential at the source EMF.

    The model without noise is deterministic, so the record's floor is rounding and what is left of the start;
    floor_db shows it. Returns thd_db, floor_db and the gain at 1 kHz, gain_1k_db.
    """
    frequency = THD_TONE[0]
    params = dataclasses.replace(params, noise=False)
    samples = record_samples(frequency, params.clock_hz, cycles * round(params.clock_hz / frequency))
    found = run(params, [THD_TONE], samples, settle_periods)
    return {"thd_db": thd_db(found.output, frequency, params.clock_hz),
            "floor_db": floor_db(found.output, frequency, params.clock_hz),
            "gain_1k_db": gain_db(found.output, found.source, frequency, params.clock_hz)}


def snr_case(params, settle_periods=SETTLE_PERIODS, cycles=SNR_CYCLES):
    """The THD case's tone with noise on: snr_db over 20 Hz to 4 kHz, thd_db of the same record, and noise_v, the
    rms of the noise that the SNR counts."""
    frequency = THD_TONE[0]
    params = dataclasses.replace(params, noise=True)
    samples = record_samples(frequency, params.clock_hz, cycles * round(params.clock_hz / frequency))
    found = run(params, [THD_TONE], samples, settle_periods)
    return {"snr_db": snr_db(found.output, frequency, params.clock_hz),
            "noisy_thd_db": thd_db(found.output, frequency, params.clock_hz),
            "noise_v": band_noise(found.output, frequency, params.clock_hz)[1]}


def gain_case(params, frequency_hz=2e3, amplitude_v=0.05, settle_periods=SETTLE_PERIODS, least=2048):
    """Gain in dB from the source EMF to the held output at one tone, without noise (50 mV peak as in the response
    bench)."""
    params = dataclasses.replace(params, noise=False)
    found = run(params, [(frequency_hz, amplitude_v, 0.0)], record_samples(frequency_hz, params.clock_hz, least),
                settle_periods)
    return gain_db(found.output, found.source, frequency_hz, params.clock_hz)
