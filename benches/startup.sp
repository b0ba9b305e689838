* startup: bias start-up after slow and fast supply ramps
.param vdd=1.8

.include ../spice/bias.spice

* supplies and references, ramped together from 0 V
* Copy S sees a 100 us ramp from 0, copy F a 100 ns ramp from 1 us.
VDS vdds 0 pwl(0 0 100u {vdd})
RDS vdds vdd_s 50
VRPS vrps_s 0 pwl(0 0 100u 1.3)
RRPS vrps_s vrefp_s 50
VRNS vrns_s 0 pwl(0 0 100u 0.5)
RRNS vrns_s vrefn_s 50
VDF vdfs 0 pwl(0 0 1u 0 1.1u {vdd})
RDF vdfs vdd_f 50
VRPF vrpf_s 0 pwl(0 0 1u 0 1.1u 1.3)
RRPF vrpf_s vrefp_f 50
VRNF vrnf_s 0 pwl(0 0 1u 0 1.1u 0.5)
RRNF vrnf_s vrefn_f 50

XBS vdd_s 0 vrefp_s vrefn_s rs1 rs2 rs3 zs1 zs2 zs3 bias
XBF vdd_f 0 vrefp_f vrefn_f rf1 rf2 rf3 zf1 zf2 zf3 bias

* stage bias pins as drawn in mdac_cmff, with current probes
* 20/1 lvt diode and 500 fF at a ramp pin, 5/1 diode and 200 fF at a ZCD pin. Every probe reads
* the pin's current positive.
.subckt pins VDD IR1 IR2 IR3 IZ1 IZ2 IZ3
VM1 R1 IR1 0
VM2 R2 IR2 0
VM3 R3 IR3 0
VM4 IZ1 Z1 0
VM5 IZ2 Z2 0
VM6 IZ3 Z3 0
XP1 R1 R1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCP1 R1 VDD sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XP2 R2 R2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCP2 R2 VDD sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XP3 R3 R3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCP3 R3 VDD sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XN1 Z1 Z1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCN1 Z1 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XN2 Z2 Z2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCN2 Z2 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XN3 Z3 Z3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCN3 Z3 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
.ends pins
XPS vdd_s rs1 rs2 rs3 zs1 zs2 zs3 pins
XPF vdd_f rf1 rf2 rf3 zf1 zf2 zf3 pins

.control
set num_threads=1
save v.xps.vm1#branch v.xps.vm2#branch v.xps.vm3#branch v.xps.vm4#branch v.xps.vm5#branch v.xps.vm6#branch v.xpf.vm1#branch v.xpf.vm2#branch v.xpf.vm3#branch v.xpf.vm4#branch v.xpf.vm5#branch v.xpf.vm6#branch

* reference currents
* every pin 30 us after the slow ramp ends, and the fast copy's also 29 us after its ramp
tran 20n 130u 0 100n
let ok = 1
let imin = 1e3
foreach probe v.xps.vm1 v.xps.vm2 v.xps.vm3 v.xps.vm4 v.xps.vm5 v.xps.vm6 v.xpf.vm1 v.xpf.vm2 v.xpf.vm3 v.xpf.vm4 v.xpf.vm5 v.xpf.vm6
  let val = -1e3
  meas tran val avg i($probe) from=129u to=130u
  if val < -0.5
    let ok = 0
  end
  if val*1e6 < imin
    let imin = val*1e6
  end
end
foreach probe v.xpf.vm1 v.xpf.vm2 v.xpf.vm3 v.xpf.vm4 v.xpf.vm5 v.xpf.vm6
  let val = -1e3
  meas tran val avg i($probe) from=29u to=30u
  if val < -0.5
    let ok = 0
  end
  if val*1e6 < imin
    let imin = val*1e6
  end
end
* an average over a window past a transient that stopped early reads zero
if time[length(time) - 1] < 129.99u
  let ok = 0
end
if ok > 0
  echo "iref_min_ua = $&imin"
end
* end of reference currents
.endc
.end
