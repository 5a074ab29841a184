* baffle-sieve prefilter alone: THD of a 1 kHz tone of 1 Vpp differential, at two tolerances
* Run by `make distortion-split`; no row of the specification reads it.
.param vdd=1.8
.param tone=0.25
.include ../cells/prefilter.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vcmi vcmi 0 {0.15*vdd}
ibias vdd ibias 10u

* source EMF, 0.9 V common mode, 0.5 V peak differential, 1 kohm a side, as in the distortion bench
vcommon emfc 0 0.9
vtonep emfp emfc sin(0 {tone} 1k)
vtonen emfn emfc sin(0 {-tone} 1k)
rsourcep emfp inp 1k
rsourcen emfn inn 1k

xdut inp inn outp outn vcm ibias vdd 0 prefilter

* integrator1's Cin in its connected phase, as in the prefilter bench
xloadp outp vcmi sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
xloadn outn vcmi sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(emfp) v(emfn)
* four cycles from 1 ms, where the 16 kHz poles have long settled
option reltol=1e-4
tran 200n 5.1m
let out = v(outp) - v(outn)
let emf = v(emfp) - v(emfn)
wrdata distortion_prefilter_1e-4.dat out emf
rusage time
reset
option reltol=1e-5
tran 200n 5.1m
let out = v(outp) - v(outn)
let emf = v(emfp) - v(emfn)
wrdata distortion_prefilter_1e-5.dat out emf
rusage time
.endc
.end
