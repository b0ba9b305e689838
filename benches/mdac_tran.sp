* mdac_cmff stage 1 transfers, loaded by a second stage
.param vdd=1.8
* corner models, temperature and supply from a header like signoff's, named by SIGNOFF_HEADER
.include $SIGNOFF_HEADER
.include ../spice/mdac_cmff.spice
.include ../spice/bias.spice
.include ../spice/ladder.spice
.include ../spice/subadc.spice
.include ../spice/stage.spice
.include ../spice/stage4_load.spice
.include ../spice/refcap.spice

* supply and references
VDD vdd 0 {vdd}
VCM vcm_src 0 0.9
RCM vcm_src vcm 50
VRP vrefp_src 0 1.3
RRP vrefp_src vrefp 50
VRN vrefn_src 0 0.5
RRN vrefn_src vrefn 50
* on-chip decoupling of the macro
XDCM vcm 0 refcap
XDRP vrefp 0 refcap
XDRN vrefn 0 refcap

* clocks, stage 1 samples on PH1
VPH1 ph1_src 0 pulse({vdd} 0 49n 0.1n 0.1n 51.9n 100n)
RPH1 ph1_src ph1 50
VPH2 ph2_src 0 pulse(0 {vdd} 51n 0.1n 0.1n 47.9n 100n)
RPH2 ph2_src ph2 50

* bias block, its stage-3 outputs into mirror diodes like those of a stage
XBIAS vdd 0 vrefp vrefn iramp1 iramp2 iramp3 izcd1 izcd2 izcd3 bias
XD3P iramp3 iramp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XD3N izcd3 izcd3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* comparator taps for the sub-ADCs of stages 2 and 3
XLAD vdd 0 vrefp vrefn t06 t07 t08 t09 t10 t11 t12 ladder

* one input a cycle: differential 0.05, 0.5, -0.5, 0.75 and -0.75 V at 0.9 V common mode,
* then 0.1 V at 0.8 V and -0.1 V at 1.0 V. The first cycle repeats the first input and is not
* measured, because the load stage starts from an arbitrary state.
VINP vinp_src 0 pwl(0 0.925 199.5n 0.925 199.7n 1.15 299.5n 1.15 299.7n 0.65 399.5n 0.65 399.7n 1.275 499.5n 1.275 499.7n 0.525 599.5n 0.525 599.7n 0.85 699.5n 0.85 699.7n 0.95)
RINP vinp_src vinp 50
VINN vinn_src 0 pwl(0 0.875 199.5n 0.875 199.7n 0.65 299.5n 0.65 299.7n 1.15 399.5n 1.15 399.7n 0.525 499.5n 0.525 499.7n 1.275 599.5n 1.275 599.7n 0.75 699.5n 0.75 699.7n 1.05)
RINN vinn_src vinn 50

* sub-ADC decisions for each input
VDUP dup_src 0 pwl(0 0 199.5n 0 199.7n {vdd} 299.5n {vdd} 299.7n 0 399.5n 0 399.7n {vdd} 499.5n {vdd} 499.7n 0)
RDUP dup_src dup 1k
VDMID dmid_src 0 pwl(0 {vdd} 199.5n {vdd} 199.7n 0 599.5n 0 599.7n {vdd})
RDMID dmid_src dmid 1k
VDDN ddn_src 0 pwl(0 0 299.5n 0 299.7n {vdd} 399.5n {vdd} 399.7n 0 499.5n 0 499.7n {vdd} 599.5n {vdd} 599.7n 0)
RDDN ddn_src ddn 1k

* mid trim code 1000
VTH trim_hi 0 {vdd}
RT3 trim_hi trim3 1k
RT2 0 trim2 1k
RT1 0 trim1 1k
RT0 0 trim0 1k

XDUT vdd 0 vinp vinn voutp voutn vcm vrefp vrefn ph1 ph2 dup dmid ddn iramp1 izcd1 trim3 trim2 trim1 trim0 mdac_cmff

