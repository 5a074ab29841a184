"""Diagnostic runs of the ripple bench on one mismatch sample, with one reference freed of the supply ripple.

Not a sign-off bench. Each run is the ripple deck of the sample with the channel's top level copied, one block's
reference pin fed from a copy of vcm (or vcmi) less its share of the ripple on vdd, taken against the clean supply
of the bench. What the output loses against the plain run is what that path carried.

    RIPPLE_PATH=VARIANT RIPPLE_SEED=N signoff sim signoff/channel.toml ripple_paths --corner tt --out DIR

(make ripple-paths runs every variant on one sample).
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, model_blocks, post

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ripple.sp"
CHANNEL = ROOT / "cells" / "channel.spice"
INPUTS = re.compile(r"(?m)^\.include\s+channel_inputs\.spice\s*$")
DUT = re.compile(r"(?m)^xdut (inp inn outp outn clk sample ibias vdd vss) channel$")
TIMEOUT_S = 2400

# shares of vdd in the bias string (cells/bias_tree.spice: 10 units above vcm, 3 below vcmi, of 20)
SHARE = {"vcm": 0.5, "vcmi": 0.15}

# the instance lines of cells/channel.spice whose reference pins each variant moves to a quiet copy
VARIANTS = {
    "plain": {},
    "prefilter_vcm": {"xprefilter": ("vcm",)},
    "biquad_vcm": {"xint1": ("vcm",), "xint2": ("vcm",)},
    "biquad_vcmi": {"xint1": ("vcmi",), "xint2": ("vcmi",)},
}


class PathError(Exception):
    """A diagnostic run that can't be set up or read."""


def channel_copy(text, moves):
    """cells/channel.spice as subcircuit channel_paths, with a port vdd_clean and the pins in moves on quiet
    copies of their references."""
    text = text.replace(".subckt channel inp inn outp outn clk sample ibias vdd vss",
                        ".subckt channel_paths inp inn outp outn clk sample ibias vdd vss vdd_clean", 1)
    text = text.replace(".ends channel", ".ends channel_paths", 1)
    if "channel_paths" not in text or ".ends channel_paths" not in text:
        raise PathError("cells/channel.spice has no subcircuit channel to copy")
    sources = set()
    for instance, nets in moves.items():
        found = re.search(rf"(?m)^{instance} (.*)$", text)
        if not found:
            raise PathError(f"no instance {instance} in cells/channel.spice")
        words = found.group(1).split()
        for net in nets:
            if words[:-1].count(net) != 1:
                raise PathError(f"{instance} carries {net} {words[:-1].count(net)} times, once expected")
            words[words.index(net)] = f"{net}_quiet"
            sources.add(net)
        text = text.replace(found.group(0), f"{instance} {' '.join(words)}", 1)
    lines = [f"b{net}_quiet {net}_quiet vss v = v({net}) - {SHARE[net]} * (v(vdd) - v(vdd_clean))" for net in sorted(sources)]
    return text.replace(".ends channel_paths", "\n".join(lines + [".ends channel_paths"]), 1)


def sample_header(header, seed):
    """The corner's header with the kit's mismatch switched on and the sample's seed, as signoff writes it for
    a mismatch sample."""
    text, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", header)
    text, seeded = re.subn(r"(?m)^\.option seed=\d+\s*$", f".option seed={seed} ", text)
    if switched != 1 or seeded != 1:
        raise PathError("the header has no mismatch switch or seed to set")
    return text


def run(folder, variant, seed):
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        deck, channel = DECK.read_text(), CHANNEL.read_text()
    except (KeyError, OSError) as error:
        raise PathError(f"can't read the deck, channel or header: {error}") from None
    own_header = folder / "sample_header.spice"
    own_header.write_text(sample_header(header, seed))
    os.environ["SIGNOFF_HEADER"] = str(own_header)

    # the header sets the corner's supply
    body = re.sub(r"(?m)^\.param vdd=.*\n", "", deck)
    body, count = INPUTS.subn(f".include {DECK.parent / 'channel_inputs.spice'}", body)
    if count != 1:
        raise PathError(f"{DECK.name} must include channel_inputs.spice once")
    body, count = DUT.subn(r"xdut \1 vdd_dc channel_paths", body)
    if count != 1:
        raise PathError(f"{DECK.name} must hold the channel as xdut once")
    copy = folder / "channel_paths.spice"
    copy.write_text(channel_copy(channel, VARIANTS[variant]))
    body = body.replace(f".include {DECK.parent / 'channel_inputs.spice'}",
                        f".include {DECK.parent / 'channel_inputs.spice'}\n.include {copy}", 1)
    model_blocks.run_deck(folder, "ripple", body, TIMEOUT_S)

    figures = post.ripple(folder)
    _, _, samples = post.sampled(folder, "ripple", ["out", "rail"])
    out = measure.tone(samples["out"], post.CLOCK_HZ, post.RIPPLE_HZ)
    rail = measure.tone(samples["rail"], post.CLOCK_HZ, post.RIPPLE_HZ)
    relative = out / rail
    figures["out_real_uv"] = 1e6 * abs(rail) * relative.real
    figures["out_imag_uv"] = 1e6 * abs(rail) * relative.imag
    figures["out_phase_deg"] = math.degrees(np.angle(relative))
    return figures


def main():
    variant, seed = os.environ.get("RIPPLE_PATH", ""), os.environ.get("RIPPLE_SEED", "")
    if variant not in VARIANTS or not seed.isdigit():
        print(f"error: RIPPLE_PATH must be one of {', '.join(VARIANTS)} and RIPPLE_SEED a sample's seed",
              file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = run(folder, variant, int(seed))
        found["cpu_s"] = measure.cpu_seconds((folder / "ripple.log").read_text(errors="replace"))
    except (PathError, model_blocks.BlockError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
