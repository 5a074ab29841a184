The divider's flip-flops in the channel's transient
===================================================

The first run of the channel clocked by the divider's netlist of kit cells (``signoff sim
signoff/channel.toml divider_channel --corner tt``, 2026-12-25) took 1334 s of CPU for 1.36 ms, and its
post-processing stopped on sampling edges 0.97 us apart. The divided clock had highs from 2 ns to 2.9 us
where every half should be 1.95 or 3.91 us.

Run alone under the sign-off's own header and stimulus, with the channel taken out, the divider's output
never rose with KLU, and without KLU at a 5 ns step limit it gave periods of three master cycles. The same
netlist divides correctly at a step limit of 200 ps (failure note on the divider netlist at a 1 ns time
step), and in the Icarus testbench at gate level. The kit's flip-flops need steps far shorter than the
channel's transients take, and a 1.36 ms run at 200 ps is out of CI's reach. No fix is found yet. No row reads the bench until it is, and the item stays open in signoff/pending.
