gmc_lowpass block bench: corner, Q and THD
vdd vdd 0 {vdd}

* reference and DAC at code 16, the other outputs into diode loads
xref vdd 0 ndac ndet ncmp ngrd iref_vcm iref_lim ptat_reference
xlvcm iref_vcm iref_vcm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xllim iref_lim iref_lim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac vdd 0 ndac ibias 0 0 0 0 vdd trim_dac
xldet ndet ndet 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcmp ncmp ncmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlgrd ngrd ngrd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_dac ndac 0 3f
cwire_ibias ibias 0 5f

* start the reference string near its 20 nA level
.nodeset v(xref.nr)=0.085 v(xref.nx)=0.07

* drive through 10 kohm, 0.8 Vpp at 500 Hz for THD
vin src 0 dc 0.6 ac 1 sin({vdd/2 + 0.075} 0.4 500)
rsrc src in 10k
cwire_in in 0 5f

.include cells/gmc_lowpass.spice
xfilter vdd 0 in out ibias gmc_lowpass

* current probes on n1 and out for their admittances
iprobe1 0 xfilter.n1 dc 0 ac 0
iprobe2 0 out dc 0 ac 0

* load with the comparator input and a wire
XCL out 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
cwire_out out 0 5f

.option reltol=1e-4
.save v(out) v(in) v(vdd) i(vdd) v(xfilter.n1)
.control
set num_threads=1
op
let idd_na = -1e9*i(vdd)
let centre = v(vdd)/2 + 0.075
set centre = $&centre
let iref_na = abs(@m.xref.xm5.msky130_fd_pr__pfet_01v8[id])*1e9
print idd_na iref_na
if iref_na < 10 | iref_na > 40
  echo "reference current outside 0.5x to 2x of 20 nA"
  quit 1
end

* measure the response at the carrier-off level
alter vin dc = 0.6
ac dec 40 10 1meg
let mag = abs(v(out))
let ph = cph(v(out))
meas ac h0 find mag at=10
let h3 = h0/sqrt(2)
meas ac fc when mag=h3 fall=1
meas ac f90 when ph=-1.5707963 fall=1
meas ac h90 find mag at=f90
let fc_khz = fc/1000
let q = h90/h0
let dc_gain_db = 20*log10(h0)
let peak_db = 20*log10(vecmax(mag)/h0)
print fc_khz q dc_gain_db peak_db

* measure it again at mid-range
alter vin dc = $centre
ac dec 40 10 1meg
let mag = abs(v(out))
let ph = cph(v(out))
meas ac h0 find mag at=10
let h3 = h0/sqrt(2)
meas ac fc when mag=h3 fall=1
meas ac f90 when ph=-1.5707963 fall=1
meas ac h90 find mag at=f90
let fc_mid_khz = fc/1000
let q_mid = h90/h0
let dc_gain_mid_db = 20*log10(h0)
print fc_mid_khz q_mid dc_gain_mid_db

* find the capacitance on n1 and out at 4 kHz, at the carrier-off level
* Each node's current is a v1 + b vout, so inject at n1 and at out in turn and solve both runs.
* OTA2 feeds out from out itself, so its excess phase at 4 kHz is counted in c_out.
alter vin dc = 0.6
alter vin ac = 0
alter iprobe1 ac = 1
ac lin 1 4k 4k
let v1a = v(xfilter.n1)
let voa = v(out)
set first = $curplot
alter iprobe1 ac = 0
alter iprobe2 ac = 1
ac lin 1 4k 4k
let v1b = v(xfilter.n1)
let vob = v(out)
let v1a = {$first}.v1a
let voa = {$first}.voa
let det = v1a*vob - v1b*voa
let y1 = vob/det
let yout = v1a/det
let c_n1_ff = 1e15*imag(y1)/(2*pi*4k)
let c_out_ff = 1e15*imag(yout)/(2*pi*4k)
print c_n1_ff c_out_ff
alter iprobe2 ac = 0

* take THD over two whole periods after 2 ms of settling
tran 2u 6m 0 2u
let w0 = 2*pi*500
let vc = v(out)*cos(w0*time)
let vs = v(out)*sin(w0*time)
meas tran c1 integ vc from=2m to=6m
meas tran s1 integ vs from=2m to=6m
let power1 = c1^2 + s1^2
let powerh = 0
foreach k 2 3 4 5 6 7 8 9
  let vc = v(out)*cos($k*w0*time)
  let vs = v(out)*sin($k*w0*time)
  meas tran ck integ vc from=2m to=6m
  meas tran sk integ vs from=2m to=6m
  let powerh = powerh + ck^2 + sk^2
end
let out_vpp = 2*sqrt(power1)/2m
let thd_db = 10*log10(powerh/power1)
print out_vpp thd_db
.endc
.end
