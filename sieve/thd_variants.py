"""Diagnostic runs of the distortion bench with one part of the channel replaced, to find where its THD arises.

Not a sign-off bench. Each run is benches/distortion.sp cut to the first cycle of its record, with the levels
above the leaf cells copied into the run folder and one part of them swapped for an ideal or linear stand-in.

    THD_VARIANT=VARIANT signoff sim signoff/channel.toml thd_variants --corner tt --out DIR

(make thd-variants runs the set that the error model notes list).
"""

import os
import re
import sys
from pathlib import Path

from . import measure, model_blocks, post

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "distortion.sp"
LEVELS = [ROOT / "cells" / f"{name}.spice" for name in ("prefilter", "integrator1", "integrator2", "channel")]
LEVELS.append(ROOT / "benches" / "next_stage.spice")
INPUTS = re.compile(r"(?m)^\.include\s+channel_inputs\.spice\s*$")
RELTOL = re.compile(r"(?m)^\.options reltol=1e-4$")
TRAN = re.compile(r"(?m)^tran 200n 5\.51m 1\.45m$")
CYCLE = 256
TIMEOUT_S = 4 * 3600
# An ideal switch leaves a node without its junction's path to vss while the supply is still 0 V, and the
# operating point falls back to gmin stepping, which it completes; that warning alone is let through.
SINGULAR_AT_START = re.compile(r"Warning: singular matrix:\s+check node \S+")

# Small-signal figures of ota_folded at tt in integrator1's transfer network (.op of the model bench's noise deck):
# gm of one input device, its gate capacitance, and the static curve's gain at 0 V.
OTA_GM_S = 3.21e-4
OTA_INPUT_F = 0.31e-12
OTA_GAIN = 10 ** (81.37 / 20)

# on-resistances of the ideal stand-ins: switch_boot near mid-rail, and the plain nfets that hold the right plates
BOOT_ON_OHM = 250
PLATE_ON_OHM = 400

# The conductance follows its phase through a tanh 50 mV wide, so that the switch stays a smooth function
# for Newton while it turns within a small part of the phase's 1 ns edge.
ON = "(1 + tanh((v({gate}) - 0.5 * v({vdd})) / 0.05)) / {twice_ohm}"

STAND_INS = f"""
* linear stand-in of ota_folded: gm of one input device, gain of the static curve at 0 V, the same band capacitors
.subckt ota_linear inp inn outp outn cmfb cmref ibias vdd vss
ginput_p vss outp inp inn {OTA_GM_S / 2:.6g}
ginput_n outn vss inp inn {OTA_GM_S / 2:.6g}
routput_p outp middle {OTA_GAIN / OTA_GM_S:.6g}
routput_n outn middle {OTA_GAIN / OTA_GM_S:.6g}
emiddle middle vss vdd vss 0.5
bcommon_p outp vss i = {OTA_GM_S:.6g} * ((v(outp) + v(outn)) / 2 - v(middle))
bcommon_n outn vss i = {OTA_GM_S:.6g} * ((v(outp) + v(outn)) / 2 - v(middle))
cinput_p inp vss {OTA_INPUT_F:.6g}
cinput_n inn vss {OTA_INPUT_F:.6g}
xband_p outp outn sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xband_n outn outp sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
rcmfb cmfb vss 1g
rcmref cmref vss 1g
.ends ota_linear

* switch_boot as a plain resistor that its phase turns on and off, without charge or junctions
.subckt switch_fixed a b ph phb vdd vss
bswitch a b i = v(a, b) * {ON.format(gate="ph", vdd="vdd", twice_ohm=2 * BOOT_ON_OHM)}
.ends switch_fixed
"""

# What each variant replaces. ota: integrators whose OTA becomes ota_linear. switches: integrators whose
# switch_boot instances become switch_fixed. plates: integrators whose right-plate nfets (to vcmi and to the
# summing nodes, on the early phases) become ideal switches. buffer: the prefilter drives plain capacitors of
# Cin's size, and a copy of its output feeds integrator1.
VARIANTS = {
    "linear_otas": {"ota": ["integrator1", "integrator2"]},
    "fixed_switches": {"switches": ["integrator1", "integrator2"]},
    "ideal_plates": {"plates": ["integrator1", "integrator2"]},
    "buffered_prefilter": {"buffer": True},
}


class VariantError(Exception):
    """A variant that can't be built from the netlists as they stand."""


def block(text, name):
    found = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends {name}\b", text)
    if not found:
        raise VariantError(f"no subcircuit {name} in the copied levels")
    return found


def edited(text, name, change):
    """text with the body of subcircuit name passed through change, which must alter it."""
    found = block(text, name)
    new = change(found.group(0))
    if new == found.group(0):
        raise VariantError(f"the variant changes nothing in {name}")
    return text[:found.start()] + new + text[found.end():]


