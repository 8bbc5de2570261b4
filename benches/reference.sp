PTAT reference testbench

* supply
vsupply vdd 0 {vdd}

* reference into its six loads
xref vdd 0 ndac ndet ncmp ngrd nvcm nlim ptat_reference
vmdac ndac ldac 0
vmdet ndet ldet 0
vmcmp ncmp lcmp 0
vmgrd ngrd lgrd 0
vmvcm nvcm lvcm 0
vmlim nlim llim 0
xldac ldac ldac 0 0 sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xldet ldet ldet 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcmp lcmp lcmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlgrd lgrd lgrd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlvcm lvcm lvcm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xllim llim llim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw1 ndac 0 5f
cw2 ndet 0 5f
cw3 ncmp 0 5f
cw4 ngrd 0 5f
cw5 nvcm 0 5f
cw6 nlim 0 5f

* Read the corner's res_xhigh_po sheet resistance, which sets the body tc1 restored below.
vsheet sheet 0 {sw_sky130_fd_pr__res_xhigh_po_rs}

.control
set num_threads=1

* measure the outputs at the corner
op
let vcorner = v(vdd)
let idac_na = i(vmdac)*1e9
let idet_na = i(vmdet)*1e9
let icmp_na = i(vmcmp)*1e9
let igrd_na = i(vmgrd)*1e9
let ivcm_na = i(vmvcm)*1e9
let ilim_na = i(vmlim)*1e9
let startup_na = (abs(@m.xref.xms1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xref.xms3.msky130_fd_pr__nfet_01v8[id]))*1e9
let core_na = (abs(@m.xref.xm3c.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xref.xm4c.msky130_fd_pr__pfet_01v8[id]))*1e9
let sheet = v(sheet)
print idac_na idet_na icmp_na igrd_na ivcm_na ilim_na core_na startup_na
setplot new
set keep = $curplot
let base = op1.idac_na
let tc1 = -1.47e-3 - 5e-7*op1.sheet
let tc2 = 2.7e-6

* step the supply to 1.62 and 1.98 V
alter vsupply dc = 1.62
op
set point = $curplot
setplot $keep
let idac_162_na = {$point}.i(vmdac)*1e9
alter vsupply dc = 1.98
op
set point = $curplot
setplot $keep
let idac_198_na = {$point}.i(vmdac)*1e9
let supply_pct = (idac_198_na - idac_162_na)/base*100
print idac_162_na idac_198_na supply_pct
let vback = op1.vcorner
alter vsupply dc = $&vback

* step the temperature, splitting the series R at the xhigh_po to high_po joint
* The string current is the M4 branch less the start-up pull-down.
option temp=0
op
let istring = abs(@m.xref.xm4c.msky130_fd_pr__pfet_01v8[id]) - @m.xref.xms3.msky130_fd_pr__nfet_01v8[id]
let rx = (v(xref.nr) - v(xref.nx))/istring
let rh = v(xref.nx)/istring
set point = $curplot
setplot $keep
let idac_0c_na = {$point}.i(vmdac)*1e9
let rx_0c = {$point}.rx
let rh_0c = {$point}.rh

option temp=27
op
let istring = abs(@m.xref.xm4c.msky130_fd_pr__pfet_01v8[id]) - @m.xref.xms3.msky130_fd_pr__nfet_01v8[id]
let rx = (v(xref.nr) - v(xref.nx))/istring
let rh = v(xref.nx)/istring
set point = $curplot
setplot $keep
let idac_27c_na = {$point}.i(vmdac)*1e9
let rx_27c = {$point}.rx
let rh_27c = {$point}.rh

option temp=70
op
let istring = abs(@m.xref.xm4c.msky130_fd_pr__pfet_01v8[id]) - @m.xref.xms3.msky130_fd_pr__nfet_01v8[id]
let rx = (v(xref.nr) - v(xref.nx))/istring
let rh = v(xref.nx)/istring
set point = $curplot
setplot $keep
let idac_70c_na = {$point}.i(vmdac)*1e9
let rx_70c = {$point}.rx
let rh_70c = {$point}.rh
let ratio_70_0 = idac_70c_na/idac_0c_na
let ptat_70_0 = 343.15/273.15
print idac_0c_na idac_27c_na idac_70c_na ratio_70_0 ptat_70_0

* series R as ngspice computes it
let r_ngspice_0c_mohm = (rx_0c + rh_0c)/1e6
let r_ngspice_27c_mohm = (rx_27c + rh_27c)/1e6
let r_ngspice_70c_mohm = (rx_70c + rh_70c)/1e6
let xhigh_share_pct = rx_27c/(rx_27c + rh_27c)*100
print r_ngspice_0c_mohm r_ngspice_27c_mohm r_ngspice_70c_mohm xhigh_share_pct

* restore the kit's xhigh_po body coefficient (tnom 25 C), which ngspice drops
let r_kit_0c_mohm = (rx_0c*(1 + tc1*(0 - 25) + tc2*(0 - 25)^2) + rh_0c)/1e6
let r_kit_27c_mohm = (rx_27c*(1 + tc1*(27 - 25) + tc2*(27 - 25)^2) + rh_27c)/1e6
let r_kit_70c_mohm = (rx_70c*(1 + tc1*(70 - 25) + tc2*(70 - 25)^2) + rh_70c)/1e6
let r_kit_0c_pct = (r_kit_0c_mohm/r_kit_27c_mohm - 1)*100
let r_kit_70c_pct = (r_kit_70c_mohm/r_kit_27c_mohm - 1)*100
print tc1 r_kit_0c_mohm r_kit_27c_mohm r_kit_70c_mohm r_kit_0c_pct r_kit_70c_pct

* scale the reference current by the restored R
let idac_kit_0c_na = idac_0c_na*r_ngspice_0c_mohm/r_kit_0c_mohm
let idac_kit_27c_na = idac_27c_na*r_ngspice_27c_mohm/r_kit_27c_mohm
let idac_kit_70c_na = idac_70c_na*r_ngspice_70c_mohm/r_kit_70c_mohm
print idac_kit_0c_na idac_kit_27c_na idac_kit_70c_na
.endc
.end
