Crossing corners
================

The channel is signed off at tt, ss_cold, ss_hot and ff_cold. The specification's ranges also allow corners that cross those: slow transistors when cold with typical passives, fast transistors when hot at the lowest supply, and each transistor extreme against the opposite passives. Each block's shortest testbench is run once at each of these crossings, outside CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - Supply
     - Resistors and capacitors
   * - x_ss_cold
     - ss
     - -40 C
     - 1.62 V
     - typical
   * - x_ff_hot_low
     - ff
     - 125 C
     - 1.62 V
     - typical
   * - x_ss_rc_low
     - ss
     - -40 C
     - 1.62 V
     - low
   * - x_ff_rc_high
     - ff
     - 125 C
     - 1.62 V
     - high

Results
-------

The figures come from ``crossings/run.sh`` (``make crossings``), whose runs started from 2026-12-24 17:37 to 2026-12-24 18:03 UTC. It runs ``signoff sim`` on the configuration ``crossings/crossings.toml``, which takes every testbench and row of the channel's sign-off configuration and adds the corners above. Every figure is from the schematic netlists of the cells, and signoff judges it against the limit of its row. A figure in bold misses that limit. A row that the sign-off holds at fewer corners names them in brackets, and is judged here all the same.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Row
     - Limit
     - x_ss_cold
     - x_ff_hot_low
     - x_ss_rc_low
     - x_ff_rc_high
   * - clocks
     - clock_gap
     - at least 5 ns
     - 19.17 met
     - 16.46 met
     - 19.06 met
     - 16.53 met
   * - clocks
     - clock_lead
     - at least 2 ns
     - 10.26 met
     - 9.1 met
     - 10.27 met
     - 9.09 met
   * - clocks
     - clock_phase
     - at least 1.85 us
     - 1.923 met
     - 1.927 met
     - 1.923 met
     - 1.927 met
   * - boot
     - switch_on_resistance
     - at most 500 ohm
     - 257.4 met
     - 399 met
     - 272.6 met
     - 379.7 met
   * - prefilter
     - prefilter_attenuation
     - at least 40 dB
     - 47.47 met
     - 48.89 met
     - 42.66 met
     - 53.01 met
   * - prefilter
     - prefilter_droop
     - -0.1 to 0.1 dB
     - 0.003895 met
     - 0.007838 met
     - -0.002149 met
     - 0.03723 met
   * - loop_prefilter
     - prefilter_stability
     - at least 60 deg
     - 75.59 met
     - 77.81 met
     - 69.76 met
     - 84.36 met
   * - loop_prefilter
     - prefilter_cm_stability
     - at least 45 deg
     - 81.27 met
     - 85.62 met
     - 81.7 met
     - 85.82 met
   * - headroom_miller
     - headroom_miller (ss_cold)
     - at least 50 mV at 1.6 V
     - 94.1 met
     - 187.3 met
     - 94.13 met
     - 187.3 met
   * - loop_integrator1
     - integrator1_stability
     - at least 60 deg
     - 87.47 met
     - 87.84 met
     - 87.16 met
     - 88.06 met
   * - loop_integrator1
     - integrator1_cm_stability
     - at least 45 deg
     - 53.84 met
     - 54.52 met
     - 52.53 met
     - 55.38 met
   * - headroom_folded
     - headroom_folded (ss_cold)
     - at least 50 mV at 1.6 V
     - 125 met
     - 158.9 met
     - 125 met
     - 158.9 met
   * - loop_integrator2
     - integrator2_stability
     - at least 60 deg
     - 88.27 met
     - 89.26 met
     - 87.98 met
     - 89.44 met
   * - loop_integrator2
     - integrator2_cm_stability
     - at least 45 deg
     - 86.29 met
     - 93.8 met
     - 86.35 met
     - 94.05 met
   * - startup
     - startup_common_mode
     - at most 50 mV
     - 8.487 met
     - 6.98 met
     - 8.444 met
     - 7.002 met
   * - startup
     - startup_gain
     - -0.1 to 0.1 dB
     - -0.009462 met
     - -0.006545 met
     - -0.01965 met
     - 0.0004673 met
   * - settle
     - switch_settling
     - at most 0.05 %
     - 0.0123 met
     - **0.1418 missed**
     - 0.01445 met
     - **0.1237 missed**
   * - response
     - corner_frequency
     - 3880 to 4120 Hz
     - 3994 met
     - 3993 met
     - 3994 met
     - 3982 met
   * - response
     - gain_2k_typical (tt)
     - -0.464 to -0.064 dB
     - -0.2769 met
     - -0.2755 met
     - -0.2845 met
     - -0.2695 met
   * - response
     - gain_2k
     - -0.464 to -0.064 dB
     - -0.2769 met
     - -0.2755 met
     - -0.2845 met
     - -0.2695 met
   * - response
     - power (tt)
     - at most 0.9 mW
     - 0.3928 met
     - 0.4155 met
     - 0.3977 met
     - 0.4124 met

