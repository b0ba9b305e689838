* clkbuf: two-inverter phase buffer
.subckt clkbuf VDD VSS A Y
* input inverter, small so the 50 ohm pad edge stays sharp
XMN1 AB A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 AB A VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* output inverter, 5x: about 0.5 pF of switch gates and wire in 0.2 ns
XMN2 Y AB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2 Y AB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* wire estimate
Cw_ab AB VSS 2f
.ends
