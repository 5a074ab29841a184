* baffle-sieve distortion: the transistor channel with a 1 kHz tone of 1 Vpp differential at the source EMF
* Run by `make distortion` at tt beside the error model's THD; no row of the specification reads it.
.include channel_inputs.spice
.param vdd=1.8
.param tone=0.25

* supply ramp, bias and clock, as in the response bench
vsupply vdd 0 pwl(0 0 20u {vdd})
vground vss 0 0
ibias ibias 0 pwl(0 0 20u 10u)
vclock clock_source 0 pulse(0 {vdd} 25u 5n 5n {0.5/256k-5n} {1/256k})
rclock clock_source clk 1k

* source EMF, 0.9 V common mode, 0.5 V peak differential, 1 kohm a side
vcommon emfc 0 0.9
vtonep emfp emfc sin(0 {tone} 1k)
vtonen emfn emfc sin(0 {-tone} 1k)
rsourcep emfp inp 1k
rsourcen emfn inn 1k

xdut inp inn outp outn clk sample ibias vdd vss channel

* next stage on its own supply, as in the response bench
vnext vddnext 0 pwl(0 0 20u {vdd})
vnextcm cmnext 0 {vdd/2}
xnext outp outn loadp loadn sample cmnext vddnext vss next_stage

* At the default reltol of 1e-3 the held output took sporadic steps of up to 13 mV at the signal's peaks,
* which spread a floor of -65 dB over the whole spectrum; at 1e-4 the floor is below -110 dB.
.options reltol=1e-4

.control
set num_threads=1
save v(loadp) v(loadn) v(sample) v(emfp) v(emfn) v(xdut.up) v(xdut.un) v(xdut.v1p) v(xdut.v1n)
option klu
* The record is 1024 samples (4 ms, four cycles of the tone) from 1.5 ms, some 25 time constants of the
* channel's poles after the clock starts, so that what is left of the start lies far below the harmonics.
tran 200n 5.51m 1.45m
let out = v(loadp) - v(loadn)
let emf = v(emfp) - v(emfn)
let clock = v(sample)
* the prefilter's output and integrator1's, for the split by block
let prefilter = v(xdut.up) - v(xdut.un)
let integrator1 = v(xdut.v1p) - v(xdut.v1n)
set wr_singlescale
set wr_vecnames
wrdata distortion.dat clock out emf prefilter integrator1
rusage time
.endc
.end
