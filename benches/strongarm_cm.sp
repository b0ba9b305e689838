* strongarm_cm: comparator threshold against input common mode
.param vdd=1.8

.include ../spice/ladder.spice
.include ../spice/subadc.spice
.include ../spice/flash3.spice

* supplies and references
VDD vdd 0 {vdd}
VCMS vcms 0 0.9
RCM vcms vcm 50
VRPS vrps 0 1.3
RRP vrps vrefp 50
VRNS vrns 0 0.5
RRN vrns vrefn 50

* phases
VPH1 ph1s 0 pulse(0 {vdd} 51n 100p 100p 47.9n 100n)
RPH1 ph1s ph1 50
VPH2 ph2s 0 pulse(0 {vdd} 1n 100p 100p 47.9n 100n)
RPH2 ph2s ph2 50

* sub-ADC input, DC through 50 ohm
VSP sps 0 0.9
RSP sps sp 50
VSN sns 0 0.9
RSN sns sn 50

* flash input, preset to ground in PH2 and ramped up early in PH1 like a residue
* The flash runs on swapped phases here, so both comparators decide at the end of the first PH1.
VSHAPE shape 0 pulse(0 1 53n 6n 1n 45n 100n)
VFLP flp 0 0.9
VFLN fln 0 0.9
BFP fps 0 v = v(shape)*v(flp)
BFN fns 0 v = v(shape)*v(fln)
RFP fps fp 50
RFN fns fn 50

XLAD vdd 0 vrefp vrefn t06 t07 t08 t09 t10 t11 t12 ladder
XSUB vdd 0 sp sn t10 t08 vcm ph1 ph2 dup dmid ddn dh dl subadc
XFL vdd 0 fp fn t12 t11 t10 t09 t08 t07 t06 vcm ph2 ph1 f1 f2 f3 f4 f5 f6 f7 flash3

* the next stage's switch gates and the logic on the outputs
CLU dup 0 10f
CLM dmid 0 10f
CLD ddn 0 10f
CLH dh 0 5f
CLL dl 0 5f
CLF f4 0 5f

.control
set num_threads=1
save dh f4

* threshold search
let cmlist = vector(3)*0.1 + 0.8
let thr0 = vector(3)
let thr2 = vector(3)
let ok = 1
let i = 0
while i < 3
  let cm = cmlist[i]
  * bisection over +-40 mV around 0.2 V (DH) and 0 V (F4)
  let lo2 = 0.16
  let hi2 = 0.24
  let lo0 = -0.04
  let hi0 = 0.04
  let step = 0
  while step < 9
    let m2 = (lo2 + hi2)/2
    let m0 = (lo0 + hi0)/2
    alter vsp dc = cm + m2/2
    alter vsn dc = cm - m2/2
    alter vflp dc = cm + m0/2
    alter vfln dc = cm - m0/2
    tran 0.1n 104n
    let vh = -1
    let vf = -1
    meas tran vh find v(dh) at=103n
    meas tran vf find v(f4) at=103n
    if vh < -0.5
      let ok = 0
    end
    if vf < -0.5
      let ok = 0
    end
    if vh > 0.6
      let hi2 = m2
    else
      let lo2 = m2
    end
    if vf > 0.6
      let hi0 = m0
    else
      let lo0 = m0
    end
    destroy all
    let step = step + 1
  end
  let thr2[i] = (lo2 + hi2)/2
  let thr0[i] = (lo0 + hi0)/2
  * a threshold stuck at a window edge is a failure
  if abs(thr2[i] - 0.2) > 0.039
    let ok = 0
  end
  if abs(thr0[i]) > 0.039
    let ok = 0
  end
  let i = i + 1
end
if ok > 0
  let shift = vecmax(thr2) - vecmin(thr2)
  if vecmax(thr0) - vecmin(thr0) > shift
    let shift = vecmax(thr0) - vecmin(thr0)
  end
  let shift = shift*1000
  let t0 = thr0*1000
  let t2 = thr2*1000
  let a = t0[0]
  let b = t0[1]
  let c = t0[2]
  let d = t2[0]
  let e = t2[1]
  let f = t2[2]
  echo "thr_shift_mv = $&shift"
  echo "thr0_cm080_mv = $&a"
  echo "thr0_cm090_mv = $&b"
  echo "thr0_cm100_mv = $&c"
  echo "thr200_cm080_mv = $&d"
  echo "thr200_cm090_mv = $&e"
  echo "thr200_cm100_mv = $&f"
end
* end of threshold search
.endc
.end
