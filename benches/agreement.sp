* baffle-sieve agreement: the transistor channel at 2 and 4 kHz, beside the error model
* The agreement bench (sieve/agreement.py) puts its corner's header and leaf cells in front of this deck.
.include channel_inputs.spice
.param vdd=1.8
.param tone=0.025

* supply ramp, bias and clock, as in the response bench
vsupply vdd 0 pwl(0 0 20u {vdd})
vground vss 0 0
ibias ibias 0 pwl(0 0 20u 10u)
vclock clock_source 0 pulse(0 {vdd} 25u 5n 5n {0.5/256k-5n} {1/256k})
rclock clock_source clk 1k

* source EMF, 0.9 V common mode, 50 mV peak differential a tone, 1 kohm a side
vcommon emfc 0 0.9
v2p p2 emfc sin(0 {tone} 2k)
v4p emfp p2 sin(0 {tone} 4k)
v2n n2 emfc sin(0 {-tone} 2k)
v4n emfn n2 sin(0 {-tone} 4k)
rsourcep emfp inp 1k
rsourcen emfn inn 1k

xdut inp inn outp outn clk sample ibias vdd vss channel

* next stage on its own supply, as in the response bench
vnext vddnext 0 pwl(0 0 20u {vdd})
vnextcm cmnext 0 {vdd/2}
xnext outp outn loadp loadn sample cmnext vddnext vss next_stage

* as in the response bench
.options trtol=10

.control
set num_threads=1
save v(loadp) v(loadn) v(sample) v(emfp) v(emfn)
option klu
* 128 samples (0.5 ms) hold whole cycles of both tones. The record starts 50 us after the first saved point,
* at 0.5 ms: from there both gains read within 0.002 dB of a record from 0.9 ms at every corner, and from
* 0.45 ms they did not at tt and ss_cold (runs to 1.41 ms, simulation time notes).
tran 200n 1.01m 0.45m
let out = v(loadp) - v(loadn)
let emf = v(emfp) - v(emfn)
let clock = v(sample)
set wr_singlescale
set wr_vecnames
wrdata agreement.dat clock out emf
rusage time
.endc
.end
