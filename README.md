# baffle-sieve

baffle-sieve is a fully differential switched-capacitor low-pass channel for SKY130 at 1.8 V. A second-order
Butterworth biquad with unity passband gain and a -3 dB corner of 4 kHz is set only by capacitor ratios and a
256 kHz clock, and an untuned second-order Butterworth active-RC prefilter at 16 kHz in front of it removes
what would alias around the clock. It is meant for an industrial condition-monitoring chip, where the acoustic
and vibration input lands beside a busy digital core, so every signal is differential and supply ripple
arrives as common mode.

It is the classic voice-band channel carried to a single 1.8 V supply. What changed, and why:

- The switches beside mid-rail are bootstrapped NMOS switches (`switch_boot`). At ss, 1.62 V and -40 C both
  devices of a transmission gate sit below threshold from about 0.8 to 1.05 V.
- The folded-cascode OTAs have PMOS input pairs in their own n-well, with the integrators' summing nodes at
  0.15 VDD, because the PMOS threshold at ss and -40 C leaves no room for a tail at 0.3 VDD.
- The sampling capacitors are sized from kT/C at 125 C (Cin = Cfb = 3 pF, Cc = Cd = 2 pF).
- The prefilter resistors are 5.7 um wide, four times the area that their values need, and interleaved
  across the halves, so that the common-mode ripple on vcm is not turned into differential output by their
  mismatch.

## Block diagram

```
            1 kohm   +-------------+   +--------------+   +--------------+
 inp/inn ---/\/\/----| prefilter   |-->| integrator1  |-->| integrator2  |---> outp/outn
  (source)           | MFB, 16 kHz |   | Cin Cfb CI1  |   | Cc  Cd  CI2  |     2 pF per side
                     | ota_miller  |   | ota_folded   |   | ota_folded   |     (next stage)
                     +-------------+   +--------------+   +--------------+
                                              ^  Cfb samples outp/outn |
                                              +------------------------+
 clk ----> clock_phases ----> p1 p1e p2 p2e and complements; p2 leaves as `sample`
 ibias --> bias_tree -------> 10 uA to each OTA, vcm (VDD/2), vcmi (0.15 VDD)
```

Integrator1 samples in phase 1 and integrates in phase 2, integrator2 the other way round, so each samples
the other's output while it is settled. The output is updated in phase 1 and held in phase 2, and the next
stage samples it in phase 2 from the `sample` port.

## Ports

| port | direction | function |
|---|---|---|
| inp, inn | in | differential input, 0.9 V common mode, through the source's 1 kohm a side |
| outp, outn | out | differential output, valid in phase 2, common mode VDD/2, drives 2 pF a side |
| clk | in | 256 kHz, 50 %, 0 to VDD |
| sample | out | phase 2, for the next stage's sampling switch |
| ibias | in | 10 uA drawn out of the pin by an external sink |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

The rows are the sign-off's own, from one clean-clone run of `.ci/run` on 2026-12-26 (commit 4a5b2a2): the
channel rows on the schematic (`signoff/channel.toml`), THD and the agreement rows from the error model with
its parameters from block runs at each corner, and the last three rows with integrator1 extracted from its
layout (`signoff/integrator1.toml`, which also passed DRC, LVS and its layout fault). "Worst" is over the four
corners, or over the ten mismatch samples where the row says so, and it is rounded to the decade at or
below a tenth of its distance to the limit. Both configurations ended in SIGNOFF PASS;
the two stretch rows that were missed gate nothing and stand in `signoff/pending`. integrator1 measures
227,523 um2 with 13,864 fF of extracted wiring, and the layout notes compare the corner, schematic against
extracted, at every corner. The datasheet (`doc/datasheet.rst`) gives minimum, typical and maximum of each
figure (the ripple lines their worst alone), and the error model notes the model's figures beside the
transistors'.

