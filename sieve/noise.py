"""Output noise estimate of the channel, 20 Hz to 4 kHz, differential.

ngspice has no periodic noise analysis, and its devices are silent in a transient, so this is an estimate:
.noise of the prefilter and of each folded-cascode OTA in the capacitor network of each phase that ends in a
sample, every spectrum folded by the 256 kHz clock, plus kT/C of every switched capacitor, all referred to the
sampled output through the biquad's difference equations. Run by signoff as a command bench.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import biquad, noise_model

ROOT = Path(__file__).resolve().parent.parent
SWEEP = "dec 20 1 1e9"


class NoiseError(Exception):
    """A simulation that failed, or a result that can't be read."""


def simulate(folder, name, body):
    """Run one ngspice deck that writes name.dat with frequency and onoise_spectrum; return both."""
    deck = folder / f"{name}.sp"
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck.write_text(f"* {name} noise\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).split("\n")
           if re.search(r"(?i)^\s*error|singular|timestep too small|aborted|no such vector", line)]
    if done.returncode or bad:
        raise NoiseError(f"{name}: ngspice " + (bad[0].strip() if bad else f"exit code {done.returncode}"))
    try:
        table = np.loadtxt(folder / f"{name}.dat", ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"{name}: {error}") from None
    if table.shape[1] < 2 or table.shape[0] < 20 or not np.all(np.isfinite(table)):
        raise NoiseError(f"{name}: the spectrum file is short or broken")
    return table[:, 0], table[:, 1] ** 2


def noise_control(output, source, name):
    return f"""
.control
set num_threads=1
op
noise {output} {source} {SWEEP}
setplot noise1
wrdata {name}.dat onoise_spectrum
.endc"""


def prefilter_deck():
    """The prefilter with its source resistance (noiseless: it is the source's) and, as load, integrator1's Cin
    behind its 20 kohm isolation resistor. The noise is taken on Cin; that resistor's own noise is in Cin's kT/C."""
    return f""".include {ROOT}/cells/prefilter.spice
vsupply vdd 0 {{vdd}}
vcm vcm 0 {{vdd/2}}
vcmi vcmi 0 {{0.15*vdd}}
ibias vdd ibias 10u
vsp sp 0 dc 0.9 ac 1
vsn sn 0 dc 0.9
rsp sp inp 1k noisy=0
rsn sn inn 1k noisy=0
xdut inp inn outp outn vcm ibias vdd 0 prefilter
risop outp platep 20k noisy=0
rison outn platen 20k noisy=0
xloadp platep vcmi sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
xloadn platen vcmi sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
""" + noise_control("v(platep,platen)", "vsp", "prefilter")


def calibration_lines():
    """Two MIM capacitors whose values give the corner's capacitance per area and edge growth."""
    return """vcal cal 0 0
xcalsmall cal 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcallarge cal 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
"""


