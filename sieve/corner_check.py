"""The 2 kHz setting's corner from a `signoff sim` print-out, held to its target within a tolerance."""

import re
import sys


def corner(text):
    found = re.findall(r"\bf3db_hz=([-+0-9.eE]+)", text)
    if len(found) != 1:
        raise ValueError(f"expected one f3db_hz in the print-out, found {len(found)}")
    return float(found[0])


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m sieve.corner_check PRINTOUT TARGET_HZ TOLERANCE", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as stream:
            measured = corner(stream.read())
        target, tolerance = float(argv[1]), float(argv[2])
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    error = measured / target - 1
    held = abs(error) <= tolerance
    print(f"corner_2k_hz = {measured:.6g} ({100 * error:+.2f} % of {target:g} Hz, "
          f"{'within' if held else 'outside'} {100 * tolerance:g} %)")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
