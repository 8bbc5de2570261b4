trim DAC code sweep

* supply
vsup vdd 0 {vdd}

* reference, detector and comparator loads
xref vdd 0 ndac ndet ncmp ngrd iref_vcm iref_lim ptat_reference
xlvcm iref_vcm iref_vcm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xllim iref_lim iref_lim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsense ndac iin 0
xdet ndet ndet 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp ncmp ncmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DAC into the filter's bias diode, the filter input held at the carrier-off level
.include cells/gmc_lowpass.spice
xdac vdd 0 iin iout t0 t1 t2 t3 t4 trim_dac
vout ibias iout 0
xfilter vdd 0 fin fout ibias gmc_lowpass
vfin fin 0 0.6

* trim pins
vt0 s0 0 0
vt1 s1 0 0
vt2 s2 0 0
vt3 s3 0 0
vt4 s4 0 0
rt0 s0 t0 1k
rt1 s1 t1 1k
rt2 s2 t2 1k
rt3 s3 t3 1k
rt4 s4 t4 1k

* start the reference string near its 20 nA level
* The kit's res_xhigh_po body can hold the string at a false point above the supply, and with the
* diode-tied OTA one mismatch sample landed there at a single code, so every op starts from here.
.nodeset v(xref.nr)=0.085 v(xref.nx)=0.07

* wire loads
cw1 ndac 0 5f
cw2 iout 0 5f
cw3 ndet 0 5f
cw4 ncmp 0 5f

.control
set num_threads=1
op
let vhigh = v(vdd)
let iref_na = i(vsense)*1e9
setplot new
set sweep = $curplot
let vhigh = op1.vhigh
let iref_na = op1.iref_na
let iout = vector(32)
let vdrain = vector(32)

* step the code through all 32 values
let code = 0
while code < 32
  let rest = code
  foreach pin vt0 vt1 vt2 vt3 vt4
    let bit = rest - 2*floor(rest/2)
    let level = bit*vhigh
    alter $pin dc = $&level
    let rest = floor(rest/2)
  end
  op
  set point = $curplot
  setplot $sweep
  let iout[code] = {$point}.i(vout)
  let vdrain[code] = {$point}.v(iout)
  let code = code + 1
end

* find the smallest step
let lsb = (iout[31] - iout[0])/31
let steps = (iout[1,31] - iout[0,30])/lsb
let iout0_na = iout[0]*1e9
let iout16_na = iout[16]*1e9
let iout31_na = iout[31]*1e9
let lsb_na = lsb*1e9
let headroom16 = vhigh - vdrain[16]
let min_step_lsb = vecmin(steps)
let max_step_lsb = vecmax(steps)
let gain_pct = 100*(iout[16]/(4*iref_na*1e-9) - 1)

* hold code 16 and step the supply
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
let supply = vector(2)
let supply[0] = 1.62
let supply[1] = 1.98
let iout_step = vector(2)
let iref_step = vector(2)
let index = 0
while index < 2
  let level = supply[index]
  alter vsup dc = $&level
  alter vt4 dc = $&level
  op
  set point = $curplot
  setplot $sweep
  let iout_step[index] = {$point}.i(vout)
  let iref_step[index] = {$point}.i(vsense)*1e9
  let index = index + 1
end
let supply_pct = 100*(iout_step[1]/iout_step[0] - 1)
let mirror_supply_pct = 100*((iout_step[1]/iref_step[1])/(iout_step[0]/iref_step[0]) - 1)

* fail every figure outside 0.5x to 2x of the 20 nA reference
* A DAC whose output falls with the code is monotonic but trims the wrong way, so it fails too.
if iref_na < 10 | iref_na > 40 | vecmin(iref_step) < 10 | vecmax(iref_step) > 40 | lsb <= 0
  let min_step_lsb = -1
  let gain_pct = 100
  let supply_pct = 100
  let mirror_supply_pct = 100
end
print iref_na iout0_na iout16_na iout31_na lsb_na headroom16 max_step_lsb
print gain_pct supply_pct mirror_supply_pct
print min_step_lsb
.endc
.end
