Error model
===========

The error model runs the biquad's difference equations one clock period at a time, charge transfer by
charge transfer, with the errors that the transistors add and that a transfer function can't show. It lives
in ``sieve/model.py``, and ``sieve/model_bench.py`` feeds it from block simulations at the corner under test
(the sign-off's ``model`` bench). A THD run of one corner takes well under a second of Python, so the record
can be as long as the harmonics need, which a transistor transient can't afford.

What the model carries
----------------------

- Finite OTA gain and its change with swing. Each OTA is its static curve, the differential summing-node
  voltage that holds each differential output in DC. The frozen summing nodes of the equations then follow
  from the new output, so each step is an implicit equation, solved by Newton's method.
- Slewing and finite bandwidth in each phase network: a step larger than slew rate times time constant
  slews first, then settles exponentially, and what is left when the phase ends is charge not transferred.
  The derivation of where that charge goes is a comment in ``sieve/model.py``.
- Capacitor mismatch: each capacitor of each side gets a seeded relative error with the kit's MIM sigma for
  its total area. The differential channel sees the mean of the two sides.
- Sampled kT/C noise of Cin, Cfb, Cc and Cd (4 kT/C differential per capacitor per period, seeded), and the
  prefilter: each tone passes its measured complex response, and its output noise, folded by the clock, is
  added as a Gaussian sequence of that density.

It leaves out the kick of the capacitors switched onto an output at the start of a phase, so it
underestimates slewing, and the OTAs' own noise, so its SNR reads higher than the noise estimate of the
sign-off (which does carry them). Both are listed as open.

Parameters from block runs
--------------------------

The model bench runs these decks at the corner's process, supply and temperature, through the sign-off's
header and netlist, in about 25 s:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - OTA static curve
     - ota_folded in integrator1's transfer network, DC sweep of an output target with a servo on the summing
       nodes and a stiff common-mode servo (every network gives the same curve, since its capacitors are
       open at DC)
   * - Slew rate and time constant of each phase network
     - ota_folded in that network, a 1 V and a 10 mV step through the summing-node capacitance. The rate used
       is the one halfway to the final value, which the OTA holds, not the brief peak after the edge
   * - Time each phase leaves for settling
     - 1.83 us, the shortest phase of the clocks bench less the early phase's lead
   * - Prefilter response and noise
     - .ac and .noise of the prefilter with its 1 kohm source and integrator1's input as load
   * - Capacitors and their mismatch
     - read from the netlists with the MIM law of the corner, sigma from the kit's mismatch coefficient

Figures
-------

From the clean-clone run of ``.ci/run`` on 2026-12-25 (commit 8fbec9d), model with parameters from the
schematic blocks at each corner. THD is 1 kHz at 1 Vpp differential at the source EMF, SNR is over 20 Hz
to 4 kHz with the same tone, and the gain at 2 kHz is at 50 mV peak as in the response bench. The
transistor column is the response bench of the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA gain at 0 V, dB
     - OTA gain at 1.2 V out, dB
     - thd_db
     - snr_db
     - gain_2k_db, model
     - gain_2k_db, transistors
   * - tt
     - 81.4
     - 46.3
     - -114.3
     - 81.9
     - -0.2690
     - -0.2649
   * - ss_cold
     - 82.1
     - 40.5
     - -112.5
     - 83.2
     - -0.2648
     - -0.2733
   * - ss_hot
     - 79.3
     - 28.3
     - -95.5
     - 80.8
     - -0.2637
     - -0.2665
   * - ff_cold
     - 82.0
     - 75.3
     - -123.2
     - 82.7
     - -0.2780
     - -0.2866

The OTAs' gain falls fastest with swing at ss_hot, where THD is worst, 29 dB inside the limit of -66 dB.
At 1 Vpp the integrators swing about 0.5 V, and the steps of one period stay under the slew rate times the
time constant, so in this model the distortion comes from the gain curve alone. The model and the
transistors differ by 0.009 dB or less at 2 kHz, which the agreement bench, still to be built, will judge
on its own transistor runs. The THD from the transistors at tt has not been run yet.
