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
- The response bench ran with trtol 15, which took 40 % fewer time points. Once the phase edges were mended
  (third round below) it read ff_cold's corner 19 Hz low, and the response and agreement benches now run
  with trtol 10.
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

The settings above did not hold either. Sample 10 read 66.4 dB at reltol 1e-4 and trtol 15 and 80.1 to 80.3
dB at reltol 1e-5 (trtol 15 or 7) and at reltol 2e-6, while reltol 1e-4 with trtol 7 read 78.4 dB
(``make ripple-path-plain`` with RIPPLE_OPTIONS, tt, schematic, 2026-12-26; table in the supply ripple notes).
The phase edges move with vdd, the time step follows the edges, and at reltol 1e-4 the truncation error left
in each period carried a 1 kHz part that differed between the halves. The ripple bench now runs at reltol 1e-5
and trtol 15, which read sample 10 within 0.05 dB of reltol 2e-6. One run costs about 1.7 times as much
(1054 s against 630 s for sample 10 at tt), and its time-out is 90 minutes. Offsets moved by up to 0.014 mV.

Agreement record
----------------

The agreement bench runs its own transistor channel at each corner, with tones at 2 and 4 kHz, and the
shortest record that holds whole cycles of both is 128 clock periods (0.5 ms). To find where such a record is
settled, the agreement deck was run at each corner to 1.41 ms (ngspice directly on the deck with the
sign-off's header and leaf cells of the clean-clone run of 95e635b, schematic), and both gains were read from
records that start every 50 us. The table gives each reading less that of the record from 0.9 ms, in dB.

.. list-table::
   :header-rows: 1

   * - Record from
     - tt, 2 kHz
     - tt, 4 kHz
     - ss_cold, 2 kHz
     - ss_cold, 4 kHz
     - ss_hot, 2 kHz
     - ss_hot, 4 kHz
     - ff_cold, 2 kHz
     - ff_cold, 4 kHz
   * - 0.30 ms
     - -0.0018
     - -0.0014
     - -0.0069
     - +0.0141
     - -0.0048
     - +0.0081
     - -0.0039
     - +0.0078
   * - 0.40 ms
     - -0.0035
     - -0.0011
     - -0.0022
     - +0.0060
     - -0.0022
     - +0.0026
     - -0.0012
     - +0.0022
   * - 0.45 ms
     - -0.0024
     - -0.0017
     - +0.0006
     - +0.0023
     - -0.0004
     - +0.0002
     - +0.0002
     - +0.0007
   * - 0.50 ms
     - -0.0005
     - -0.0007
     - -0.0001
     - +0.0017
     - -0.0003
     - +0.0000
     - -0.0000
     - +0.0004
   * - 0.60 ms
     - -0.0000
     - +0.0003
     - -0.0004
     - +0.0012
     - -0.0004
     - -0.0003
     - -0.0003
     - -0.0001

From 0.5 ms every reading is within 0.002 dB of the late one, a twenty-fifth of the 0.05 dB allowed at
4 kHz, and from 0.45 ms two are not, so the bench reads 128 periods from 0.5 ms and its run stops at
1.01 ms. Past 0.5 ms the readings wander by about 0.001 dB, which is the simulator's own scatter at
trtol 15. The runs took 240 s of CPU at tt and 728 s at ff_cold for 1.26 ms.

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

The extracted netlist gave every finger of the OTA and of the switches its own transistor (274 in place
of 98), which made a channel run about 1.7 times as costly, and ff_cold at -40 C and 1.98 V is the
slowest corner throughout. The ripple fix above added about 40 % to fifteen runs.

After the second round below, clean-clone runs of ``.ci/run`` (empty HOME, 8 cores) gave:

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - CPU time
     - What it carried
   * - 2026-12-24, commit 51646dc
     - 2029 s
     - 232.7 min
     - fingers joined, ripple record from 0.3 ms, shorter settle plan, ten runs on eight cores
   * - 2026-12-24, commit a42e8b6
     - 2147 s
     - 211.3 min
     - ripple record back to 0.4 ms, eight runs at a time
   * - 2026-12-25, commit 8fbec9d
     - 2341 s
     - 240.0 min
     - settle plan put back, the model bench added (about 25 s a corner)
   * - 2026-12-25, commit 370123a
     - 2683 s
     - 262.4 min
     - the agreement bench (four transistor runs of 1.01 ms, 170 to 546 s each) and the cascode-bias fault
   * - 2026-12-25, commit 27ac534
     - 2841 s
     - 282.6 min
     - the divider's testbench and flow at each corner (its flow rows failed at once on the test command's make
       flags, fixed after), the prefilter's 128 kHz point
   * - 2026-12-25, commit 3d069b4
     - about 54 min
     - 321.5 min
     - the last run before the third round
   * - 2026-12-25, commit fb98bf4
     - 2949 s
     - 284.7 min
     - third round with the keeper at 0.15 um; integrator1's extracted response failed (failure note on the drawn
       reset bootstrap)
   * - 2026-12-25, commit 08ce189
     - 3156 s
     - 344.8 min
     - third round with the keeper at 0.5 um, integrator1 on one core and the channel on seven; two other runs
       of about 6 min each shared the machine while its agreement runs ran; switch_settling failed at ff_cold
       (failure note on settling with the longer keeper)
   * - 2026-12-25, commit 6c2c612
     - 3068 s
     - 357.1 min
     - third round as it stands: every nfet at 0.18 um, xtop and xkeep at their old sizes
   * - 2026-12-25, commit 06d6dc3
     - 2618 s
     - 295.7 min
     - the divider bench at four corners (25.5 min), integrator2's OTA with its wiring
   * - 2026-12-25, commit 2e21357
     - 3818 s
     - 361.6 min
     - the same benches, sharing the machine with one to four diagnostic runs outside CI, so not a measure of
       its cost; every figure of both sign-offs equal to those of 06d6dc3
   * - 2026-12-25, commit 643a1ed
     - 2862 s
     - 327.1 min
     - the same benches alone on the machine (the commits since 06d6dc3 add notes and runs outside CI)
   * - 2026-12-26, commit 4a5b2a2
     - 7340 s
     - 683.1 min
     - the ripple bench at reltol 1e-5 (15 runs, 1260 to 1440 s each for the samples and 1408 s at ff_cold),
       the model bench with the kick's block run, the prefilter's larger resistors; its first 22 minutes shared
       the machine with a second clean-clone run (stopped), whose load put the three nominal ripple runs that
       started then at 2240 to 2330 s, so its CPU figure is high by some part

