* Second integrator of the LDI biquad: samples in phase 2, integrates in phase 1

* Split like integrator1, so that the loop benches can open the loop at the OTA.
.subckt integrator2_network inp inn outp outn sump sumn cmfb cmref
+ p1 p1b p1e p2 p2b p2e vcm vcmi vdd vss

* phase 2, left plates to the inputs and, cross-wired, to the own outputs
xsample_inp inp plate_inp p2 p2b vdd vss switch_boot
xsample_inn inn plate_inn p2 p2b vdd vss switch_boot
xsample_outn outn plate_outn p2 p2b vdd vss switch_boot
xsample_outp outp plate_outp p2 p2b vdd vss switch_boot

* phase 1, left plates and the CMFB refresh capacitors to vcm on one bootstrap
xreset_gate vcm reset_gate p1 p1b vdd vss switch_boot_gate
xreset_inp vcm reset_gate plate_inp vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as the main device of switch_boot
xreset_inn vcm reset_gate plate_inn vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same
xreset_outn vcm reset_gate plate_outn vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same
xreset_outp vcm reset_gate plate_outp vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same

* right plates, to vcmi on p2e and to the summing nodes on p1e
xground_n right_n p2e vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in integrator1, 4 ns with 4 pF
xground_p right_p p2e vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xtransfer_n right_n p1e sumn vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xtransfer_p right_p p1e sump vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same

* Cc, 2 units a side
* typed out by: python3 cells/mim_units.py cc_n right_n plate_inp 2
xcc_n1 right_n plate_inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcc_n2 right_n plate_inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* typed out by: python3 cells/mim_units.py cc_p right_p plate_inn 2
xcc_p1 right_p plate_inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcc_p2 right_p plate_inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Cd, 2 units a side
* typed out by: python3 cells/mim_units.py cd_n right_n plate_outn 2
xcd_n1 right_n plate_outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcd_n2 right_n plate_outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* typed out by: python3 cells/mim_units.py cd_p right_p plate_outp 2
xcd_p1 right_p plate_outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcd_p2 right_p plate_outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* CI2, 15 units and a trimmed one of 0.428 a side (7.714 Cc)
* typed out by: python3 cells/mim_units.py ci_n sumn outp 15 9.42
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
xci_n_trim sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=9.42
* typed out by: python3 cells/mim_units.py ci_p sump outn 15 9.42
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
xci_p_trim sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=9.42

* CMFB sense capacitors
xsense_p cmfb outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF
xsense_n cmfb outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF

* CMFB refresh, vcm and cmref in phase 1, across the sense capacitors in phase 2
xrefresh_p refresh_top_p refresh_p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF
xrefresh_n refresh_top_n refresh_n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF
xrefresh_vcm_p vcm reset_gate refresh_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same
xrefresh_vcm_n vcm reset_gate refresh_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same
xrefresh_out_p outp refresh_p p2 p2b vdd vss switch_boot
xrefresh_out_n outn refresh_n p2 p2b vdd vss switch_boot
xrefresh_ref_p refresh_top_p p1 cmref vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 46 kohm at ss_cold near 0.7 V, 11 ns with 0.25 pF
xrefresh_ref_n refresh_top_n p1 cmref vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xrefresh_fb_p refresh_top_p p2 cmfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xrefresh_fb_n refresh_top_n p2 cmfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same

* wire loads (estimates), with 2 percent of each MIM on its bottom-plate net
cw_plate_inp plate_inp vss 45f
cw_plate_inn plate_inn vss 45f
cw_plate_outn plate_outn vss 45f
cw_plate_outp plate_outp vss 45f
cw_right_n right_n vss 15f
cw_right_p right_p vss 15f
cw_sumn sumn vss 20f
cw_sump sump vss 20f
cw_outp outp vss 340f
cw_outn outn vss 340f
cw_cmfb cmfb vss 15f
cw_refresh_p refresh_p vss 10f
cw_refresh_n refresh_n vss 10f
cw_refresh_top_p refresh_top_p vss 3f
cw_refresh_top_n refresh_top_n vss 3f

.ends integrator2_network

* ota_folded with the wiring of its drawn copy
* Wiring capacitance of each net in Magic's extraction of the drawn integrator1,
* rounded to the fF and lumped to vss, but kept across a pair where its halves
* couple. The ports carry the share of the ota_folded cell extracted alone
* (Layout of integrator1, Netlists of the drawn block).
* The loads reach the internal nets by ngspice's hierarchical names, so that
* ota_folded stays free of ideal elements for LVS. The cw_ota_ names keep them
* out of the noise model's cw_outp and cw_sumn, which leave integrator1's
* extracted wiring out as well.
.subckt ota_folded_wired inp inn outp outn cmfb cmref ibias vdd vss
xota inp inn outp outn cmfb cmref ibias vdd vss ota_folded

* input pair and folds
cw_ota_tail xota.tail vss 121f
cw_ota_fold_p xota.fold_p vss 87f
cw_ota_fold_n xota.fold_n vss 88f
cw_ota_fold xota.fold_p xota.fold_n 22f
cw_ota_foot_p xota.foot_p vss 42f
cw_ota_foot_n xota.foot_n vss 41f
cw_ota_foot xota.foot_p xota.foot_n 7f
cw_ota_load_p xota.load_p vss 10f
cw_ota_load_n xota.load_n vss 10f
cw_ota_load xota.load_p xota.load_n 1f

* bias lines
cw_ota_bias_p xota.bias_p vss 116f
cw_ota_bias_pc xota.bias_pc vss 85f
cw_ota_bias_nc xota.bias_nc vss 99f
cw_ota_diode_p xota.diode_p vss 9f
cw_ota_replica_nc xota.replica_nc vss 13f
cw_ota_replica_pc xota.replica_pc vss 9f
cw_ota_foot_nc xota.foot_nc vss 15f
cw_ota_foot_ref xota.foot_ref vss 16f

* ports
cw_ota_inp inp vss 20f
cw_ota_inn inn vss 22f
cw_ota_in inp inn 1f
cw_ota_outp outp vss 75f
cw_ota_outn outn vss 84f
cw_ota_out outp outn 461f
cw_ota_cmfb cmfb vss 101f
cw_ota_cmref cmref vss 108f
cw_ota_ibias ibias vss 91f
cw_ota_vdd vdd vss 194f
.ends ota_folded_wired

.subckt integrator2 inp inn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb vcm vcmi ibias vdd vss
xnetwork inp inn outp outn sump sumn cmfb cmref p1 p1b p1e p2 p2b p2e vcm vcmi vdd vss integrator2_network
xota sump sumn outp outn cmfb cmref ibias vdd vss ota_folded_wired
.ends integrator2
