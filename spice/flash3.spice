* flash3: 3-bit flash of charge-domain StrongARMs at 0, +-0.2, +-0.4, +-0.6 V
.include strongarm.spice

.subckt flash3 VDD VSS INP INN T12 T11 T10 T09 T08 T07 T06 VCM PHS PHT F1 F2 F3 F4 F5 F6 F7

* signal switches
* They open one and two gates after tracking ends, before the fire, so the latch's kickback
* stays on the floating inputs and never reaches the signal source.
* NOR 2/8, NAND 2/4 (n/p): drive the signal switches of seven latches
XT1N TRKB PHT VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1P TRKB PHT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNN1 SIGON TRKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNN2 SIGON TAPON VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNP1 SNS TAPON VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XSNP2 SIGON TRKB SNS VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XSPP1 SIGONB PHT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPP2 SIGONB TAPONB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPN1 SIGONB PHT SPS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPN2 SPS TAPONB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch clock
* It fires three gates after tracking ends and resets only once the gates are held at VCM,
* because the reset edge would kick floating gates. It is armed by tracking and disarmed by
* the hold, so the gap before tracking never fires.
* 0.5/0.15 n, 1/0.15 p: minimum inverter and NOR latch
XT2N TRKD TRKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT2P TRKD TRKB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XARN1 ARM HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XARN2 ARM ARMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XARP1 ARS ARMB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XARP2 ARM HOLD ARS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XABN1 ARMB PHT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XABN2 ARMB ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XABP1 ABS ARM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XABP2 ARMB PHT ABS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2/0.15 n, 8/0.15 p: series pull-up still fires in about 150 ps
XFNN1 FIRE TRKD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFNN2 FIRE ARMB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFNP1 FNS ARMB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XFNP2 FIRE TRKD FNS VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* gate hold and tap sampling
* Order in the sampling phase: gates held, taps on, then at its end gates released, taps off.
* 0.5/0.15 n, 1/0.15 p (1/0.15 n, 2/0.15 p for HOLDB, TAPONB and TAPON): switch gates of seven latches
XH1N SMPB PHS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XH1P SMPB PHS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH2N SMPD SMPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XH2P SMPD SMPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH3N HOLDB SMPD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH3P HOLDB SMPD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH4N HOLD HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XH4P HOLD HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH5N TAPONB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH5P TAPONB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH6N TAPON TAPONB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH6P TAPON TAPONB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparators
XC1 VDD VSS INP INN T06 T12 VCM HOLDB TAPON TAPONB SIGON SIGONB FIRE Q1 QB1 strongarm
XC2 VDD VSS INP INN T07 T11 VCM HOLDB TAPON TAPONB SIGON SIGONB FIRE Q2 QB2 strongarm
XC3 VDD VSS INP INN T08 T10 VCM HOLDB TAPON TAPONB SIGON SIGONB FIRE Q3 QB3 strongarm
XC4 VDD VSS INP INN T09 T09 VCM HOLDB TAPON TAPONB SIGON SIGONB FIRE Q4 QB4 strongarm
XC5 VDD VSS INP INN T10 T08 VCM HOLDB TAPON TAPONB SIGON SIGONB FIRE Q5 QB5 strongarm
XC6 VDD VSS INP INN T11 T07 VCM HOLDB TAPON TAPONB SIGON SIGONB FIRE Q6 QB6 strongarm
XC7 VDD VSS INP INN T12 T06 VCM HOLDB TAPON TAPONB SIGON SIGONB FIRE Q7 QB7 strongarm

* output buffers
* 0.5/0.15 n, 1/0.15 p: light logic load
XO1N F1 QB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO1P F1 QB1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO2N F2 QB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO2P F2 QB2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO3N F3 QB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO3P F3 QB3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO4N F4 QB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO4P F4 QB4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO5N F5 QB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO5P F5 QB5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO6N F6 QB6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO6P F6 QB6 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO7N F7 QB7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO7P F7 QB7 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimate
Cw_fire FIRE VSS 10f
Cw_sigon SIGON VSS 8f
Cw_sigonb SIGONB VSS 8f
Cw_holdb HOLDB VSS 8f
Cw_tapon TAPON VSS 8f
Cw_taponb TAPONB VSS 8f

.ends flash3
