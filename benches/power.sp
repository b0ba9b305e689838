* power: supply and reference power at 10 MS/s converting a full-scale input
.include converter_core.inc

* a full-scale staircase, one input a cycle
.param vd1=-0.78 vd2=-0.56 vd3=-0.34 vd4=-0.12 vd5=0.12 vd6=0.34 vd7=0.56 vd8=0.78
vinp inp_drive 0 pwl(0 0.9 75n 0.9 76n {0.9+vd1/2} 175n {0.9+vd1/2} 176n {0.9+vd2/2} 275n {0.9+vd2/2}
+ 276n {0.9+vd3/2} 375n {0.9+vd3/2} 376n {0.9+vd4/2} 475n {0.9+vd4/2} 476n {0.9+vd5/2} 575n {0.9+vd5/2}
+ 576n {0.9+vd6/2} 675n {0.9+vd6/2} 676n {0.9+vd7/2} 775n {0.9+vd7/2} 776n {0.9+vd8/2})
vinn inn_drive 0 pwl(0 0.9 75n 0.9 76n {0.9-vd1/2} 175n {0.9-vd1/2} 176n {0.9-vd2/2} 275n {0.9-vd2/2}
+ 276n {0.9-vd3/2} 375n {0.9-vd3/2} 376n {0.9-vd4/2} 475n {0.9-vd4/2} 476n {0.9-vd5/2} 575n {0.9-vd5/2}
+ 576n {0.9-vd6/2} 675n {0.9-vd6/2} 676n {0.9-vd7/2} 775n {0.9-vd7/2} 776n {0.9-vd8/2})



* eight whole cycles after the first, so every stage is busy
.control
set num_threads=1
save v(xadc.xs1.xmdac.xp) v(xadc.xs1.xmdac.yp) v(xadc.xs1.xmdac.zp) v(xadc.xs1.xmdac.en2p) v(xadc.xs1.xmdac.kickp)
save v(xadc.xs1.xmdac.xn) v(xadc.xs1.xmdac.yn) v(xadc.xs1.xmdac.zn) v(xadc.xs1.xmdac.en2n) v(xadc.xs1.xmdac.kickn)
save v(xadc.xs2.xmdac.xp) v(xadc.xs2.xmdac.yp) v(xadc.xs2.xmdac.zp) v(xadc.xs2.xmdac.en2p) v(xadc.xs2.xmdac.kickp)
save v(xadc.xs2.xmdac.xn) v(xadc.xs2.xmdac.yn) v(xadc.xs2.xmdac.zn) v(xadc.xs2.xmdac.en2n) v(xadc.xs2.xmdac.kickn)
save v(xadc.xs3.xmdac.xp) v(xadc.xs3.xmdac.yp) v(xadc.xs3.xmdac.zp) v(xadc.xs3.xmdac.en2p) v(xadc.xs3.xmdac.kickp)
save v(xadc.xs3.xmdac.xn) v(xadc.xs3.xmdac.yn) v(xadc.xs3.xmdac.zn) v(xadc.xs3.xmdac.en2n) v(xadc.xs3.xmdac.kickn)
save i(vsupply) i(vcm_source) i(vrefp_source) i(vrefn_source) supply_source

* power measurement
tran 0.1n 900n 0 0.2n
let psup = -i(vsupply) * v(supply_source)
let pref = -(i(vcm_source) * 0.9 + i(vrefp_source) * 1.3 + i(vrefn_source) * 0.5)
let psupply = -1e3
let preference = -1e3
meas tran psupply avg psup from=100n to=900n
meas tran preference avg pref from=100n to=900n
* A failed measure leaves the -1 kW, and an average past a transient that stopped early reads short.
if (psupply > -1e2) and (preference > -1e2) and (time[length(time) - 1] > 899.9n)
  let supply = psupply * 1000
  let total = (psupply + preference) * 1000
  echo supply_mw = $&supply
  echo power_mw = $&total
end
* end of power measurement

set wr_singlescale
set wr_vecnames
wrdata phase_probes.txt v(xadc.xs1.xmdac.xp) v(xadc.xs1.xmdac.yp) v(xadc.xs1.xmdac.zp) v(xadc.xs1.xmdac.en2p) v(xadc.xs1.xmdac.kickp) v(xadc.xs1.xmdac.xn) v(xadc.xs1.xmdac.yn) v(xadc.xs1.xmdac.zn) v(xadc.xs1.xmdac.en2n) v(xadc.xs1.xmdac.kickn) v(xadc.xs2.xmdac.xp) v(xadc.xs2.xmdac.yp) v(xadc.xs2.xmdac.zp) v(xadc.xs2.xmdac.en2p) v(xadc.xs2.xmdac.kickp) v(xadc.xs2.xmdac.xn) v(xadc.xs2.xmdac.yn) v(xadc.xs2.xmdac.zn) v(xadc.xs2.xmdac.en2n) v(xadc.xs2.xmdac.kickn) v(xadc.xs3.xmdac.xp) v(xadc.xs3.xmdac.yp) v(xadc.xs3.xmdac.zp) v(xadc.xs3.xmdac.en2p) v(xadc.xs3.xmdac.kickp) v(xadc.xs3.xmdac.xn) v(xadc.xs3.xmdac.yn) v(xadc.xs3.xmdac.zn) v(xadc.xs3.xmdac.en2n) v(xadc.xs3.xmdac.kickn)
.endc
.end
