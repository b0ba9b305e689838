* Cascoded PMOS ramp sources of one half, coarse I1 and trimmed fine I2
.subckt csrc VDD VSS VBP VBN CG1 CG2 TRIM3 TRIM2 TRIM1 TRIM0 VCAS OUT

* fine cascode bias
* 0.84/0.5 diode at 8 uA: about 0.15 V more gate drive than the fine cascode, which leaves the mirror
* that much drain voltage
XMB VCAS VCAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 4/1: 8 uA from the 5/1 ZCD reference diode
XMBN VCAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 pF: the fine cascode gate dumps about 90 fC here when it turns on
XCB VCAS VDD sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* coarse source
* 145/1 lvt: 72.5 uA, 7.25 times the 20/1 reference, low overdrive. At 60 uA the largest transfer
* at ss_cold ended its coarse ramp too late for the fine phase to finish within the phase.
XM1C A1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=145 l=1 ad=42.05 as=42.05 pd=290.58 ps=290.58
* 24/0.5 standard PMOS, gate switched between VSS and VDD. I1 only has to reach about 1.1 V, and the
* high threshold keeps the leakage into the floating output in the picoamperes at ff_hot.
XM2C OUT CG1 A1 VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* fine source, 12 uA base
* 30/1 lvt: 12 uA at low overdrive, so the mirror saturates near 0.1 V. The widths are 1.25 times
* the reference ratio because the mirror runs at 0.15 V drain voltage against 0.7 V in the diode.
XM1F A2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* trim legs, 8, 4, 2 and 1 uA
* 20/1, 10/1, 5/1, 2.5/1 lvt: binary weights, scaled like the base
XM1T3 T3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1T2 T2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1T1 T1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1T0 T0 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 2/0.15: under 10 mV drop at 8 uA
XST3 A2 TB3 T3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST2 A2 TB2 T2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST1 A2 TB1 T1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST0 A2 TB0 T0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum static inverters
XIT3N TB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT3P TB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT2N TB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT2P TB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT1N TB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT1P TB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT0N TB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT0P TB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fine cascode
* 16/0.5 standard PMOS, gate switched between VCAS and VDD: an lvt cascode would leak into the
* floating output at ff_hot after the second edge
XM2F OUT CG2 A2 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends csrc
