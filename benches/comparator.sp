hysteresis comparator alone, slow triangle and steps past the trips

.param vinn=0.6
.param high_step=0.08
.param low_step=-0.08

* power the comparator and bias it from the reference
* The other outputs carry diode loads of one DAC unit and four detector units.
vsup vdd 0 {vdd}
xref vdd 0 ndac ndet ibias ngrd iref_vcm iref_lim ptat_reference
xlvcm iref_vcm iref_vcm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xllim iref_lim iref_lim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldac ndac ndac 0 0 sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xldet1 ndet ndet 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldet2 ndet ndet 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldet3 ndet ndet 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldet4 ndet ndet 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_dac ndac 0 3f
cwire_det ndet 0 3f
cwire_cmp ibias 0 5f
cwire_grd ngrd 0 5f
.nodeset v(xref.nr)=0.085 v(xref.nx)=0.07

* drive inn through the replica's impedance and inp through the filter's
* The triangle spans +/-100 mV at 0.06 mV/us and holds 0.3 ms at each end. The steps follow from
* 7.5 ms, and their levels are set 40 mV past the trips once the first run has measured them.
vinn innx 0 {vinn}
rinn innx inn 6.8meg
cinn inn 0 5f
vinp inpx 0 pwl(0 {vinn-0.1} 3.333m {vinn+0.1} 3.633m {vinn+0.1} 6.967m {vinn-0.1} 7.5m {vinn-0.1}
+ 7.501m {vinn+low_step} 8m {vinn+low_step} 8.001m {vinn+high_step} 8.5m {vinn+high_step}
+ 8.501m {vinn+low_step} 9.1m {vinn+low_step})
rinp inpx inp 1meg
cinp inp 0 5f

* load the comparator with the wake guard and the guard with the 10 pF pin
XC vdd 0 inp inn ibias data hysteresis_comparator
cwire_data data 0 3f
XG vdd 0 ngrd data out wake_guard
* Start the guard's resistor copy at the supply, away from the res_xhigh_po false branch, and
* hold it there for the operating point, because a nodeset alone left one sample on that branch.
.nodeset v(xg.tx)={vdd} v(xg.t)={vdd}
.ic v(xg.tx)={vdd} v(xg.t)={vdd}
cpin out 0 10p

.control
set num_threads=1
save v(vdd) v(inpx) v(innx) v(out) i(vsup) v(xc.slice)
tran 0.1u 7.5m 0 0.5u

let supply = v(vdd)[0]
let level = v(innx)[0]
let half = 0.5*supply
let low10 = 0.1*supply
let high90 = 0.9*supply
let delta = v(inpx) - level

* find the trips on the triangle
* They are read at the sources, because kickback disturbs inp and inn at the edge.
let rise_trip = 1
let fall_trip = -1
meas tran rise_trip find delta when v(out)=$&half rise=1
meas tran fall_trip find delta when v(out)=$&half fall=1
let rise_trip_mv = 1000*rise_trip
let fall_trip_mv = 1000*fall_trip
let hyst_mv = rise_trip_mv - fall_trip_mv
echo "rise_trip_mv = $&rise_trip_mv"
echo "fall_trip_mv = $&fall_trip_mv"
echo "hyst_mv = $&hyst_mv"

* average the rest current at the triangle ends, the reference and the guard included
let high_rest = -1
let low_rest = -1
meas tran high_rest avg i(vsup) from=3.4m to=3.6m
meas tran low_rest avg i(vsup) from=7.1m to=7.5m
let idd_high_na = -1e9*high_rest
let idd_low_na = -1e9*low_rest
echo "idd_high_na = $&idd_high_na"
echo "idd_low_na = $&idd_low_na"

* time the pin edges, 10 to 90 %
let rise_time = 1
let fall_time = 1
meas tran rise_time trig v(out) val=$&low10 rise=1 targ v(out) val=$&high90 rise=1
meas tran fall_time trig v(out) val=$&high90 fall=1 targ v(out) val=$&low10 fall=1
let rise_us = 1e6*rise_time
let fall_us = 1e6*fall_time
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"

* time the slice edges, 20 to 80 %, which set the first inverter's crowbar time
let low20 = 0.2*supply
let high80 = 0.8*supply
let slice_rise = 1
let slice_fall = 1
meas tran slice_rise trig v(xc.slice) val=$&low20 rise=1 targ v(xc.slice) val=$&high80 rise=1
meas tran slice_fall trig v(xc.slice) val=$&high80 fall=1 targ v(xc.slice) val=$&low20 fall=1
let slice_rise_us = 1e6*slice_rise
let slice_fall_us = 1e6*slice_fall
echo "slice_rise_us = $&slice_rise_us"
echo "slice_fall_us = $&slice_fall_us"

* rerun with the steps 40 mV past each trip
let high_level = rise_trip + 0.04
let low_level = fall_trip - 0.04
alterparam high_step = $&high_level
alterparam low_step = $&low_level
reset
tran 0.1u 9.1m 0 0.5u

* time the delay from the step to out at half supply
* The new run's vectors sit in a new plot, so the levels are taken again.
let level = v(innx)[0]
let half = 0.5*v(vdd)[0]
let step_high = 1
let step_low = -1
meas tran step_high find v(inpx) at=8.4m
meas tran step_low find v(inpx) at=9m
let step_high_mv = 1000*(step_high - level)
let step_low_mv = 1000*(step_low - level)
echo "step_high_mv = $&step_high_mv"
echo "step_low_mv = $&step_low_mv"
let rise_delay = 1
let fall_delay = 1
meas tran rise_delay trig v(inpx) val=$&level rise=2 targ v(out) val=$&half rise=2
meas tran fall_delay trig v(inpx) val=$&level fall=2 targ v(out) val=$&half fall=2
let delay_rise_us = 1e6*rise_delay
let delay_fall_us = 1e6*fall_delay
echo "delay_rise_us = $&delay_rise_us"
echo "delay_fall_us = $&delay_fall_us"
.endc
.end
