* bias: constant-gm current and regulated ramp-current reference

.subckt bias VDD VSS VREFP VREFN IRAMP1 IRAMP2 IRAMP3 IZCD1 IZCD2 IZCD3

* constant-gm core
* 8/1 and 4 x 8/1: weak to moderate inversion at 12 uA, so the current falls only about
* 30% at ss and -40 C instead of 45% in strong inversion
XMN1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMN2A PB NB RS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMN2B PB NB RS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMN2C PB NB RS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMN2D PB NB RS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* 6/2 lvt: the standard PMOS needs over 1.2 V source-gate at ss and -40 C
XMP1 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMP2 NB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
* 1/15.5: 5.5 kohm for 12 uA
XRS RS VSS VSS sky130_fd_pr__res_high_po w=1 l=15.5

* start-up
* The weak pull-up holds STARTUP high while NB is low, which pulls PB down until the core runs.
* 0.42/8: under 1 uA always on
XMS1 STARTUP VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 4/1: sinks several times the pull-up once NB is at its running level
XMS2 STARTUP NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1/0.5: start-up kick into PB
XMS3 PB STARTUP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5/5: keeps STARTUP with VDD through a 100 ns ramp
XCS STARTUP VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ZCD bias outputs
* 5/2: 10 uA from the 6/2 core device
XMZ1 IZCD1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMZ2 IZCD2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMZ3 IZCD3 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6

* regulation amplifier
* 2.7/1: tail at 4 uA from the core
XMAT ATAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=2.7 l=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
* 4/1 lvt: NMOS pair, inputs at 1.3 V stay saturated with 0.32 V of headroom at 1.62 V
XMA1 AD1 SENSE ATAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 GATE VREFP ATAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/1 lvt: mirror load, low source-gate voltage for the same reason
XMA3 AD1 AD1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA4 GATE AD1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regulated branch, VREFP across the resistor to VREFN
* 16/2: saturated with 0.32 V across it at 1.62 V
XMR SENSE GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
* 8 x 1/30: 80 kohm for 10 uA
XRR1 SENSE RR1 VSS sky130_fd_pr__res_high_po w=1 l=30
XRR2 RR1 RR2 VSS sky130_fd_pr__res_high_po w=1 l=30
XRR3 RR2 RR3 VSS sky130_fd_pr__res_high_po w=1 l=30
XRR4 RR3 RR4 VSS sky130_fd_pr__res_high_po w=1 l=30
XRR5 RR4 RR5 VSS sky130_fd_pr__res_high_po w=1 l=30
XRR6 RR5 RR6 VSS sky130_fd_pr__res_high_po w=1 l=30
XRR7 RR6 RR7 VSS sky130_fd_pr__res_high_po w=1 l=30
XRR8 RR7 VREFN VSS sky130_fd_pr__res_high_po w=1 l=30
* 20/20 and 1/17: Miller compensation across the PMOS, with 6 kohm above 1/gm of the
* PMOS so the zero lands in the left half-plane
XCC GATE CZ sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRZ CZ SENSE VSS sky130_fd_pr__res_high_po w=1 l=17

* copies into the NMOS mirror
XMC0 MD GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
* 4/2: cascode bias branch at a quarter of the current
XMCB CB GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1/8: cascode gate one saturation voltage above the mirror's gate
XMNB CB CB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp outputs, low-voltage cascode mirror
* 4/2 mirror, 4/0.5 cascode: pins work down to about 0.5 V
XMD0 MS0 MD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK0 MD CB MS0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD1 MS1 MD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK1 IRAMP1 CB MS1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 MS2 MD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK2 IRAMP2 CB MS2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Stage 3 at the full current as the others. At 0.6 of it, its ramps ran out of the phase at ss
* and -40 C with resistors and capacitors high.
XMD3 MS3 MD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK3 IRAMP3 CB MS3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates at 0.2 fF/um
* core gates across the block, 50 um, and the resistor and start-up nodes, 10 um
Cw_nb NB VSS 10f
Cw_pb PB VSS 10f
Cw_rs RS VSS 2f
Cw_startup STARTUP VSS 2f
* regulation loop, 40 um from the amplifier to the PMOS and its copies, 10 to 15 um inside the amplifier
Cw_gate GATE VSS 8f
Cw_sense SENSE VSS 8f
Cw_ad1 AD1 VSS 3f
Cw_atail ATAIL VSS 2f
Cw_cz CZ VSS 2f
* mirror and cascode gates along the four output legs, 60 um
Cw_md MD VSS 12f
Cw_cb CB VSS 12f

.ends bias
