* baffle-sieve prefilter on integrator1's input network: THD of the level Cin holds, 1 kHz at 1 Vpp differential
* Run by `make distortion-kick`; no row of the specification reads it.
.param vdd=1.8
.param tone=0.25
.include ../cells/prefilter.spice
.include ../cells/integrator1.spice

* supply ramp, bias and clock, as in the distortion bench
vsupply vdd 0 pwl(0 0 20u {vdd})
vcm vcm 0 {vdd/2}
vcmi vcmi 0 {0.15*vdd}
ibias vdd ibias pwl(0 0 20u 10u)
vclock clock_source 0 pulse(0 {vdd} 25u 5n 5n {0.5/256k-5n} {1/256k})
rclock clock_source clk 1k
xphases clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clock_phases

* source EMF, 0.9 V common mode, 0.5 V peak differential, 1 kohm a side, as in the distortion bench
vcommon emfc 0 0.9
vtonep emfp emfc sin(0 {tone} 1k)
vtonen emfn emfc sin(0 {-tone} 1k)
rsourcep emfp inp 1k
rsourcen emfn inn 1k

xdut inp inn up un vcm ibias vdd 0 prefilter
cw_up up 0 40f
cw_un un 0 40f

* integrator1's input network with its summing nodes, feedback inputs and outputs on sources
vsump sump 0 {0.15*vdd}
vsumn sumn 0 {0.15*vdd}
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}
vcmfb cmfb 0 {vdd/2}
vcmref cmref 0 {vdd/2}
xnetwork up un vcm vcm outp outn sump sumn cmfb cmref p1 p1b p1e p2 p2b p2e vcm vcmi vdd 0 integrator1_network

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1e) v(up) v(un) v(xnetwork.plate_inp) v(xnetwork.plate_inn) v(xnetwork.right_n) v(xnetwork.right_p)
* one cycle from 0.25 ms, where the prefilter has long settled from the supply ramp
option reltol=1e-4
tran 200n 1.26m 0.2m
let edge = v(p1e)
let held = v(xnetwork.plate_inp, xnetwork.right_n) - v(xnetwork.plate_inn, xnetwork.right_p)
let out = v(up) - v(un)
wrdata distortion_kick_1e-4.dat edge held out
rusage time
reset
option reltol=1e-5
tran 200n 1.26m 0.2m
let edge = v(p1e)
let held = v(xnetwork.plate_inp, xnetwork.right_n) - v(xnetwork.plate_inn, xnetwork.right_p)
let out = v(up) - v(un)
wrdata distortion_kick_1e-5.dat edge held out
rusage time
.endc
.end
