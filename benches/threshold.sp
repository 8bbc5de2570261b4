threshold receiver testbench
.include cells/gmc_lowpass.spice
.include cells/lfwake.spice
.include benches/reader_tank.sp
.include benches/trim_pins.sp

vsource vdd 0 {vdd}

* trim pins at code 16
xpins vdd 0 trim0 trim1 trim2 trim3 trim4 trim_pins_code16

* carrier peak 0.1 V, up to 0.25 V from 0.3 ms, down from 0.17 V to zero, then hold
* The ramps move 0.1 mV/us through the trip levels, so the 70 us delay through the detector, filter
* and comparator adds only about 7 mV to each trip reading. The zero hold catches a late release.
vlevel level 0 pwl(0 0.1 0.3m 0.1 1.8m 0.25 1.9m 0.17 3.3m 0.03 3.4m 0 3.9m 0)
bemf emf 0 v = v(level)/20 * sin(2*3.14159265*125e3*time)
xtank vdd emf rfin vcm reader_tank

xdut vdd 0 rfin vcm trim0 trim1 trim2 trim3 trim4 wake lfwake
* Start the guard's resistor copy at the supply, away from the res_xhigh_po false branch, and
* hold it there for the operating point, because a nodeset alone left one sample on that branch.
.nodeset v(xdut.xguard.tx)={vdd} v(xdut.xguard.t)={vdd}
.ic v(xdut.xguard.tx)={vdd} v(xdut.xguard.t)={vdd}
cload wake 0 10p

.control
set num_threads=1
save v(wake) v(rfin) v(vcm) @m.xdut.xreference.xm5.msky130_fd_pr__pfet_01v8[id]
tran 0.2u 3.9m 0 0.2u
let wake = v(wake)
let rfin = v(rfin)
let vcm = v(vcm)
let iref = @m.xdut.xreference.xm5.msky130_fd_pr__pfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata threshold.txt wake rfin vcm iref
.endc
.end
