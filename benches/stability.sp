* stability: loop gain of the ramp-current regulation loop
.param vdd=1.8

.include ../spice/bias.spice

VDD vdd 0 {vdd}
VRPS vrps 0 1.3
RRP vrps vrefp 50
VRNS vrns 0 0.5
RRN vrns vrefn 50

XB vdd 0 vrefp vrefn ir1 ir2 ir3 iz1 iz2 iz3 bias

* stage bias pins as drawn in mdac_cmff: 20/1 lvt diode and 500 fF at a ramp pin, 5/1 diode and
* 200 fF at a ZCD pin
XP1 ir1 ir1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCP1 ir1 vdd sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XP2 ir2 ir2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCP2 ir2 vdd sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XP3 ir3 ir3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCP3 ir3 vdd sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XN1 iz1 iz1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCN1 iz1 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XN2 iz2 iz2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCN2 iz2 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XN3 iz3 iz3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCN3 iz3 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* Tian probe at the gate of XMA1
* The loop has no pin to break it at, so the control block scales the pair's SENSE device XMA1 to
* nothing and this copy of it, gate behind the probe, takes its place.
VPRB probe xb.sense dc 0 ac 1
IPRB 0 probe dc 0 ac 0
XA1 xb.ad1 probe xb.atail 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save probe i(vprb)
alter m.xb.xma1.msky130_fd_pr__nfet_01v8_lvt m=1e-9

* loop gain measurement
* one AC run for each injection
ac dec 50 10 10g
let vinj = v(probe)
let iinj = i(vprb)
alter vprb acmag=0
alter iprb acmag=1
ac dec 50 10 10g
let vshunt = v(probe)
let ishunt = i(vprb)
* the first AC run is plot ac1
let loop = -1/(1 - 1/(2*(ac1.iinj*vshunt - ac1.vinj*ishunt) + ac1.vinj + ishunt))
let loopmag = mag(loop)
let loopdeg = 180/pi*cph(loop)
* A loop that starts out inverted is positive feedback, and its phase at crossover would read as a
* large margin, so it gets no figure.
let fc = -1
meas ac fc when loopmag=1 fall=1
if (fc > 0) and (abs(loopdeg[0]) < 90)
  meas ac pc find loopdeg at=fc
  let phase_margin_deg = 180 + pc
  let unity_gain_mhz = fc/1e6
  let dc_loop_gain_db = db(loopmag[0])
  print phase_margin_deg unity_gain_mhz dc_loop_gain_db
end
* end of loop gain measurement
.endc
.end
