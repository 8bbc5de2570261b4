vcm bias testbench

* supply ramp of 100 us, then a dip to 0 V for 20 us at 3 ms
vsource supply 0 pwl(0 0 100u {vdd} 3m {vdd} 3.001m 0 3.021m 0 3.031m {vdd})
rsource supply vdd 1

* bias the cell from the reference, the other outputs loaded as in the receiver
xref vdd 0 iref_dac iref_det iref_cmp iref_grd iref_vcm iref_lim ptat_reference
xldac iref_dac iref_dac 0 0 sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xldet iref_det iref_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcmp iref_cmp iref_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlgrd iref_grd iref_grd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xllim iref_lim iref_lim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_vcm iref_vcm 0 5f

* cell on the board's 10 nF, its supply pin metered
vmeter vdd vddcell 0
xdut vddcell 0 iref_vcm vcm vcm_bias
cboard vcm 0 10n

* a second cell held by a tester's 50 Ohm source
* The source sweeps 50 mV either side of vdd/2 once the boost's window has closed.
xtref vdd 0 tdac tdet tcmp tgrd tvcm tlim ptat_reference
xtldac tdac tdac 0 0 sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtldet tdet tdet 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtlcmp tcmp tcmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtlgrd tgrd tgrd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtllim tlim tlim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_tvcm tvcm 0 5f
xtester vdd 0 tvcm vcmt vcm_bias
vsweep sweep 0 pwl(0 0 30m 0 31m -0.05 33m 0.05 34m 0)
btester drive 0 v = v(vdd)/2 + v(sweep)
vmtester drive metered 0
rtester metered vcmt 50

.options method=gear
.control
set num_threads=1
save v(vdd) v(vcm) v(vcmt) i(vmeter) i(vmtester) v(xdut.t) v(xdut.w) v(xdut.half)
tran 1u 35m 0 2u

* settled distance from vdd/2, before the dip and at the end
let early = 9
let late = 9
let supply = 9
meas tran early avg v(vcm) from=2.8m to=2.95m
meas tran late avg v(vcm) from=29m to=30m
meas tran supply avg v(vdd) from=29m to=30m
let error_mv = 1000*max(abs(early - supply/2), abs(late - supply/2))

* quiescent current of the cell, without its 5 nA input
let idle_early = 9
let idle_late = 9
meas tran idle_early avg i(vmeter) from=2.5m to=2.95m
meas tran idle_late avg i(vmeter) from=25m to=30m
let quiescent_na = 1e9*max(abs(idle_early), abs(idle_late))

* boost from 10 % to 90 % of the settled level after power-up
let low = 0.1*early
let high = 0.9*early
let t_low = 1
let t_high = 2
meas tran t_low when v(vcm)=$&low rise=1
meas tran t_high when v(vcm)=$&high rise=1
let boost_ua = 1e6*10n*(high - low)/(t_high - t_low)

* settle after the dip, against the level at the end
let after_dip = 9
meas tran after_dip avg v(vcm) from=3.4m to=3.45m
let dip_error_mv = 1000*abs(after_dip - late)

* largest current into the tester's source
let drive = 9
let tester_current = abs(i(vmtester))
meas tran drive max tester_current from=30m to=34m
let drive_ua = 1e6*drive

print error_mv quiescent_na boost_ua dip_error_mv drive_ua
.endc
.end
