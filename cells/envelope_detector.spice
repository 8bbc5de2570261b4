* envelope detector with threshold replica
.subckt envelope_detector vdd vss rfin vcm ibias env thr

* mirror the reference into the sinks
* Every mirror device is one 5 nA unit, so the ratios are set by instance count.
XMB1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 units take 20 nA
XMB2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1 env ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 units, 15 nA droop
XMS2 env ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 env ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1 thr ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit, 5 nA replica

* follow the carrier peaks
* Body is tied to source (isolated p-well in deep n-well), so the follower gain is near 1.
* Gate area couples rfin straight into env, so the device is short and only as wide as env_off >= 0.5 V needs at ss 0 C.
XMF vdd rfin env env sky130_fd_pr__nfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ Vgs 0.29 V at 15 nA, ss 0 C

* replicate the carrier-off level
* Two replicas at a third of the follower's current give a density ratio of 6.6, so thr sits
* n*UT*ln(6.6) above env_off. The comparator hysteresis adds to that offset on the rising edge
* and takes it away on the falling one.
* Body tied to source as above.
XMT1 vdd vcm thr thr sky130_fd_pr__nfet_01v8_lvt w=33 l=0.35 ad=9.57 as=9.57 pd=66.58 ps=66.58 $ W33, not W35, keeps the 70 C rising trip clear of 200 mV
XMT2 vdd vcm thr thr sky130_fd_pr__nfet_01v8_lvt w=33 l=0.35 ad=9.57 as=9.57 pd=66.58 ps=66.58

* hold the peak
XCH env vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.59 pF holds droop under 8 mV/us and ripple under 70 mVpp at fast_hot, where the reference gives 25.6 nA
.ends
