* second-order gm-C low-pass
.subckt gmc_lowpass vdd vss in out ibias

* take the DAC sink on a pfet diode, 4 units of 20 nA
XPB1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy one unit into the tail reference
* The diode is 4 units of the OTAs' long tail device, so each tail carries 5/4 of this 20 nA at any temperature.
XPN nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrators
XOTA1 vdd vss in out n1 nbias linear_ota
XOTA2 vdd vss n1 out out nbias linear_ota

* C1, 4 pF with the 0.20 pF of OTA1 output and OTA2 input
* Bottom plates (c1) go to vss. Q = sqrt(C2/C1) = 0.71 on effective values. The MIMs were sized on
* the schematic OTA with its first, nfet-tied followers. The drawn OTA with diode ties reads 4.03 pF
* on n1 and 1.79 pF on out at tt (filter bench), which the trim takes up. Both MIMs are 0.3 % longer
* than that sizing, which keeps the corner at every process corner at least 0.45 % from a tie
* between two codes, where the pin trim may take the other neighbour.
XC1A n1 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25.13
XC1B n1 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25.13
XC1C n1 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25.13

* C2, 2 pF with the 0.36 pF of OTA2 output, both inn wells and 35 fF of comparator and wire
XC2A out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=16.21
XC2B out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=16.21
.ends gmc_lowpass