| row | limit | worst | where | status |
|---|---|---|---|---|
| -3 dB corner of the transistor channel, 4 kHz within 3 percent | at least 3880, at most 4120 Hz | 4000 | tt | met on the schematic |
| gain at 2 kHz of the transistor channel, design -0.264 dB within 0.2 dB | at least -0.464, at most -0.064 dB | -0.27 | tt | met on the schematic |
| gain at 2 kHz of the transistor channel, design -0.264 dB within 0.2 dB | at least -0.464, at most -0.064 dB | -0.28 | ff_cold | met on the schematic |
| transistor prefilter, loss at 256 kHz against its low-frequency gain | at least 40 dB | 42.9 | ff_cold | met on the schematic |
| transistor prefilter, low-frequency gain minus gain at 4 kHz | at least -0.1, at most 0.1 dB | -0.011 | tt | met on the schematic |
| transistor channel, 20 mV ripple over its 1 kHz differential output | at least 55 dB | 113 | ff_cold, no mismatch | met on the schematic |
| transistor channel with mismatch, 20 mV ripple over its 1 kHz differential output | at least 55 dB | 76 | tt sample 3 | met on the schematic |
| stretch goal of the specification | at least 70 dB | 113 | ff_cold, no mismatch | met on the schematic (stretch) |
| stretch goal of the specification, on the mismatch seeds | at least 70 dB | 75.6 | tt sample 3 | met on the schematic (stretch) |
| estimate: .noise of the prefilter and OTAs plus computed sampled kT/C of every switched capacitor | at most 50 uVrms | 40 | ff_cold temp=125 | met on the schematic |
| stretch goal of the specification, same estimate | at most 30 uVrms | 39.9 | ff_cold temp=125 | missed on the schematic (stretch) |
| error model, 1 kHz at 1 Vpp differential, parameters from this corner's block runs | at most -66 dB | -89 | ss_hot | met on the schematic |
| magnitude of model minus transistor channel gain at 2 kHz | at most 0.1 dB | 0.007 | ss_cold | met on the schematic |
| transistor channel with clock running, from the supply current averaged over whole clock periods | at most 0.9 mW | 0.46 | tt | met on the schematic |
| worst residual at the end of a phase as a share of its step; 0.05 percent sits below the THD limit | at most 0.05 % | 0.027 | ff_cold | met on the schematic |
| phase margin of the Miller OTA's differential loop in the prefilter | at least 60 deg | 72 | ff_cold | met |
| phase margin of the Miller OTA's common-mode loop | at least 45 deg | 81 | ff_cold | met |
| phase margin of the first folded-cascode OTA's differential loop, worse phase | at least 60 deg | 87 | ff_cold | met on the schematic |
| phase margin of the first folded-cascode OTA's common-mode loop | at least 45 deg | 53.8 | ss_hot | met on the schematic |
| phase margin of the second folded-cascode OTA's differential loop, worse phase, with the 2 pF load | at least 60 deg | 87 | ff_cold | met on the schematic |
| phase margin of the second folded-cascode OTA's common-mode loop | at least 45 deg | 86 | ss_cold | met on the schematic |
| least gap between the two phases, at either edge | at least 5 ns | 8.8 | ff_cold | met on the schematic |
| least lead of each early phase's falling edge over its phase's | at least 2 ns | 4.9 | ff_cold | met on the schematic |
| shortest high time of either phase | at least 1.85 us | 1.921 | ss_hot | met on the schematic |
| prefilter output common mode from vcm after the source common mode rises from 0 V behind the supply | at most 50 mV | 9 | ss_cold | met on the schematic |
| prefilter passband gain error of a 1 kHz tone after that late start | at least -0.1, at most 0.1 dB | -0.015 | ff_cold | met on the schematic |
| least drain-source margin over vdsat of the Miller OTA's saturated devices | at least 50 mV | 94 | ss_cold vdd=1.6 | met on the schematic |
| least drain-source margin over vdsat of the folded-cascode OTA's saturated devices | at least 50 mV | 125 | ss_cold vdd=1.6 | met on the schematic |
| switch_settling at ff, 125 C and 1.62 V, found by the crossing runs | at most 0.05 % | 0.020 | ff_cold temp=125 vdd=1.62 | met on the schematic |
| magnitude of model minus transistor channel gain at 4 kHz; 0.05 dB there is a corner shift of about 0.6 % | at most 0.05 dB | 0.005 | ss_cold | met on the schematic |
| -3 dB corner of the transistor channel at the divider's 2 kHz setting, 2 kHz within 3 % | at least 1940, at most 2060 Hz | 1998 | ff_cold | met on the schematic |
| gain at 1 kHz at the 2 kHz setting, design -0.264 dB within 0.2 dB | at least -0.464, at most -0.064 dB | -0.28 | ff_cold | met on the schematic |
| shortest high time of either phase with the divider acting, across its change of select | at least 1.85 us | 1.926 | ss_hot | met on the schematic |
| sampling edges of the channel from reset on, less the periods that the divider's settings give | at least 0, at most 0 edges | 0 | tt | met on the schematic |
| largest on-resistance of switch_boot with its low-impedance side anywhere from 0.2 to 1.2 V | at most 500 ohm | 406 | ss_hot | met on the schematic |
| -3 dB corner of the transistor channel with integrator1 extracted from its layout, 4 kHz within 3 percent | at least 3880, at most 4120 Hz | 4010 | ss_cold | met |
| 20 mV ripple at 1 kHz on vdd over the differential output, with integrator1 extracted | at least 55 dB | 85 | tt | met |
| mean differential output with the inputs at rest, with integrator1 extracted | at least -1, at most 1 mV | 0.07 | tt | met |

