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
- The kick at the start of each phase. The switches close long before the OTA can answer, so the step
  starts where charge sharing leaves the output. Cs steps the summing node, and the loads that the phase
  switches on arrive at 0 V, because each was reset the phase before. Those are Cc and the CMFB refresh
  capacitors on integrator1's output, Cfb on integrator2's as it transfers, and Cd, the next stage and the
  refresh capacitors as it holds. The OTA's own 20 pF a side, the sense capacitors and the wire keep their
  charge. In a transfer the output first jumps against its step, and in the hold it drops to some 0.83 of
  x2 before the OTA pulls it back. The loads are read from the netlists with the corner's MIM law.
- Cin's kick on the prefilter. Cin's left plate is reset to vcm in phase 2, so each phase 1 starts by
  drawing Cin u/2 a side from the prefilter's output, and the part of the prefilter's answer that is not
  linear in u is still there when p1e opens. The level that Cin holds is u + k3 u^3 + k5 u^5, with u the
  prefilter's linear output (section Where the third harmonic arises, below).
- Capacitor mismatch: each capacitor of each side gets a seeded relative error with the kit's MIM sigma for
  its total area. The differential channel sees the mean of the two sides.
- Sampled kT/C noise of Cin, Cfb, Cc and Cd (4 kT/C differential per capacitor per period, seeded), and the
  prefilter: each tone passes its measured complex response, and its output noise, folded by the clock, is
  added as a Gaussian sequence of that density.
- The OTAs' own noise at the summing node of each phase network that ends in a sample (s1, s2 and h2 of the
  difference equations). Its densities come from .noise of the noise bench's own OTA decks at the corner,
  folded by the clock and added as seeded Gaussian sequences, like the prefilter's. Every folded density
  lies on a grid spaced evenly on a log scale, because an even grid overstates the 1/f noise at the low end
  of the band.

The derivations of where the charge not transferred goes and where each step starts are a comment in
``sieve/model.py``. For integrator1 with nothing switched on, the start gives a jump of 1.36 times the step,
and the model bench's own 1 V step record at tt falls by 1.33 times. On the parameters of the runs below,
the kick makes the transfers' steps four to five times larger and gives the hold steps of up to 85 mV, so
every phase now slews. What is left at the end of a phase stays below 30 nV in the model, and THD and the
gain at 2 kHz don't move.

