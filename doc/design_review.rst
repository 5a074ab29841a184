Design review
=============

The plan was read against the specification by reviewers who had no part in it, each hunting one kind of
failure. They worked concrete cases by hand, and the two threshold findings were checked with single-device
DC runs of the kit models at ss, -40 C and 1.62 V. A second reading of the plan added R1 and R2. Each case
below is fixed in the design, and the last column names the bench or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 14 24 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Transmission gates on the signal side of the sampling capacitors at ss, 1.62 V, -40 C pass vcm +- 0.25 V
       (0.56 to 1.06 V). Both devices sit below threshold from about 0.8 to 1.05 V, and a 10/0.15 gate
       measured 111 kohm at 0.9 V, so a 3 pF sample keeps 0.4 % of its step after 1.85 us.
     - Breaks switch settling, and with it the corner, gain and THD rows at ss_cold.
     - Every switch with a terminal near mid-rail is the bootstrapped NMOS switch_boot.
     - settle bench at every corner; boot bench (on-resistance over 0.2 to 1.2 V)
   * - DR2
     - PMOS input pairs of the folded cascodes with their gates at 0.3 VDD (0.49 V). The PMOS threshold at ss,
       -40 C is 0.93 V at L = 0.15 um, so the tail has 0.07 V, and is in triode for longer pairs.
     - Breaks every integrator row at ss_cold.
     - vcmi = 0.15 VDD, pair at L of 0.5 um or less in an n-well tied to its source.
     - headroom_folded at ss_cold and 1.60 V (``make optable``)
   * - DR3
     - Ripple with mismatch at tt. vcm carries 10 mV of the ripple while the source stays at 0.9 V, so the
       prefilter's internal nodes carry 5 mV of common mode, and R2/R1 mismatch between the halves turns it
       into differential output: 25 uV rms with 0.35 um resistors, against 35.6 uV.
     - Breaks ripple rejection with mismatch.
     - R1, R2 and R3 are 2.85 um wide, in four segments a side placed p n n p p n n p.
     - ripple bench, ten seeds at tt
   * - DR4
     - Sampled OTA thermal noise is about 2 kT gamma beta / C_eff a phase whatever the gm, so the OTAs give
       21 to 30 uVrms, not 15, and the total is 37 to 42.5 uVrms.
     - Eats half the noise margin.
     - The noise estimate folds each OTA's noise per phase with that phase's feedback network and load.
       It found the OTAs far worse than the case, mostly 1/f and thermal noise of the folding sinks, so the
       sinks are degenerated, the pair is larger and each folded OTA carries 10 pF across its outputs.
     - noise bench, printing each contribution beside the total
   * - DR5
     - Capacitor-only nodes (summing nodes, CMFB node) sit near VSS in .op, so .ac measures a saturated OTA
       or stops on a singular matrix.
     - Makes the stability rows measure the wrong circuit.
     - Such nodes get their DC level in the loop benches through bench-only resistors of 1 Gohm or more.
       A bench whose output common mode is more than 50 mV from vcm prints no margin and fails.
     - loop_integrator1, loop_integrator2
   * - DR6
     - Integrator2 drives Cd and the 2 pF next stage while it holds (phase 2), so its margin is worst while it
       integrates, and its held output takes the largest kick in the biquad.
     - Settle and loop benches would miss the worst case.
     - Loop benches report the worse phase; the settle bench holds integrator2's output and the switched
       2 pF load in phase 2.
     - settle; loop_integrator2
   * - DR7
     - The Miller OTA's NMOS pair at ss, 1.62 V, -40 C has inputs near 0.86 V and needs 0.77 to 0.84 V, so
       15 to 85 mV are left across its tail.
     - Eats most of a margin.
     - Pair at L of 1 um or more, near weak inversion.
     - headroom_miller at ss_cold and 1.60 V (``make optable``)
   * - DR8
     - A 1.5 ms channel transient is 150k to 250k time points, and about 26 run in CI.
     - Could push CI past its aim.
     - Kept as a budget, measured on the first channel bench.
     - cpu_s printed by each channel bench; CI time in the README
   * - R1
     - With the chip powered and the source common mode still at 0 V, the Miller OTA's pair is off, the
       first-stage loads pull the PMOS output gates up and the sinks pull both outputs to 0 V. When the
       source rises to 0.9 V the pair's gates reach only 0.45 V, so the prefilter can stay dead.
     - Channel dead after a late source.
     - The CMFB of ota_miller drives the output sinks and turns them off when the output common mode is near
       ground, and a 3.6 uA pull-up at each output then lifts the outputs towards vcm while the source is
       still at 0 V.
     - startup bench at every corner
   * - R2
     - No row holds the corner frequency with the extracted integrator1. Wiring of 90 fF across each 3 pF Cfb
       would move the corner 1.5 % against 0.3 % budgeted, with DRC, LVS and the schematic row all clean.
     - Drawn block could ship outside the limit.
     - integrator1 is drawn, and its own sign-off runs the channel's response bench with the netlist
       extracted from the layout in place of the schematic, holding the corner within 3880 to 4120 Hz at
       every corner. The same sign-off runs the ripple bench at tt with the extracted block, because the
       corner row can't see unbalanced coupling onto the right plates and summing nodes.
     - corner_frequency_extracted at every corner; ripple_rejection_extracted and output_offset_extracted
       at tt
