* three fingers of one PMOS (alternating drain and source), two of an NMOS, a lone NMOS and a MIM unit
.subckt demo a b g vdd vss
X0 a g tail vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.5
X1 tail g a vdd sky130_fd_pr__pfet_01v8 ad=1 pd=6 as=0.5 ps=3 w=2 l=0.5
X2 a g tail vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=2 l=0.5
X3 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.15
X4 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.15
X5 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=0.5 l=0.15
X6 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 a b 1e-15
.ends demo
