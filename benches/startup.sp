startup receiver testbench
.include cells/gmc_lowpass.spice
.include cells/lfwake.spice
.include benches/reader_tank.sp
.include benches/trim_pins.sp

* supply ramp, 0 to vdd in 100 us
vsource supply 0 pwl(0 0 100u {vdd})
rsource supply vdd 10

* trim pins at code 16
xpins vdd 0 trim0 trim1 trim2 trim3 trim4 trim_pins_code16

* tank idle, no field
vemf emf 0 dc 0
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
save v(vdd) @m.xdut.xreference.xm5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xreference.xms1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xreference.xms3.msky130_fd_pr__nfet_01v8[id]
tran 0.5u 400u 0 1u
let run_us = 400
let iref = abs(@m.xdut.xreference.xm5.msky130_fd_pr__pfet_01v8[id])
let settled = iref[length(iref)-1]
let iref_na = settled*1e9
let startup = abs(@m.xdut.xreference.xms1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xreference.xms3.msky130_fd_pr__nfet_01v8[id])
let startup_na = startup[length(startup)-1]*1e9

* find the first time at 90 % of the settled current
* A settled current outside 0.5x to 2x of 20 nA, or a start-up branch still drawing 1 nA or more,
* reads as the run length.
let above = iref ge 0.9*settled
let t90_us = vecmin(time + (1 - above))*1e6
if iref_na < 10 | iref_na > 40 | startup_na >= 1
  let t90_us = run_us
end
print iref_na startup_na

* keep the current for the datasheet's start-up curve
let vdd_v = v(vdd)
let iref_a = iref
set wr_singlescale
set wr_vecnames
wrdata startup.txt vdd_v iref_a
print t90_us
.endc
.end