def linear_ota(body):
    body, count = re.subn(r"(?m)^(xota .*) ota_folded(_wired)?$",
                          lambda found: f"{found.group(1)} ota_linear{found.group(2) or ''}", body)
    if count != 1:
        raise VariantError("an integrator holds no single xota")
    return body


def wired_linear(text):
    """ota_linear with the port wiring of ota_folded_wired, for integrator2."""
    ports = re.findall(r"(?m)^cw_ota_(?:inp|inn|in|outp|outn|out|cmfb|cmref|ibias|vdd) .*$",
                       block(text, "ota_folded_wired").group(0))
    if len(ports) != 10:
        raise VariantError(f"ota_folded_wired carries {len(ports)} port loads, not 10")
    lines = "\n".join(ports)
    return (".subckt ota_linear_wired inp inn outp outn cmfb cmref ibias vdd vss\n"
            f"xota inp inn outp outn cmfb cmref ibias vdd vss ota_linear\n{lines}\n.ends ota_linear_wired\n")


def fixed_switches(body):
    return re.sub(r"(?m)^(x\S+ .*) switch_boot$", r"\1 switch_fixed", body)


def ideal_plates(body):
    def swap(match):
        name, drain, gate, source = match.groups()
        conductance = ON.format(gate=gate, vdd="vdd", twice_ohm=2 * PLATE_ON_OHM)
        return f"b{name[1:]} {drain} {source} i = v({drain}, {source}) * {conductance}"
    body, count = re.subn(r"(?m)^(x(?:ground|transfer)_[np]) (\S+) (\S+) (\S+) vss sky130_fd_pr__nfet_01v8 .*$",
                          swap, body)
    if count != 4:
        raise VariantError(f"{count} right-plate switches found, not 4")
    return body


def buffered(text):
    def change(body):
        body, count = re.subn(r"(?m)^xprefilter inp inn up un (.*) prefilter$",
                              r"xprefilter inp inn upf unf \1 prefilter", body)
        if count != 1:
            raise VariantError("the channel holds no single xprefilter on up and un")
        # The copy drives integrator1 through 100 ohm: straight from the source, the first turn-on of the
        # bootstraps at the clock's start stalled the time step.
        copy = ("* the prefilter on plain capacitors of Cin's size, integrator1 fed from a copy of its output\n"
                "xloadp upf vcmi sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58\n"
                "xloadn unf vcmi sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58\n"
                "ecopyp copyp vss upf vss 1\necopyn copyn vss unf vss 1\n"
                "rcopyp copyp up 100\nrcopyn copyn un 100\n")
        return body.replace("\n.ends channel", "\n" + copy + ".ends channel")
    return edited(text, "channel", change)


def levels(variant):
    """The prefilter, both integrators, the channel and the next stage as one text, changed as variant asks."""
    text = "\n".join(path.read_text() for path in LEVELS) + STAND_INS
    for cell in variant.get("ota", []):
        text = edited(text, cell, linear_ota)
    if "integrator2" in variant.get("ota", []):
        text += wired_linear(text)
    for cell in variant.get("switches", []):
        text = edited(text, f"{cell}_network", fixed_switches)
    for cell in variant.get("plates", []):
        text = edited(text, f"{cell}_network", ideal_plates)
    if variant.get("buffer"):
        text = buffered(text)
    return text


def deck(folder, variant, reltol):
    copy = folder / "levels.spice"
    copy.write_text(levels(variant))
    body = re.sub(r"(?m)^\.param vdd=.*\n", "", DECK.read_text())
    for pattern, replacement in ((INPUTS, f".include {copy}"), (RELTOL, f".options reltol={reltol}"),
                                 (TRAN, "tran 200n 2.51m 1.45m")):
        body, count = pattern.subn(replacement, body)
        if count != 1:
            raise VariantError(f"{DECK.name} no longer holds {pattern.pattern} once")
    return body


def main():
    name, reltol = os.environ.get("THD_VARIANT", ""), os.environ.get("THD_RELTOL", "1e-4")
    if name not in VARIANTS or reltol not in ("1e-4", "1e-5"):
        print(f"error: THD_VARIANT must be one of {', '.join(VARIANTS)} and THD_RELTOL 1e-4 or 1e-5",
              file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        model_blocks.run_deck(folder, "distortion", deck(folder, VARIANTS[name], reltol), TIMEOUT_S,
                              harmless=SINGULAR_AT_START)
        log = (folder / "distortion.log").read_text(errors="replace")
        if "singular matrix" in log and "gmin stepping completed" not in log:
            raise VariantError("the operating point met a singular matrix and gmin stepping did not complete")
        found = post.distortion(folder, CYCLE)
        found["cpu_s"] = measure.cpu_seconds(log)
    except (OSError, VariantError, model_blocks.BlockError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    measure.print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
