* baffle-sieve response: five tones from the source EMF to the sampled output
.include channel_inputs.spice
.param vdd=1.8
.param tone=0.025

* supply ramp, bias and clock
vsupply vdd 0 pwl(0 0 20u {vdd})
vground vss 0 0
ibias ibias 0 pwl(0 0 20u 10u)
vclock clock_source 0 pulse(0 {vdd} 25u 5n 5n {0.5/256k-5n} {1/256k})
rclock clock_source clk 1k

* source EMF, 0.9 V common mode, 50 mV peak differential a tone, 1 kohm a side
vcommon emfc 0 0.9
v1p p1 emfc sin(0 {tone} 1k)
v2p p2 p1 sin(0 {tone} 2k)
v3p p3 p2 sin(0 {tone} 3k)
v4p p4 p3 sin(0 {tone} 4k)
v5p emfp p4 sin(0 {tone} 5k)
v1n n1 emfc sin(0 {-tone} 1k)
v2n n2 n1 sin(0 {-tone} 2k)
v3n n3 n2 sin(0 {-tone} 3k)
v4n n4 n3 sin(0 {-tone} 4k)
v5n emfn n4 sin(0 {-tone} 5k)
rsourcep emfp inp 1k
rsourcen emfn inn 1k

xdut inp inn outp outn clk sample ibias vdd vss channel

* The supply current is integrated on a bench-only capacitor, so the power figure takes the simulator's
* own charge balance and does not depend on how the time steps fall around the clock edges.
fcharge drawn 0 vsupply 1
ccharge drawn 0 1u
rcharge drawn 0 1e12
.ic v(drawn)=0

* next stage on its own supply, so that power is the channel's alone
vnext vddnext 0 pwl(0 0 20u {vdd})
vnextcm cmnext 0 {vdd/2}
xnext outp outn loadp loadn sample cmnext vddnext vss next_stage

* trtol 15 read the corner 19 Hz low at ff_cold, and trtol 10 reads within 2 Hz of trtol 7
.options trtol=10

.control
set num_threads=1
save v(xdut.vcm) v(vdd) v(loadp) v(loadn) v(sample) v(emfp) v(emfn) v(drawn)
option klu
tran 200n 1.41m 0.35m
meas tran vcm_mean avg v(xdut.vcm) from=0.4m to=1.4m
meas tran vdd_mean avg v(vdd) from=0.4m to=1.4m
let vcm_error_mv = 1000*(vcm_mean - vdd_mean/2)
print vcm_error_mv
let out = v(loadp) - v(loadn)
let emf = v(emfp) - v(emfn)
let clock = v(sample)
let charge = 1u*v(drawn)
set wr_singlescale
set wr_vecnames
wrdata response.dat clock out emf charge
rusage time
.endc
.end
