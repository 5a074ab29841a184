Supply ripple with mismatch
===========================

The channel is differential, so the 20 mV of 1 kHz ripple on vdd arrives as common mode, and what reaches the
differential output is set by the mismatch between the two halves. Without mismatch the four corners read
108 dB or more, which is the netlist's symmetry. With the kit's mismatch the ten samples at tt read 66.4 to
83.6 dB, and sample 10 alone misses the stretch goal of 70 dB (clean-clone run of commit 06d6dc3, schematic).
This note finds the path that carries sample 10's ripple.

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

Runs with ``make ripple-paths`` at tt on sample 10, schematic, reltol 1e-4 as in the ripple bench,
2026-12-25:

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

Which property of the phases carries it was settled by splitting clock_phases itself (a copy of it with some of
its devices on the clean supply, same devices in the same order, the same runs on 2026-12-25):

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

With the timing stages alone on the clean supply, sample 10 reads 82.9 dB, as with the whole generator there.
The ripple therefore reaches the output through the timing of the phase edges, which the delay lines set and
which moves with vdd, and not through the phases' swing, which works slightly against it. Within the timing
stages it is the part that every edge of a phase goes through, which sets the non-overlap gaps, and not the
lead of the early phases over the late ones. Two earlier splits
pointed the same way but were not clean:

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

The 22 runs took 570 to 994 s of CPU each, seven to eleven at a time. ``make ripple-paths`` runs them all, some four
hours of CPU. One more variant, which fed the next stage
a copy of sample rescaled to the clean amplitude, stopped with a time step too small at the clock's start. It
was dropped for the last row of the table, which asks the same question the other way round.

Not done yet
------------

The fix is still open. The edges' timing would have to become independent of vdd, for instance with delays set by
the bias current against a threshold that does not follow vdd, or the timing stages (some 30 small devices)
would need a supply of their own that is quiet at 1 kHz. The stages that matter are the input buffer, the NOR gates,
the first four delay stages and the early predrivers. How the gaps' movement with vdd (not measured) becomes
a differential error was not found, and a current-starved inverter would only halve the delay's
dependence on vdd, because its switching threshold still follows vdd. An RC filter in the generator's supply was ruled out on paper,
because a pole low enough to act at 1 kHz (some 1.6 ms) would also hold the generator off for milliseconds after
power-up and drop tens of millivolts across its resistor. No change was tried in the circuit, and the stretch
row on the samples stays missed (``signoff/pending``).
