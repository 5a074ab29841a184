Divider output left untimed as a generated clock
================================================

The divider's first SDC put a generated clock (divide by 4 of ``clk``) on the ``clk_out`` port, as for a
forwarded clock. The flow's floorplan step then reported ``clk_out`` as an output without an output delay
and an unconstrained endpoint. With output delays added beside the generated clock, ``report_checks -to
clk_out`` found no path, because the port was the source of a clock and its data path was no longer timed.
The generated clock also had one ratio, while the output's period is 4 or 8 master periods.

Nothing in the block is clocked by ``clk_out``, and clock_phases has no timing model, so the SDC now times
``clk_out`` as data against the master clock, with the same budgets as the inputs (half a master period
late, nothing early). Each corner's timing session then reports its setup and hold paths, and
``check_setup`` is clean.
