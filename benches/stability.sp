* stability: loop gain of the ramp-current regulation loop
.param vdd=1.8

.include ../spice/bias.spice

VDD vdd 0 {vdd}
VRPS vrps 0 dc 1.3 ac 1
RRP vrps vrefp 50
VRNS vrns 0 0.5
RRN vrns vrefn 50

XB vdd 0 vrefp vrefn ir1 ir2 ir3 iz1 iz2 iz3 bias

* stage pin replicas
XP1 ir1 ir1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 ir2 ir2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3 ir3 ir3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1 iz1 iz1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 iz2 iz2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3 iz3 iz3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The loop has no pin to break it at, so the loop gain comes from the closed loop. VREFP and the
* fed-back SENSE drive the two gates of one differential pair, so SENSE/VREFP = T/(1 + T) and
* T = H/(1 - H). Only the amplifier's mirror pole, far above crossover, is missed.
.control
set num_threads=1
save vrefp xb.sense
ac dec 50 10 10g
let h = v(xb.sense)/v(vrefp)
let loop = h/(1 - h)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let fc = -1
let pc = -1e3
meas ac fc when loopdb=0 fall=1
meas ac pc find loopph at=fc
let dcgain = loopdb[0]
if fc > 0
  if pc > -1e3
    let pm = 180 + pc
    echo "phase_margin_deg = $&pm"
    let fcm = fc/1e6
    echo "unity_gain_mhz = $&fcm"
    echo "dc_loop_gain_db = $&dcgain"
  end
end
.endc
.end
