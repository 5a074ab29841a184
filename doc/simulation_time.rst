Simulation time and accuracy of the channel benches
===================================================

A channel transient carries about 2700 equations, and nearly all of its time goes into evaluating the
transistor models. The simulator takes some 100 points a clock period, because every clock edge sets off
nanosecond settling in the switches and bootstraps, and it rejects about three points in ten on the
local-truncation-error test. A run of the ripple bench over 0.25 ms showed 6.4 Newton iterations an
accepted point. Neither abstol, vntol nor itl4 changed that, and the gear method was 40 % slower.

We made the runs cheaper in three ways, and each was checked against a run at tt.

- Each integrator hangs the main devices of its resets to vcm on shared bootstraps, so integrator1 has eight
  bootstraps in place of twelve and integrator2 seven (see the layout notes).
- The response bench runs with trtol 15, which takes 40 % fewer time points.
- The response and ripple benches start their record at 0.4 ms in place of 0.5 ms and stop 0.1 ms sooner.

Comparison at tt
----------------

The response bench was run at tt on the schematic with the record read from 0.4 and from 0.5 ms of the same
runs (ngspice directly on the decks that ``signoff sim`` writes, with the saved record starting at
0.25 ms, and without the sign-off's start-up file, so the figures differ slightly from the sign-off's).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before (trtol 7, record from 0.5 ms)
     - After (trtol 15, record from 0.4 ms)
     - Move
     - Tenth of the margin
   * - gain_2k_db
     - -0.2711
     - -0.2690
     - 0.0022 dB
     - 0.019 dB
   * - f3db_hz
     - 3994.3
     - 3997.5
     - 3.2 Hz
     - 10.5 Hz
   * - power_mw (from the supply charge)
     - 0.4163
     - 0.4165
     - 0.0002 mW
     - 0.044 mW

The sign-off's own response runs at tt on the schematic, before (``signoff sim`` with trtol 7, record from 0.5 ms, power
by the trapezoid sum) and now (``.ci/run`` of 2026-12-24, which also carries the longer xcharge), read
3994.35 and 3999.66 Hz, -0.2710 and -0.2649 dB, and 0.4576 and 0.4577 mW.

The margins are those of the worst corner in the last sign-off (ss_hot for the corner frequency, ff_cold
for the gain) and of tt for the power.

Ripple with mismatch
--------------------

The ripple of a mismatch sample is a few microvolts at the output, what is left of charge balances over
hundreds of clock periods, and it turned out to depend on the time step. The nominal runs do not show this,
because their numerical errors are common mode.

We ran one sample (seed 1 at tt, schematic) at several settings with ngspice directly on the deck that the
sign-off writes, on 2026-12-24. Those runs lacked the sign-off's start-up file (``ngbehavior=hsa``), so their mismatch draw is not
the sign-off's own, but they compare among themselves.

.. list-table::
   :header-rows: 1

   * - Settings
     - rejection_db
     - offset_mv
   * - reltol 1e-3, trtol 15
     - 73.55
     - -0.463
   * - reltol 1e-3, trtol 1
     - 65.20
     - -0.4530
   * - reltol 1e-4, trtol 7
     - 64.99
     - -0.4530
   * - reltol 1e-5, trtol 7
     - 65.36
     - -0.4527
   * - reltol 1e-4, trtol 15
     - 65.85
     - -0.4533
   * - reltol 1e-4, trtol 15, chgtol 1e-13 (now used)
     - 64.97
     - -0.4550

The offset holds within a few microvolts, but the rejection reads 8 dB high once the time step is loose.
The runs with the step held tight agree within 0.4 dB, and the settings now used read 0.4 dB below the
reltol 1e-5 run, against a tenth of the margin of 1.0 dB. Seed 9 read 62.2 dB at reltol 1e-3 and trtol 15
and 66.6 dB at the settings now used. In the sign-off's own runs at tt on the schematic (``signoff sim`` with the defaults and the record from
0.5 ms on 2026-12-24, then the clean-clone ``.ci/run`` of 2026-12-24 with the new settings and the record
from 0.4 ms) the samples moved as follows.

.. list-table::
   :header-rows: 1

   * - Sample
     - rejection_db before
     - rejection_db now
     - offset_mv before
     - offset_mv now
   * - 1
     - 68.38
     - 65.76
     - +0.475
     - +0.488
   * - 2
     - 77.05
     - 66.66
     - +2.585
     - +2.574
   * - 3
     - 69.77
     - 65.61
     - -1.132
     - -1.124
   * - 4
     - 72.64
     - 90.99
     - +4.774
     - +4.770
   * - 5
     - 77.50
     - 75.54
     - +0.159
     - +0.147
   * - 6
     - 76.12
     - 70.61
     - -0.128
     - -0.125
   * - 7
     - 76.77
     - 74.63
     - +4.887
     - +4.889
   * - 8
     - 77.77
     - 75.57
     - -1.949
     - -1.953
   * - 9
     - 74.45
     - 74.32
     - +2.801
     - +2.801
   * - 10
     - 75.96
     - 66.93
     - +1.350
     - +1.335
   * - worst
     - 68.38
     - 65.61
     -
     -

The offsets agree within 0.02 mV, while eight of the ten samples read lower rejection at the new settings,
and the worst fell from 68.4 to 65.6 dB. The mismatch figures signed off before were read high. The
stretch of 70 dB on the samples, met before, is now missed. The "now" column also carries the longer
xcharge of the bootstraps (crossing runs), which moved the nominal figures by little (response below). We also tried chgtol 1e-13 on the response bench at
its default reltol. It halved the time points but moved the corner by 10 Hz, so it is not used there.

CI time
-------

A clean clone run as CI runs it (``.ci/run`` with an empty HOME, 8 cores, 2026-12-24) took 2630 s and
244.8 CPU-min, against an aim of 30 min and 200 CPU-min, so CI misses both (listed in signoff/pending).
Both sign-offs run side by side, the channel on five cores and integrator1 on three. The largest costs in
that run, each ngspice's own cpu_s (schematic unless marked extracted):

.. list-table::
   :header-rows: 1

   * - Runs
     - cpu_s each
   * - ripple, ten mismatch samples and three corners at the tighter settings
     - 430 to 460
   * - ripple and response at ff_cold, schematic
     - 843 and 947
   * - response with integrator1 extracted, tt, ss_cold, ss_hot
     - 424 to 479
   * - response with integrator1 extracted, ff_cold
     - 1297
   * - ripple with integrator1 extracted, tt
     - 619
   * - settle, five runs
     - 452 to 560
   * - response, schematic, tt, ss_cold, ss_hot
     - 250 to 282

The extracted netlist gives every finger of the OTA and of the switches its own transistor (274 in place
of 98), which makes a channel run about 1.7 times as costly, and ff_cold at -40 C and 1.98 V is the
slowest corner throughout. The ripple fix above added about 40 % to fifteen runs. Ways still open are a
netlist of our own with the parallel fingers merged (``extracted`` in the sign-off configuration), and
ordering the long ff_cold runs first.
