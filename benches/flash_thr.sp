* flash_thr: flash thresholds against the ladder
.param vdd=1.8

.include ../spice/ladder.spice
.include ../spice/flash3.spice

* supplies and references
VDD vdd 0 {vdd}
VCMS vcms 0 0.9
RCM vcms vcm 50
VRPS vrps 0 1.3
RRP vrps vrefp 50
VRNS vrns 0 0.5
RRN vrns vrefn 50

* phases, swapped so the first decision comes at the end of the first PH1
VPH1 ph1s 0 pulse(0 {vdd} 51n 100p 100p 47.9n 100n)
RPH1 ph1s ph1 50
VPH2 ph2s 0 pulse(0 {vdd} 1n 100p 100p 47.9n 100n)
RPH2 ph2s ph2 50

* residue-like input: held at ground while the taps are sampled, ramped up early in tracking
VSHAPE shape 0 pulse(0 1 53n 6n 1n 45n 100n)
VFLP flp 0 0.9
VFLN fln 0 0.9
BFP fps 0 v = v(shape)*v(flp)
BFN fns 0 v = v(shape)*v(fln)
RFP fps fp 50
RFN fns fn 50

XLAD vdd 0 vrefp vrefn t06 t07 t08 t09 t10 t11 t12 ladder
XFL vdd 0 fp fn t12 t11 t10 t09 t08 t07 t06 vcm ph2 ph1 f1 f2 f3 f4 f5 f6 f7 flash3

* capture flip-flop inputs
CL1 f1 0 5f
CL2 f2 0 5f
CL3 f3 0 5f
CL4 f4 0 5f
CL5 f5 0 5f
CL6 f6 0 5f
CL7 f7 0 5f

.control
set num_threads=1
save f1 f2 f3 f4 f5 f6 f7

* threshold search
let ok = 1
let errmax = 0
let thrs = vector(8)
let k = 1
while k < 8
  let ideal = (k - 4)*0.2
  let lo = ideal - 0.05
  let hi = ideal + 0.05
  let step = 0
  * bisection over +-50 mV, 0.2 mV resolution
  while step < 9
    let mid = (lo + hi)/2
    alter vflp dc = 0.9 + mid/2
    alter vfln dc = 0.9 - mid/2
    tran 0.1n 104n
    let vf = -1
    meas tran vf find v(f$&k) at=103n
    if vf < -0.5
      let ok = 0
    end
    if vf > 0.6
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let step = step + 1
  end
  let thr = (lo + hi)/2
  let err = abs(thr - ideal)*1000
  * a threshold stuck at a window edge is a failure
  if err > 49
    let ok = 0
  end
  if err > errmax
    let errmax = err
  end
  let thrs[k] = thr*1000
  let k = k + 1
end
if ok > 0
  echo "thr_err_max_mv = $&errmax"
  let k = 1
  while k < 8
    let thrmv = thrs[k]
    echo "thr_mv_f$&k = $&thrmv"
    let k = k + 1
  end
end
* end of threshold search
.endc
.end
