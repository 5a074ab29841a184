Divider netlist losing its count at a 1 ns time step
====================================================

The first ngspice run of the divider's routed netlist (``cells/clock_divider.spice`` at tt, 1.024 MHz master
clock with 2 ns edges) used a largest time step of 1 ns. At the 256 kHz setting ``clk_out`` was right, but
after ``slow`` was raised it stayed high for three master periods at a time and dropped for about 1 ns at
each third master edge, which no register of the netlist can do.

A rerun at a largest step of 200 ps, with the registers' outputs saved, gave the right sequence: four master
periods high and four low at the 128 kHz setting. Its edges were still off. The master edge to ``clk_out``
read 0.63 ns rising and 0.22 ns falling, and the high and low halves differed by 0.82 ns. A run of the first
8 us at 20 ps read 0.73 ns and 0.67 ns, and halves within 0.13 ns of each other. At 200 ps the clock buffers,
the register and the output buffer all switched within three steps of the solver, about 0.5 ns, where the
single cells at 5 ps take about 0.1 ns for each buffer and 0.2 ns for the register.

The check now runs at a largest step of 20 ps, over three periods at 256 kHz and two at 128 kHz. Its
first run at 20 ps stopped at 15.627 us with "timestep too small" on the reset source's branch. There the
edge of ``slow`` ended at the same time as a falling edge of the master clock, 2 ns after a whole number of
master periods, and the reset's edge had been placed the same way. Both now change a quarter period after a
falling clock edge.
