* Folded-cascode OTA, PMOS input, NMOS sinks driven by the CMFB

.subckt ota_folded inp inn outp outn cmfb cmref ibias vdd vss

* input pair
xinput_p fold_n inp tail tail sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ in its own well on tail, large area for 1/f noise, L = 0.5 at most for tail headroom at ss_cold
xinput_n fold_p inn tail tail sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ same
xtail tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=1 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8 $ 45 uA, 18 times xdiode_p

* folding sinks
* The sinks dominated the noise at the summing node, both 1/f and thermal.
* About 0.1 V of res_high_po under each cuts their noise current to little
* more than that of the resistor. Every device that must match them (the cmref
* replica and the bias_nc stack) carries the same drop per finger.
xsink_p fold_p cmfb foot_p vss sky130_fd_pr__nfet_01v8 w=165 l=1 nf=11 ad=26.1 as=26.1 pd=183.48 ps=183.48 $ 27.5 uA, wide for a low vdsat and a low cmref, short to keep its gate small against the CMFB sense capacitors
xsink_n fold_n cmfb foot_n vss sky130_fd_pr__nfet_01v8 w=165 l=1 nf=11 ad=26.1 as=26.1 pd=183.48 ps=183.48 $ same
xdegenerate_p foot_p vss vss sky130_fd_pr__res_high_po w=1.41 l=14.58 $ 3.64 kohm with its head, 40 kohm a finger
xdegenerate_n foot_n vss vss sky130_fd_pr__res_high_po w=1.41 l=14.58 $ same

* cascodes and loads
xncas_p outp bias_nc fold_p vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 $ 5 uA, wide for a low vdsat at ss_hot and the low end of the swing
xncas_n outn bias_nc fold_n vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 $ same
xpcas_p outp bias_pc load_p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ short L for a lower VSG, which leaves xsink_pc room at ss_cold
xpcas_n outn bias_pc load_n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ same
xload_p load_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 5 uA, twice xdiode_p, low for less noise and more gain
xload_n load_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ same

* differential load
* The OTA's thermal noise is sampled at the end of every phase, and its
* variance falls with the load. 10 pF across the outputs is 20 pF a side for
* the signal and leaves the common-mode loop alone. The two halves face
* opposite ways so that both outputs carry one bottom plate.
xband_p outp outn sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pF
xband_n outn outp sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pF

* ibias diode
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ 10 uA, 2.5 uA a finger for xmirror_p and xsink_pc

* cmref
* A degenerated sink finger fed from bias_p, like the tail and loads. The ibias
* diode can't take the drop, because xsink_pc has no room for it at ss_cold.
xsource_ref cmref bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one xdiode_p
xreplica_sink cmref cmref foot_ref vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ one finger of xsink
xdegenerate_ref foot_ref vss vss sky130_fd_pr__res_high_po w=1.41 l=172.5 $ 40 kohm, eleven times xdegenerate_p

* bias_p, 2.5 uA
* The diode is taken at the drain of its own cascode, so it sees the VSD of the loads.
xmirror_p bias_p ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 uA, one finger of the ibias diode
xdiode_pc bias_p bias_pc diode_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of xpcas
xdiode_p diode_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.5 uA/um, vdsat about 0.1 V

* bias_nc, 2.5 uA
* The fold nodes sit at the drop of xdegenerate_nc plus the VDS of the triode device.
xsource_nc bias_nc bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one xdiode_p
xreplica_nc bias_nc bias_nc replica_nc vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ one finger of xncas
xtriode_nc replica_nc bias_nc foot_nc vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow, in triode by design, short enough to keep xncas saturated at ss_hot
xdegenerate_nc foot_nc vss vss sky130_fd_pr__res_high_po w=1.41 l=172.5 $ as xdegenerate_ref

* bias_pc, 2.5 uA
* The triode device sets the loads' VSD at its own.
xsink_pc bias_pc ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one finger of the ibias diode
xreplica_pc bias_pc bias_pc replica_pc vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of xpcas
xtriode_pc replica_pc bias_pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ at or below the edge of saturation, as a resistor

* decoupling, PMOS lines to vdd and NMOS lines to vss, bottom plates on the supply
xdecouple_n ibias vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF
xdecouple_ref cmref vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF, takes the refresh charge of the CMFB
xdecouple_nc bias_nc vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF
xdecouple_p bias_p vdd sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF
xdecouple_pc bias_pc vdd sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF

.ends ota_folded