The model bench prints the in-band noise of the model with every source on (``noise_uvrms``, over 1024
cycles of the THD tone, which leaves about 1 % of scatter) beside the noise bench's estimate computed from
the same block runs (``noise_estimate_uvrms``). They agree to about 1 % in these runs of the model bench on
the schematic blocks (``signoff sim signoff/channel.toml model`` at each corner, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Corner
     - noise_uvrms, model
     - noise_estimate_uvrms
     - snr_db
   * - tt, 27 C, 1.8 V
     - 32.9
     - 33.2
     - 81.03
   * - ss_hot, 125 C, 1.62 V
     - 36.8
     - 37.2
     - 80.05

The model still takes integrator1's hold phase as settled, and leaves out the parasitic capacitance of the
summing nodes.

Parameters from block runs
--------------------------

The model bench runs these decks at the corner's process, supply and temperature, through the sign-off's
header and netlist, in about 4.5 minutes, most of it the kick's run:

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
   * - Cin's kick on the prefilter (k3, k5)
     - the prefilter driving integrator1's own input network on ideal phases, its summing nodes, feedback
       inputs and outputs on sources, at held source levels of 0 to 0.9 V differential, beside a second
       prefilter on Cin as a plain capacitor. The difference of the two at the end of phase 1 is fitted with
       odd powers (reltol 1e-5, about 4 minutes of CPU)
   * - Capacitors and their mismatch
     - read from the netlists with the MIM law of the corner, sigma from the kit's mismatch coefficient
   * - Loads on each output, and the part switched on as a phase starts
     - read from the netlists of the integrators, the channel, ota_folded and the next stage
   * - OTA noise at each summing node
     - .noise of ota_folded in each phase network, the noise bench's own decks

The kick's run adds about half an hour of CPU to a clean-clone run of ``.ci/run``, because the model's planted
fault reruns the model bench at every corner as well. The agreement bench builds its model without it, since at
its 50 mV tones the kick's error is about 1e-6 of the tone.

Figures
-------

From the clean-clone run of ``.ci/run`` on 2026-12-25 (commit 370123a), model with parameters from the
schematic blocks at each corner. THD is 1 kHz at 1 Vpp differential at the source EMF, SNR is over 20 Hz
to 4 kHz with the same tone and every noise source on, and the noise is the model's in the same band beside
the noise bench's estimate built from the same block runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA gain at 0 V, dB
     - OTA gain at 1.2 V out, dB
     - thd_db
     - snr_db
     - Noise, model, uVrms
     - Noise, estimate, uVrms
   * - tt
     - 81.4
     - 46.3
     - -114.3
     - 81.0
     - 32.9
     - 33.2
   * - ss_cold
     - 82.1
     - 40.5
     - -112.5
     - 82.5
     - 27.8
     - 28.1
   * - ss_hot
     - 79.3
     - 28.3
     - -95.5
     - 80.1
     - 36.8
     - 37.2
   * - ff_cold
     - 82.0
     - 75.3
     - -123.2
     - 81.9
     - 29.8
     - 30.1

The noise here is at each corner's own temperature. The sign-off's noise row is run at 125 C at every corner.

The thd_db column of that run predates Cin's kick in the model, and there the distortion came from the
OTAs' gain curve alone. Their gain falls fastest with swing at ss_hot, which was then the worst corner. At
1 Vpp the integrators swing about 0.5 V. Every phase slews, once the kick at the OTA's output is counted, but
what is left at the end of a phase stays far below a microvolt. The model's THD with Cin's kick is in the
section Where the third harmonic arises, below.

Agreement with the transistors
------------------------------

The ``agreement`` bench runs the transistor channel at its corner with tones of 50 mV peak differential at
2 and 4 kHz through 1 kohm a side, and reads both gains from 128 held samples from 0.5 ms, the shortest
coherent record that has settled (Simulation time and accuracy of the channel benches, section Agreement
record). It then builds the model from its own block runs at the same corner and runs the same two tones.
Both figures are magnitudes of model minus transistors. The 2 kHz row is the specification's (0.1 dB). The
4 kHz row (0.05 dB) is the project's, because the gain there moves 8.7 dB per unit of frequency over corner,
so 0.05 dB is a corner shift of 0.6 %, and a model with ideal OTAs would already pass at 2 kHz.

.. list-table:: Agreement bench, clean-clone run of 370123a, schematic channel
   :header-rows: 1

   * - Corner
     - 2 kHz, transistors
     - 2 kHz, model
     - gain_2k_error_db
     - 4 kHz, transistors
     - 4 kHz, model
     - gain_4k_error_db
     - Channel CPU, s
   * - tt
     - -0.2641
     - -0.2690
     - 0.0049
     - -3.0159
     - -3.0182
     - 0.0023
     - 188
   * - ss_cold
     - -0.2685
     - -0.2648
     - 0.0037
     - -3.0358
     - -3.0325
     - 0.0033
     - 170
   * - ss_hot
     - -0.2622
     - -0.2637
     - 0.0014
     - -3.0447
     - -3.0444
     - 0.0002
     - 185
   * - ff_cold
     - -0.2768
     - -0.2780
     - 0.0012
     - -3.0184
     - -3.0187
     - 0.0003
     - 546

The response bench of the same run, with five tones over a 1 ms record, read -0.2649, -0.2733, -0.2665
and -0.2866 dB at 2 kHz and -3.0111, -3.0378, -3.0423 and -3.0263 dB at 4 kHz. The two transistor benches
differ by up to 0.010 dB at 2 kHz (ff_cold). That is what trtol 15 and a different set of tones leave
between two readings of the same circuit, and it is larger than any difference between the model and the
agreement bench's own transistor run.

How far the curve may fall before THD reaches the limit was tried on the ss_cold parameters (model only).
With the same curve squeezed onto a narrower output range, THD stays at -105 dB on 80 % of the range,
-89 dB on 60 % and reaches -66 dB on 50 %, where the gain is down to 40 dB at 0.6 V of differential output.
The slew rates could fall to a twentieth before THD moved at all.

A slip that the model catches
-----------------------------

The planted circuit fault of the model is ``tests/faults/ncas_bias_triode_length.patch``. It writes the
triode device of ota_folded's NMOS cascode bias ten times long, as a dropped decimal point would. bias_nc
and the fold nodes rise, and the NMOS cascodes sit at the edge of saturation at the output common mode.
The OTA's DC sweep at ss_cold then gives 71 dB of gain at zero output, 53 dB at 0.2 V and 48 dB at 0.4 V,
where the design holds 82 dB out to 0.6 V. THD is the row that must fail.

.. list-table:: Model bench on the schematic with the slip, ``signoff sim signoff/channel.toml model`` at each corner
   :header-rows: 1

   * - Corner
     - thd_db with the slip
     - thd_db of the design
   * - tt
     - -56.8
     - -114.3
   * - ss_cold
     - -56.0
     - -112.5
   * - ss_hot
     - -53.0
     - -95.5
   * - ff_cold
     - -86.4
     - -123.2

The architecture's own example of such a slip, the PMOS cascode gates on bias_p in place of bias_pc, was
run first and moves too little for any row. It read -105.7 dB at ss_cold and -94.6 dB at ss_hot (design
-112.5 and -95.5 dB), because the cascodes stay saturated and the loads keep about 0.2 V over a 1 Vpp
signal, as a reading of the netlist predicts. Three other slips of ota_folded were run at ss_cold and missed
the limit as well: the load and cascode gate lines swapped (-88.6 dB), the NMOS cascodes a tenth as wide
(-95.5 dB), and the PMOS cascode bias's triode device ten times wide (-106 dB) or long (-110 dB).


THD from the transistors
------------------------

``make distortion`` runs the transistor channel at tt with the THD case's tone (1 kHz, 1 Vpp differential at
the source EMF, through 1 kohm a side) and reads the same harmonics, 2 to 10, from 1024 held samples (four
cycles) after 1.5 ms. The same make target runs the model bench beside it. It is not part of CI, because
the run takes about an hour of CPU at the tolerance it needs (the failure note on transistor THD at the
default tolerance).

