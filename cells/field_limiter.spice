* input limiter across the tank
.subckt field_limiter vdd vss rfin vcm iref

* rfin, vcm, nb and pb leave the rails while the supply dips
* The board's capacitor holds vcm, and the tank ties rfin to it, so the wells follow them.

* set the negative knee at vss
* The reference's 5 nA runs through XRN, whose gate drives the shunt XNS, so the knee follows the
* threshold whatever the corner. XNS's drain sits on vcm, 0.4 V above XRN's, and at L0.15 that
* lifts its current at rfin = vss to 5 to 20 uA over the corners (model bench's limiter run),
* against 1.5 uA by W/L alone.
XRN iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.68 ps=1.68 $ 1.9 nA per square
XCN iref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF, so the shunt's gate charge moves iref by tens of mV, not the 0.1 V that the diode would rectify

* set the positive knee at vdd from a copy of the same current
* The copy runs one XRP at 1.7 times XRN's density, which stiffens gp against the gate charge of XPS.
* XMNC holds the copies' drains near XRN's, because at L0.15 a drain at gp drew 2.3 times the
* current and the cell 24 nA.
XMN1 gx iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.68 ps=1.68 $ 2:1, 8 to 10 nA from vdd
XMN2 gx iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.68 ps=1.68
XMNC gp vcm gx vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gx 0.36 to 0.40 V from vcm
XRP1 gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.68 ps=1.68 $ 3.2 nA per square at tt, 1.7 times XRN's
XCP gp vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF

* shunt rfin below vss
* Its p-well nb follows the lower of rfin and vcm, so no junction on rfin or vcm faces the
* substrate, and the device sees no more than the tank's own swing between its terminals.
* Below vss only this channel conducts.
XNS vcm iref rfin nb sky130_fd_pr__nfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 800 squares, 0.4 mA within 0.2 V past vss
XNB1 nb vcm rfin nb sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ties nb to rfin on the negative half
XNB2 nb rfin vcm nb sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ties nb to vcm on the positive half

* shunt rfin above vdd
* Its n-well pb follows the higher of rfin and vcm, for the same reason.
XPS vcm gp rfin pb sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 800 squares, 0.4 mA within 0.2 V past vdd
XPB1 pb vcm rfin pb sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ties pb to rfin on the positive half
XPB2 pb rfin vcm pb sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ties pb to vcm on the negative half
.ends
