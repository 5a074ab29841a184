"""Diagnostic runs of the ripple bench on one mismatch sample, with one path of the supply ripple taken away.

Not a sign-off bench. Each run is the ripple deck of the sample with the channel's top level copied, and one
block's reference pin fed from a copy of vcm (or vcmi) less its share of the ripple on vdd, or one group of
devices put on the bench's clean supply. What the output loses against the plain run is what that path carried.

    RIPPLE_PATH=VARIANT RIPPLE_SEED=N signoff sim signoff/channel.toml ripple_paths --corner tt --out DIR

RIPPLE_OPTIONS (for instance "reltol=1e-5 trtol=7 chgtol=1e-13") takes the place of the deck's tolerances.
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
TIGHT_TIMEOUT_S = 14400
OPTIONS = re.compile(r"(?m)^\.options reltol=.*$")

# shares of vdd in the bias string (cells/bias_tree.spice: 10 units above vcm, 3 below vcmi, of 20)
SHARE = {"vcm": 0.5, "vcmi": 0.15}

PHASES = ["p1", "p1b", "p1e", "p1eb", "sample", "p2b", "p2e", "p2eb"]

DRIVERS = [f"x{edge}{phase}_{device}" for phase in (1, 2) for edge in ("early", "late") for device in ("dp", "bp")]
TIMING = ["xinvert_p", "xbuffer_p"] + [name for phase in (1, 2) for name in (
    [f"xnor{phase}_pa", f"xnor{phase}_pb"] + [f"xdelay{phase}_{stage}p" for stage in range(1, 7)]
    + [f"x{edge}{phase}_{device}" for edge in ("early", "late") for device in ("ap", "tn", "tp")])]
LATE = re.compile(r"xdelay\d_[56]p|xlate\d_")
EARLY = re.compile(r"xearly\d_")
CHAIN1 = re.compile(r"x(nor|delay|early)1_")
CHAIN2 = re.compile(r"x(nor|delay|early)2_")

# What each variant moves. Channel: pins of cells/channel.spice's instances that go to a quiet copy of vcm or vcmi,
# or to the clean supply. Blocks: pins of instances inside one block's subcircuit that go to the clean supply,
# in a copy of that block with a port vdd_clean. Every copy keeps its devices in their order, so that the
# sample draws the same mismatch.
VARIANTS = {
    "plain": {},
    # the quiet copy of vcm built but connected to nothing: how far the reading moves with the netlist alone
    "plain_probe": {"probe": ["vcm"]},
    "prefilter_vcm": {"channel": {"xprefilter": {"vcm": "vcm_quiet"}}},
    "biquad_vcm": {"channel": {"xint1": {"vcm": "vcm_quiet"}, "xint2": {"vcm": "vcm_quiet"}}},
    "biquad_vcmi": {"channel": {"xint1": {"vcmi": "vcmi_quiet"}, "xint2": {"vcmi": "vcmi_quiet"}}},
    "phases_supply": {"channel": {"xphases": {"vdd": "vdd_clean"}}},
    "prefilter_supply": {"channel": {"xprefilter": {"vdd": "vdd_clean"}}},
    "bias_mirror_supply": {"blocks": {("bias_tree", "bias_tree"): {
        name: {"vdd": "vdd_clean"} for name in ("xdiode", "xmiller", "xfolded1", "xfolded2", "xgate_decouple")}}},
    "integrator_ota_supply": {"blocks": {("integrator1", "integrator1"): {"xota": {"vdd": "vdd_clean"}},
                                         ("integrator2", "integrator2"): {"xota": {"vdd": "vdd_clean"}}}},
    "integrator_switch_supply": {"blocks": {("integrator1", "integrator1"): {"xnetwork": {"vdd": "vdd_clean"}},
                                            ("integrator2", "integrator2"): {"xnetwork": {"vdd": "vdd_clean"}}}},
    # Bench: with the phases on the clean supply, the next stage's copy of sample scaled back to the rippling one.
    "phases_supply_next_ripple": {"channel": {"xphases": {"vdd": "vdd_clean"}},
                                  "bench": {"xnext": {"sample": "sample_next"}}, "sample_next": "v(vdd)"},
    # Phases from a second clock_phases on the clean supply, at the end of the deck so that the sample's
    # draw is kept, into the named integrators' phase pins.
    "int1_phases_clean": {"clean_phases": {"xint1": PHASES}},
    "int2_phases_clean": {"clean_phases": {"xint2": PHASES}},
    "early_phases_clean": {"clean_phases": {"xint1": PHASES[2:4] + PHASES[6:], "xint2": PHASES[2:4] + PHASES[6:]}},
    "main_phases_clean": {"clean_phases": {"xint1": PHASES[:2] + PHASES[4:6], "xint2": PHASES[:2] + PHASES[4:6]}},
    # The same phases, edge for edge, rescaled from vdd to the clean supply by a source, into the named
    # integrators: their amplitude alone freed of the ripple.
    "amplitude_clean": {"scaled_phases": {"xint1": PHASES, "xint2": PHASES}},
    "int1_amplitude_clean": {"scaled_phases": {"xint1": PHASES}},
    "int2_amplitude_clean": {"scaled_phases": {"xint2": PHASES}},
    # clock_phases split: its eight output drivers alone on the clean supply (the phases' swing), or all the rest
    # (the timing of their edges)
    "phase_drivers_clean": {"blocks": {("clock_phases", "clock_phases"): {
        name: {"vdd": "vdd_clean"} for name in DRIVERS}}},
    "phase_timing_clean": {"blocks": {("clock_phases", "clock_phases"): {
        name: {"vdd": "vdd_clean"} for name in TIMING}}},
    # the timing stages split again: what every edge of a phase goes through (input buffer, NOR gate, delay
    # stages 1 to 4, early predrivers), or what only the late edges add (stages 5 and 6, late predrivers)
    "phase_common_timing_clean": {"blocks": {("clock_phases", "clock_phases"): {
        name: {"vdd": "vdd_clean"} for name in TIMING if not LATE.match(name)}}},
    "phase_late_timing_clean": {"blocks": {("clock_phases", "clock_phases"): {
        name: {"vdd": "vdd_clean"} for name in TIMING if LATE.match(name)}}},
    # the common part split once more: the early predrivers alone (the drive of the early phases' output
    # devices, so the slope of their edges), the delay path before them alone, and each phase's own chain
    "phase_early_predrivers_clean": {"blocks": {("clock_phases", "clock_phases"): {
        name: {"vdd": "vdd_clean"} for name in TIMING if EARLY.match(name)}}},
    "phase_delay_path_clean": {"blocks": {("clock_phases", "clock_phases"): {
        name: {"vdd": "vdd_clean"} for name in TIMING if not LATE.match(name) and not EARLY.match(name)}}},
    "phase1_chain_clean": {"blocks": {("clock_phases", "clock_phases"): {
        name: {"vdd": "vdd_clean"} for name in TIMING if CHAIN1.match(name) and not LATE.match(name)}}},
    "phase2_chain_clean": {"blocks": {("clock_phases", "clock_phases"): {
        name: {"vdd": "vdd_clean"} for name in TIMING if CHAIN2.match(name) and not LATE.match(name)}}},
    "phase_early_drivers_clean": {"blocks": {("clock_phases", "clock_phases"): {
        name: {"vdd": "vdd_clean"} for name in DRIVERS if name.startswith("xearly")}}},
    # Bench: the source's common mode carries vcm's share of the ripple, so that no common-mode current flows
    # through the prefilter's resistors while its OTA still sees vcm ripple.
    "source_follows_vcm": {"source_common": "0.9 + 0.5 * (v(vdd) - v(vdd_dc))"},
}
# the next stage's sample, rescaled from the level that the phases swing to
SAMPLE_LEVEL = {"phases_supply_next_ripple": "v(vdd_dc)"}
CHANNEL_INSTANCES = {"bias_tree": "xbias", "integrator1": "xint1", "integrator2": "xint2", "clock_phases": "xphases"}


class PathError(Exception):
    """A diagnostic run that can't be set up or read."""