.. list-table:: Schematic channel and model at tt, 2026-12-25
   :header-rows: 1

   * - Figure
     - Transistors, reltol 1e-4
     - Transistors, default reltol
     - Model
   * - thd_db
     - -93.3
     - -59.3
     - -114.3
   * - Record floor, dB
     - -113.8
     - -65.1
     - -193
   * - Gain at 1 kHz, dB
     - -0.0250
     - -0.0255
     - not printed

The transistors' harmonics are odd (third -95.0 dB, fifth -100.4 dB, seventh -102.5 dB, the even ones
below -134 dB), so the channel's halves are balanced, and they sit some 20 dB above the model's. The model's
prefilter is linear and its switches are ideal, and we expect the difference to lie there (the prefilter's
resistors and Miller OTA, the switches' charge), but the run was not split further. Both readings are far
inside the limit of -66 dB. The run at the default reltol is kept in the table as the failure that it was.

THD split by block
~~~~~~~~~~~~~~~~~~

The distortion bench now also saves the prefilter's output (up, un) and integrator1's (v1p, v1n), and reads
their harmonics at the same instants as the held output. ``make distortion_prefilter`` runs the prefilter alone,
loaded by plain capacitors of Cin's size, with the same tone at reltol 1e-4 and then 1e-5. Runs of 2026-12-25 on
the schematic (``make distortion CORNER=tt`` and ``CORNER=ss_hot`` beside each other, 4269 and 4019 s of CPU,
and ``make distortion_prefilter CORNER=tt``, 5 s):

.. list-table::
   :header-rows: 1

   * - Where
     - THD, tt
     - Third, tt
     - Fifth, tt
     - THD, ss_hot
     - Third, ss_hot
     - Fifth, ss_hot
   * - Prefilter alone, reltol 1e-4 and 1e-5
     - -123.0
     - -123.0
     - -152.0
     - not run
     - not run
     - not run
   * - Prefilter's output in the channel
     - -90.2
     - -90.7
     - -102.0
     - -95.6
     - -95.7
     - -113.0
   * - integrator1's output
     - -89.4
     - -89.5
     - -114.7
     - -90.3
     - -90.5
     - -105.7
   * - Channel output
     - -94.6
     - -94.9
     - -113.6
     - -91.0
     - -91.2
     - -104.7
   * - Model, channel output
     - -114.3
     -
     -
     - -95.5
     -
     -

The channel output reads -94.6 dB at tt where the run before the divider work read -93.3 dB (table above),
with integrator2's OTA now carrying its wiring. The prefilter alone is linear to -123 dB at both tolerances
(its resistors are linear in the kit's model, whose voltage coefficients are commented out), while at reltol
1e-4 its output in the channel carries a third harmonic of -90.7 dB at tt.

That reading did not hold at a tighter tolerance. ``make distortion_tight`` runs the same deck at reltol 1e-5
over the first cycle of the record (256 samples from 1.5 ms, 4281 s of CPU at tt, 2026-12-25), and the run at
1e-4 read over the same cycle gives the left column:

.. list-table::
   :header-rows: 1

   * - THD at tt, first cycle
     - reltol 1e-4
     - reltol 1e-5
     - Third harmonic, 1e-5
   * - Prefilter's output in the channel
     - -90.2
     - -98.2
     - -98.3
   * - integrator1's output
     - -89.3
     - -92.2
     - -92.2
   * - Channel output
     - -94.6
     - -93.8
     - -93.9

The channel output agrees within 0.8 dB, so its THD of about -94 dB is the circuit's. The two inner nodes do not
agree within 2 dB, so their readings at 1e-4 are partly the time step's, and the split is only settled at 1e-5.
There the prefilter's output carries a third harmonic of -98.3 dB, which the biquad passes at about -99.5 dB, and
integrator1's output -92.2 dB, so most of the output's third harmonic arises in the integrators, not in the
prefilter. At ss_hot integrator1's output carries more than the prefilter's at 1e-4 as well, and there the
integrators' OTAs, whose gain falls with swing, add a share that the model holds (-95.5 dB against -91.0 dB).

The prefilter's output at the end of phase 2 is not what integrator1 takes, though. Cin holds the level of
the end of phase 1, and the runs below show that this level carries most of the channel's third harmonic.

Where the third harmonic arises
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make thd-variants`` runs the distortion bench over the first cycle of its record at reltol 1e-4 with one part
of the channel replaced, one run a variant (``sieve/thd_variants.py``, outside CI). The stand-ins are:

- for an integrator's OTA, a linear one with the gain of the static curve at 0 V, the gm of one input device,
  its gate capacitance and the same band capacitors,
- for the integrators' switch_boot instances, resistors of 250 ohm that their phase turns on and off, with no
  charge or junctions,
- for the right-plate nfets, the same with 400 ohm,
- for the prefilter's load, plain capacitors of Cin's size, while a copy of the prefilter's output feeds
  integrator1 through 100 ohm.

Only the channel output is read, since the inner nodes need reltol 1e-5 (failure note on the inner nodes' THD
at reltol 1e-4). Runs of 2026-12-26 on the schematic (``make thd-variant-NAME CORNER=tt``, and
``CORNER=ss_hot`` where the table says so):

.. list-table::
   :header-rows: 1

   * - Variant
     - Replaced
     - THD, dB
     - Third, dB
     - Fifth, dB
     - CPU, s
   * - none (first cycle of ``make distortion``, 2026-12-25)
     - nothing
     - -94.6
     - -94.9
     - -115.9
     -
   * - fixed_switches
     - switch_boot in both integrators
     - -95.2
     - -96.7
     - -101.0
     - 1168
   * - ideal_plates
     - right-plate nfets in both integrators
     - -94.5
     - -94.9
     - -108.6
     - 1772
   * - linear_otas
     - both integrators' OTAs
     - -90.8
     - -90.8
     - -115.1
     - 1525
   * - buffered_prefilter
     - the prefilter's load
     - -98.9
     - -100.6
     - -108.4
     - 2102
   * - buffered_prefilter at ss_hot
     - the prefilter's load
     - -99.2
     - -100.4
     - -107.6
     - 2246

Neither the switches nor the OTAs of the integrators carry the third harmonic. With ideal switches it stays
within 2 dB, and with linear OTAs it grows by 4 dB. Freeing the prefilter of its switched load takes 5.7 dB off
it. ``make distortion-kick`` then runs the prefilter alone on integrator1's input network with the THD case's
tone and reads the level that Cin holds as p1e opens (``benches/distortion_kick.sp``, schematic, tt,
2026-12-26, 1258 s of CPU for both tolerances):

.. list-table::
   :header-rows: 1

   * - Prefilter on integrator1's input network, tt
     - reltol 1e-4
     - reltol 1e-5
   * - THD of the level Cin holds
     - -89.6
     - -91.6
   * - Third harmonic of the level Cin holds
     - -89.7
     - -91.6
   * - Third harmonic of the prefilter's output at the same instants
     - -92.6
     - -91.7
   * - Prefilter alone on plain capacitors (``make distortion_prefilter``, 2026-12-25)
     - -123.0
     - -123.0

So the mechanism is Cin's kick on the prefilter. Cin's left plate is reset to vcm in phase 2, and each phase 1
starts by drawing Cin u/2 a side from the prefilter's output through the 20 kohm isolation resistor, a pulse
of up to 12 uA at 1 Vpp. The Miller OTA is the one nonlinear part of the prefilter (its resistors and MIMs are
linear in the kit's models), and its answer to that pulse is not quite linear in u. The part that R2 and C2
pass into the filter's own capacitors relaxes with the prefilter's poles, some 14 us, so it is still there
when p1e opens, and the level that Cin holds carries a third harmonic 30 dB above the prefilter's own. The
biquad passes 3 kHz 1.2 dB below 1 kHz, which puts about -93 dB of third harmonic on the output. Read at the
end of phase 2, the prefilter's output has had another half period to relax, which is why the split by block
at reltol 1e-5 put less on it (-98.3 dB) than on integrator1's output.

The prefilter's memory of the kick lasts a few clock periods, so at 1 kHz the error follows the level of the
present sample, and the model takes it as a static odd curve of that level,

    u_s = u + k3 u^3 + k5 u^5,

with u the prefilter's linear output and u_s the level that Cin transfers (``model.kick_error``). The model
bench fits k3 and k5 at each corner from held levels (Parameters from block runs). The same curve gives the
third harmonic on Cin at the THD case's level (``prefilter_kick_hd3_db``), -92.5 dB at tt against -91.6 dB
from the tone at reltol 1e-5, so the static curve holds what the tone shows to 0.9 dB. The linear part of the
fit is a gain error of 4 to 7 parts in 1e5 (under 0.001 dB) and is left out, because the prefilter's measured
response carries the gain. With the kick the model's gain at 2 kHz at tt moved by 6e-6 dB. Runs of the model
bench with the kick on the schematic blocks (``signoff sim signoff/channel.toml model --corner CORNER``,
2026-12-26), beside the model without it (clean-clone run of 370123a) and the transistor channel on the
schematic (``make distortion`` and ``make distortion_tight``, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Corner
     - k3, 1/V^2
     - k5, 1/V^4
     - Third harmonic on Cin, dB
     - thd_db, model with the kick
     - thd_db, model without it
     - Transistor channel, dB
   * - tt
     - -3.93e-4
     - 4.7e-5
     - -92.5
     - -93.0
     - -114.3
     - -93.8 (reltol 1e-5), -94.6 (1e-4)
   * - ss_cold
     - -3.85e-4
     - -4.8e-5
     - -92.0
     - -92.4
     - -112.5
     - not run
   * - ss_hot
     - -4.10e-4
     - 1.20e-4
     - -92.6
     - -88.8
     - -95.5
     - -91.0 (1e-4)
   * - ff_cold
     - -3.56e-4
     - 6.2e-5
     - -93.6
     - -94.4
     - -123.2
     - not run

The model now reads within 0.8 dB of the transistor channel at tt at reltol 1e-5 (1.6 dB from the reading at
1e-4) and 2.2 dB above it at ss_hot, where the kick and the OTAs' gain curve add nearly in phase. ss_hot stays
the worst corner in the model, at -88.8 dB, 22.8 dB inside the limit, and the kick's share is much the same at
every corner.

What the model still leaves out is smaller. Without the kick the transistor channel reads -98.9 dB at tt and
-99.2 dB at ss_hot (buffered_prefilter), where the model without it reads -114.3 and -95.5 dB. So the
integrators add a third harmonic near -100 dB at both corners that the OTAs' static curve does not describe,
too little at tt and too much at ss_hot. At tt it is roughly opposite in phase to the kick's, because the
channel reads about 1.5 dB better than the kick alone would give (-92.8 dB, the tone's -91.6 dB on Cin less the
biquad's 1.2 dB at 3 kHz), and with linear OTAs it reads 4 dB worse. Which part of the integrators gives it is not split yet.

The kick is a weakness of the prefilter's drive, not of the integrators. At 1 Vpp, the largest level that the
datasheet gives for THD, it costs about 21 dB of THD at tt in the model (-93.0 dB against -114.3 dB without
it) and 6.7 dB at ss_hot (-88.8 dB against -95.5 dB), and every corner stays more than 22 dB inside the limit
of -66 dB. The Miller OTA's output stage carries 16.6 uA in its pull-up and 20.6 uA in its sink at tt
(``signoff sim signoff/channel.toml headroom_miller --corner tt``, which runs at 1.6 V, 2026-12-26), so the
pulse of 12 uA a side at 1 Vpp swings the pull-up over most of its current. The third harmonic grows with the
square of the level, and at the 1.8 Vpp end of the datasheet's THD plot, where the pulse (22 uA) is more than
the pull-up carries, the model gives -82.3 dB at tt against -95.5 dB without the kick. At ss_hot the OTAs'
gain curve sets the plot's top end as before (-65.3 dB at 1.6 Vpp, -65.9 dB without the kick). No limit
needs a change of circuit, and we leave the circuit as it is. Were THD near -100 dB ever asked for, the kick
could be made gentler by a larger isolation resistor, at the cost of Cin's settling, or the Miller OTA's
output stage could be given more current.
