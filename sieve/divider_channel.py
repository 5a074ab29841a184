"""The divider bench: the channel clocked by its divider's logic, at the 4 kHz setting, across a change of select,
and at the 2 kHz setting, where the corner and the gain at 1 kHz are read.

The divider's netlist of kit cells runs as logic in Icarus inside ngspice (d_cosim), behind the chip's master
clock and its reset and select registers (tb/divider_cosim.sv), and only the cell that drives clk_out runs as
transistors. The settings' clock is known from the registers' edges, so the sampling edges are counted against it.
"""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, model_blocks, post

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "divider_channel.sp"
NETLIST = ROOT / "cells" / "clock_divider.spice"
WRAPPER = ROOT / "tb" / "divider_cosim.sv"
INPUTS = re.compile(r"(?m)^\.include\s+channel_inputs\.spice\s*$")
CHANNEL_TIMEOUT_S = 2400
COMPILE_TIMEOUT_S = 300

# the chip's registers, as tb/divider_cosim.sv takes them
MASTER_HZ = 1.024e6
RELEASE_EDGE = 26
SELECT_EDGE = 61
FAST_CYCLES = 4
SLOW_CYCLES = 8

# 2 kHz setting: tones, record and the rows' design values
SLOW_CLOCK_HZ = MASTER_HZ / SLOW_CYCLES
TONES_HZ = (1e3, 1.5e3, 2e3, 2.5e3)
RECORD_START = 0.85e-3
RECORD_SAMPLES = 256
TRAN = re.compile(r"(?m)^tran\s+\S+\s+([0-9.]+)m\s*$")
LOGIC = re.compile(r"(?m)^adivider .*\n\.model divider_logic .*\nabridge .*\n\.model divider_levels .*$")

# The logic has no inputs from the analog side, so when ngspice takes back a time step after Icarus has run to
# its end, nothing that Icarus did in between can differ, and its shim only reports the step back.
TIME_REVERSAL = re.compile(r"Error: time reversal \([-+.0-9e]+->[-+.0-9e]+\) in Icarus Shim VPI!")

# A divided clock held between a quarter and three quarters of the supply for longer than this is the
# bridge's unknown level, not an edge.
UNKNOWN_LONGEST = 5e-9


class BenchError(Exception):
    """A build or run of the divider bench that failed."""


