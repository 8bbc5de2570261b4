* reader coil and tuning
* The board returns the tank to the part's vcm and decouples vcm with 10 nF. vdd is not used, so
* the instance lines need not change.
.subckt reader_tank vdd emf rfin vcm tune=1
cboard vcm 0 10n

* Give the capacitor its insulation resistance, at the 10 GOhm that X7R parts are specified to.
* It also fixes vcm in the operating point at 0 V supply.
rboard vcm 0 10g

* coil of 2 mH and Q 20 at 125 kHz, driven by the induced voltage v(emf)
bemf coil vcm v = v(emf)
lcoil coil coilr 2m
rcoil coilr rfin 78.54
* tune scales the tuning capacitor, for the tolerance runs
ctune rfin vcm {810p*tune}
.ends reader_tank
