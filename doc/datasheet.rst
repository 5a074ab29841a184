baffle-sieve datasheet
======================

baffle-sieve is a fully differential switched-capacitor low-pass channel for SKY130 at 1.8 V. A second-order
Butterworth biquad with unity passband gain and a -3 dB corner of 4 kHz is set by capacitor ratios and a
256 kHz clock. An untuned second-order Butterworth active-RC prefilter at 16 kHz in front of it removes what
would alias around the clock. It is meant for the acoustic and vibration input of an industrial
condition-monitoring chip, where a busy digital core shares the supply, so every signal is differential and
supply ripple arrives as common mode.

Features
--------

- -3 dB corner 4 kHz within 0.4 % over process, supply and temperature, set by capacitor ratios
- Prefilter loss of more than 40 dB at the clock frequency, droop under 0.04 dB at 4 kHz
- Output noise under 40 uVrms (20 Hz to 4 kHz, 125 C), THD under -89 dB at 1 Vpp (error model)
- Supply ripple rejection above 75 dB over ten mismatch samples at tt. At ss_cold a mismatch sample falls below 75 dB.
- A second corner of 2 kHz by a select input, with the clock divided from a 1.024 MHz master clock
- 0.46 mW from 1.8 V with the clock running
- Single supply 1.62 to 1.98 V, -40 to 125 C, no trim

Block diagram
-------------

::

            1 kohm   +-------------+   +--------------+   +--------------+
 inp/inn ---/\/\/----| prefilter   |-->| integrator1  |-->| integrator2  |---> outp/outn
  (source)           | MFB, 16 kHz |   | Cin Cfb CI1  |   | Cc  Cd  CI2  |     2 pF per side
                     | ota_miller  |   | ota_folded   |   | ota_folded   |     (next stage)
                     +-------------+   +--------------+   +--------------+
                                              ^  Cfb samples outp/outn |
                                              +------------------------+
 clk ----> clock_phases ----> p1 p1e p2 p2e and complements; p2 leaves as `sample`
 ibias --> bias_tree -------> 10 uA to each OTA, vcm (VDD/2), vcmi (0.15 VDD)

The prefilter is a multiple-feedback stage around a two-stage Miller OTA. The biquad is two
parasitic-insensitive integrators with bottom-plate sampling, each around a folded-cascode OTA with
switched-capacitor common-mode feedback. Integrator1 samples in phase 1 and integrates in phase 2,
integrator2 the other way round, so each samples the other's output while it is settled. The output is
updated in phase 1 and held in phase 2, and the next stage samples it in phase 2, timed by `sample`.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - input
     - differential input, 0.9 V common mode, from a source of 1 kohm a side
   * - outp, outn
     - output
     - differential output, valid in phase 2, common mode VDD/2, for 2 pF a side
   * - clk
     - input
     - 256 kHz clock, 50 % duty, 0 to VDD
   * - sample
     - output
     - phase 2, for the next stage's sampling switch
   * - ibias
     - input
     - 10 uA drawn out of the pin by an external sink
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, vdd to vss
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Clock frequency (the corner scales with it)
     -
     - 256
     -
     - kHz
   * - Bias current into the external sink
     -
     - 10
     -
     - uA
   * - Source resistance, each side
     -
     - 1
     -
     - kohm
   * - Input common mode
     -
     - 0.9
     -
     - V
   * - Input signal, differential, for the THD figure
     -
     -
     - 1
     - Vpp
   * - Load, each output
     -
     - 2
     -
     - pF

The sign-off's corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_cold
(1.98 V, -40 C), with the kit's resistor and capacitor corners high at ss and low at ff. The noise rows run at 125 C at
every corner, and the crossings of the ranges were run once outside CI (crossing notes).

Electrical characteristics
--------------------------

.. include:: datasheet_characteristics.rst

Source says where a figure comes from. Schematic figures are transistor simulations of the whole channel
with estimated wire loads. Extracted figures have integrator1 drawn and extracted (C only) in the channel.
Model figures come from the error model with its parameters from block simulations at the same corner. The
output noise is an estimate, because ngspice has no periodic noise analysis: .noise of the prefilter and
the OTAs in each phase network, plus the computed kT/C of every switched capacitor.

Offsets are untrimmed, and there is no trim. The output offset comes from capacitor and transistor
mismatch in the biquad and the prefilter, and is read as the mean differential output in the ripple runs.

Typical performance
-------------------

The plots are made by ``make datasheet`` (``sieve/datasheet.py``) from the same run as the table.

.. image:: datasheet_response.png

The model's response at each corner, with the transistor channel's gains from the response bench as dots.
The lower plot is each less the ideal H(z) of the design capacitors. The spread of a few hundredths of a dB
below 3 kHz is the prefilter's gain at each corner.

.. image:: datasheet_prefilter.png

The prefilter's response from .ac of the transistors at each corner, with its loss at the clock frequency
as dots. Its corner moves with the RC spread of the kit's resistor and MIM corners, and ff_cold, with both
low, keeps the least loss (42.8 dB).

.. image:: datasheet_noise.png

