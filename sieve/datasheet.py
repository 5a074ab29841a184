"""Datasheet table and plots from the run folders of one sign-off and the error model (make datasheet)."""

import argparse
import csv
import dataclasses
import decimal
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import model

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
SAMPLES = tuple(f"tt_sample_{seed}" for seed in range(1, 11))
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
RESPONSE_TONES = (1, 2, 3, 4, 5)
# multiples of 125 Hz, so that 2048 samples hold whole cycles
MODEL_RESPONSE_HZ = (125, 250, 500, 750, 1000, 1500, 2000, 2500, 3000, 3500, 4000, 4500, 5000, 6000, 7000, 8000,
                     10000, 12000, 14000, 16000, 20000)
THD_VPP = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8)
NOISE_PARTS = ("prefilter", "ktc_cin", "ktc_cfb", "ktc_cc", "ktc_cd", "ota1_transfer", "ota2_transfer", "ota2_hold")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ss_hot": "tab:red", "ff_cold": "tab:green"}
CONFIGS = ("signoff/channel.toml", "signoff/integrator1.toml")


class DatasheetError(Exception):
    """A run folder or figure that the datasheet needs and can't find."""


# reading a sign-off

class Run:
    """The spec folders of the channel and integrator1 sign-offs under one build/signoff."""

    def __init__(self, root):
        self.channel = Path(root) / "channel" / "spec"
        self.integrator1 = Path(root) / "integrator1" / "spec"
        self.rows = {}
        for folder in (self.channel, self.integrator1):
            try:
                with open(folder / "values.csv", newline="") as stream:
                    for line in csv.DictReader(stream):
                        self.rows.setdefault(line["row"], []).append(line)
            except OSError as error:
                raise DatasheetError(f"no values.csv: {error}") from None

    def row(self, name):
        """{where: value} of one row of the specification, with its unit and netlist."""
        if name not in self.rows:
            raise DatasheetError(f"the sign-off has no row {name}")
        lines = self.rows[name]
        return {line["where"]: float(line["value"]) for line in lines}, lines[0]["unit"], lines[0]["netlist"]

    def printed(self, bench, point, log):
        """Every 'name = value' that a bench printed at one corner or sample."""
        path = self.channel / bench / point / log
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise DatasheetError(f"{bench} at {point}: {error}") from None
        found = {name: float(value) for name, value in FIGURE.findall(text) if _is_number(value)}
        if not found:
            raise DatasheetError(f"{path} holds no figures")
        return found

    def figure(self, bench, log, name, points=CORNERS):
        values = {}
        for point in points:
            printed = self.printed(bench, point, log)
            if name not in printed:
                raise DatasheetError(f"{bench} at {point} printed no {name}")
            values[point] = printed[name]
        return values

    def parameters(self, corner):
        return load_parameters(self.channel / "model" / corner / "parameters.npz")


def _is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def save_parameters(params, path):
    """model.Parameters as the model bench leaves them for the datasheet."""
    np.savez(path, **{field.name: np.asarray(getattr(params, field.name)) for field in dataclasses.fields(params)})


def load_parameters(path):
    """model.Parameters as the model bench saved them."""
    try:
        with np.load(path, allow_pickle=False) as saved:
            fields = {name: saved[name] for name in saved.files}
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    known = {field.name for field in dataclasses.fields(model.Parameters)}
    return model.Parameters(**{name: value if value.ndim else value.item()
                               for name, value in fields.items() if name in known})


def read_limits(configs=CONFIGS, root="."):
    """{row: (min, max)} of every row in the sign-off configurations and the limit files they include."""
    limits = {}
    pending = [Path(config) for config in configs]
    while pending:
        path = Path(root) / pending.pop(0)
        try:
            with open(path, "rb") as stream:
                config = tomllib.load(stream)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"limits: {error}") from None
        included = config.get("include", [])
        pending += [Path(name) for name in ([included] if isinstance(included, str) else included)]
        for spec in config.get("spec", []):
            limits.setdefault(spec["name"], (spec.get("min"), spec.get("max")))
    return limits


# characteristics table

@dataclasses.dataclass
class Line:
    """One line of the characteristics table."""
    label: str
    conditions: str
    values: dict
    unit: str
    source: str
    limits: tuple = (None, None)
    worst_only: bool = False


