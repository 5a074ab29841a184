* baffle-sieve clocked by its divider: 4 kHz setting, then a change of select to 2 kHz
.include channel_inputs.spice
.param vdd=1.8
.param tone=0.025

* supply ramp and bias, as in the response bench
vsupply vdd 0 pwl(0 0 20u {vdd})
vground vss 0 0
ibias ibias 0 pwl(0 0 20u 10u)

* 1.024 MHz master clock from the chip's clock tree, through 1 kohm
vmaster master_source 0 pulse(0 {vdd} 25u 5n 5n {0.5/1.024meg-5n} {1/1.024meg})
rmaster master_source master 1k

* Reset is held through the first five master edges. The select moves to the 2 kHz setting 1.7 us into an
* output period, which is partway through a count at either setting.
vreset reset_source 0 pwl(0 0 20u {vdd} 30u {vdd} 30.005u 0)
rreset reset_source reset 1k
vslow slow_source 0 pwl(0 0 601.7u 0 601.705u {vdd})
rslow slow_source slow 1k

xdivider master reset slow clk vdd vss clock_divider

* source EMF, 0.9 V common mode, 50 mV peak differential at 4 kHz, 1 kohm a side
vcommon emfc 0 0.9
vtonep emfp emfc sin(0 {tone} 4k)
vtonen emfn emfc sin(0 {-tone} 4k)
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
save v(clk) v(xdut.p1) v(sample) v(loadp) v(loadn) v(emfp) v(emfn) v(slow)
option klu
* 64 periods of the 4 kHz setting from 0.35 ms, and 32 of the 2 kHz setting from 1.1 ms, one tone cycle each
tran 200n 1.36m
let out = v(loadp) - v(loadn)
let emf = v(emfp) - v(emfn)
let clock = v(sample)
let phase1 = v(xdut.p1)
let divided = v(clk)
set wr_singlescale
set wr_vecnames
wrdata divider_channel.dat clock phase1 divided out emf
rusage time
.endc
.end
