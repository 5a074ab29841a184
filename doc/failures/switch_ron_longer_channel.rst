Switch on-resistance over its row after the nfets went to 0.18 um
=================================================================

The nfets of the clock generator, the bootstraps and the integrators' switches went from 0.15 um to
0.18 um length, to take the Newton failures out of the phase edges at ff_cold (simulation time notes).
The main switch of the bootstrap kept its 4 um width, and at 0.18 um it read 506 ohm at ss_hot in the
boot bench (``signoff sim``, schematic, 2026-12-25) against the 500 ohm of the switch on-resistance row.
At 0.15 um it had read 387 ohm.

Every former 4 um nfet (the bootstraps' main switches, the integrators' resets and refreshes to vcm, and the
next stage's resets) is now 5 um wide at 0.18 um. The boot bench read 436 ohm at ss_hot, 262 ohm at tt,
251 ohm at ss_cold and 146 ohm at ff_cold, with 23 to 31 fC drawn from the input per edge. Those runs had the
weak bootstrap top device that was later withdrawn (simulation time notes, third round). With the top
device and keeper back at their old sizes the bench reads 406, 232, 241 and 142 ohm, with 36 to 67 fC
(``signoff sim``, schematic, 2026-12-25). integrator1's layout was redrawn to
match (layout notes).