def ripple_lines(nominal, mismatch, extracted, limits):
    """The worst rejection over the mismatch samples at tt, the nominal corners, and the extracted line.

    Without mismatch the two halves cancel the ripple to the simulator's accuracy, so the nominal figure is
    the symmetry of the netlist and not a rejection. It gets a line of its own, marked as such, with its worst.
    """
    limit = limits.get("ripple_rejection_mismatch", (None, None))
    where, value = min(mismatch.items(), key=lambda item: item[1])
    nominal_where = min(nominal, key=nominal.get)
    return [
        Line("Supply ripple rejection", "20 mV at 1 kHz on vdd, worst of the ten mismatch samples at tt; the four "
             "corners ran without mismatch", {where: value}, "dB", "schematic", limit, True),
        Line("Supply ripple, no mismatch", f"{', '.join(nominal)}, worst at {nominal_where}. Symmetry of a "
             f"circuit without mismatch, not a rejection", nominal, "dB", "schematic",
             limits.get("ripple_rejection", (None, None)), True),
        Line("Supply ripple rejection", "tt, integrator1 extracted, no device mismatch", extracted, "dB",
             "extracted", limits.get("ripple_rejection_extracted", (None, None)), True),
    ]


def characteristics(run, limits):
    """The lines of the table, each with the limits of its sign-off row where it has one."""
    corners = "tt, ss_cold, ss_hot, ff_cold"
    lines = []

    def row(label, conditions, name, source=None):
        values, unit, netlist = run.row(name)
        # signoff names the netlist of a bench with no drawn cell "configured"
        lines.append(Line(label, conditions, values, unit, source or {"configured": "schematic"}.get(netlist, netlist),
                          limits.get(name, (None, None))))

    def printed(label, conditions, bench, log, name, unit, source="schematic", limit=None, points=CORNERS):
        lines.append(Line(label, conditions, run.figure(bench, log, name, points), unit, source,
                          limits.get(limit, (None, None))))

    row("-3 dB corner", f"{corners}", "corner_frequency")
    row("-3 dB corner", f"{corners}, integrator1 extracted", "corner_frequency_extracted", "extracted")
    row("Gain at 2 kHz", "50 mV peak a tone, 1 kohm source", "gain_2k")
    row("-3 dB corner, 2 kHz setting", f"{corners}, clocked by the divider", "corner_frequency_2k")
    row("Gain at 1 kHz, 2 kHz setting", "50 mV peak a tone, 1 kohm source", "gain_1k_2k_setting")
    printed("Gain at 4 kHz", "50 mV peak a tone, 1 kohm source", "response", "post.log", "gain_4k_db", "dB")
    printed("THD", "1 kHz, 1 Vpp differential", "model", "command.log", "thd_db", "dB", "model", "thd")
    printed("SNR, 20 Hz to 4 kHz", "1 kHz, 1 Vpp differential, kT/C and prefilter noise", "model", "command.log",
            "snr_db", "dB", "model")
    row("Output noise, 20 Hz to 4 kHz", "125 C, differential", "noise")
    for tone, limit in (("2k", "model_agreement"), ("4k", "model_agreement_4k")):
        printed(f"Model minus transistors, gain at {tone[0]} kHz", "magnitude", "agreement", "command.log",
                f"gain_{tone}_error_db", "dB", "model, schematic", limit)
    row("Prefilter loss at 256 kHz", "against its low-frequency gain", "prefilter_attenuation")
    row("Prefilter droop at 4 kHz", "low-frequency gain minus gain at 4 kHz", "prefilter_droop")
    printed("Prefilter loss at 128 kHz", "2 kHz setting, against its low-frequency gain", "prefilter", "run.log",
            "atten_128k_db", "dB")
    lines += ripple_lines(run.row("ripple_rejection")[0], run.row("ripple_rejection_mismatch")[0],
                          run.row("ripple_rejection_extracted")[0], limits)
    printed("Output offset, untrimmed", "tt, ten mismatch samples", "ripple", "post.log", "offset_mv", "mV",
            points=SAMPLES)
    row("Output offset, untrimmed", "tt, integrator1 extracted, no mismatch", "output_offset_extracted", "extracted")
    printed("Supply power", "clock running, next stage excluded", "response", "post.log", "power_mw", "mW",
            limit="power")
    row("Settling residual at phase end", "share of the step", "switch_settling")
    row("Settling residual at phase end", "ff, 125 C, 1.62 V", "switch_settling_fast_hot")
    row("Switch on-resistance", "0.2 to 1.2 V", "switch_on_resistance")
    row("Phase margin, prefilter", "differential loop", "prefilter_stability")
    row("Phase margin, prefilter", "common-mode loop", "prefilter_cm_stability")
    row("Phase margin, integrator1", "differential loop, worse phase", "integrator1_stability")
    row("Phase margin, integrator1", "common-mode loop", "integrator1_cm_stability")
    row("Phase margin, integrator2", "differential loop, worse phase, 2 pF load", "integrator2_stability")
    row("Phase margin, integrator2", "common-mode loop", "integrator2_cm_stability")
    row("Non-overlap gap", "either edge", "clock_gap")
    row("Early-phase lead", "falling edges", "clock_lead")
    row("Phase high time", "either phase", "clock_phase")
    row("Start-up common-mode error", "source common mode rising behind the supply", "startup_common_mode")
    row("Start-up gain error", "1 kHz, after that late start", "startup_gain")
    row("Headroom, Miller OTA", "ss_cold, 1.6 V", "headroom_miller")
    row("Headroom, folded-cascode OTA", "ss_cold, 1.6 V", "headroom_folded")
    return lines


