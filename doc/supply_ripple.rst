Supply ripple with mismatch
===========================

The channel is differential, so the 20 mV of 1 kHz ripple on vdd arrives as common mode, and what reaches the
differential output is set by the mismatch between the two halves. Without mismatch the four corners read
108 dB or more, which is the netlist's symmetry. With the kit's mismatch, at the bench's tolerance of reltol 1e-5 and with the
prefilter's resistors as first drawn, sample 3 at tt read 69.0 dB, just under the stretch goal of 70 dB
(``signoff sim signoff/channel.toml ripple --corner tt --samples 10`` and ``make ripple-path-plain
RIPPLE_SEED=N``, schematic, 2026-12-26):

.. list-table::
   :header-rows: 1

   * - Sample
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 10
   * - rejection_db
     - 90.48
     - 75.75
     - 68.98
     - 78.17
     - 79.66
     - 71.01
     - 80.13

Sample 3's ripple came through vcm at the prefilter and the mismatch of its resistors, and resistors of four
times the area fixed it (last two sections). With them the worst of the ten samples is sample 3 at
75.6 dB (clean-clone run of commit 4a5b2a2).

The bench's tolerance
---------------------

Until 2026-12-26 the ripple bench ran at reltol 1e-4 with trtol 15, and read sample 10 at 66.4 dB. The
diagnostic runs below put that ripple on the timing of the phase edges, and no circuit mechanism could be found
that turns a few tenths of a nanosecond of edge timing into charge, because bottom-plate sampling forgets what
happens in a gap between phases. The same sample at tighter tolerances settled the question
(``make ripple-path-plain RIPPLE_OPTIONS=... RIPPLE_OUT=...``, tt, schematic, 2026-12-26):

.. list-table::
   :header-rows: 1

   * - Tolerances
     - rejection_db
     - Output, uV
     - offset_mv
     - CPU, s
   * - reltol 1e-4, trtol 15 (the bench before)
     - 66.41
     - 9.56
     - 1.3271
     - 630
   * - reltol 1e-4, trtol 7
     - 78.36
     - 2.42
     - 1.3414
     - 703
   * - reltol 1e-5, trtol 15 (the bench now)
     - 80.26
     - 1.94
     - 1.3384
     - 1054
   * - reltol 1e-5, trtol 7
     - 80.13
     - 1.97
     - 1.3385
     - 1080
   * - reltol 2e-6, trtol 7
     - 80.31
     - 1.93
     - 1.3388
     - 1963

With clock_phases' common timing stages on the clean supply, the run at reltol 1e-5 and trtol 7 reads
79.85 dB (2.03 uV), against 80.13 dB for the plain sample at the same settings, so the timing path carries
nothing. The phase edges move with vdd by about 0.3 ns for 20 mV (a transient of clock_phases with its bench
load at 1.78, 1.80 and 1.82 V), and the time step, which each edge cuts short, moves with them. At trtol 15 and
reltol 1e-4 the truncation error left in each period differs between the two halves of a mismatch sample, and
its 1 kHz part read as ripple. The bench now runs at reltol 1e-5 with trtol 15, which reads sample 10 within
0.1 dB of the run at 2e-6, at 1.7 times the CPU (failure note on the worst sample's ripple).

Diagnostic runs
---------------

``make ripple-paths`` runs the ripple bench on one mismatch sample (``RIPPLE_SEED``, 10 by default) once for
each way of taking one path away (``sieve/ripple_paths.py``). The channel's top level is copied with a port for
the bench's clean supply (``vdd_dc``, the supply before the ripple source), and each variant moves one group of
pins:

- to a copy of vcm or vcmi less its share of the ripple (``v(vcm) - 0.5 (v(vdd) - v(vdd_dc))``), at the
  prefilter or at both integrators;
- to the clean supply, for the clock generator, the prefilter's OTA, the bias mirror, the integrators' OTAs, or
  the integrators' switches and bootstraps.

Every copy keeps its devices in their order, so the sample draws the same mismatch. The plain copy reads the
sign-off's own figures for sample 10 to every printed digit (66.408 dB, 1.3271 mV), and so does a copy with an
extra source connected to nothing, so the runs are deterministic and the copy itself changes nothing. Each run
also prints the output's 1 kHz phasor against the ripple's, so that the part that a variant removes is the
plain run's phasor less its own.

Runs with ``make ripple-paths`` at tt on sample 10, schematic, at the bench's tolerances then (reltol 1e-4,
trtol 15), 2026-12-25:

