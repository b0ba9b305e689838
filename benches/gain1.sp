* mdac_cmff stage 1 residue gain over the full residue range at trim codes 1000, 0000 and 1111
.param vdd=1.8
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

* Inputs at 0.9 V common mode, one a cycle, with the sub-ADC decision forced so that each sub-range
* is measured over the whole residue range. For each trim code the six full-scale points (-0.8 and
* +0.8 V of residue in each sub-range) run as one chain of alternating sign. At the mid code a point
* near zero residue follows in each sub-range, each after a full-scale residue of the opposite sign,
* so every counted transfer starts from the worst history. Cycle 0 is a start-up precursor.
VINP vinp_src 0 pwl(0 1.3 99.5n 1.3 99.7n 0.5 199.5n 0.5 199.7n 0.9 299.5n 0.9 299.7n 0.7 399.5n 0.7 399.7n
+ 1.1 499.5n 1.1 499.7n 0.9 599.5n 0.9 599.7n 1.3 699.5n 1.3 699.7n 0.675 799.5n 0.675 799.7n 0.7 899.5n 0.7
+ 899.7n 0.925 999.5n 0.925 999.7n 1.3 1099.5n 1.3 1099.7n 1.075 1199.5n 1.075 1199.7n 1.3 1299.5n 1.3 1299.7n
+ 0.5 1399.5n 0.5 1399.7n 0.9 1499.5n 0.9 1499.7n 0.7 1599.5n 0.7 1599.7n 1.1 1699.5n 1.1 1699.7n 0.9 1799.5n
+ 0.9 1799.7n 1.3 1899.5n 1.3 1899.7n 0.5 1999.5n 0.5 1999.7n 0.9 2099.5n 0.9 2099.7n 0.7 2199.5n 0.7 2199.7n
+ 1.1 2299.5n 1.1 2299.7n 0.9 2399.5n 0.9 2399.7n 1.3)
VINN vinn_src 0 pwl(0 0.5 99.5n 0.5 99.7n 1.3 199.5n 1.3 199.7n 0.9 299.5n 0.9 299.7n 1.1 399.5n 1.1 399.7n
+ 0.7 499.5n 0.7 499.7n 0.9 599.5n 0.9 599.7n 0.5 699.5n 0.5 699.7n 1.125 799.5n 1.125 799.7n 1.1 899.5n 1.1
+ 899.7n 0.875 999.5n 0.875 999.7n 0.5 1099.5n 0.5 1099.7n 0.725 1199.5n 0.725 1199.7n 0.5 1299.5n 0.5 1299.7n
+ 1.3 1399.5n 1.3 1399.7n 0.9 1499.5n 0.9 1499.7n 1.1 1599.5n 1.1 1599.7n 0.7 1699.5n 0.7 1699.7n 0.9 1799.5n
+ 0.9 1799.7n 0.5 1899.5n 0.5 1899.7n 1.3 1999.5n 1.3 1999.7n 0.9 2099.5n 0.9 2099.7n 1.1 2199.5n 1.1 2199.7n
+ 0.7 2299.5n 0.7 2299.7n 0.9 2399.5n 0.9 2399.7n 0.5)
RINP vinp_src vinp 50
RINN vinn_src vinn 50

* sub-ADC decisions
VDUP dup_src 0 pwl(0 {vdd} 99.5n {vdd} 99.7n 0 499.5n 0 499.7n {vdd} 699.5n {vdd} 699.7n 0 999.5n 0 999.7n {vdd}
+ 1299.5n {vdd} 1299.7n 0 1699.5n 0 1699.7n {vdd} 1899.5n {vdd} 1899.7n 0 2299.5n 0 2299.7n {vdd})
VDMID dmid_src 0 pwl(0 0 299.5n 0 299.7n {vdd} 499.5n {vdd} 499.7n 0 799.5n 0 799.7n {vdd} 999.5n {vdd} 999.7n 0
+ 1499.5n 0 1499.7n {vdd} 1699.5n {vdd} 1699.7n 0 2099.5n 0 2099.7n {vdd} 2299.5n {vdd} 2299.7n 0)
VDDN ddn_src 0 pwl(0 0 99.5n 0 99.7n {vdd} 299.5n {vdd} 299.7n 0 699.5n 0 699.7n {vdd} 799.5n {vdd} 799.7n 0
+ 1299.5n 0 1299.7n {vdd} 1499.5n {vdd} 1499.7n 0 1899.5n 0 1899.7n {vdd} 2099.5n {vdd} 2099.7n 0)
RDUP dup_src dup 1k
RDMID dmid_src dmid 1k
RDDN ddn_src ddn 1k

* trim code 1000, then 0000 and 1111, changed while stage 1 samples
VT3 trim3_src 0 pwl(0 {vdd} 1299.5n {vdd} 1299.7n 0 1899.5n 0 1899.7n {vdd})
VT2 trim2_src 0 pwl(0 0 1899.5n 0 1899.7n {vdd})
VT1 trim1_src 0 pwl(0 0 1899.5n 0 1899.7n {vdd})
VT0 trim0_src 0 pwl(0 0 1899.5n 0 1899.7n {vdd})
RT3 trim3_src trim3 1k
RT2 trim2_src trim2 1k
RT1 trim1_src trim1 1k
RT0 trim0_src trim0 1k

XDUT vdd 0 vinp vinn voutp voutn vcm vrefp vrefn ph1 ph2 dup dmid ddn iramp1 izcd1 trim3 trim2 trim1 trim0 mdac_cmff

