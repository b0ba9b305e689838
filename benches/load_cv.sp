* capacitance that a sampling stage 2 puts on a stage-1 output, against the output voltage
.param vdd=1.8
* corner models, temperature and supply from a header like signoff's, named by SIGNOFF_HEADER
.include $SIGNOFF_HEADER
.include ../spice/mdac_cmff.spice
.include ../spice/bias.spice
.include ../spice/ladder.spice
.include ../spice/subadc.spice
.include ../spice/stage.spice
.include ../spice/stage4_load.spice
VDD vdd 0 {vdd}
VCM vcm 0 0.9
VRP vrefp 0 1.3
VRN vrefn 0 0.5
XBIAS vdd 0 vrefp vrefn iramp1 iramp2 iramp3 izcd1 izcd2 izcd3 bias
XD1P iramp1 iramp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XD3P iramp3 iramp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XD1N izcd1 izcd1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD3N izcd3 izcd3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLAD vdd 0 vrefp vrefn t06 t07 t08 t09 t10 t11 t12 ladder
VPH1 ph1 0 0
VPH2 ph2 0 {vdd}
VOP voutp 0 dc 0.9 ac 1
VON voutn 0 dc 0.9
VTH trim_hi 0 {vdd}
XLOAD vdd 0 voutp voutn l2outp l2outn vcm vrefp vrefn t10 t08 ph2 ph1 iramp2 izcd2 trim_hi 0 0 0 l2h l2l stage
XL3 vdd 0 l2outp l2outn vcm ph1 ph2 stage4_load
XSUB3 vdd 0 l2outp l2outn t10 t08 vcm ph1 ph2 l3up l3mid l3dn l3h l3l subadc
CL3UP l3up 0 3f
CL3MID l3mid 0 3f
CL3DN l3dn 0 3f
.control
set num_threads=1
foreach v 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4
  alter vop dc = $v
  ac lin 1 1e6 1e6
  let c = -imag(i(vop))/(2*pi*1e6)
  let cf = c*1e15
  echo "vout $v C_load_fF $&cf"
end
.endc
.end
