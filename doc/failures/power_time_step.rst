Power figure moved with the time step
=====================================

The response bench took its power as the trapezoid sum of the supply current at the simulator's own time
points. At tt the figure was 0.458 mW with the default trtol and 0.417 mW with trtol=15, while the gains
moved by less than 0.005 dB. The supply current is a train of nanosecond spikes at the clock edges, and
its sum over the saved points depends on where the time steps fall around them.

The bench now feeds a copy of the supply current into a 1 uF bench-only capacitor (``fcharge``) and takes
the power from the charge gained over whole clock periods. That charge comes from the simulator's own
integration. Two runs at tt over the same record gave 0.4163 mW (default trtol) and 0.4165 mW (trtol=15).