def mim_law(folder):
    """(farads per um2, um added to w and l) of cap_mim_m3_1 at this corner, from an operating point."""
    deck = folder / "mim.sp"
    header = os.environ["SIGNOFF_HEADER"]
    deck.write_text(f"* mim law\n.include {header}\n{calibration_lines()}.control\nop\n"
                    "print @c.xcalsmall.c1[capacitance] @c.xcallarge.c1[capacitance]\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    found = re.findall(r"@c\.xcal(small|large)\.c1\[capacitance\] = (\S+)", done.stdout)
    values = {name: float(value) for name, value in found}
    if set(values) != {"small", "large"}:
        raise NoiseError("the MIM calibration printed no capacitances")
    ratio = (values["large"] / values["small"]) ** 0.5
    grow = (20 - 10 * ratio) / (ratio - 1)
    return values["small"] / (10 + grow) ** 2, grow


def netlist_text(name):
    """The text of a block: from the simulated netlist where signoff put it there, else the project's schematic."""
    simulated = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if re.search(rf"(?im)^\.subckt\s+{name}\b", simulated):
        return simulated
    return (ROOT / "cells" / f"{name}.spice").read_text()


def capacitance(text, prefix, law):
    """Sum of the MIM instances whose names start with prefix, and of the estimated loads cw_ of that name."""
    farads_per_um2, grow = law
    total = 0.0
    for name, w, l in re.findall(r"(?im)^(x\S+)\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)", text):
        if re.fullmatch(prefix, name, re.I):
            total += farads_per_um2 * (float(w) + grow) * (float(l) + grow)
    for name, value in re.findall(r"(?im)^(cw_\S+)\s+\S+\s+\S+\s+(\S+)", text):
        if re.fullmatch(prefix, name, re.I):
            total += float(value.lower().replace("f", "e-15").replace("p", "e-12"))
    return total


def integrator_capacitors(law):
    """One side of each integrator's capacitors, and the loads that each OTA sees in each phase."""
    first, second = netlist_text("integrator1"), netlist_text("integrator2")
    found = biquad.Capacitors(cin=capacitance(first, r"xcin_n\d+", law), cfb=capacitance(first, r"xcfb_n\d+", law),
                              ci1=capacitance(first, r"xci_n.*", law), cc=capacitance(second, r"xcc_n\d+", law),
                              cd=capacitance(second, r"xcd_n\d+", law), ci2=capacitance(second, r"xci_n.*", law))
    if min(vars(found).values()) <= 0:
        raise NoiseError(f"an integrator capacitor was not found in the netlists: {found}")
    cmfb = {name: capacitance(text, r"xsense_p", law) + capacitance(text, r"xrefresh_p", law) for name, text in (("first", first), ("second", second))}
    wire = {name: capacitance(text, r"cw_outp", law) for name, text in (("first", first), ("second", second))}
    summing = {name: capacitance(text, r"cw_(sumn|right_n)", law) for name, text in (("first", first), ("second", second))}
    return found, cmfb, wire, summing


def phase_networks(law):
    """Feedback, summing-node and load capacitance a side of each OTA's phase network, {network: (feedback,
    summing, load)}. Each CMFB's refresh capacitors reach its outputs in phase 2 alone, which is integrator1's
    transfer and integrator2's hold."""
    capacitors, _, wire, summing = integrator_capacitors(law)
    texts = {"first": netlist_text("integrator1"), "second": netlist_text("integrator2")}
    sense = {side: capacitance(text, r"xsense_p", law) for side, text in texts.items()}
    refresh = {side: capacitance(text, r"xrefresh_p", law) for side, text in texts.items()}
    following = capacitance((ROOT / "benches" / "next_stage.spice").read_text(), r"xloadp", law)
    if min(following, *sense.values(), *refresh.values()) <= 0:
        raise NoiseError("the CMFB capacitors or the next stage's load were not found in the netlists")
    return {
        # integrator1 transfers in phase 2, driving Cc of integrator2
        "integrator1_transfer": (capacitors.ci1, capacitors.cin + capacitors.cfb + summing["first"],
                                 capacitors.cc + sense["first"] + refresh["first"] + wire["first"]),
        # integrator2 transfers in phase 1, driving Cfb of integrator1
        "integrator2_transfer": (capacitors.ci2, capacitors.cc + capacitors.cd + summing["second"],
                                 capacitors.cfb + sense["second"] + wire["second"]),
        # integrator2 holds in phase 2, driving its own Cd and the next stage
        "integrator2_hold": (capacitors.ci2, summing["second"],
                             capacitors.cd + following + sense["second"] + refresh["second"] + wire["second"]),
    }


def ota_deck(name, feedback, summing, load):
    """ota_folded in an ideal capacitor network; only the OTA makes noise. The summing nodes and cmfb take their
    DC level through noiseless 1 Gohm resistors, cmfb from a servo that sets the output common mode to vcm."""
    return f"""vsupply vdd 0 {{vdd}}
vcm vcm 0 {{vdd/2}}
vcmi vcmi 0 {{0.15*vdd}} ac 1
ibias vdd ibias 10u
xota sump sumn outp outn cmfb cmref ibias vdd 0 ota_folded
cfeedbackn sumn outp {feedback:.6g}
cfeedbackp sump outn {feedback:.6g}
csumn sumn 0 {summing:.6g}
csump sump 0 {summing:.6g}
cloadp outp 0 {load:.6g}
cloadn outn 0 {load:.6g}
rholdsump sump vcmi 1g noisy=0
rholdsumn sumn vcmi 1g noisy=0
bholdcmfb holdcmfb 0 v = v(cmref) + 20*((v(outp)+v(outn))/2 - v(vcm))
rholdcmfb cmfb holdcmfb 1g noisy=0
""" + noise_control("v(sump,sumn)", "vcmi", name)


def sampled_spectra(capacitors, continuous, temp):
    """{source: baseband density function} for noise_model.output_variance: each continuous spectrum of
    {source: (frequency, density)} folded by the clock, then kT/C of Cin, Cfb, Cc and Cd."""
    spectra = {source: (lambda f, x=frequency, y=density: noise_model.folded(x, y, f))
               for source, (frequency, density) in continuous.items()}
    for source, capacitance in (("eu", capacitors.cin), ("ef", capacitors.cfb), ("ec", capacitors.cc), ("ed", capacitors.cd)):
        # both sides, each sampling and transfer phase
        variance = 4 * noise_model.kt_over_c(capacitance, temp)
        spectra[source] = lambda f, v=variance: noise_model.white(v, f)
    return spectra


def report(contributions):
    total = sum(contributions.values())
    for name, variance in contributions.items():
        print(f"{name}_uvrms = {1e6 * np.sqrt(variance):.4g}")
    print(f"output_uvrms = {1e6 * np.sqrt(total):.4g}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    try:
        law = mim_law(folder)
        capacitors, _, _, _ = integrator_capacitors(law)
        for name in ("cin", "ci1", "cc", "ci2"):
            print(f"{name}_pf = {1e12 * getattr(capacitors, name):.4g}")
        continuous = {}
        networks = phase_networks(law)
        sources = {"s1": "integrator1_transfer", "s2": "integrator2_transfer", "h2": "integrator2_hold"}
        for source, name in sources.items():
            continuous[source] = simulate(folder, name, ota_deck(name, *networks[name]))
        continuous["u"] = simulate(folder, "prefilter", prefilter_deck())
        variances = noise_model.output_variance(capacitors, sampled_spectra(capacitors, continuous, temp))
    except (NoiseError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    names = {"u": "prefilter", "eu": "ktc_cin", "ef": "ktc_cfb", "ec": "ktc_cc", "ed": "ktc_cd",
             "s1": "ota1_transfer", "s2": "ota2_transfer", "h2": "ota2_hold"}
    report({names[source]: value for source, value in variances.items()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
