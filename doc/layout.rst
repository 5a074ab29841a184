Layout of integrator1
=====================

FLOORPLAN

Netlists of the drawn block
---------------------------

LVS compares the layout with cells/integrator1.spice, cells/ota_folded.spice and cells/switch_boot.spice, so
these files carry no ideal element. Their estimated wire capacitors were removed, because the extracted
netlist now gives that wiring. The blocks that are not drawn yet (prefilter, integrator2, channel and the
next stage of the benches) keep their estimates, each at the level that owns the net.

Two more changes came with the layout. The four resets of the left plates to vcm share one bootstrap
(switch_boot_gate) and hang four main devices on it, and so do the two refreshes of the CMFB capacitors to
vcm. integrator2 hangs its four resets and two refreshes, all in phase 1, on one bootstrap. integrator1 now
has eight bootstraps in place of twelve and integrator2 seven, which saves area and simulation time, and each
main device keeps the size of switch_boot's.

Note that integrator2's OTA is the same ota_folded subcircuit, so it lost its internal wire estimates as
well (0.16 pF on its tail, fold and bias nodes, and 0.1 pF a side for the bottom plates of the 5 pF
load capacitors). The extracted integrator1 shows what its drawn
copy will add.

The schematic figures before and after, both at tt on the schematic (``signoff sim signoff/channel.toml
BENCH --corner tt`` on each version):

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - response.f3db_hz
     - 3994.4 Hz
     - 3994.3 Hz
   * - response.gain_2k_db
     - -0.2713 dB
     - -0.2710 dB
   * - response.power_mw (trapezoid of the supply current)
     - 0.4583 mW
     - 0.4576 mW
   * - response.vcm_error_mv
     - -6.29 mV
     - -1.52 mV
   * - settle.error_pct
     - 0.0073 %
     - 0.0092 %
   * - ripple.vcm_error_mv
     - -4.93 mV
     - -1.34 mV
   * - response.cpu_s, four runs sharing the machine
     - 361 s
     - 343 s

The largest move is the common mode of vcm, because six bootstraps fewer draw their refill charge from it.
