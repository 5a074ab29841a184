* baffle-sieve clocked by its divider: 4 kHz setting, a change of select, then the 2 kHz setting's corner
* The divider bench (sieve/divider_channel.py) puts its corner's header and leaf cells in front of this deck and
* compiles the divider's logic and the chip's registers around it (tb/divider_cosim.sv) into divider_cosim.
.include channel_inputs.spice
.include output_cell.spice
.param vdd=1.8
.param tone=0.025

* supply ramp and bias, as in the response bench
vsupply vdd 0 pwl(0 0 20u {vdd})
vground vss 0 0
ibias ibias 0 pwl(0 0 20u 10u)

* The divider runs as logic in Icarus, with the 1.024 MHz master clock, reset and select generated there.
* Its divided clock crosses to the analog side at the rails and reaches clk through the cell that drives
* clk_out in the routed netlist, as transistors, so clock_phases sees that cell's own edge.
adivider null [logic_d select_d] divider_logic
.model divider_logic d_cosim simulation="ivlng" sim_args=["divider_cosim"]
abridge [logic_d select_d] [logic select] divider_levels
.model divider_levels dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
xoutput logic vss vss vdd vdd clk output_cell

* source EMF, 0.9 V common mode, 50 mV peak differential a tone, 1 kohm a side, tones of the 2 kHz setting
vcommon emfc 0 0.9
v1p p1 emfc sin(0 {tone} 1k)
v2p p2 p1 sin(0 {tone} 1.5k)
v3p p3 p2 sin(0 {tone} 2k)
v4p emfp p3 sin(0 {tone} 2.5k)
v1n n1 emfc sin(0 {-tone} 1k)
v2n n2 n1 sin(0 {-tone} 1.5k)
v3n n3 n2 sin(0 {-tone} 2k)
v4n emfn n3 sin(0 {-tone} 2.5k)
rsourcep emfp inp 1k
rsourcen emfn inn 1k

xdut inp inn outp outn clk sample ibias vdd vss channel

* next stage on its own supply, as in the response bench
vnext vddnext 0 pwl(0 0 20u {vdd})
vnextcm cmnext 0 {vdd/2}
xnext outp outn loadp loadn sample cmnext vddnext vss next_stage

* as in the response bench; ngspice lowers trtol to 1 once XSPICE devices are in, and xtrtol sets it back
.options trtol=10 xtrtol=10

.control
set num_threads=1
save v(clk) v(xdut.p1) v(sample) v(logic) v(select) v(loadp) v(loadn) v(emfp) v(emfn)
option klu
* The 2 kHz setting's poles are twice as slow as the response bench's, so its record starts 0.85 ms in and
* holds 256 periods (2 ms), whole cycles of every tone.
tran 200n 2.87m
let out = v(loadp) - v(loadn)
let emf = v(emfp) - v(emfn)
let clock = v(sample)
let phase1 = v(xdut.p1)
let divided = v(clk)
set wr_singlescale
set wr_vecnames
wrdata divider_channel.dat clock phase1 divided logic select out emf
rusage time
.endc
.end
