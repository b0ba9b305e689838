* ZCD current from the bias block into the stage's 5/1 diode and its decoupling, the block's other
* outputs into mirror diodes like a stage's. The current follows the corner (7.7 uA at ss_cold,
* 13.6 uA at ff_hot), and the ZCD's speed with it.
XBIAS vdd 0 vrefp vrefn iramp1 iramp2 iramp3 izcd izcd2 izcd3 bias
XMD izcd izcd 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCRN izcd 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XD1P iramp1 iramp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XD2P iramp2 iramp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XD3P iramp3 iramp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XD2N izcd2 izcd2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD3N izcd3 izcd3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* references of the block's ramp regulation, as the ladder sees them; left open, the regulation loop
* has no operating point and ngspice falls back to a transient one
VRP vrefp_src 0 1.3
RRP vrefp_src vrefp 50
VRN vrefn_src 0 0.5
RRN vrefn_src vrefn 50
