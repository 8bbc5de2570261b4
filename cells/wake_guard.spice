* wake guard
.subckt wake_guard vdd vss iref data wake

* mirror the reference
* Every nfet takes the 5 nA input's W/L. Units in series act as one longer device, so a small
* current keeps the unit's matching. The input, the resistor branch and the discharge set t_hold,
* so their units are W2 L8, four times the area of the others, to halve their mismatch.
XMB iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit takes the 5 nA
XMSR g iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resistor branch, 5.4 nA with its drain high
XMSD1 d iref sd1 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight in series, 0.8 nA of discharge
XMSD2 sd1 iref sd2 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSD3 sd2 iref sd3 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSD4 sd3 iref sd4 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSD5 sd4 iref sd5 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSD6 sd5 iref sd6 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSD7 sd6 iref sd7 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSD8 sd7 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP1 pb iref sp1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four in series, 1.0 nA at tt
XMSP2 sp1 iref sp2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP3 sp2 iref sp3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP4 sp3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfet bias of the starved pull-ups
XMSX1 x iref sx1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four in series, 1.0 nA at tt
XMSX2 sx1 iref sx2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSX3 sx2 iref sx3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSX4 sx3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSZ z iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears z once the reference runs again

* copy the reference resistor from vdd to t
XRX vdd tx vss sky130_fd_pr__res_xhigh_po w=0.35 l=103.5
XRH1 tx t1 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH2 t1 t2 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH3 t2 t3 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH4 t3 t4 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH5 t4 t5 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH6 t5 t6 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH7 t6 t7 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH8 t7 t8 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH9 t8 t9 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH10 t9 t10 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH11 t10 t11 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH12 t11 t12 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH13 t12 t13 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH14 t13 t14 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH15 t14 t15 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH16 t15 t16 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH17 t16 t17 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH18 t17 t18 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH19 t18 t19 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH20 t19 t vss sky130_fd_pr__res_high_po w=0.35 l=176

* time the hold from vdd down
* P1 can carry the 0.8 nA discharge only while h stays above t - n*UT*ln(5.4/0.8), so d falls once
* vdd - h reaches 5.4 nA * R + n*UT*ln(6.8), about 23 + 70 mV at tt. Both terms and the discharge
* current come from the PTAT reference, so t_hold = C*(vdd - h at the trip)/0.8 nA goes as C*R.
* The MIM hangs from vdd, so h keeps its distance from vdd when the supply moves.
XCH vdd h sky130_fd_pr__cap_mim_m3_1 w=33.25 l=33.25 $ 2.2 pF puts t_hold midway in 300 to 700 us on the logarithmic scale
XP2 g g t t sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W2 L8 keeps the pair's offset near 2 mV
XP1 d g h h sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Pulling g low during a reset turns P1 fully on, because g recovers far more slowly than the
* starved stages after a dip and would leave d low with h already reset.
XMGY g y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGZ g z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* square d in a starved Schmitt stage
* The pull-up is the 1.0 nA mirror, so the crossing draws no more than that however slowly d falls.
XMU fire pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 fire d m vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN2 m d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNF vdd fire m vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback for the hysteresis
XMFY fire y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFZ fire z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* latch the hold node low
* Once released, h sits at vss, so the gate below sees a full swing and draws no current.
XMF h fire q vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ h falls in about 1 us
XMK q ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* detect vdd below 1.21 to 1.45 V
* y rises once vdd no longer covers the hvt diode pair and the nfet's gate drive at 1.0 nA. The
* pair's weak-inversion term grows with temperature and offsets part of the thresholds' fall.
XMA1 xa x vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series set the level near 1.35 V at tt
XMA2 x x xa vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMUY y pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detect a deep dip from a stored level
* mem charges to about 0.3 V below vdd and keeps that level through a dip, because its pfets sit in
* a well on mem. When vdd falls 0.5 V or more below mem, XMZ lifts z above vdd, which powers the
* reset while the reference has stopped.
XMM vdd mem mem mem sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCM mem vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF loses under 1 mV in a 20 us dip
XMZ z vdd mem mem sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt turns on at the 0.8 V dip at slow_cold

* enable the count
XMUK ok pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKY ok y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKZ ok z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset the hold node to vdd
XMRP h ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regular pfet, an lvt one leaks into h
XMRN vdd z h vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follows vdd down to 0 V in a 1 us fall

* gate the data
XMEP en h vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEN en h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGP1 drive en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMGP2 drive data vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMGN1 drive en gn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMGN2 gn data vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* drive the wake pin
XMOP wake drive vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 pF pin in well under 1 us
XMON wake drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
