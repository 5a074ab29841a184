"""The distortion bench at a tenfold tighter reltol over its first cycle, beside the same cycle at its own reltol.

Not a sign-off bench: it checks that the split by block reads the circuit and not the time step. The deck is
benches/distortion.sp with reltol 1e-5 and its run cut to one cycle of the tone after the lead-in.

    signoff sim signoff/channel.toml distortion_tight --corner tt
"""

import os
import re
import sys
from pathlib import Path

from . import measure, model, model_blocks, post

DECK = Path(__file__).resolve().parent.parent / "benches" / "distortion.sp"
INPUTS = re.compile(r"(?m)^\.include\s+channel_inputs\.spice\s*$")
RELTOL = re.compile(r"(?m)^\.options reltol=1e-4$")
TRAN = re.compile(r"(?m)^tran 200n 5\.51m 1\.45m$")
CYCLE = 256
TIMEOUT_S = 4 * 3600


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        body = DECK.read_text()
        body = re.sub(r"(?m)^\.param vdd=.*\n", "", body)
        for pattern, replacement in ((INPUTS, f".include {DECK.parent / 'channel_inputs.spice'}"),
                                     (RELTOL, ".options reltol=1e-5"), (TRAN, "tran 200n 2.51m 1.45m")):
            body, count = pattern.subn(replacement, body)
            if count != 1:
                raise model_blocks.BlockError(f"{DECK.name} no longer holds {pattern.pattern} once")
        model_blocks.run_deck(folder, "distortion", body, TIMEOUT_S)
        found = post.distortion(folder, CYCLE)
        found["cpu_s"] = measure.cpu_seconds((folder / "distortion.log").read_text(errors="replace"))
    except (OSError, model_blocks.BlockError, measure.MeasureError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    measure.print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
