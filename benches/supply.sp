supply receiver testbench
.include cells/gmc_lowpass.spice
.include cells/lfwake.spice
.include benches/reader_tank.sp
.include benches/trim_pins.sp

* supply ramp
vsource supply 0 pwl(0 0 100u {vdd})
rsource supply vdd 1

* trim pins at code 16
xpins vdd 0 trim0 trim1 trim2 trim3 trim4 trim_pins_code16

* idle until 1 ms, then one bit of carrier at 0.8 V and one without
vkey key 0 pwl(0 0 1m 0 1.002m 1 1.5m 1 1.502m 0)
bemf emf 0 v = 0.8/20 * v(key) * sin(2*3.14159265*125e3*time)
xtank vdd emf rfin vcm reader_tank

xdut vdd 0 rfin vcm trim0 trim1 trim2 trim3 trim4 wake lfwake
* Start the guard's resistor copy at 0 V, away from the res_xhigh_po false branch.
.nodeset v(xdut.xguard.tx)=0 v(xdut.xguard.t)=0
* Start the detector's resistor at 0 V too. With vcm on the board's capacitor alone, Newton
* otherwise found its false root in the operating point at 0 V supply.
.nodeset v(xdut.xdetector.drain)=0
cload wake 0 10p

.control
set num_threads=1
save i(vsource) v(wake) @m.xdut.xreference.xm5.msky130_fd_pr__pfet_01v8[id]
tran 0.2u 2m 0 0.2u
meas tran idle_a avg i(vsource) from=0.5m to=1m
meas tran active_a avg i(vsource) from=1m to=2m
meas tran iref_a find @m.xdut.xreference.xm5.msky130_fd_pr__pfet_01v8[id] at=1m
let iref_na = abs(iref_a) * 1e9
print iref_na
let idd = max(abs(idle_a), abs(active_a)) * 1e6
if iref_na < 10 or iref_na > 40
  echo "reference current outside 0.5x to 2x of 20 nA"
  let idd = 1000
end
let idd_ua = idd
print idd_ua
.endc
.end
