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
runs (ngspice on the decks that ``signoff sim`` writes, with the saved record starting at 0.25 ms).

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

The margins are those of the worst corner in the last sign-off (ss_hot for the corner frequency, ff_cold
for the gain) and of tt for the power.

Ripple with mismatch
--------------------

The ripple of a mismatch sample is a few microvolts at the output, and its offset tenths of a millivolt.
Both are left by charge balances over hundreds of clock periods, and they turned out to depend on the time
step. Seed 1 of the ripple bench at tt gave:

.. list-table::
   :header-rows: 1

   * - Settings
     - rejection_db
     - offset_mv
     - cpu_s
   * - reltol 1e-3, trtol 7 (the defaults, used until now)
     - 68.38
     - +0.475
     - 785 (eleven runs sharing eight cores)
   * - reltol 1e-3, trtol 15
     - 73.55
     - -0.463
     - 489
   * - reltol 1e-3, trtol 1
     - 65.20
     - -0.4530
     - 592
   * - reltol 1e-4, trtol 7
     - 64.99
     - -0.4530
     - 763
   * - reltol 1e-5, trtol 7
     - 65.36
     - -0.4527
     - 1201
   * - reltol 1e-4, trtol 15
     - 65.85
     - -0.4533
     - 547
   * - reltol 1e-4, trtol 15, chgtol 1e-13 (now used)
     - 64.97
     - -0.4550
     - 405

The runs with the time step held tight (reltol 1e-4 and below, or trtol 1) agree within 0.4 dB, while the
defaults read 3 dB too high and gave the offset the wrong sign. The nominal runs, with no mismatch, do not
show this, because their numerical errors are common mode. The ripple bench therefore now runs at reltol
1e-4, trtol 15 and chgtol 1e-13, which reads 0.4 dB below the reltol 1e-5 run, against a tenth of the margin
of 1.0 dB, and costs about the same as the defaults. SEED9_SENTENCE

We also tried chgtol 1e-13 on the response bench at its default reltol. It halved the time points but moved
the corner by 10 Hz, so it is not used there.

The cpu_s figures above are ngspice's own, from runs that shared the machine with up to eleven others, so
they compare only roughly.

CI time
-------

CI_FIGURES