def load_gates_to_verilog():
    spec = importlib.util.spec_from_file_location("gates_to_verilog", ROOT / "tb" / "gates_to_verilog.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


def build_logic(folder):
    """The divider's core as Verilog, compiled with the registers into folder/divider_cosim, and the kit's
    output cell as SPICE in folder/output_cell.spice."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    kit = kit_folder()
    gates = load_gates_to_verilog()
    try:
        kit_spice = (kit / "spice" / "sky130_fd_sc_hd.spice").read_text()
        ports, instances = gates.subcircuit(NETLIST.read_text())
        pins = gates.kit_ports(kit_spice)
        ports, instances, _ = gates.core(ports, instances, pins)
        (folder / "divider_core.v").write_text(gates.verilog(ports, instances, pins, "clock_divider_core",
                                                             "clk_core"))
    except (OSError, ValueError) as error:
        raise BenchError(f"the divider's Verilog: {error}") from None
    build_output_cell(folder)

    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-DFUNCTIONAL", "-s", "divider_cosim",
               f"-Pdivider_cosim.RELEASE_EDGE={RELEASE_EDGE}", f"-Pdivider_cosim.SELECT_EDGE={SELECT_EDGE}",
               f"-Pdivider_cosim.MASTER_NS={1e9 / MASTER_HZ}", "-o", "divider_cosim",
               str(kit / "verilog" / "primitives.v"), str(kit / "verilog" / "sky130_fd_sc_hd.v"),
               "divider_core.v", str(WRAPPER)]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=COMPILE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"iverilog ran past {COMPILE_TIMEOUT_S} s") from None
    (folder / "divider_compile.log").write_text(done.stdout + done.stderr)
    if done.returncode or not (folder / "divider_cosim").is_file():
        raise BenchError(f"iverilog failed with exit code {done.returncode} (divider_compile.log)")


def build_output_cell(folder):
    """folder/output_cell.spice: the kit's cell that drives clk_out in the routed netlist."""
    gates = load_gates_to_verilog()
    try:
        kit_spice = (kit_folder() / "spice" / "sky130_fd_sc_hd.spice").read_text()
        pins = gates.kit_ports(kit_spice)
        _, _, cell = gates.core(*gates.subcircuit(NETLIST.read_text()), pins)
    except (OSError, ValueError) as error:
        raise BenchError(f"the divider's output cell: {error}") from None
    (folder / "output_cell.spice").write_text(output_cell(kit_spice, cell, pins[cell.lower()]))


def output_cell(kit_spice, cell, pins):
    """The kit's subcircuit of cell behind a subcircuit output_cell, which the deck instantiates with its pins
    in the order input, ground, p-well, n-well, supply, output."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*\n", kit_spice)
    if not found:
        raise BenchError(f"no subcircuit {cell} in the kit's SPICE")
    order = {"A": "input", "VGND": "vgnd", "VNB": "vnb", "VPB": "vpb", "VPWR": "vpwr", "X": "output"}
    if sorted(pins) != sorted(order):
        raise BenchError(f"{cell} has pins {' '.join(pins)}, not those of a buffer")
    nets = " ".join(order[pin] for pin in pins)
    return (f"* {cell}, the cell on clk_out in the divider's routed netlist, copied from the kit by "
            f"sieve/divider_channel.py\n.subckt output_cell input vgnd vnb vpb vpwr output\n"
            f"xcell {nets} {cell}\n.ends output_cell\n\n{found.group(0)}")


# the settings' clock

def period_starts(until):
    """Start times of the divided clock's periods, from the registers' edges: the first one two master
    periods after the last edge of reset, each fast one FAST_CYCLES long until the select has been read at a
    period's start."""
    master = 1 / MASTER_HZ
    edge, starts = RELEASE_EDGE + FAST_CYCLES // 2, []
    while (edge - 0.5) * master <= until:
        starts.append((edge - 0.5) * master)
        edge += SLOW_CYCLES if edge > SELECT_EDGE else FAST_CYCLES
    return np.array(starts)


def pulse_sources(stop, volts):
    """Sources in place of the logic and its bridges, with the edges that the logic gives (d_cosim's 1 ns
    delay, then the bridge's 1 ns ramp), for the comparison run of the bench."""
    master, delay, ramp = 1 / MASTER_HZ, 1e-9, 1e-9
    points = [(0.0, 0.0)]
    for start in period_starts(stop):
        half = (SLOW_CYCLES if start > (SELECT_EDGE - 0.5) * master else FAST_CYCLES) * master / 2
        for edge, (before, after) in ((start, (0.0, volts)), (start + half, (volts, 0.0))):
            points += [(edge + delay, before), (edge + delay + ramp, after)]
    selected = (SELECT_EDGE - 0.5) * master + 0.3e-9 + delay
    lines = ["* comparison run: the divider's edges from sources, written by sieve/divider_channel.py",
             "vlogic logic 0 pwl(" + " ".join(f"{time:.9e} {value:g}" for time, value in points) + ")",
             f"vselect select 0 pwl(0 0 {selected:.9e} 0 {selected + ramp:.9e} {volts:g})"]
    return "\n".join(lines)


def release_time():
    return (RELEASE_EDGE - 0.5) / MASTER_HZ


# figures

def figures(folder):
    """Rows of the divider bench from the deck's data file."""
    table = measure.read_table(folder / "divider_channel.dat",
                               ["time", "clock", "phase1", "divided", "logic", "select", "out", "emf"])
    time = table["time"]
    level = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2
    released = time > release_time()
    if not np.any(released):
        raise measure.MeasureError("the run ends before the divider leaves reset")
    found = {"unknown_ns": 1e9 * longest_unknown(time[released], table["logic"][released], 2 * level)}
    if found["unknown_ns"] > 1e9 * UNKNOWN_LONGEST:
        raise measure.MeasureError(f"the divided clock is unknown for {found['unknown_ns']:.3g} ns after reset")

    # phases and sampling edges, from the first period after reset to the last whole one
    starts = period_starts(time[-1])
    if len(starts) < 3:
        raise measure.MeasureError("the run holds too few periods of the divided clock")
    cut = starts[-2] + 0.5 * (starts[-1] - starts[-2])
    window = (time >= starts[0]) & (time <= cut)
    phase1 = post.high_times(time[window], table["phase1"][window], level)
    phase2 = post.high_times(time[window], table["clock"][window], level)
    if min(len(phase1), len(phase2)) < 8:
        raise measure.MeasureError("too few phases after reset")
    found["phase_us"] = 1e6 * min(phase1.min(), phase2.min())
    falls = measure.crossings(time, table["clock"], level, "fall")
    counted = np.count_nonzero((falls > release_time()) & (falls <= cut))
    expected = np.count_nonzero(starts <= cut - 0.5 * (starts[-1] - starts[-2]))
    found["sampling_edges"] = counted
    found["sampling_edges_error"] = counted - expected
    selected = measure.crossings(time, table["select"], level, "rise")
    if len(selected) != 1:
        raise measure.MeasureError(f"the select rose {len(selected)} times, once expected")
    found["select_us"] = 1e6 * selected[0]

    # tones at the 2 kHz setting
    instants = measure.instants_in(falls, RECORD_START, RECORD_SAMPLES, 1 / SLOW_CLOCK_HZ) - post.GUARD
    out, emf = (measure.at_times(time, table[name], instants) for name in ("out", "emf"))
    gains = {frequency: measure.gain_db(measure.tone(out, SLOW_CLOCK_HZ, frequency),
                                        measure.tone(emf, SLOW_CLOCK_HZ, frequency)) for frequency in TONES_HZ}
    for frequency, gain in gains.items():
        found[f"gain_{frequency:.0f}_db"] = gain
    found["corner_2k_hz"] = measure.corner_hz(TONES_HZ[1:], [gains[frequency] for frequency in TONES_HZ[1:]])
    return found


def longest_unknown(time, wave, volts):
    """Longest stretch in s that the wave spends between a quarter and three quarters of volts, with its ends
    interpolated between time points, so that a clean edge reads as its own ramp."""
    low, high = 0.25 * volts, 0.75 * volts
    inside = (wave > low) & (wave < high)
    longest, index = 0.0, 0
    while index < len(wave):
        if not inside[index]:
            index += 1
            continue
        first = index
        while index < len(wave) and inside[index]:
            index += 1
        begin = time[first] if first == 0 else crossing(time, wave, first - 1, low, high)
        end = time[-1] if index == len(wave) else crossing(time, wave, index - 1, low, high)
        longest = max(longest, end - begin)
    return longest


def crossing(time, wave, index, low, high):
    """Time at which the segment from point index to the next crosses low or high, whichever it crosses."""
    for level in (low, high):
        if (wave[index] - level) * (wave[index + 1] - level) < 0:
            share = (level - wave[index]) / (wave[index + 1] - wave[index])
            return time[index] + share * (time[index + 1] - time[index])
    return time[index]


def run(folder, pulse=False):
    try:
        text = DECK.read_text()
    except OSError as error:
        raise BenchError(f"the divider deck can't be read: {error}") from None
    body, count = INPUTS.subn(f".include {DECK.parent / 'channel_inputs.spice'}", text)
    if count != 1:
        raise BenchError(f"{DECK.name} must include channel_inputs.spice once, not {count} times")
    if pulse:
        stop = TRAN.findall(body)
        if len(stop) != 1:
            raise BenchError(f"{DECK.name} must hold one tran with its stop in ms")
        volts = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        body, count = LOGIC.subn(lambda _: pulse_sources(1e-3 * float(stop[0]), volts), body)
        if count != 1:
            raise BenchError(f"{DECK.name} must hold the logic and its bridges once, in four lines")
        build_output_cell(folder)
    else:
        build_logic(folder)
    model_blocks.run_deck(folder, "divider_channel", body, CHANNEL_TIMEOUT_S, TIME_REVERSAL)
    found = figures(folder)
    log = (folder / "divider_channel.log").read_text(errors="replace")
    found["time_reversals"] = sum(1 for line in log.splitlines() if TIME_REVERSAL.fullmatch(line.strip()))
    return found


def main(argv):
    if argv not in ([], ["--pulse"]):
        print("usage: python3 -m sieve.divider_channel [--pulse]", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = run(folder, pulse=bool(argv))
        found["cpu_s"] = measure.cpu_seconds((folder / "divider_channel.log").read_text(errors="replace"))
    except (OSError, BenchError, model_blocks.BlockError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    measure.print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
