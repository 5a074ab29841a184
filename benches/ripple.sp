* baffle-sieve supply ripple: 20 mV at 1 kHz on vdd with the inputs at rest
.include channel_inputs.spice
.param vdd=1.8

* supply ramp with ripple, bias and clock
vsupply vdd_dc 0 pwl(0 0 20u {vdd})
vripple vdd vdd_dc sin(0 0.02 1k 50u)
vground vss 0 0
ibias ibias 0 pwl(0 0 20u 10u)
vclock clock_source 0 pulse(0 {vdd} 25u 5n 5n {0.5/256k-5n} {1/256k})
rclock clock_source clk 1k

* source at rest, 0.9 V common mode, 1 kohm a side
vcommon emfc 0 0.9
rsourcep emfc inp 1k
rsourcen emfc inn 1k

xdut inp inn outp outn clk sample ibias vdd vss channel

* next stage on a clean supply of its own
vnext vddnext 0 pwl(0 0 20u {vdd})
vnextcm cmnext 0 {vdd/2}
xnext outp outn loadp loadn sample cmnext vddnext vss next_stage

* The offset and ripple of a mismatch sample are charge balances over hundreds of periods, and they follow
* the time step. At reltol 1e-4 the step moved with the phase edges, which move with vdd, and one sample read
* 66 dB where it reads 80 dB at 1e-5 (supply ripple notes).
.options reltol=1e-5 trtol=15 chgtol=1e-13

.control
set num_threads=1
save v(xdut.vcm) v(vdd) v(loadp) v(loadn) v(sample) v(vdd)
option klu
tran 200n 1.41m 0.35m
meas tran vcm_mean avg v(xdut.vcm) from=0.4m to=1.4m
meas tran vdd_mean avg v(vdd) from=0.4m to=1.4m
let vcm_error_mv = 1000*(vcm_mean - vdd_mean/2)
print vcm_error_mv
let out = v(loadp) - v(loadn)
let clock = v(sample)
let rail = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata ripple.dat clock out rail
rusage time
.endc
.end
