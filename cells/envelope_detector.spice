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

* follow the carrier peaks
* Body is tied to source (isolated p-well in deep n-well), so the follower gain is near 1.
* Gate area couples rfin straight into env, so the device is short and only as wide as env_off >= 0.5 V needs at ss 0 C.
XMF drain rfin env env sky130_fd_pr__nfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ Vgs 0.29 V at 15 nA, ss 0 C

* replicate the carrier-off level
* Two replicas at a sixth of the follower's current density give thr = env_off + n*UT*ln(6.6).
* The comparator hysteresis adds to that offset on the rising edge and takes it away on the falling one.
* Body tied to source as above. Their 2.5 nA is half the sink below, and XPC carries the other half.
XMT1 top vcm thr thr sky130_fd_pr__nfet_01v8_lvt w=16.5 l=0.35 ad=4.79 as=4.79 pd=33.58 ps=33.58 $ W16.5 at 1.25 nA, the density of W33 at 2.5 nA
XMT2 top vcm thr thr sky130_fd_pr__nfet_01v8_lvt w=16.5 l=0.35 ad=4.79 as=4.79 pd=33.58 ps=33.58
XMR1 thr ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit, 5 nA for the replicas and the ceiling level

* copy the replicas' current into the ceiling level
XPT top top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC ceil top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1, so XPT and XPC share the sink's 5 nA

* hold env under a ceiling above thr
* The ceiling level sits one low-density lvt diode above thr, and XMC follows it down to the
* follower's drain with the follower's own 15 nA. env can't rise above that drain, so the ceiling
* is thr + n*UT*ln of the density ratio of XNA and XMC, and adds no current.
XNA ceil ceil thr thr sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 2.5 nA, about 1000 times XMC's density at 15 nA
XMC vdd ceil drain drain sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
* XCC returns to vcm, which thr follows, so a tone on vcm moves ceil with no current through XNA.
* To vss it loaded thr with 25 nS at 4 kHz, and thr fell 6 % behind a 4 kHz tone on vcm.
XCC ceil vcm sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
XCD drain vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF

* hold the peak
XCH env vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.59 pF holds droop under 8 mV/us and ripple under 70 mVpp at fast_hot, where the reference gives 25.6 nA
.ends
