* stage4_load: input of the later fourth stage, as the load of stage 3
.subckt stage4_load VDD VSS VINP VINN VCM PHS PHT
* local phase complements
XMN1 PHSB PHS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 PHSB PHS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 PHTB PHT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 PHTB PHT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xp VDD VSS VINP VCM PHS PHSB PHT stage4_half
xn VDD VSS VINN VCM PHS PHSB PHT stage4_half
.ends

* one input: C1 (4 Cu) and the two CMFF halves' share (2 x 2 Cu) behind the same input TG
.subckt stage4_half VDD VSS VIN VCM PHS PHSB PHT
* input TG, the four 4/8 TGs of mdac_cmff (C1a, C1b, both CMFF halves) lumped
XMNT VIN PHS B VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPT VIN PHSB B VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
* bottom plates to VCM while stage 4 would transfer
XMNB B PHT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* top plates held at VCM while sampling, 20/0.5 native: the X and Y resets of one half lumped
XMNX T PHS VCM VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 8 Cu: C1 200 fF plus 2 x 100 fF of CMFF Cs
XC1 T B sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2 T B sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3 T B sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC4 T B sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC5 T B sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC6 T B sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC7 T B sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC8 T B sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* wire estimates
Cw_b B VSS 5f
Cw_t T VSS 8f
.ends
