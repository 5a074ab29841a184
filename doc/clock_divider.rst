Clock divider
=============

The later version of the channel takes a 1.024 MHz master clock and divides it to 256 kHz (4 kHz corner)
or 128 kHz (2 kHz corner) in ``clock_divider`` (``rtl/clock_divider.sv``), in front of clock_phases. A
2-bit count runs down over each half period and the output flips when it reaches zero, so each half lasts 2
master periods at the fast setting and 4 at the slow one. The select (``slow``) is read only at the rising
edge that starts a period and is held for the rest of it, so no high or low time shorter than the fast
setting's two master periods reaches clock_phases. The output comes straight from a flip-flop.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 1.024 MHz master clock
   * - reset
     - input
     - synchronous reset, active high
   * - slow
     - input
     - 0 for 256 kHz (4 kHz corner), 1 for 128 kHz (2 kHz corner), from the master clock's domain
   * - clk_out
     - output
     - 256 or 128 kHz at 50 % duty, to the channel's ``clk``

Reset puts the divider at the start of a fast low half whatever ``slow`` does, so the output is known
after the first clock edge of a reset, even from an unknown state. A reset that arrives during a high half
therefore ends it early, after as little as one master period. The channel then sees one short phase, and
its output needs a few periods to recover, so a reset is meant for start-up. ``slow`` has no synchroniser:
it must come from a register on the master clock.

Testbench
---------

``tb/clock_divider_tb.sv`` runs the RTL in Icarus against a model of whole periods written in the bench.
It covers both settings, a change of select at each master cycle of a period in both directions, a reset in
the middle of a count at both settings, random select changes and resets from a fixed seed, and a start
with every driven input unknown that fails on any unknown output after the first reset edge. Every high and
low time is checked against two master periods, except a high half that a reset cuts, which is counted on
its own. ``tb/run_bench.sh`` compiles and runs it and prints the counts, and the sign-off's
``divider_logic`` bench holds ``failures`` to 0.

.. list-table:: ``tb/run_bench.sh`` on the RTL, 2026-12-25
   :header-rows: 1

   * - Figure
     - Value
   * - checks
     - 6883
   * - select changes
     - 729
   * - resets
     - 41
   * - high halves cut by a reset
     - 8
   * - shortest high and low time
     - 1953.125 ns
   * - failures
     - 0

The planted logic fault (``tests/faults/divider_select_mid_period.patch``) loads the select on every
master edge. The bench then finds periods of six master cycles, 1987 failures in the same run.

Flow
----

``flow/divider.sh`` runs the stock OpenROAD flow on sky130hd with the slow Liberty view at 1.60 V and -40 C
and the fast one at 1.95 V and -40 C, the kit's nearest to the channel's corners (configuration and SDC
under ``flow/divider/``). It judges setup and hold at each corner with one corner loaded and a 5 % derate,
and prints the routed design's figures. ``flow/gates_to_spice.py`` turns the routed netlist into
``cells/clock_divider.spice``, a subcircuit of the kit's standard cells for the channel benches.

.. list-table:: ``flow/divider.sh`` through ``signoff sim``, 2026-12-25
   :header-rows: 1

   * - Figure
     - Value
   * - DRC and antenna violations after routing
     - 0
   * - Setup slack, slow (worse of ss at -40 and 100 C, 1.60 V)
     - 485.8 ns
   * - Hold slack, slow
     - 0.555 ns
   * - Setup slack, fast (ff, -40 C, 1.95 V)
     - 487.6 ns
   * - Hold slack, fast
     - 0.158 ns
   * - Cell area
     - 224 um2, 21 cells (176 decap and fill cells besides)
   * - Cells or connections that differ from cells/clock_divider.spice
     - 0
   * - Run time
     - about 40 s

The sign-off's ``divider_logic`` bench runs the same testbench on that netlist of kit cells, turned back into
Verilog by ``tb/gates_to_verilog.py`` and simulated with the kit's functional Verilog models, and holds its
``gate_failures`` to 0 as well (0 of 6883 checks missed). Standing alone at tt and 1.8 V, the transistor netlist divides to 256.000 and 128.000 kHz at a largest time
step of 200 ps, with high and low halves within 0.13 ns of each other at 20 ps. At 1 ns it loses its count
at the 128 kHz setting (failure note on the divider netlist at a 1 ns time step).

Channel clocked by the divider
------------------------------

``benches/divider_channel.sp`` clocks the whole channel from the divider's transistor netlist, with a tone
at 4 kHz, across a change of select, and ``sieve/post.py`` reads the phases and the tone's gain at each
setting. No row reads it yet, because at the channel's simulation settings the kit's flip-flops do not
divide. With KLU the divided clock never rose in the first 80 us at tt, and without KLU, at a 5 ns step
limit, it gave periods of three master cycles. The netlist alone divides correctly only at a step limit of 200 ps or less. The full bench at tt took 1334 s of CPU for 1.36 ms with its output glitching, and a run of 1.36 ms at a 200 ps step limit
would not fit CI as it stands. This stays open in ``signoff/pending``.

The corner of the 2 kHz setting was measured with the channel clocked from a 128 kHz source through
1 kohm in place of the divider (``make corner-2k``, ``benches/response_2k.sp``, schematic, tt): 1998.9 Hz,
0.05 % below 2 kHz, with -0.273 dB at 1 kHz and -3.015 dB at 2 kHz. The prefilter's loss at 128 kHz, which
the 2 kHz setting relies on, is 36.2 dB at tt and 30.9 dB at ff_cold (prefilter bench).