.. list-table::
   :header-rows: 1

   * - Path taken away
     - rejection_db
     - Output, uV
     - Part removed, uV (real, imaginary)
     - Size, uV
   * - none (plain)
     - 66.41
     - 9.56
     - -
     - -
   * - vcm at the prefilter
     - 63.46
     - 13.42
     - -3.52, +1.61
     - 3.87
   * - vcm at both integrators
     - 64.99
     - 11.26
     - +1.07, +3.89
     - 4.03
   * - vcmi at both integrators
     - 65.54
     - 10.57
     - -0.92, +0.43
     - 1.01
   * - clock generator on the clean supply
     - 81.35
     - 1.71
     - +9.94, -5.25
     - 11.24
   * - prefilter's OTA on the clean supply
     - 65.82
     - 10.23
     - -0.79, -0.06
     - 0.79
   * - bias mirror on the clean supply
     - 66.24
     - 9.75
     - -0.12, +0.16
     - 0.20
   * - integrators' OTAs on the clean supply
     - 66.54
     - 9.42
     - +0.11, -0.10
     - 0.15
   * - integrators' switches and bootstraps on the clean supply
     - 66.31
     - 9.67
     - +0.02, +0.26
     - 0.26
   * - clock generator on the clean supply, the bench's next stage sampled with the rippling amplitude
     - 82.58
     - 1.49
     - +9.73, -5.17
     - 11.02

The plan's budget named the prefilter's R2/R1 path and the OTAs' and bootstraps' mismatch. Neither carries
sample 10's ripple. The two vcm paths are about 4 uV each, in different phases, and they partly cancel the
rest, so that freeing vcm at either place makes the output larger. The OTAs' supplies, the bias mirror and the
bootstraps' own supply carry under 1 uV each. The path is the clock generator's supply: with clock_phases alone
on the clean supply, sample 10 reads 81.3 dB. The bench's next stage samples with the phase `sample`, but giving
it back the rippling amplitude changed nothing (82.6 dB), so the path lies in the channel's own switches.

Which property of the phases carries it was split further in clock_phases itself (a copy of it with some of
its devices on the clean supply, same devices in the same order, the same tolerances, 2026-12-25 and the last
five rows 2026-12-26):

.. list-table::
   :header-rows: 1

   * - On the clean supply
     - rejection_db
     - Output, uV
     - Part removed, uV (real, imaginary)
     - Size, uV
   * - the eight output drivers (the phases' swing)
     - 63.79
     - 12.93
     - -3.00, +1.54
     - 3.37
   * - everything before them (input buffer, NOR gates, delay lines, predrivers: the timing of the edges)
     - 82.88
     - 1.44
     - +9.73, -4.91
     - 10.90
   * - what every edge of a phase goes through (input buffer, NOR gate, delay stages 1 to 4, early predrivers)
     - 82.93
     - 1.43
     - +9.70, -5.05
     - 10.94
   * - what the late edges add (delay stages 5 and 6, late predrivers)
     - 66.25
     - 9.74
     - -0.25, -0.10
     - 0.27
   * - the early predrivers alone
     - 65.51
     - 10.60
     - -0.85, +0.60
     - 1.04
   * - the delay path alone (input buffer, NOR gates, delay stages 1 to 4)
     - 76.09
     - 3.14
     - +10.92, -6.47
     - 12.69
   * - phase 1's own chain alone (its NOR gate, delay stages 1 to 4, early predrivers)
     - 76.80
     - 2.89
     - +10.68, -6.38
     - 12.45
   * - phase 2's own chain alone
     - 66.33
     - 9.65
     - +0.12, +0.36
     - 0.38
   * - the early phases' output drivers alone
     - 63.89
     - 12.79
     - -2.75, +1.68
     - 3.22

At these tolerances the splits narrowed the ripple down to phase 1's own NOR gate and first four delay
stages, which set the time from phase 2's falling edge to the rise of p1e, and nothing else that depends on it
alone. No mechanism in the channel could be named for that interval, and the runs at reltol 1e-5 (section
above) show why: the path was the time step's, and at reltol 1e-5 the common timing stages on the clean supply remove nothing. The rows are
kept as the record of how the bench misled the search. Two earlier splits pointed the same way but were not
clean:

- Phases from a second clock_phases on the clean supply, placed at the end of the deck so that the sample's draw
  is kept, into integrator1 alone, integrator2 alone, the early phases alone or the main phases alone. The parts
  removed (8.1, 23.0, 5.0 and 20.5 uV) do not add up to the 11.2 uV of the whole generator. The second generator
  carries none of the channel's wiring loads, so its edges are not timed like the first one's, and the skew
  between phases from two generators brings its own error.
- The same phases, edge for edge, rescaled from vdd to the clean supply by a behavioural source, so that only
  their amplitude loses the ripple. For both integrators that removed -5.39 + 3.72j uV (6.6 uV), against the
  whole generator's +9.94 - 5.25j, and the two integrators add up (-3.30 + 2.42j and -3.44 + 2.34j). The
  amplitude alone therefore works against the rest, and most of the generator's part would be the timing of
  its edges, which moves with vdd. The sources also take the integrators' load off the generator, which
  changes its edges, so this reading is a lead, not a result.

The 27 runs took 570 to 994 s of CPU each, five to eleven at a time. ``make ripple-paths`` runs them all at the
bench's present tolerances, some seven hours of CPU. One more variant, which fed the next stage
a copy of sample rescaled to the clean amplitude, stopped with a time step too small at the clock's start. It
was dropped for the last row of the table, which asks the same question the other way round.

Sample 3 at reltol 1e-5
-----------------------

The same split of sample 3 at the bench's tolerance now (``make ripple-path-VARIANT RIPPLE_SEED=3``, tt,
schematic, 2026-12-26, four runs at a time beside other work, 2033 to 2080 s of CPU each):

