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

xkeep is now 0.42 um by 0.5 um in place of 0.15 um. While the switch is off it holds pass at the top plate
against leakage alone. In the same extracted decks, run to 160 us with only this change, the reset bootstrap
turned on at tt (gate at 2.18 V), and the reset, refresh and a sampling bootstrap at ss_cold and ff_cold. A
strong xtop (1 um by 0.15 um) with the old xkeep also turned on at tt.
