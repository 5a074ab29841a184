* next-stage sampler that loads the channel output in benches

.subckt next_stage inp inn outp outn sample vcm vdd vss
* complement and a reset phase that starts only after the sample is taken
xinv0 sampleb sample vdd vss bench_inverter
xinv1 delay1 sample vdd vss bench_inverter
xinv2 delay2 delay1 vdd vss bench_inverter
xinv3 delay3 delay2 vdd vss bench_inverter
xinv4 delay4 delay3 vdd vss bench_inverter
xnor reset sample delay4 vdd vss bench_nor
xinv5 resetb reset vdd vss bench_inverter

* 2 pF per side, taken in phase 2 and reset to vcm in phase 1
xsamplep inp outp sample sampleb vdd vss switch_boot
xsamplen inn outn sample sampleb vdd vss switch_boot
xreset_gate vcm reset_gate reset resetb vdd vss switch_boot_gate
xresetp vcm reset_gate outp vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
xresetn vcm reset_gate outn vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
.ends next_stage

.subckt bench_inverter out in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inverter

.subckt bench_nor out a b vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_nor
