Ripple of the mismatch samples followed the time step
=====================================================

A comparison of time-step settings on the ripple bench found that a mismatch sample's output offset and
ripple moved with the tolerances. Seed 1 at tt read 68.4 dB and +0.48 mV at the defaults, 73.6 dB and
-0.46 mV with trtol 15, and 65.4 dB and -0.45 mV at reltol 1e-5. The signed-off ripple figures with
mismatch had therefore been read about 3 dB high. The offset and ripple of a sample are what is left of
charge balances over hundreds of clock periods, and the nominal runs hide the error because it is common
mode there.

The ripple bench now runs at reltol 1e-4, trtol 15 and chgtol 1e-13, which reads seed 1 within 0.4 dB and
3 uV of the reltol 1e-5 run (simulation time notes).
