* First integrator of the LDI biquad: samples in phase 1, integrates in phase 2

* The switches and capacitors are kept apart from the OTA so that the loop
* benches can open the loop between the two. integrator1 below joins them.
.subckt integrator1_network inp inn fbp fbn outp outn sump sumn cmfb cmref
+ p1 p1b p1e p2 p2b p2e vcm vcmi vdd vss

* phase 1, left plates to the inputs, feedback cross-wired
xsample_inp inp iso_inp p1 p1b vdd vss switch_boot
xsample_inn inn iso_inn p1 p1b vdd vss switch_boot
xsample_fbn fbn plate_fbn p1 p1b vdd vss switch_boot
xsample_fbp fbp plate_fbp p1 p1b vdd vss switch_boot

* Cin takes its charge from the prefilter through 20 kohm (60 ns with 3 pF). Spread over that time the kick
* meets more loop gain in the prefilter and disturbs its state far less, which otherwise leaves a tail of
* 0.065 % of the step at the end of phase 1.
xiso_inp iso_inp plate_inp vss sky130_fd_pr__res_high_po w=1.41 l=86
xiso_inn iso_inn plate_inn vss sky130_fd_pr__res_high_po w=1.41 l=86

* phase 2, left plates to vcm on one bootstrap
xreset_gate vcm reset_gate p2 p2b vdd vss switch_boot_gate
xreset_inp vcm reset_gate plate_inp vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as the main device of switch_boot
xreset_inn vcm reset_gate plate_inn vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same
xreset_fbn vcm reset_gate plate_fbn vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same
xreset_fbp vcm reset_gate plate_fbp vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same

* right plates, to vcmi on p1e and to the summing nodes on p2e
xground_n right_n p1e vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.0 kohm at ss_hot, 6 ns with 6 pF
xground_p right_p p1e vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xtransfer_n right_n p2e sumn vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xtransfer_p right_p p2e sump vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same

* Cin, 3 units a side
* typed out by: python3 cells/mim_units.py cin_n right_n plate_inp 3
xcin_n1 right_n plate_inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_n2 right_n plate_inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_n3 right_n plate_inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* typed out by: python3 cells/mim_units.py cin_p right_p plate_inn 3
xcin_p1 right_p plate_inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_p2 right_p plate_inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_p3 right_p plate_inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Cfb, 3 units a side
* typed out by: python3 cells/mim_units.py cfb_n right_n plate_fbn 3
xcfb_n1 right_n plate_fbn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcfb_n2 right_n plate_fbn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcfb_n3 right_n plate_fbn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* typed out by: python3 cells/mim_units.py cfb_p right_p plate_fbp 3
xcfb_p1 right_p plate_fbp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcfb_p2 right_p plate_fbp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcfb_p3 right_p plate_fbp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* CI1, 43 units and a trimmed one of 0.26 a side (14.42 Cin)
* typed out by: python3 cells/mim_units.py ci_n sumn outp 43 5.665
xci_n1 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n2 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n3 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n4 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n5 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n6 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n7 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n8 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n9 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n10 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n11 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n12 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n13 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n14 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n15 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n16 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n17 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n18 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n19 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n20 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n21 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n22 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n23 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n24 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n25 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n26 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n27 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n28 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n29 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n30 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n31 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n32 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n33 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n34 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n35 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n36 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n37 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n38 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n39 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n40 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n41 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n42 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n43 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_n_trim sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=5.665
* typed out by: python3 cells/mim_units.py ci_p sump outn 43 5.665
xci_p1 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p2 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p3 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p4 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p5 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p6 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p7 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p8 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p9 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p10 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p11 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p12 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p13 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p14 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p15 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p16 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p17 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p18 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p19 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p20 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p21 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p22 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p23 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p24 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p25 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p26 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p27 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p28 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p29 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p30 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p31 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p32 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p33 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p34 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p35 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p36 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p37 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p38 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p39 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p40 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p41 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p42 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p43 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci_p_trim sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=5.665

* CMFB sense capacitors
xsense_p cmfb outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF
xsense_n cmfb outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF

* CMFB refresh, vcm and cmref in phase 1, across the sense capacitors in phase 2
xrefresh_p refresh_top_p refresh_p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF
xrefresh_n refresh_top_n refresh_n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF
xrefresh_gate vcm refresh_gate p1 p1b vdd vss switch_boot_gate
xrefresh_vcm_p vcm refresh_gate refresh_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as the main device of switch_boot
xrefresh_vcm_n vcm refresh_gate refresh_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same
xrefresh_out_p outp refresh_p p2 p2b vdd vss switch_boot
xrefresh_out_n outn refresh_n p2 p2b vdd vss switch_boot
xrefresh_ref_p refresh_top_p p1 cmref vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 46 kohm at ss_cold near 0.7 V, 11 ns with 0.25 pF
xrefresh_ref_n refresh_top_n p1 cmref vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xrefresh_fb_p refresh_top_p p2 cmfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xrefresh_fb_n refresh_top_n p2 cmfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same

.ends integrator1_network

.subckt integrator1 inp inn fbp fbn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb vcm vcmi ibias vdd vss
xnetwork inp inn fbp fbn outp outn sump sumn cmfb cmref p1 p1b p1e p2 p2b p2e vcm vcmi vdd vss integrator1_network
xota sump sumn outp outn cmfb cmref ibias vdd vss ota_folded
.ends integrator1
