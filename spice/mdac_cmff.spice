* CBSC residue stage with switched-capacitor common-mode feedforward, both halves
.include zcd.spice
.include csrc.spice
.include phase_ctl.spice
.include cmff.spice

.subckt mdac_cmff VDD VSS VINP VINN VOUTP VOUTN VCM VREFP VREFN PHS PHT DUP DMID DDN IRAMP IZCD TRIM3 TRIM2 TRIM1 TRIM0

* phase buffers
* The bottom-plate phase PHSD trails PHSE by two gates, so X and Y are released first.
XB1N PHSEB PHS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB1P PHSEB PHS VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB2N PHSE PHSEB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2P PHSE PHSEB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB3N PHSDB PHSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB3P PHSDB PHSE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3/6: drives the lvt input switches of both halves, about 250 fF
XB4N PHSD PHSDB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB4P PHSD PHSDB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB5N PHTB PHT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB5P PHTB PHT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB6N PHTE PHTB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB6P PHTE PHTB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias
* 20/1 lvt diode: 10 uA ramp reference at low overdrive, unit of the source mirrors
XMRP IRAMP IRAMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 500 fF: holds VBP while the cascodes switch
XCRP IRAMP VDD sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* 5/1 diode: 10 uA ZCD reference
XMRN IZCD IZCD VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCRN IZCD VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* DAC selects, valid in transfer only
* NAND2 and inverter, 0.84 wide to drive the select TGs of both halves
XDU1NA DUS1 PHTE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDU1NB CUB DUP DUS1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDU1PA CUB PHTE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDU1PB CUB DUP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDU2N CU CUB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDU2P CU CUB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDM1NA DMS1 PHTE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDM1NB CMB DMID DMS1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDM1PA CMB PHTE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDM1PB CMB DMID VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDM2N CM CMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDM2P CM CMB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDD1NA DDS1 PHTE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDD1NB CDB DDN DDS1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDD1PA CDB PHTE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDD1PB CDB DDN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDD2N CD CDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDD2P CD CDB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* P half capacitors, one instance a unit
XC1A1P XP BAP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1A2P XP BAP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1B1P XP BBP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1B2P XP BBP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC21P XP WP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC22P XP WP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* P half input switches
* 4/0.15 and 8/0.35 lvt TG for 100 fF: the NMOS carries the low inputs and the PMOS the high ones
XSAIN_P BAP PHSD VINP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSAIP_P BAP PHSDB VINP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSBIN_P BBP PHSD VINP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSBIP_P BBP PHSDB VINP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* P half DAC and transfer switches
* 2/4: settle 100 fF within the preset and carry the ramp current, lvt where the level is VCM
XSUN_P BAP CU VREFP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSUP_P BAP CUB VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSMN_P BAP CM VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSMP_P BAP CMB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSDN_P BAP CD VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDP_P BAP CDB VREFN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSBTN_P BBP PHTE VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSBTP_P BBP PHTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.15 and 8/0.35 lvt: C2 current flows here during the ramps
XSWTN_P WP PHTE VOUTP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWTP_P WP PHTB VOUTP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* P half reset switches
* 10/0.5 native NMOS alone: C1 of this stage charges through here while the stage before ramps.
* An lvt NMOS with its gate at VDD and source at VCM is subthreshold at ss and -40 C (117 kohm at
* X = 1.0 V), which held the load's X up and ate the trim. The native one is about 200 ohm there.
* No PMOS, because an lvt PMOS leaks about 1 uA into X at ff_hot while X sits below VCM.
XSXN_P XP PHSE VCM VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 4/0.5 native on the late phase: C2 stays tied to VCM while X is released, so X sees the same
* capacitance as Y when their resets inject. Native for the same reason as X, so W reaches VCM
* from either side and a residue leaves no trace in the next one.
XSWRN_P WP PHSD VCM VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.15: discharges the output and the next stage's inputs within the shorter preset
XSPR_P VOUTP PREP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* P half blocks
XZCD_P VDD VSS XP YP VCM IZCD PHSE ZP ZBP zcd
XCMFF_P VDD VSS VINP VINN VCM PHSE PHSD PHSDB PHTE PHTB KICKP YP cmff
XSRC_P VDD VSS IRAMP IZCD CG1P CG2P TRIM3 TRIM2 TRIM1 TRIM0 VCASP VOUTP csrc
XCTL_P VDD VSS VCASP PHTE ZP ZBP PREP KICKP KICKBP EN1P EN2P CG1P CG2P phase_ctl

* N half capacitors, one instance a unit
XC1A1N XN BAN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1A2N XN BAN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1B1N XN BBN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1B2N XN BBN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC21N XN WN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC22N XN WN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* N half input switches
XSAIN_N BAN PHSD VINN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSAIP_N BAN PHSDB VINN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSBIN_N BBN PHSD VINN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSBIP_N BBN PHSDB VINN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* N half DAC and transfer switches
XSUN_N BAN CU VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSUP_N BAN CUB VREFN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSMN_N BAN CM VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSMP_N BAN CMB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSDN_N BAN CD VREFP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDP_N BAN CDB VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSBTN_N BBN PHTE VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSBTP_N BBN PHTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWTN_N WN PHTE VOUTN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWTP_N WN PHTB VOUTN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* N half reset switches
XSXN_N XN PHSE VCM VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSWRN_N WN PHSD VCM VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPR_N VOUTN PREN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* N half blocks
XZCD_N VDD VSS XN YN VCM IZCD PHSE ZN ZBN zcd
XCMFF_N VDD VSS VINP VINN VCM PHSE PHSD PHSDB PHTE PHTB KICKN YN cmff
* the N half's fine source stays at the mid code, so the trim moves I2 of the P half alone
XSRC_N VDD VSS IRAMP IZCD CG1N CG2N VDD VSS VSS VSS VCASN VOUTN csrc
XCTL_N VDD VSS VCASN PHTE ZN ZBN PREN KICKN KICKBN EN1N EN2N CG1N CG2N phase_ctl
.ends mdac_cmff
