* wide linear range OTA
.subckt linear_ota vdd vss inp inn out nbias

* bias the dividers, 10 nA turned up to 20 nA a side
* Long devices only, so every current here is a fixed ratio of the nbias diode over temperature and supply.
XNDB1 pb nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the gmc_lowpass diode, 5 nA
XNDB2 pb nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDB pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPSA1 x1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um2 a unit, their mismatch reaches the input divided by A
XPSA2 x1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPSB1 x2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPSB2 x2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* attenuate both inputs
* Each bulk-driven device is a source follower on its own current source, so A = 1 - 1/n, about 0.20.
* Its gate sits at r, one lvt diode drop below the divider outputs, so the gate-to-well voltage and n
* hold steady over the input range.
XMB1 vss r x1 inp sky130_fd_pr__pfet_01v8_lvt w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 98 um2 for offset
XMB2 vss r x2 inn sky130_fd_pr__pfet_01v8_lvt w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58

* follow the divider common mode
* Each tie is an lvt pfet diode in its own well, so the follower's gate drive tracks the follower over
* process and temperature. An nfet tie did not track, and at sf and 0 C it left x1 0.31 V above its well.
* The diode runs at about 1.4 times the follower's current density, which keeps x1 less than 0.2 V
* above its well.
XR1 r r x1 x1 sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 um2, because the threshold difference of the two diodes reaches the input about three times larger
XR2 r r x2 x2 sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS r nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 nA, shared by both diodes

* pair, self-cascoded
* The divider outputs sit only 0.05 to 0.16 V above a 0.45 V input, so the pair is lvt.
* Each top device has 20 times the W/L of its bottom device, which holds the bottom 3 UT into saturation.
XP1A c1 x1 t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 um2 a side, deep weak inversion
XP1B c1 x1 t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2A c2 x2 t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2B c2 x2 t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1A d1 x1 c1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ l=1 for output resistance, about 3 Gohm with the load
XC1B d1 x1 c1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XC2A out x2 c2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XC2B out x2 c2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* tail, 5 units of the nbias diode
* Keep these long. It is then exactly 1.25 times the diode current, and gm = A It/(2 n UT).
XT1 t nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 nA, 70 nS at 80 nA bias
XT2 t nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3 t nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4 t nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT5 t nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror load, self-cascoded
* lvt, because a pfet_01v8 diode drops 1 V at ss and 0 C and starves the cascodes at the top of the range.
* The self-cascode keeps the systematic offset near 3 mV although d1 and out differ by up to 1 V.
XL1A e1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, so the d1 pole stays well above the corner
XL1B d1 d1 e1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XL2A e2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2B out d1 e2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends linear_ota
