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
* Body tied to source as above. Their 2.5 nA is half a unit, from two units in series.
XMT1 top vcm thr thr sky130_fd_pr__nfet_01v8_lvt w=16.5 l=0.35 ad=4.79 as=4.79 pd=33.58 ps=33.58 $ W16.5 at 1.25 nA, the density of W33 at 2.5 nA
XMT2 top vcm thr thr sky130_fd_pr__nfet_01v8_lvt w=16.5 l=0.35 ad=4.79 as=4.79 pd=33.58 ps=33.58
XMR1 thr ibias r1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units in series, 2.5 nA for the replicas
XMR2 r1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy half the replicas' current into the ceiling level
XPT1 top top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units take the replicas' 2.5 nA
XPT2 top top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC ceil top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 1.25 nA

* divide the supply for the ceiling
* A tester drives vcm with tones to trim the filter, and a ceiling that followed them would move the
* follower's drain, whose DIBL then passes the tone to env and on through the filter. The ceiling
* therefore reads its own half of the supply, at which vcm_bias holds vcm. The MIMs set mid on
* supply edges, and the stack only holds it at DC, with picoamps.
XCM1 vdd mid sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, sets mid on supply edges, far above XMT3's gate
XCM2 mid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ matches XCM1
XS1 s1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ six diodes, each in its own well, as in vcm_bias
XS2 s2 s2 s1 s1 sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XS1
XS3 mid mid s2 s2 sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XS1
XS4 s4 s4 mid mid sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XS1
XS5 s5 s5 s4 s4 sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XS1
XS6 vss vss s5 s5 sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XS1

* replicate thr from mid
* XMT3 and XNA share half a unit, so the ceiling and the replicas together draw the one unit
* that the replicas and the ceiling drew when the ceiling stood on thr.
XMT3 tm mid lvl lvl sky130_fd_pr__nfet_01v8_lvt w=16.5 l=0.35 ad=4.79 as=4.79 pd=33.58 ps=33.58 $ 1.25 nA, the replicas' density
XPM tm tm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ puts XMT3's drain where XPT puts the replicas'
XML1 lvl ibias r2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units in series, 2.5 nA for XMT3 and XNA
XML2 r2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold env under a ceiling above thr
* The ceiling level sits one low-density lvt diode above lvl, and XMC follows it down to the
* follower's drain with the follower's own 15 nA. env can't rise above that drain, so the ceiling
* is thr + n*UT*ln of the density ratio of XNA and XMC, plus mid - vcm. XPC's copy runs high on
* its larger drain voltage and lifts lvl 2 to 23 mV above thr over the corners.
XNA ceil ceil lvl lvl sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1.25 nA, about 500 times XMC's density, so the ceiling stays under env_off + 0.35 V at fast_hot
XMC vdd ceil drain drain sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ low density at the follower's 15 nA, which with XNA's sets the ceiling
XCC ceil vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF holds the level against the carrier on the drain
XCD drain vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF

* hold the peak
XCH env vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.59 pF holds droop under 8 mV/us and ripple under 70 mVpp at fast_hot, where the reference gives 25.6 nA
.ends
