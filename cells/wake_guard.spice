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
* The release waits for data to be low, so wake never starts partway through a bit. Once h is
* low, en keeps it there whatever data does.
XMF h fire r vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ h falls in about 1 us
XMFD r quiet q vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFK h en q vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK q ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQP quiet data vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQN quiet data vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* detect vdd below the level
* ref is Vbe plus four PTAT steps, 1.31 V at slow_cold and tt, and the level is where 7/8 of vdd
* crosses it, 1.50 V at every corner. y rises below the level and resets the hold.

* bias the steps from iref
* pc sets the sources and, through ns, the sinks, so a mismatch of the pc diodes cancels in every
* step's current ratio. W1 L4 units keep the gate on pc small, and pc settles within 50 us of iref.
XMLCa1 pc iref mlcas1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two stacks of four, 2.0 nA into pc
XMLCa2 mlcas1 iref mlcas2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLCa3 mlcas2 iref mlcas3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLCa4 mlcas3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLCb1 pc iref mlcbs1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLCb2 mlcbs1 iref mlcbs2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLCb3 mlcbs2 iref mlcbs3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLCb4 mlcbs3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP1 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two diodes, so each W1 L4 source below carries 1.0 nA
XMLP2 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror pc into the sinks
* The sinks hang from ns rather than from iref. On iref they tripled its gate, and the reference's
* guard output then took 250 us to start at slow_cold.
XMLNa ns pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.0 nA into eight units, 0.25 nA each
XMLNb ns pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLD1 ns ns vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLD2 ns ns vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLD3 ns ns vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLD4 ns ns vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLD5 ns ns vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLD6 ns ns vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLD7 ns ns vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLD8 ns ns vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold the upper steps low until u1 is up
* The pfet diodes' gates ride on their wells. Started from 0 V with the wells, they sit 0.6 V too
* high and take a millisecond to come down on 0.25 nA, with ref at vdd. start rises with vdd on its
* MIM, grounds g2 to g4 and holds y high, and lets go about 50 us after iref runs and u1 is up.
* The chain then settles from below within about 100 us. A slow ramp never lifts start.
XCS vdd start sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
XMSA start iref startx vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 5 nA once iref runs
XMSB startx u1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Vbe at the foot
XQL vss vss u0 sky130_fd_pr__pnp_05v5_W0p68L0p68 $ takes step 1's 2.0 nA

* step up through nfets
* The nfets share the substrate, so the step is UT ln(64 x 8) with no slope factor in it. lvt keeps
* g1 at 1.07 V at slow_cold, 0.4 V under the level.
XMLS1a g1 pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLS1b g1 pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLA1 g1 g1 u0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode at 2.0 nA
XMLF1a vdd g1 u1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 64 times the diode's W/L, at step 2's 0.25 nA
XMLF1b vdd g1 u1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* step up three times through pfets
* Each pfet pair sits in its own well, so each step is n UT ln(96 x 3), the follower taking 0.75 nA
* against its diode's 0.25 nA. The diodes' wide W keeps g2 0.15 V above vss at slow_cold.
XMLS2a u2 pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLA2a g2 g2 u1 u1 sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ three wide units against a W2 L4 follower
XMLA2b g2 g2 u1 u1 sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLA2c g2 g2 u1 u1 sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLF2 vss g2 u2 u2 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLK2 g2 ns vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLH2 g2 start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLS3a u3 pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLA3a g3 g3 u2 u2 sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLA3b g3 g3 u2 u2 sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLA3c g3 g3 u2 u2 sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLF3 vss g3 u3 u3 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLK3 g3 ns vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLH3 g3 start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLS4a ref pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLA4a g4 g4 u3 u3 sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLA4b g4 g4 u3 u3 sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLA4c g4 g4 u3 u3 sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLF4 vss g4 ref ref sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLK4 g4 ns vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLH4 g4 start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* take 7/8 of vdd
* Eight matched lvt diodes, each in its own well, set the tap with 0.5 pA at slow_cold and 1.45 V,
* far above the wells' leakage, and 4.5 nA at fast_hot and 1.98 V. At slow_cold they take tens of
* ms to move the tap, so the MIMs set it through every supply event. The lower MIM is trimmed for
* the wells, the follower's gate and XCT on the tap, whose capacitance grows at low bias, so that a
* ramp from 0 V leaves the tap at 0.874 to 0.875 of vdd at slow_cold. A supply step then moves the
* tap by 0.885 to 0.887 of itself, which shifts the level by 2 mV in a brown-out to 1.40 V.
XMV1 tap tap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV2 dv1 dv1 tap tap sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV3 dv2 dv2 dv1 dv1 sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV4 dv3 dv3 dv2 dv2 sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV5 dv4 dv4 dv3 dv3 sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV6 dv5 dv5 dv4 dv4 sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV7 dv6 dv6 dv5 dv5 sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV8 vss vss dv6 dv6 sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCV1 vdd tap sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ seven of 0.2 pF
XCV2 vdd tap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCV3 vdd tap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCV4 vdd tap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCV5 vdd tap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCV6 vdd tap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCV7 vdd tap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCW1 vss tap sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3 $ 0.14 pF

* shift both inputs down
* A pair with its inputs near 1.31 V would sit at the triode edge at slow_cold and 1.5 V.
XMSU su ref vdd vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W4 L4 followers and pair keep the offset near 1 mV
XMST st tap vdd vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCT tap st sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ carries a fast dip of the tap past the follower's 0.5 nA
XMKUa su ns vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, 0.5 nA
XMKUb su ns vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKTa st ns vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKTb st ns vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compare the tap with ref
XMCTa tail ns vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCTb tail ns vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1 cm st tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 above su tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCM cm cm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCO above cm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* swing y to the rails
* above cannot fall below the pair's tail, so a pfet reads it against vdd.
XMUY y above vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small gate, so above swings in under 10 us
XMDB y ns vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAS above start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detect a deep dip from a stored level
* z and mem leave the rails during a dip, because they hold the level that the supply left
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
* en leaves the rails in a dip to 0 V, because its gate load holds it until XMEP's drain junction
* has discharged it to about 0.5 V above the collapsed supply.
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
