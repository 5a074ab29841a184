"""The agreement bench: the transistor channel and the error model at the same corner, at 2 and 4 kHz.

The transistor channel runs benches/agreement.sp (tones at 2 and 4 kHz, 50 mV peak differential each, through
1 kohm a side) behind this corner's header and leaf cells. Its gains are read from the held output over 128 clock
periods, the shortest record that holds whole cycles of both tones, starting 0.5 ms into the run, where the start has
settled (see the deck). The model then runs from its own block runs at this corner, with the same two tones
over a record of 2048 samples after 4 ms, and each figure is the magnitude of model minus transistors.
"""

import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, model, model_bench, model_blocks, post

TONES_HZ = (2e3, 4e3)
TONE_V = 0.05  # peak differential at the source EMF, a tone
RECORD_SAMPLES = 128
MODEL_SAMPLES = 2048
DECK = Path(__file__).resolve().parent.parent / "benches" / "agreement.sp"
INPUTS = re.compile(r"(?m)^\.include\s+channel_inputs\.spice\s*$")
CHANNEL_TIMEOUT_S = 1700


def transistor_gains(folder):
    """Gains in dB of the transistor channel at each tone, from its run at this corner."""
    try:
        text = DECK.read_text()
    except OSError as error:
        raise model_blocks.BlockError(f"the agreement deck can't be read: {error}") from None
    body, count = INPUTS.subn(f".include {DECK.parent / 'channel_inputs.spice'}", text)
    if count != 1:
        raise model_blocks.BlockError(f"{DECK.name} must include channel_inputs.spice once, not {count} times")
    model_blocks.run_deck(folder, "agreement", body, CHANNEL_TIMEOUT_S)
    return read_gains(folder)


def read_gains(folder):
    """Gains in dB at each tone from the held output and the source EMF that the deck wrote."""
    _, _, samples = post.sampled(folder, "agreement", ["out", "emf"], RECORD_SAMPLES)
    return {frequency: measure.gain_db(measure.tone(samples["out"], post.CLOCK_HZ, frequency),
                                       measure.tone(samples["emf"], post.CLOCK_HZ, frequency))
            for frequency in TONES_HZ}


def model_gains(params):
    """Gains in dB of the model at each tone, both tones at once and no noise, as the transistors see them."""
    params = dataclasses.replace(params, noise=False)
    found = model.run(params, [(frequency, TONE_V, 0.0) for frequency in TONES_HZ], MODEL_SAMPLES)
    return {frequency: model.gain_db(found.output, found.source, frequency, params.clock_hz)
            for frequency in TONES_HZ}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        transistors = transistor_gains(folder)
        # At the 50 mV tones the kick's error is about 1e-6 of the tone, so its block run is left out.
        params, _ = model_bench.parameters(folder, temp_c, kick=False)
        modelled = model_gains(params)
        cpu_s = measure.cpu_seconds((folder / "agreement.log").read_text(errors="replace"))
    except (KeyError, ValueError, OSError, model_blocks.BlockError, model.ModelError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for frequency in TONES_HZ:
        label = f"{frequency / 1e3:.0f}k"
        print(f"gain_{label}_transistor_db = {transistors[frequency]:.6g}")
        print(f"gain_{label}_model_db = {modelled[frequency]:.6g}")
        print(f"gain_{label}_error_db = {abs(modelled[frequency] - transistors[frequency]):.6g}")
    print(f"channel_cpu_s = {cpu_s:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
