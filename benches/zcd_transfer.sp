* zcd edges in a transfer of the largest residue at ss_cold
.param vdd=1.8
.include ../spice/zcd.spice
.include ../spice/bias.spice

VDD vdd 0 {vdd}
VCM vcm_src 0 0.9
RCM vcm_src vcm 50

.include zcd_bias.inc

* auto-zero in the first 48 ns of each cycle, the transfer to the end of the cycle
VAZ az_src 0 pulse({vdd} 0 48n 0.1n 0.1n 51.8n 100n)
RAZ az_src az 50

* X and Y as the extracted stage gave them at ss_cold: a preset to 280 mV below Y, a 17.5 mV/ns coarse
* ramp through Y to a 55 mV overshoot, a kick of 85 mV on Y, and a 2.8 mV/ns fine ramp from 84 ns. The
* times are fixed, so the deck gives the ZCD's own delays and not a closed transfer.
VX x_src 0 pwl(0 0.9 50n 0.9 53n 0.62 58.84n 0.62 75n 0.9 78.14n 0.955 84n 0.955 99.8n 0.9992 100n 0.9
+ 150n 0.9 153n 0.62 158.84n 0.62 175n 0.9 178.14n 0.955 184n 0.955 199.8n 0.9992 200n 0.9)
RX x_src x 50
VY y_src 0 pwl(0 0.9 79.8n 0.9 80.3n 0.985 99.8n 0.985 100n 0.9 179.8n 0.9 180.3n 0.985 199.8n 0.985 200n 0.9)
RY y_src y 50
CX x 0 320f
CY y 0 320f

* device under test, ZB and Z loaded as drawn, inner nodes with the larger half's extracted wiring
* (commit b05c933)
VDDZ vdd vddz 0
XZ vddz 0 x y vcm izcd az z zb zcd
CZB zb 0 55f
CZ z 0 30f
CWO1A xz.o1a 0 18f
CWO1B xz.o1b 0 20f
CWG2A xz.g2a 0 12f
CWG2B xz.g2b 0 11f
CWD2A xz.d2a 0 15f
CWS2 xz.s2 0 18f
CWT xz.t 0 6f
CWREF xz.ref 0 20f
CWT1 xz.tail1 0 27f
CWT2 xz.tail2 0 26f

.control
set num_threads=1
save vdd x y z i(vddz)

* edge measurements
tran 0.02n 200n 0 0.05n
let half = v(vdd)[0]/2
let xy = v(x) - v(y)

* second cycle: coarse edge, fall after the kick, fine edge
meas tran tcoarse when xy=0 rise=1 from=170n to=177n
meas tran zcoarse when v(z)=half rise=1 from=170n to=190n
let zcd_coarse_ns = 1e9*(zcoarse - tcoarse)
print zcd_coarse_ns

* Z must be high when the kick starts, or the fall it finds is not the kick's
let zkick = 0
meas tran zkick find v(z) at=179.8n
if zkick > half
  meas tran zfall when v(z)=half fall=1 from=179.8n to=199.8n
  let zcd_kick_fall_ns = 1e9*(zfall - 179.8n)
  print zcd_kick_fall_ns
end

meas tran tfine when xy=0 rise=1 from=184n to=199.8n
meas tran zfine when v(z)=half rise=1 from=184n to=199.8n
let zcd_fine_ns = 1e9*(zfine - tfine)
print zcd_fine_ns

meas tran iavg avg i(vddz) from=100n to=200n
if time[length(time) - 1] > 199.9n
  let zcd_transfer_idd_ua = 1e6*iavg
  print zcd_transfer_idd_ua
end
* end of edge measurements
.endc
.end
