* fine ramp source current and output resistance against output voltage, trim 1000
.param vdd=1.8
* corner models, temperature and supply from a header like signoff's, named by SIGNOFF_HEADER
.include $SIGNOFF_HEADER
.include ../spice/csrc.spice
.include ../spice/bias.spice
VDD vdd 0 {vdd}
VRP vrefp 0 1.3
VRN vrefn 0 0.5
XBIAS vdd 0 vrefp vrefn iramp1 iramp2 iramp3 izcd1 izcd2 izcd3 bias
XD2P iramp2 iramp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XD3P iramp3 iramp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XD2N izcd2 izcd2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD3N izcd3 izcd3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRP iramp1 iramp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRN izcd1 izcd1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
VT3 t3 0 {vdd}
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0
VCG1 cg1 0 {vdd}
XS vdd 0 iramp1 izcd1 cg1 vcas t3 t2 t1 t0 vcas out csrc
VOUT out 0 0.9
.control
set num_threads=1
dc vout 0.3 1.7 0.01
let i2 = i(vout)
let r = -1/deriv(i2)
meas dc i2_06 find i2 at=0.6
meas dc i2_09 find i2 at=0.9
meas dc i2_128 find i2 at=1.28
meas dc i2_135 find i2 at=1.35
meas dc r_09 find r at=0.9
meas dc r_128 find r at=1.28
meas dc r_135 find r at=1.35
let change_128_pct = 100*(i2_128 - i2_06)/i2_09
let change_135_pct = 100*(i2_135 - i2_06)/i2_09
print change_128_pct change_135_pct
op
let mirror_vds = v(vdd) - v(xs.a2)
print mirror_vds
.endc
.end
