step filter testbench at code 16
.include cells/gmc_lowpass.spice

vsupply vdd 0 {vdd}

* reference and DAC at code 16
xreference vdd 0 iref_dac iref_det iref_cmp iref_grd iref_vcm iref_lim ptat_reference
xlvcm iref_vcm iref_vcm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xllim iref_lim iref_lim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac vdd 0 iref_dac ibias 0 0 0 0 vdd trim_dac

* detector, comparator and guard as the reference's other loads
xdetector vdd 0 vcm vcm iref_det envidle thr envelope_detector
vcm vcm 0 {vdd/2}

* step 50 mV from the 0.6 V carrier-off level, 1 us edge at 1 ms, 10 kohm source
vin src 0 pwl(0 0.6 1m 0.6 1.001m 0.65)
rsrc src in 10k

xfilter vdd 0 in out ibias gmc_lowpass
xcomparator vdd 0 out thr iref_cmp data hysteresis_comparator
xguard vdd 0 iref_grd data wake wake_guard
* Start the guard's resistor copy at the supply, away from the res_xhigh_po false branch, and
* hold it there for the operating point, because a nodeset alone left one sample on that branch.
.nodeset v(xguard.tx)={vdd} v(xguard.t)={vdd}
.ic v(xguard.tx)={vdd} v(xguard.t)={vdd}
cload wake 0 10p

* estimated wire loads
cwire_in in 0 5f
cwire_out out 0 5f
cwire_ibias ibias 0 3f

.control
set num_threads=1
save v(out) @m.xreference.xm5.msky130_fd_pr__pfet_01v8[id]
tran 1u 4m 0 2u

* measure the step and its peak
meas tran vbefore find v(out) at=0.99m
meas tran vpeak max v(out) from=1m to=4m
meas tran vfinal avg v(out) from=3.5m to=4m
meas tran vlatemax max v(out) from=3m to=4m
meas tran vlatemin min v(out) from=3m to=4m
meas tran iref_a find @m.xreference.xm5.msky130_fd_pr__pfet_01v8[id] at=0.99m
let iref_na = abs(iref_a)*1e9
let rise = vfinal - vbefore
echo "output step $&rise V"

* a stuck, dead or ringing filter, or a reference out of its window, reads 100 %
let overshoot_pct = 100
let reached = abs(rise - 50m) le 2.5m
let quiet = (vlatemax - vlatemin) le 2.5m
let biased = (iref_na ge 10) and (iref_na le 40)
if reached and quiet and biased
  let overshoot_pct = 100*(vpeak - vfinal)/rise
end
print iref_na
print overshoot_pct
.endc
.end