The run of 06d6dc3 spent 295.7 CPU-min where 6c2c612 spent 357.1, with four more channel runs. Most of the
difference is the machine's. The response decks of the two runs at tt, run side by side afterwards with ngspice
directly (2026-12-25), took 443,862 and 438,492 Newton iterations and 392 and 412 s, where the two clean-clone
runs had given them 556 and 342 s.

The ngspice runs of 8fbec9d add up to 232 CPU-min by their own cpu_s, and the agreement runs of 370123a
add 18 CPU-min to that. Both aims are still missed, and
the row stays in signoff/pending. Three rounds of cuts are recorded here (trtol and record lengths with
shared bootstraps, the joined fingers with the run scheduling, and the shorter ripple and settle records,
both put back). What is left is set by the Newton failures at the phase edges described below, which no
simulator option removed, and by the number of long runs that the rows ask for (27 schematic channel runs
and five with integrator1 extracted).

What drives the Newton iterations
---------------------------------

The iterations were counted point by point: the response deck of the sign-off (schematic, ngspice run
directly on it with the sign-off's start-up file, 2026-12-24) was stopped at every accepted point of one
clock period from 95.3 us (``stop when`` with ``resume``, ``rusage traniter``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Accepted points
     - Iterations
     - Points that failed to converge
     - Iterations spent on them
   * - tt
     - 175
     - 1573
     - 6
     - 601 (38 %)
   * - ff_cold
     - 322
     - 6762
     - 34
     - 5308 (78 %)

A point that fails is retried with an eighth of the step only after 100 iterations: ngspice raises the
transient iteration limit to at least 100 whatever itl4 says, which is why itl4 changed nothing. The
failures sit at the phase edges, 5 to 45 ns after each clock edge. At tt they follow steps of about 0.7 ns
across gate edges of about 1 ns, after which the trapezoidal rule rings from point to point on the
bootstrap nodes. At ff_cold the same happens at nearly every edge of the clock generator: a lone
nfet_01v8 of 0.15 um length and 0.84 um width or more, pulling 5 fF low, fails in this way at ff below
-30 C with 1.8 V or more on its gate, and does not at tt or ss, at 0 C, at 1.62 V, at 0.18 um length, at
0.42 um width or with 20 fF on its drain; the drain and source junctions play no part. The gear method
avoids it on the lone device, but not in the channel.

Nothing tried in the simulator's options removed the failures from the channel: abstol, vntol, reltol
(up to 1e-2 on the lone device), gmin, rshunt, xmu from 0.2 to 0.45, gear, trtol from 1 to 30, maxord 1
(backward Euler, three times the points) and a maximum step of 20 to 200 ns. The edges are the circuit's
own, so the third round below changed the devices.

Second round of changes
-----------------------

integrator1's sign-off now simulates Magic's netlist with the fingers of each transistor joined as the
schematic draws them (``layout/merge_fingers.py``, run by ``make layout``). 274 transistors become 115, and
every wiring capacitance, MIM unit and resistor segment is kept. The sign-off's own LVS matches that netlist
to the schematic and finds the same 13,862 fF of wiring. Both netlists were run side by side on the response
deck at tt (ngspice on the sign-off's deck with its start-up file, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Figure
     - Magic's netlist
     - Fingers joined
     - Move
     - Tenth of the margin
   * - gain_2k_db
     - -0.26791
     - -0.26749
     - 0.0004 dB
     - 0.019 dB
   * - f3db_hz
     - 3998.55
     - 3999.40
     - 0.85 Hz
     - 10.5 Hz
   * - power_mw
     - 0.458626
     - 0.458642
     - 0.00002 mW
     - 0.044 mW
   * - cpu_s
     - 390
     - 274
     -
     -

Both sign-offs also run side by side with one run a core, a quarter of the cores for integrator1 and the
rest for the channel. A run of ``.ci/run`` with the channel on every core and integrator1 on two more (ten
runs on eight cores, 2026-12-24) took 35 to 50 % more CPU time a run than the same decks with eight at a
time (the response bench at tt 392 against 262 cpu_s, at ff_cold 1341 against 972).

Third round: the phase edges
----------------------------

Since no simulator option removed the failed Newton points, we changed the devices that cause them. Every
nfet_01v8 of 0.15 um length in the channel and in the benches' next stage (the clock generator, the
bootstraps, the integrators' switches and resets) is now 0.18 um long. The longer nfets lost on-resistance,
so the former 4 um devices are 5 um wide (failure note on the switch on-resistance). This change stays.

A second change was tried and withdrawn. The bootstrap's xtop, the pfet that joins the switch gate to the
boosted top plate, closes a regenerative loop through xkeep that snaps the gate up in about 0.1 ns, and a
weak xtop (0.42 um by 0.35 um in place of 1 um by 0.15 um) raised it over 4 to 5 ns at tt and up to 13 ns
at ss_cold, in runs of a lone bootstrap with six main devices on its gate. It took 46 % of tt's Newton
iterations off. But with the slower gate, xkeep won the fight against xstart at turn-on on the drawn reset
bootstrap of integrator1 (failure note on the drawn reset bootstrap), and with xkeep lengthened to 0.5 um to
mend that, switch_settling at ff_cold read 0.0506 % against its 0.05 % (failure note on settling with the
longer keeper). A robust turn-on is worth more than those iterations, so xtop and xkeep are back at
1 um by 0.15 um and 0.42 um by 0.15 um.

``python3 -m sieve.edge_census DECK --from 400u --to 440u`` runs the response deck that ``signoff sim``
writes, with its start-up file and the bench's trtol 15, and reads ngspice's counters over ten clock periods
from 0.4 ms. The rows with one block changed took the deck of the circuit before and set that block's nfets
to 0.18 um. The rows with every nfet at 0.18 um have the 5 um switches, and the two rows of one block keep
4 um. The census then dropped the lines that the sign-off writes after the control block, among them the
corner's supply, so its ff_cold rows ran with the ff models at -40 C but at 1.8 V in place of 1.98 V. It
keeps those lines now, and the rows were not run again. All runs are schematic, 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Corner
     - Accepted points
     - Rejected points
     - Points within 100 ns after a clock edge
     - Shortest step
     - Newton iterations a clock period
   * - before
     - tt
     - 1225
     - 275
     - 79 %
     - 74 ps
     - 1086
   * - before
     - ff_cold
     - 2131
     - 571
     - 89 %
     - 1.2 ps
     - 3968
   * - clock generator's nfets at 0.18 um
     - ff_cold
     - 1839
     - 493
     - 87 %
     - 1.0 ps
     - 3167
   * - bootstraps' nfets at 0.18 um
     - ff_cold
     - 1964
     - 534
     - 88 %
     - 4.1 ps
     - 3223
   * - every nfet at 0.18 um (now)
     - tt
     - 1285
     - 274
     - 80 %
     - 21 ps
     - 1261
   * - every nfet at 0.18 um (now)
     - ff_cold
     - 1246
     - 337
     - 81 %
     - 16.5 ps
     - 1208
   * - every nfet at 0.18 um and the weak xtop
     - tt
     - 1121
     - 222
     - 78 %
     - 130 ps
     - 683
   * - every nfet at 0.18 um and the weak xtop
     - ff_cold
     - 1170
     - 306
     - 79 %
     - 36 ps
     - 892
   * - and xkeep at 0.5 um
     - tt
     - 1138
     - 241
     - 78 %
     - 111 ps
     - 684
   * - and xkeep at 0.5 um
     - ff_cold
     - 1146
     - 281
     - 79 %
     - 40 ps
     - 800

No single node set ff_cold's cost. It was the drain of every 0.15 um nfet that switches with a full gate,
first in the clock generator's input buffers and then in the bootstraps, the switches and the next stage's
resets. With either block alone mended, ff_cold kept four fifths of its iterations, and only with all of them
at 0.18 um did it fall to tt's level, 1208 against 3968 iterations a clock period. At tt the longer nfets
cost 16 % more (1261 against 1086), and most of what is left there comes from the bootstraps' regenerative
turn-on, which the withdrawn weak xtop took off. With the weak xtop, stepping the tt deck point by point over
3.5 clock periods from 0.4 ms (``step`` with ``rusage traniter`` after each) found one failed point in 394,
41 ns after a falling clock edge, so there the cost is that of the edges themselves: about 40 accepted points
each, as the switches and the OTAs settle, at five Newton iterations a point.

The figures of the rows moved as follows at tt and ff_cold (schematic; before is ``signoff sim`` of the
circuit and benches of commit 3d069b4 on 2026-12-25, with the response bench at trtol 15, and after is the
clean-clone run of commit 6c2c612, with the response bench at trtol 10).

.. list-table::
   :header-rows: 1

   * - Row figure
     - Corner
     - Before
     - After
     - Move
     - Tenth of the margin
   * - f3db_hz
     - tt
     - 3999.66
     - 3996.34
     - 3.3 Hz
     - 12.0 Hz
   * - f3db_hz
     - ff_cold
     - 3992.60
     - 3993.16
     - 0.6 Hz
     - 11.3 Hz
   * - gain_2k_db
     - tt
     - -0.2649
     - -0.2712
     - 0.0063 dB
     - 0.0199 dB
   * - gain_2k_db
     - ff_cold
     - -0.2866
     - -0.2856
     - 0.0010 dB
     - 0.0177 dB
   * - power_mw
     - tt
     - 0.45767
     - 0.45777
     - 0.0001 mW
     - 0.0442 mW
   * - gap_ns (clocks)
     - ff_cold
     - 8.71
     - 8.79
     - 0.08 ns
     - 0.37 ns
   * - lead_ns (clocks)
     - ff_cold
     - 4.87
     - 4.88
     - 0.01 ns
     - 0.29 ns
   * - phase_us (clocks)
     - ss_hot
     - 1.92083
     - 1.92072
     - 0.0001 us
     - 0.0071 us
   * - ron_max_ohm (boot)
     - ss_hot
     - 387.2
     - 406.2
     - 19 ohm
     - 11 ohm
   * - error_pct (settle)
     - ff_cold
     - 0.0292
     - 0.0343
     - 0.0051 %
     - 0.0021 %
   * - error_pct (settle)
     - ff_cold, 125 C, 1.62 V
     - 0.0332
     - 0.0178
     - 0.0154 %
     - 0.0017 %
   * - rejection_db (ripple)
     - ff_cold
     - 206.0
     - 90.6
     - 115.4 dB
     - 15.1 dB
   * - worst rejection_db of the ten samples (ripple)
     - tt
     - 65.61 (sample 3)
     - 65.28 (sample 10)
     - 0.33 dB
     - 1.06 dB

The clock and response figures and the worst mismatch sample moved by less than a tenth of their margins.
Four did not, and these are changes of the circuit, not of a bench. The switch's on-resistance rose with
the longer channel and stays 94 ohm inside its row. The worst settling residual at ff_cold rose from 0.0292
to 0.0343 % and the one at 125 C and 1.62 V fell from 0.0332 to 0.0178 %. A change of the step limit alone
moved the residuals at tt by 0.004 % (tried and not used, below), so moves of this size are partly what the
settle bench reads from one run to the next. The nominal ripple at ff_cold, where the two halves are alike
and only the simulator's errors are left, read 90.6 dB against 206.0 dB before. That figure is a symmetry
check, not a rejection, and it was not followed further; it stays 35.6 dB inside its row.

The ten mismatch samples at tt (ripple bench unchanged, schematic, the clean-clone run of commit 6c2c612)
read as follows, against the clean-clone run of 2026-12-24 in the table of the ripple section above.

.. list-table::
   :header-rows: 1

   * - Sample
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - rejection_db before
     - 65.76
     - 66.66
     - 65.61
     - 90.99
     - 75.54
     - 70.61
     - 74.63
     - 75.57
     - 74.32
     - 66.93
   * - rejection_db now
     - 81.77
     - 71.19
     - 76.59
     - 78.79
     - 79.83
     - 71.31
     - 75.02
     - 75.97
     - 72.38
     - 65.28
   * - offset_mv now
     - +0.483
     - +2.579
     - -1.126
     - +4.771
     - +0.154
     - -0.127
     - +4.893
     - -1.953
     - +2.801
     - +1.325

The offsets moved by 0.02 mV or less. The worst sample moved by 0.18 dB, but single samples moved by up to
17 dB, and four of them (10, 6, 2 and 3) read 82.7, 70.1, 89.2 and 69.1 dB with reltol 2e-4 in place of
1e-4 (ngspice on the sign-off's decks of those samples, on the circuit with the weak xtop). The rejection of one mismatch sample is not settled
at the bench's tolerance, so no cut of the ripple bench can be judged against a tenth of its margin, and the
bench is unchanged.

The response bench with trtol 15 read the circuit with the weak xtop at ff_cold as 3976.15 Hz and
-0.3102 dB at 2 kHz, 19 Hz and 0.026 dB from a run with trtol 7, while at tt it stayed within 1 Hz. Both
response and agreement benches now run with trtol 10 (``signoff sim``, schematic, 2026-12-25, weak xtop):

.. list-table::
   :header-rows: 1

   * - trtol
     - f3db_hz tt
     - gain_2k_db tt
     - cpu_s tt
     - f3db_hz ff_cold
     - gain_2k_db ff_cold
     - cpu_s ff_cold
   * - 7
     - 3995.29
     - -0.2730
     - 335
     - 3994.84
     - -0.2816
     - 364
   * - 10
     - 3996.30
     - -0.2705
     - 247
     - 3993.85
     - -0.2845
     - 299
   * - 15
     - 3996.2
     - -0.2717
     - 220
     - 3976.15
     - -0.3102
     - 323

The same run at tt with trtol 10 took 245 cpu_s alone on the machine and 247 cpu_s beside seven other runs.
The agreement bench at trtol 10 read errors of 0.0082 and 0.0062 dB at 2 and 4 kHz at tt and 0.0035 and
0.0045 dB at ff_cold, with 193 and 201 cpu_s for its transistor runs. On the circuit as it now stands
(every nfet at 0.18 um, xtop and xkeep as before) trtol 10 read 3996.3 Hz and -0.2712 dB at tt and 3993.2 Hz and
-0.2856 dB at ff_cold, and trtol 7 read 3994.6 Hz and -0.2726 dB, and 3995.3 Hz and -0.2816 dB, all within
a tenth of their margins.

The clean-clone runs of ``.ci/run`` before and after the third round spent their CPU time as follows (each
ngspice's own cpu_s, summed by bench, in minutes, and single runs in seconds).

.. list-table::
   :header-rows: 1

   * - Bench
     - 3d069b4 (before)
     - fb98bf4
     - 08ce189
     - 6c2c612 (now)
   * - ripple, 14 schematic runs and one extracted
     - 153 min
     - 132.9 min
     - 171.6 min
     - 190.7 min
   * - settle, five runs
     - 57 min
     - 65.9 min
     - 73.2 min
     - 52.6 min
   * - response, four schematic runs and four extracted
     - 67 min
     - 48.9 min
     - 61.4 min
     - 72.5 min
   * - agreement, four transistor runs
     - 24 min
     - 12.7 min
     - 25.4 min
     - 20.0 min
   * - response at tt and ff_cold, schematic
     - 294 and 1171 s
     - 296 and 396 s
     - 348 and 480 s
     - 556 and 550 s
   * - ripple at tt and ff_cold, schematic
     - 519 and 1182 s
     - 598 and 546 s
     - 596 and 717 s
     - 795 and 716 s
   * - response at tt and ff_cold, integrator1 extracted
     - 304 and 1127 s
     - 428 and 384 s (failed, see above)
     - 410 and 667 s
     - 477 and 526 s
   * - agreement at tt and ff_cold
     - 209 and 750 s
     - 186 and 187 s
     - 380 and 354 s
     - 277 and 323 s

ff_cold no longer costs three to four times tt, and its runs now cost about what tt's do. The sums did not
fall with it. In the run as it stands every tt, ss_cold and ss_hot run cost more than before, for three
reasons. The longer nfets with the strong xtop take 16 % more Newton iterations at tt (census above), trtol
10 takes about 12 % more time than trtol 15 (247 against 220 cpu_s for the response deck at tt with the weak
xtop), and the machine's speed moved between runs. The response deck of fb98bf4 at tt took 245 cpu_s alone
on the machine at 15:00 and 352 cpu_s at 16:55 beside nine other runs, while the same deck with the longer
keeper took 2 % more Newton iterations (293,577 against 287,553) in the same conditions. The ripple samples
of 08ce189 cost 591 to 653 cpu_s in its first half hour and 755 to 849 cpu_s later. The CPU time of one
clean-clone run is therefore a loose measure, at 20 to 30 %, of what a change saves. The run as it stands added up to 357.1
CPU-min, 11 % more than the run of 3d069b4, and 335.8 CPU-min of it in its ngspice runs.

The reltol 1e-4 benches, ripple and settle with 20 runs, now take two thirds of the time. Their steps are
set by the settling after each edge itself rather than by failed points. The ripple deck at tt over ten
periods from 0.4 ms (census as above, reltol 1e-4, with the weak xtop) took 2186 accepted and 799 rejected points, 89 % of them
within 100 ns after an edge, at 7.1 iterations a point. Their figures also move with the step by more than
a tenth of their margins (ripple samples above, settle step limit below), so neither bench could be cut with a
comparison that shows the cut harmless. CI therefore still misses its aim of 200 CPU-min, and the row stays in
signoff/pending.

Divider bench
-------------

The divider bench runs the channel for 2.87 ms, nine periods at the 4 kHz setting and the rest at the 2 kHz
setting, whose record of 256 periods needs twice the response bench's time. At 128 kHz the clock edges,
where most of the points fall, come half as often, so the run holds about as many edges as the response
bench's 1.41 ms. Its cost at each corner, beside the response bench's in the clean-clone run of commit
6c2c612 (each ngspice's own cpu_s, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Divider bench, ``signoff sim`` on 2026-12-25
     - Response bench, clean-clone run of 6c2c612
   * - tt
     - 338 s
     - 556 s
   * - ss_cold
     - 350 s
     - 534 s
   * - ss_hot
     - 396 s
     - 521 s
   * - ff_cold
     - 363 s
     - 550 s

The divider runs were four of six to seven runs on the machine, and the response runs eight of eight, so the
two columns are not measured alike. In the clean-clone run of commit 06d6dc3 both ran as CI runs them: the
divider bench took 360, 378, 414 and 376 s at tt, ss_cold, ss_hot and ff_cold, and the response bench 342,
349, 346 and 383 s. There the divider bench costs up to a fifth more than the response bench (ss_hot), within
the response bench's cost plus its share of the longer periods at the 2 kHz setting, which at half the edge
rate over twice the record is about the response bench's own. The co-simulation adds 7 to 14 %: the same bench at tt with PWL sources in place of the logic took
296 s against 338 s when both ran beside four others, and 354 s against 378 s when the two ran alone, later
on the same day. The runs read the same figures to every printed digit both times.

Tried and not used
------------------

The runs below are ngspice on the sign-off's schematic decks with its start-up file, 2026-12-24, unless
a clean-clone run of ``.ci/run`` is named.

- The response bench on a 0.5 ms record with its tones at 2, 4, 6, 8 and 10 kHz (28 % shorter). Only even
  kilohertz fit such a record, and a quadratic through the gains at 2, 4 and 6 kHz reads the corner of the
  ideal response up to 7 Hz toward 4 kHz when the corner moves by 4 %, and 30 to 45 Hz off when the pole
  Q moves by 10 %, against 1 Hz for the present fit through 3, 4 and 5 kHz.
- The response record from 0.3 ms (7 % shorter): gains 0.002 to 0.003 dB and the corner 2 to 3 Hz further
  from their settled values than from 0.4 ms, read on schematic runs at tt, ss_hot and ff_cold.
- The ripple record from 0.3 ms in place of 0.4 ms (7 % shorter). Samples 1 and 3 moved by 0.4 dB or less,
  but in the next clean-clone run of ``.ci/run`` sample 6 read 47.2 dB (the row asks for 55 dB), because
  its start-up transient was still 490 uV at 0.26 ms and 209 uV at 0.4 ms. The record starts at 0.4 ms
  again. Runs of five samples to 1.91 ms, read from 0.4 to 0.9 ms (table below), show what the record from
  0.4 ms leaves.
- The settle bench with its late holds 54 periods after each step in place of 72, which ends the run at
  0.763 ms in place of 0.998 ms and saved a third of its CPU time. Run on the sign-off's decks at tt, ss_cold
  and at ff_cold with 125 C and 1.62 V, the worst residual moved by 0.0002, 0.0009 and 0 percentage points,
  under a tenth of each margin. In the next clean-clone run of ``.ci/run`` the worst residual at ff_cold
  fell from 0.0292 % to 0.0251 %, more than a tenth of its margin (0.0021 %), because the worst step of
  the old plan (Cc in a late hold of the second level) no longer falls there. The plan was put back.
- The settle bench with a maximum step of 100 or 200 ns in place of 20 ns: no change in cost (460 to
  490 cpu_s), since reltol 1e-4 sets its steps.
- The settle bench with a maximum step of 100 ns in place of 20 ns on the third round's circuit
  (``signoff sim``, schematic, 2026-12-25). It cost 10 % less, and the worst residual moved from 0.0212 to
  0.0172 % at tt and from 0.0262 to 0.0242 % at ff_cold, more than a tenth of the margin (0.0021 %), with
  single nodes moving by up to 0.012 %. The residuals of the settle bench scatter by that much with the
  step, so no shorter plan can be judged against a tenth of its margin either.
- The ripple of the ten samples of the third round (their runs in the table above) read by a least-squares
  fit of a 1 kHz sine and an offset over either half of the record, 128 samples, in place of the whole
  record's DFT. The halves read 60.8 to 80.2 dB and 60.8 to 81.5 dB, and sample 1 read 65.2 and 60.8 dB
  where the whole record reads 82.8 dB. The held output of a mismatch sample wanders by tens of microvolts
  over a millisecond, which a half record does not average out, so the record stays at 1 ms.
- The ripple bench at looser settings. Against 65.4 to 65.7 dB at the settings used, reltol 2e-4 read
  55.2 dB on sample 1 and 72.1 dB on sample 3, reltol 5e-4 read 51.2 and 59.4 dB, trtol 30 read 54.5 dB
  and chgtol 1e-12 read 67.7 dB on sample 3. Only reltol 5e-4 was cheaper (25 %).

Mismatch samples read from later starts (ripple bench at tt, schematic, runs to 1.91 ms on the sign-off's decks on 2026-12-24, a
1 ms record from each start):

.. list-table::
   :header-rows: 1

   * - Sample
     - from 0.4 ms
     - from 0.5 ms
     - from 0.6 ms
     - from 0.9 ms
   * - 1
     - 65.76
     - 65.63
     - 65.64
     - 65.63
   * - 3
     - 65.63
     - 65.36
     - 65.30
     - 65.22
   * - 5
     - 75.52
     - 74.25
     - 74.12
     - 73.97
   * - 6
     - 70.24
     - 70.56
     - 69.83
     - 69.67
   * - 10
     - 66.90
     - 67.43
     - 67.47
     - 67.45

From 0.4 ms the samples read within 1.6 dB of their settled values, and the worst one (sample 3) 0.4 dB
high, against a tenth of its margin of 1.06 dB. Offsets agree within 0.002 mV. A reference run of sample 3
at reltol 1e-5 and trtol 7 read 69.5 dB from 0.3 ms, where the settings used read 65.7 dB, so the
settings used may read this sample low. That reading comes from one run at the shorter start and was not
followed further.
