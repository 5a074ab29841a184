Drawn reset bootstrap that never turned on
==========================================

With the weak bootstrap top device (simulation time notes, third round) the schematic channel met every row,
but the clean-clone run of ``.ci/run`` on 2026-12-25 (commit fb98bf4) found integrator1's extracted channel
broken. Its response bench gave no -3 dB crossing between 3 and 5 kHz at tt and ff_cold and read 3182 Hz
at ss_cold, with -1.67 dB at 1 kHz at tt. A run of that extracted deck to 160 us at tt, saving the bootstrap
nodes, showed that the shared bootstrap of the four left-plate resets never turned on. Its gate rose to
0.33 V in phase 2 and its top plate stayed at 1.8 V, so the plates were never reset.

At turn-on xstart pulls the node pass low to open xtop, while xkeep, still on until the gate is up, pulls
pass back to the top plate. The weak xtop raises the gate slowly, so xkeep fought for longer, and on the drawn
reset bootstrap, with four main devices and their wiring on its gate, it won. The schematic of the same
bootstrap, with less load on the gate, still turned on.

xkeep was first lengthened to 0.5 um. In the extracted deck at tt, run to 160 us with only that change, the
reset bootstrap turned on (gate at 2.18 V), and so did it with a strong xtop (1 um by 0.15 um) and the old
xkeep. The next clean-clone run (commit 08ce189) met integrator1's extracted corner at every corner (3986.8
to 3997.8 Hz), but switch_settling failed at ff_cold (failure note on settling with the longer keeper).
xtop and xkeep are now back at 1 um by 0.15 um and 0.42 um by 0.15 um, as before the weak xtop, with every
nfet at 0.18 um. In the extracted deck at ss_cold (1.62 V), run to 160 us, the reset, refresh and a sampling
bootstrap of integrator1 turned on in every period looked at, and ``signoff sim`` of the extracted response
read 3998.0, 3968.5 and 3995.3 Hz at tt, ss_cold and ff_cold (2026-12-25).
