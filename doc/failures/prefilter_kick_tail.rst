Cin's kick left a tail in the prefilter
=======================================

The settle bench at tt found Cin 0.066 % short of its final value at the end of phase 1, against 0.05 %.
The plate settled in 0.6 us, then crept with the prefilter's own time constant of several microseconds.
The charge that Cin draws at the start of each phase dips the prefilter output, and the dip pushes charge
through R2 into the filter's capacitors, which then relax slowly. The size of that disturbance is the kick's
charge times the prefilter's output impedance at the kick's frequencies.

A 20 kohm res_high_po now sits between each sampling switch and Cin (60 ns with 3 pF). Spread over that
time the kick meets more loop gain, and in a scratch run of the prefilter with its switched load the tail
fell from 0.023 % to 0.0008 % of the step. The channel's settle bench gives 0.007 % to 0.011 % over the
corners that have run.
