* stage 1 residue at zero input under mismatch, trim codes 1000, 0000, 1111 and 1000: offset and trim step
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
* one mismatch draw a seed
.option seed=1
.temp 27
.param vdd=1.8
.include ../spice/mdac_cmff.spice
.include ../spice/bias.spice

* supply and references
VDD vdd 0 {vdd}
VCM vcm_src 0 0.9
RCM vcm_src vcm 50
VRP vrefp_src 0 1.3
RRP vrefp_src vrefp 50
VRN vrefn_src 0 0.5
RRN vrefn_src vrefn 50
XDCM vcm 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XDRP vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XDRN vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* clocks, stage 1 samples on PH1
VPH1 ph1_src 0 pulse({vdd} 0 49n 0.1n 0.1n 51.9n 100n)
RPH1 ph1_src ph1 50
VPH2 ph2_src 0 pulse(0 {vdd} 51n 0.1n 0.1n 47.9n 100n)
RPH2 ph2_src ph2 50

* bias block, stage 3 outputs into dummy mirror diodes
XBIAS vdd 0 vrefp vrefn iramp1 iramp2 iramp3 izcd1 izcd2 izcd3 bias
XD3P iramp3 iramp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XD3N izcd3 izcd3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* zero differential input at 0.9 V
VINP vinp_src 0 0.9
RINP vinp_src vinp 50
VINN vinn_src 0 0.9
RINN vinn_src vinn 50

* mid decision
VDUP dup 0 0
VDMID dmid_src 0 {vdd}
RDMID dmid_src dmid 1k
VDDN ddn 0 0

* trim 1000, 1000, 0000, 1111, 1000, changed while stage 1 samples
VT3 trim3_src 0 pwl(0 {vdd} 199.5n {vdd} 199.7n 0 299.5n 0 299.7n {vdd})
RT3 trim3_src trim3 1k
VT2 trim2_src 0 pwl(0 0 299.5n 0 299.7n {vdd} 399.5n {vdd} 399.7n 0)
RT2 trim2_src trim2 1k
VT1 trim1_src 0 pwl(0 0 299.5n 0 299.7n {vdd} 399.5n {vdd} 399.7n 0)
RT1 trim1_src trim1 1k
VT0 trim0_src 0 pwl(0 0 299.5n 0 299.7n {vdd} 399.5n {vdd} 399.7n 0)
RT0 trim0_src trim0 1k

XDUT vdd 0 vinp vinn voutp voutn vcm vrefp vrefn ph1 ph2 dup dmid ddn iramp1 izcd1 trim3 trim2 trim1 trim0 mdac_cmff
CSUBP voutp 0 20f
CSUBN voutn 0 20f

* stage 2, sampling while stage 1 transfers
VTH trim_hi 0 {vdd}
RL2MID trim_hi l2mid 1k
XLOAD vdd 0 voutp voutn l2outp l2outn vcm vrefp vrefn ph2 ph1 0 l2mid 0 iramp2 izcd2 trim_hi 0 0 0 mdac_cmff
CL3P l2outp 0 430f
CL3N l2outn 0 430f

.control
set num_threads=1
save voutp voutn xdut.zp xdut.zn xdut.en2p xdut.en2n
tran 0.2n 500n 0 0.2n
let k = 1
while k < 5
  let te = 100n*k + 98.5n
  meas tran op find v(voutp) at=$&te
  meas tran on find v(voutn) at=$&te
  let r = op - on
  let c = (op + on)/2
  echo "cycle $&k residue $&r cm $&c"
  if k = 1
    let r1000 = r
  end
  if k = 2
    let r0000 = r
  end
  if k = 3
    let r1111 = r
  end
  if k = 4
    let r1000b = r
  end
  let k = k + 1
end
let offset_mv = -1000*r1000/2
let offset_again_mv = -1000*r1000b/2
let step_mv = 1000*(r1111 - r0000)/30
print offset_mv offset_again_mv step_mv
.endc
.end
