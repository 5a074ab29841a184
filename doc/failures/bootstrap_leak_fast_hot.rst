Bootstraps leaked through held phases at ff and 125 C
=====================================================

The crossing runs (``make crossings``, 2026-12-24, schematic) read switch settling of 0.142 % at ff, 125 C
and 1.62 V and 0.124 % with high passives there, against 0.05 %. The settle bench holds chosen phases for
20 us, and at ff and 125 C the bootstrap's top plate leaked through xcharge (1/0.15, 13 nA), so the gate of
the reset switches fell by 0.6 V over the hold and integrator1's output drifted by 36 uV, which the bench
reads as a residual.

xcharge is now 1/0.5, which leaks 0.012 nA, in the netlist and the layout. The case is kept as the row
switch_settling_fast_hot (settle at ff, 125 C and 1.62 V), which read 0.033 % in the clean-clone
``.ci/run`` of 2026-12-24.