* stage 2 with its sub-ADC, sampling while stage 1 transfers
VTH trim_hi 0 {vdd}
XLOAD vdd 0 voutp voutn l2outp l2outn vcm vrefp vrefn t10 t08 ph2 ph1 iramp2 izcd2 trim_hi 0 0 0 l2h l2l stage

* stage 3 input (C1 and CMFF caps behind their switches) and its sub-ADC
XL3 vdd 0 l2outp l2outn vcm ph1 ph2 stage4_load
XSUB3 vdd 0 l2outp l2outn t10 t08 vcm ph1 ph2 l3up l3mid l3dn l3h l3l subadc
CL3UP l3up 0 3f
CL3MID l3mid 0 3f
CL3DN l3dn 0 3f

.control
set num_threads=1
save vdd vinp vinn dup ddn trim3 trim2 trim1 trim0 voutp voutn
save xdut.xp xdut.yp xdut.xn xdut.yn xdut.zp xdut.zn xdut.en2p xdut.en2n
save xdut.cg1p xdut.cg1n xdut.cg2p xdut.cg2n xdut.vcasp xdut.vcasn
tran 0.2n 2500n 0 0.2n

let cycles = 25
let vd = vector(cycles)*0
let dac = vector(cycles)*0
let code = vector(cycles)*0
let res = vector(cycles)*0
let found = vector(cycles)*0
let half = v(vdd)[0]/2
let last = length(time) - 1
let prev = last - 1
let ta_all = time[0,$&prev]
let tb_all = time[1,$&last]
let vin = v(vinp) - v(vinn)
let decision = (v(dup) gt half) - (v(ddn) gt half)
let trim = 8*(v(trim3) gt half) + 4*(v(trim2) gt half) + 2*(v(trim1) gt half) + (v(trim0) gt half)
let faults = 0
let os_worst = -1
let kick_worst = 1
let ratio_worst = 100
let loop_worst = 0
let loop_fine_worst = 0
let k = 0
while k < cycles
  let ta = 100n*k + 51n
  let tb = 100n*k + 99n
  let te = 100n*k + 98.5n
  let tp = ta + 3n

  * input held at the end of sampling, decision and trim code in transfer
  let ts = 100n*k + 48n
  let ats = (ta_all le ts) and (tb_all gt ts)
  let vd[k] = mean(ats*vin[0,$&prev])*length(ats)
  let tm = 100n*k + 75n
  let atm = (ta_all le tm) and (tb_all gt tm)
  let dac[k] = 0.8*mean(atm*decision[0,$&prev])*length(atm)
  let code[k] = mean(atm*trim[0,$&prev])*length(atm)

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

  * a transfer with a phase fault has no residue; cycle 0 starts the load, so its faults are not counted,
  * but its overshoot and kick enter the worst cases
  let res[k] = out_p - out_n
  let found[k] = (mean(atend)*length(atend) gt 0.5) and (bad lt 0.5)
  if (bad > 0.5) and (k > 0.5)
    let faults = faults + 1
  end
  let res_diff = res[k]
  let res_cm = (out_p + out_n)/2
  let res_vd = vd[k]
  let res_code = code[k]
  echo "transfer $&k: input $&res_vd V, code $&res_code, edges $&edges_p $&edges_n, residue $&res_diff V, cm $&res_cm V"
  let k = k + 1
end
let phase_faults = faults
let os_coarse_mv = 1000*os_worst
let kick_mv = 1000*kick_worst
print phase_faults
if os_worst > -0.5
  print os_coarse_mv kick_mv
end

* gain arithmetic
* A transfer counts when the one before it ended at a full-scale residue of the opposite sign. Its
* slope runs to the counted transfer of the same decision and trim code with the next higher input.
let full_scale = 0.6
let slopes_expected = 12
let count = length(res)
let ideal = 2*vd - dac
let group = 16*(dac/0.8 + 1) + code
let counted = vector(count)*0
let missing = 0
let k = 1
while k < count
  if (abs(ideal[k-1]) > full_scale) and (ideal[k-1]*ideal[k] < 0)
    let counted[k] = 1
    if (found[k] < 0.5) or (found[k-1] < 0.5)
      let missing = missing + 1
    end
  end
  let k = k + 1
end
let slopes = 0
let gain_lo = 100
let gain_hi = -100
let error_hi = 0
let a = 0
while a < count
  if counted[a] > 0.5
    let gap = 100
    let upper = 0
    let b = 0
    while b < count
      if (counted[b] > 0.5) and (abs(group[b] - group[a]) < 0.5) and (vd[b] > vd[a] + 1m)
        if vd[b] - vd[a] < gap
          let gap = vd[b] - vd[a]
          let upper = b
        end
      end
      let b = b + 1
    end
    if gap < 99
      let slope = (res[upper] - res[a])/gap
      let gain_lo = (gain_lo + slope - abs(gain_lo - slope))/2
      let gain_hi = (gain_hi + slope + abs(gain_hi - slope))/2
      let deviation = abs(slope - 2)/2
      let error_hi = (error_hi + deviation + abs(error_hi - deviation))/2
      let slopes = slopes + 1
    end
  end
  let a = a + 1
end
if (missing > 0.5) or (abs(slopes - slopes_expected) > 0.5)
  echo "gain withheld: $&missing counted transfers without a residue, $&slopes slopes of $&slopes_expected"
else
  let gain_min = gain_lo
  let gain_max = gain_hi
  let gain_error_pct = 100*error_hi
  print gain_min gain_max gain_error_pct
end
* end of gain arithmetic
.endc
.end
