Transistor THD at the default tolerance
=======================================

The first run of ``make distortion`` (the transistor channel at tt with 1 kHz at 1 Vpp differential,
schematic, 2026-12-25) read a THD of -59.3 dB, beside -114.3 dB from the error model. The record's largest
bin away from the harmonics stood at -65.1 dB, and the spectrum was a flat floor of bins between -65 and
-70 dB every 250 Hz, which a periodic output can't make.

With the harmonics taken out, the residual of the held output was two sudden steps, +12.7 mV at 4.326 ms
and about +7 mV at 2.873 ms, each near a peak of the signal and each dying away with the biquad's poles.
A rerun with more nodes saved put the first one in integrator2's transfer phase, with integrator1's output
smooth through it. The same deck at reltol 1e-4 reads -93.3 dB with a floor of -113.8 dB and a residual of
0.6 uVrms. The steps were numerical, then, and come with the default reltol of 1e-3 at the largest output
kicks.

The distortion deck now sets reltol to 1e-4. The run took 3269 s of CPU against 1307 s, with a sign-off
running beside it. The sign-off's benches run small tones (50 mV peak) and were not changed. Their readings
move by about 0.001 dB between records (Simulation time and accuracy of the channel benches, section
Agreement record).