def decade(values, limits=(None, None)):
    """Exponent of the rounding step of a line's figures.

    The step is the decade at or below a tenth of the line's least distance to its limits, so a figure shows
    between a tenth and a hundredth of its margin. A line with no limit, or with a figure on its limit, keeps
    three significant digits of its largest figure.
    """
    bounds = [bound for bound in limits if bound is not None]
    margin = min((abs(value - bound) for value in values for bound in bounds), default=0.0)
    scale = margin / 10 if margin > 0 else max(abs(value) for value in values) / 100
    return math.floor(math.log10(scale)) if scale > 0 else 0


def number(value, exponent):
    # Round half up from the figure's decimal text, because the float of 80.05 lies just below it and rounds down.
    rounded = decimal.Decimal(repr(value)).quantize(decimal.Decimal(1).scaleb(exponent), decimal.ROUND_HALF_UP)
    text = f"{rounded:f}"
    return text.lstrip("-") if rounded == 0 else text


def table(lines, run_name):
    out = [".. This table is generated by sieve/datasheet.py (make datasheet); edit the generator, not the table.", "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - Parameter", "     - Conditions", "     - Min", "     - Typ", "     - Max", "     - Unit",
           "     - Source"]
    for line in lines:
        numbers = list(line.values.values())
        exponent = decade(numbers, line.limits)
        typical = next((number(value, exponent) for where, value in line.values.items()
                        if where.split()[0] == "tt" and "sample" not in where), "-")
        high = number(max(numbers), exponent)
        if line.worst_only:
            # the ripple limits are floors, so the worst is the min
            typical = high = "-"
        out += [f"   * - {line.label}", f"     - {line.conditions}", f"     - {number(min(numbers), exponent)}",
                f"     - {typical}", f"     - {high}", f"     - {line.unit}", f"     - {line.source}"]
    out += ["", "Min and max are over every corner or sample that the row is run at, and typ is tt without "
                "mismatch. The ripple lines give their worst alone. Each line is rounded to the decade at or below "
                "a tenth of its least distance to its sign-off limit, or to three significant digits where it has "
                f"no limit. From {run_name}.", ""]
    return "\n".join(out)


# plots

def save(figure, path, run_name):
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": "sieve/datasheet.py (make datasheet)",
                                          "Description": f"generated from {run_name}"})


def response_plot(run, path, run_name):
    import matplotlib.pyplot as plt
    design = model.ideal()
    ideal = {f: model.gain_case(design, frequency_hz=f, settle_periods=1024) for f in MODEL_RESPONSE_HZ}
    figure, (whole, error) = plt.subplots(2, 1, figsize=(6.4, 6.0))
    for corner in CORNERS:
        params = run.parameters(corner)
        gains = {f: model.gain_case(params, frequency_hz=f) for f in MODEL_RESPONSE_HZ}
        whole.semilogx(list(gains), list(gains.values()), color=COLORS[corner], label=f"model, {corner}")
        error.semilogx(list(gains), [gains[f] - ideal[f] for f in gains], color=COLORS[corner])
        printed = run.printed("response", corner, "post.log")
        tones = [1e3 * k for k in RESPONSE_TONES]
        measured = [printed[f"gain_{k}k_db"] for k in RESPONSE_TONES]
        whole.semilogx(tones, measured, "o", color=COLORS[corner], markersize=4)
        error.semilogx(tones, [m - ideal[f] for f, m in zip(tones, measured)], "o", color=COLORS[corner],
                       markersize=4)
    whole.set_ylabel("gain, dB")
    whole.set_ylim(-40, 2)
    whole.grid(True, which="both", alpha=0.3)
    whole.legend(fontsize=8)
    whole.set_title("Channel response: model lines, transistor channel dots (response bench)", fontsize=9)
    error.set_xlabel("frequency, Hz")
    error.set_ylabel("minus ideal H(z), dB")
    error.set_xlim(100, 6000)
    error.set_ylim(-0.2, 0.05)
    error.grid(True, which="both", alpha=0.3)
    save(figure, path, run_name)
    plt.close(figure)


