* two-phase non-overlapping clock with early phases and complements

.subckt clock_phases clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss

* Every nfet is 0.18 um long, not 0.15 um, where the kit's model stalls Newton at
* ff and -40 C on each edge (simulation time notes).

* input buffer
xinvert_n clk_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ sharp edge from the 1 kohm source
xinvert_p clk_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ same
xbuffer_n clk_true clk_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches the inverter
xbuffer_p clk_true clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ same

* phase 1 gate, NOR of clk_bar and p2
xnor1_pa nor1_stack clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair, twice the inverter's width
xnor1_pb nor1 p2 nor1_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ same
xnor1_na nor1 clk_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnor1_nb nor1 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* phase 1 delay line, long devices into MOS loads for about 2 ns a stage at ff_cold
xdelay1_1n delay1_1 nor1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow stage
xdelay1_1p delay1_1 nor1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
xload1_1 vss delay1_1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stage load
xdelay1_2n delay1_2 delay1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow stage
xdelay1_2p delay1_2 delay1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
xload1_2 vss delay1_2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stage load
xdelay1_3n delay1_3 delay1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow stage
xdelay1_3p delay1_3 delay1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
xload1_3 vss delay1_3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stage load
xdelay1_4n delay1_4 delay1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow stage
xdelay1_4p delay1_4 delay1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
xload1_4 vss delay1_4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stage load
xdelay1_5n delay1_5 delay1_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow stage
xdelay1_5p delay1_5 delay1_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
xload1_5 vss delay1_5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stage load
xdelay1_6n delay1_6 delay1_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow stage
xdelay1_6p delay1_6 delay1_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
xload1_6 vss delay1_6 vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stage load

* phase 1 early drivers from delay1_4
xearly1_an early1_inv delay1_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ predriver
xearly1_ap early1_inv delay1_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
xearly1_tn delay1_4 vdd early1_pass vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass gate stands in for the predriver's delay
xearly1_tp delay1_4 vss early1_pass vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
xearly1_dn p1e early1_inv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.15 pF in about 1 ns
xearly1_dp p1e early1_inv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xearly1_bn p1eb early1_pass vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as p1e
xearly1_bp p1eb early1_pass vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same

* phase 1 drivers from delay1_6
xlate1_an late1_inv delay1_6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ predriver
xlate1_ap late1_inv delay1_6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
xlate1_tn delay1_6 vdd late1_pass vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass gate stands in for the predriver's delay
xlate1_tp delay1_6 vss late1_pass vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
xlate1_dn p1 late1_inv vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.3 pF in about 1 ns
xlate1_dp p1 late1_inv vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same
xlate1_bn p1b late1_pass vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as p1
xlate1_bp p1b late1_pass vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same

* phase 2 gate, NOR of clk_true and p1
xnor2_pa nor2_stack clk_true vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair, twice the inverter's width
xnor2_pb nor2 p1 nor2_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ same
xnor2_na nor2 clk_true vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnor2_nb nor2 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* phase 2 delay line
xdelay2_1n delay2_1 nor2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow stage
xdelay2_1p delay2_1 nor2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
xload2_1 vss delay2_1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stage load
xdelay2_2n delay2_2 delay2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow stage
xdelay2_2p delay2_2 delay2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
xload2_2 vss delay2_2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stage load
xdelay2_3n delay2_3 delay2_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow stage
xdelay2_3p delay2_3 delay2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
xload2_3 vss delay2_3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stage load
xdelay2_4n delay2_4 delay2_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow stage
xdelay2_4p delay2_4 delay2_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
xload2_4 vss delay2_4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stage load
xdelay2_5n delay2_5 delay2_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow stage
xdelay2_5p delay2_5 delay2_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
xload2_5 vss delay2_5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stage load
xdelay2_6n delay2_6 delay2_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow stage
xdelay2_6p delay2_6 delay2_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
xload2_6 vss delay2_6 vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stage load

* phase 2 early drivers from delay2_4
xearly2_an early2_inv delay2_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ predriver
xearly2_ap early2_inv delay2_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
xearly2_tn delay2_4 vdd early2_pass vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass gate stands in for the predriver's delay
xearly2_tp delay2_4 vss early2_pass vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
xearly2_dn p2e early2_inv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.15 pF in about 1 ns
xearly2_dp p2e early2_inv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xearly2_bn p2eb early2_pass vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as p2e
xearly2_bp p2eb early2_pass vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same

* phase 2 drivers from delay2_6
xlate2_an late2_inv delay2_6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ predriver
xlate2_ap late2_inv delay2_6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
xlate2_tn delay2_6 vdd late2_pass vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass gate stands in for the predriver's delay
xlate2_tp delay2_6 vss late2_pass vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
xlate2_dn p2 late2_inv vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.3 pF in about 1 ns
xlate2_dp p2 late2_inv vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same
xlate2_bn p2b late2_pass vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as p2
xlate2_bp p2b late2_pass vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same

* wire loads (estimates)
cw_clk_bar clk_bar vss 1f
cw_clk_true clk_true vss 1f
cw_nor1 nor1 vss 1f
cw_nor1_stack nor1_stack vss 0.5f
cw_delay1_1 delay1_1 vss 1f
cw_delay1_2 delay1_2 vss 1f
cw_delay1_3 delay1_3 vss 1f
cw_delay1_4 delay1_4 vss 1.5f
cw_delay1_5 delay1_5 vss 1f
cw_delay1_6 delay1_6 vss 1.5f
cw_early1_inv early1_inv vss 1f
cw_early1_pass early1_pass vss 1f
cw_late1_inv late1_inv vss 1f
cw_late1_pass late1_pass vss 1f
cw_nor2 nor2 vss 1f
cw_nor2_stack nor2_stack vss 0.5f
cw_delay2_1 delay2_1 vss 1f
cw_delay2_2 delay2_2 vss 1f
cw_delay2_3 delay2_3 vss 1f
cw_delay2_4 delay2_4 vss 1.5f
cw_delay2_5 delay2_5 vss 1f
cw_delay2_6 delay2_6 vss 1.5f
cw_early2_inv early2_inv vss 1f
cw_early2_pass early2_pass vss 1f
cw_late2_inv late2_inv vss 1f
cw_late2_pass late2_pass vss 1f

.ends clock_phases
