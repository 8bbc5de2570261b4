linear_ota block bench: junctions, gm against common mode, input and output capacitance
* bias the nbias diode from the reference, as in gmc_lowpass
.include cells/ptat_reference.spice
vdd vdd 0 {vdd}
xref vdd 0 nbias iref_det iref_cmp iref_grd iref_vcm iref_lim ptat_reference
xlvcm iref_vcm iref_vcm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xllim iref_lim iref_lim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldet iref_det iref_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcmp iref_cmp iref_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlgrd iref_grd iref_grd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB3 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB4 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drive the common mode
vcm cm 0 0.9

* sweep a follower over the input range
vif cm cmf 0
rif cmf inpf 10k
cfo outf 0 2p
xfol vdd 0 inpf outf outf nbias linear_ota

* hold the output at the common mode for gm and admittances
vdp cm inpg_s 0 ac 0
rdp inpg_s inpg 10k
vdn cm inng_s 0
rdn inng_s inng 10k
vo outg cm 0 ac 0
xgm vdd 0 inpg inng outg nbias linear_ota

* copy the tie sink and the output cascode of the follower for their saturation voltages
* Extraction renumbers the OTA's devices, so each copy takes its terminal voltages from the
* follower's labelled nets and reports vdsat at the same operating point on either netlist.
ersd rsd 0 xfol.r 0 1
ersg rsg 0 nbias 0 1
xrs rsd rsg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
ecd cd 0 outf 0 1
ecg cg 0 xfol.x2 0 1
ecs cs 0 xfol.c2 0 1
xc2 cd cg cs 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

.save v(vdd) v(inpf) v(outf) v(inpg) v(inng) v(xfol.x1) v(xfol.x2) v(xgm.x1) v(xgm.x2) i(vif) i(vdp) i(vo)
.save v(xfol.r) v(xfol.c2) @m.xrs.msky130_fd_pr__nfet_01v8[vdsat] @m.xc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]

.control
set num_threads=1
op
let vtop = v(vdd) - 0.3
let centre = v(vdd)/2 + 0.075
let lo = centre - 0.4
let hi = centre + 0.4
set vtop = $&vtop
let vstrong = v(vdd) - 0.05
set vstrong = $&vstrong
set centre = $&centre
set lo = $&lo
set hi = $&hi
echo "sweeping common mode 0.45 V to $vtop V"

* sweep twice with the input difference reversed
alter vdp dc = -2.5m
alter vdn dc = 2.5m
dc vcm 0.45 $vtop 0.005
alter vdp dc = 2.5m
alter vdn dc = -2.5m
dc vcm 0.45 $vtop 0.005

* find the worst p+ to well forward bias and the input current
let fwd = max(v(xfol.x1) - v(inpf), v(xfol.x2) - v(outf))
let fwdg = max(v(xgm.x1) - v(inpg), v(xgm.x2) - v(inng))
let fwd_bias_mv = 1000*max(vecmax(fwd), vecmax(fwdg))
let iin_na = 1e9*vecmax(abs(i(vif)))
print fwd_bias_mv iin_na

* take gm at the centre and its spread over 0.8 Vpp
let gm = (dc1.i(vo) - i(vo))/10m
meas dc gmc find gm at=$centre
meas dc gmmax max gm from=$lo to=$hi
meas dc gmmin min gm from=$lo to=$hi
let gm_ns = 1e9*gmc
meas dc gmmean avg gm from=$lo to=$hi
let gm_var_pct = 100*max(gmmax/gmc - 1, 1 - gmmin/gmc)
let gm_span_pct = 50*(gmmax - gmmin)/gmmean
print gm_ns gm_var_pct gm_span_pct

* drive inp alone for attenuation, divider pole and input capacitance
alter vcm dc = $centre
alter vdp dc = 0
alter vdn dc = 0
alter vdp ac = 1
ac dec 20 100 10meg
let adiv = abs(v(xgm.x1) - v(xgm.x2))
meas ac atten find adiv at=100
let apole = atten/sqrt(2)
meas ac fp when adiv=apole fall=1
let pole_khz = fp/1000
let yinv = imag(i(vdp)/v(inpg))
meas ac yin find yinv at=4k
let cin_ff = 1e15*abs(yin)/(2*pi*4k)
print atten pole_khz cin_ff

* drive the output for its capacitance and resistance
alter vdp ac = 0
alter vo ac = 1
ac dec 20 100 10meg
let youtv = imag(i(vo))
let goutv = real(i(vo))
meas ac yout find youtv at=4k
meas ac gout find goutv at=100
let cout_ff = 1e15*abs(yout)/(2*pi*4k)
let rout_mohm = 1e-6/abs(gout)
print cout_ff rout_mohm

* sweep the follower again up to the top of env under a strong field
* A 1.5 V carrier lifts env's ripple tops to 0.055 V under the supply at ff, 1.62 V, 70 C, so this
* sweep ends 0.05 V under it.
echo "sweeping common mode 0.45 V to $vstrong V for the saturation margins"
alter vo ac = 0
alter vcm dc = 0.9
dc vcm 0.45 $vstrong 0.005

* find the least vds - vdsat of the tie sink and the output cascode, and the worst forward bias
let rs_margin = v(xfol.r) - @m.xrs.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_margin = v(outf) - v(xfol.c2) - @m.xc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let rs_margin_mv = 1000*vecmin(rs_margin)
let cascode_margin_mv = 1000*vecmin(cascode_margin)
let top = length(rs_margin) - 1
let rs_top_mv = 1000*rs_margin[top]
let cascode_top_mv = 1000*cascode_margin[top]
let fwds = max(v(xfol.x1) - v(inpf), v(xfol.x2) - v(outf))
let fwd_strong_mv = 1000*vecmax(fwds)
print rs_margin_mv rs_top_mv cascode_margin_mv cascode_top_mv fwd_strong_mv
.endc
.end
