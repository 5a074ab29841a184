* bootstrapped NMOS switch, gate at v(a) + VDD while ph is high

* The bootstrap alone. Switches that share their low-impedance terminal and
* their phase (the resets to vcm) hang their main devices on one gate.
.subckt switch_boot_gate a gate ph phb vdd vss

* bootstrap capacitor, bottom plate on the driven side
xboot top bot sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, boost 95 percent of VDD on one main device, 83 percent on six

* recharge while off
xcharge top gate vdd top sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills within one phase, long so that the top plate holds through a 20 us phase at ff and 125 C
xbottom bot phb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow, see below

* connect while on
xtop gate pass top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate up in about 1 ns
xinput bot gate a vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries only the plate parasitics
xstart pass ph bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ must overpower xkeep at turn-on
xtrack pass gate bot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds pass at v(a) once the gate is up
xkeep pass gate top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* gate pulldown, xprotect keeps drain-gate within VDD
xprotect gate vdd stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turn-off within 0.5 ns
xoff stack phb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same

* At turn-off the gate must fall faster than the top plate, so that xkeep shuts
* xtop before the capacitor discharges through it. While xinput is still on,
* that discharge is drawn from a. A weak xtop and a slow xbottom hold the draw
* between 36 and 67 fC a cycle at 0.9 V.

* Every nfet here, as in the rest of the channel, is 0.18 um long: at 0.15 um
* the kit's model stalls Newton at ff and -40 C (simulation time notes).

.ends switch_boot_gate

.subckt switch_boot a b ph phb vdd vss
xgate a gate ph phb vdd vss switch_boot_gate
xmain a gate b vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.41 kohm worst, at ss_hot and 1.2 V
.ends switch_boot
