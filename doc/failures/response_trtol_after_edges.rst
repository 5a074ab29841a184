Response bench read ff_cold's corner 19 Hz low once the edges were mended
=========================================================================

The response bench ran with trtol 15, chosen on the channel of the second round, where it read the corner
within 3.2 Hz of trtol 7 at tt. With the nfets at 0.18 um and the weak bootstrap top device (simulation time
notes, third round) the same bench read the corner at ff_cold as 3976.15 Hz and the 2 kHz gain as
-0.3102 dB, against 3994.84 Hz and -0.2816 dB with trtol 7 (``signoff sim``, schematic, 2026-12-25). At tt
both settings agreed within 1 Hz. The mended edges leave the simulator fewer and longer steps after each
clock edge, where the failed points had held the step short, and with trtol 15 the truncation error of those
steps reaches the held output. That cause was not traced further than the step census of the notes.

The response and agreement benches now run with trtol 10, which read within 1.0 Hz and 0.003 dB of
trtol 7 at tt and ff_cold and cost 247 and 299 cpu_s there, against 335 and 364 with trtol 7. The weak top
device was later withdrawn, and on the circuit as it now stands trtol 10 reads within 2.1 Hz and 0.004 dB of
trtol 7 at tt and ff_cold (``signoff sim``, schematic, 2026-12-25).
