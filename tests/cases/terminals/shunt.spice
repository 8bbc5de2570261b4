* shunt with a nested level
.subckt shunt vdd vss a b
XM1 b g a w sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 g g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ not on a or b
XC1 g vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xinner vdd b g pair
.ends
