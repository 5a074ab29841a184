Design review
=============

The plan was read against the specification by reviewers who had no part in it, each hunting one kind of
failure. They worked concrete cases by hand, and the two threshold findings were checked with single-device
DC runs of the kit models at ss, -40 C and 1.62 V. A second reading of the plan added R1 and R2, and a third,
with the channel signed off, added S1 to S4. Each case below is fixed in the design or in the plan, and the
last column names the bench, test or run that covers it, or says that it is not built yet.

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
     - R1, R2 and R3 are 5.7 um wide, in four segments a side placed p n n p p n n p. At 2.85 um wide this
       path still gave sample 3 its 69.0 dB (supply ripple notes).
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
   * - S1
     - The plan offered to reset the left plates to each other in place of vcm. That reset is what brings each
       summing node's common mode back to vcmi: 6 pF of Cin and Cfb against 49.8 pF restores 12 % a period,
       while shorted plates leave only their few femtofarads to ground, about 0.27 % a period. After start-up
       the summing nodes would sit near 0.8 V for some 460 periods, with the PMOS pair off at ss_cold and
       1.62 V.
     - Channel dead for a long start, or at ss_cold.
     - The left plates keep their reset to vcm. Where vcm's ripple is the mismatch ripple's path, the fix is a
       quieter reference, not another reset.
     - startup bench and every channel row at every corner, with the reset to vcm as drawn; the ripple
       diagnostic runs (``make ripple-paths``, supply ripple notes), in which vcm's reset is not the larger
       path of any sample split so far
   * - S2
     - Co-simulating the divider, an adc_bridge with in_low below in_high hands Icarus an unknown on every slow
       edge of the master clock, and the kit's flip-flop model then stays at x. The dac_bridge's default high
       level is 1 V. The divided clock would never reach clock_phases.
     - No channel run with the divider acting.
     - The master clock, reset and select are generated on the digital side (``tb/divider_cosim.sv``), the
       bridge's high level is the corner's vdd, and the bench fails if the divided clock stays between a
       quarter and three quarters of vdd for more than 5 ns after reset.
     - divider_channel at every corner (corner_frequency_2k, gain_1k_2k_setting, divider_phase,
       divider_sampling_edges)
   * - S3
     - CI cost 262 to 321.5 CPU-min, over the 240 that 120 min on two cores allows, and the divider's bench
       adds four channel runs.
     - CI may not land on a small machine.
     - CI is held to a budget of 200 CPU-min, cut first where the time goes, each cut with a comparison run.
       The divider bench runs the 4 kHz setting for nine periods only.
     - CI time and CPU-min in the README and the simulation time notes. The budget is missed, and ci_time
       stands in ``signoff/pending`` with its figure.
   * - S4
     - The plan put the mismatch ripple on vcm and vcmi through the capacitors, at about 10 uV. The left plate
       sees only vcm's change over half a period and the right plate about 1.2 mV, so with 0.1 % mismatch the
       capacitors give about 2 uV, and a run with vcm free of ripple everywhere also frees the prefilter's
       R2/R1 path, so it can't tell the two apart.
     - The fix for ripple with mismatch could go to the wrong path.
     - Two diagnostic runs of the worst sample, with vcm free of ripple at the prefilter only and at the biquad
       only, before anything is changed.
     - the ripple diagnostic runs (``make ripple-paths``, supply ripple notes). At reltol 1e-4 they put sample
       10's ripple on the timing of the phase edges, which turned out to be the time step's: at reltol 1e-5,
       the ripple bench's tolerance now, sample 10 reads 80.1 dB and the timing path carries nothing. Sample 3
       read 69.0 dB at reltol 1e-5, and its ripple came through vcm at the prefilter and the mismatch of its
       resistors, the path that the plan named. Resistors of four times the area lift it to 75.6 dB,
       and the ten samples' worst is sample 3 at 75.6 dB in the clean-clone run of commit
       4a5b2a2, so ripple_rejection_mismatch_stretch is met.