Misses and failed runs
----------------------

- switch_settling at x_ff_hot_low: 0.1418 %, missed (limit at most 0.05 %)
- switch_settling at x_ff_rc_high: 0.1237 %, missed (limit at most 0.05 %)

The rows of the testbenches ripple, noise, model, agreement are not run at the crossings.

Settling at ff and 125 C
------------------------

Both misses are switch_settling at ff, 125 C and 1.62 V. The worst node is the first integrator's output
(out1) in the held phase 2 that starts at 222.8 us, where the step is 25.5 mV. The channel does settle
within its phase there. The residual comes from what the switches do during the 20 us holds of the
testbench.

In a held phase each switch_boot that is on keeps its gate up on its bootstrap capacitor alone. At ff and
125 C the top plate leaks through the two short PMOS devices on it. With the top plate at 2.1 V, xcharge
(W/L = 1/0.15) draws 13 nA and xkeep (0.42/0.15) draws 12 nA, against 0.4 nA in the xprotect and xoff
stack (ngspice operating points of the single devices). A copy of the settle testbench that saves the
bootstrapped gates and stops after the second hold shows what follows. The gate of integrator1's reset
switches falls at about 65 mV/us, from 2.17 V after the edge to 1.59 V at the end of the hold. While it
falls, out1 creeps and then dips by about 50 uV. The testbench takes the end of the hold as the settled value, so 36 uV of
this drift is read as a residual of 0.14 % of the step. At ff, 27 C and 1.62 V the same gate falls by
less than 1 mV/us, and out1 is flat from 1.2 us after the edge. In a normal 1.95 us phase the gate falls
by 0.12 V, which the boot testbench covers (399 ohm at x_ff_hot_low against its 500 ohm limit).

xcharge in switch_boot_gate is now 1/0.5 (from 1/0.15), which cuts its leakage to 0.012 nA. The runs in
the table above were made before this change. The table below compares the cell as it was with a copy that
has only this change, both on the schematic, run with ``signoff sim`` on the same testbenches on
2026-12-24. The case is kept in the channel's sign-off as the row switch_settling_fast_hot (settle at ff,
125 C and 1.62 V).

.. list-table::
   :header-rows: 1

   * - Testbench
     - Corner
     - Figure
     - Cell as it was
     - xcharge at 1/0.5
   * - settle
     - x_ff_hot_low
     - switch_settling
     - 0.142 %
     - 0.0079 %
   * - settle
     - x_ff_rc_high
     - switch_settling
     - 0.124 %
     - 0.0107 %
   * - settle
     - ss_cold
     - switch_settling
     - 0.0146 %
     - 0.0145 %
   * - settle
     - ss_hot
     - switch_settling
     - 0.0117 %
     - 0.0116 %
   * - settle
     - ff_cold
     - switch_settling
     - 0.0255 %
     - 0.0292 %
   * - settle
     - tt
     - switch_settling
     - 0.0092 %
     - 0.0091 %
   * - boot
     - worst of tt, ss_cold, ss_hot, ff_cold and x_ff_hot_low
     - switch_on_resistance
     - 402 ohm (ss_hot)
     - 387 ohm (ss_hot)
   * - boot
     - x_ff_hot_low
     - switch_on_resistance
     - 399 ohm
     - 322 ohm
   * - boot
     - worst of the same five
     - charge drawn from a in a period
     - 84 fC (x_ff_hot_low)
     - 58 fC (tt)
   * - response
     - tt
     - corner_frequency
     - 3997.5 Hz
     - 3999.7 Hz
   * - response
     - tt
     - gain_2k
     - -0.268 dB
     - -0.265 dB
   * - response
     - tt
     - power
     - 0.458 mW
     - 0.458 mW

Two figures move the wrong way. The worst settling at ff_cold stays on cc in the hold at 646.5 us and
grows a little, and the charge drawn at tt grows from 40 to 58 fC. Neither was traced further. Lengthening
xkeep to 0.42/0.5 as well gives 0.0078 % at x_ff_hot_low, but it undoes part of the fix in the failure note
"switch_boot drew charge from its input at turn-off" and raises the charge at ff_cold from 51 to 65 fC, so
it was not done.
