* buffer whose gate is on the input
.subckt buffer vdd vss in out
XMA out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB vdd out vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
.ends
