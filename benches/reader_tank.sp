* reader coil and tuning
.subckt reader_tank vdd emf rfin vcm tune=1
* mid-supply bias of the tank return, from the board
* 1 k into 100 n settles in 0.1 ms. With 10 k, vcm is still moving when data starts and the part can wake with no field.
bbias vbias 0 v = v(vdd)/2
rbias vbias vcm 1k
cbias vcm 0 100n

* coil of 2 mH and Q 20 at 125 kHz, driven by the induced voltage v(emf)
bemf coil vcm v = v(emf)
lcoil coil coilr 2m
rcoil coilr rfin 78.54
* tune scales the tuning capacitor, for the tolerance runs
ctune rfin vcm {810p*tune}
.ends reader_tank
