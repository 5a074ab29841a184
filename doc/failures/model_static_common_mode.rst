The model bench's OTA curve failed its common-mode check at ss_hot
==================================================================

The first run of the model bench at ss_hot (``signoff sim signoff/channel.toml model --corner ss_hot``,
2026-12-25, schematic blocks) stopped with the OTA's output common mode 6.2 mV off vdd/2, against the
5 mV that the static-curve check allows. The curve borrows the noise deck's common-mode servo, whose gain of
20 leaves that error at the ends of the swing, where the OTA's own common-mode gain has fallen.

The static curve is a DC run alone, so its servo is now fifty times stiffer, and the check kept its 5 mV.
The figures at tt did not move (THD -114.3 dB, gain at 2 kHz -0.2690 dB), and ss_hot reads -95.5 dB of THD.
