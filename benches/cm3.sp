* cm3: third-stage residue common mode at input common mode vin_cm
.include converter_core.inc
.param vin_cm=0.9

* eight inputs across full scale, one a cycle, each applied while stage 1 transfers the sample before
.param vd1=-0.7 vd2=-0.5 vd3=-0.3 vd4=-0.1 vd5=0.1 vd6=0.3 vd7=0.5 vd8=0.7
vinp inp_drive 0 pwl(0 {vin_cm} 175n {vin_cm} 176n {vin_cm+vd1/2} 275n {vin_cm+vd1/2} 276n {vin_cm+vd2/2}
+ 375n {vin_cm+vd2/2} 376n {vin_cm+vd3/2} 475n {vin_cm+vd3/2} 476n {vin_cm+vd4/2} 575n {vin_cm+vd4/2}
+ 576n {vin_cm+vd5/2} 675n {vin_cm+vd5/2} 676n {vin_cm+vd6/2} 775n {vin_cm+vd6/2} 776n {vin_cm+vd7/2}
+ 875n {vin_cm+vd7/2} 876n {vin_cm+vd8/2})
vinn inn_drive 0 pwl(0 {vin_cm} 175n {vin_cm} 176n {vin_cm-vd1/2} 275n {vin_cm-vd1/2} 276n {vin_cm-vd2/2}
+ 375n {vin_cm-vd2/2} 376n {vin_cm-vd3/2} 475n {vin_cm-vd3/2} 476n {vin_cm-vd4/2} 575n {vin_cm-vd4/2}
+ 576n {vin_cm-vd5/2} 675n {vin_cm-vd5/2} 676n {vin_cm-vd6/2} 775n {vin_cm-vd6/2} 776n {vin_cm-vd7/2}
+ 875n {vin_cm-vd7/2} 876n {vin_cm-vd8/2})

* vdk is sampled at PH1's fall at 100k + 150 ns, and stage 3 ends its transfer 150 ns later
.control
set num_threads=1
save v(xadc.xs1.xmdac.xp) v(xadc.xs1.xmdac.yp) v(xadc.xs1.xmdac.zp) v(xadc.xs1.xmdac.en2p) v(xadc.xs1.xmdac.kickp)
save v(xadc.xs1.xmdac.xn) v(xadc.xs1.xmdac.yn) v(xadc.xs1.xmdac.zn) v(xadc.xs1.xmdac.en2n) v(xadc.xs1.xmdac.kickn)
save v(xadc.xs2.xmdac.xp) v(xadc.xs2.xmdac.yp) v(xadc.xs2.xmdac.zp) v(xadc.xs2.xmdac.en2p) v(xadc.xs2.xmdac.kickp)
save v(xadc.xs2.xmdac.xn) v(xadc.xs2.xmdac.yn) v(xadc.xs2.xmdac.zn) v(xadc.xs2.xmdac.en2n) v(xadc.xs2.xmdac.kickn)
save v(xadc.xs3.xmdac.xp) v(xadc.xs3.xmdac.yp) v(xadc.xs3.xmdac.zp) v(xadc.xs3.xmdac.en2p) v(xadc.xs3.xmdac.kickp)
save v(xadc.xs3.xmdac.xn) v(xadc.xs3.xmdac.yn) v(xadc.xs3.xmdac.zn) v(xadc.xs3.xmdac.en2n) v(xadc.xs3.xmdac.kickn)
save v(xadc.o3p) v(xadc.o3n)

* common-mode measurement
tran 0.1n 1100n 0 0.2n
let cm3 = (v(xadc.o3p) + v(xadc.o3n)) / 2
let ok = 1
let k = 1
let cmmax = 0
let cmmin = 10
while k < 9
  let t = k * 100n + 299.5n
  let cmk = -1
  meas tran cmk find cm3 at=$&t
  if cmk < 0
    let ok = 0
  end
  if cmk > cmmax
    let cmmax = cmk
  end
  if cmk < cmmin
    let cmmin = cmk
  end
  let k = k + 1
end
if ok > 0
  echo cm_max_v = $&cmmax
  echo cm_min_v = $&cmmin
end
* end of common-mode measurement

set wr_singlescale
set wr_vecnames
wrdata phase_probes.txt v(xadc.xs1.xmdac.xp) v(xadc.xs1.xmdac.yp) v(xadc.xs1.xmdac.zp) v(xadc.xs1.xmdac.en2p) v(xadc.xs1.xmdac.kickp) v(xadc.xs1.xmdac.xn) v(xadc.xs1.xmdac.yn) v(xadc.xs1.xmdac.zn) v(xadc.xs1.xmdac.en2n) v(xadc.xs1.xmdac.kickn) v(xadc.xs2.xmdac.xp) v(xadc.xs2.xmdac.yp) v(xadc.xs2.xmdac.zp) v(xadc.xs2.xmdac.en2p) v(xadc.xs2.xmdac.kickp) v(xadc.xs2.xmdac.xn) v(xadc.xs2.xmdac.yn) v(xadc.xs2.xmdac.zn) v(xadc.xs2.xmdac.en2n) v(xadc.xs2.xmdac.kickn) v(xadc.xs3.xmdac.xp) v(xadc.xs3.xmdac.yp) v(xadc.xs3.xmdac.zp) v(xadc.xs3.xmdac.en2p) v(xadc.xs3.xmdac.kickp) v(xadc.xs3.xmdac.xn) v(xadc.xs3.xmdac.yn) v(xadc.xs3.xmdac.zn) v(xadc.xs3.xmdac.en2n) v(xadc.xs3.xmdac.kickn)
.endc
.end
