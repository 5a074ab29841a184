* baffle-sieve at the 2 kHz setting: four tones through the channel clocked at 128 kHz
* Run by `make corner-2k` at tt; no row of the sign-off reads it.
.include channel_inputs.spice
.param vdd=1.8
.param tone=0.025

* supply ramp and bias, as in the response bench
vsupply vdd 0 pwl(0 0 20u {vdd})
vground vss 0 0
ibias ibias 0 pwl(0 0 20u 10u)

* 128 kHz clock through 1 kohm, as the divider's 2 kHz setting gives it. The divider's transistor netlist
* is not in this run yet (its notes say why).
vclock clock_source 0 pulse(0 {vdd} 25u 5n 5n {0.5/128k-5n} {1/128k})
rclock clock_source clk 1k

* source EMF, 0.9 V common mode, 50 mV peak differential a tone, 1 kohm a side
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

* as in the response bench
.options trtol=15

.control
set num_threads=1
save v(loadp) v(loadn) v(sample) v(emfp) v(emfn)
option klu
* The poles are twice as slow as at 4 kHz, so the lead-in is twice the response bench's; 256 periods (2 ms)
* hold whole cycles of every tone.
tran 200n 2.86m 0.8m
let out = v(loadp) - v(loadn)
let emf = v(emfp) - v(emfn)
let clock = v(sample)
set wr_singlescale
set wr_vecnames
wrdata response_2k.dat clock out emf
rusage time
.endc
.end
