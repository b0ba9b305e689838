* stage 1 offset under mismatch: residue at zero input before trim, trim search at 1.8 V and 27 C, held code back at the corner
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
XDCM vcm 0 refcap
XDRP vrefp 0 refcap
XDRN vrefn 0 refcap

* temperature read back, because reset restores the header's
BTEMPER temper_probe 0 V=temper

* clocks, stage 1 samples on PH1
VPH1 ph1_src 0 pulse({vdd} 0 49n 0.1n 0.1n 51.9n 100n)
RPH1 ph1_src ph1 50
VPH2 ph2_src 0 pulse(0 {vdd} 51n 0.1n 0.1n 47.9n 100n)
RPH2 ph2_src ph2 50

* bias block, stage 3 outputs into dummy mirror diodes
XBIAS vdd 0 vrefp vrefn iramp1 iramp2 iramp3 izcd1 izcd2 izcd3 bias
XD3P iramp3 iramp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XD3N izcd3 izcd3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* comparator taps for the sub-ADCs of stages 2 and 3
XLAD vdd 0 vrefp vrefn t06 t07 t08 t09 t10 t11 t12 ladder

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

* trim pins, code 1000 after every reset; the control block alters the sources for other codes
VT3 trim3_src 0 {vdd}
RT3 trim3_src trim3 1k
VT2 trim2_src 0 0
RT2 trim2_src trim2 1k
VT1 trim1_src 0 0
RT1 trim1_src trim1 1k
VT0 trim0_src 0 0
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
save vdd temper_probe voutp voutn xdut.zp xdut.zn xdut.en2p xdut.en2n

* offset measurement
* Vectors that must outlive a transient are made here, before the first analysis, because ngspice keeps
* them in the constant plot only then. Later ones belong to the plot of the transient that made them.
let trim_vdd = 1.8
let trim_temp = 27
let residue = vector(8)*0
let trial = vector(4)*0
let found = vector(4)*0
let corner_vdd = 0
let corner_temp = 0
let high = 0
let at_trim_point = 0
let found_step = 1
let faults = 0
let wrong = 0
let missing = 0
let step = 0

* Steps 0 to 2 run codes 1000, 0000 and 1111 at the corner. Steps 3 to 6 are the trim search at the trim
* point, MSB first, and step 7 holds the code found back at the corner. Each transient runs three cycles
* from its operating point and reads the residue at the end of the third transfer. A step whose code was
* already run under the same conditions takes that reading instead of running again.
while step < 8
  let reuse = -1

  * conditions
  if (step = 3) and (at_trim_point > 0.5)
    let reuse = 0
  end
  if (step = 3) and (at_trim_point < 0.5)
    alterparam vdd=1.8
    reset
    option temp=27
  end
  if (step = 7) and (at_trim_point < 0.5)
    alterparam vdd=$&corner_vdd
    reset
    option temp=$&corner_temp
  end

  * trim code of this step; after a reset the deck's own code 1000 stands
  if step = 0
    let trial[3] = 1
  end
  if step = 1
    let trial = vector(4)*0
  end
  if step = 2
    let trial = vector(4)*0 + 1
  end
  if (step > 2) and (step < 7)
    let trial = found
    let trial[6 - step] = 1
  end
  if step = 7
    let trial = found
    let code = 8*found[3] + 4*found[2] + 2*found[1] + found[0]
    if code = 0
      let reuse = 1
    end
    if code = 8
      let reuse = 0
    end
    if code = 15
      let reuse = 2
    end
    if at_trim_point > 0.5
      let reuse = found_step
    end
  end
  let drive = high
  if step = 7
    let drive = corner_vdd
  end
  if (step ne 0) and (step ne 3) and (reuse < 0)
    foreach b 3 2 1 0
      let level = drive*trial[$b]
      alter vt$b dc = $&level
    end
  end

  if reuse < 0
    tran 0.2n 300n 0 0.2n

    * A read of a node that is not in the run fails with a message and leaves the old vector in place, so
    * the nodes are looked up first and a missing one withholds the figures.
    let nodes = 0
    foreach node vdd temper_probe voutp voutn xdut.zp xdut.zn xdut.en2p xdut.en2n
      let points = 0
      let points = length(v($node))
      let nodes = nodes + (points gt 0)
    end
    if nodes < 7.5
      let missing = missing + 1
    end

    meas tran outp_end find v(voutp) at=298.5n
    meas tran outn_end find v(voutn) at=298.5n
    let residue[step] = outp_end - outn_end
    let high = v(vdd)[0]
    let now_temp = v(temper_probe)[0]
    if step = 0
      let corner_vdd = high
      let corner_temp = now_temp
      let at_trim_point = (abs(high - trim_vdd) lt 1m) and (abs(now_temp - trim_temp) lt 0.01)
    end

    * supply and temperature that this step meant to run at
    let want_vdd = corner_vdd
    let want_temp = corner_temp
    if (step > 2) and (step < 7)
      let want_vdd = trim_vdd
      let want_temp = trim_temp
    end
    if (abs(high - want_vdd) > 1m) or (abs(now_temp - want_temp) > 0.01)
      echo "step $&step ran at $&high V and $&now_temp C, not $&want_vdd V and $&want_temp C"
      let wrong = wrong + 1
    end

    * a read transfer without exactly two Z edges in a half, or with EN2 still high, is a phase fault
    let half = high/2
    let last = length(time) - 1
    let prev = last - 1
    let ta_all = time[0,$&prev]
    let tb_all = time[1,$&last]
    let inwin = (ta_all gt 251n) and (tb_all lt 299n)
    let atend = (ta_all le 298.5n) and (tb_all gt 298.5n)
    let bad = 0
    foreach h p n
      let zhi = v(xdut.z$h) gt half
      let zrise = (zhi[1,$&last] gt zhi[0,$&prev]) and inwin
      let edges = mean(zrise)*length(zrise)
      let enhi = v(xdut.en2$h) gt half
      let en2end = mean(atend*enhi[1,$&last])*length(atend)
      if (abs(edges - 2) > 0.5) or (en2end > 0.5)
        let bad = 1
      end
    end
    let faults = faults + bad
  else
    let residue[step] = residue[reuse]
  end

  * search decision: a higher code raises the residue, so a trial is kept while its residue is below zero
  if (step > 2) and (step < 7) and (residue[step] < 0)
    let found = trial
    let found_step = step
  end

  let trial_code = 8*trial[3] + 4*trial[2] + 2*trial[1] + trial[0]
  let residue_now = residue[step]
  if reuse < 0
    echo "step $&step: code $&trial_code, residue $&residue_now V"
  else
    echo "step $&step: code $&trial_code, residue $&residue_now V, read at step $&reuse"
  end
  let step = step + 1
end

if missing > 0
  echo "s1_offset withheld: $&missing transients lacked a node that the measurement reads"
end
if wrong > 0
  echo "s1_offset withheld: $&wrong transients ran away from their supply or temperature"
end
if (missing < 0.5) and (wrong < 0.5)
  let pretrim_mv = -1000*residue[0]/2
  let step_mv = 1000*(residue[2] - residue[1])/30
  let pretrim_trim_point_mv = -1000*residue[3]/2
  let trim_code = 8*found[3] + 4*found[2] + 2*found[1] + found[0]
  let trimmed_mv = -1000*residue[7]/2
  let phase_faults = faults
  print pretrim_mv step_mv pretrim_trim_point_mv trim_code trimmed_mv phase_faults
end
echo "s1_offset sequence ended"
* end of offset measurement
.endc
.end