The two ripple rows marked no mismatch run the four corners without it. There the two halves cancel the
ripple to the simulator's accuracy, so their 112 dB (ff_cold) is the symmetry of the netlist and not a
rejection. The channel's rejection is the worst of the ten mismatch samples at tt, 75.6 dB at tt sample 3, and
the channel with integrator1 extracted gives 85 dB at tt.

The clock divider's rows were met in the same run. The figures below, with the counts of checks, are from
`signoff sim signoff/channel.toml divider_logic divider_flow` on 2026-12-25, the flow also run once more under
`make -k -j2` as the test command runs it:

| row | limit | value | status |
|---|---|---|---|
| misses of the divider's RTL against the testbench's model | at most 0 | 0 of 6883 checks | met |
| misses of the divider's netlist of kit cells in the same testbench | at most 0 | 0 of 6883 checks | met |
| cells or connections of the committed netlist that differ from the flow's routed netlist | at most 0 | 0 | met |
| DRC and antenna violations of the divider after routing | at most 0 | 0 | met |
| least setup or hold slack of the routed divider, slow and fast corner, 5 % derate | at least 0 ns | 0.16 ns (hold, fast) | met |

The channel clocked by the divider, with the divider's netlist running as logic in Icarus inside ngspice and
its output cell as transistors, is signed off at every corner by the rows of the 2 kHz setting in the table
above (clock divider notes).

Outside CI, `make distortion` runs the transistor channel with the THD case's tone: -94.6 dB at tt and
-91.0 dB at ss_hot, beside -114.3 and -95.5 dB from the model of that run. Most of it comes from Cin's kick on
the prefilter (`make thd-variants`, `make distortion-kick`), which the model now holds: -94.2 dB at tt and
-89.5 dB at ss_hot in the clean-clone run of commit 4a5b2a2, as the THD row above gives (error model notes,
section Where the third harmonic arises).

## Set-up and test

The benches need ngspice (45) with the SKY130 kit under `$PDK_ROOT`, the layout scripts need a Python with the
`klayout` module (`$PYTHON_EXE`, else `pip install klayout`), and the sign-off needs `signoff`, the
workplace's sign-off command, which the project does not ship. It runs Magic, netgen and KLayout for the
layout checks. Only a last line of `SIGNOFF PASS` from
`signoff run` is a sign-off; `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`.

