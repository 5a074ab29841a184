"""The model bench: block runs at this corner, then the error model's THD, SNR and gain at 2 kHz."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import biquad, datasheet, measure, model, model_blocks, noise, noise_model

# Each phase is high for at least 1.85 us at every corner (clocks bench), and the early phase opens the
# summing node up to 11 ns sooner; we give the OTAs 1.83 us.
PHASE_TIME_S = 1.83e-6
PREFILTER_HZ = np.concatenate([[1.0], np.geomspace(10.0, 100e3, 81)])
# The folded densities rise as 1/f toward DC, which an even grid would draw as a straight line from the value
# at 0 Hz, so we space the grid evenly on a log scale.
NOISE_GRID_HZ = np.concatenate([[0.0], np.geomspace(1.0, biquad.CLOCK_HZ / 2, 2048)])
BAND_GRID_HZ = np.linspace(*noise_model.BAND_HZ, 800)
NETWORKS = {"transfer1": "integrator1_transfer", "transfer2": "integrator2_transfer", "hold2": "integrator2_hold"}
SOURCES = {"transfer1": "s1", "transfer2": "s2", "hold2": "h2"}


def parameters(folder, temp_c, kick=True):
    """The model's parameters from this corner's block runs, and the scalar figures to print beside them.
    Without kick, Cin's kick on the prefilter is left out and its block run is not made."""
    capacitors, _, sigma = model_blocks.capacitors(folder)
    shown = {f"{name}_pf": 1e12 * getattr(capacitors, name) for name in model.CAPACITORS}
    shown |= {f"{name}_sigma_pct": 100 * sigma[name] for name in model.CAPACITORS}

    # OTA curve
    # Both integrators use the same ota_folded, and its networks are open at DC, so one sweep serves both.
    # The blocks give v(sump, sumn); the model's summing node faces outp through CI, which is sumn.
    output_v, input_v = model_blocks.ota_static(folder, "integrator1_transfer")
    curves = {}
    for ota in ("ota1", "ota2"):
        curves[f"{ota}_output_v"], curves[f"{ota}_input_v"] = output_v, -input_v
        for label, level in (("0v", 0.0), ("1v2", 1.2)):
            shown[f"{ota}_gain_{label}_db"] = 20 * np.log10(model_blocks.gain_at(output_v, input_v, level))
        shown[f"{ota}_reach_v"] = min(-output_v[0], output_v[-1])

    # settling of each phase network
    settling = {}
    for phase, network in NETWORKS.items():
        step = model_blocks.ota_step(folder, network)
        settling[f"{phase}_slew_v_per_s"] = step["midway_slew_rate"]
        settling[f"{phase}_tau_s"] = step["time_constant"]
        settling[f"{phase}_time_s"] = PHASE_TIME_S
        shown[f"{phase}_slew_v_per_us"] = 1e-6 * step["midway_slew_rate"]
        shown[f"{phase}_tau_ns"] = 1e9 * step["time_constant"]

    # loads switched onto each output as its phase starts
    loads = model_blocks.phase_loads(folder)
    for phase, network in NETWORKS.items():
        load, switched = loads[network]
        settling[f"{phase}_load_f"], settling[f"{phase}_switched_f"] = load, switched
        shown[f"{phase}_load_pf"], shown[f"{phase}_switched_pf"] = 1e12 * load, 1e12 * switched

    # OTA noise at each summing node, with its in-band rms there
    continuous, ota_noise = {}, {}
    for phase, network in NETWORKS.items():
        frequency, density = model_blocks.ota_noise(folder, network)
        continuous[SOURCES[phase]] = (frequency, density)
        ota_noise[f"{phase}_noise_v2_per_hz"] = noise_model.folded(frequency, density, NOISE_GRID_HZ)
        in_band = np.trapezoid(noise_model.folded(frequency, density, BAND_GRID_HZ), BAND_GRID_HZ)
        shown[f"{phase}_noise_uvrms"] = 1e6 * np.sqrt(in_band)

    # prefilter
    response = model_blocks.prefilter_response(folder, PREFILTER_HZ)
    noise_hz, noise_density = model_blocks.prefilter_noise(folder)
    continuous["u"] = (noise_hz, noise_density)
    folded = noise_model.folded(noise_hz, noise_density, NOISE_GRID_HZ)
    for frequency in (1e3, 4e3):
        shown[f"prefilter_{frequency / 1e3:.0f}k_db"] = 20 * np.log10(abs(np.interp(frequency, PREFILTER_HZ, response)))

    # Cin's kick on the prefilter, and the third harmonic it gives a tone of the THD case's level at the prefilter
    coefficients = np.zeros(len(model.KICK_ORDERS))
    if kick:
        coefficients, shown["prefilter_kick_gain_error"] = model_blocks.kick_curve(*model_blocks.prefilter_kick(folder))
        for coefficient, order in zip(coefficients, model.KICK_ORDERS):
            shown[f"prefilter_kick_k{order}"] = coefficient
        level = model.THD_TONE[1] * abs(np.interp(model.THD_TONE[0], PREFILTER_HZ, response))
        shown["prefilter_kick_hd3_db"] = kick_hd3_db(coefficients, level)

    # the noise bench's estimate from these same runs, to hold the model's noise against
    variances = noise_model.output_variance(capacitors, noise.sampled_spectra(capacitors, continuous, temp_c))
    shown["noise_estimate_uvrms"] = 1e6 * np.sqrt(sum(variances.values()))

    found = model.Parameters(
        **{f"{name}_f": getattr(capacitors, name) for name in model.CAPACITORS},
        **{f"{name}_sigma": sigma[name] for name in model.CAPACITORS},
        **curves, **settling,
        prefilter_hz=np.concatenate([[0.0], PREFILTER_HZ]), prefilter_gain=np.concatenate([[response[0]], response]),
        prefilter_kick=coefficients,
        prefilter_noise_hz=NOISE_GRID_HZ, prefilter_noise_v2_per_hz=folded, ota_noise_hz=NOISE_GRID_HZ, **ota_noise,
        temp_c=temp_c)
    model.check(found)
    return found, shown


def kick_hd3_db(kick, amplitude):
    """Third harmonic against the fundamental that the kick's error gives a tone of this peak amplitude (V)."""
    third = sum(k * amplitude ** order * math.comb(order, (order - 3) // 2) / 2 ** (order - 1)
                for k, order in zip(kick, model.KICK_ORDERS))
    return 20 * math.log10(max(abs(third), 1e-30) / amplitude)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        params, shown = parameters(folder, temp_c)
        datasheet.save_parameters(params, folder / "parameters.npz")
        distortion = model.thd_case(params)
        noisy = model.snr_case(params)
        counted = model.snr_case(params, cycles=model.NOISE_CYCLES)
        gain_2k = model.gain_case(params)
    except (KeyError, ValueError, OSError, model_blocks.BlockError, model.ModelError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")
    print(f"record_floor_db = {distortion['floor_db']:.4g}")
    print(f"thd_db = {distortion['thd_db']:.4g}")
    print(f"snr_db = {noisy['snr_db']:.4g}")
    print(f"noise_uvrms = {1e6 * counted['noise_v']:.4g}")
    print(f"gain_2k_db = {gain_2k:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
