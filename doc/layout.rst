Layout of integrator1
=====================

integrator1 is drawn as one cell by ``layout/integrator1.py``, which places and wires every device with
klayout.db alone (``make layout`` writes ``build/gds/integrator1.gds``). The devices are drawn by our own
generators in ``layout/devices.py``, and the OTA and the bootstrapped switches are sub-cells of their own
(``layout/ota_folded.py``, ``layout/switches.py``).

.. image:: integrator1_layout.png

Capacitor array
---------------

Cin, Cfb and CI1 of both halves sit in one array of 1 pF unit MIMs (22.21 um square) at a 25 um pitch,
17 slots by 9. The outer ring and six inner slots are dummies with both plates on vss. The p half of every
capacitor is its n half turned by 180 degrees about the centre, and each capacitor's n units sum to the
centre, so both halves of Cin, Cfb and CI1 share one centroid. The script checks that on every run. The two
trimmed CI1 units (22.21 by 5.665 um) share the centre slot.

The top plates (right_n, right_p, sumn and sump) run on met5 strips over the rows and the bottom plates on
met2 tracks under them. Both gather on collectors at the sides of the array. No clock line runs in or beside
the array, because a femtofarad of unbalanced coupling onto a right plate or a summing node gives about
0.6 mV of output offset. The extracted netlist puts less than 1.1 fF from any clock onto each of these four
nets.

Switches, OTA and clock lines
-----------------------------

The sampling switches and the resets stand in a column on the input side of the array, the OTA with its
CMFB capacitors and refresh switches on the other. Each column has its shared bootstrap on the array's
horizontal axis and its two halves mirrored about it. The supplies and clocks run as met3 lines along the
array. Each clock runs under the array and its complement over it, at mirrored positions about the axis
(p1 below and p1b above at 137.5 um from the axis, p2 and p2b at 140 um, p1e and p2e at 142.5 um), so that their edges
couple into the two halves alike.

In the OTA, the input pair is one diffusion of 32 fingers in ABBA groups of two in its own n-well on tail,
and the two folding sinks are four rows in ABBA order. The long resistors are drawn as straight segments in
series.

Figures
-------

The figures below come from one clean-clone run of ``.ci/run`` on 2026-12-25 (commit 6c2c612), which ran
``signoff run signoff/integrator1.toml`` (extracted, C only) and ``signoff run signoff/channel.toml``
(schematic) side by side. integrator1's runs simulate Magic's netlist with the fingers of each transistor
joined as the schematic draws them (``layout/merge_fingers.py``). Every wiring capacitance is kept.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area (integrator1.area_um2)
     - 227,523 um2
   * - Extracted wiring capacitance (integrator1.wiring_fF)
     - 13,864 fF
   * - Ripple rejection at tt, extracted
     - 84.0 dB (at least 55)
   * - Output offset at tt, extracted
     - +0.072 mV (within +-1 mV)

In the extracted netlist of the run of 2026-12-24 (commit a42e8b6), whose capacitor array is unchanged since, most of the wiring capacitance is the plates' own wiring, about 43 fF
on every unit MIM. Every unit gets the same, so CI1/Cin stays at 14.41 against 14.42 designed. The corner of
the run above, schematic against extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - f3db_hz, schematic
     - f3db_hz, integrator1 extracted
     - gain_2k_db, schematic
     - gain_2k_db, extracted
   * - tt
     - 3996.34
     - 3997.96
     - -0.2712
     - -0.2694
   * - ss_cold
     - 3986.54
     - 3968.49
     - -0.2757
     - -0.2369
   * - ss_hot
     - 3985.99
     - 3986.80
     - -0.2641
     - -0.2632
   * - ff_cold
     - 3993.16
     - 3995.31
     - -0.2856
     - -0.2825

The limit on both is 3880 to 4120 Hz.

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

The figures before and after, both at tt on the schematic, come from ``signoff sim signoff/channel.toml
BENCH --corner tt`` on commit 34723e8 and on commit c64ecf2, run side by side on 2026-12-24:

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
