Prefilter response with the source resistance and integrator1's sampling load

.param vdd=1.8
.include ../cells/prefilter.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vcmi vcmi 0 {0.15*vdd}
ibias vdd ibias 10u

* source, 0.9 V common mode whatever the supply
vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn vcm ibias vdd 0 prefilter

* integrator1's Cin in its connected phase. Its switch and the 20 kohm in series
* with it are left out, which makes the load harder on the OTA.
xloadp outp vcmi sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
xloadn outn vcmi sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58

.control
set num_threads=1
op
let cm_offset_mv = 1000*((v(outp)+v(outn))/2 - v(vcm))
print cm_offset_mv

ac lin 1 10 10
let g_lf = db(v(outp)-v(outn))
ac lin 1 4k 4k
let g_4k = db(v(outp)-v(outn))
ac lin 1 256k 256k
let g_256k = db(v(outp)-v(outn))
* the 2 kHz setting of the clock divider samples at 128 kHz
ac lin 1 128k 128k
let g_128k = db(v(outp)-v(outn))

* a dead or saturated filter has no unity passband, and gives no figures
let gain_lf_db = ac1.g_lf
if abs(gain_lf_db) lt 0.5
  let atten_256k_db = gain_lf_db - ac3.g_256k
  let droop_4k_db = gain_lf_db - ac2.g_4k
  let atten_128k_db = gain_lf_db - ac4.g_128k
  print gain_lf_db atten_256k_db droop_4k_db atten_128k_db
else
  echo "error: low-frequency gain $&gain_lf_db dB, the prefilter is not working"
end
.endc
.end
