"""Stimulus of the settle bench: a staircase input and a clock whose chosen phases are held long.

Run as `python3 -m sieve.settle_plan > benches/settle_stimulus.spice`; the bench and its post read the same plan.
"""

CLOCK_HZ = 256e3
START = 25e-6
EDGE = 5e-9
HOLD = 20e-6
# The input rests at 0 while the channel starts up, then steps through LEVELS (V differential).
LEAD_PERIODS = 32
STEP_PERIODS = 88
LEVELS = (0.5, -0.25)
# Early holds catch the integrators while they still take large steps. Late ones come when the prefilter's
# own step response (19 us at its slowest corner) has died away, so that Cin sees only its own kick.
EVENT_PERIODS = ((12, "high"), (13, "low"), (72, "high"), (73, "low"))


def plan():
    """(clock points, input points, level-change times, stop), the clock in shares of vdd, the input in volts."""
    period = 1 / CLOCK_HZ
    clock, source, changes = [(0.0, 0.0), (START, 0.0)], [(0.0, 0.0)], []
    time, previous = START, 0.0
    for step, level in enumerate((0.0, *LEVELS)):
        if step:
            source += [(time, previous), (time + EDGE, level)]
            changes.append(time)
        for index in range(LEAD_PERIODS if step == 0 else STEP_PERIODS):
            stretch = {kind for number, kind in EVENT_PERIODS if number == index and step}
            high = period / 2 + HOLD * ("high" in stretch)
            low = period / 2 + HOLD * ("low" in stretch)
            clock += [(time + EDGE, 1.0), (time + high, 1.0), (time + high + EDGE, 0.0), (time + high + low, 0.0)]
            time += high + low
        previous = level
    source.append((time, previous))
    return clock, source, changes, time


def pwl(points, scale):
    words = " ".join(f"{time:.9g} {value}" if scale is None else f"{time:.9g} {{{value}*{scale}}}" for time, value in points)
    return "pwl(" + words + ")"


def main():
    clock, source, _, stop = plan()
    print("* settle bench stimulus, written by `python3 -m sieve.settle_plan`; do not edit")
    print(f".tran 20n {stop:.9g} 0.1m")
    print(f"vclock clock_source 0 {pwl(clock, 'vdd')}")
    print(f"vstepp emfp emfc {pwl([(t, v / 2) for t, v in source], None)}")
    print(f"vstepn emfn emfc {pwl([(t, -v / 2) for t, v in source], None)}")


if __name__ == "__main__":
    main()
