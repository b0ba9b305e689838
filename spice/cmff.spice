* Switched-capacitor common-mode feedforward of one half
.subckt cmff VDD VSS VINP VINN VCM PHSE PHSD PHSDB PHT PHTB KICK Y

* sensing capacitors, Cs = C1 split between the inputs
XCSP1 Y SP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSP2 Y SP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSN1 Y SN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSN2 Y SN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* Cb sets Cs/C_Y equal to C1/(C1 + C2 + Cp) at X
XCB Y VCM sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9
* Ck sets the kick, Ck/C_Y times VCM
XCK Y KN sky130_fd_pr__cap_mim_m3_1 w=3.79 l=3.79

* input switches
* 4/0.15 and 8/0.35 lvt: the MDAC input TG for 100 fF
XSPIN SP PHSD VINP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPIP SP PHSDB VINP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSNIN SN PHSD VINN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNIP SN PHSDB VINN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1/2 lvt: bottom plates to VCM in transfer
XSPTN SP PHT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPTP SP PHTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNTN SN PHT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNTP SN PHTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Y reset
* 10/0.5 native NMOS alone: carries the Cs current while the stage before ramps, same as the X reset
XSYN Y PHSE VCM VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* kick drive, KN low from the start of transfer until KICK
* NOR2 and inverter. KICK to KN took 2 ns at ss_cold through minimum gates and switches on the
* drawn wiring, which the fine phase could not spare.
XKLNA KL PHTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1/0.15: the KICK edge is the fast one
XKLNB KL KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKLPA KLP PHTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XKLPB KL KICK KLP VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* 0.84/1.68: drives the 3 um NMOS of the VCM switch
XKBN KLB KL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKBP KLB KL VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 2/0.15 to VSS, 3/6 lvt to VCM: on the drawn wiring KN reaches 90% of VCM about 0.4 ns after KL falls
* at ss and -40 C (1.3 ns with 1/2)
XSKL KN KL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSKHN KN KLB VCM VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSKHP KN KL VCM VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends cmff
