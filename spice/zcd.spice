* Zero-crossing detector with output offset storage
.subckt zcd VDD VSS INP INN VCM VBN AZ Z ZB

* tails
* 12/1: 24 uA, 2.4 times the 5/1 reference diode. The drawn wiring (11 to 18 fF a node) made the
* first stage's pole the largest part of the loop delay at 16 uA.
XMT1 TAIL1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 15/1: 30 uA for the output slew into the drawn S2 node
XMT2 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* first stage
* 9/0.3 lvt: near weak inversion at 12 uA, works down to 0.77 V common mode at ss
XM1A O1A INP TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.3 ad=2.61 as=2.61 pd=18.58 ps=18.58
XM1B O1B INN TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.3 ad=2.61 as=2.61 pd=18.58 ps=18.58
* 1.2/0.5 lvt diodes: gain about 4 as at 8 uA, pole about 1.5 times faster into the same wiring
XM2A O1A O1A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM2B O1B O1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98

* offset storage
* 40 fF: ten times the second-stage gate
XCCA O1A G2A sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
XCCB O1B G2B sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
* 1/0.15 lvt NMOS alone: reaches VCM at ss_cold, and no PMOS leaks onto the floating gates at ff_hot
XSAN G2A AZ VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBN G2B AZ VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
* 6/0.3 lvt: gm for the output slew, offset divided by the first stage
XM3A S2 G2A TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3B D2B G2B TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 3/0.5 lvt mirror: output swings to VDD
XM4B D2B D2B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM4A S2 D2B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* threshold inverter
* 1/1 at 0.15: threshold low in the swing, so the rising edge trips early
XM5N ZB S2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5P ZB S2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.65/1.3: drives the edge-counting latches
XM6N Z ZB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM6P Z ZB VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends zcd