def moved(text, instance, nets):
    """text with the nets of one instance line renamed wherever the line carries them (a device's source and
    body alike), each net at least once."""
    found = re.search(rf"(?m)^{instance} (.*)$", text)
    if not found:
        raise PathError(f"no instance {instance} to move")
    words = found.group(1).split()
    for net, replacement in nets.items():
        if net not in words[:-1]:
            raise PathError(f"{instance} does not carry {net}")
        words = [replacement if word == net else word for word in words[:-1]] + words[-1:]
    return text.replace(found.group(0), f"{instance} {' '.join(words)}", 1)


def block_copy(text, name, moves):
    """The subcircuit name of a cell file as name_paths with a port vdd_clean and the given pins moved."""
    found = re.search(rf"(?ms)^\.subckt {name} ([^\n]*)\n(.*?)^\.ends {name}\b", text)
    if not found:
        raise PathError(f"no subcircuit {name} to copy")
    body = found.group(2)
    for instance, nets in moves.items():
        body = moved(body, instance, nets)
    return f".subckt {name}_paths {found.group(1)} vdd_clean\n{body}.ends {name}_paths\n"


def channel_copy(text, variant):
    """cells/channel.spice as subcircuit channel_paths with a port vdd_clean, the pins that the variant moves,
    and the quiet copies of vcm and vcmi that it needs."""
    text = text.replace(".subckt channel inp inn outp outn clk sample ibias vdd vss",
                        ".subckt channel_paths inp inn outp outn clk sample ibias vdd vss vdd_clean", 1)
    text = text.replace(".ends channel", ".ends channel_paths", 1)
    if ".subckt channel_paths" not in text or ".ends channel_paths" not in text:
        raise PathError("cells/channel.spice has no subcircuit channel to copy")
    for instance, nets in variant.get("channel", {}).items():
        text = moved(text, instance, nets)
    scaled = sorted({net for nets in variant.get("scaled_phases", {}).values() for net in nets})
    for instance, nets in variant.get("scaled_phases", {}).items():
        text = moved(text, instance, {net: f"{net}_scaled" for net in nets})
    lines_scaled = [f"b{net}_scaled {net}_scaled vss v = v({net}) * v(vdd_clean) / max(v(vdd), 0.1)" for net in scaled]
    text = text.replace(".ends channel_paths", "\n".join(lines_scaled + [".ends channel_paths"]), 1)
    clean = clean_phases(variant)
    for instance, nets in variant.get("clean_phases", {}).items():
        text = moved(text, instance, {net: f"{net}_clean" for net in nets})
    if clean:
        text = text.replace(" vdd_clean\n", " vdd_clean " + " ".join(f"{net}_clean" for net in clean) + "\n", 1)
    for _, name in variant.get("blocks", {}):
        found = re.search(rf"(?m)^{CHANNEL_INSTANCES[name]} (.*) {name}$", text)
        if not found:
            raise PathError(f"no instance of {name} in cells/channel.spice")
        text = text.replace(found.group(0), f"{CHANNEL_INSTANCES[name]} {found.group(1)} vdd_clean {name}_paths", 1)
    quiet = sorted({net[:-len("_quiet")] for nets in variant.get("channel", {}).values()
                    for net in nets.values() if net.endswith("_quiet")} | set(variant.get("probe", [])))
    lines = [f"b{net}_quiet {net}_quiet vss v = v({net}) - {SHARE[net]} * (v(vdd) - v(vdd_clean))" for net in quiet]
    return text.replace(".ends channel_paths", "\n".join(lines + [".ends channel_paths"]), 1)