```
export PDK_ROOT=/opt/pdk
python3 -m pip install numpy scipy matplotlib pytest
```

The test command, which CI runs through `.ci/run`, is

```
make check
```

It runs the pytest checks of the measurement, noise, model and netlist code, draws and extracts integrator1 (`make layout`), runs
`signoff run signoff/channel.toml` (the schematic channel) and `signoff run signoff/integrator1.toml` (DRC,
LVS and extraction of integrator1, and the channel with the extracted integrator1) side by side, then prints
`signoff/pending`. On 8 cores, the clean-clone run of `.ci/run` on 2026-12-26 (commit 4a5b2a2) ended in
SIGNOFF PASS for both configurations and took 7340 s and 683.1 CPU-min, against an aim of 30 min and 200
CPU-min and a limit of 120 min. Its first 22 minutes shared the machine with a second clean-clone run, so both
figures are high by some part, but most of the rise over commit 643a1ed (2862 s, 327.1 CPU-min) is the ripple
bench at reltol 1e-5 (Simulation time and accuracy of the channel benches, section CI time). By CPU time the
work would take over five hours on two cores.

`make sim` runs the response bench at tt and prints the gains. `python3 -m sieve.edge_census DECK` counts the time
steps and Newton iterations of a response deck that `signoff sim` wrote, over ten clock periods from 0.4 ms, and
how many of the points fall just after a clock edge (simulation time notes, third round). `make BENCH CORNER=ss_cold` runs one bench
at one corner, and `make optable` writes the operating-point tables in `doc/operating_points.rst`.
`make layout-png` redraws `doc/integrator1_layout.png`. `make crossings`, which CI does not run, runs each
block's shortest bench at the crossing corners and writes `doc/crossings.rst`. `make distortion`, also
outside CI, runs the transistor channel's THD at tt beside the model's (about an hour of CPU), and
`make datasheet SIGNOFF_RUN=... RUN="..."` writes the datasheet's table and plots from a whole sign-off's
run folders. `make divider-flow` runs the clock divider through the stock OpenROAD flow (its netlist of kit
cells is committed as `cells/clock_divider.spice`), and `make divider-pulse` runs the divider bench at tt with
sources of the same edges in place of the logic, for comparison (clock divider notes). The divider bench
needs iverilog and vvp (Icarus 13) and ngspice's `ivlng` library for d_cosim. `make ripple-paths` runs the
ripple bench on the worst mismatch sample with one path of the supply ripple taken away at a time (supply
ripple notes), `make distortion CORNER=ss_hot` runs the THD case at another corner, `make
distortion_prefilter` runs the prefilter alone with it, `make distortion-kick` runs the prefilter on
integrator1's input network with it, and `make thd-variants -j3` runs the THD case over one cycle with one part
of the channel replaced at a time (about half an hour of CPU a variant), all outside CI.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one hand-written ngspice subcircuit a block |
| benches | ngspice testbenches, one for each figure of the sign-off |
| sieve | measurement code of the benches, the noise estimate, the biquad's difference equations and the error model with its block runs |
| layout | klayout.db scripts that draw integrator1, and the script that joins the fingers of its extracted netlist |
| signoff | the sign-off configurations, their locked limits and the list of open items |
| crossings | the configuration and script of the crossing runs |
| rtl | the clock divider of the later version, in SystemVerilog |
| tb | the divider's Icarus testbench and its runner, the Verilog view of its netlist of kit cells, and the registers around it for the channel's co-simulation |
| flow | the divider's stock OpenROAD flow on sky130hd, and the conversion of its routed netlist to SPICE |
| tests | pytest checks, and the planted faults in tests/faults |
| doc | datasheet, design review, error model, layout and simulation-time notes, crossing runs, failure notes and operating points |

