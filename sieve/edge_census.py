"""Time steps and Newton iterations of a response deck in a window of clock periods."""

import argparse
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

from sieve.post import CLOCK_HZ

# the response bench's clock source
CLOCK_START = 25e-6
CLOCK_PERIOD = 1 / CLOCK_HZ
EDGE_WINDOW = 100e-9
COUNTERS = ("Transient iterations", "Accepted timepoints", "Rejected timepoints")


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    """A time written as ngspice writes it: 80u, 1.2m or 8e-5."""
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text.strip())
    if not match:
        raise SystemExit(f"error: cannot read the time {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def census_deck(deck_text, start, stop, trace):
    """The deck's circuit and options, stopped at the window's start to read the counters.

    The lines after the control block stay, because the sign-off sets the corner's supply there."""
    head, rest = deck_text.split("\n.control", 1)
    if ".endc" not in rest:
        raise SystemExit("error: the deck's control block has no .endc")
    tail = rest.split(".endc", 1)[1].replace("\n.end\n", "\n").rstrip()
    if tail.endswith(".end"):
        tail = tail[:-4]
    return f"""{head}
.control
set num_threads=1
save v(xdut.p1)
option klu
stop when time > {start:.6e}
tran 200n {stop:.6e}
rusage all
delete all
resume
rusage all
set wr_singlescale
wrdata {trace} v(xdut.p1)
.endc
{tail}
.end
"""


def read_counters(log):
    """The three counters after each rusage, in order: a list of two dicts."""
    blocks = []
    current = {}
    for line in log.splitlines():
        for name in COUNTERS:
            if line.startswith(name + " ="):
                current[name] = int(float(line.split("=")[1]))
        if len(current) == len(COUNTERS):
            blocks.append(current)
            current = {}
    if len(blocks) != 2:
        raise SystemExit(f"error: expected two rusage reports, read {len(blocks)}")
    return blocks


def edge_share(times, start, stop):
    """Accepted points in the window, the share within EDGE_WINDOW after a clock edge, the shortest step."""
    inside = times[(times > start) & (times <= stop)]
    half = CLOCK_PERIOD / 2
    since_edge = np.mod(inside - CLOCK_START, half)
    near = int(np.count_nonzero(since_edge < EDGE_WINDOW))
    steps = np.diff(times[(times >= start) & (times <= stop)])
    return len(inside), near, float(steps.min())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", help="run.sp that signoff sim wrote for the response bench")
    parser.add_argument("--from", dest="start", default="80u", help="window start (default 80u)")
    parser.add_argument("--to", dest="stop", default="120u", help="window end (default 120u)")
    args = parser.parse_args(argv)
    start, stop = spice_number(args.start), spice_number(args.stop)
    deck_dir = os.path.dirname(os.path.abspath(args.deck))
    init_dir = os.path.join(deck_dir, "..", "..", "..", "spice")
    if not os.path.isfile(os.path.join(init_dir, ".spiceinit")):
        raise SystemExit(f"error: no sign-off start-up file in {os.path.normpath(init_dir)}")
    with open(args.deck) as handle:
        text = handle.read()
    if "\n.control" not in text:
        raise SystemExit("error: the deck has no control block")
    with tempfile.TemporaryDirectory(dir=deck_dir) as work:
        trace = os.path.join(work, "trace.dat")
        deck = os.path.join(work, "census.sp")
        with open(deck, "w") as handle:
            handle.write(census_deck(text, start, stop, trace))
        env = dict(os.environ, SPICE_USERINIT_DIR=os.path.normpath(init_dir))
        run = subprocess.run(["ngspice", "-b", deck], cwd=deck_dir, env=env, capture_output=True, text=True)
        if run.returncode != 0 or not os.path.isfile(trace):
            sys.stderr.write(run.stdout[-3000:] + run.stderr[-3000:])
            raise SystemExit("error: ngspice failed")
        before, after = read_counters(run.stdout)
        times = np.loadtxt(trace, usecols=0)
    accepted, near, shortest = edge_share(times, start, stop)
    iterations = after["Transient iterations"] - before["Transient iterations"]
    rejected = after["Rejected timepoints"] - before["Rejected timepoints"]
    counted = after["Accepted timepoints"] - before["Accepted timepoints"]
    periods = (stop - start) / CLOCK_PERIOD
    print(f"window {start * 1e6:g} to {stop * 1e6:g} us, {periods:.1f} clock periods")
    print(f"accepted points {counted} ({accepted} in the time vector), rejected points {rejected}")
    print(f"points within {EDGE_WINDOW * 1e9:g} ns after a clock edge {near} ({100 * near / accepted:.0f} %)")
    print(f"shortest step {shortest * 1e12:.3g} ps")
    print(f"Newton iterations {iterations}, {iterations / periods:.0f} a clock period, "
          f"{iterations / counted:.1f} an accepted point")


if __name__ == "__main__":
    main()
