Settle bench counted charge injection as a residual
===================================================

The first settle post read each phase 5 ns before its falling edge. In a normal phase that is after the early
phase has opened the summing-node switch, in a held phase before, so the injection step of a few uV counted
as a residual of integrator2's output (0.05 % of a 6 mV step). Both ends are now read 25 ns before the edge,
ahead of the early phase's lead of at most 11 ns.
