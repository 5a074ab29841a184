Kick levels read before the prefilter had settled
=================================================

The first block run of Cin's kick on the prefilter (the model bench's ``prefilter_kick``, schematic, tt)
stepped the source EMF through levels of 0 to 0.6 V differential with 40 us raised-cosine steps and 60 us
holds, and read the level held on Cin against a straight line. The prefilter lagged each step by 50 mV,
overshot by 3 mV and was still moving by 2 mV over the last six periods of a hold, so the fit gave k3 of
-0.045 per V squared, a hundred times what the 1 kHz tone gives. Longer steps (60 us) and holds (140 us)
brought the drift at tt to about 20 uV, but at ss_hot it stayed near 190 uV over the last twelve periods,
with a slow part that outlasts the prefilter's poles.

The run now drives a second prefilter from the same source, loaded by Cin behind its 20 kohm as a plain
capacitor, and reads only the difference between the two, in which the step response cancels. With both
prefilters in the deck, KLU stalled the time step at the first phase edge ("Timestep too small", trouble with
node ibias) at tt and ss_hot, so that run uses ngspice's default solver.
