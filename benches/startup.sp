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

* stage pin replicas, with current probes
* lvt 4/1 PMOS diode at each ramp pin, 2/1 NMOS diode at each ZCD pin
.subckt pins VDD IR1 IR2 IR3 IZ1 IZ2 IZ3
VM1 IR1 R1 0
VM2 IR2 R2 0
VM3 IR3 R3 0
VM4 IZ1 Z1 0
VM5 IZ2 Z2 0
VM6 IZ3 Z3 0
XP1 R1 R1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 R2 R2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3 R3 R3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1 Z1 Z1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 Z2 Z2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3 Z3 Z3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pins
XPS vdd_s rs1 rs2 rs3 zs1 zs2 zs3 pins
XPF vdd_f rf1 rf2 rf3 zf1 zf2 zf3 pins

.control
set num_threads=1
save v.xps.vm1#branch v.xps.vm2#branch v.xps.vm3#branch v.xps.vm4#branch v.xps.vm5#branch v.xps.vm6#branch v.xpf.vm1#branch v.xpf.vm2#branch v.xpf.vm3#branch v.xpf.vm4#branch v.xpf.vm5#branch v.xpf.vm6#branch
tran 20n 130u 0 100n
let ok = 1
let imin = 1e3
* every output 30 us after the slow ramp ends, and the fast copy also 29 us after its ramp
* IRAMP3 carries 0.6 of the reference for stage 3, so it is left out of the reference figure
foreach probe v.xps.vm1 v.xps.vm2 v.xps.vm4 v.xps.vm5 v.xps.vm6 v.xpf.vm1 v.xpf.vm2 v.xpf.vm4 v.xpf.vm5 v.xpf.vm6
  let val = -1e3
  meas tran val avg i($probe) from=129u to=130u
  if val < -0.5
    let ok = 0
  end
  let val = abs(val)*1e6
  if val < imin
    let imin = val
  end
end
foreach probe v.xpf.vm1 v.xpf.vm2 v.xpf.vm4 v.xpf.vm5 v.xpf.vm6
  let val = -1e3
  meas tran val avg i($probe) from=29u to=30u
  if val < -0.5
    let ok = 0
  end
  let val = abs(val)*1e6
  if val < imin
    let imin = val
  end
end
if ok > 0
  echo "iref_min_ua = $&imin"
end
.endc
.end
