linear_ota block bench: junctions, gm against common mode, input and output capacitance
* bias the nbias diode from the reference, as in gmc_lowpass
vdd vdd 0 {vdd}
xref vdd 0 nbias iref_det iref_cmp iref_grd ptat_reference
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

.save v(vdd) v(inpf) v(outf) v(inpg) v(inng) v(xfol.x1) v(xfol.x2) v(xgm.x1) v(xgm.x2) i(vif) i(vdp) i(vo)

.control
set num_threads=1
op
let vtop = v(vdd) - 0.3
let centre = v(vdd)/2 + 0.075
let lo = centre - 0.4
let hi = centre + 0.4
set vtop = $&vtop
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
.endc
.end
