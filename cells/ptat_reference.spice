* PTAT current reference
.subckt ptat_reference vdd vss iref_dac iref_det iref_cmp iref_grd iref_vcm iref_lim

* core pair, K = 8
* M2 sits in its own p-well with body tied to source, so I = n*UT*ln(K)/R and n cancels in the OTA gm.
* Every core and mirror device is a stacked pair on one gate. The upper device has 8 to 10 times the
* W/L of the lower one, so it holds the lower drain about 2.3*UT above its source and cuts the DIBL
* pull of the supply about tenfold.
XM1 m1x n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 0.5 keeps 20 nA in weak inversion
XM1C n1 n1 m1x vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2A m2x n1 nr nr sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2B m2x n1 nr nr sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2C m2x n1 nr nr sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2D m2x n1 nr nr sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2E m2x n1 nr nr sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2F m2x n1 nr nr sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2G m2x n1 nr nr sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2H m2x n1 nr nr sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2AC n2 n1 m2x nr sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2BC n2 n1 m2x nr sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2CC n2 n1 m2x nr sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2DC n2 n1 m2x nr sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2EC n2 n1 m2x nr sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2FC n2 n1 m2x nr sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2GC n2 n1 m2x nr sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2HC n2 n1 m2x nr sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* core mirror
XM3 p3x n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L for matching
XM3C n1 n2 p3x vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4 p4x n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4C n2 n2 p4x vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* core resistor, 4.28 MOhm at 27 C
* The res_high_po string (+0.514e-3/K) nulls the res_xhigh_po body coefficient (-2.47e-3/K).
* At 17.7 % xhigh_po by resistance the series R moves by 0.19 % over 0 to 70 C.
XRX nr nx vss sky130_fd_pr__res_xhigh_po w=0.35 l=103.5

* The 3.5 MOhm of res_high_po is cut into 20 equal strips so that it folds into a compact block.
XRH1 nx h1 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH2 h1 h2 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH3 h2 h3 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH4 h3 h4 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH5 h4 h5 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH6 h5 h6 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH7 h6 h7 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH8 h7 h8 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH9 h8 h9 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH10 h9 h10 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH11 h10 h11 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH12 h11 h12 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH13 h12 h13 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH14 h13 h14 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH15 h14 h15 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH16 h15 h16 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH17 h16 h17 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH18 h17 h18 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH19 h18 h19 vss sky130_fd_pr__res_high_po w=0.35 l=176
XRH20 h19 vss vss sky130_fd_pr__res_high_po w=0.35 l=176

* outputs, 20 nA each
XM5 p5x n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5C iref_dac n2 p5x vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6 p6x n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6C iref_det n2 p6x vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7 p7x n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7C iref_cmp n2 p7x vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* guard output, 5 nA
* Mirror units in series act as one longer device, so the output keeps the unit's matching.
* A stack of L8 units does not scale as one device of the summed length: four gave 6.3 nA at tt
* and five give 5.2 nA (reference bench).
XM8A p8a n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8B p8b n2 p8a vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8C p8c n2 p8b vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8D p8d n2 p8c vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8E p8x n2 p8d vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8F iref_grd n2 p8x vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vcm bias output, 5 nA
XM9A p9a n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9B p9b n2 p9a vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9C p9c n2 p9b vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9D p9d n2 p9c vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9E p9x n2 p9d vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9F iref_vcm n2 p9x vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* limiter output, 5 nA
XM10A p10a n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10B p10b n2 p10a vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10C p10c n2 p10b vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10D p10d n2 p10c vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10E p10x n2 p10d vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10F iref_lim n2 p10x vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* start-up
* The pull-up is an off pfet, so the branch draws only leakage once the core runs. The MIM
* couples su to the supply ramp, and the leakage ratio keeps su high if the core ever sits at zero.
XMS1 su vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, leaks 100x the core's off current
XMS2 su n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sinks 5 nA once the core runs
XMS3 n2 su vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the mirror gate low
XCS vdd su sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
