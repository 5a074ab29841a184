Settling at ff_cold over its row with the keeper at 0.5 um
===========================================================

The clean-clone run of ``.ci/run`` on 2026-12-25 at commit 08ce189, the first with the bootstrap keeper
(xkeep) at 0.5 um, failed switch_settling at ff_cold. The worst residual read 0.0506 % against 0.05 %, on the
plates of integrator2's Cc in the late hold at 646.5 us, where the run at fb98bf4, with the keeper at 0.15 um
and otherwise the same circuit, read 0.0262 % (on out1). Every other row was met, and integrator1's extracted
response was mended as its failure note intended.

The cause was not traced. The weak xtop that the longer keeper was to make safe was withdrawn instead, and
xtop and xkeep are back at their sizes before it (simulation time notes, third round). With them and every
nfet at 0.18 um, the settle bench read 0.0343 % at ff_cold and 0.0178 % at ff, 125 C and 1.62 V
(``signoff sim``, schematic, 2026-12-25).