Output noise by source from the noise estimate at 125 C. At ff_cold, the worst corner, the kT/C of the four
sampling capacitors gives half of the noise power, the prefilter a fifth and the OTAs the rest.

.. image:: datasheet_thd.png

THD against input level from the error model, which now holds Cin's kick on the prefilter (clean-clone
run of commit 4a5b2a2, model with parameters from the schematic blocks). At 1 Vpp the model reads -94.2 dB at
tt and -89.5 dB at ss_hot, the worst corner, 23 dB inside the limit. The transistor channel at tt reads -94 dB
at 1 Vpp (``make distortion`` and ``make distortion_tight``, schematic, reltol 1e-4 and 1e-5, 2026-12-25) and
-91.0 dB at ss_hot (error model notes, section Where the third harmonic arises). The model's SNR with that tone, over 20 Hz
to 4 kHz, is 80.1 to 82.5 dB over the corners.

.. image:: datasheet_ripple_seeds.png

Supply ripple rejection over the ten mismatch samples at tt (clean-clone run of commit 4a5b2a2, reltol 1e-5).
The worst, sample 3, gives 75.6 dB, so every sample meets 55 dB and the stretch goal of 70 dB. Without
mismatch the two halves cancel the ripple to the simulator's accuracy (112 dB or more at the four corners). That figure is the symmetry of the
netlist, not a rejection, and the table marks its line as such, because the rejection of a real part is set
by capacitor and transistor mismatch.

.. image:: integrator1_layout.png

integrator1 as drawn: the common-centroid capacitor array in the middle, the switch column on its input
side and the OTA with its CMFB on the other.

What changed from the classic voice-band channel
------------------------------------------------

The architecture is the classic voice-band one, carried to a single 1.8 V supply.

- The switches beside mid-rail are bootstrapped NMOS switches (``switch_boot``). At ss, 1.62 V and -40 C
  both devices of a transmission gate sit below threshold from about 0.8 to 1.05 V.
- The folded-cascode OTAs have PMOS input pairs in their own n-well, with the integrators' summing nodes
  at 0.15 VDD, because the PMOS threshold at ss and -40 C leaves no room for a tail at 0.3 VDD.
- The sampling capacitors are sized from kT/C at 125 C (Cin = Cfb = 3 pF, Cc = Cd = 2 pF), where a
  voice-band channel at 5 V could size them for matching alone.
- The prefilter resistors are 5.7 um wide, four times the area that their values need, and interleaved
  across the halves, so that the common-mode ripple on vcm is not turned into differential output by their
  mismatch.
- The channel is differential end to end, so that supply ripple from the digital core arrives as common
  mode.

Programmable clock
------------------

The later version takes a 1.024 MHz master clock and divides it in ``clock_divider``, a small block of the
kit's standard cells in front of clock_phases. The select sets the clock and with it the corner.

.. list-table::
   :header-rows: 1

   * - slow
     - Channel clock
     - Corner
   * - 0
     - 256 kHz
     - 4 kHz, the table above
   * - 1
     - 128 kHz
     - 2 kHz, the table below

With the divider acting as logic and its output cell as transistors (clock divider notes), the 2 kHz setting
reads as follows after a change of select from the 4 kHz setting (the clean-clone run of ``.ci/run`` of
2026-12-25, commit 06d6dc3, schematic). The corner must lie within 1940 to 2060 Hz, and the
gain at 1 kHz within 0.2 dB of the design's -0.264 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - -3 dB corner
     - Gain at 1 kHz
     - Shortest phase across the change
   * - tt
     - 1999 Hz
     - -0.27 dB
     - 1.931 us
   * - ss_cold
     - 2000 Hz
     - -0.27 dB
     - 1.931 us
   * - ss_hot
     - 2001 Hz
     - -0.27 dB
     - 1.925 us
   * - ff_cold
     - 1997 Hz
     - -0.28 dB
     - 1.936 us

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - master
     - input
     - 1.024 MHz master clock, in place of ``clk``
   * - reset
     - input
     - synchronous reset of the divider, active high, on the master clock
   * - slow
     - input
     - setting, from a register on the master clock

A change of ``slow`` takes effect at the end of the output period under way, so every phase keeps at least
the fast setting's length. A reset ends a high half at once, so it is meant for start-up. At the 2 kHz
setting the prefilter, which stays at 16 kHz, keeps at least 30.9 dB of loss at the 128 kHz clock (ff_cold,
prefilter bench). The divider routes in 224 um2 of cells with 0.16 ns of hold slack at the fast corner and
490 ns of setup slack at the slow one (clock divider notes). At every corner the channel received exactly the
sampling edges that the settings give.

Area and power
--------------

integrator1 is drawn and measures 227,523 um2, with 57,000 um2 of MIM capacitors in it. The other blocks are
not drawn yet. Their netlists hold about 99,000 um2 of MIM (prefilter 61,000, integrator2 27,000, bias
11,000) and 119,000 um2 of high_po resistor body in the prefilter, whose resistors are four times the area
that their values need so that their mismatch turns less of vcm's ripple into output. Packed as densely as
integrator1, that is an estimate of about 0.94 mm2 for the whole channel.

The power figure is the supply charge of the whole channel over whole clock periods, with the next stage on
its own supply.
