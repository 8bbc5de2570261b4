* tank return bias
.subckt vcm_bias vdd vss iref vcm

* mirror the reference
XMB iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the 5 nA input
XMT st iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold pair tail, 5 nA

* divide the supply
* The MIMs set half on every supply edge. The stack only holds it at DC, with picoamps at slow_cold.
XC1 vdd half sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, far above the gates on half
XC2 half vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ matches XC1
XS1 s1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ six diodes, each in its own well
XS2 s2 s2 s1 s1 sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XS1
XS3 half half s2 s2 sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XS1
XS4 s4 s4 half half sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XS1
XS5 s5 s5 s4 s4 sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XS1
XS6 vss vss s5 s5 sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XS1

* hold vcm at half
* A class-A transconductor of 5 nA, so its drive never exceeds a few nA. Only nfet junctions touch
* vcm: the pull-up passes through an nfet cascode on vdd, which turns off when the supply collapses.
XH1 h1 half st vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate on half
XH2 h2 vcm st vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XH1
XH3 h1 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L4 diode, 2.5 nA
XH4 h2 h2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XH3
XH5 hu h1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up copy of the half side
XH6 hu vdd vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, keeps p+ off vcm
XH7 hd h2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down copy of the vcm side
XH8 hd hd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L4 diode, as XH3
XH9 vcm hd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XH8

* boost while armed
* The pair's difference current, rectified by the diode XBG, is copied 150 times into vcm, so the
* boost tapers to zero as vcm reaches half and cannot push vcm past it.
XBT bt iref bs vss sky130_fd_pr__nfet_01v8 w=200 l=1 ad=58 as=58 pd=401 ps=401 $ W/L 800 times XMB's, about 2.5 uA of tail at tt
XBS bs t bw vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switches, armed and inside the window
XBW bw w vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XBS
XBA ca vcm bt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gates, so half stays at the MIMs' ratio
XBB cb half bt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XBA
XBE ba vdd ca vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascodes keep g's swing off the pair
XBF g vdd cb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XBE
XBC ba ba vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, so the copy holds from a 1 V supply
XBD g ba vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XBC
XBG g g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode of the difference, small so g stays fast
XBP m g vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.5 ad=87 as=87 pd=601 ps=601 $ 150 times XBG
XBN m vdd vcm vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=81 ps=81 $ keeps p+ off vcm in a dip, W40 passes the boost at slow_cold

* arm the boost
* t hangs from vdd, so it starts high on every rise of the supply, and XTD lets it fall in about
* 50 us. XTG, a copy of the boost, holds it up while the boost runs. Once t has fallen, g sits at
* the rail and nothing can lift t again until the supply moves.
XCT vdd t sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
XTD t iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 nA
XTG t g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one 75th of the boost

* close the window
* A forced vcm below half, as from a tester's source, would keep the boost running and t high, so
* w shuts the tail for good 12 to 20 ms after the supply rises. w hangs from vdd and falls through
* twelve L8 units in series.
XCW vdd w sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, with the units' 0.1 nA sets the window
XW1 w iref w1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ twelve in series
XW2 w1 iref w2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XW1
XW3 w2 iref w3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XW1
XW4 w3 iref w4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XW1
XW5 w4 iref w5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XW1
XW6 w5 iref w6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XW1
XW7 w6 iref w7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XW1
XW8 w7 iref w8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XW1
XW9 w8 iref w9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XW1
XW10 w9 iref w10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XW1
XW11 w10 iref w11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XW1
XW12 w11 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XW1
.ends vcm_bias
