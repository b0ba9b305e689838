* zcd residual offset after auto-zero, and delay on a coarse ramp
.param vdd=1.8
.include ../spice/zcd.spice

VDD vdd 0 {vdd}
VCM vcm_src 0 0.9
RCM vcm_src vcm 50

* ZCD reference current into the stage's 5/1 diode
IZCD vdd izcd 10u
XMD izcd izcd 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* auto-zero at the start of each 100 ns cycle
VAZ az_src 0 pulse({vdd} 0 40n 0.1n 0.1n 59.8n 100n)
RAZ az_src az 50

* inputs: both at VCM while auto-zeroing, then Y at 0.85 V and X ramping.
* Cycle 1 ramps X up through Y at 1 mV/ns, cycle 2 down at 1 mV/ns, cycle 3 up at 26 mV/ns from 0.25 V below.
VX x_src 0 pwl(0 0.9 41n 0.9 41.5n 0.83 50n 0.83 90n 0.87 100n 0.9 141n 0.9 141.5n 0.87 150n 0.87 190n 0.83 200n 0.9 241n 0.9 241.5n 0.6 250n 0.6 269.23n 1.1 300n 1.1)
RX x_src x 50
VY y_src 0 pwl(0 0.9 41n 0.9 41.5n 0.85 100n 0.85 100.5n 0.9 141n 0.9 141.5n 0.85 200n 0.85 200.5n 0.9 241n 0.9 241.5n 0.85)
RY y_src y 50
* X and Y carry the capacitor networks of the stage
CX x 0 320f
CY y 0 320f

XZ vdd 0 x y vcm izcd az z zb zcd
* cascode gate drivers on ZB, edge-counting latches on Z
CZB zb 0 6f
CZ z 0 8f

.control
set num_threads=1
save vdd x y z zb
tran 0.05n 300n 0 0.1n
let half = v(vdd)[0]/2
let tup = -1
let tdn = -1
let tz = -1
let tx = -1
meas tran tup when v(zb)=half fall=1 from=50n to=95n
meas tran tdn when v(zb)=half rise=1 from=150n to=195n
meas tran tz when v(zb)=half fall=1 from=250n to=290n
meas tran tx when v(x)=v(y) rise=1 from=250n to=290n
if (tup > 0) and (tdn > 0)
  meas tran vup find v(x) at=tup
  meas tran yup find v(y) at=tup
  meas tran vdn find v(x) at=tdn
  meas tran ydn find v(y) at=tdn
  let zcd_offset_mv = 1000*((vup - yup) + (vdn - ydn))/2
  print zcd_offset_mv
end
if (tz > 0) and (tx > 0)
  let zcd_delay_ns = 1e9*(tz - tx)
  print zcd_delay_ns
end
.endc
.end
