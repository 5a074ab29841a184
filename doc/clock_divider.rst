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

In a channel transient the divider runs as logic, because the kit's cells as transistors keep their state
only at time steps of 200 ps or less (failure note on the divider netlist at a 1 ns time step), which no
channel run can afford. The divider bench (``sieve/divider_channel.py`` with ``benches/divider_channel.sp``)
turns the routed netlist into Verilog with ``tb/gates_to_verilog.py --core``, which leaves out the cell
that drives ``clk_out`` and names its input ``clk_core``. ``tb/divider_cosim.sv`` puts the chip's master
clock and its reset and select registers around that core, and iverilog compiles both with the kit's
functional models into the bench's run folder. ngspice runs the result through d_cosim (``ivlng``). The
divided clock leaves through a dac_bridge at 0 V and the corner's vdd into the kit's own
``clkdlybuf4s15_1``, the cell on ``clk_out`` in the routed netlist, as transistors, and that cell drives
the channel's ``clk``. Nothing enters the logic from the analog side, so no slow edge reaches a flip-flop
model through an adc_bridge.

The registers hold reset through the 26th master edge and raise ``slow`` 0.3 ns after the 61st, one master
period into a fast period. The 4 kHz setting thus runs for nine periods, the period under way when the
select changes stays fast, and the 2 kHz setting follows. Its tones (1, 1.5, 2 and 2.5 kHz, 50 mV peak each)
are read over 256 periods from 0.85 ms, as the response bench reads its own, and the corner is interpolated
from the gains at 1.5, 2 and 2.5 kHz. The bench counts the channel's sampling edges from reset to the last
whole period against the periods that the settings give, finds the shortest high time of either phase
over the same span, and fails when a compile step or tool is missing, when ngspice reports an error, or
when the divided clock sits between a quarter and three quarters of vdd for more than 5 ns after reset
(the bridge's unknown level).

.. list-table:: ``signoff sim signoff/channel.toml divider_channel`` at each corner, schematic, 2026-12-25
   :header-rows: 1

   * - Corner
     - corner_2k_hz
     - gain_1000_db
     - phase_us
     - Sampling edges (error)
     - cpu_s
   * - tt
     - 1999.2
     - -0.2725
     - 1.931
     - 368 (0)
     - 338
   * - ss_cold
     - 2000.3
     - -0.2666
     - 1.931
     - 368 (0)
     - 350
   * - ss_hot
     - 2000.6
     - -0.2651
     - 1.925
     - 368 (0)
     - 396
   * - ff_cold
     - 1997.2
     - -0.2816
     - 1.936
     - 368 (0)
     - 363

The rows ask for 1940 to 2060 Hz, -0.464 to -0.064 dB (design -0.264 dB) and at least 1.85 us, with no
sampling edge gained or lost. The prefilter's loss at 128 kHz, which the 2 kHz setting relies on, is
36.2 dB at tt and 30.9 dB at ff_cold (prefilter bench).

d_cosim runs Icarus up to each time point that ngspice tries, and Icarus can't go back. When ngspice then
rejects that point and tries an earlier one, the shim prints ``Error: time reversal (...) in Icarus Shim
VPI!`` and goes on. Since the logic takes no input from the circuit, nothing it did in between could have
gone otherwise, and an output that is still pending is placed at its own time. The bench therefore
accepts that one message, counts it (``time_reversals``, 0 to 2 a run), and fails on any other error.

The same bench was run at tt with PWL sources in place of the logic and its bridges, with the edges that
the logic gives (d_cosim's 1 ns delay, then the bridge's 1 ns ramp), by ``make divider-pulse``
(schematic, 2026-12-25, on the same circuit as the tt run above).

.. list-table::
   :header-rows: 1

   * - Figure
     - Logic in Icarus
     - Sources
     - Move
     - Tenth of the margin
   * - corner_2k_hz
     - 1999.18
     - 1999.00
     - 0.18 Hz
     - 5.9 Hz
   * - gain_1000_db
     - -0.2725
     - -0.2733
     - 0.0008 dB
     - 0.019 dB
   * - phase_us
     - 1.9314
     - 1.9312
     - 0.0002 us
     - 0.008 us
   * - sampling edges
     - 368
     - 368
     - 0
     - 0
   * - cpu_s
     - 338
     - 296
     -
     -