.. list-table::
   :header-rows: 1

   * - Path taken away
     - rejection_db
     - Output, uV
     - Part removed, uV (real, imaginary)
     - Size, uV
   * - none (plain)
     - 68.98
     - 7.11
     - -
     - -
   * - vcm at the prefilter
     - 85.22
     - 1.10
     - -7.40, +3.48
     - 8.18
   * - vcm at both integrators
     - 67.96
     - 8.00
     - +0.69, -0.62
     - 0.93
   * - clock generator on the clean supply
     - 68.88
     - 7.19
     - +0.10, +0.03
     - 0.10
   * - the source's common mode moving with vcm (no common-mode current in the prefilter's resistors)
     - 87.66
     - 0.83
     - -7.20, +3.30
     - 7.92

vcm's ripple at the prefilter carries all of sample 3's ripple and a little more, which the integrators' own
path partly cancels. This is the path that the plan's budget named. The prefilter's output common mode
follows vcm, 10 mV of ripple, while the source holds its own common mode at 0.9 V, so a common-mode current of
about 25 nA flows through R1 and R3 of each half, and the mismatch between the halves' resistors turns it into
a differential voltage at the junctions, which the filter passes to its output. The kit draws the body of a
high_po resistor with a relative sigma of 2.06 % over the square root of its area in square microns, about
0.03 % for each resistor of four segments here.
The last row settles it: with the source's common mode moving with vcm, the prefilter's OTA still sees all of
vcm's ripple but its resistors carry no common-mode current, and the ripple is gone. The resistors' mismatch is
the path, not the OTA.

The fix
-------

The conversion is the common-mode ripple times the relative mismatch of the halves' resistors, whatever their
value, so it falls only with their area. The first attempt made every segment of R1, R2 and R3 5.7 um wide
and twice as long (871.11 and 875.48 um, which keep each resistance within 0.01 % at tt), four times the area,
which halves the mismatch. The kit scales each device's draw by its area, so sample 3 keeps its draw at half
the size, and the prefilter's part of its ripple should halve. It did (``make ripple-path-plain
RIPPLE_SEED=3`` on the changed netlist, tt, schematic, 2026-12-26, 1024 s of CPU):

.. list-table::
   :header-rows: 1

   * - Sample 3
     - rejection_db
     - Output, uV
     - Output, uV (real, imaginary)
   * - resistors 2.85 um wide
     - 68.98
     - 7.11
     - -6.53, +2.81
   * - resistors 5.7 um wide
     - 75.61
     - 3.32
     - -3.08, +1.23

Half the prefilter's part predicts -2.83 + 1.07j uV, within 0.3 uV of the run. The prefilter's own rows
moved little (``signoff sim signoff/channel.toml prefilter loop_prefilter`` at the four corners, same day):
attenuation at 256 kHz 42.91 dB at ff_cold, droop at 4 kHz -0.011 dB at tt, phase margins 72.25 and 81.16
degrees at ff_cold. The resistors' body grows from 30,000 to 119,000 um2, which the datasheet's area estimate
carries. In the clean-clone run of ``.ci/run`` of this change (commit 4a5b2a2, 2026-12-26, schematic,
reltol 1e-5) the ten samples at tt read as follows, the worst sample 3 at 75.6 dB, so every sample
meets the stretch goal of 70 dB:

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
   * - rejection_db
     - 100.04
     - 77.60
     - 75.61
     - 79.20
     - 81.03
     - 77.50
     - 88.89
     - 83.76
     - 75.89
     - 87.70
