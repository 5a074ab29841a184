Power figure that seemed to follow the time step
================================================

The response bench took its power as the trapezoid sum of the supply current at the simulator's own time
points. The sign-off's run at tt on the schematic (``signoff sim``, 2026-12-24) read 0.458 mW, and a run
with trtol=15 had read 0.417 mW while the gains
moved by less than 0.005 dB, so the figure looked as if it followed the time step.

Runs of ngspice directly on the deck that the sign-off writes read 0.4163 mW by the trapezoid sum with
either trtol. Those runs lack the sign-off's start-up file, which sets ``ngbehavior=hsa`` for the kit's
models, and the sign-off's own runs read 0.4576 mW by the trapezoid sum (trtol 7) and 0.4577 mW by the
charge below (trtol 15). The difference lay in the start-up file, not in the time step. It also changes the
mismatch draws, and the comparison runs made without it are marked as such in the simulation time notes.

The bench keeps a measure that holds at any time step by construction. It feeds a copy of the supply
current into a 1 uF bench-only capacitor (``fcharge``) and takes the power from the charge gained over
whole clock periods, which comes from the simulator's own integration.
