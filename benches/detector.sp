envelope detector, comparator and guard behind the reader tank

.param carrier=0.3

* power the blocks
vsup vdd 0 {vdd}

* bias the blocks from the reference, its DAC output loaded as in the receiver
xref vdd 0 iref_dac ibias_det ibias_cmp iref_grd iref_vcm iref_lim ptat_reference
xldac iref_dac iref_dac 0 0 sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58

* shape the envelope, scaled to {carrier}
* Settle, ramp the peak from 0.1 to 0.35 V, send a 500 us burst at {carrier}, then one at 0.8 V
* and one at 1.5 V.
vook ook 0 pwl(0 0 300u 0 301u {0.1/carrier} 1300u {0.35/carrier} 1301u 0
+ 1800u 0 1801u 1 2300u 1 2301u 0
+ 2800u 0 2801u {0.8/carrier} 3300u {0.8/carrier} 3301u 0
+ 3800u 0 3801u {1.5/carrier} 4300u {1.5/carrier} 4301u 0)

* reader field and tank
.include benches/reader_tank.sp
bemf emf 0 v = {carrier/20} * sin(2*3.14159265*125e3*time) * v(ook)
xtank vdd emf rfin vcm reader_tank

* the part's own tank return, on the board's capacitor in the fixture
xvcm vdd 0 iref_vcm vcm vcm_bias
cwire_vcm iref_vcm 0 5f

* load env with the filter input and slice it against thr
XD vdd 0 rfin vcm ibias_det env thr envelope_detector
XL vdd 0 rfin vcm iref_lim field_limiter
XCF env 0 sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8 $ 0.12 pF, the drawn OTA's input (122 to 125 fF extracted)
XC vdd 0 env thr ibias_cmp out hysteresis_comparator
XG vdd 0 iref_grd out wake wake_guard
* Start the guard's resistor copy at the supply, away from the res_xhigh_po false branch, and
* hold it there for the operating point, because a nodeset alone left one sample on that branch.
.nodeset v(xg.tx)={vdd} v(xg.t)={vdd}
.ic v(xg.tx)={vdd} v(xg.t)={vdd}
cpin wake 0 10p

* add wire loads
cwire_env env 0 5f
ienvac 0 env dc 0 ac 1
cwire_thr thr 0 5f
cwire_det ibias_det 0 3f
cwire_cmp ibias_cmp 0 5f

.control
set num_threads=1
save @m.xref.xm6.msky130_fd_pr__pfet_01v8[id] v(vdd) v(ook) v(rfin) v(vcm) v(env) v(thr) v(out) @m.xd.xms1.msky130_fd_pr__nfet_01v8[id] @m.xd.xms2.msky130_fd_pr__nfet_01v8[id] @m.xd.xms3.msky130_fd_pr__nfet_01v8[id]
tran 0.1u 4400u 0 0.1u

let half = 0.5*v(vdd)[0]

* check the detector's bias
let iref_na = -1
meas tran iref_a avg @m.xref.xm6.msky130_fd_pr__pfet_01v8[id] from=250u to=300u
let iref_na = abs(iref_a)*1e9
echo "iref_na = $&iref_na"

let peak = v(rfin) - v(vcm)
let margin = v(env) - v(thr)

* measure carrier-off levels
let env_off_v = -1
let thr_v = -1
meas tran env_off_v avg v(env) from=250u to=300u
meas tran thr_v avg v(thr) from=250u to=300u
echo "env_off_v = $&env_off_v"
echo "thr_v = $&thr_v"

* measure level and ripple over the last 100 us at 0.8 V
let env_on_v = -1
let env_top = 9
let env_bottom = -9
meas tran env_on_v avg v(env) from=3200u to=3300u
meas tran env_top max v(env) from=3200u to=3300u
meas tran env_bottom min v(env) from=3200u to=3300u
let ripple_mv = 1000*(env_top - env_bottom)
echo "env_on_v = $&env_on_v"
echo "env_top_v = $&env_top"
echo "ripple_mv = $&ripple_mv"


* find the rising trip on the ramp as the rfin peak of the last carrier period
let rise_time = 9
let vth = 9
meas tran rise_time when v(out)=$&half rise=1 from=300u to=1300u
let from_time = rise_time - 8u
meas tran vth max peak from=$&from_time to=$&rise_time
let vth_mv = 1000*vth
echo "vth_mv = $&vth_mv"

* repeat it with env averaged over a carrier period, as the filter passes it
* The comparator trips on ripple tops here, and a short top needs more overdrive than a
* filtered level does, so this figure is an upper bound and vth_mv a lower one.
let trip_margin = 9
meas tran trip_margin max margin from=$&from_time to=$&rise_time
let trip_margin_mv = 1000*trip_margin
echo "trip_margin_mv = $&trip_margin_mv"
let vth_avg_mv = 9999
let probe = rise_time
let average = 0
while probe < 1300u
  let start = probe - 8u
  meas tran average avg margin from=$&start to=$&probe
  if average >= trip_margin
    meas tran vth max peak from=$&start to=$&probe
    let vth_avg_mv = 1000*vth
    break
  end
  let probe = probe + 2u
end
echo "vth_avg_mv = $&vth_avg_mv"

* measure the limited level over the last 100 us at 1.5 V
let env_strong_v = -1
let env_strong_top = 9
meas tran env_strong_v avg v(env) from=4200u to=4300u
meas tran env_strong_top max v(env) from=4200u to=4300u
let strong_rise_v = env_strong_v - env_off_v
let strong_head_v = v(vdd)[0] - env_strong_top
echo "env_strong_v = $&env_strong_v"
echo "env_strong_top_v = $&env_strong_top"
echo "strong_rise_v = $&strong_rise_v"
echo "strong_head_v = $&strong_head_v"

* time the comparator fall after the {carrier} burst stops
let fall_time = 9
meas tran fall_time when v(out)=$&half fall=1 from=2301u to=2800u
let fall_us = 1e6*(fall_time - 2301u)
echo "fall_us = $&fall_us"

* take the droop as the sink current over the capacitance on env, at the carrier-off level
* The ceiling holds env while the tank rings down after each burst, and env then follows the
* ring-down, so no window of the record sees the sink alone.
op
let sink_na = 1e9*(@m.xd.xms1.msky130_fd_pr__nfet_01v8[id] + @m.xd.xms2.msky130_fd_pr__nfet_01v8[id] + @m.xd.xms3.msky130_fd_pr__nfet_01v8[id])
print sink_na
set sink = "$&sink_na"
ac lin 1 100k 100k
let env_pf = 1e12*imag(1/v(env))/(2*pi*100k)
let droop_mv_us = $sink/env_pf
print env_pf droop_mv_us
.endc
.end