def prefilter_plot(run, path, run_name):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    loss, _, _ = run.row("prefilter_attenuation")
    for corner in CORNERS:
        params = run.parameters(corner)
        frequency = np.asarray(params.prefilter_hz)[1:]
        gain = 20 * np.log10(np.abs(np.asarray(params.prefilter_gain)[1:]))
        axes.semilogx(frequency, gain, color=COLORS[corner], label=corner)
        axes.semilogx([256e3], [gain[0] - loss[corner]], "o", color=COLORS[corner], markersize=4)
    axes.set_xlim(100, 3e5)
    axes.axvline(4e3, color="grey", linewidth=0.8)
    axes.axvline(252e3, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("gain, dB")
    axes.set_title("Prefilter, 1 kohm source, .ac of the transistors; dots are the 256 kHz loss", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path, run_name)
    plt.close(figure)


def noise_plot(run, path, run_name):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    width = 0.2
    for index, corner in enumerate(CORNERS):
        printed = run.printed("noise", f"{corner}_temp_125", "command.log")
        values = [printed[f"{part}_uvrms"] for part in NOISE_PARTS] + [printed["output_uvrms"]]
        axes.bar(np.arange(len(values)) + (index - 1.5) * width, values, width, color=COLORS[corner], label=corner)
    axes.set_xticks(np.arange(len(NOISE_PARTS) + 1), [*NOISE_PARTS, "total"], rotation=35, ha="right",
                    fontsize=8)
    axes.axhline(50, color="black", linewidth=0.8)
    axes.set_ylabel("uVrms, 20 Hz to 4 kHz")
    axes.set_title("Output noise by source at 125 C (noise estimate); line: 50 uVrms limit", fontsize=9)
    axes.legend(fontsize=8, loc="upper left")
    save(figure, path, run_name)
    plt.close(figure)


def thd_plot(run, path, run_name):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        params = dataclasses.replace(run.parameters(corner), noise=False)
        levels, found = [], []
        for vpp in THD_VPP:
            try:
                record = model.run(params, [(1e3, vpp / 2, 0.0)], 4096)
            except model.ModelError:
                break
            levels.append(vpp)
            found.append(model.thd_db(record.output, 1e3, params.clock_hz))
        axes.plot(levels, found, "o-", color=COLORS[corner], label=corner, markersize=3)
    axes.axhline(-66, color="black", linewidth=0.8)
    axes.set_xlabel("source EMF, Vpp differential, 1 kHz")
    axes.set_ylabel("THD, dB")
    axes.set_title("THD from the error model; line: -66 dB limit at 1 Vpp", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path, run_name)
    plt.close(figure)


def ripple_plot(run, path, run_name):
    import matplotlib.pyplot as plt
    values, _, _ = run.row("ripple_rejection_mismatch")
    samples = sorted(values, key=lambda where: int(where.split()[-1]))
    worst = min(values, key=values.get)
    figure_db = number(values[worst], decade([values[worst]], (55, None)))
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    axes.bar(range(1, len(samples) + 1), [values[where] for where in samples], color="tab:blue")
    axes.axhline(55, color="black", linewidth=0.8)
    axes.axhline(70, color="black", linewidth=0.8, linestyle="--")
    axes.set_xticks(range(1, len(samples) + 1))
    axes.set_xlabel("mismatch sample at tt")
    axes.set_ylabel("rejection, dB")
    axes.set_ylim(0, max(values.values()) + 10)
    axes.set_title(f"Ripple rejection, 20 mV at 1 kHz, worst {figure_db} dB (sample {worst.split()[-1]}); "
                   f"lines: 55 dB limit, 70 dB stretch", fontsize=9)
    save(figure, path, run_name)
    plt.close(figure)


PLOTS = {"response": response_plot, "prefilter": prefilter_plot, "noise": noise_plot, "thd": thd_plot,
         "ripple_seeds": ripple_plot}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff", help="a build/signoff folder that holds channel/ and integrator1/")
    parser.add_argument("--run", required=True, help="the run that made it, for the table and the plots")
    parser.add_argument("--doc", default="doc", help="where the table and the plots go")
    parser.add_argument("--config", nargs="+", default=CONFIGS, help="sign-off configurations that hold the limits")
    arguments = parser.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    try:
        run = Run(arguments.signoff)
        limits = read_limits(arguments.config)
        doc = Path(arguments.doc)
        (doc / "datasheet_characteristics.rst").write_text(table(characteristics(run, limits), arguments.run))
        for name, plot in PLOTS.items():
            plot(run, doc / f"datasheet_{name}.png", arguments.run)
    except (DatasheetError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
