* strongarm: charge-domain StrongARM comparator with SR latch

.subckt strongarm VDD VSS SIGP SIGN TAPP TAPN VCM HOLDB TAPON TAPONB SIGON SIGONB FIRE Q QB

* input capacitors, gate side on the top plate
* 5.5/5.5: 60 fF, signal gain into the gates about 0.6
XCP GP BP sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCN GN BN sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* gate ballast
* The bottom plates float during the decision, so these set the gate capacitance that the
* kickback charge sees. They keep the common-mode kick near 0.2 V.
* 3.9/3.9: 30 fF
XGP GP VSS sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XGN GN VSS sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9

* tap switches
* The standard devices are off at mid-rail at ss, -40 C and 1.62 V (PMOS threshold near 1 V),
* so both switches are lvt.
* 0.42/0.15 n, 0.6/0.35 p lvt: smallest that settles 60 fF within a few ns at ss
XTPN BP TAPON TAPP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTPP BP TAPONB TAPP VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
XTNN BN TAPON TAPN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTNP BN TAPONB TAPN VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78

* signal switches
* Their channel charge lands on the floating bottom plates and grows with the signal, which
* shifted the outer thresholds by up to 30 mV. Half-width dummies, switched on as the switches
* turn off, take up most of it.
* 0.84/0.15 n, 0.84/0.35 p lvt: tracks a 0 to 1.45 V residue, under 1 ns time constant at ss
XSPN BP SIGON SIGP VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSPP BP SIGONB SIGP VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSNN BN SIGON SIGN VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSNP BN SIGONB SIGN VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 0.42/0.15 n, 0.42/0.35 p lvt: half-width dummies, source and drain on the bottom plate
XDPN BP SIGONB BP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDPP BP SIGON BP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDNN BN SIGONB BN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDNP BN SIGON BN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate hold to VCM
* The gates swing down to about -0.3 V while a residue ramps up from ground, so they are
* held by PMOS alone. A p+ drain in the n-well never forward-biases there, an NMOS would leak.
* 0.6/0.35 lvt: on at 0.9 V below a 1.62 V gate drive at ss
XHP VCM HOLDB GP VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
XHN VCM HOLDB GN VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78

* latch core
* 2/0.15: tail, full discharge of the drains in under 200 ps
XMT TAIL FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4/1 lvt: input pair, 2.7 mV Vt sigma a device
XM1 DP GP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 DN GN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* kickback neutralization
* The gates float during the decision, so the drains' fall through Cgd would reverse small inputs.
* Each drain couples equally into the opposite gate through a half-width device with source
* and drain tied, which leaves only a common-mode kick.
* 2/1 lvt: overlap and half-channel capacitance of the 4/1 input device
XK1 DN GP DN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2 DP GN DP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/0.3: cross-coupled pairs, offset divided by the input pair gain
XM3 OM OP DP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 OP OM DN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 OM OP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 OP OM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5/0.15: reset of outputs and drains early in the sampling phase
XR1 OM FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2 OP FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR3 DP FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR4 DN FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR latch, NAND pair
* 0.5/0.15 n, 0.8/0.15 p: minimum gates, equal load on both outputs
XQP1 Q OM VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XQP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XQN1 Q OM QS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQN2 QS QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBP1 QB OP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XBP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XBN1 QB OP BS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN2 BS Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire estimate
Cw_gp GP VSS 2f
Cw_gn GN VSS 2f
Cw_bp BP VSS 3f
Cw_bn BN VSS 3f
Cw_om OM VSS 1f
Cw_op OP VSS 1f

.ends strongarm
