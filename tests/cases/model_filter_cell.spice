* gm-C low-pass capacitors with one C1 unit on out
.subckt gmc_lowpass vdd vss in out ibias
XOTA1 vdd vss in out n1 nbias linear_ota
XOTA2 vdd vss n1 out out nbias linear_ota
XC1A n1 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25.05
XC1B n1 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25.05
XC1C out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25.05
XC2A out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=16.15
XC2B out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=16.15
.ends gmc_lowpass
