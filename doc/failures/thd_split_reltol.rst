THD of the inner nodes at reltol 1e-4
=====================================

The split of the transistor channel's THD by block (``make distortion``, schematic, tt, 2026-12-25) read a
third harmonic of -90.7 dB on the prefilter's output and -89.5 dB on integrator1's at reltol 1e-4, which
pointed at the prefilter's switched load. The same deck at reltol 1e-5 over the first cycle
(``make distortion_tight``) read -98.3 and -92.2 dB there, while the channel output agreed within 0.8 dB
(-94.6 and -93.8 dB). The inner nodes are read at instants where they still move after the clock edges, so
their figures follow the time step more than the held output does.

The split is now judged only where the two tolerances agree within 2 dB, which puts most of the third harmonic
in the integrators (error model notes, section THD split by block).
