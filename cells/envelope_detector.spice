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
XMR1 knee ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit, 5 nA replica

* follow the carrier peaks
* Body is tied to source (isolated p-well in deep n-well), so the follower gain is near 1.
* Gate area couples rfin straight into env, so the device is short and only as wide as env_off >= 0.5 V needs at ss 0 C.
XMF drain rfin env env sky130_fd_pr__nfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ Vgs 0.29 V at 15 nA, ss 0 C

* replicate the carrier-off level
* Two replicas at a third of the follower's current give a density ratio of 6.6, so thr sits
* n*UT*ln(6.6) above env_off. The comparator hysteresis adds to that offset on the rising edge
* and takes it away on the falling one.
* Body tied to source as above.
XMT1 vdd vcm thr thr sky130_fd_pr__nfet_01v8_lvt w=33 l=0.35 ad=9.57 as=9.57 pd=66.58 ps=66.58 $ W33, not W35, keeps the 70 C rising trip clear of 200 mV
XMT2 vdd vcm thr thr sky130_fd_pr__nfet_01v8_lvt w=33 l=0.35 ad=9.57 as=9.57 pd=66.58 ps=66.58

* cap the follower's peak current
* A carrier above 0.8 V drives the follower to milliamps at each peak, more than any shunt on env
* can take. 500 kOhm drops under 0.1 V at the 190 nA peaks of a 0.8 V field.
XRD vdd drain vss sky130_fd_pr__res_xhigh_po w=0.35 l=87.5 $ 250 squares, 500 kOhm

* limit env above the level of a 0.8 V field
* The shunt's gate sits one lvt diode below thr, in the replica's own sink path, so no current is
* added. The hvt and lvt source-gate voltages move together over process and temperature, and the
* knee stays within about 0.08 V over the corners. There is no loop, because env sees one device.
XMD knee knee thr thr sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide, so its drop is small and the knee high
XML vss knee env env sky130_fd_pr__pfet_01v8_hvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.1 nA at env_off + 0.59 to 0.66 V over the corners

* hold the peak
XCH env vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.59 pF holds droop under 8 mV/us and ripple under 70 mVpp at fast_hot, where the reference gives 25.6 nA
.ends
