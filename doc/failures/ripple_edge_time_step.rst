Ripple of the worst sample was the time step's
==============================================

The ripple bench ran at reltol 1e-4 with trtol 15 and read 66.4 dB on mismatch sample 10 at tt, under the
stretch goal of 70 dB. The diagnostic runs (``make ripple-paths``) put that ripple on the timing of the phase
edges, and split it down to phase 1's NOR gate and first four delay stages: with those on a clean supply the
sample read 76.8 dB. No circuit mechanism that turns the timing of those edges into charge could be found,
because bottom-plate sampling forgets everything that happens in a gap.

The cause was numerical. The phase edges move with vdd by about 0.3 ns for 20 mV, and the time step, which
the edges cut short, moves with them. At trtol 15 the truncation error of each period is large enough that
its 1 kHz part, which differs between the two halves of a mismatch sample, reads as ripple. The same sample
at reltol 1e-5 reads 80.1 dB, and with the timing stages on the clean supply 79.9 dB, so the timing path
carries nothing (supply ripple notes).

The ripple bench now runs at reltol 1e-5 and trtol 15. It reads sample 10 within 0.2 dB of runs at reltol
1e-5 with trtol 7 and at reltol 2e-6, and costs about 1.7 times the CPU of a run at reltol 1e-4.