def copies(variant):
    """The channel's top level and every block that the variant copies, as one text."""
    parts = [channel_copy(CHANNEL.read_text(), variant)]
    for (cell, name), moves in variant.get("blocks", {}).items():
        parts.append(block_copy((ROOT / "cells" / f"{cell}.spice").read_text(), name, moves))
    return "\n".join(parts)


def clean_phases(variant):
    """The phases, in the generator's pin order, that some instance of the variant takes from the clean one."""
    wanted = {net for nets in variant.get("clean_phases", {}).values() for net in nets}
    return [net for net in PHASES if net in wanted]


def bench_copy(body, name):
    """The ripple deck with the bench's own instances moved, and the next stage's copy of sample that the
    variant asks for."""
    variant = VARIANTS[name]
    for instance, nets in variant.get("bench", {}).items():
        body = moved(body, instance, nets)
    clean = clean_phases(variant)
    if clean:
        body = body.replace(" vdd_dc channel_paths", " vdd_dc " + " ".join(f"{net}_clean" for net in clean)
                            + " channel_paths", 1)
        pins = " ".join(f"{net}_clean" if net in clean else f"{net}_unused" for net in PHASES)
        body = body.replace("\n.control", f"\nxphases_clean clk {pins} vdd_dc vss clock_phases\n\n.control", 1)
    if "source_common" in variant:
        body, count = re.subn(r"(?m)^vcommon emfc 0 0\.9$", f"bcommon emfc 0 v = {variant['source_common']}", body)
        if count != 1:
            raise PathError("the ripple deck has no source common mode of 0.9 V to replace")
    if "sample_next" in variant:
        source = (f"bsample_next sample_next 0 v = v(sample) * {variant['sample_next']} / "
                  f"max({SAMPLE_LEVEL[name]}, 0.1)")
        body = body.replace("\n.control", f"\n{source}\n\n.control", 1)
    return body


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
        deck = DECK.read_text()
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
    body = bench_copy(body, variant)
    options = os.environ.get("RIPPLE_OPTIONS", "")
    if options:
        body, count = OPTIONS.subn(f".options {options}", body)
        if count != 1:
            raise PathError(f"{DECK.name} must set its tolerances on one .options line")
    copy = folder / "channel_paths.spice"
    copy.write_text(copies(VARIANTS[variant]))
    body = body.replace(f".include {DECK.parent / 'channel_inputs.spice'}",
                        f".include {DECK.parent / 'channel_inputs.spice'}\n.include {copy}", 1)
    model_blocks.run_deck(folder, "ripple", body, TIGHT_TIMEOUT_S if options else TIMEOUT_S)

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
    measure.print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
