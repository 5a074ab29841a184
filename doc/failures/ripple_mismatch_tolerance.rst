Ripple of the mismatch samples followed the time step
=====================================================

A comparison of time-step settings on the ripple bench found that a mismatch sample's ripple at the output
moved with the tolerances, by up to 8 dB of rejection, while its offset held. The ripple of a sample is
what is left of charge balances over hundreds of clock periods, and the nominal runs hide the error because
it is common mode there. The mismatch rejection figures signed off before were read several dB high (seed
1 at tt on the schematic: 68.4 dB at the defaults in ``signoff sim``, 65.8 dB at the settings now used in
the clean-clone ``.ci/run``, both on 2026-12-24).

The ripple bench now runs at reltol 1e-4, trtol 15 and chgtol 1e-13, which read one sample within 0.4 dB
of a run at reltol 1e-5 (simulation time notes).