* stage 2 with its sub-ADC, sampling while stage 1 transfers
XLOAD vdd 0 voutp voutn l2outp l2outn vcm vrefp vrefn t10 t08 ph2 ph1 iramp2 izcd2 trim_hi 0 0 0 l2h l2l stage

* stage 3 input (C1 and CMFF caps behind their switches) and its sub-ADC
XL3 vdd 0 l2outp l2outn vcm ph1 ph2 stage4_load
XSUB3 vdd 0 l2outp l2outn t10 t08 vcm ph1 ph2 l3up l3mid l3dn l3h l3l subadc
CL3UP l3up 0 3f
CL3MID l3mid 0 3f
CL3DN l3dn 0 3f

.control
set num_threads=1
save vdd voutp voutn xdut.xp xdut.yp xdut.xn xdut.yn xdut.zp xdut.zn xdut.en2p xdut.en2n xdut.cg1p xdut.cg1n xdut.cg2p xdut.cg2n xdut.vcasp xdut.vcasn
tran 0.1n 800n 0 0.1n

* inputs and ideal DAC levels
let vd = vector(8)*0
let vd[0] = 0.05
let vd[1] = 0.05
let vd[2] = 0.5
let vd[3] = -0.5
let vd[4] = 0.75
let vd[5] = -0.75
let vd[6] = 0.1
let vd[7] = -0.1
let vdac = vector(8)*0
let vdac[2] = 0.4
let vdac[3] = -0.4
let vdac[4] = 0.4
let vdac[5] = -0.4
let res = vector(8)*0
let cm = vector(8)*0
let err_worst = 0
let half = v(vdd)[0]/2
let last = length(time) - 1
let prev = last - 1
let ta_all = time[0,$&prev]
let tb_all = time[1,$&last]
let faults = 0
let os_worst = -1
let kick_worst = 1
let ratio_worst = 100
let loop_worst = 0
let loop_fine_worst = 0
let k = 1
while k < 8
  let ta = 100n*k + 51n
  let tb = 100n*k + 99n
  let te = 100n*k + 98.5n
  let tp = ta + 3n
  let inwin = (ta_all gt ta) and (tb_all lt tb)
  let atend = (ta_all le te) and (tb_all gt te)
  let frac = (te - ta_all)/(tb_all - ta_all)
  let bad = 0
  foreach h p n
    * edges of Z and EN2 inside the transfer
    let zhi = v(xdut.z$h) gt half
    let zrise = (zhi[1,$&last] gt zhi[0,$&prev]) and inwin
    let edges_$h = mean(zrise)*length(zrise)
    let tz1 = vecmin(tb_all + (1 - zrise))
    let enhi = v(xdut.en2$h) gt half
    let enrise = (enhi[1,$&last] gt enhi[0,$&prev]) and inwin
    let ten2 = vecmin(tb_all + (1 - enrise))
    let en2end = mean(atend*enhi[1,$&last])*length(atend)
    if (abs(edges_$h - 2) > 0.5) or (en2end > 0.5)
      let bad = 1
    end

    * output at the end of the phase
    let vo = v(vout$h)
    let out_$h = mean(atend*(vo[0,$&prev] + (vo[1,$&last] - vo[0,$&prev])*frac))*length(atend)

    * first crossing of X over Y after the preset, and the coarse cascode gate rising past mid level
    let dxy = v(xdut.x$h) - v(xdut.y$h)
    let d0 = dxy[0,$&prev]
    let d1 = dxy[1,$&last]
    let tcross = ta_all - d0*(tb_all - ta_all)/(abs(d1 - d0) + 1e-12)
    let xrise = (d0 lt 0) and (d1 ge 0) and (ta_all gt tp) and (tb_all lt tb)
    let tx1 = vecmin(tcross*xrise + (1 - xrise))
    let gmid = v(xdut.cg1$h) - v(vdd)/2
    let g0 = gmid[0,$&prev]
    let g1 = gmid[1,$&last]
    let tgate = ta_all - g0*(tb_all - ta_all)/(abs(g1 - g0) + 1e-12)
    let grise = (g0 lt 0) and (g1 ge 0) and (ta_all ge tx1) and (tb_all lt tb)
    let tg1 = vecmin(tgate*grise + (1 - grise))
    if (tx1 < 1e-3) and (tg1 < 1e-3)
      let dl = tg1 - tx1
      let loop_worst = (loop_worst + dl + abs(loop_worst - dl))/2
    end

    * second crossing and the fine cascode gate
    let xrise2 = (d0 lt 0) and (d1 ge 0) and (ta_all gt ten2) and (tb_all lt tb)
    let tx2 = vecmin(tcross*xrise2 + (1 - xrise2))
    let gmid = v(xdut.cg2$h) - (v(vdd) + v(xdut.vcas$h))/2
    let g0 = gmid[0,$&prev]
    let g1 = gmid[1,$&last]
    let tgate = ta_all - g0*(tb_all - ta_all)/(abs(g1 - g0) + 1e-12)
    let grise = (g0 lt 0) and (g1 ge 0) and (ta_all ge tx2) and (tb_all lt tb)
    let tg2 = vecmin(tgate*grise + (1 - grise))
    if (tx2 < 1e-3) and (tg2 < 1e-3)
      let dl = tg2 - tx2
      let loop_fine_worst = (loop_fine_worst + dl + abs(loop_fine_worst - dl))/2
    end

    * coarse overshoot and kick: X and Y where the fine source starts, against Y at the first edge
    if (tz1 < 1e-3) and (ten2 < 1e-3)
      let at1 = (ta_all le tz1) and (tb_all gt tz1)
      let f1 = (tz1 - ta_all)/(tb_all - ta_all)
      let at2 = (ta_all le ten2) and (tb_all gt ten2)
      let f2 = (ten2 - ta_all)/(tb_all - ta_all)
      let vy = v(xdut.y$h)
      let vx = v(xdut.x$h)
      let ylow = mean(at1*(vy[0,$&prev] + (vy[1,$&last] - vy[0,$&prev])*f1))*length(at1)
      let yhigh = mean(at2*(vy[0,$&prev] + (vy[1,$&last] - vy[0,$&prev])*f2))*length(at2)
      let xcoarse = mean(at2*(vx[0,$&prev] + (vx[1,$&last] - vx[0,$&prev])*f2))*length(at2)
      let os_$h = xcoarse - ylow
      let kick_$h = yhigh - ylow
      let os_worst = (os_worst + os_$h + abs(os_worst - os_$h))/2
      let kick_worst = (kick_worst + kick_$h - abs(kick_worst - kick_$h))/2
      if os_$h > 1m
        let ratio = kick_$h/os_$h
        let ratio_worst = (ratio_worst + ratio - abs(ratio_worst - ratio))/2
      end
    else
      let os_$h = 0
      let kick_$h = 0
    end
  end
  if bad > 0.5
    let faults = faults + 1
  end
  let res_diff = out_p - out_n
  let res_cm = (out_p + out_n)/2
  let err = res_diff - 2*(vd[k] - vdac[k])
  echo "transfer $&k: edges $&edges_p $&edges_n, residue $&res_diff V, common mode $&res_cm V, error $&err V, coarse overshoot $&os_p $&os_n V, kick $&kick_p $&kick_n V"
  let res[k] = res_diff
  let cm[k] = res_cm
  if k < 6
    let err_worst = (err_worst + abs(err) + abs(err_worst - abs(err)))/2
  end
  let k = k + 1
end

let phase_faults = faults
let os_coarse_mv = 1000*os_worst
let kick_mv = 1000*kick_worst
let kick_over_os = ratio_worst
let loop_delay_ns = 1e9*loop_worst
let residue_error_mv = 1000*err_worst
let cm_shift_mv = 1000*(cm[6] - cm[7])
print phase_faults residue_error_mv cm_shift_mv
if os_worst > -0.5
  print os_coarse_mv kick_mv kick_over_os
end
if loop_worst > 0
  print loop_delay_ns
end

.endc
.end
