* Anti-aliasing prefilter, fully differential multiple-feedback low-pass at 16 kHz

* Every passive part of the filter, apart from the OTA. The loop bench drives
* it with ota_miller_core so that it sees exactly this network.
.subckt prefilter_rc inp inn sump sumn outp outn vss

* Each resistor is four segments a side, placed along one row in the order
* p n n p p n n p so that both halves share one centroid. A gradient in R2/R1
* between the halves would turn the common-mode ripple into differential output.
* vcm's ripple drives a common-mode current through R1 and R3 of each half, and
* their random mismatch turns it into output, so each segment is 5.7 um wide,
* four times the area of a 2.85 um one, to halve that mismatch (supply ripple notes).

* R1, 199 kohm, the 1 kohm source makes up the 200 kohm
xr1p1 inp r1p1 vss sky130_fd_pr__res_high_po w=5.7 l=871.11
xr1n1 inn r1n1 vss sky130_fd_pr__res_high_po w=5.7 l=871.11
xr1n2 r1n1 r1n2 vss sky130_fd_pr__res_high_po w=5.7 l=871.11
xr1p2 r1p1 r1p2 vss sky130_fd_pr__res_high_po w=5.7 l=871.11
xr1p3 r1p2 r1p3 vss sky130_fd_pr__res_high_po w=5.7 l=871.11
xr1n3 r1n2 r1n3 vss sky130_fd_pr__res_high_po w=5.7 l=871.11
xr1n4 r1n3 jn vss sky130_fd_pr__res_high_po w=5.7 l=871.11
xr1p4 r1p3 jp vss sky130_fd_pr__res_high_po w=5.7 l=871.11

* R2, 200 kohm
xr2p1 jp r2p1 vss sky130_fd_pr__res_high_po w=5.7 l=875.48
xr2n1 jn r2n1 vss sky130_fd_pr__res_high_po w=5.7 l=875.48
xr2n2 r2n1 r2n2 vss sky130_fd_pr__res_high_po w=5.7 l=875.48
xr2p2 r2p1 r2p2 vss sky130_fd_pr__res_high_po w=5.7 l=875.48
xr2p3 r2p2 r2p3 vss sky130_fd_pr__res_high_po w=5.7 l=875.48
xr2n3 r2n2 r2n3 vss sky130_fd_pr__res_high_po w=5.7 l=875.48
xr2n4 r2n3 sumn vss sky130_fd_pr__res_high_po w=5.7 l=875.48
xr2p4 r2p3 sump vss sky130_fd_pr__res_high_po w=5.7 l=875.48

* R3, 200 kohm, same segments so that R3/R1 tracks too
xr3p1 jp r3p1 vss sky130_fd_pr__res_high_po w=5.7 l=875.48
xr3n1 jn r3n1 vss sky130_fd_pr__res_high_po w=5.7 l=875.48
xr3n2 r3n1 r3n2 vss sky130_fd_pr__res_high_po w=5.7 l=875.48
xr3p2 r3p1 r3p2 vss sky130_fd_pr__res_high_po w=5.7 l=875.48
xr3p3 r3p2 r3p3 vss sky130_fd_pr__res_high_po w=5.7 l=875.48
xr3n3 r3n2 r3n3 vss sky130_fd_pr__res_high_po w=5.7 l=875.48
xr3n4 r3n3 outp vss sky130_fd_pr__res_high_po w=5.7 l=875.48
xr3p4 r3p3 outn vss sky130_fd_pr__res_high_po w=5.7 l=875.48

* C1, 52.7 pF across the halves
* Half of the units face each way so that the bottom plates load both halves alike.
xc1a jp jn sky130_fd_pr__cap_mim_m3_1 w=57.24 l=57.24
xc1b jn jp sky130_fd_pr__cap_mim_m3_1 w=57.24 l=57.24
xc1c jp jn sky130_fd_pr__cap_mim_m3_1 w=57.24 l=57.24
xc1d jn jp sky130_fd_pr__cap_mim_m3_1 w=57.24 l=57.24
xc1e jp jn sky130_fd_pr__cap_mim_m3_1 w=57.24 l=57.24
xc1f jn jp sky130_fd_pr__cap_mim_m3_1 w=57.24 l=57.24
xc1g jp jn sky130_fd_pr__cap_mim_m3_1 w=57.24 l=57.24
xc1h jn jp sky130_fd_pr__cap_mim_m3_1 w=57.24 l=57.24

* C2, 23.4 pF a side, bottom plates on the outputs
xc2p1 sump outn sky130_fd_pr__cap_mim_m3_1 w=53.93 l=53.93
xc2p2 sump outn sky130_fd_pr__cap_mim_m3_1 w=53.93 l=53.93
xc2p3 sump outn sky130_fd_pr__cap_mim_m3_1 w=53.93 l=53.93
xc2p4 sump outn sky130_fd_pr__cap_mim_m3_1 w=53.93 l=53.93
xc2n1 sumn outp sky130_fd_pr__cap_mim_m3_1 w=53.93 l=53.93
xc2n2 sumn outp sky130_fd_pr__cap_mim_m3_1 w=53.93 l=53.93
xc2n3 sumn outp sky130_fd_pr__cap_mim_m3_1 w=53.93 l=53.93
xc2n4 sumn outp sky130_fd_pr__cap_mim_m3_1 w=53.93 l=53.93

* wire loads, estimates until the block is drawn
cw_jp jp vss 20f
cw_jn jn vss 20f
cw_sump sump vss 20f
cw_sumn sumn vss 20f
cw_r1p1 r1p1 vss 2f
cw_r1p2 r1p2 vss 2f
cw_r1p3 r1p3 vss 2f
cw_r1n1 r1n1 vss 2f
cw_r1n2 r1n2 vss 2f
cw_r1n3 r1n3 vss 2f
cw_r2p1 r2p1 vss 2f
cw_r2p2 r2p2 vss 2f
cw_r2p3 r2p3 vss 2f
cw_r2n1 r2n1 vss 2f
cw_r2n2 r2n2 vss 2f
cw_r2n3 r2n3 vss 2f
cw_r3p1 r3p1 vss 2f
cw_r3p2 r3p2 vss 2f
cw_r3p3 r3p3 vss 2f
cw_r3n1 r3n1 vss 2f
cw_r3n2 r3n2 vss 2f
cw_r3n3 r3n3 vss 2f

* bottom-plate estimates, 2 percent
cb_c1p jp vss 0.527p
cb_c1n jn vss 0.527p
cb_c2p outn vss 0.468p
cb_c2n outp vss 0.468p
.ends prefilter_rc

* Each half inverts, so the OTA output of the inp half is the prefilter's outn
* and the gain from the source is +1.
.subckt prefilter inp inn outp outn vcm ibias vdd vss
xrc inp inn sump sumn outp outn vss prefilter_rc
xamp sumn sump outn outp vcm ibias vdd vss ota_miller
.ends prefilter
