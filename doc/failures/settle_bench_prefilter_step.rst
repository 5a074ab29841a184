Settle bench read the prefilter's step response as a residual
=============================================================

At ss_hot the settle bench gave 0.064 % for Cin although the kick tail had been fixed. Its held phases came
40 periods after a step of the input, when the prefilter's own step response (about 19 us at that corner)
was still moving, so the plate kept moving during the 20 us hold. The bench now has a start-up lead-in,
early holds for the integrators and late holds, 280 us after each step, at which Cin is judged (0.0099 % at
ss_hot).
