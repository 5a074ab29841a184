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

The figures below come from one clean-clone run of ``.ci/run`` on 2026-12-25 (commit 06d6dc3), which ran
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
     - 83.9 dB (at least 55)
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
     - 3996.51
     - 3998.04
     - -0.2707
     - -0.2689
   * - ss_cold
     - 3986.76
     - 3991.90
     - -0.2754
     - -0.2347
   * - ss_hot
     - 3985.81
     - 3986.81
     - -0.2638
     - -0.2632
   * - ff_cold
     - 3993.73
     - 3995.99
     - -0.2848
     - -0.2820

The limit on both is 3880 to 4120 Hz. The run before it (commit 6c2c612, without the wiring of integrator2's
OTA) read the extracted corner at ss_cold as 3968.49 Hz, and the others within 2 Hz of the figures above.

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
load capacitors). They came back later from the extracted integrator1, as described below.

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

Wiring of integrator2's OTA
~~~~~~~~~~~~~~~~~~~~~~~~~~~

integrator2's OTA takes its wiring from the drawn copy in integrator1. The subcircuit ota_folded_wired in
cells/integrator2.spice holds ota_folded and one capacitor per net, and both integrator2 and the
loop_integrator2 testbench instantiate it, so the channel and the loop bench see the same OTA. The
capacitors reach the OTA's internal nets through ngspice's hierarchical names (``xota.tail``), so that
cells/ota_folded.spice still carries no ideal element and integrator1's LVS is unchanged.

The figures were read net by net from Magic's extraction of integrator1 (build/extracted/integrator1.spice,
whose GDS is the one drawn at commit 60a6970). The ota_folded cell of the same GDS was also extracted on its
own with the same Magic script. It gives the same figure on every internal net of the OTA, and it gives the
OTA's own share of its port nets (inputs, outputs, cmfb, cmref, ibias and vdd) without the wiring of the array
and the switches. Each net's total is lumped to vss, except that the coupling between the two halves of a
pair (inputs, folds, feet, loads and outputs) stays across them. The resistors' inner nodes, 38 fF in all,
are left out. The internal nets now carry 0.79 pF where the old estimates had 0.14 pF, and the largest load
is 461 fF across the outputs.

Note that 418 fF of those 461 fF is Magic's overlap of met4 over met3 inside the two 5 pF MIMs (2485 um2
each at 84 aF/um2). The capm plate lies between the two metals and is tied to met4, so that part may be
counted twice. Each unit MIM of the array carries the same term, about 41 fF.

The margins of integrator2's loops come from ``signoff sim signoff/channel.toml loop_integrator2 --corner
CORNER`` on the schematic, run on 2026-12-25 on commit 60a6970 without the wiring (before) and with it
(after):

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_deg, before
     - pm_deg, after
     - cm_pm_deg, before
     - cm_pm_deg, after
   * - tt
     - 88.33
     - 87.60
     - 88.18
     - 88.31
   * - ss_cold
     - 88.56
     - 87.85
     - 85.72
     - 85.81
   * - ss_hot
     - 88.60
     - 87.92
     - 89.20
     - 89.17
   * - ff_cold
     - 87.90
     - 87.05
     - 87.61
     - 87.86

The limits are 60 and 45 degrees. The load across the outputs lowers the differential unity-gain frequency
by about 4 % (2.29 to 2.20 MHz in phase 2 at tt), and every margin stays within a degree of its old value.
The response bench at tt with the wiring (``signoff sim signoff/channel.toml response --corner tt``, schematic,
2026-12-25) gives f3db_hz 3996.51 Hz, gain_2k_db -0.2707 dB and power_mw 0.4578 mW, against 3996.34 Hz,
-0.2712 dB and 0.4578 mW in the clean-clone run of commit 6c2c612.
